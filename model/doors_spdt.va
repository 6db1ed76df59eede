// Ladder model of the DOORS SPDT switch at one state, for small-signal analysis.
`include "disciplines.vams"
`include "constants.vams"

module doors_spdt(rfc, rf1, rf2, gnd);
    inout rfc, rf1, rf2, gnd;
    electrical rfc, rf1, rf2, gnd;
    electrical j, a1n1, a1n2, a1n3, a2n1, a2n2, a2n3;
    branch (rfc, gnd) shunt;                       // beside the pad's own admittance
    branch (rf1, gnd) shunt1;
    branch (rf2, gnd) shunt2;

    // STATE
    parameter integer sel = 1 from [1:2];          // selected arm

    // INDUCTORS
    parameter real lc = 250e-12 from (0:inf);
    parameter real la = 35e-12 from (0:inf);
    parameter real lb = 73e-12 from (0:inf);
    parameter real lo = 84e-12 from (0:inf);
    parameter real lsh = 0.7e-9 from (0:inf);      // rfc to ground
    parameter real lp = 1.2e-9 from (0:inf);       // rf1 and rf2 to ground
    parameter real q = 15 from (0:inf);
    parameter real fq = 28e9 from (0:inf);         // frequency of q

    // SERIES SWITCHES
    parameter real ron = 3 from (0:inf);
    parameter real coff = 30e-15;
    parameter real goff = 0;                       // a network reduction, so either sign

    // SHUNT NODES, SELECTED ARM (shunts off)
    parameter real c1 = 50e-15, g1 = 0;
    parameter real c2 = 50e-15, g2 = 0;
    parameter real c3 = 50e-15, g3 = 0;

    // SHUNT NODES, OTHER ARM (shunts on)
    parameter real ron1 = 30 from (0:inf);
    parameter real ron2 = 30 from (0:inf);
    parameter real ron3 = 30 from (0:inf);
    parameter real con1 = 50e-15, con2 = 50e-15, con3 = 50e-15;

    // COMMON NODE
    parameter real cj = 30e-15, gj = 0;

    // PADS: diode strings and trim bank
    parameter real cesdc = 70e-15, gesdc = 0;
    parameter real cesd1 = 70e-15, gesd1 = 0;
    parameter real cesd2 = 70e-15, gesd2 = 0;
    parameter real ctrim = 20e-15, gtrim = 0;      // at the chosen code

    real w, gs1, gs2, cs1, cs2;

    analog begin
        w = 2 * `M_PI * fq;

        // inductors, series loss for q at fq
        V(rfc, j) <+ w * lc / q * I(rfc, j) + lc * ddt(I(rfc, j));
        V(a1n1, a1n2) <+ w * la / q * I(a1n1, a1n2) + la * ddt(I(a1n1, a1n2));
        V(a1n2, a1n3) <+ w * lb / q * I(a1n2, a1n3) + lb * ddt(I(a1n2, a1n3));
        V(a1n3, rf1) <+ w * lo / q * I(a1n3, rf1) + lo * ddt(I(a1n3, rf1));
        V(a2n1, a2n2) <+ w * la / q * I(a2n1, a2n2) + la * ddt(I(a2n1, a2n2));
        V(a2n2, a2n3) <+ w * lb / q * I(a2n2, a2n3) + lb * ddt(I(a2n2, a2n3));
        V(a2n3, rf2) <+ w * lo / q * I(a2n3, rf2) + lo * ddt(I(a2n3, rf2));
        V(shunt) <+ w * lsh / q * I(shunt) + lsh * ddt(I(shunt));
        V(shunt1) <+ w * lp / q * I(shunt1) + lp * ddt(I(shunt1));
        V(shunt2) <+ w * lp / q * I(shunt2) + lp * ddt(I(shunt2));

        // series switches
        if (sel == 1) begin
            gs1 = 1 / ron;
            cs1 = 0;
            gs2 = goff;
            cs2 = coff;
        end else begin
            gs1 = goff;
            cs1 = coff;
            gs2 = 1 / ron;
            cs2 = 0;
        end
        I(j, a1n1) <+ gs1 * V(j, a1n1) + cs1 * ddt(V(j, a1n1));
        I(j, a2n1) <+ gs2 * V(j, a2n1) + cs2 * ddt(V(j, a2n1));

        // shunt nodes
        if (sel == 1) begin
            I(a1n1, gnd) <+ g1 * V(a1n1, gnd) + c1 * ddt(V(a1n1, gnd));
            I(a1n2, gnd) <+ g2 * V(a1n2, gnd) + c2 * ddt(V(a1n2, gnd));
            I(a1n3, gnd) <+ g3 * V(a1n3, gnd) + c3 * ddt(V(a1n3, gnd));
            I(a2n1, gnd) <+ V(a2n1, gnd) / ron1 + con1 * ddt(V(a2n1, gnd));
            I(a2n2, gnd) <+ V(a2n2, gnd) / ron2 + con2 * ddt(V(a2n2, gnd));
            I(a2n3, gnd) <+ V(a2n3, gnd) / ron3 + con3 * ddt(V(a2n3, gnd));
        end else begin
            I(a2n1, gnd) <+ g1 * V(a2n1, gnd) + c1 * ddt(V(a2n1, gnd));
            I(a2n2, gnd) <+ g2 * V(a2n2, gnd) + c2 * ddt(V(a2n2, gnd));
            I(a2n3, gnd) <+ g3 * V(a2n3, gnd) + c3 * ddt(V(a2n3, gnd));
            I(a1n1, gnd) <+ V(a1n1, gnd) / ron1 + con1 * ddt(V(a1n1, gnd));
            I(a1n2, gnd) <+ V(a1n2, gnd) / ron2 + con2 * ddt(V(a1n2, gnd));
            I(a1n3, gnd) <+ V(a1n3, gnd) / ron3 + con3 * ddt(V(a1n3, gnd));
        end

        // common node
        I(j, gnd) <+ gj * V(j, gnd) + cj * ddt(V(j, gnd));

        // pads
        I(rfc, gnd) <+ (gesdc + gtrim) * V(rfc, gnd) + (cesdc + ctrim) * ddt(V(rfc, gnd));
        I(rf1, gnd) <+ gesd1 * V(rf1, gnd) + cesd1 * ddt(V(rf1, gnd));
        I(rf2, gnd) <+ gesd2 * V(rf2, gnd) + cesd2 * ddt(V(rf2, gnd));
    end
endmodule
