# DOORS

DOORS is a 24.25 to 29.5 GHz transmit/receive switch for the antenna port of a
phased-array radio chip on IHP SG13G2, in two products: a single-pole double-throw switch
(SPDT) and a single-pole four-throw switch with an all-off mode (SP4T, below). This part
describes the SPDT. The common port (rfc) is joined
to rf1 or rf2 through a three-stage travelling-wave arm of sg13_lv NMOS switches. Each
port carries two strings of gated diodes for ESD, and each string joins the line through
an L-shaped series inductor, so its capacitance becomes the end cell of the artificial
line instead of a load on it. A shunt inductor at every port (lsh at rfc, lp at rf1 and
rf2) cancels part of the strings' capacitance and gives a discharge a DC path to ground
beside the strings, and a 2-bit MIM trim bank at rfc centres the match for each process
corner.

```
            lc                   la          lb          lo
 rfc ──┬───/\/\───┬── j ──[M1]──┬── n1 ──/\/\──┬── n2 ──/\/\──┬── n3 ──/\/\──┬── rf1
       │          │             │              │              │              │
  esd, trim,  (arm 2,         [M3]           [M5]           [M7]         esd, lp
     lsh       mirrored)        │              │              │              │
       │                        │              │              │              │
      vss                      vss            vss            vss            vss

 sel ─► driver ─► ctl, ctl_b ─► rhigh gate resistors of both arms
 trim1, trim0 ─► driver ─► t1, t0 ─► trim bank switches
```

sel = 1 selects rf1. With rf1 selected, M1 is on and its shunts M3, M5 and M7 are off,
while arm 2's series switch is off and its shunts are on. The RF line sits at 0 V DC.

## Blocks

| Block | File | Ports |
|---|---|---|
| switch arm | `blocks/doors_arm.spice` | j n1 n2 n3 on off vss |
| ESD strings | `blocks/doors_esd.spice` | pad fmid rmid vss |
| inductor, Q = 15 at 28 GHz | `blocks/doors_ind.spice` | p n |
| control drivers | `blocks/doors_driver.spice` | sel trim0 trim1 ctl ctl_b t0 t1 vdd vss |
| trim bank | `blocks/doors_trim.spice` | rf t0 t1 vss |
| drawn core: both arms, three ESD cells, trim bank | `blocks/doors_core.spice` | j a1n1 a1n2 a1n3 a2n1 a2n2 a2n3 rfc esdc esd1 esd2 fmidc rmidc fmid1 rmid1 fmid2 rmid2 esdgc esdg1 esdg2 ctl ctl_b t0 t1 vss |
| n-well junction | `blocks/doors_nwell.spice` | nwell sub |
| probes of the series switch, one shunt, the SP4T's first shunt, the ESD cell and the trim bank | `layout/doors_probe.spice`, `layout/doors_probe_shunt.spice`, `layout/doors_probe_first_shunt.spice`, `layout/doors_probe_esd.spice`, `layout/doors_probe_trim.spice` | d g s b; d g b; d g b; pad fmid rmid esdg; rf t0 t1 vss |
| top | `blocks/doors_spdt.spice` | rfc rf1 rf2 sel trim0 trim1 vdd vss |

The kit has no inductor model, so the inductor is the one lumped model, a series L and
R. The trim code for each process is in `trim/codes.csv`, which `make trim` writes.

The core is drawn by `layout/doors_core.py` with the kit's PCells and signed off on the
project's own extraction, which adds each gated diode's well resistance to Magic's
netlist (`layout/own_extraction.py`). The series switches take their drains and sources
out on opposite halves of their strips, so drain and source metal do not face each other
above the PCell's own Metal1. The same script draws four probe cells beside the core from
the same functions and sizes (the series switch, one shunt switch, the ESD cell and the
trim bank, and the SP4T's 30 um first shunt), which the model bench simulates. It also
writes a LEF abstract of each core. The top holds the core, the inductors, the
n-well junctions of the diode strings at their drawn size and the series resistance of
the drawn RF, pad and ground paths (`layout/wire_resistance.py`), because the
extraction carries capacitance only.

![doors_core, 163 x 85 um](doc/doors_core.png)

## Results

Every configuration had a release run, `signoff run --release`, on commit 03fb4bf, with
nothing open in `signoff/pending`:

| Configuration | Release verdict |
|---|---|
| `signoff/doors.toml` (SPDT rows) | SIGNOFF PASS |
| `signoff/doors_core.toml` (SPDT core, probes) | SIGNOFF PASS |
| `signoff/doors_sp4t.toml` (SP4T rows) | SIGNOFF PASS |
| `signoff/doors_sp4t_core.toml` (SP4T core, first-shunt probe) | SIGNOFF PASS |
| `signoff/doors_sp4t_driver.toml` (SP4T driver) | SIGNOFF PASS |

The commits after 03fb4bf end the sign-off zaps at 100 ns (their reference decks keep
400 ns) and stop the sparam bench's mismatch samples once they have printed their return
loss, and change documents. `.ci/run` on a clean clone of f051474 gave SIGNOFF PASS for all
five configurations in 37 min 33 s on eight cores and 166.8 core-minutes, about 59 % of
6f27451's (design notes, Sign-off CPU).

Every row runs on the extracted core inside the top. The SPDT's figures are from its
release run, at the four corners (tt; slow_cold: ss, 1.08 V, -40 C; slow_hot: ss, 1.08 V,
85 C; fast_hot: ff, 1.32 V, 85 C), with both circuit faults caught. The worst corner is
named.
`doc/design_notes.rst` compares the schematic with the extraction on an earlier design.

| Row | Limit | Extracted | Status |
|---|---|---|---|
| insertion loss, 24.25 to 29.5 GHz, after trim | at most 4.5 dB | 3.06 dB, slow_hot | met |
| isolation | at least 20 dB | 28.6 dB, slow_hot | met |
| common-port return loss, after trim | at most -9 dB | -23.9 dB, slow_hot | met |
| same, at the nominal trim code (stretch) | at most -9 dB | -22.6 dB, slow_hot | met |
| same, 10 mismatch samples | at most -9 dB | -27.7 dB, tt | met |
| switching time | at most 10 ns | 2.33 ns, slow_cold | met |
| 28 GHz tone delivered, typical | at least -4.5 dB | -2.48 dB, tt | met |
| 28 GHz tone delivered | at least -4.5 dB | -2.98 dB, slow_hot | met |
| largest terminal voltage, 500 V HBM against vss (estimate) | at most 4.0 V | 2.00 V, slow_cold | met |
| same, every well resistance tripled (project row) | at most 4.0 V | 2.03 V, slow_cold | met |
| same, 1 kV (stretch) | at most 4.0 V | 2.68 V, tt | met |
| same, 1 kV, worst zap with every well resistance tripled (no row) | none | 3.04 V, tt | printed |
| 500 V HBM pin to pin, each RF port against the others (project row) | at most 4.0 V | 2.81 V, slow_cold | met |
| same, every well resistance tripled (project row) | at most 4.0 V | 2.83 V, slow_cold | met |
| same, 1 kV (project row, stretch) | at most 4.0 V | 3.70 V, slow_hot | met |
| same, 1 kV, worst zap with every well resistance tripled (no row) | none | 3.98 V, slow_hot | printed |
| static control current | at most 2 uA | 0.0088 uA, tt | met |
| model agreement, 28 GHz insertion loss (band error 0.21 dB beside it) | at most 0.5 dB | 0.034 dB, slow_cold | met |
| series path resistance of the model, probe switch and paths (project row) | at most 15 ohm | 13.19 ohm, slow_hot | met |
| input P1dB (stretch) | at least 3 dBm | 12.2 dBm, tt | met |

The core's own rows, from the release run of `signoff/doors_core.toml`:

| Row | Limit | Extracted or drawn | Status |
|---|---|---|---|
| capacitance of an ESD pad port at 28 GHz, wells excluded | at most 56 fF | 55.4 fF, slow_cold | met |
| largest current density on an ESD path at the 1 kV peak, over half the short-pulse failure density | at most 1 | 0.985, Metal1 | met |

The discharge figure is an estimate. It rests on the kit's junction models at high
current and on a well resistance scaled from the kit's ESD diode. Beside it the bench
prints the same zaps with every well resistance tripled, which a row of the project holds
to 4.0 V as well, and the plain-card bound of the worst zap (1.97 V at slow_cold). The
RF-card bound needed minutes of solver retries on earlier designs and gates nothing, so
it is not run in CI: `make esd-bounds` runs it at the four corners (2.07 to 2.10 V on
0fdf437, recorded in the design notes).

Of the JS-001 pin combinations, the benches simulate each RF port against vss and each RF
port against the other two RF ports tied together (pin to pin), in both polarities, with
the chip unpowered: against vss the other RF ports are open, and pin to pin vss, vdd and
the control pins float. A zap between an RF port and vdd
with vss floating passes through the chip's supply clamp, which is not part of the IP,
and is not simulated. Pin to pin, the worst zap puts one port's forward string and the
other ports' return from vss in series across the off series switch between them; the
port shunts lp (0.6 nH) hold it under 4.0 V at 1 kV. The failure density of the wiring is an
adiabatic computation for aluminium, and contacts and vias are held to the limit of the
metal above them. The shunt inductors carry part of every zap, and the datasheet rates
them at the full peak.
`signoff/pending` is empty. `doc/datasheet.rst` is the datasheet of both products.

![S-parameters at tt, extracted core, make sparam on 0fdf437](doc/sparam_tt.png)

## SP4T

The SP4T joins rfc to one of four throws (rf1 to rf4), or to none in its all-off mode. It
is a second product beside the SPDT, from the same ESD cell, trim bank, inductor block
and n-well junction. Its arm is the SPDT's with a 30 um first shunt. J carries four
series switches, so a shunt inductor lj from J to vss cancels about 115 fF of their
junctions at 28 GHz. Its core is drawn by the SPDT's layout script with the throw count as
its one parameter: the four series switches meet one J landing between two mirrored pairs
of arms, so their paths to J are equal. Its driver is drawn as a cell of its own. Every row
runs on the project's own extraction of the core and Magic's of the driver.

![doors_sp4t_core, 163 x 117 um](doc/doors_sp4t_core.png)

```
                  lc                 la..lo
 rfc ──┬────────/\/\───┬── J ─[M1]─ arm 1 ── rf1      each arm as in the SPDT, with a
       │               ├──── [M1]─ arm 2 ── rf2      30 um first shunt; each throw with
  esd, trim,           ├──── [M1]─ arm 3 ── rf3      its ESD cell and lp
     lsh               ├──── [M1]─ arm 4 ── rf4
       │               lj
      vss             vss

 sel1 sel0 en ─► decoder and drivers ─► on1..on4, off1..off4 ─► gate resistors of each arm
 trim1, trim0 ─► drivers ─► t1, t0 ─► trim bank switches
```

| Pin | Function |
|---|---|
| rfc | common RF port |
| rf1, rf2, rf3, rf4 | throws |
| sel1, sel0 | arm code |
| en | enable; low for all-off |
| trim1, trim0 | trim code, from `trim/codes_sp4t.csv` |
| vdd, vss | 1.2 V supply and ground |

| en | sel1 sel0 | Selected |
|---|---|---|
| 0 | any | none (all-off: every series switch off, every shunt on) |
| 1 | 00 | rf1 |
| 1 | 01 | rf2 |
| 1 | 10 | rf3 |
| 1 | 11 | rf4 |

The logic that drives sel1 and sel0 should hold their skew under 100 ps, because a code
that passes through another arm's code for longer turns that arm's series switch on in
part (design notes, SP4T driver).

| Block | File | Ports |
|---|---|---|
| SP4T arm | `blocks/doors_sp4t_arm.spice` | j n1 n2 n3 on off vss |
| SP4T core: four arms, five ESD cells, trim bank | `blocks/doors_sp4t_core.spice` | j, a1n1 to a4n3, rfc, esdc, esd1 to esd4, their fmid and rmid, esdgc, esdg1 to esdg4, on1 to on4, off1 to off4, t0 t1 vss |
| SP4T driver, drawn by `layout/driver.py` | `blocks/doors_sp4t_driver.spice` | sel1 sel0 en trim0 trim1 on1 on2 on3 on4 off1 off2 off3 off4 t0 t1 vdd vss |
| SP4T top | `blocks/doors_sp4t.spice` | rfc rf1 rf2 rf3 rf4 sel1 sel0 en trim1 trim0 vdd vss |

The figures are from the SP4T's release run on 03fb4bf, on the extracted core and driver,
at the same four corners as the SPDT, with the decoder fault caught. The worst corner is
named.

| Row | Limit | Extracted | Status |
|---|---|---|---|
| insertion loss, 24.25 to 29.5 GHz, each selected state, after trim | at most 4.5 dB | 3.62 dB, slow_hot | met |
| isolation to every unselected throw | at least 20 dB | 30.6 dB, slow_hot | met |
| isolation to every throw in all-off (project row) | at least 20 dB | 26.1 dB, slow_hot | met |
| common-port return loss, after trim | at most -9 dB | -19.9 dB, slow_hot | met |
| same, at the nominal trim code (stretch) | at most -9 dB | -19.1 dB, slow_hot | met |
| same, 10 mismatch samples | at most -9 dB | -21.1 dB, tt | met |
| switching time, rf1 to rf4 and back | at most 10 ns | 2.59 ns, slow_cold | met |
| switching time out of all-off, en rising (project row) | at most 10 ns | 2.50 ns, slow_cold | met |
| switching time into all-off, rf1 20 dB down (project row) | at most 10 ns | 3.24 ns, slow_cold | met |
| 28 GHz tone delivered, typical | at least -4.5 dB | -2.99 dB, tt | met |
| 28 GHz tone delivered | at least -4.5 dB | -3.55 dB, slow_hot | met |
| largest terminal voltage, 500 V HBM against vss (estimate) | at most 4.0 V | 1.99 V, slow_cold | met |
| same, every well resistance tripled (project row) | at most 4.0 V | 2.02 V, slow_cold | met |
| same, 1 kV (stretch) | at most 4.0 V | 2.67 V, tt | met |
| 500 V HBM pin to pin, each RF port against the other four (project row) | at most 4.0 V | 2.18 V, slow_cold | met |
| same, every well resistance tripled (project row) | at most 4.0 V | 2.21 V, slow_cold | met |
| same, 1 kV (project row, stretch) | at most 4.0 V | 2.99 V, fast_hot | met |
| static control current | at most 2 uA | 0.024 uA, tt | met |
| model agreement, 28 GHz insertion loss (band error 0.27 dB beside it) | at most 0.5 dB | 0.041 dB, slow_cold | met |
| series path resistance of the model (project row) | at most 15 ohm | 13.35 ohm, slow_hot | met |
| input P1dB (stretch) | at least 3 dBm | 12.0 dBm, tt | met |

The drawn cells' own rows, from the release runs of `signoff/doors_sp4t_core.toml` and
`signoff/doors_sp4t_driver.toml`:

| Row | Limit | Extracted or drawn | Status |
|---|---|---|---|
| capacitance of an ESD pad port at 28 GHz, wells excluded | at most 56 fF | 55.4 fF, slow_cold | met |
| largest current density on an ESD path at the 1 kV peak | at most 1 | 0.985, Metal1 | met |
| driver's slowest output edge into one arm's gates (project row) | at most 1.0 ns | 0.543 ns, slow_hot | met |

The trim search on the extracted core picks code 2 at tt, 1 at ss and 3 at ff.

## Commands

The main job simulates the S-parameters of the whole switch at typical, prints a table
and writes `doc/sparam_tt.png`:

    make sparam

The tests run the pytest suite and then `signoff run` on each configuration in
`signoff/`, and print `signoff/pending`:

    make test

The benches are written once for both products. Each reads its product's description
(top, pins, RF ports, states with their pin levels, route edges, trim table) from
`benches/products/NAME.toml`, which its configuration names in `[vars]`.

The transient benches run at cheaper solver settings than their reference decks: trap
integration for the route edges and the compression levels, and a 2 ns largest step and a
100 ns window for the zaps, whose references run to 400 ns. Every transient solves with
KLU. Each run prints the solver that made its figure, and a run that stops with "timestep
too small" runs again at the reference settings and says so. Every command bench prints the
CPU seconds of its ngspice runs as `cpu_s`, a figure with no row. `make solver-check` holds
the settings to the reference decks (design notes, Sign-off CPU).

Both install the Python packages they use from `requirements.txt`. They need ngspice,
OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command, which the
project needs for its sign-off and does not contain. Only a `SIGNOFF PASS` verdict is
signed off. A `SIGNOFF OPEN` verdict means that every failing item is listed in
`signoff/pending` with its reason.

The tests first compile the ladder model (`make model`, OpenVAF) and build the core's
GDS and its extraction (`make layout`, `make extract`), which need KLayout, Magic and
Netgen. Other targets:

| Target | What it does |
|---|---|
| `make trim` | repeats the trim search at 27 C and 1.2 V for each process of each product and rewrites `trim/codes.csv` and `trim/codes_sp4t.csv`, both on the extracted cores; `TRIM_PRODUCTS=doors` or `doors_sp4t` runs one |
| `make views` | writes the integrator's views of both products to `build/views/`: Touchstone files of each corner and state (the SP4T's all-off included), the drawn cells' GDS, the cores' LEF, the extracted switch netlists and the compiled models |
| `make plots` | redraws the datasheet's plots from the last `signoff run signoff/doors.toml` and `signoff run signoff/doors_sp4t.toml` |
| `make crossings` | runs each block's shortest bench at the crossings beyond the signed-off corners (`crossings/doors_crossings.toml`), outside CI |
| `make esd-bounds` | runs the RF-card bound of the worst 500 V zap at the four corners, outside CI |
| `make solver-check` | runs route, esd, esd_1kv and sparam at the four corners and p1db at tt, for both products, at the sign-off's solver settings beside their reference decks (sparam beside one AC run a driven port), and prints each figure's difference against its tolerance; run it again whenever a netlist, a window or a corner list changes. `SOLVER_BENCHES`, `SOLVER_BENCHES_TT` and `SOLVER_OUT` run a part of it into a folder of its own |

## Checks

| Check | Where | What it holds |
|---|---|---|
| measurement and reader tests | pytest | the product descriptions that the benches read; the S-parameter reader on an attenuator pad, a port swap and cut files; the envelope, settling, 20 dB fall and compression measurements; the worst isolation over four throws and in all-off; the trim table and its staleness check; the netlist and waveform readers of the esd bench; the own extraction and the path resistances; the ladder model against its SPICE twin, its elements from known block admittances and its reader of the probes' wiring; the current-density table and its reader; the datasheet plots' input checks; the solver settings' retry and the reference check's comparison of two runs |
| rows of the specification | `signoff run signoff/doors.toml` | every row at the four corners (and ten mismatch samples where the row asks) on the extracted core, with the model's agreement |
| project rows | same | the 500 V figure with every well resistance tripled; the 500 V pin-to-pin figure, as drawn and with every well resistance tripled; the 1 kV pin-to-pin figure (stretch); and the model's series path resistance, at every corner |
| circuit faults | same | the top's ctl_b pin tied to ctl must fail isolation; the series switch at a third of its width, in the core and its probe, must fail the model's series path resistance |
| SP4T rows | `signoff run signoff/doors_sp4t.toml` | every locked row at the four corners (and ten mismatch samples where the row asks) on the extracted core and driver, the model's agreement included; the all-off isolation, the edges into and out of all-off, the SPDT's three pin-to-pin rows and tripled-law row on five ports, and the model's series path resistance, as project rows |
| SP4T circuit fault | same | the decoder's on3 and on4 outputs swapped, in its schematic and its drawing, must fail the insertion loss |
| drawn core and probes | `signoff run signoff/doors_core.toml` | DRC, LVS of the core and the four probes, the core's LEF abstract, its pad capacitance and the current density of its ESD wiring at the 1 kV peak; d1 drawn one finger short must fail LVS, and d1's taps drawn back at 0.16 um of Metal1 must fail the current density |
| drawn SP4T core | `signoff run signoff/doors_sp4t_core.toml` | DRC, LVS and LEF of the SP4T core, DRC and LVS of the first-shunt probe, its pad capacitance and current density; arm 3's series switch drawn one finger short must fail LVS |
| drawn SP4T driver | `signoff run signoff/doors_sp4t_driver.toml` | DRC, LVS and the driver's slowest output edge into one arm's gate resistors and switches, at the four corners |

DOORS has no synthesised logic: the trim code is a pin and the drivers are transistor
inverters. There is therefore no OpenROAD flow and no logic fault.

## Documents

- `doc/datasheet.rst`: the datasheet, with the figures of the last sign-off run.
- `doc/design_review.rst`: the cases found when the plan was reviewed, with their fixes.
- `doc/design_notes.rst`: device figures, sizing choices and design failures.
