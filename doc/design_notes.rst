Design notes
============

These notes keep the device figures the sizes were taken from, the choices made from
them, and each design failure met on the way with its cause and fix. Every figure
names the bench that made it and says whether it comes from the schematic or the
extracted core. A bench run is ``signoff sim signoff/doors.toml BENCH --corner C``;
``--schematic`` simulates the core's schematic in place of its extraction.

Switch devices
--------------

signoff simulates RF transistors finger by finger after extraction, and the kit's RF
card sets its bulk and well resistance per device (0.002 ng/w). A single many-fingered
device therefore hides its junctions behind one large resistance that the extracted
fingers do not have. Every switch is written as it is extracted, 10 um fingers with
ng = 1 and m fingers, and drawn as rfnmos PCells.

The ``device`` bench measures one finger per um and the three forms of the 70 um series
switch at 28 GHz: the extracted ``doors_probe`` cell (one rfnmos PCell of 7 fingers, as
the core draws it), the same fingers as the schematic writes them (ng = 1, m = 7), and
one 7-finger device (ng = 7) as the first circuit wrote its switches.

.. list-table:: ``device`` bench, tt and slow_hot
   :header-rows: 1

   * - 70 um series switch, off, gate behind 12 kohm
     - Extracted
     - Schematic, ng = 1, m = 7
     - One device, ng = 7
   * - drain-source capacitance (fF), tt
     - 30.8
     - 16.1
     - 20.4
   * - capacitance to ground (fF), tt
     - 22.2
     - 28.2
     - 6.6
   * - conductance to ground (mS), tt
     - 0.83
     - 1.83
     - 1.65
   * - conductance to ground (mS), slow_hot
     - 1.00
     - 2.19
     - 1.76
   * - on-resistance at 28 GHz (ohm), tt / slow_hot
     - 8.52 / 11.65
     - 8.57 / 11.75
     - 8.56 / 11.73

The on-resistance agrees. The extraction shares the inner diffusion strips between
fingers (15.2 pm2 a terminal against 23.8 pm2 for seven lone fingers), so its junction
capacitance is 0.8 of the schematic's and its junction loss about half. The table is
the first drawing, in which Magic put 20.9 fF from drain to source between the strips,
which doubles the off-state capacitance and costs isolation (Series switch strips
below). The schematic is therefore pessimistic on loss and optimistic on isolation. Per
um at tt the finger gives 600 ohm um of on-resistance (823 at slow_hot), 0.23 fF/um
drain to source and 0.40 fF/um and 0.028 mS/um to ground.

Series switch strips
~~~~~~~~~~~~~~~~~~~~

The kit's rfnmos draws Metal1 and a Metal2 stub over every source and drain strip along
the whole finger, and the first core strapped alternate stubs to a left and a right
Metal2 bar. Drain and source stubs then faced each other across every gate. The series
switch is now drawn with the PCell's Metal2 turned off (Met2Cont = 'No'). Each strip gets
its own Metal2, as wide as its Metal1 (0.28 um), over the half of its length next to its
bar, with one row of 12 Via1. The drains leave on the left half to the J bar and the
sources on the right half to the n1 bar, so no drain Metal2 runs beside a source Metal2.
The shunts and the trim bank keep the kit's stubs, because their stub coupling is a
capacitance to ground that the line and the trim bank were tuned with.

.. list-table:: ``device`` bench, 70 um series switch (doors_probe), extracted
   :header-rows: 1

   * - Figure
     - Kit stubs, tt
     - Split strips, tt
     - Kit stubs, slow_hot
     - Split strips, slow_hot
     - Schematic, tt / slow_hot
   * - drain-source capacitance, off (fF)
     - 30.76
     - 21.33
     - 30.51
     - 21.08
     - 16.12 / 16.11
   * - capacitance to ground, off (fF)
     - 22.20
     - 22.17
     - 23.96
     - 23.94
     - 28.17 / 30.46
   * - conductance to ground, off (mS)
     - 0.832
     - 0.832
     - 0.999
     - 0.999
     - 1.830 / 2.194
   * - on-resistance at 28 GHz (ohm)
     - 8.52
     - 8.53
     - 11.65
     - 11.68
     - 8.57 / 11.75

The kit-stub column is commit f9f68a4 and the split-strip column commit 96cf28e, each
``signoff sim signoff/doors.toml device`` at its corner. Magic's drain-source capacitor
in doors_probe fell from 20.93 to 11.52 fF, and only the Metal2 share went. The PCell's
Metal1 strips stay 0.24 um apart along every finger. Read as the sidewall figure over the
spacing plus its offset, the kit's extraction file gives about 0.16 fF/um for that
Metal1 gap (28.7 aF/um, offset -0.057 um) and 0.14 fF/um for the old Metal2 gap
(41.0 aF/um, offset -0.033 um, 0.32 um apart). Over 7 gaps of 9.9 um that is 10.9 fF and
9.9 fF, which agrees with both extractions within 0.6 fF. The Metal1 is the PCell's own,
so the schematic's 16 fF is out of reach with this device. A narrower Metal2 (0.20 um)
stopping short of the middle gave 11.60 fF and more resistance, so it was not kept. The
capacitance and conductance to ground and the on-resistance do not move.

Sizing against the J node
-------------------------

A side sweep of finger width at a fixed 60 um (1 to 15 um fingers, tt and slow_hot)
showed the off-state loss conductance falling from 35 to 17 uS/um as the fingers widen,
with the on-resistance nearly flat, so 10 um fingers were used. With single fingers the
loss of the series path has a broad minimum where the on-resistance loss equals the
junction loss at J and n1, near 73 um. A Nelder-Mead search over the four inductors
for series and shunt sizes of 60 to 80 um and 20 to 30 um, at slow_hot on the
schematic with the estimated wire loads and resistances of that stage, gave:

.. list-table:: Inductor search, slow_hot, schematic, trim code 2
   :header-rows: 1

   * - Series / shunt (um)
     - Insertion loss (dB)
     - Return loss (dB)
     - Isolation (dB)
   * - 60 / 20
     - 3.62
     - -14.4
     - 32.0
   * - 70 / 20 (chosen)
     - 3.59
     - -14.5
     - 31.0
   * - 70 / 30
     - 3.72
     - -14.2
     - 35.2
   * - 80 / 20
     - 3.62
     - -13.6
     - 30.2

The search drove la towards zero or below, because J, n1 and n2 together behave as one
large node. With la held at 15 pH or more, the line settled as an end cell, the J node
and an inner run of small nodes. The inductors were then set on the extracted core
(lc = 240 pH, la = 35 pH, lb = 73 pH, lo = 84 pH). lc became 260 pH when the shunt
inductor was added (Line and trim bank).

The gate resistors follow the 100 times rule at fast_hot, where rhigh is 0.57 of
nominal: 12 kohm for the series switch (about 84 fF of gate) and 41 kohm for the shunts
(24 fF).

ESD strings
-----------

Each diode is sg13_lv_pmos fingers on the plain card, drain and source on the anode and
the n-well as cathode, with an n+ tap beside each of its two anode strips. The gate is
tied to the anode through 12 kohm of rhigh drawn beside the diode's n-well, so LVS keeps
the device. The gate floats at 28 GHz behind the resistor, so the tie leaves the diode's
capacitance as it is. d1 is 10 fingers of 5 um, d2 10 of 10 um, and d3 and d4 5 of
4.5 um each, sized for the current density at the 1 kV peak (Drawn core).

Well resistance
~~~~~~~~~~~~~~~

The plain card has no resistance in the well, and the RF card's network describes the
guard-ringed rfpmos cell (about 1,300 ohm um behind each diode). The resistance is
instead scaled from the kit's own P+/n-well ESD diode:

- diodevdd_2kv in the kit's ESD library has rs = 289.6 ohm over an area of 35, so
  8.27 ohm, for an anode of 1.26 by 27.78 um inside an n+ ring about 1.0 um away on all
  four sides (58 um of tapped edge);
- that is 8.27 x 58 = 480 ohm um per um of tapped anode edge at 1.0 um spacing;
- scaled linearly by the drawn spacing of 0.21 um (the deck's minimum, Act.b) it is
  100.8 ohm um per um of edge;
- a finger tapped on both strips has twice its width of edge, so a diode of width W
  has 50.4 / W ohm (W in um).

The resistance is a kit ntap1 element between the device's body and its well net in
``doors_esd`` (LVS takes ntap1 as a wire), and one resistor per finger in the project's
own extraction. The linear scaling is the plan's. It is likely optimistic at 0.21 um,
where the path under the isolation is longer than the gap, which is why the esd bench
prints the RF card as the other bound. The same resistor carries the strings' loss at
28 GHz. No temperature coefficient is modelled, as in the kit's ESD diode.

Attempts on the 500 V row
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: ``esd`` bench, worst zap, schematic core
   :header-rows: 1

   * - Attempt
     - Strings, d1 d2 / d3 d4 (um), tap spacing
     - Pad load at 29.5 GHz, slow_hot (fF)
     - Worst 500 V figure
   * - 1, first circuit
     - 40 160 / 100 20 on the RF card
     - 75
     - 14.4 V at tt, 14.5 V at fast_hot
   * - 2
     - 100 200 / 80 40, 1.0 um, plain card with well resistance
     - 131
     - 3.47 V at slow_hot, 3.49 V at tt
   * - 3 (chosen)
     - 50 100 / 30 10, 0.21 um
     - 69
     - 3.26 V at slow_hot (estimated wiring)

On the extracted core, with the drawn path resistances, attempt 3 reads 3.50 V at
slow_hot and fast_hot, 0.50 V inside the row (rows table below). The strings were later
resized for the 1 kV peak and every port got a shunt inductor (ESD margin).

Attempt 2 met the row but put 131 fF on each pad, so the line could not be matched.
Tighter taps bought the width back. Smaller sizes of attempt 3 gave, at slow_hot:
40 80 / 40 20 um 3.59 V and 72 fF, 40 100 / 30 10 um 3.48 V and 63 fF, 60 120 / 30 10 um
3.05 V and 76 fF. The worst zaps are positive ones, at rf1 or rf2 across the last
shunt (drain to source) or at rfc across the series switch's drain and bulk (j to vss),
because lc passes the pad voltage to J. The negative zaps stay at 1.3 to 1.5 V, held by
the pad well and the line's drain junctions, so the reverse string was cut to 30 and
10 um; its pad-side well still loads the pad with 23.5 fF.

``device_esd`` gives, at tt with this model: d1 42.0 fF and 0.056 mS at 28 GHz, d2
84.0 fF, d3 19.4 fF and d4 18.9 fF; the forward string holds 2.79, 2.82 and 2.80 V at
0.33 A at -40, 27 and 85 C, and the cell loads its pad with 38.0 fF before its wells.
Before the strings were sized for the 1 kV peak (5 fingers of 10 um in d1, 30 and 10 um in
d3 and d4) the figures were d3 25.7 fF and d4 9.0 fF, 2.95, 3.03 and 3.08 V, and 34.9 fF.

Schematic against extracted core
--------------------------------

Both columns of the first table are from commit 4b5f829, before the shunt inductor at
rfc was added (lc = 240 pH, trim code 0 at every process). The core has not changed
since, so they still show what the extraction does to each row. The extracted column is
the ``signoff run signoff/doors.toml`` of that commit (the core's own extraction inside
the top). The schematic column is the same benches run with ``signoff sim ...
--schematic --samples 0``, which puts ``doors_core``'s schematic in place of its
extraction. Both carry the drawn path resistances in the top. The worst corner of each
is named. The figures of the present design follow the two tables.

.. list-table:: Rows, worst over tt, slow_cold, slow_hot and fast_hot, commit 4b5f829
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
   * - insertion loss (dB)
     - at most 4.5
     - 3.64, slow_hot
     - 3.19, slow_hot
   * - isolation (dB)
     - at least 20
     - 31.1, slow_hot
     - 25.7, slow_hot
   * - return loss after trim (dB)
     - at most -9
     - -20.3, slow_hot
     - -16.8, slow_hot
   * - return loss at the nominal code, stretch (dB)
     - at most -9
     - -18.6, slow_hot
     - -15.2, slow_hot
   * - return loss, 10 mismatch samples (dB)
     - at most -9
     - not run
     - -18.9, tt
   * - switching time (ns)
     - at most 10
     - 3.02, slow_cold
     - 2.58, slow_cold
   * - tone delivered, typical (dB)
     - at least -4.5
     - -2.89, tt
     - -2.51, tt
   * - tone delivered (dB)
     - at least -4.5
     - -3.56, slow_hot
     - -3.11, slow_hot
   * - 500 V HBM, largest pair (V, estimate)
     - at most 4.0
     - 3.50, fast_hot
     - 3.50, slow_hot
   * - 1 kV HBM, stretch (V)
     - at most 4.0
     - 5.34, fast_hot
     - 5.34, fast_hot
   * - idle control current (uA)
     - at most 2
     - 0.0089, tt
     - 0.0088, tt
   * - input P1dB, stretch (dBm)
     - at least 3
     - 13.3, tt
     - 13.1, tt

The extraction loses less than the schematic, because the PCell shares its inner
diffusion strips (``device`` above), and isolates less, because of the drawn Metal2
coupling across each off series switch. The 500 V figure is 3.38 V at tt, 3.21 V at
slow_cold and 3.50 V at slow_hot and fast_hot on the extracted core. Its two bounds at
slow_hot are 3.05 V on the plain card alone and 13.5 V on the RF card.
The worst 500 V zap is the positive one at rf2 (or rfc at tt), across the drain and
source of the last shunt (a2n3 to vss) or the series switch's drain and bulk (j to
vss).

.. list-table:: Insertion loss by contribution, 29.5 GHz (dB), commit 4b5f829
   :header-rows: 1

   * - Contribution
     - Schematic, tt
     - Extracted, tt
     - Schematic, slow_hot
     - Extracted, slow_hot
   * - series switch with the J and n1 junctions
     - 1.85
     - 1.42
     - 2.36
     - 1.86
   * - inductors
     - 0.70
     - 0.72
     - 0.74
     - 0.75
   * - wire resistance of the drawn paths
     - 0.24
     - 0.30
     - 0.32
     - 0.38
   * - trim bank
     - 0.08
     - 0.03
     - 0.10
     - 0.04
   * - off shunts of the selected arm
     - 0.08
     - 0.03
     - 0.08
     - 0.03
   * - ESD strings and their wells
     - 0.03
     - 0.02
     - 0.03
     - 0.03
   * - mismatch, leak to the other port, off arm
     - 0.01
     - 0.06
     - 0.01
     - 0.10
   * - total
     - 2.98
     - 2.58
     - 3.64
     - 3.19
   * - ESD strings on the RF card (bound)
     - 0.59
     - 0.51
     - 0.71
     - 0.61

The core counts by its ports, so the same split holds for the schematic and for the
extraction, whose devices are renumbered. The strings' RF-card bound would add about
0.6 dB, which still leaves the row met.

Before this core the first circuit's loss at slow_hot (schematic, single 100-finger
devices) was 1.25 dB for the series switch, 0.90 dB for the strings on the RF card,
0.56 dB for the inductors and 0.18 dB for estimated wire resistance, 3.27 dB in all.

The rest of the gap is the junction geometry. The kit's MOS model draws 0.34 um of
diffusion on both sides of an ng = 1 finger when no areas are given, about 1.7 times the
drawn area and twice the perimeter. We gave the SPDT's schematic arm the areas and
perimeters of its extracted fingers, and then also the SP4T top's wire-load estimates
(SP4T below), in side runs of the schematic core at slow_hot on 20ca11f, trim code 1.

.. list-table:: SPDT at slow_hot, code 1, worst over the band
   :header-rows: 1

   * - Netlist
     - Loss (dB)
     - Isolation (dB)
   * - schematic, the kit's default junctions
     - 3.98
     - 31.2
   * - schematic, drawn junction areas
     - 2.83
     - 31.6
   * - the same with the wire loads of the SP4T top
     - 2.98
     - 29.0
   * - extracted core, ``.ci/run`` on 0fdf437
     - 3.06
     - 28.6

Drawn junction areas with those wire loads come within 0.1 dB of loss and 0.4 dB of
isolation of the extraction. The SP4T is estimated this way until its core is drawn.

Present design
~~~~~~~~~~~~~~

With the shunt inductor at rfc and lc = 260 pH, ``signoff run signoff/doors.toml
--release`` on commit 2ee6719 gave the column with lsh, on the extracted core. The last
column but two is ``signoff run signoff/doors.toml`` on commit 7eb5b3b, with lp at rf1
and rf2, the strings redrawn for the 1 kV peak, lsh = 0.8 nH and lc = 270 pH (ESD margin,
Line and trim bank, Current density at the 1 kV peak). The column after it is the same run on
b428767, with the split series strips, lc = 250 pH and lsh = 0.7 nH (Series switch
strips), where the model takes its elements from block probes (Ladder model). The last
column is the ``signoff run`` of ``.ci/run`` on 0fdf437, with the port shunts at 0.6 nH
and the line retuned around them (Pin-to-pin discharges); its pin-to-pin rows are
project rows, and the column before it gives the single bench runs on b428767's design.

.. list-table:: Rows, worst over the four corners, extracted core
   :header-rows: 1

   * - Row
     - Limit
     - Before lsh (4b5f829)
     - With lsh (2ee6719)
     - Port shunts, strings for 1 kV (7eb5b3b)
     - Split series strips, lc 250 pH, lsh 0.7 nH (b428767)
     - Port shunts 0.6 nH, pin to pin (0fdf437)
   * - insertion loss (dB)
     - at most 4.5
     - 3.19, slow_hot
     - 3.31, slow_hot
     - 3.25, slow_hot
     - 3.13, slow_hot
     - 3.06, slow_hot
   * - isolation (dB)
     - at least 20
     - 25.7, slow_hot
     - 25.8, slow_hot
     - 25.7, slow_hot
     - 28.8, slow_hot
     - 28.6, slow_hot
   * - return loss after trim (dB)
     - at most -9
     - -16.8, slow_hot
     - -21.7, fast_hot
     - -22.0, slow_cold
     - -21.5, slow_hot
     - -23.9, slow_hot
   * - return loss at the nominal code, stretch (dB)
     - at most -9
     - -15.2, slow_hot
     - -21.4, slow_hot
     - -21.4, slow_hot
     - -20.8, slow_hot
     - -22.6, slow_hot
   * - return loss, 10 mismatch samples (dB)
     - at most -9
     - -18.9, tt
     - -21.8, tt
     - -22.6, tt
     - -22.8, tt
     - -27.7, tt
   * - switching time (ns)
     - at most 10
     - 2.58, slow_cold
     - 2.47, slow_cold
     - 2.43, slow_cold
     - 2.43, slow_cold
     - 2.33, slow_cold
   * - tone delivered, typical (dB)
     - at least -4.5
     - -2.51, tt
     - -2.65, tt
     - -2.61, tt
     - -2.53, tt
     - -2.48, tt
   * - tone delivered (dB)
     - at least -4.5
     - -3.11, slow_hot
     - -3.23, slow_hot
     - -3.16, slow_hot
     - -3.07, slow_hot
     - -3.00, slow_hot
   * - 500 V HBM, largest pair (V, estimate)
     - at most 4.0
     - 3.50, slow_hot
     - 3.50, slow_hot
     - 2.36, slow_cold
     - 2.36, slow_cold
     - 2.00, slow_cold
   * - 1 kV HBM, stretch (V)
     - at most 4.0
     - 5.34, fast_hot
     - 5.31, fast_hot
     - 3.27, slow_hot
     - 3.27, slow_hot
     - 2.68, tt
   * - 500 V pin to pin (V)
     - at most 4.0
     - not run
     - not run
     - not run
     - 3.30, tt (esd at tt only)
     - 2.81, slow_cold
   * - 500 V pin to pin, wells tripled (V)
     - at most 4.0
     - not run
     - not run
     - not run
     - 3.50, tt (esd at tt only)
     - 2.83, slow_cold
   * - 1 kV pin to pin, stretch (V)
     - at most 4.0
     - not run
     - not run
     - not run
     - 4.24, slow_hot (slow_hot and fast_hot only)
     - 3.70, slow_hot
   * - idle control current (uA)
     - at most 2
     - 0.0088, tt
     - 0.0088, tt
     - 0.0088, tt
     - 0.0088, tt
     - 0.0088, tt
   * - model agreement (dB)
     - at most 0.5
     - 0.004, tt (b5da6bd)
     - 0.007, slow_cold
     - 0.009, slow_cold
     - 0.038, slow_cold, from block probes
     - 0.034, slow_cold, from block probes
   * - input P1dB, stretch (dBm)
     - at least 3
     - 13.1, tt
     - 12.8, tt
     - 12.6, tt
     - 12.6, tt
     - 12.2, tt

The loss rises by 0.12 dB at slow_hot, which is lsh's own loss (inductors 0.88 dB
against 0.75 dB). The positive rfc zap falls to 2.45 to 2.48 V, so rf1 and rf2 now set
the 500 V figure. The schematic column was not run again: the schematic core picks
code 3 at every process, so the sparam bench refuses the extracted core's table on the
schematic (``signoff sim ... sparam --schematic`` at the four corners, run once).

With the port shunts and the redrawn strings the loss at slow_hot falls to 3.25 dB: lp
cancels part of each throw's pad capacitance, which more than pays for its own loss
(inductors 0.97 dB against 0.88 dB, wire resistance 0.29 dB against 0.39 dB). The
schematic column was not run again for this design either.

With the port shunts at 0.6 nH the loss at slow_hot falls to 3.06 dB (series switch 1.66 dB
against 1.76 dB, inductors 0.96 dB against 0.90 dB, path resistance 0.26 dB against
0.29 dB; ``sparam`` in the run of ``.ci/run`` on 0fdf437 and in the datasheet's run on
b428767). The input P1dB at tt fell from 12.6 to 12.2 dBm. Its cause was not traced, and
the stretch row keeps 9 dB of margin.

Release runs
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Commit
     - Verdict
     - What happened
   * - b5da6bd
     - PASS, PASS
     - The design before the shunt inductor (trim code 0 at every process).
   * - 46d776e
     - FAIL, PASS
     - The shunt inductor added. Both circuit faults gave no value, because the planted
       circuits pick other trim codes and the sparam bench refused the committed table
       ("a crash is no catch"). p1db did not finish in its 15 minutes (it took 12.6
       minutes in the run before).
   * - 2ee6719
     - PASS, PASS
     - Each circuit fault's build runs ``make trim``, and route and p1db have 30 minutes.
       The spec group took 23.5 minutes on 8 cores, route about 14.5 minutes a corner and
       p1db 16.6.

The verdicts are those of ``signoff/doors.toml`` and ``signoff/doors_core.toml``.

CI time
-------

CI runs pytest and then ``signoff run`` on both configurations, and aims at 30 minutes on
eight cores with both products, 240 core-minutes. The release run on
2ee6719 took 23.5 minutes for the spec group alone, because route (one 22 ns transient a
corner) and p1db (twelve levels in one deck) were each one process of one thread. Each
route edge is now its own run and each p1db level too, side by side within the bench
(route two, p1db four, the highest levels first). signoff gives each bench run one of its
cores whatever the bench starts, so the pools are kept small.

Each route run starts from the operating point with sel at its old level, carries the
tone 1 ns before the edge and 10 ns after it, and reads the tone 7 to 10 ns after the edge
as the single run did. The tone is steady 0.2 ns after it starts. A shorter run does not
hold the figures, because at slow_cold the delivered tone still rises by about 0.01 dB a
ns 8 ns after the edge.

.. list-table:: Time-step checks, extracted core, one bench at one corner, before on f9f68a4, after on the split benches of fd69430 to e90d961
   :header-rows: 1
   :widths: 30 35 15 20

   * - Run
     - Figures
     - Core-min
     - Verdict
   * - route, one 22 ns run at 1 ps (f9f68a4), tt
     - 1.771 / 1.792 ns, -2.610 / -2.610 dB
     - 6.04
     - before
   * - route, one 11 ns run for each edge at 1 ps, tt
     - the same
     - 6.48
     - used
   * - route, the same at 2 ps, tt
     - the same, the same number of time points
     - 5.20
     - no gain, 1 ps kept
   * - route, 1 ps with trtol=20, tt
     - 1.774 / 1.794 ns, -2.619 / -2.618 dB
     - 3.80
     - refused
   * - route, one 22 ns run at 1 ps (f9f68a4), slow_cold
     - 2.431 / 2.368 ns, -2.686 / -2.685 dB
     - 5.30
     - before
   * - route, one 11 ns run for each edge at 1 ps, slow_cold
     - 2.431 / 2.375 ns, -2.686 / -2.685 dB
     - 4.66
     - used
   * - route, the same at 2 ps, slow_cold
     - the same
     - 5.95
     - no gain, 1 ps kept
   * - route, runs ending 6.5 ns after the edge, slow_cold
     - 2.360 / 2.308 ns, -2.837 / -2.828 dB
     -
     - refused
   * - p1db, one deck of twelve levels at 1 ps (f9f68a4)
     - input P1dB 12.604 dBm
     - 7.89
     - before
   * - p1db, one run for each level at 1 ps
     - every figure the same
     - 7.88
     - used
   * - p1db, one run for each level at 2 ps
     - 12.603 dBm, two levels 0.001 dB off
     - 8.42
     - refused

The rf2 switching time at slow_cold moves from 2.368 to 2.375 ns because the old rf2 edge
came 10 ns after the rf1 edge, before the tail had ended. A larger maximum step saves
nothing, since the truncation error holds the step near 0.43 ps (route) and 0.15 to 0.7 ps
(p1db).

The esd bench keeps the six zaps, the six with every well resistance tripled and the
plain-card bound (2 to 4 s a corner). The RF-card bound moved to ``make esd-bounds``,
because its ladder of solver settings took minutes a corner on an earlier design and no
row uses it. On b428767 it ran on the first setting at every corner, 5 to 9 s each
(the same figures as on 195755b, before the split series strips):

.. list-table:: RF-card bound of the worst 500 V zap, extracted core, ``make esd-bounds`` on b428767 and on 0fdf437 (V)
   :header-rows: 1

   * - Corner
     - Worst zap, b428767
     - RF card, b428767
     - Worst zap, 0fdf437
     - RF card, 0fdf437
   * - tt
     - rf2 positive
     - 3.64
     - rf1 positive
     - 2.09
   * - slow_cold
     - rf2 positive
     - 3.67
     - rf2 positive
     - 2.10
   * - slow_hot
     - rf2 positive
     - 3.61
     - rf2 positive
     - 2.07
   * - fast_hot
     - rf1 positive
     - 3.61
     - rf2 positive
     - 2.07

With lp at 0.6 nH (0fdf437) the bound falls to 2.07 to 2.10 V, probably because the RF
card's well network leaves most of the zap to lp, whose resistance is now half; no probe
deck was run to show the split.
``make esd-bounds`` took 1 min 23 s for the four corners.

.. list-table:: Core-minutes of CI, measured bench by bench at light load, 8 cores
   :header-rows: 1
   :widths: 40 20 20 20

   * - Item
     - Runs
     - Core-min
     - Wall, longest run (min)
   * - route
     - 4 corners
     - 21.4
     - 3.3
   * - p1db
     - tt
     - 7.9
     - 2.1
   * - sparam
     - 4 corners and 10 samples
     - 3.6
     - 0.6
   * - esd
     - 4 corners
     - 3.0
     - 0.5
   * - esd_1kv
     - 4 corners
     - 1.5
     - 0.2
   * - model, with its block probes
     - 4 corners
     - 0.5
     - 0.1
   * - idle
     - tt
     - 1.1
     - 1.1
   * - circuit faults: ctl_b (make trim, then sparam at 4 corners) and the narrow
       switch (make model extract, then the model bench at 4 corners)
     - 2
     - 3.9
     - 1.0
   * - signoff/doors_core.toml, pytest, make model extract
     - 1
     - 1.0
     - 0.3
   * - total
     -
     - 44 of 240
     -

The spec group is now bound by throughput (route is more than half of it), and the
faults follow it because signoff runs them last. The three trim searches of a fault build
run side by side, and the narrow-switch fault builds only the layout, the extraction and
the model, since its row is the model bench's. The table's items were timed bench by bench
while other work shared the machine, so they scatter by about 25 %. The whole runs were
timed on an idle machine:

.. list-table:: Whole runs, 8 cores
   :header-rows: 1

   * - Run
     - Wall
     - Core-min
   * - ``signoff run signoff/doors.toml``, 7eb5b3b (before)
     - 15 min 53 s
     - 54
   * - ``signoff run signoff/doors.toml``, b428767
     - 6 min 47 s
     - 47.8
   * - ``signoff run signoff/doors_core.toml``, b428767
     - 22 s
     - 0.9
   * - ``.ci/run`` on a clean clone of 0481dee, empty HOME, CI=true (pytest, both
       configurations, all four faults)
     - 7 min 25 s
     - 48.9
   * - the same on 0fdf437, with the pin-to-pin zaps
     - 8 min 39 s
     - 56.2
   * - the same on d958192 (documents and reasons changed only)
     - 7 min 30 s
     - 49.6
   * - the same on 8a81db3, with the SP4T's configuration
     - 15 min 55 s
     - 106.8

The pin-to-pin zaps (Pin-to-pin discharges) add, a corner, six drops and six zaps to each
of ``esd`` and ``esd_1kv``, six tripled-law zaps to ``esd`` and two tripled-law reruns to
``esd_1kv``. In the run of ``.ci/run`` on 0fdf437, where every bench ran side by side, the
file times of their runs (deck written to log written, one thread each) add up to:

.. list-table:: Run time of the pin-to-pin zaps a corner, ``.ci/run`` on 0fdf437 (core-s)
   :header-rows: 1

   * - Bench, part
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - esd, drops and zaps pin to pin
     - 51.8
     - 49.9
     - 47.2
     - 42.4
   * - esd, the same zaps with the law tripled
     - 43.3
     - 42.4
     - 41.5
     - 42.6
   * - esd_1kv, drops and zaps pin to pin
     - 61.2
     - 59.8
     - 60.1
     - 58.0
   * - esd_1kv, the two reruns with the law tripled
     - 12.3
     - 8.9
     - 12.6
     - 10.3
   * - the esd bench's other runs (zaps against vss, tripled, plain card)
     - 97.0
     - 90.1
     - 92.3
     - 101.7

That is about 11 core-minutes for the four corners under the full run's load, where each
run took two to three times as long as alone: the same esd_1kv bench run alone at
slow_hot spent 24.9 s on its pin-to-pin runs, against 68.2 s here. ``.ci/run`` on a clean
clone took 8 min 39 s and 56.2 core-minutes of user time on 0fdf437, and 7 min 30 s and
49.6 core-minutes on d958192, which changes only documents and the rows' reasons, against
7 min 25 s and 48.9 core-minutes on 0481dee. Two runs of the same circuit thus differ by
about as much as the new zaps cost, which by their file times, long under load, come to
about a fifth of the run.

With the SP4T, ``.ci/run`` runs three configurations one after another. On a clean clone
of 8a81db3 with HOME empty it took 15 min 55 s and 106.8 core-minutes of user time
(``/usr/bin/time``), within the 30 minutes and 240 core-minutes aimed at. The file
times of each bench's ngspice runs in that run add up as below. Every bench of a
configuration runs side by side, so each run took longer than alone, and the file times
sum to more than the CPU time.

.. list-table:: Bench file times in ``.ci/run`` on 8a81db3, four corners (and ten samples for sparam), core-min
   :header-rows: 1

   * - Bench
     - SPDT, extracted core
     - SP4T, schematic core
   * - route
     - 42.4 (8 runs)
     - 42.4 (16 runs)
   * - esd
     - 12.3
     - 13.3
   * - p1db, tt
     - 12.1 (12 levels)
     - 12.0 (12 levels, and 12 in all-off)
   * - esd_1kv
     - 7.6
     - 7.8
   * - sparam
     - 4.0
     - 5.2
   * - idle, tt
     - 1.3
     - 1.4
   * - model
     - 0.3
     - not built
   * - total
     - 80.1
     - 82.1

Each SP4T route run took half as long as an SPDT one. Its schematic core writes each
switch as one device with m fingers and carries a few dozen wire-load capacitors, where
the SPDT's extraction has a device for every finger and 266 capacitors. The spec groups took 398 s (SPDT) and 399 s
(SP4T) of wall time, and the faults 46 s and 66 s. The SP4T's drawn core has not been
run: if its extraction slows the route as the SPDT's does, the design review's estimate
of about 73 core-minutes for that bench is the figure to plan with.

Sign-off CPU
------------

CI must land on a machine with two cores within its 120 minutes, and on 6f27451 a run pinned to
two cores did not. We cut the CPU of the sign-off without cutting what it checks. Every row
still runs at every corner where it ran, and every zap, edge, compression level and mismatch
sample still runs. The cuts are in the transient solver settings and in the S-parameter
analysis.

Every figure below was taken on one machine, whose ``lscpu`` gives "Intel(R) Xeon(R)
Processor @ 2.00GHz", 8 cores, one thread a core, under KVM. Core-minutes are user plus system
time of the whole ``.ci/run`` (``/usr/bin/time``), and ``cpu_s`` is the user plus system time
of the ngspice runs that one bench started.

Settings
~~~~~~~~

.. list-table:: Solver settings, sign-off and reference (``make solver-check``)
   :header-rows: 1
   :widths: 22 26 26 26

   * - Runs
     - Sign-off
     - Reference
     - 6f27451
   * - route, edges to a throw and out of all-off
     - trap, reltol 1e-3, 2 ps
     - gear, reltol 1e-4, 1 ps
     - gear, reltol 1e-4, 1 ps
   * - route, edge into all-off
     - trap, reltol 1e-3, 1 ps
     - gear, reltol 1e-4, 1 ps
     - gear, reltol 1e-4, 1 ps
   * - p1db, each level
     - trap, reltol 1e-3, 1 ps
     - gear, reltol 1e-4, 1 ps
     - gear, reltol 1e-4, 1 ps
   * - esd and esd_1kv, each zap
     - reltol 1e-3, chgtol 1e-11, 2 ns, to 100 ns
     - reltol 1e-3, 0.2 ns, to 400 ns
     - reltol 1e-3, chgtol 1e-11, 1 ns, to 400 ns
   * - esd and esd_1kv, forward drops
     - reltol 1e-3, chgtol 1e-11, 10 ns
     - reltol 1e-3, chgtol 1e-11, 2 ns
     - reltol 1e-3, chgtol 1e-11, 2 ns
   * - idle
     - gear, reltol 1e-4, 0.1 ns
     - the same
     - the same
   * - sparam, trim search and model bench
     - ngspice's S-parameter analysis
     - one AC run a driven port
     - one AC run a driven port

Route keeps the windows of 6f27451 in both decks: it reads its tone 7 to 10 ns after the
edge and runs 7 ns into all-off. A sign-off zap ends at 100 ns and its reference at 400 ns
(The drawn SP4T's cost). The tripled-law zaps run at every corner. The zap reference keeps the default charge tolerance and a 0.2 ns step, so it is
tighter than any setting the sign-off has run, and a peak that both missed would show.

A run that stops with "timestep too small" runs again at the reference settings, then at the
esd bench's older fallbacks, and its solver line says so.

ngspice solves the operating point again for every AC run, so the S-parameter deck solved it
once for each driven port, and that was most of its time. Its own S-parameter analysis solves
it once for every column, and gave the same S-matrix to 1e-11 in 2.3 times less time (SP4T, tt,
search at code 0). Sweeping only the 22 in-band points for the trim search, the untrimmed code
and the samples saved a few percent more, within the noise of a loaded machine, so the sweep
stays 20 to 34 GHz.

Every transient deck, sign-off and reference alike, solves its matrix with KLU in place of
ngspice's own sparse solver. On the extracted SP4T the route bench took 1,180 CPU s at tt with
the own solver, five times its schematic core, at about 40 ms a time point. Paired decks gave:

.. list-table:: Own solver against KLU, one deck each, tt, working tree of 142b5d2
   :header-rows: 1

   * - Deck
     - Own solver (CPU s)
     - KLU (CPU s)
     - Difference
   * - SP4T route edge to rf1, first 3 ns
     - 71.5
     - 35.6
     - the same 1,880 time points, 3e-9 V
   * - SPDT zap, rf1 positive, 500 V
     - 3.8
     - 3.1
     - the same 235 time points, 3.5e-9 V
   * - SPDT S-parameter deck, rf1
     - 1.7
     - 0.9
     - 1e-11 in every S-parameter

The whole SP4T route bench at tt then took 627 CPU s with the same figures. The S-parameter,
trim and model decks keep the own solver: under KLU the operating point of the SP4T's RF-card
dissipation deck failed at tt and slow_cold in the first release run on 4572ddd, and the own
solver finds it at every corner. The esd bench's fallbacks keep the own solver too, so a zap
that stops under KLU is run again without it.

Refused
~~~~~~~

.. list-table:: Settings tried and refused, one run each of a deck the bench wrote, tt unless named
   :header-rows: 1
   :widths: 30 45 25

   * - Setting
     - Result
     - Verdict
   * - route, trap reltol 2e-3, 3e-3, 5e-3 at 2 ps
     - 13 to 19 % fewer points than 1e-3, the tone 0.0025 to 0.0065 dB lower
     - 1e-3 kept; 2e-3 was tried again for the drawn SP4T's cost, and an SPDT edge at
       slow_cold stopped with timestep too small and retried at the reference (570 CPU s
       for the bench against 186)
   * - route, trap at 2 ps on the edge into all-off
     - fall time 0.016 ns late at slow_cold, depth 0.027 to 0.042 dB high at every corner
       (``make solver-check`` on cb2e1fc)
     - 1 ps: 0.002 ns and 0.007 dB at the worst corner
   * - route, trap 5e-4 at 1 or 2 ps
     - within 0.003 ns and 0.016 dB at slow_hot, 30 to 60 % more points
     - not needed
   * - p1db, trap reltol 1e-3 or 2e-3 at 2 ps
     - stopped with timestep too small at +16 dBm, on a1n3 (1e-3) and on rfc's ESD ground
       (2e-3)
     - 1 ps
   * - p1db, trap reltol 1e-3 at 2 ps up to +14 dBm and 1 ps at +16 dBm, on a5a7567's
       working tree
     - every SPDT level within 0.034 dB of the reference, but +14 dBm stopped with timestep
       too small and retried at the reference, so the bench took 341 CPU s against 253
     - 1 ps at every level
   * - p1db, gear reltol 1e-3 at 2 ps
     - -0.17 dB at -6 dBm, 0.01 dB at +16 dBm, so the compression moves
     - refused
   * - idle, a largest step of 0.5 or 1 ns
     - stopped with timestep too small just after a control or trim edge, at 601 ns on the
       SPDT's t1 (0.5 ns) and at 801 ns on the SP4T's J (1 ns); where it ran, 4 times less
       CPU
     - 0.1 ns kept
   * - idle, gear reltol 1e-3
     - driver delay 1.3 % short, 20 % less CPU
     - refused
   * - zaps at a 5 ns step
     - the 1 kV zap 0.013 V over the reference, against 0.006 V at 2 ns
     - 2 ns
   * - zaps ending at 100 ns
     - the same peak (rf1 positive, tt), half the CPU
     - not taken for the SPDT alone; taken with the drawn SP4T, the reference kept at
       400 ns (The drawn SP4T's cost)

The two earlier refusals stand: the tripled-law zaps at the hot corners only (they are worst
cold) and route windows of about 8 ns (the tone read 0.15 dB low at slow_cold).

Reference check
~~~~~~~~~~~~~~~

``make solver-check`` ran both products side by side. Its first run (cb2e1fc, 1 h 47 min on
six cores, while the first two-core run below had the other two) held every figure of route,
esd, esd_1kv and p1db within its tolerance except the SP4T's edge into all-off, which then
moved to a 1 ps step. The route part ran again on 00847c7 (SP4T), and the sparam part on
fa554f3, after sparam's reference became the AC runs. No run of the three retried. The table
gives, for each bench, the largest difference over the corners and the figures it prints.

.. list-table:: Sign-off settings against the reference decks, ``make solver-check`` on cb2e1fc, 00847c7 (SP4T route) and fa554f3 (sparam)
   :header-rows: 1
   :widths: 16 30 18 18 18

   * - Bench
     - Figure
     - SPDT, extracted core
     - SP4T, schematic core
     - Tolerance
   * - route
     - switching times
     - +0.005 ns, slow_hot
     - +0.002 ns, slow_cold
     - 0.01 ns
   * - route
     - tone delivered, depth into all-off
     - +0.017 dB, slow_hot
     - +0.008 dB
     - 0.02 dB
   * - esd
     - every zap; the five vmax figures
     - 0.01 V; +0.005 V, fast_hot
     - 0.01 V; +0.006 V, tt
     - 0.02 V
   * - esd_1kv
     - every zap; the four vmax figures
     - 0.01 V; +0.011 V, fast_hot
     - 0.01 V; +0.011 V, tt
     - 0.02 V
   * - p1db, tt
     - input P1dB; each output level
     - -0.015 dB; 0.025 dB
     - -0.036 dB; 0.022 dB, and 0.032 dB on the all-off leak's 1 dB point
     - 0.1 dB
   * - sparam
     - every printed dB figure
     - 0.000 dB
     - 0.000 dB
     - 0.005 dB

Zap lines print 10 mV, so a zap reads at most 0.01 V off. The worst zap and its pair agree
at every corner, or are mirror twins that the reference puts within 10 mV of each other (rf1
and rf2 of the SPDT, the four arms of the SP4T). The reference decks cost 3 to 20 times the
sign-off's CPU (the zaps the most), so ``make solver-check`` takes about two hours on six
cores. It runs again whenever a netlist, a window or a corner list changes; the SP4T's drawn
core will be the first.

The drawn SP4T, KLU and the zaps' 100 ns window changed the sign-off's netlists and
settings, so the check ran again, in parts. Each sign-off figure comes from a run at the
settings of f051474: route, sparam and p1db from the release runs on 03fb4bf, whose decks
are the same, and the zaps from runs of the 100 ns window. The SPDT's reference decks are
those of the first check (cb2e1fc and fa554f3), since its netlists and references did not
change; they solve with ngspice's own solver, so the SPDT's rows also check KLU. The SP4T's
reference decks ran on its drawn core and driver with KLU. ``doors/solver_check.py`` read
the folders so assembled, as ``make solver-check`` would.

.. list-table:: Sign-off against the reference decks after the SP4T was drawn
   :header-rows: 1
   :widths: 16 30 18 18 18

   * - Bench
     - Figure
     - SPDT, every corner
     - SP4T, drawn
     - Tolerance
   * - route
     - switching times; tone and depth
     - +0.005 ns; +0.017 dB, slow_hot
     - +0.009 ns into all-off, tt; +0.012 dB, tt
     - 0.01 ns; 0.02 dB
   * - esd
     - every zap and vmax figure, 100 ns window
     - 0.01 V
     - not run
     - 0.02 V
   * - esd_1kv
     - every zap and vmax figure, 100 ns window
     - +0.011 V, fast_hot
     - 0.011 V, tt, slow_cold and slow_hot
     - 0.02 V
   * - p1db, tt
     - each output level; input P1dB
     - 0.025 dB; -0.016 dB
     - 0.018 dB on the all-off leak's 1 dB point; -0.031 dB
     - 0.1 dB
   * - sparam
     - every printed dB figure
     - 0.000 dB
     - 0.000 dB, every corner
     - 0.005 dB
   * - idle, tt
     - control current, driver delay
     - 0.000
     - not checked, idle has no reference deck
     -

The SP4T's part is not whole. Its route reference ran at tt, slow_cold and fast_hot, its
esd_1kv reference at tt, slow_cold and slow_hot, its p1db reference at tt and its sparam
reference at every corner, and no run retried. Route at slow_hot and esd_1kv at fast_hot
first stopped at the benches' 1,200 s limit on one ngspice run, because they ran at the
lowest priority beside the whole runs, and their reruns had not finished when this table
was made. The reference decks of the SP4T's 500 V zaps were not run. The SPDT's zaps at 100 ns, against its 400 ns
references, read within 0.011 V at every corner, and the SP4T's into-all-off edge read
0.009 ns late at tt, against the 0.01 ns tolerance.

.. list-table:: One deck timed alone on a pinned core, 6f27451's settings (B) against the sign-off's (A), whole process, median
   :header-rows: 1

   * - Deck (SPDT, extracted core, tt)
     - A cpu (s)
     - B cpu (s)
     - A/B, median of pairs
   * - route, rf1 edge
     - 80.3
     - 258.2
     - 0.318
   * - p1db, +16 dBm
     - 28.4
     - 138.0
     - 0.197
   * - zap, rf1 positive 500 V
     - 2.42
     - 3.86
     - 0.604

Cost
~~~~

The budget is a ratio to 6f27451 on this machine. A whole ``.ci/run`` of 6f27451 here was
spoiled by side runs (Design failures), so the ratio is taken from its route bench at tt
instead, ``signoff sim signoff/doors.toml route --corner tt`` in a worktree of 6f27451, timed
three times as a whole process: 575, 492 and 592 CPU seconds, median 575. On the eight-core
machine that measured 6f27451's whole run, that bench took 441 s and the run 216
core-minutes, so 45 % of the run is 13.2 times the bench and 60 % is 17.6 times.

.. list-table:: Whole runs of ``.ci/run`` on clean clones, empty HOME, CI=true, this machine
   :header-rows: 1
   :widths: 40 14 14 32

   * - Run
     - Wall
     - Core-min
     - Against 6f27451 (route at tt, 575 s)
   * - ed819c5, eight cores (route, p1db, esd cut; AC S-parameters)
     - 21 min 29 s
     - 121.7
     - 12.7 times the bench, 43 %
   * - cb2e1fc, pinned to two cores (``taskset -c 0,1``), S-parameter analysis
     - 51 min 41 s
     - 95.3
     - 9.9 times, 34 %
   * - e21fcfa, pinned to two cores, the sign-off as it stands
     - 45 min 05 s
     - 86.5
     - 9.0 times, 31 %

Each run printed SIGNOFF PASS for doors and doors_core and SIGNOFF OPEN for doors_sp4t, with
model_agreement its only failing item (on the pending list), and caught every fault. No
bench met its time-out, and none retried in the last. The two-core runs kept 1.84 and 1.92 of
their two cores busy. Each bench's ``minutes`` holds the longest corner of the run on cb2e1fc
with room for one run retried at its reference settings. On e21fcfa the longest corners were
route 4.1 minutes (20 allowed), idle 4.0 (8), p1db 3.3 (12), esd 2.4 (6 and 7), esd_1kv 1.5
(5) and sparam 0.7 (4 and 5).

.. list-table:: ngspice CPU seconds a bench spent a corner, before (6f27451's settings) and after (the two-core run of e21fcfa)
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Bench
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - ratio
   * - SPDT route
     - 680 / 208
     - 754 / 220
     - 838 / 181
     - 811 / 161
     - 0.25
   * - SPDT esd
     - 206 / 88
     - 206 / 90
     - 201 / 115
     - 201 / 124
     - 0.51
   * - SPDT esd_1kv
     - 134 / 83
     - 136 / 70
     - 131 / 57
     - 132 / 65
     - 0.52
   * - SPDT sparam (and 10 samples at tt)
     - 41 / 23 (194 / 115)
     - 71 / 43
     - 50 / 30
     - 40 / 25
     - 0.60
   * - SPDT p1db
     - 1200 / 290
     -
     -
     -
     - 0.24
   * - SPDT idle
     - 93 / 75
     -
     -
     -
     - 0.81
   * - SPDT model
     - 7 / 4
     - 9 / 4
     - 8 / 4
     - 7 / 3
     - 0.48
   * - SP4T route
     - 685 / 221
     - 717 / 229
     - 790 / 243
     - 750 / 233
     - 0.31
   * - SP4T esd
     - 187 / 123
     - 195 / 123
     - 193 / 144
     - 189 / 138
     - 0.69
   * - SP4T esd_1kv
     - 133 / 88
     - 129 / 89
     - 127 / 93
     - 114 / 82
     - 0.70
   * - SP4T sparam (and 10 samples at tt)
     - 91 / 29 (361 / 131)
     - 97 / 30
     - 99 / 32
     - 87 / 33
     - 0.35
   * - SP4T p1db
     - 1115 / 320
     -
     -
     -
     - 0.29
   * - SP4T idle
     - 105 / 113
     -
     -
     -
     - 1.08
   * - faults: ctl_b, narrow series switch, SP4T decoder (each at its row's corners)
     - 173 / 92, 31 / 14, not reached / 143
     -
     -
     -
     -

The before figures come from three kinds of run, all on this machine. The SPDT's esd, esd_1kv,
sparam, p1db, idle and model and the first two faults are the ngspice processes of the clean-clone
``.ci/run`` of 6f27451 that was stopped, which ran with 15 to 17 processes on 8 cores. The
SP4T's esd and esd_1kv ran on 6f27451's worktree pinned to two cores. Route and p1db of both
products, and the SP4T's idle, are the reference decks of ``make solver-check``, which are
6f27451's decks to the line, run with 12 to 16 processes on 6 cores. The after figures are the
``cpu_s`` of the two-core run. Loaded runs read 10 to 25 % more CPU than the same deck alone
(the idle bench, whose settings did not change, read 75 and 93 s, and 113 and 105 s), so the
ratios are good to about that. The decks timed alone above give the cleaner figure of each cut.

The drawn SP4T will add, by the ratio of the SPDT's extracted core to the SP4T's schematic
per run in the runs above (route 1.9, zaps 1.65, S-parameters 1.5), about 830 CPU seconds to
route, 570 to the two zap benches, 290 to p1db and 130 to sparam, and about 240 for its model
bench, the driver's configuration, the core's DRC, LVS and rows and the layout fault: about 34
core-minutes, an estimate from these ratios and not a run. That puts the whole run near 121
core-minutes, 43 % of 6f27451 and under the 60 % that every later head is held to, and near
63 minutes on two cores, inside CI's 120.

The current-density bench of ``signoff/doors_core.toml`` computes from the drawing and starts
no ngspice run, so it prints no ``cpu_s``.

The drawn SP4T's cost
~~~~~~~~~~~~~~~~~~~~~

The estimate above was far short. On its extraction the SP4T's benches took 7,461 CPU s in
the first release run on 4572ddd, against 2,491 on its schematic core in the two-core run of
e21fcfa: route 3,083 s, esd 1,456, p1db 1,150, esd_1kv 931, sparam 401, idle 353 and model
87. That run was loaded (up to 15 runnable processes on 8 cores), and the same route bench
alone at tt took 627 s against 763 s there. Before KLU the route bench alone took 1,180 s at
tt.

The two-core run of 03fb4bf (``taskset -c 0,1 bash .ci/run`` on a clean clone, empty HOME,
CI=true) was green in 1 h 41 min 57 s and 196.0 core-minutes (11,564 s user and 198 s
system), 20.4 times 6f27451's route bench and so about 70 % of 6f27451, over the 60 % that
this head is held to. Its benches took 2,009 CPU s for the SPDT and 8,034 for the SP4T
(route 2,918, sparam with its ten samples 1,388, esd 1,368, p1db 1,101, esd_1kv 812, idle
349, model 97), and the SP4T's decoder fault 503 s of wall time. The other six cores of the
machine ran release runs and reference decks at the time, and a deck read 15 to 20 % more
CPU so loaded than alone (route at tt: 740 s against 627 s).

Two cuts were then taken, none of them in a row's corners, samples, levels or edges:

- A sign-off zap ends at 100 ns instead of 400 ns. Every worst zap of both products
  peaks at 17 to 19 ns, and the reference keeps 400 ns, so a later peak would show in the
  check. The SP4T's esd bench at tt fell from 333 to 201 CPU s with the same figures.
- A mismatch sample of the sparam bench stops once it has printed the return loss, the one
  figure its row reads, and a corner whose trim code is the nominal one reads the untrimmed
  return loss from its trimmed networks, which are the same runs.

Route at reltol 2e-3 and p1db at 2 ps below +16 dBm were tried too and refused, because
each stopped on one run and retried at the reference (Refused).

The ``.ci/run`` of f051474 on a clean clone, on all eight cores, was green in 37 min 33 s
and 166.8 core-minutes (9,828 s user and 180 s system): 17.4 times 6f27451's route bench,
about 59 % of 6f27451, inside the 60 % by 1.9 core-minutes. Reference decks of the solver
check ran beside it, at the lowest priority for its first 27 minutes and at the normal one
for the last ten, so its CPU reads high by an unknown part of the 15 to 20 % seen above. At
the 1.92 cores that the two-core runs kept busy, it would take about 87 minutes on two
cores, inside CI's 120; no two-core run of f051474 was made. The aim of 30 minutes
on eight cores is missed: the SP4T's spec group alone took 17 minutes and its decoder fault
8.5, which reruns the trim search and the S-parameters at four corners.

.. list-table:: Whole runs after the SP4T was drawn, this machine
   :header-rows: 1
   :widths: 40 14 14 32

   * - Run
     - Wall
     - Core-min
     - Against 6f27451 (route at tt, 575 s)
   * - 03fb4bf, pinned to two cores, the other six loaded
     - 1 h 41 min 57 s
     - 196.0
     - 20.4 times, 70 %
   * - f051474, eight cores, reference decks beside it
     - 37 min 33 s
     - 166.8
     - 17.4 times, 59 %

Both printed SIGNOFF PASS for all five configurations and caught every fault. The margin
to the 60 % is thin, and the next cuts in reach are the decoder fault's build (it could aim
at the driver's own bench, which checks every output against the decoding) and the sparam
bench's trim search, which runs once at each of slow_cold and slow_hot for the same ss
process.

ESD margin
----------

The 500 V figure of the signed-off core (3.50 V) rested on the well law, which scales the
kit's diodevdd_2kv linearly down to the drawn 0.21 um tap spacing. That is likely
optimistic: part of the kit diode's 8.27 ohm does not shrink with spacing, and the current
between an anode and its tap goes under the trench, so the path grows about as
s + 2 d_STI. The ``esd`` bench therefore runs its six zaps a second time on a copy of the
netlist with every well resistance tripled (``doors/cards.py``), prints the largest pair
as ``vmax_500v_wellx3_v``, and the project row ``esd_hbm_500v_well_x3`` holds it to 4.0 V.
On the signed-off core it read 4.39 V at slow_hot, where the row would have failed from a
scale of about 2.1.

The lever is a DC path at every port. lsh already took the positive rfc zap to 2.45 V, so
rf1 and rf2 each got a shunt inductor lp to vss. Its lumped model keeps the 28 GHz series
resistance at DC (14 ohm at 1.2 nH), so in the model it carries about half the peak, where
a drawn spiral would carry nearly all of it: the voltage figure is on the conservative
side, and the datasheet rates the inductors at the full peak.

.. list-table:: Attempts, ``esd`` and ``esd_1kv`` on the extracted core (V)
   :header-rows: 1

   * - Attempt
     - 500 V
     - 500 V, wells tripled
     - 1 kV (stretch)
   * - 0, the signed-off core (7e044f3)
     - 3.50, slow_hot
     - 4.39, slow_hot
     - 5.31, fast_hot
   * - 1, lp = 1.2 nH at rf1 and rf2, strings as signed off (side runs, slow_hot and
       fast_hot only)
     - 2.45, slow_hot
     - 2.69, slow_hot
     - 3.74, fast_hot
   * - 2, strings redrawn for the current density at the 1 kV peak, without lp (side
       run, slow_hot only)
     - 2.96
     -
     - 4.22
   * - 3 (chosen), both, with lsh = 0.8 nH and lc = 270 pH
     - 2.36, slow_cold
     - 2.65, slow_cold
     - 3.27, slow_hot

Attempt 3 meets every discharge row at every corner, the 1 kV stretch row included, in
``signoff run signoff/doors.toml`` on commit 7eb5b3b:

.. list-table:: Largest terminal-pair voltage by corner, extracted core, commit 7eb5b3b (V)
   :header-rows: 1

   * - Corner
     - 500 V
     - Plain card
     - RF card
     - Wells tripled
     - 1 kV
   * - tt
     - 2.35
     - 2.17
     - 3.64
     - 2.63
     - 3.22
   * - slow_cold
     - 2.36
     - 2.18
     - 3.67
     - 2.65
     - 3.14
   * - slow_hot
     - 2.29
     - 2.11
     - 3.61
     - 2.57
     - 3.27
   * - fast_hot
     - 2.28
     - 2.11
     - 3.61
     - 2.57
     - 3.26

Every worst zap is a positive one on rf1 or rf2, across the last shunt's drain and source
(n3 to vss). The 500 V figures are now worst cold, not hot, probably because with the
shunt inductor beside it each string runs at a lower current, where a diode's drop is
larger cold; no bench was run to show that. The tripled
law was first to be held at slow_hot and fast_hot alone, where the signed-off core was
worst; it is held at every corner instead. Even the RF card, which the plan called far
above the estimate, now stays under 4.0 V.

The tripled-law zaps are six more transients a corner. In a sign-off run of the same
design just before 7eb5b3b, their runs' file times add up to about 35 s of one core a
corner, under half a core-minute, so about 2.4 core-minutes for the
four corners. The whole of ``signoff run signoff/doors.toml`` took 15 min 53 s on eight
cores on 7eb5b3b (54 core-minutes of user time). Its spec group took 13.6 minutes,
against 23.5 minutes in the release run on 2ee6719; the difference was not traced.

Pin-to-pin discharges
~~~~~~~~~~~~~~~~~~~~~

JS-001 also zaps each non-supply pin against all the other non-supply pins tied together,
with the supplies floating. The ``esd`` and ``esd_1kv`` benches therefore zap each RF
port in both polarities against the other two tied to the tester's ground, with vss, vdd
and the control pins floating through 1 Gohm each, six zaps a level beside the six
against vss. The device list, the largest-pair search and the floor check are the same;
the floor is the port's drop at 1 mA to the other ports (10 mV, through the shunt
inductors). The 500 V pin-to-pin zaps run again with every well resistance tripled, and
``esd_1kv`` runs its worst zap against each return once more with the law tripled
(``vmax_1kv_wellx3_v`` and ``vmax_1kv_pin_wellx3_v``, printed with no row). Not
simulated: a zap between one port and a single other port with the third open, and a
zap from a port to vdd, which passes through the chip's supply clamp.

On the design of b428767 (bench of 9965d31) the 1 kV row missed: 4.24 V at slow_hot and
4.13 V at fast_hot, rf1 positive, across arm 1's off series switch (j to a1n1). A probe
deck of that zap at its peak (17.9 ns) shows where the voltage sits:

.. list-table:: rf1 positive at 1 kV against rfc and rf2, slow_hot, b428767 design, at the peak
   :header-rows: 1

   * - Path
     - Current (A)
     - Voltage
   * - rf1 to vss: rf1's forward string / lp
     - 0.42 / 0.22
     - 3.15 V (rf1 4.51 V, vss 1.36 V)
   * - vss to rfc: lsh / pad-well junction / j's drain junctions through lc
     - 0.17 / 0.16 / 0.05
     - 1.36 V (j at 0.15 V)
   * - vss to rf2: lp / pad-well junction
     - 0.10 / 0.16
     - 1.36 V
   * - reverse strings at rfc and rf2
     - under 0.002
     -

The currents are read from the voltages across the lumped resistances of the inductors
and of the pad and ground paths. The return from vss is clamped near 1.33 V by the pad
wells' junctions (the kit's ddnwpsub law, whose forward current does not grow with the
drawn well), and the two-diode reverse strings do not reach it. So lsh is no lever, and
the forward side is: lp sets how much of the zap the string carries.

.. list-table:: Attempts on the 1 kV pin-to-pin row, extracted core (V)
   :header-rows: 1

   * - Attempt
     - 500 V pin to pin
     - Same, wells tripled
     - 1 kV pin to pin
   * - 0, the design of b428767 (esd at tt, esd_1kv at slow_hot and fast_hot)
     - 3.30, tt
     - 3.50, tt
     - 4.24, slow_hot; 4.13, fast_hot
   * - side run, lsh 0.5 nH
     -
     -
     - 4.23, slow_hot
   * - side runs, lp 1.0, 0.8, 0.7 and 0.6 nH, the line as it was
     -
     -
     - 4.12, 3.96, 3.85 and 3.71, slow_hot
   * - 1 (chosen), lp 0.6 nH, lsh 0.55 nH, lc 270 pH, lo 100 pH (18be5d0), codes from
       ``make trim`` (d10afeb)
     - 2.81, slow_cold
     - 2.83, slow_cold
     - 3.70, slow_hot

lp at 0.6 nH is 7.0 ohm in its lumped model, half of 1.2 nH. It cancels about 54 fF at
28 GHz, so the line was retuned around it (Line and trim bank). Every RF row stays met,
and the loss falls (3.06 dB at slow_hot against 3.13 dB). The lumped model keeps its
28 GHz resistance at DC, so every figure here is on the conservative side, and no figure
of a drawn spiral is used. The run of ``.ci/run`` on 0fdf437 gave, on the extracted core:

.. list-table:: Largest terminal-pair voltage by corner, attempt 1, ``signoff run`` of ``.ci/run`` on 0fdf437 (V)
   :header-rows: 1

   * - Corner
     - 500 V
     - 500 V, wells tripled
     - 500 V pin to pin
     - Same, wells tripled
     - 1 kV
     - 1 kV, wells tripled
     - 1 kV pin to pin
     - Same, wells tripled
   * - tt
     - 1.95
     - 1.99
     - 2.73
     - 2.75
     - 2.68
     - 3.03
     - 3.66
     - 3.93
   * - slow_cold
     - 2.00
     - 2.03
     - 2.81
     - 2.83
     - 2.66
     - 3.03
     - 3.67
     - 3.95
   * - slow_hot
     - 1.86
     - 1.92
     - 2.67
     - 2.72
     - 2.66
     - 3.00
     - 3.70
     - 3.97
   * - fast_hot
     - 1.86
     - 1.92
     - 2.62
     - 2.66
     - 2.66
     - 3.00
     - 3.61
     - 3.87

Every worst pin-to-pin zap is rf1 positive across arm 1's series switch, drain to
source; against vss the worst zap is still a positive one on rf1 or rf2 across the last
shunt. The zaps against vss fell too (2.36 to 2.00 V at 500 V, 3.27 to 2.68 V at 1 kV),
since lp takes more of each. The 1 kV pin-to-pin figure with the law tripled is 3.97 V at
slow_hot, 30 mV inside 4.0 V; it has no row, as the figure against vss has none.

Line and trim bank
------------------

The inductors are lc = 270 pH, la = 35 pH, lb = 73 pH and lo = 100 pH, with shunt inductors
lsh = 0.55 nH from rfc to vss and lp = 0.6 nH from rf1 and rf2 to vss. The history below
starts with lsh alone, and ends with the retune for the port shunts at 0.6 nH. The ``trim_bank`` bench gives 17.0, 21.8, 26.6
and 31.4 fF at codes 0 to 3 at tt, a step of 4.8 fF, with a bit quality factor of 10.8
and 11.2.

Without lsh (lc = 240 pH) the trim search picked code 0 at every process on the
extracted core, with a worst-band return loss of -18.9 dB at tt, and the return loss got
worse with every code added. Side runs at tt on the core's first extraction (before its
ESD paths were widened), with an ideal capacitor added at rfc, showed what centring
needs:

.. list-table:: Worst-band return loss at tt by code (dB), side runs
   :header-rows: 1

   * - Change at rfc
     - lc (pH)
     - Code 0
     - Code 1
     - Code 2
     - Code 3
   * - none
     - 240
     - -19.0
     - -18.2
     - -17.3
     - -16.6
   * - -10 fF
     - 240
     - -20.4
     - -19.7
     - -18.9
     - -18.1
   * - -20 fF
     - 240
     - -20.9
     - -20.6
     - -20.1
     - -19.5
   * - -20 fF
     - 260
     - -21.2
     - -22.3
     - -22.9
     - -22.7
   * - pad well 6 um long, rfc only (-5 fF)
     - 240
     - -19.9
     - -19.1
     - -18.3
     - -17.6
   * - trim switches at half width
     - 240
     - -19.1
     - -18.2
     - -17.3
     - -16.5

About 20 fF less at rfc, with lc near 260 pH, centres the bank at code 2. The rfc
strings hold that capacitance, and the positive rfc zap was one of the two worst 500 V
cases, so it could not come from smaller diodes. A longer lc alone (260 to 310 pH) and
the trim switches at half width did not move the optimum.

A shunt inductor at rfc takes the capacitance away at 28 GHz instead: 1.2 nH cancels
about 27 fF. Side runs of the trim bench on the extracted core (``make trim`` with the
top changed, 27 C and 1.2 V):

.. list-table:: Worst-band return loss by code (dB), extracted core, side runs
   :header-rows: 1

   * - lsh, lc, process
     - Code 0
     - Code 1
     - Code 2
     - Code 3
   * - 1.6 nH, 240 pH, tt
     - -20.8
     - -20.7
     - -20.4
     - -20.0
   * - 1.6 nH, 260 pH, tt
     - -21.0
     - -21.0
     - -20.5
     - -19.6
   * - 1.2 nH, 280 pH, tt
     - -16.9
     - -17.3
     - -17.5
     - -17.4
   * - 1.2 nH, 260 pH, tt (chosen)
     - -20.9
     - -21.7
     - -21.8
     - -21.4
   * - 1.2 nH, 260 pH, ss
     - -20.9
     - -21.5
     - -21.2
     - -20.5
   * - 1.2 nH, 260 pH, ff
     - -21.1
     - -22.0
     - -22.4
     - -22.4

With lsh = 1.2 nH and lc = 260 pH the search picks code 2 at tt, 1 at ss and 2 at ff
(``trim/codes.csv``), so the nominal code sits in the middle and the bank moves both
ways. At slow_hot the side run gave an insertion loss of 3.31 dB against 3.19 dB without
lsh, the inductor's own loss, and a return loss of -22.5 dB against -16.8 dB. lsh is
also a DC path from rfc to vss of 14 ohm (its series resistance for a Q of 15), which
took the positive rfc zap from 3.50 to 2.45 V at slow_hot. It must therefore be drawn to
carry the discharge current (up to the 0.33 A peak of a 500 V zap). Because rfc is now
DC-shorted, the esd bench's floor for rfc, the port's drop at 1 mA, is 14 mV instead of
a diode drop.

The port shunts and the strings redrawn for the 1 kV peak (a pad well of 28.6 fF against
23.5 fF) moved the optimum again: with lsh = 1.2 nH and lc = 260 pH the search picked code
0 at every process. Side runs of the sparam deck on the extracted core at the corners
(``doors.sparam.simulate`` with the top's parameters overridden, all four codes) gave:

.. list-table:: Worst-band return loss by code (dB), and insertion loss at code 1, side runs, lp = 1.2 nH
   :header-rows: 1

   * - lsh, lc, corner
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - IL (dB)
   * - 1.2 nH, 260 pH, tt
     - -22.3
     - -21.5
     - -20.5
     - -19.5
     - 2.62
   * - 1.2 nH, 280 pH, tt
     - -18.7
     - -18.4
     - -17.8
     - -17.1
     - 2.71
   * - 1.0 nH, 270 pH, tt
     - -21.7
     - -21.6
     - -20.8
     - -19.9
     - 2.66
   * - 0.9 nH, 270 pH, tt
     - -21.8
     - -22.2
     - -21.7
     - -20.9
     - 2.67
   * - 0.8 nH, 270 pH, tt (chosen)
     - -21.5
     - -22.4
     - -22.7
     - -22.2
     - 2.68
   * - 0.8 nH, 270 pH, slow_hot
     - -22.3
     - -22.3
     - -21.4
     - -20.2
     - 3.25
   * - 0.8 nH, 270 pH, fast_hot
     - -21.7
     - -22.2
     - -22.2
     - -21.8
     - 2.75

A smaller lc (230 to 250 pH) made the low band edge worse at every code, and a larger
one the high edge. lsh = 0.8 nH cancels about 40 fF at 28 GHz, and with lc = 270 pH
``make trim`` picks code 2 at tt, 1 at ss and 2 at ff again (``trim/codes.csv``,
-22.66, -22.06 and -23.51 dB). lp = 1.0 nH in place of 1.2 nH lowered the loss at
slow_hot by 0.03 dB but moved the bank's optimum down one code at slow_hot and fast_hot,
and lo at
75 or 95 pH moved the loss by 0.03 dB, so both stayed. lsh at 0.8 nH is 9.4 ohm in its
model, and lp 14 ohm.

With the split series strips the off arm puts about 9 fF less on J, and the trim search
picked one code less at every process, which left ss at code 0, the bottom of the bank.
lc went from 270 to 250 pH and lsh from 0.8 to 0.7 nH (about 46 fF cancelled at
28 GHz, 8.2 ohm in its model), which puts the codes back at 2, 1 and 2 (tt, ss, ff;
``make trim`` on dfc1622). Side runs at slow_hot showed that la, lb, lo and lc move
isolation by 0.3 dB at most, so the inductors are no lever for it.

.. list-table:: Isolation attempts, ``sparam`` at slow_hot, extracted core
   :header-rows: 1

   * - Attempt
     - Commit
     - Off-capacitance, tt (fF)
     - Insertion loss (dB)
     - Isolation (dB)
     - Return loss (dB), code
   * - kit stubs
     - f9f68a4
     - 30.76
     - 3.246
     - 25.74
     - -22.3, 1
   * - 1, split strips, 0.28 um Metal2 over half
     - 96cf28e
     - 21.33
     - 3.142
     - 28.86
     - -20.3, 0
   * - 2, 0.20 um Metal2 over 0.45 (not kept)
     - not committed
     - 21.38
     - 3.165
     - 28.86
     - -20.3, 0
   * - 3, attempt 1 with lc 250 pH and lsh 0.7 nH (chosen)
     - d33cb9c
     - 21.33
     - 3.134
     - 28.85
     - -21.5, 1

Isolation at slow_hot is 28.8 dB, over the 28 dB we set out to reach after extraction
and short of the 30 dB we aimed at. Two sizes were tried on the side for the rest. Shunts
of 30 um gave 32.5 dB at 3.51 dB of loss (codes 3, 2, 3), and a 60 um series switch gave
29.9 dB at 3.22 dB with code 0 at every process, which leaves the bank no room. Neither
was kept, because each moves the gate loads and the sizing of Sizing against the J node.

For the pin-to-pin discharge lp went from 1.2 to 0.6 nH (Pin-to-pin discharges), which
cancels about 54 fF at each throw instead of 27 fF. Side runs of the sparam deck on the
extracted core at the trim search's point (ss, 27 C, 1.2 V; ``doors.sparam.simulate`` with
the top's parameters overridden, all four codes) found the line again:

.. list-table:: Worst-band return loss by code (dB), and insertion loss at code 1, side runs at ss, 27 C, 1.2 V
   :header-rows: 1

   * - lp, lsh, lc, lo
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - IL (dB)
   * - 1.2 nH, 0.7 nH, 250 pH, 84 pH (b428767)
     - -21.74
     - -22.09
     - -22.04
     - -21.55
     - 2.70
   * - 0.6 nH, 0.7 nH, 250 pH, 84 pH
     - -21.27
     - -20.06
     - -18.83
     - -17.79
     - 2.62
   * - 0.6 nH, 0.7 nH, 270 pH, 84 pH
     - -25.48
     - -23.73
     - -21.91
     - -20.41
     - 2.67
   * - 0.6 nH, 0.6 nH, 280 pH, 100 pH
     - -25.22
     - -26.01
     - -24.74
     - -22.84
     - 2.69
   * - 0.6 nH, 0.55 nH, 270 pH, 100 pH (chosen)
     - -25.49
     - -25.85
     - -25.08
     - -23.70
     - 2.67
   * - 0.6 nH, 0.5 nH, 270 pH, 100 pH
     - -22.92
     - -24.16
     - -24.91
     - -24.67
     - 2.69

A larger lsh (0.9 and 1.1 nH) made every code worse. With the chosen line ``make trim`` on
18be5d0 picks code 1 at tt, 1 at ss and 2 at ff (-27.81, -25.85 and -30.29 dB), so every
process keeps a step on each side. At slow_hot the loss is 3.06 dB against 3.13 dB and
isolation 28.6 dB against 28.8 dB (``sparam``, the run of ``.ci/run`` on 0fdf437).

Drivers and idle current
------------------------

The drivers are inverter chains on the plain card: three stages to ``ctl_b``, four to
``ctl``, with 8/20 um output stages (about 100 ohm, small next to the gate resistors),
and minimum-size buffers for the static trim pins. The ``idle`` bench steps through
both states and all four codes and gives 0.0088 uA at tt. The driver delay is 185 ps
at tt, so the switching time (2.47 ns at slow_cold) is set by the gate resistors.

Drawn core
----------

``layout/doors_core.py`` draws ``doors_core`` (both arms mirrored about J, the three
ESD cells and the trim bank) with the kit's PCells: rfnmos for the switches, pmos
fingers with drawn n+ taps for the gated diodes, cap_cmim and rhigh. ``make layout``
writes the GDS and ``make extract`` the project's own extraction. The core is
163 by 85 um (13,930 um2). ``signoff run signoff/doors_core.toml`` holds it to zero DRC
errors, an LVS match and two rows of its own: each ESD pad's capacitance at 28 GHz (wells
excluded) against 56 fF, which was the 80 fF end budget less the 23.5 fF of the first pad
well, and the current density at the 1 kV peak (below). The pad well of the strings as
now drawn adds 28.6 fF, so the pad's load exceeds that end budget by 4 fF at slow_cold.

.. image:: doors_core.png
   :width: 600

The project's own extraction (``layout/own_extraction.py``) takes Magic's netlist and
adds one resistor per diode finger between its bulk and its well net, 5.04 ohm a
10 um finger. It also sets each gated diode's source area and perimeter equal to its
drain's, because Magic gives one finger of a net with drain and source on the same net
the whole net's Metal1 area (60.8 pm2 and 565 um on one finger), which put 82 fF on
the pad in place of 47 fF.

Path resistance
~~~~~~~~~~~~~~~

Magic extracts capacitance only here, so ``layout/wire_resistance.py`` computes the
series resistance of every drawn RF, pad and ground path from the drawing with the
kit's sheet and cut values (Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018,
TopMetal2 0.011 ohm/sq; contact 17, Via1 to Via4 9, TopVia1 2.2, TopVia2 1.1 ohm). A
piece that carries a share s of the path's current counts s squared times its
resistance, which gives one third for a strip that feeds its fingers evenly. The top
places each value as an rparasitic element.

.. list-table:: Drawn paths at 27 C (``make layout`` prints them)
   :header-rows: 1

   * - Path
     - R (ohm)
     - In the top
   * - j label to the series switch's drain strips
     - 0.713
     - between lc and j, 0.71
   * - series switch's source strips to the n1 label
     - 0.798
     - between n1 and la, each arm, 0.80
   * - pad label to d1's anode strips
     - 0.183
     -
   * - d4's well taps to the pad label
     - 0.208
     - the larger pad path, 0.21
   * - d2's well taps to the esdg label
     - 0.313
     - the larger ground path plus the strap, 0.47
   * - esdg label to d3's anode strips
     - 0.306
     -
   * - esdg label to the IP's ground pad (assumed TopMetal2, 10 by 100 um)
     - 0.156
     -
   * - fmid, d1's taps to d2's anodes
     - 0.288
     - inside one port, not placed
   * - rmid, d3's taps to d4's anodes
     - 0.371
     - inside one port, not placed

The RF paths stay above the 0.25 ohm we aimed for, because the rfnmos PCell's own
strips (contacts, Via1 and 0.16 um strips) come to 0.45 ohm. The series switch's strips
carry Metal2 over half their length (Series switch strips), so each strip is counted as a
stacked segment next to its bar and a Metal1 segment beyond it, both drained evenly, and
every strip's current passes its 12 Via1. That raised the RF paths from 0.657 and
0.746 ohm to the values above, with the Via1 on the strips the largest piece (0.199 ohm a
side, against 0.114 with the kit's 21 Via1). The string paths fell when
the strings were sized for the 1 kV peak: fmid from 0.77 to 0.29 ohm and the pad path from
0.81 to 0.21 ohm. The first drawing had a 31.5 ohm ground return (two single Via1 cuts and
50 um of 0.4 um Metal2), which broke the 500 V row; the ground now lands on a 5.7 um block
carried up to TopMetal1, joined to the block above d2 by a Metal5 and TopMetal1 plate that
passes the diodes in a 4 um strip beside them.

Current density at the 1 kV peak
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 1 kV HBM discharge peaks at 0.667 A (1000 V over 1.5 kohm). Each piece of a path also
records, for every layer it is drawn on, its cross-section and the largest share of the
path's current through it, and ``make layout`` prints the largest density of every metal
and cut layer on each ESD path at that peak: pad_forward, fmid, ground_forward and
ground_strap for the forward string, ground_reverse, rmid and pad_reverse for the reverse
one. The table goes to ``build/gds/doors_core_density.txt`` with the sha256 of the GDS
drawn in the same run. The ``current_density`` bench refuses it when it is missing, cut
short, garbled or drawn for another GDS, or when its diodes are not the extracted core's,
and the row ``esd_current_density`` holds the largest ratio to the limit to 1. The fault
``d1_taps_thin`` draws d1's taps back at 0.16 um of Metal1 alone and reads 4.70.

The limit is half the short-pulse failure density of the metal. The mechanism, heating to
the melting point, is that of "High-current failure model for VLSI interconnects under
short-pulse stress conditions" (IEEE Electron Device Letters, 1997). Only its abstract
could be read here, so the figure is our own adiabatic computation for aluminium heated
from 85 C to 660 C by the pulse. It leaves out the heat that the oxide takes, so it lies
below that letter's failure density::

    J_fail = sqrt(Cv ln(1 + a85 (Tm - 85)) / (rho27 a t_eff))

with Cv = 2.43e6 J/(m3 K) (2.70 g/cm3 x 0.90 J/(g K)), a = 0.0043 1/K,
a85 = a / (1 + 58 a), rho27 the kit's sheet resistance times the thickness of the kit's
KLayout 2.5D stack, and t_eff = 75 ns: the current decays with 1.5 kohm x 100 pF, so the
integral of its square is the peak squared times 75 ns.

.. list-table:: Limit of each metal
   :header-rows: 1

   * - Metal
     - Thickness (um)
     - Sheet (ohm/sq)
     - J_fail (MA/cm2)
     - Limit (MA/cm2)
   * - Metal1
     - 0.42
     - 0.110
     - 42.2
     - 21.1
   * - Metal2 to Metal5
     - 0.49
     - 0.088
     - 43.7
     - 21.8
   * - TopMetal1
     - 2.0
     - 0.018
     - 47.8
     - 23.9
   * - TopMetal2
     - 3.0
     - 0.011
     - 49.9
     - 25.0

No failure figure is at hand for contacts and vias, so each cut layer is held to the
limit of the metal above it (Cont to Metal1's, Via1 to Metal2's, and so on up to TopVia2
to TopMetal2's), over its drawn size (Cont 0.16 um, Via1 to Via4 0.19, TopVia1 0.42,
TopVia2 0.9, square).

Each string path is taken to carry the whole 0.667 A, which is conservative because the
port shunt inductors only take current away. A strap is taken at its fed end. A strip
that hands its current evenly to the diffusion carries its share times what is left of
its length, metals drawn over each other share by conductance, and the cuts of a group
share its current evenly.

A contact carries 5.4 mA at the limit, so every diode needs 124 contacts on its anode
strips, about 22 um of fingers, where d4 had 10 um. d3 and d4 became 5 fingers of 4.5 um
and d1 10 fingers of 5 um, so that Metal1 carries each strip over most of its length. The
layers above Metal1 run over the anode strips from the bus below and over the taps from
the bus above, so that no fmid or rmid metal runs beside the pad's on one layer: two such
strips 0.21 um apart couple about 0.2 fF per um. The taps are wide, with narrow Metal1, to
keep the nets' Metal1 0.45 um apart.

.. list-table:: Largest density of each layer over the seven paths, as drawn
   :header-rows: 1

   * - Layer
     - MA/cm2
     - Limit
     - Ratio
     - Where
   * - Cont
     - 20.0
     - 21.1
     - 0.950
     - d3's and d4's anode strips, 13 contacts each
   * - Metal1
     - 20.8
     - 21.1
     - 0.985
     - d3's and d4's inner taps below their Metal2, 0.84 um (rmid and pad_reverse)
   * - Via1
     - 17.1
     - 21.8
     - 0.783
     - under the Metal2 of d3's and d4's outer taps
   * - Metal2
     - 21.1
     - 21.8
     - 0.966
     - d3's and d4's anode bars at the bus (ground_reverse and rmid)
   * - Via2 to Via4
     - 4.1
     - 21.8
     - 0.185
     - down the ground landing under d3
   * - Metal5
     - 5.8
     - 21.8
     - 0.265
     - ground plate beside the diodes
   * - TopVia1
     - 3.2
     - 23.9
     - 0.132
     - down the ground landing under d3
   * - TopMetal1
     - 6.9
     - 23.9
     - 0.289
     - ground plate beside the diodes
   * - TopVia2
     - 3.4
     - 25.0
     - 0.137
     - onto the ground strap, 24 cuts
   * - TopMetal2
     - 2.2
     - 25.0
     - 0.089
     - the ground strap (assumed, 10 um wide)

.. list-table:: Attempts (pad capacitance of ``core_pad`` at slow_cold, limit 56 fF)
   :header-rows: 1

   * - Attempt
     - Largest ratio, where
     - Pad (fF)
   * - 0, as first drawn (d1 5 x 10 um, d3 3 x 10, d4 1 x 10)
     - 12.54, d4's anode strips (rmid Metal1)
     - 53.87
   * - 1, d1 10 x 5 um, d3 and d4 5 x 4.5 um, layers above Metal1 from the fed ends, d4
       centred under d1 and the pad labelled at the middle of its bus
     - 0.966, d3's and d4's anode bars (Metal2)
     - 60.33
   * - 2, taps 0.6 um below the buses, d1's and d2's taps 0.64 um wide
     - 0.966, the same
     - 59.48
   * - 3, narrow Metal1 in the wide taps (0.21 in d1 and d2, 0.50 and 0.84 in d3 and d4)
     - 0.985, d3's inner taps (Metal1)
     - 57.70
   * - 3a, d1's anode Metal1 0.21 um, its bars over half the finger
     - 0.985
     - 58.73
   * - 3b, the pad bus on Metal2 and Metal3 without Metal1
     - 0.985
     - 57.75
   * - 4, no Metal5 of the ground plate over the diodes
     - 0.985
     - 57.17
   * - 5 (chosen), no TopMetal1 over them either, the plate in a 4 um strip beside them
     - 0.985, d3's inner taps (Metal1)
     - 55.40

Attempts 3a and 3b were dropped: the longer anode bars faced the taps' Metal2, and the
pad bus's Metal3 coupled to the plate what its missing Metal1 no longer gave the
substrate. With attempt 5 the pad's capacitance is 55.40 fF at slow_cold, 54.40 fF at tt
and 53.36 fF at fast_hot. The pad well grew from 4.39 by 11.01 um (23.5 fF at 0 V) to
13.93 by 5.12 um (28.6 fF), which the top carries. That moved the trim search to code 0 at
every process (-18.5 dB of return loss at tt) until the common port was tuned again
(Line and trim bank).

Ladder model
------------

``model/doors_spdt.va`` is the switch as a ladder in one state. It holds the line and
shunt inductors with their Q of 15 at 28 GHz, the top's path resistances on the line
(``xrj`` before J, ``xrn1`` and ``xrn2`` between each n1 and its la), the series switch
on or off, each shunt node with its shunts off (selected arm) or on (other arm), the ESD
cell with its paths and wells at each pad, the trim bank at rfc, and the wiring
capacitance that no block holds. Every capacitance and conductance is at least zero
(``from [0:inf)``). The model is written with ``ddt`` alone, and OpenVAF compiles it in
``make model``.

Block probes
~~~~~~~~~~~~

The ``model`` bench takes every element from block simulations that it runs itself, at
the corner of its run. The blocks are extracted probe cells that ``layout/doors_core.py``
draws beside the core with the same functions and size constants, so a size slip moves
the core and its probe together. Each has its own schematic for LVS and is signed off in
``signoff/doors_core.toml``.

.. list-table::
   :header-rows: 1
   :widths: 20 25 20 35

   * - Probe
     - Drawn by
     - Extraction
     - Bench
   * - ``doors_probe``
     - ``switch()`` with SERIES
     - Magic
     - drain and source driven in turn, gate through the arm's 3.6 um rhigh to vdd or 0
   * - ``doors_probe_shunt``
     - ``switch()`` with SHUNT, source on the ring
     - Magic
     - drain driven, gate through the 12.3 um rhigh to vdd or 0
   * - ``doors_probe_esd``
     - ``esd()``
     - own, a well resistor per diode finger
     - pad driven through the top's pad resistor, ground through its ground resistor,
       with the top's three n-well junctions of that pad
   * - ``doors_probe_trim``
     - ``trim()``
     - Magic
     - rf driven, t0 and t1 at the corner's trim code

The schematic cells are not used for any element, because the schematic switch shows
2.19 mS to ground per terminal against 1.00 mS extracted.

We reduce each probe's 28 GHz admittance as follows:

- Series switch on: the resistance is the real part of 1/(-y21), and each terminal's
  capacitance and conductance to ground come from y11 + y21 and y22 + y12. The series
  reactance (-0.47 ohm at tt) is left out.
- Series switch off: the off-capacitance is the imaginary part of -y21 over omega, and each
  terminal keeps the rest of its own admittance (y11 less j omega coff). A pi reduction
  would give the switch a negative series conductance (-0.36 mS at tt, -0.43 mS at
  slow_hot), because the junction loss sits behind the switch on the bulk. Placed on the
  terminals, the loss stays positive and y11 and y22 are kept exactly. Only the real part
  of y21 is dropped, and in the ladder the off switch sits against the other arm's on
  shunt (30 to 41 ohm), so J sees nearly y11.
- Shunt on: the resistance is 1/Re(y) beside the capacitance Im(y)/omega.
- Shunt off, ESD cell, trim bank: capacitance and conductance of the one-port.

A block whose reduction gives a negative or non-finite element stops the bench.

Node wiring
~~~~~~~~~~~

The wiring capacitance of each ladder node is read from the core's extraction that the
bench is given. For each net (J, the six arm nodes, rfc and the three ESD pads) we sum its
capacitance to every other net and subtract the same sum on the probe ports that sit on it:
both series drains at J, a series source and a shunt drain at n1, one shunt drain at n2
and n3, the trim bank at rfc and the ESD pad at each pad net. The probes are drawn by the
core's own functions, so they carry nearly all of it. What is left is below 0.1 fF at every
node and zero at the ESD pads (table below), and the 20.9 fF between the drain and
source strips of the series switch appears in the core and in the probe alike. The probes'
device junction areas equal the core's (15.2 um2 of drain and of source on the series
switch, 3.9 and 7.0 um2 on a shunt). The bench stops if a probe carries more than the
core, beyond 1 aF of rounding.

The ESD probe has no substrate tap of its own, so Magic names its substrate
``untied_substrate`` and signoff ties it to ground through 1 mohm. Its 2.0 fF from the pad
to the substrate therefore lands on ground, as the core's does on vss.

Results
~~~~~~~

The ``series_on_resistance`` row of the project holds the series path that the ladder
carries from lc to la, the probe's switch plus ``xrj`` (0.66 ohm) and ``xrn1`` (0.75
ohm), to 15 ohm at every corner. The agreement row alone would not catch a narrow switch,
because the model follows the probe.

.. list-table:: ``model`` bench, extracted core and probes, ``signoff run signoff/doors.toml`` on b428767, rf1 selected
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - series switch on-resistance, probe (ohm)
     - 8.53
     - 9.58
     - 11.68
     - 8.89
   * - series path, ``ron_ohm`` (ohm)
     - 10.04
     - 11.09
     - 13.19
     - 10.40
   * - on switch, each terminal to ground (fF, mS)
     - 22.8, 0.86
     - 23.2, 0.89
     - 24.5, 1.02
     - 22.3, 0.84
   * - off switch across (fF)
     - 21.33
     - 21.25
     - 21.08
     - 21.47
   * - off switch, each terminal to ground (fF, mS)
     - 22.2, 0.47
     - 22.6, 0.49
     - 23.9, 0.57
     - 21.7, 0.46
   * - shunt off (fF, mS)
     - 15.0, 0.10
     - 15.1, 0.11
     - 15.4, 0.12
     - 15.0, 0.10
   * - shunt on (ohm, fF)
     - 29.7, 17.3
     - 33.3, 17.3
     - 40.6, 17.5
     - 31.0, 17.3
   * - ESD cell at each pad, with paths and wells (fF, mS)
     - 90.4, 0.121
     - 87.7, 0.104
     - 98.2, 0.164
     - 92.6, 0.136
   * - trim bank (fF, mS), code
     - 31.2, 0.357, 2
     - 28.0, 0.283, 1
     - 28.0, 0.330, 1
     - 28.8, 0.332, 2
   * - wiring beyond the probes, J, n1, n2, n3 (fF)
     - 0.060, 0.095, 0.085, 0.049
     - same
     - same
     - same
   * - loss at 28 GHz, model / transistors (dB)
     - 2.504 / 2.504
     - 2.582 / 2.545
     - 2.980 / 3.016
     - 2.536 / 2.570
   * - ``il_error_db``, 28 GHz, worst state (dB)
     - 0.000
     - 0.038
     - 0.036
     - 0.034
   * - ``il_error_band_db``, 24.25 to 29.5 GHz (dB)
     - 0.145
     - 0.184
     - 0.132
     - 0.107

The wiring of the other arm's nodes is 0.070, 0.053 and 0.049 fF, and of rfc 0.003 fF.
The rf2 state gives the same figures within 0.001 dB. The band error comes from the
elements, which stay at their 28 GHz values. The agreement is met at every corner with
0.46 dB to spare, so no attempt to improve the ladder was needed. The same bench on the
design before the split series strips (1a3c9ad, side runs of ``signoff sim``) gave
0.001 to 0.037 dB, with an off-capacitance of 30.5 to 30.9 fF.

With the series switch drawn and written at 3.3 um fingers (the planted fault), the
bench gave 39.72 ohm at slow_hot (38.31 ohm of switch), 0.010 dB of agreement and 4.95 dB
of loss in a side run on 1a3c9ad. The fault check of ``signoff run`` on b428767 caught it at
39.93 ohm (slow_hot), with every corner over the limit.

The first model took every element from the whole extracted switch's admittance at
28 GHz and compared at 28 GHz, so its 0.007 dB was true by construction, and its off
switch had a negative loss conductance (-0.22 mS at tt on 2ee6719). Its on-resistance
held the same path resistances (9.95 ohm at tt and 13.39 ohm at slow_hot on 2ee6719,
before the port shunts and the redrawn strings).

Crossings
---------

Each block's shortest bench (``device``, ``device_esd``, ``trim_bank``, ``idle``) and the
row benches ``sparam``, ``route`` and ``esd`` were run once on the extracted core at the
crossings that the specification's ranges allow beyond the four corners
(``crossings/doors_crossings.toml``; ``make crossings`` runs them one after another and
writes ``build/crossings/``). Slow and cold (ss, 1.08 V, -40 C, wcs) is the corner
slow_cold already. Every row was met at every crossing, so none was added to the
project's corners. The first table is from commit 4b5f829, before the shunt inductor.

.. list-table:: Crossings, extracted core, ``--samples 0``, commit 4b5f829
   :header-rows: 1

   * - Crossing
     - IL (dB)
     - Iso (dB)
     - RL (dB)
     - Switching (ns)
     - Tone (dB)
     - 500 V (V)
     - Idle (uA)
   * - ff, 1.08 V, 85 C, bcs
     - 2.89
     - 26.0
     - -17.5
     - 1.41
     - -2.82
     - 3.50
     - 0.140
   * - ss, 1.08 V, 85 C, bcs
     - 3.19
     - 25.7
     - -17.2
     - 1.36
     - -3.11
     - 3.50
     - 0.0033
   * - ss, 1.08 V, -40 C, bcs
     - 2.63
     - 27.1
     - -18.7
     - 1.72
     - -2.57
     - 3.21
     - 0.0006
   * - ff, 1.32 V, -40 C, wcs
     - 2.17
     - 29.8
     - -19.9
     - 2.70
     - -2.11
     - 3.21
     - 0.033
   * - ff, 1.32 V, 85 C, wcs
     - 2.68
     - 27.8
     - -18.2
     - 2.31
     - -2.59
     - 3.50
     - 0.213

The block benches stayed in range: the series switch's on-resistance ran from 6.95 ohm
(ff, wcs, cold) to 11.8 ohm (ss, bcs, hot), d1 from 38.2 to 47.2 fF, and the trim
bank's bit quality factor fell to 7.6 (ss, bcs, hot). The trim search picked code 0 at
ss and ff in every crossing, as ``trim/codes.csv`` then held.

With the shunt inductor, ``sparam`` and ``esd`` were run again at the five crossings
(the same ``signoff sim`` commands, two or three at a time). ``route``, ``idle`` and the
block benches were not run again: the blocks have not changed, and the tone delivered
follows the insertion loss, which the side runs cover. At the four crossings that pair a
process with the other res and cap corner, the search at 27 C and 1.2 V picks the code
next to the table's (ss with bcs picks 2 at -21.58 dB against code 1 at -21.31 dB, ff
with wcs picks 1 at -22.30 dB against code 2 at -22.19 dB). A die keeps its process's
code, so these crossings hold the table's code (``held_code`` in the crossings'
configuration), and the sparam bench says so in its log instead of searching again.

.. list-table:: Crossings with the shunt inductor, extracted core, ``--samples 0``
   :header-rows: 1

   * - Crossing
     - Code
     - IL (dB)
     - Iso (dB)
     - RL (dB)
     - 500 V (V)
   * - ff, 1.08 V, 85 C, bcs
     - 2
     - 3.04
     - 26.2
     - -23.2
     - 3.50
   * - ss, 1.08 V, 85 C, bcs
     - 1, held
     - 3.30
     - 25.8
     - -22.5
     - 3.50
   * - ss, 1.08 V, -40 C, bcs
     - 1, held
     - 2.78
     - 27.2
     - -21.1
     - 3.21
   * - ff, 1.32 V, -40 C, wcs
     - 2, held
     - 2.35
     - 30.0
     - -21.9
     - 3.20
   * - ff, 1.32 V, 85 C, wcs
     - 2, held
     - 2.85
     - 28.0
     - -21.1
     - 3.50

With the port shunts and the strings drawn for the 1 kV peak (commit 7eb5b3b plus the
temp-folder fix, which changes no circuit), ``sparam``, ``esd`` and ``device_esd`` were run
once more at the five crossings, three at a time. ``route``, ``idle`` and the other block
benches were not run again, and the crossings' configuration has no ``esd_1kv`` bench, so
the 1 kV zap was not run there. Every row was met:

.. list-table:: Crossings, port shunts and redrawn strings, extracted core, ``--samples 0``
   :header-rows: 1

   * - Crossing
     - Code
     - IL (dB)
     - Iso (dB)
     - RL (dB)
     - 500 V (V)
     - Wells tripled (V)
   * - ff, 1.08 V, 85 C, bcs
     - 2
     - 2.97
     - 26.1
     - -23.4
     - 2.28
     - 2.57
   * - ss, 1.08 V, 85 C, bcs
     - 1, held
     - 3.24
     - 25.7
     - -22.2
     - 2.29
     - 2.57
   * - ss, 1.08 V, -40 C, bcs
     - 1, held
     - 2.75
     - 27.1
     - -21.5
     - 2.36
     - 2.65
   * - ff, 1.32 V, -40 C, wcs
     - 2, held
     - 2.33
     - 29.9
     - -23.6
     - 2.36
     - 2.65
   * - ff, 1.32 V, 85 C, wcs
     - 2, held
     - 2.79
     - 27.9
     - -21.5
     - 2.28
     - 2.57

``device_esd`` gave d1 37.8 to 46.8 fF and d4 17.0 to 21.1 fF at 28 GHz over the crossings.

With the split series strips, lc = 250 pH and lsh = 0.7 nH, ``make crossings`` on a52d483
(the design of b428767) ran every block bench and ``sparam``, ``route``, ``idle`` and
``esd`` at the five crossings, side by side, in 5 min 18 s. Every row was met. The
crossings' configuration has no ``esd_1kv`` bench, so the 1 kV zap was not run there.

.. list-table:: Crossings, split series strips, extracted core, ``make crossings`` on a52d483
   :header-rows: 1

   * - Crossing
     - Code
     - IL (dB)
     - Iso (dB)
     - RL (dB)
     - Switching (ns)
     - Delivered (dB)
     - 500 V (V)
     - Wells tripled (V)
     - Idle (uA)
   * - ff, 1.08 V, 85 C, bcs
     - 2
     - 2.87
     - 29.2
     - -23.0
     - 1.41
     - -2.80
     - 2.28
     - 2.57
     - 0.14
   * - ss, 1.08 V, 85 C, bcs
     - 1, held
     - 3.13
     - 28.8
     - -21.7
     - 1.31
     - -3.06
     - 2.29
     - 2.57
     - 0.0033
   * - ss, 1.08 V, -40 C, bcs
     - 1, held
     - 2.63
     - 30.2
     - -21.9
     - 1.63
     - -2.58
     - 2.36
     - 2.65
     - 0.0006
   * - ff, 1.32 V, -40 C, wcs
     - 2, held
     - 2.23
     - 33.0
     - -24.3
     - 2.75
     - -2.17
     - 2.36
     - 2.65
     - 0.033
   * - ff, 1.32 V, 85 C, wcs
     - 2, held
     - 2.69
     - 31.0
     - -23.1
     - 2.34
     - -2.62
     - 2.28
     - 2.57
     - 0.21

The crossings were not run again for the port shunts at 0.6 nH and the retuned line of
0fdf437, so the table above is the design of b428767. The crossings' ``esd`` bench now
runs the pin-to-pin zaps as well.

Benches for both products
-------------------------

The benches are written once. Each reads a small description of its product from the file
that its configuration names in ``[vars]`` (``benches/products/doors_spdt.toml`` and
``doors_sp4t.toml``): the top and its pins, the RF ports with the common port first, the
driver outputs inside the top, the trim table, the states with the level of each control
pin, the route edges and the selected state of the compression sweep. A state named
``off`` is the all-off mode. ``doors/product.py`` refuses a description whose pins differ
from the top's ``.subckt`` line, whose states do not cover every throw or share their
levels, or whose edges join unknown states.

The idle deck became a command bench, since its state sequence depends on the product.
It steps through the states in the order of their pin levels read as a binary number,
sweeps the four trim codes up in one state and down in the next, returns to the first
state, and takes the driver delay and the control current from one transient as the deck
did.

The SPDT's benches were run at tt before the change (c3d8816) and after it (8586af3),
each with ``signoff sim signoff/doors.toml BENCH --corner tt --samples 0`` on the
extracted core.

.. list-table:: SPDT figures at tt before and after the benches read the product
   :header-rows: 1

   * - Bench
     - Figures compared
     - Result
   * - esd
     - the whole log, 51 lines (every zap, drop and figure)
     - identical
   * - esd_1kv
     - the whole log
     - identical
   * - sparam
     - 19 figures
     - identical
   * - trim
     - 6 figures
     - identical
   * - route
     - 6 figures
     - identical
   * - p1db
     - 13 figures
     - identical
   * - model
     - 46 figures
     - identical
   * - idle
     - 9 state currents and control_current_ua
     - identical
   * - idle, driver_delay_ps
     - 187.1 before, 187.084 after
     - the same delay, now printed to six digits

The deck's ``echo`` printed the delay to four digits. A ``meas`` of the same crossings in
the new deck gives 187.1 ps, and the Python reading of the same points gives 187.084 ps.

SP4T
----

The SP4T joins rfc to one of four throws. It shares the SPDT's ESD cell, trim bank,
inductor block and n-well junction, and adds three blocks.

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Content
   * - arm
     - ``blocks/doors_sp4t_arm.spice``
     - the SPDT's arm with a 30 um first shunt, written with the drawn arm's junction areas
   * - core
     - ``blocks/doors_sp4t_core.spice``
     - four arms around J, five ESD cells each on its own ground, the trim bank
   * - driver
     - ``blocks/doors_sp4t_driver.spice``
     - 2-to-4 decoder with enable in CMOS gates, inverter chains to on1 to on4 and off1 to
       off4, the SPDT's trim buffers
   * - top
     - ``blocks/doors_sp4t.spice``
     - core, driver, lc, lj, la, lb, lo on each arm, lsh, lp on each throw, n-well
       junctions, the drawn core's path resistances

The core and the driver are drawn and every row runs on their extractions (Drawn SP4T
core). Before they were drawn, the top carried the SPDT's drawn path resistances per arm and
per port and wire loads taken net by net from the SPDT core's extraction: J's landing
doubled for four arms, 5.2 fF of strip coupling across each off series switch, and each
pad's coupling to its inner wells. The arm carries the junction areas and perimeters that
the SPDT's drawn fingers extract to. The results of that schematic top are kept below (SP4T
results) beside the drawn core's.

SP4T driver
~~~~~~~~~~~

Each of ``sel1``, ``sel0`` and ``en`` drives one 1/2.5 um inverter, so the logic sees 5 fF
as on the SPDT's ``sel``. A second inverter makes each true select literal, and a 3/7.5 um
inverter makes the enable that feeds all four decoder gates. Each arm has a three-input
NAND with its stack NMOS at 3 um, so it pulls down like a 1 um inverter, and its output is
low on the selected arm. The enable is on the stack transistor next to the output, so the
stack below is already discharged when ``en`` rises. ``off_k`` follows the NAND through
two inverters and ``on_k`` through three at a fan-out of two, so a pair crosses within
25 ps. The 4/10 um output stages (172 and 205 ohm at tt) are under 2 % of the gate
resistors they drive. The trim buffers are those of ``doors_driver``.

.. list-table:: Decoder
   :header-rows: 1

   * - ``en``
     - ``sel1 sel0``
     - Selected (``on_k`` high, ``off_k`` low)
   * - 0
     - any
     - none, all-off
   * - 1
     - 00
     - rf1
   * - 1
     - 01
     - rf2
   * - 1
     - 10
     - rf3
   * - 1
     - 11
     - rf4

The block was first run alone in schematic (scratch testbench on f86bd3f) with four
``doors_arm`` loads, the trim bank, 30 fF of estimated wire on every output and each pin
driven through 1 kohm with 100 ps edges. Every input combination settles within 0.1 % of
the rails at tt, slow_cold, slow_hot and fast_hot.

.. list-table:: Driver alone, pin to output at half supply, worst output (ps), schematic
   :header-rows: 1

   * - Edge
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - rf1 to rf4
     - 299
     - 461
     - 459
     - 222
   * - rf4 to rf1
     - 263
     - 397
     - 399
     - 192
   * - ``en`` falls, rf1 selected
     - 262
     - 401
     - 401
     - 190
   * - ``en`` rises, ``sel`` = 11
     - 252
     - 388
     - 386
     - 188

The extra 110 ps against the SPDT's driver is the true select literal and the NAND. The
series gate of the newly selected arm reaches 90 % of its swing 3.8 ns after the pin at tt
and 5.2 ns at slow_cold, so the driver is 8 to 11 % of the turn-on. On a move from 11 to 00
the complement literals switch one stage ahead of the true ones, and the NANDs of arms 2
and 3 dip to 0.82 V at fast_hot for about one inverter delay. The next inverter rejects
it (``on2`` moves 0.4 mV). A skew between the pins is different, because the code then
passes through a real intermediate state: with ``sel0`` 100 ps ahead of ``sel1`` at
fast_hot, ``on3`` carries a full 124 ps pulse and arm 3's series gate rises to 233 mV, and
at 300 ps it reaches 465 mV, near the switch's threshold. The logic that drives the pins
should hold their skew under 100 ps. The control current in the five states, with the
trim pins at 0 and at vdd, is 0.016 to 0.025 uA at tt.

Drawn SP4T driver
~~~~~~~~~~~~~~~~~

``layout/driver.py`` draws ``doors_sp4t_driver`` from the kit's nmos and pmos PCells, one
NMOS row over a ptap1 and the vss rail and one PMOS row in an NWell under an ntap1 and the
vdd rail, with five Metal1 tracks between the rows reached by Metal2 drops. The decoder's
four NANDs sit around the literal inverters, with the trim buffers and the chains of arms 2
and 1 to their left and those of arms 3 and 4 to their right. It is 90 by 10.6 um, with
134 fF of extracted wiring, and ``layout/doors_core.py`` writes its GDS beside the cores.
Magic extracts it finger by finger (84 devices), and every SP4T row runs on that netlist.

``signoff/doors_sp4t_driver.toml`` holds it to DRC, LVS and one row on the driver alone.
``benches/driver_load.sp`` drives sel1, sel0 and en through 1 kohm with 100 ps edges, as
the route bench does, and loads each on_k with one arm's series gate resistor and switch
and each off_k with its three shunt gate resistors and switches, as the arm has them. It
steps through 20 input changes (every change between two arms and en falling and rising at
every code), checks every output against the decoding, and times each of the 64 output
edges from the first changed pin at half supply to 90 % or 10 % of vdd. The limit of
1.0 ns is the series gate's own time constant at nominal (12 kohm into about 84 fF), so the
gate and not the driver sets the switching time.

.. list-table:: Slowest driver edge, release run of ``signoff/doors_sp4t_driver.toml`` on 03fb4bf
   :header-rows: 1

   * - Corner
     - Edge (ns)
   * - tt
     - 0.347
   * - slow_cold
     - 0.543
   * - slow_hot
     - 0.543
   * - fast_hot
     - 0.254

In the first drawing each arm's NAND sat beside its own chains, so the true literals
carried about 23 fF of wire, mostly coupling to the other literals, and nand2's dip at the
change from arm 4 to arm 1 reached on2 at full swing (1.27 V at tt); the slowest edge read
0.67 ns at slow_cold. Around the literal inverters the literals carry 10 to 15 fF and a
holding output moves a few mV. The deck runs at a 50 ps largest step, within 2 ps of its
figure at 10 and 20 ps, in about 40 CPU s a corner.

SP4T line
~~~~~~~~~

J carries four series switches, so J's capacitance and lc cut the band without help. A
shunt inductor lj from J to vss (0.33 nH, about 98 fF at 28 GHz) restores it, and it is also
a DC path from J to vss in a discharge. The line was first searched with the kit's default
junctions in the arm (grids and a pattern search over lc, lj, la, lb, lo and lsh at tt and
slow_hot, scratch AC decks with an ideal decoder, on c3d8816):

.. list-table:: Sizing with the kit's default junctions, schematic, worst over the band, trimmed
   :header-rows: 1

   * - Arm (series / shunts, um), line
     - tt loss (dB)
     - slow_hot loss (dB)
     - slow_hot all-off (dB)
   * - 70 / 20, 20, 20, no lj, lc 270 pH
     - 5.25
     - 5.99
     - 27.8
   * - 70 / 20, 20, 20, lj 0.40 nH, lc 200 pH
     - 4.17
     - 4.93
     - 26.1
   * - 50 / 20, 10, 10, lc 190 pH, lj 0.33 nH
     - 3.62
     - 4.34
     - 24.0
   * - 50 / 30, 10, 10, the same line
     - 3.66
     - 4.39
     - 25.6
   * - 60 / 20, 10, 10, the same line
     - 3.73
     - 4.51
     - 23.7

That left 0.11 dB under the row at slow_hot, set by the junction loss of four drains at J.
Since the kit's default junctions overstate that loss (Schematic against extracted core),
the arm was given the drawn junction areas, and the SPDT's widths came back as the better
choice (side runs at slow_hot on 20ca11f's blocks, code 0):

.. list-table:: Sizing with drawn junction areas, schematic, slow_hot, code 0
   :header-rows: 1

   * - Arm (series / shunts, um), line
     - Loss (dB)
     - Isolation (dB)
     - All-off (dB)
   * - 70 / 20, 20, 20, lj 0.40 nH, lc 200 pH
     - 3.39
     - 29.4
     - 25.1
   * - 70 / 30, 20, 20, the same line
     - 3.41
     - 30.8
     - 26.4
   * - 50 / 30, 10, 10, lc 190 pH, lj 0.33 nH
     - 3.55
     - 29.9
     - 25.6
   * - 70 / 30, 20, 20, lc 190 pH, lj 0.33 nH, lsh 0.58 nH
     - 3.38
     - 30.9
     - 26.4

The 30 um first shunt buys 1.3 dB of all-off isolation for 0.02 dB of loss. lsh was then
moved from 0.58 to 0.5 nH (3.39 dB, 30.9 dB and 26.2 dB), so that the trim search picks
code 2 at tt. The schematic's line was
lc 190 pH, lj 0.33 nH, la 45 pH, lb 73 pH, lo 75 pH, lsh 0.5 nH, with lp 0.6 nH on every
throw as the pin-to-pin discharge sets it. The drawn core moved lj to 0.28 nH and lsh to
0.47 nH (Line retuned on the drawn core). ``make trim`` on 2cfa84a picks code 2 at tt,
0 at ss and 3 at ff (-21.8, -20.7 and -19.1 dB). The optimum moves about three steps between
ss and ff, so only tt has room both ways, but every code stays below -17 dB at every
process.

All-off
~~~~~~~

With every series switch off, lc and J's net capacitance sit near series resonance, so
all-off is the weakest isolation state. It is its own state of the sparam bench, and the
project row ``isolation_all_off`` holds the isolation from rfc to every throw to 20 dB at
every corner. The four throws see the same isolation in schematic, worst at 29.5 GHz.

J swings above the incident wave in all-off, so the p1db bench sweeps the all-off state at
its own levels at tt. The isolation does not compress: it rises with drive, from 29.1 dB
at -6 dBm to 32.6 dB at +16 dBm, and first moves 1 dB at +6.4 dBm (p1db at tt on
20ca11f, schematic). Why the leak falls with drive was not traced.

The route bench times four edges, each as its own run: rf1 to rf4 and rf4 to rf1 (the
farthest arms, both select bits moving, the locked switching row), ``en`` falling with rf1
selected (into all-off: rf1's tone falling 20 dB below its level before the edge, for
good), and ``en`` rising with code 00 (out of all-off: rf1 within 1 dB of its final
value). Both all-off edges are held by project rows at the locked row's 10 ns. The edge
into all-off ends 7 ns after the edge, since it needs only its fall.

SP4T results
~~~~~~~~~~~~

The ``signoff run signoff/doors_sp4t.toml`` of ``.ci/run`` on 8a81db3 ran every bench on
the schematic core and driver with the estimated wire loads. It gave SIGNOFF OPEN, with
only the model's agreement pending, and the decoder fault failed the insertion loss.

.. list-table:: SP4T rows by corner, schematic, ``.ci/run`` on 8a81db3
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - trim code
     -
     - 2
     - 0
     - 0
     - 3
   * - insertion loss (dB)
     - at most 4.5
     - 2.87
     - 2.93
     - 3.39
     - 2.93
   * - isolation (dB)
     - at least 20
     - 33.7
     - 32.3
     - 30.9
     - 33.4
   * - all-off isolation (dB)
     - at least 20
     - 28.9
     - 27.4
     - 26.2
     - 28.7
   * - return loss after trim (dB)
     - at most -9
     - -21.8
     - -20.0
     - -20.2
     - -21.3
   * - return loss at code 2, stretch (dB)
     - at most -9
     - -21.8
     - -20.0
     - -18.7
     - -20.3
   * - switching time, rf1 and rf4 (ns)
     - at most 10
     - 2.18
     - 3.00
     - 2.41
     - 1.82
   * - out of all-off (ns)
     - at most 10
     - 2.00
     - 2.88
     - 2.27
     - 1.64
   * - into all-off (ns)
     - at most 10
     - 2.03
     - 3.37
     - 2.76
     - 1.63
   * - depth reached into all-off (dB)
     -
     - -26.0
     - -23.4
     - -22.7
     - -26.2
   * - tone delivered (dB)
     - at least -4.5
     - -2.84
     - -2.94
     - -3.35
     - -2.90
   * - 500 V against vss, as drawn / law tripled (V)
     - at most 4.0
     - 1.94 / 1.97
     - 1.98 / 2.01
     - 1.85 / 1.91
     - 1.86 / 1.92
   * - 500 V pin to pin, as drawn / law tripled (V)
     - at most 4.0
     - 2.12 / 2.15
     - 2.18 / 2.20
     - 2.05 / 2.10
     - 2.06 / 2.11
   * - 1 kV against vss / pin to pin, stretch (V)
     - at most 4.0
     - 2.66 / 2.98
     - 2.63 / 2.98
     - 2.64 / 2.98
     - 2.66 / 3.00

Mismatch over ten samples at tt gave a worst return loss of -21.7 dB. The control current
is 0.023 uA at tt, and the input P1dB 12.1 dBm at tt. Every worst zap pin to pin is rf4
positive across arm 4's series switch. The pin-to-pin figures sit 0.6 V under the SPDT's
extracted ones, probably because the return is shared by four pad wells and lj. No probe
deck was run to show the split.
The into-all-off row needs the all-off isolation to exceed the loss by 20 dB at 28 GHz,
and slow_hot keeps 2.7 dB of that.

Drawn SP4T core
~~~~~~~~~~~~~~~

``layout/doors_core.py`` draws ``doors_sp4t_core`` with the throw count as its one
parameter. The upper pair of arms is the SPDT's pair, mirrored about J, and the lower pair
is the upper one mirrored about the middle of the arms' ground bus, so the four series
switches meet one Metal2 J landing 1.9 um wide and the J label sits at its centre. The
four paths from the label to the series drains are therefore equal by symmetry. Each arm
has its own on and off buses on Metal3, labelled on1 to on4 and off1 to off4, so no
control crosses between arms. The ESD cells of the throws sit at the arm ends, 1.5 um
clear of the bus, and the trim bank and the common port's cell sit below the lower pair.
The bank's ground bus is strapped up to the arms' bus on a 0.4 um Metal1 strap between
arms 3 and 4.

.. image:: doors_sp4t_core.png
   :width: 600

The core is 163 by 117 um (19,132 um2). ``signoff run signoff/doors_sp4t_core.toml``
holds it to zero DRC errors and an LVS match on the project's own extraction (150 well
resistors), the pad-capacitance row and the current-density row. The ESD cell is the
SPDT's, so its current-density table is the SPDT's with the SP4T's GDS stamp. The layout
fault draws arm 3's series switch one finger short, which LVS fails.

.. list-table:: Drawn paths of the SP4T core at 27 C (``make layout``)
   :header-rows: 1

   * - Path
     - R (ohm)
     - In the top
   * - j label at the landing's centre to the series drains
     - 0.92
     - xrj, against 0.71 in the SPDT, for the 1.7 um of landing below the switch
   * - series sources to the n1 label
     - 0.75
     - xrn1 to xrn4, against 0.80, since the 30 um first shunt gives the n1 strap more
       width
   * - pad and ground paths
     - 0.21, 0.47
     - the SPDT's ESD cell and ground strap

The top drops the estimated wire loads, which the extraction now carries.

Line retuned on the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first extraction put more capacitance on J than the schematic's estimate, and the trim
search on it picked code 0 at every process with the line of the schematic (lj 0.33 nH,
lsh 0.5 nH): -17.50 dB at tt, -16.98 at ss and -18.21 at ff, with the four codes within
0.5 dB of each other, so the bank no longer steered the match. Side runs of the trim bench
at tt on the drawn core moved lj and lsh:

.. list-table:: Trim bench at tt, drawn core, worst in-band return loss by code (dB)
   :header-rows: 1

   * - lj, lsh (nH)
     - Code 0
     - Code 1
     - Code 2
     - Code 3
   * - 0.33, 0.50
     - -17.50
     - -17.48
     - -17.33
     - -17.04
   * - 0.30, 0.50
     - -19.73
     - -19.59
     - -19.22
     - -18.66
   * - 0.30, 0.45
     - -19.03
     - -19.24
     - -19.24
     - -18.99
   * - 0.27, 0.45
     - -16.48
     - -17.49
     - -18.67
     - -19.87
   * - 0.28, 0.47
     - -18.43
     - -19.68
     - -21.17
     - -20.58

lj 0.28 nH and lsh 0.47 nH give the best match and put tt at code 2 with a step on each
side. ``make trim`` then picks code 1 at ss and 3 at ff (-20.55 and -19.46 dB).

Drawn SP4T results
~~~~~~~~~~~~~~~~~~

``signoff run --release signoff/doors_sp4t.toml`` on 03fb4bf ran every row on the
project's extraction of the core and Magic's of the driver, and caught the decoder fault.
Against the schematic core (SP4T results) the loss rose by 0.23 dB at slow_hot, the
isolation fell by 0.3 dB and the all-off isolation by 0.15 dB. The switching times at
slow_cold read 0.1 to 0.4 ns shorter, but the schematic run used the earlier solver
settings (gear at reltol 1e-4) and the schematic driver, and no run separates the two.

.. list-table:: SP4T rows by corner, release run on 03fb4bf, extracted core and driver
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - trim code
     -
     - 2
     - 1
     - 1
     - 3
   * - insertion loss (dB)
     - at most 4.5
     - 3.05
     - 3.12
     - 3.62
     - 3.12
   * - isolation (dB)
     - at least 20
     - 33.2
     - 32.0
     - 30.6
     - 32.8
   * - all-off isolation (dB)
     - at least 20
     - 28.5
     - 27.3
     - 26.1
     - 28.1
   * - return loss after trim (dB)
     - at most -9
     - -21.2
     - -19.9
     - -19.9
     - -21.4
   * - return loss at code 2, stretch (dB)
     - at most -9
     - -21.2
     - -20.2
     - -19.1
     - -20.6
   * - switching time, rf1 and rf4 (ns)
     - at most 10
     - 1.89
     - 2.59
     - 2.11
     - 1.56
   * - out of all-off (ns)
     - at most 10
     - 1.80
     - 2.50
     - 2.02
     - 1.47
   * - into all-off (ns)
     - at most 10
     - 1.78
     - 3.24
     - 2.76
     - 1.38
   * - depth reached into all-off (dB)
     -
     - -25.5
     - -23.4
     - -22.5
     - -25.5
   * - tone delivered (dB)
     - at least -4.5
     - -2.99
     - -3.09
     - -3.55
     - -3.08
   * - 500 V against vss, as drawn / law tripled (V)
     - at most 4.0
     - 1.95 / 1.99
     - 1.99 / 2.02
     - 1.86 / 1.92
     - 1.86 / 1.92
   * - 500 V pin to pin, as drawn / law tripled (V)
     - at most 4.0
     - 2.13 / 2.16
     - 2.18 / 2.21
     - 2.04 / 2.10
     - 2.04 / 2.10
   * - 1 kV against vss / pin to pin, stretch (V)
     - at most 4.0
     - 2.67 / 2.98
     - 2.65 / 2.98
     - 2.65 / 2.97
     - 2.66 / 2.99
   * - model agreement / band error (dB)
     - at most 0.5
     - 0.001 / 0.23
     - 0.041 / 0.27
     - 0.039 / 0.23
     - 0.034 / 0.19
   * - series path resistance (ohm)
     - at most 15
     - 10.20
     - 11.25
     - 13.35
     - 10.56

Mismatch over ten samples at tt gave a worst return loss of -21.1 dB. The control current
is 0.024 uA at tt, and the input P1dB 12.0 dBm at tt.


Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every transient with a tone stopped with "timestep too small" at about 25 ps.
     - The kit's ddnwpsub carries a sidewall-only corner diode. ngspice's forward-bias
       sidewall charge then steps as soon as the pad well is forward biased by 0.3 V.
     - ``doors_nwell`` carries the same junction law through the diode's area terms.
       AC admittance and DC current are unchanged (29.4 fF for a 12 x 7 um well in
       both).
   * - The route bench timed out after 15 minutes at slow_hot and fast_hot.
     - The same well junction, which conducts more when hot.
     - The same fix.
   * - The route and p1db measurements refused their last window.
     - The window's end fell on the last time point, which rounding puts just outside
       the record.
     - The windows end 0.1 and 0.05 ns before the record does.
   * - The idle figure read 10 nA in one slow_cold state instead of 0.6 nA.
     - The trim gates were still charging through 60 kohm in a 40 ns state.
     - 100 ns states, averaged over their last 20 ns.
   * - The first strings clamped the 500 V zap at 14.4 V.
     - The RF card's well and junction resistance behind each diode finger.
     - Drawn taps beside every anode strip and the plain card with the drawn well
       resistance (ESD strings above).
   * - The 500 V strings of 100 and 200 um put 131 fF on each pad.
     - 1.0 um tap spacing needs wide diodes.
     - Taps at the deck's 0.21 um, and 50 and 100 um diodes (69 fF).
   * - With the first circuit's switches split into single fingers, the loss at
       slow_hot rose from 3.27 to 3.85 dB.
     - The 100 um series switch's junctions, hidden behind one bulk resistance in the
       schematic, appear finger by finger.
     - A 70 um series switch of 10 um fingers, 20 um shunts, and the inductors searched
       again.
   * - The inductor search drove la below zero.
     - J, n1 and n2 behave as one large node.
     - la held at 15 pH or more in the search.
   * - The esd bench stopped on a subcircuit defined twice.
     - With ``doors_core`` and its parts listed as cells, the netlist defines
       ``doors_arm``, ``doors_esd`` and ``doors_trim`` twice.
     - Equal copies are accepted, unequal ones refused.
   * - The first drawn ESD ground return was 31.5 ohm.
     - Two single Via1 cuts and 50 um of 0.4 um Metal2.
     - A wide landing stacked to TopMetal1 and a plate over the cell (Drawn core).
   * - Magic put a net's whole Metal1 area on one diode finger (as = 60.8 pm2).
     - Drain and source of a gated diode share one net.
     - The own extraction sets the source area equal to the drain's.
   * - ``signoff extract`` overwrote Magic's netlist with the project's own.
     - The cell's ``extracted`` key names the file that extract writes.
     - The path is a ``[vars]`` entry that ``make extract`` clears, and the script
       refuses its own output.
   * - The RF-card bound of the rf2 positive zap stopped near 130 ns at slow_hot.
     - The pad well's junction on a floating inner well of the unpowered chip.
     - One more bound setting, gear with a looser charge tolerance and 1 Mohm from
       every node to ground.
   * - The compiled model refused the first parameter set ("Parameter goff is out of
       bounds").
     - The off series switch's loss conductance from the admittance matrix is negative
       (-0.22 mS at tt), and the model bounded it at zero.
     - No bound on the off-capacitance and loss conductance, which are terms of a
       network reduction.
   * - DRC found 7,440 Via1 cuts, and as many of Via2 to TopVia1, off the 5 nm grid.
     - Cut arrays are centred on their metal, and the reverse string, centred under the
       wider forward one, sat half a grid step off.
     - Cut arrays start on the grid with one grid step to spare, and the diodes' offsets
       are rounded to the grid.
   * - The path table found no Via1 under the forward taps' Metal2.
     - The usual 0.05 um enclosure on both sides needs 0.29 um of Metal1, and the taps'
       Metal1 is 0.21 um.
     - A strip too narrow for it takes one column of cuts with 0.01 um at its sides and
       0.05 um at its ends (V1.c, V1.c1).
   * - A fault build stopped in the layout script with FileNotFoundError on
       /tmp/bondpad_code_pre.py.
     - The kit's PCell library writes its preprocessed modules to the shared temp folder
       and deletes them after loading, and signoff builds the circuit faults side by side,
       so two KLayout runs raced (here, with a layout run by hand at the same time). It
       stopped the fault check of ``signoff run signoff/doors.toml`` on 7eb5b3b.
     - ``make layout`` gives each KLayout run its own TMPDIR. ``signoff run
       signoff/doors.toml --only faults`` then caught both circuit faults (isolation
       8.93 dB at slow_cold, insertion loss 5.03 dB at slow_hot).
   * - After the strings were redrawn, the stale trim table test failed.
     - The larger pad load moved the trim search's pick at tt from code 2 to 0, the code
       the test writes as the stale one.
     - The trim search run again (``make trim``).
   * - The model bench printed ``ron_ohm`` twice at tt (8.521 and 9.931), and signoff
       read both.
     - The loop that prints every element printed the model parameter ``ron`` under
       the name of the series path's figure.
     - The probe's switch prints as ``ron_switch_ohm`` and ``ron_ohm`` is the series
       path alone.
   * - After the series strips were split, the sparam bench refused the trim table.
     - The off arm puts about 9 fF less on J, so the search at 27 C picked code 0 for ss
       where the table held 1.
     - ``make trim``, then lc 250 pH and lsh 0.7 nH to bring the codes back to the middle
       of the bank.
   * - Taking the Metal2 off the facing strips took only 9.4 of the 20.9 fF.
     - The coupling was Metal1 and Metal2 together. The PCell's Metal1 strips stay
       0.24 um apart.
     - None within the PCell. The remaining 11.5 fF is recorded, and isolation is
       28.8 dB at slow_hot.
   * - The layout script found no strips in a series switch without the kit's Metal2.
     - The strips were read from the PCell's Metal2 stubs.
     - They are read from the PCell's Metal1 boxes over its channel Activ.
   * - Route runs that stopped 6.5 ns after each edge moved the tone delivered at
       slow_cold by 0.15 dB.
     - The delivered tone still rises by about 0.01 dB a ns 7 to 10 ns after the edge.
     - Each run goes on 10 ns past its edge, as the single run did.
   * - ``make esd-bounds`` exited 1 although every bound ran.
     - ``signoff sim`` prints one summary line a bench, so the figure lines were not in
       its log.
     - The target reads each run's command.log.
   * - ``make crossings`` wrote no log and printed nothing, and still went on.
     - Each bench's log was opened in a corner folder that only ``signoff sim`` creates,
       and ``|| true`` after every bench hid the failure.
     - The target makes every corner's folder first, runs the five crossings side by side
       and exits non-zero naming each bench that failed.
   * - The 1 kV pin-to-pin zap read 4.24 V at slow_hot, over the 4.0 V of its stretch row.
     - A zap from one port to another puts the port's forward string and the other
       port's return from vss in series across the off series switch. The return is
       clamped near 1.33 V by the pad wells' junctions, and with lp at 14 ohm the
       string carried 0.42 of the 0.64 A.
     - lp 0.6 nH (7.0 ohm), with lsh, lc and lo retuned around it: 3.70 V at slow_hot.
   * - The ladder test of the top's values failed after the retune.
     - It holds the inductor values that the top carries.
     - The test reads the new values.
   * - The SP4T with the SPDT's arm and line lost 5.25 dB at tt and 5.99 dB at slow_hot,
       with -7.7 dB of return loss.
     - Four series switches at J with lc cut the band.
     - lj from J to vss (0.33 nH) and lc 190 pH.
   * - With lj the SP4T still lost 4.39 dB at slow_hot after a search over the arm and the
       line, 0.11 dB under the row.
     - The arm used the kit's default junction areas, about 1.7 times those drawn, and
       four drains at J carried that excess loss.
     - The arm carries the drawn arm's junction areas and perimeters. The SPDT done so
       reads within 0.1 dB of its extraction, and the SP4T loses 3.39 dB at slow_hot.
   * - The edge into all-off printed no time at slow_cold.
     - Its run ended 5 ns after the edge, and the last 2 ns, from which the bench takes
       the settled level, began while rf1's tone was still 19 dB down.
     - The run ends 7 ns after the edge, and an edge that never falls 20 dB is printed
       without its time, so its row fails.
   * - The first whole ``.ci/run`` of 6f27451, taken for the CPU budget, failed: route
       stopped at its 12-minute time-out at every SPDT corner.
     - Side runs of single decks were started beside it and loaded the machine to 17
       runnable processes on 8 cores, so each route edge had half a core.
     - The run was stopped and is not quoted. The budget is taken from 6f27451's route bench
       at tt on an idle machine, and every run quoted in Sign-off CPU ran alone or on cores
       of its own.
   * - The p1db levels at +16 dBm stopped with timestep too small under trap at a 2 ps step.
     - Trap with a 2 ps largest step on the junctions that this swing drives hardest; the
       runs stopped on a1n3 and on rfc's ESD ground. No deck was run to show why.
     - A 1 ps largest step, at which every level of both products finishes.
   * - The SPDT's idle run stopped with timestep too small at 601 ns in the two-core run of
       cb2e1fc, and ran again at the reference step.
     - With a 0.5 ns largest step the solver stopped 1 ns after the trim edge at 600 ns, on
       t1; the SP4T's stopped at 1 ns, 1.6 ns after the edge at 800 ns, on J.
     - The idle bench keeps the reference's 0.1 ns.
   * - The edge into all-off read its fall 0.016 ns late at slow_cold and its depth up to
       0.042 dB high against the reference, over the 0.01 ns and 0.02 dB tolerances.
     - Trap at a 2 ps step on a tone 20 dB down.
     - That edge runs at 1 ps: within 0.002 ns and 0.007 dB at every corner.
   * - The reference check's first table called two SP4T 1 kV zaps and three SPDT worst
       zaps different.
     - A zap's largest pair passed between a diode's gate and drain, which sit on one net
       through 20 kohm and differ by millivolts, and the SPDT's arms are mirror images whose
       rf1 and rf2 zaps agree to a millivolt.
     - Only the worst zap's pair is compared, and a worst zap picked among twins that the
       reference puts within the zap tolerance of its own worst counts as the same pick.
   * - The trim search on the first extraction of the SP4T core picked code 0 at every
       process, and the four codes lay within 0.5 dB of each other at -17 to -18 dB.
     - The drawn J landing and strip coupling put more capacitance on J than the
       schematic's estimate, so lj at 0.33 nH left J under-cancelled and the band top set
       the match whatever the bank did.
     - lj 0.28 nH and lsh 0.47 nH (Line retuned on the drawn core): code 2 at tt, 1 at ss,
       3 at ff, -19.5 to -21.2 dB.
   * - The SP4T core's layout fault stopped in its build instead of in LVS.
     - The short arm's control buses sit lower than the other arms', and the labels were
       placed from the full arm's geometry, so the LEF writer refused a label on no metal.
     - Each arm's labels come from that arm's own drawing.
   * - The route bench on the extracted SP4T took 1,180 CPU s at tt against about 230 s on
       its schematic core, about 40 ms a time point.
     - The extracted core and driver hold about 1.7 times the SPDT's elements, and
       ngspice's own sparse solver grew faster than that.
     - KLU in every configuration's options: the same time points and waveforms to 3e-9 V
       in paired decks, 627 CPU s for the same bench at tt.
   * - The SP4T driver's on2 swung full rail at the change from arm 4 to arm 1 in its
       first drawing, and its slowest edge read 0.67 ns at slow_cold.
     - Each arm's NAND sat beside its own chains, so the true literals carried about
       23 fF of wire, mostly coupling to the other literals, and nand2's dip reached on2.
     - The four NANDs sit around the literal inverters: 10 to 15 fF a literal, a few mV
       of swing on a holding output, 0.54 ns at the worst corner.
   * - The driver's edge bench took about 4 CPU minutes a corner.
     - No largest time step on a deck of 20 input changes.
     - A 50 ps largest step, within 2 ps of the figure at 10 and 20 ps steps.
   * - Route at trap reltol 2e-3, tried to cut the drawn SP4T's CPU, stopped with timestep
       too small on an SPDT edge at slow_cold and retried at the reference.
     - Not traced; the same edge finishes at 1e-3 at every corner.
     - Route keeps reltol 1e-3. The zaps' 100 ns window was taken instead.
