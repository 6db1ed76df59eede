# DOORS

DOORS is a 24.25 to 29.5 GHz single-pole double-throw transmit/receive switch for the
antenna port of a phased-array radio chip on IHP SG13G2. The common port (rfc) is joined
to rf1 or rf2 through a three-stage travelling-wave arm of sg13_lv NMOS switches. Each
port carries two strings of gated diodes for ESD, and each string joins the line through
an L-shaped series inductor, so its capacitance becomes the end cell of the artificial
line instead of a load on it. A 2-bit MIM trim bank at rfc centres the match for each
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
| n-well junction | `blocks/doors_nwell.spice` | nwell sub |
| top | `blocks/doors_spdt.spice` | rfc rf1 rf2 sel trim0 trim1 vdd vss |

The kit has no inductor model, so the inductor is the one lumped model, a series L and
R. The trim code for each process is in `trim/codes.csv`, which `make trim` writes.

## Results

All figures below are from the schematic. Nothing is drawn or extracted yet. They come
from one `signoff run signoff/doors.toml` of this commit, at the four corners (tt;
slow_cold: ss, 1.08 V, -40 C; slow_hot: ss, 1.08 V, 85 C; fast_hot: ff, 1.32 V, 85 C),
and the worst corner is named.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| insertion loss, 24.25 to 29.5 GHz, after trim | at most 4.5 dB | 3.27 dB | slow_hot | met |
| isolation | at least 20 dB | 24.9 dB | slow_hot | met |
| common-port return loss, after trim | at most -9 dB | -16.0 dB | slow_hot | met |
| same, at the nominal trim code (stretch) | at most -9 dB | -14.1 dB | slow_hot | met |
| same, 10 mismatch samples | at most -9 dB | -17.9 dB | tt | met |
| switching time | at most 10 ns | 3.91 ns | slow_cold | met |
| 28 GHz tone delivered, typical | at least -4.5 dB | -2.58 dB | tt | met |
| 28 GHz tone delivered | at least -4.5 dB | -3.21 dB | slow_hot | met |
| largest terminal voltage, 500 V HBM (estimate) | at most 4.0 V | 14.5 V | fast_hot | missed; no figure at the slow corners |
| same, 1 kV (stretch) | at most 4.0 V | 25.5 V | fast_hot | missed |
| static control current | at most 2 uA | 0.0099 uA | tt | met |
| model agreement | at most 0.5 dB | | | model not built |
| input P1dB (stretch) | at least 3 dBm | 14.1 dBm | tt | met |

The discharge row is missed because the kit's RF card puts about 130 ohm behind each
diode finger. `doc/design_notes.rst` gives the figures and the open items, which also
stand in `signoff/pending`.

![S-parameters at tt, schematic](doc/sparam_tt.png)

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

Other targets: `make trim` repeats the trim search at 27 C and 1.2 V for each process and
rewrites `trim/codes.csv`.

## Documents

- `doc/design_review.rst`: the cases found when the plan was reviewed, with their fixes.
- `doc/design_notes.rst`: device figures, sizing choices and design failures.
