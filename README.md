# DOORS

DOORS is a 24.25 to 29.5 GHz single-pole double-throw transmit/receive switch for the
antenna port of a phased-array radio chip on IHP SG13G2. The common port (rfc) is joined
to rf1 or rf2 through a three-stage travelling-wave arm of sg13_lv NMOS switches. Each
port carries two strings of gated diodes for ESD, and each string joins the line through
an L-shaped series inductor, so its capacitance becomes the end cell of the artificial
line instead of a load on it. A 2-bit MIM trim bank at rfc trims the match for each
process corner.

```
            lc                   la          lb          lo
 rfc ──┬───/\/\───┬── j ──[M1]──┬── n1 ──/\/\──┬── n2 ──/\/\──┬── n3 ──/\/\──┬── rf1
       │          │             │              │              │              │
  esd, trim   (arm 2,         [M3]           [M5]           [M7]          esd
       │       mirrored)        │              │              │              │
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
| top | `blocks/doors_spdt.spice` | rfc rf1 rf2 sel trim0 trim1 vdd vss |

The kit has no inductor model, so the inductor is the one lumped model, a series L and
R. The trim code for each process is in `trim/codes.csv`, which `make trim` writes.

The core is drawn by `layout/doors_core.py` with the kit's PCells and signed off on the
project's own extraction, which adds each gated diode's well resistance to Magic's
netlist (`layout/own_extraction.py`). The top holds the core, the inductors, the
n-well junctions of the diode strings at their drawn size and the series resistance of
the drawn RF, pad and ground paths (`layout/wire_resistance.py`), because the
extraction carries capacitance only.

![doors_core, 151 x 117 um](doc/doors_core.png)

## Results

Every row runs on the extracted core inside the top. The extracted column is the
`signoff run signoff/doors.toml` of this commit, at the four corners (tt; slow_cold: ss,
1.08 V, -40 C; slow_hot: ss, 1.08 V, 85 C; fast_hot: ff, 1.32 V, 85 C). The schematic
column is the same benches with `signoff sim ... --schematic --samples 0`, which puts
the core's schematic in its place. The worst corner is named.

| Row | Limit | Schematic | Extracted | Status |
|---|---|---|---|---|
| insertion loss, 24.25 to 29.5 GHz, after trim | at most 4.5 dB | 3.64 dB, slow_hot | 3.19 dB, slow_hot | met |
| isolation | at least 20 dB | 31.1 dB, slow_hot | 25.7 dB, slow_hot | met |
| common-port return loss, after trim | at most -9 dB | -20.3 dB, slow_hot | -16.8 dB, slow_hot | met |
| same, at the nominal trim code (stretch) | at most -9 dB | -18.6 dB, slow_hot | -15.2 dB, slow_hot | met |
| same, 10 mismatch samples | at most -9 dB | not run | -18.9 dB, tt | met |
| switching time | at most 10 ns | 3.02 ns, slow_cold | 2.58 ns, slow_cold | met |
| 28 GHz tone delivered, typical | at least -4.5 dB | -2.89 dB, tt | -2.51 dB, tt | met |
| 28 GHz tone delivered | at least -4.5 dB | -3.56 dB, slow_hot | -3.11 dB, slow_hot | met |
| largest terminal voltage, 500 V HBM (estimate) | at most 4.0 V | 3.50 V, fast_hot | 3.50 V, slow_hot | met |
| same, 1 kV (stretch) | at most 4.0 V | 5.34 V, fast_hot | 5.34 V, fast_hot | missed |
| static control current | at most 2 uA | 0.0089 uA, tt | 0.0088 uA, tt | met |
| model agreement | at most 0.5 dB | | | model not built |
| input P1dB (stretch) | at least 3 dBm | 13.3 dBm, tt | 13.1 dBm, tt | met |

The discharge figure is an estimate. It rests on the kit's junction models at high
current and on a well resistance scaled from the kit's ESD diode, and its two bounds
(plain card alone, 3.05 V; RF card, 13.5 V, at slow_hot) are printed beside it.
`doc/design_notes.rst` gives the figures behind each choice and the open items, which
also stand in `signoff/pending`.

![S-parameters at tt, extracted core](doc/sparam_tt.png)

## Commands

The main job simulates the S-parameters of the whole switch at typical, prints a table
and writes `doc/sparam_tt.png`:

    make sparam

The tests run the pytest suite and then `signoff run` on each configuration in
`signoff/`, and print `signoff/pending`:

    make test

Both install the Python packages they use from `requirements.txt`. They need ngspice,
the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command, which the project needs
for its sign-off and does not contain. Only a `SIGNOFF PASS` verdict is signed off. A
`SIGNOFF OPEN` verdict means that every failing item is listed in `signoff/pending` with
its reason.

The tests first build the core's GDS and its extraction (`make layout`, `make extract`),
which need KLayout, Magic and Netgen. Other targets: `make trim` repeats the trim search
at 27 C and 1.2 V for each process and rewrites `trim/codes.csv`; `make crossings` runs
each block's shortest bench at the crossings beyond the signed-off corners
(`crossings/doors_crossings.toml`), outside CI.

## Documents

- `doc/design_review.rst`: the cases found when the plan was reviewed, with their fixes.
- `doc/design_notes.rst`: device figures, sizing choices and design failures.
