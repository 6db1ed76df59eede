// Ladder model of the DOORS SP4T switch at one state, for small-signal analysis.
`include "disciplines.vams"
`include "constants.vams"

module doors_sp4t(rfc, rf1, rf2, rf3, rf4, gnd);
    inout rfc, rf1, rf2, rf3, rf4, gnd;
    electrical rfc, rf1, rf2, rf3, rf4, gnd;
    electrical jl, j;
    electrical a1n1, a1n1l, a1n2, a1n3, a2n1, a2n1l, a2n2, a2n3;
    electrical a3n1, a3n1l, a3n2, a3n3, a4n1, a4n1l, a4n2, a4n3;
    branch (rfc, gnd) shunt;                       // beside the pad's own admittance
    branch (j, gnd) shuntj;                        // beside J's own admittance
    branch (rf1, gnd) shunt1;
    branch (rf2, gnd) shunt2;
    branch (rf3, gnd) shunt3;
    branch (rf4, gnd) shunt4;

    // STATE
    parameter integer sel = 1 from [0:4];          // selected throw, 0 for all-off

    // INDUCTORS
    parameter real lc = 190e-12 from (0:inf);
    parameter real lj = 0.28e-9 from (0:inf);      // J to ground
    parameter real la = 45e-12 from (0:inf);
    parameter real lb = 73e-12 from (0:inf);
    parameter real lo = 75e-12 from (0:inf);
    parameter real lsh = 0.47e-9 from (0:inf);     // rfc to ground
    parameter real lp = 0.6e-9 from (0:inf);       // each throw's pad to ground
    parameter real q = 15 from (0:inf);
    parameter real fq = 28e9 from (0:inf);         // frequency of q

    // PATH RESISTANCE
    parameter real rj = 0.92 from (0:inf);         // lc to J
    parameter real rn1 = 0.75 from (0:inf);        // n1 to la, each arm
    parameter real rn2 = 0.75 from (0:inf);
    parameter real rn3 = 0.75 from (0:inf);
    parameter real rn4 = 0.75 from (0:inf);

    // SERIES SWITCH ON: resistance, then drain (J) and source (n1) to ground
    parameter real ron = 8.5 from (0:inf);
    parameter real cdon = 23e-15 from [0:inf), gdon = 0.9e-3 from [0:inf);
    parameter real cson = 23e-15 from [0:inf), gson = 0.9e-3 from [0:inf);

    // SERIES SWITCH OFF: capacitance, its junction loss on the terminals
    parameter real coff = 21e-15 from [0:inf);
    parameter real cdoff = 22e-15 from [0:inf), gdoff = 0.5e-3 from [0:inf);
    parameter real csoff = 22e-15 from [0:inf), gsoff = 0.5e-3 from [0:inf);

    // FIRST SHUNT AT N1, OFF AND ON
    parameter real coffsh1 = 22e-15 from [0:inf), goffsh1 = 0.15e-3 from [0:inf);
    parameter real ronsh1 = 20 from (0:inf);
    parameter real consh1 = 25e-15 from [0:inf);

    // SHUNTS AT N2 AND N3, OFF AND ON
    parameter real coffsh = 15e-15 from [0:inf), goffsh = 0.1e-3 from [0:inf);
    parameter real ronsh = 30 from (0:inf);
    parameter real consh = 17e-15 from [0:inf);

    // WIRING BETWEEN THE BLOCKS
    parameter real cwj = 0 from [0:inf);
    parameter real cws1 = 0 from [0:inf), cws2 = 0 from [0:inf);   // across each series switch
    parameter real cws3 = 0 from [0:inf), cws4 = 0 from [0:inf);
    parameter real cwa1n1 = 0 from [0:inf), cwa1n2 = 0 from [0:inf), cwa1n3 = 0 from [0:inf);
    parameter real cwa2n1 = 0 from [0:inf), cwa2n2 = 0 from [0:inf), cwa2n3 = 0 from [0:inf);
    parameter real cwa3n1 = 0 from [0:inf), cwa3n2 = 0 from [0:inf), cwa3n3 = 0 from [0:inf);
    parameter real cwa4n1 = 0 from [0:inf), cwa4n2 = 0 from [0:inf), cwa4n3 = 0 from [0:inf);
    parameter real cwrfc = 0 from [0:inf);
    parameter real cwesdc = 0 from [0:inf), cwesd1 = 0 from [0:inf), cwesd2 = 0 from [0:inf);
    parameter real cwesd3 = 0 from [0:inf), cwesd4 = 0 from [0:inf);

    // PADS: ESD cells with their paths and wells, trim bank at the chosen code
    parameter real cesdc = 90e-15 from [0:inf), gesdc = 0.12e-3 from [0:inf);
    parameter real cesd1 = 90e-15 from [0:inf), gesd1 = 0.12e-3 from [0:inf);
    parameter real cesd2 = 90e-15 from [0:inf), gesd2 = 0.12e-3 from [0:inf);
    parameter real cesd3 = 90e-15 from [0:inf), gesd3 = 0.12e-3 from [0:inf);
    parameter real cesd4 = 90e-15 from [0:inf), gesd4 = 0.12e-3 from [0:inf);
    parameter real ctrim = 26e-15 from [0:inf), gtrim = 0.24e-3 from [0:inf);

    real w, on1, on2, on3, on4, ons;

    analog begin
        w = 2 * `M_PI * fq;
        on1 = (sel == 1) ? 1 : 0;
        on2 = (sel == 2) ? 1 : 0;
        on3 = (sel == 3) ? 1 : 0;
        on4 = (sel == 4) ? 1 : 0;
        ons = on1 + on2 + on3 + on4;

        // inductors, series loss for q at fq
        V(rfc, jl) <+ w * lc / q * I(rfc, jl) + lc * ddt(I(rfc, jl));
        V(shunt) <+ w * lsh / q * I(shunt) + lsh * ddt(I(shunt));
        V(shuntj) <+ w * lj / q * I(shuntj) + lj * ddt(I(shuntj));
        V(a1n1l, a1n2) <+ w * la / q * I(a1n1l, a1n2) + la * ddt(I(a1n1l, a1n2));
        V(a1n2, a1n3) <+ w * lb / q * I(a1n2, a1n3) + lb * ddt(I(a1n2, a1n3));
        V(a1n3, rf1) <+ w * lo / q * I(a1n3, rf1) + lo * ddt(I(a1n3, rf1));
        V(shunt1) <+ w * lp / q * I(shunt1) + lp * ddt(I(shunt1));
        V(a2n1l, a2n2) <+ w * la / q * I(a2n1l, a2n2) + la * ddt(I(a2n1l, a2n2));
        V(a2n2, a2n3) <+ w * lb / q * I(a2n2, a2n3) + lb * ddt(I(a2n2, a2n3));
        V(a2n3, rf2) <+ w * lo / q * I(a2n3, rf2) + lo * ddt(I(a2n3, rf2));
        V(shunt2) <+ w * lp / q * I(shunt2) + lp * ddt(I(shunt2));
        V(a3n1l, a3n2) <+ w * la / q * I(a3n1l, a3n2) + la * ddt(I(a3n1l, a3n2));
        V(a3n2, a3n3) <+ w * lb / q * I(a3n2, a3n3) + lb * ddt(I(a3n2, a3n3));
        V(a3n3, rf3) <+ w * lo / q * I(a3n3, rf3) + lo * ddt(I(a3n3, rf3));
        V(shunt3) <+ w * lp / q * I(shunt3) + lp * ddt(I(shunt3));
        V(a4n1l, a4n2) <+ w * la / q * I(a4n1l, a4n2) + la * ddt(I(a4n1l, a4n2));
        V(a4n2, a4n3) <+ w * lb / q * I(a4n2, a4n3) + lb * ddt(I(a4n2, a4n3));
        V(a4n3, rf4) <+ w * lo / q * I(a4n3, rf4) + lo * ddt(I(a4n3, rf4));
        V(shunt4) <+ w * lp / q * I(shunt4) + lp * ddt(I(shunt4));

        // path resistance
        I(jl, j) <+ V(jl, j) / rj;
        I(a1n1, a1n1l) <+ V(a1n1, a1n1l) / rn1;
        I(a2n1, a2n1l) <+ V(a2n1, a2n1l) / rn2;
        I(a3n1, a3n1l) <+ V(a3n1, a3n1l) / rn3;
        I(a4n1, a4n1l) <+ V(a4n1, a4n1l) / rn4;

        // series switches, with the wiring across each
        I(j, a1n1) <+ on1 * V(j, a1n1) / ron + ((1 - on1) * coff + cws1) * ddt(V(j, a1n1));
        I(j, a2n1) <+ on2 * V(j, a2n1) / ron + ((1 - on2) * coff + cws2) * ddt(V(j, a2n1));
        I(j, a3n1) <+ on3 * V(j, a3n1) / ron + ((1 - on3) * coff + cws3) * ddt(V(j, a3n1));
        I(j, a4n1) <+ on4 * V(j, a4n1) / ron + ((1 - on4) * coff + cws4) * ddt(V(j, a4n1));

        // common node: the selected drain on, the others off; every drain off in all-off
        I(j, gnd) <+ (ons * gdon + (4 - ons) * gdoff) * V(j, gnd)
            + (ons * cdon + (4 - ons) * cdoff + cwj) * ddt(V(j, gnd));

        // arm nodes: the selected arm's shunts are off, every other arm's on
        I(a1n1, gnd) <+ (on1 * (gson + goffsh1) + (1 - on1) * (gsoff + 1 / ronsh1)) * V(a1n1, gnd)
            + (on1 * (cson + coffsh1) + (1 - on1) * (csoff + consh1) + cwa1n1) * ddt(V(a1n1, gnd));
        I(a1n2, gnd) <+ (on1 * goffsh + (1 - on1) / ronsh) * V(a1n2, gnd)
            + (on1 * coffsh + (1 - on1) * consh + cwa1n2) * ddt(V(a1n2, gnd));
        I(a1n3, gnd) <+ (on1 * goffsh + (1 - on1) / ronsh) * V(a1n3, gnd)
            + (on1 * coffsh + (1 - on1) * consh + cwa1n3) * ddt(V(a1n3, gnd));
        I(a2n1, gnd) <+ (on2 * (gson + goffsh1) + (1 - on2) * (gsoff + 1 / ronsh1)) * V(a2n1, gnd)
            + (on2 * (cson + coffsh1) + (1 - on2) * (csoff + consh1) + cwa2n1) * ddt(V(a2n1, gnd));
        I(a2n2, gnd) <+ (on2 * goffsh + (1 - on2) / ronsh) * V(a2n2, gnd)
            + (on2 * coffsh + (1 - on2) * consh + cwa2n2) * ddt(V(a2n2, gnd));
        I(a2n3, gnd) <+ (on2 * goffsh + (1 - on2) / ronsh) * V(a2n3, gnd)
            + (on2 * coffsh + (1 - on2) * consh + cwa2n3) * ddt(V(a2n3, gnd));
        I(a3n1, gnd) <+ (on3 * (gson + goffsh1) + (1 - on3) * (gsoff + 1 / ronsh1)) * V(a3n1, gnd)
            + (on3 * (cson + coffsh1) + (1 - on3) * (csoff + consh1) + cwa3n1) * ddt(V(a3n1, gnd));
        I(a3n2, gnd) <+ (on3 * goffsh + (1 - on3) / ronsh) * V(a3n2, gnd)
            + (on3 * coffsh + (1 - on3) * consh + cwa3n2) * ddt(V(a3n2, gnd));
        I(a3n3, gnd) <+ (on3 * goffsh + (1 - on3) / ronsh) * V(a3n3, gnd)
            + (on3 * coffsh + (1 - on3) * consh + cwa3n3) * ddt(V(a3n3, gnd));
        I(a4n1, gnd) <+ (on4 * (gson + goffsh1) + (1 - on4) * (gsoff + 1 / ronsh1)) * V(a4n1, gnd)
            + (on4 * (cson + coffsh1) + (1 - on4) * (csoff + consh1) + cwa4n1) * ddt(V(a4n1, gnd));
        I(a4n2, gnd) <+ (on4 * goffsh + (1 - on4) / ronsh) * V(a4n2, gnd)
            + (on4 * coffsh + (1 - on4) * consh + cwa4n2) * ddt(V(a4n2, gnd));
        I(a4n3, gnd) <+ (on4 * goffsh + (1 - on4) / ronsh) * V(a4n3, gnd)
            + (on4 * coffsh + (1 - on4) * consh + cwa4n3) * ddt(V(a4n3, gnd));

        // pads
        I(rfc, gnd) <+ (gesdc + gtrim) * V(rfc, gnd) + (cesdc + ctrim + cwrfc + cwesdc) * ddt(V(rfc, gnd));
        I(rf1, gnd) <+ gesd1 * V(rf1, gnd) + (cesd1 + cwesd1) * ddt(V(rf1, gnd));
        I(rf2, gnd) <+ gesd2 * V(rf2, gnd) + (cesd2 + cwesd2) * ddt(V(rf2, gnd));
        I(rf3, gnd) <+ gesd3 * V(rf3, gnd) + (cesd3 + cwesd3) * ddt(V(rf3, gnd));
        I(rf4, gnd) <+ gesd4 * V(rf4, gnd) + (cesd4 + cwesd4) * ddt(V(rf4, gnd));
    end
endmodule
