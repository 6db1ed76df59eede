// Ladder model of the DOORS SPDT switch at one state, for small-signal analysis.
`include "disciplines.vams"
`include "constants.vams"

module doors_spdt(rfc, rf1, rf2, gnd);
    inout rfc, rf1, rf2, gnd;
    electrical rfc, rf1, rf2, gnd;
    electrical jl, j, a1n1, a1n1l, a1n2, a1n3, a2n1, a2n1l, a2n2, a2n3;
    branch (rfc, gnd) shunt;                       // beside the pad's own admittance
    branch (rf1, gnd) shunt1;
    branch (rf2, gnd) shunt2;

    // STATE
    parameter integer sel = 1 from [1:2];          // selected arm

    // INDUCTORS
    parameter real lc = 270e-12 from (0:inf);
    parameter real la = 35e-12 from (0:inf);
    parameter real lb = 73e-12 from (0:inf);
    parameter real lo = 100e-12 from (0:inf);
    parameter real lsh = 0.55e-9 from (0:inf);     // rfc to ground
    parameter real lp = 0.6e-9 from (0:inf);       // rf1 and rf2 to ground
    parameter real q = 15 from (0:inf);
    parameter real fq = 28e9 from (0:inf);         // frequency of q

    // PATH RESISTANCE
    parameter real rj = 0.71 from (0:inf);         // lc to J
    parameter real rn1 = 0.80 from (0:inf);        // n1 to la, each arm
    parameter real rn2 = 0.80 from (0:inf);

    // SERIES SWITCH ON: resistance, then drain (J) and source (n1) to ground
    parameter real ron = 8.5 from (0:inf);
    parameter real cdon = 40e-15 from [0:inf), gdon = 1e-3 from [0:inf);
    parameter real cson = 40e-15 from [0:inf), gson = 1e-3 from [0:inf);

    // SERIES SWITCH OFF: capacitance, its junction loss on the terminals
    parameter real coff = 28e-15 from [0:inf);
    parameter real cdoff = 10e-15 from [0:inf), gdoff = 1e-3 from [0:inf);
    parameter real csoff = 10e-15 from [0:inf), gsoff = 1e-3 from [0:inf);

    // SHUNT SWITCHES, OFF AND ON
    parameter real coffsh = 15e-15 from [0:inf), goffsh = 0.1e-3 from [0:inf);
    parameter real ronsh = 30 from (0:inf);
    parameter real consh = 17e-15 from [0:inf);

    // WIRING BETWEEN THE BLOCKS
    parameter real cwj = 0 from [0:inf);
    parameter real cwa1n1 = 0 from [0:inf), cwa1n2 = 0 from [0:inf), cwa1n3 = 0 from [0:inf);
    parameter real cwa2n1 = 0 from [0:inf), cwa2n2 = 0 from [0:inf), cwa2n3 = 0 from [0:inf);
    parameter real cwrfc = 0 from [0:inf);
    parameter real cwesdc = 0 from [0:inf), cwesd1 = 0 from [0:inf), cwesd2 = 0 from [0:inf);

    // PADS: ESD cells with their paths and wells, trim bank at the chosen code
    parameter real cesdc = 70e-15 from [0:inf), gesdc = 0.2e-3 from [0:inf);
    parameter real cesd1 = 70e-15 from [0:inf), gesd1 = 0.2e-3 from [0:inf);
    parameter real cesd2 = 70e-15 from [0:inf), gesd2 = 0.2e-3 from [0:inf);
    parameter real ctrim = 20e-15 from [0:inf), gtrim = 0.2e-3 from [0:inf);

    real w, on1, on2;

    analog begin
        w = 2 * `M_PI * fq;
        on1 = (sel == 1) ? 1 : 0;
        on2 = 1 - on1;

        // inductors, series loss for q at fq
        V(rfc, jl) <+ w * lc / q * I(rfc, jl) + lc * ddt(I(rfc, jl));
        V(a1n1l, a1n2) <+ w * la / q * I(a1n1l, a1n2) + la * ddt(I(a1n1l, a1n2));
        V(a1n2, a1n3) <+ w * lb / q * I(a1n2, a1n3) + lb * ddt(I(a1n2, a1n3));
        V(a1n3, rf1) <+ w * lo / q * I(a1n3, rf1) + lo * ddt(I(a1n3, rf1));
        V(a2n1l, a2n2) <+ w * la / q * I(a2n1l, a2n2) + la * ddt(I(a2n1l, a2n2));
        V(a2n2, a2n3) <+ w * lb / q * I(a2n2, a2n3) + lb * ddt(I(a2n2, a2n3));
        V(a2n3, rf2) <+ w * lo / q * I(a2n3, rf2) + lo * ddt(I(a2n3, rf2));
        V(shunt) <+ w * lsh / q * I(shunt) + lsh * ddt(I(shunt));
        V(shunt1) <+ w * lp / q * I(shunt1) + lp * ddt(I(shunt1));
        V(shunt2) <+ w * lp / q * I(shunt2) + lp * ddt(I(shunt2));

        // path resistance
        I(jl, j) <+ V(jl, j) / rj;
        I(a1n1, a1n1l) <+ V(a1n1, a1n1l) / rn1;
        I(a2n1, a2n1l) <+ V(a2n1, a2n1l) / rn2;

        // series switches
        I(j, a1n1) <+ on1 * V(j, a1n1) / ron + on2 * coff * ddt(V(j, a1n1));
        I(j, a2n1) <+ on2 * V(j, a2n1) / ron + on1 * coff * ddt(V(j, a2n1));

        // common node: one drain on, one off
        I(j, gnd) <+ (gdon + gdoff) * V(j, gnd) + (cdon + cdoff + cwj) * ddt(V(j, gnd));

        // arm nodes: the selected arm's shunts are off, the other's on
        I(a1n1, gnd) <+ (on1 * (gson + goffsh) + on2 * (gsoff + 1 / ronsh)) * V(a1n1, gnd)
            + (on1 * (cson + coffsh) + on2 * (csoff + consh) + cwa1n1) * ddt(V(a1n1, gnd));
        I(a1n2, gnd) <+ (on1 * goffsh + on2 / ronsh) * V(a1n2, gnd)
            + (on1 * coffsh + on2 * consh + cwa1n2) * ddt(V(a1n2, gnd));
        I(a1n3, gnd) <+ (on1 * goffsh + on2 / ronsh) * V(a1n3, gnd)
            + (on1 * coffsh + on2 * consh + cwa1n3) * ddt(V(a1n3, gnd));
        I(a2n1, gnd) <+ (on2 * (gson + goffsh) + on1 * (gsoff + 1 / ronsh)) * V(a2n1, gnd)
            + (on2 * (cson + coffsh) + on1 * (csoff + consh) + cwa2n1) * ddt(V(a2n1, gnd));
        I(a2n2, gnd) <+ (on2 * goffsh + on1 / ronsh) * V(a2n2, gnd)
            + (on2 * coffsh + on1 * consh + cwa2n2) * ddt(V(a2n2, gnd));
        I(a2n3, gnd) <+ (on2 * goffsh + on1 / ronsh) * V(a2n3, gnd)
            + (on2 * coffsh + on1 * consh + cwa2n3) * ddt(V(a2n3, gnd));

        // pads
        I(rfc, gnd) <+ (gesdc + gtrim) * V(rfc, gnd) + (cesdc + ctrim + cwrfc + cwesdc) * ddt(V(rfc, gnd));
        I(rf1, gnd) <+ gesd1 * V(rf1, gnd) + (cesd1 + cwesd1) * ddt(V(rf1, gnd));
        I(rf2, gnd) <+ gesd2 * V(rf2, gnd) + (cesd2 + cwesd2) * ddt(V(rf2, gnd));
    end
endmodule
