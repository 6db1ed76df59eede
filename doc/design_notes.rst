Design notes
============

These notes keep the device figures the sizes were taken from, the choices made
from them, and each design failure met on the way with its cause and fix. Every
figure names the bench that made it. All figures here are from the schematic.
Nothing has been drawn or extracted yet.

Switch devices
--------------

The ``device`` bench (``signoff sim signoff/doors.toml device --corner tt``) measures
one sg13_lv_nmos at L = 0.13 um on the kit's RF card at 28 GHz. Off-state figures are
taken with the gate behind 20 kohm to 0 V and the body on the substrate.

.. list-table:: ``device`` bench, tt, schematic
   :header-rows: 1

   * - Geometry
     - Ron W at 1.2 V (ohm um)
     - Coff (fF/um)
     - C to ground (fF/um)
     - G to ground (mS/um)
   * - 10 um, 5 um fingers
     - 626
     - 0.24
     - 0.22
     - 0.023
   * - 10 um, 2 um fingers
     - 666
     - 0.32
     - 0.14
     - 0.029
   * - 10 um, 1 um fingers
     - 705
     - 0.40
     - 0.05
     - 0.021
   * - 10 um, 1 um fingers, isolated p-well
     -
     - 0.40
     - 0.06
     - 0.018

At 1.08 V of gate drive the on-resistance rises to 787 ohm um (2 um fingers). The
on-state gate capacitance is 1.72 fF/um.

The RF card places its bulk and well resistances (``rbulko``, ``rwello``) at
0.002 ng/w, which is 0.002 ohm m divided by the finger width and does not fall with
the total width. With 1 um fingers each junction sits behind about 2 kohm, far above
its reactance, so the junction hides and its loss conductance is small. A 100 um
switch of 1 um fingers and a 30 um one both show about 0.26 mS to ground. We chose
1 um fingers for every switch. Note that this rests on the card's scaling. A drawn
device with many substrate ties may show a lower well resistance, so the extracted
core must be checked against these figures once it is drawn.

The isolated p-well (the kit's isolbox, p-well and n-ring each behind 40 kohm of
rhigh) cut the conductance by only 13 %, because the well's own capacitance to the
ring is far larger than the device junction and grounds the well at 28 GHz. It was
not used.

.. list-table:: Chosen switches, ``device`` bench, tt, schematic
   :header-rows: 1

   * - Switch
     - Size
     - Ron (ohm)
     - Coff (fF)
     - G to ground (mS)
   * - series (M1, M2)
     - 100 um, 100 fingers
     - 7.05
     - 41.7
     - 0.27
   * - shunt (M3 to M8)
     - 30 um, 30 fingers
     - 23.5
     - 12.5
     - 0.26

Compared with the plan
----------------------

The plan budgeted 110 fF at the J and n1 node and set M1 near 60 um. With the
junctions hidden behind the RF card's bulk resistance the node holds about 45 fF,
mostly the off series switch's drain-source capacitance. The series switch was
therefore widened to 100 um, where the insertion loss stopped falling, and the inner
inductors of each arm came out at 46 and 49 pH instead of about 250 pH.

ESD strings
-----------

Each diode is an sg13_lv_pmos on the RF card with drain, source and gate on the anode
and its n-well as the cathode. The ``device_esd`` bench
(``signoff sim signoff/doors.toml device_esd --corner tt``) measured single 10 um
fingers in parallel, because the RF card puts its well resistance (0.001 ng/w) and its
junction resistance (5000 l/w) behind each device whatever its finger count.

.. list-table:: ``device_esd`` bench, tt, schematic, RF card
   :header-rows: 1

   * - Diode
     - C at 28 GHz (fF)
     - G at 28 GHz (mS)
     - V at 0.33 A, -40 / 27 / 85 C (V)
     - V at 0.67 A, 85 C (V)
   * - 1 finger
     - 8.7
     - 0.32
     - 46.4 / 47.0 / 47.6
     - 95.8
   * - 8 fingers, one device
     - 25.7
     - 3.59
     - 35.5 / 35.6 / 35.6
     - 71.4
   * - 4 devices in parallel
     - 34.6
     - 1.27
     - 12.3 / 12.4 / 12.5
     - 24.6
   * - 16 devices in parallel
     - 138.6
     - 5.09
     - 3.80 / 3.80 / 3.76
     - 6.77
   * - 48 devices in parallel
     - 415.7
     - 15.3
     - 1.91 / 1.87 / 1.81
     - 2.81

The chosen strings are 4 and 16 devices (forward, pad side first) and 10 and 2 devices
(reverse, vss side first). The pad-side diodes load the pad directly, so they are kept
small, and the inner ones sit behind them and are widened at little cost. Both strings
with their well junctions load the pad with 75.0 fF and 1.57 mS at 28 GHz. The wells
are assumed to be rfpmos cells abutted on shared guard rings (12.84 x 12.70 um at fmid,
24.74 x 15.64 um at rmid, 12.84 x 6.82 um on the pad).

The specification's 500 V row is not met with this card. The ``esd`` bench gives
14.4 V at tt and 14.5 V at fast_hot, always on the positive zap of rfc, across the
drain and bulk of arm 1's series switch. The clamp is set by about 130 ohm of card
resistance behind each 10 um finger, so a string would need 48 to 60 devices per diode
(400 to 500 fF) to stay under 3.3 V at 0.33 A. On the plain card, in a side run, the
same strings clamped the zap at 2.5 V. The hand estimate with 100 ohm um of physical
resistance per diode gives 3.8 V at 500 V. The two string sizings run so far:

.. list-table:: Attempts on the 500 V row, ``esd`` bench, schematic
   :header-rows: 1

   * - Strings (d1, d2 / d3, d4 devices)
     - Pad capacitance (fF)
     - Worst 500 V figure
   * - 3, 10 / 10, 3
     - 79.5
     - 17.9 V, hand estimate 3.2 to 3.3 V
   * - 4, 16 / 10, 2 (chosen)
     - 75.0
     - 14.4 V at tt, hand estimate 3.8 V

The row stays in ``signoff/pending`` with its figure. The ways out that analysis leaves
are a diode with a well tap beside its anode (which is not an sg13_lv_pmos device) or a
model of the gated diode's well resistance taken from a drawn cell.

Insertion loss by contribution
------------------------------

The ``sparam`` bench probes every instance of the top and of both arms in one extra AC
run at the worst frequency and state, and shares the lost power among them. The table
is from the ``signoff run`` of this commit, schematic, at 29.5 GHz.

.. list-table:: Loss by contribution (dB)
   :header-rows: 1

   * - Contribution
     - tt
     - slow_hot
   * - series switch
     - 0.91
     - 1.25
   * - ESD strings and their wells, three ports
     - 0.75
     - 0.90
   * - inductors
     - 0.56
     - 0.56
   * - wire resistance, estimated
     - 0.14
     - 0.18
   * - off arm
     - 0.12
     - 0.14
   * - trim bank
     - 0.06
     - 0.06
   * - off shunts of the selected arm
     - 0.05
     - 0.04
   * - mismatch
     - 0.03
     - 0.09
   * - gate resistors, leak to the other port, control
     - 0.03
     - 0.04
   * - total
     - 2.65
     - 3.27

The ESD strings take more than the plan's 0.3 dB, because the same card resistance
that sets their clamp voltage sits in series with their junction capacitance.

Line and trim bank
------------------

The inductors were set by a Nelder-Mead search on the whole switch at tt (worst
in-band loss, with the return loss at both ends held under -15 dB and the inner
inductors held at 40 pH or more so that the three stages stay distinct). The result is
lc = 200 pH, la = 46 pH, lb = 49 pH and lo = 60 pH. The end inductors come out small
because the pad capacitance (75 fF of strings and wells) already sits near the match's
optimum.

The ``trim_bank`` bench gives 13.0, 19.0, 25.5 and 31.5 fF at codes 0 to 3 at tt, a
step of 6.2 fF, and a bit quality factor of 13.6 and 12.1. At slow_hot the quality
factor falls to about 7. The trim search (``make trim``) picks code 0 at every process,
because the match gets worse with every femtofarad added at rfc. The bank's nominal
code 2 therefore does not sit mid-range, and the bank cannot move the match both ways.
A further search over both switch widths and all four inductors, scored on codes 1 to
3, found the return loss getting worse from code 1 to code 3 at every point it reached.
We estimate that the pad's fixed capacitance would have to fall by about 25 fF, which
the strings cannot give up while the discharge row is open. This stays open in
``signoff/pending``.

Drivers and idle current
------------------------

The drivers are inverter chains on the plain card: three stages to ``ctl_b``, four to
``ctl``, with 8/20 um output stages (about 100 ohm, small next to the 10 kohm gate
resistors), and minimum-size buffers for the static trim pins. The ``idle`` bench steps
through both states and all four codes and gives 0.0099 uA at tt, far below the
specification's 2 uA. The kit's gate current for a 60 um switch is about 2 nA, not the
0.1 to 0.5 uA the plan assumed. The driver delay is 185 ps at tt and 279 ps at
slow_cold, so the switching time (3.9 ns at slow_cold) is set by the gate resistors.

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
     - The same fix. Each corner now runs in about 2 minutes.
   * - The compression sweep stopped above +4 dBm.
     - The same well junction.
     - The same fix. The sweep now reaches +16 dBm.
   * - The route and p1db measurements refused their last window.
     - The window's end fell on the last time point, which rounding puts just outside
       the record.
     - The windows end 0.1 and 0.05 ns before the record does.
   * - The first command benches could not import the project's Python or find the
       top.
     - ``python3 benches/X.py`` puts ``benches/`` on the path, and ngspice runs in the
       bench's own folder.
     - Benches run as ``python3 -m benches.X``, and the top is included by its
       absolute path.
   * - The idle figure read 10 nA in one slow_cold state instead of 0.6 nA.
     - The trim gates were still charging through 60 kohm in a 40 ns state.
     - 100 ns states, averaged over their last 20 ns.
   * - The 500 V discharge row is missed (14.4 V).
     - The RF card's well and junction resistance behind each diode finger.
     - Open, see ESD strings above.
   * - At slow_cold and slow_hot the rf2 positive 1 kV zap does not converge.
     - The internal non-quasi-static states of arm 2's shunts diverge under the zap
       (about -17 V on internal nodes by 0.37 ns).
     - Open. Six solver settings were tried. The bench fails there, so the 500 V row
       has no figure at those corners.
