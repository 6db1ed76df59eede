DOORS 24.25 to 29.5 GHz SPDT and SP4T T/R switches
==================================================

DOORS is a transmit/receive switch for the antenna port of a phased-array radio on IHP
SG13G2, in two products: a single-pole double-throw switch (SPDT) and a single-pole
four-throw switch with an all-off mode (SP4T, in its own section below). Both are built
from the same switch arm (the SP4T's with a wider first shunt), ESD cell, trim bank and
inductor block, and both cores are drawn by one layout script. A section that does not name
the SP4T describes the SPDT.

The SPDT's common port (rfc) is joined to rf1 or rf2 through a three-stage travelling-wave
arm of sg13_lv NMOS switches. Every RF port carries two
strings of gated diodes for ESD, and each string joins the line through an L-shaped
series inductor, so its capacitance becomes the end cell of the artificial line rather
than a load on it. A shunt inductor at every port (lsh at rfc, lp at rf1 and rf2) cancels
part of the strings' capacitance and gives a discharge a DC path to ground beside the
strings, and a 2-bit MIM trim bank at rfc centres the common-port match for each process
corner.

The drawn core is 163 x 85 um and holds both arms, the three ESD cells and the trim
bank. The ten inductors are lumped models outside the core (see Placing the IP).

::

             lc                   la          lb          lo
   rfc ──┬───/\/\───┬── j ──[M1]──┬── n1 ──/\/\──┬── n2 ──/\/\──┬── n3 ──/\/\──┬── rf1
         │          │             │              │              │              │
    esd, trim,  (arm 2,         [M3]           [M5]           [M7]         esd, lp
       lsh       mirrored)        │              │              │              │
         │                        │              │              │              │
        vss                      vss            vss            vss            vss

   sel ─► driver ─► ctl, ctl_b ─► rhigh gate resistors of both arms
   trim1, trim0 ─► driver ─► t1, t0 ─► trim bank switches

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Type
     - Function
   * - rfc
     - RF
     - Common port, to the antenna. 50 ohm, held at 0 V DC by the IP.
   * - rf1, rf2
     - RF
     - Switched ports. 50 ohm, 0 V DC.
   * - sel
     - input
     - 1 (vdd) joins rf1 to rfc, 0 joins rf2.
   * - trim1, trim0
     - input
     - Trim code, MSB and LSB, from the table below. Static.
   * - vdd
     - supply
     - 1.08 to 1.32 V, for the drivers only. No current flows in the RF path.
   * - vss
     - ground
     - Switch, driver and ESD ground.

No DC voltage may be applied to an RF pin, because the line sits at 0 V through lsh and
lp, the trim bank's DC return and the shunt switches.

Operating range and trim
------------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - band
     - 24.25 to 29.5 GHz
   * - supply vdd
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - port impedance
     - 50 ohm

The trim code is chosen for each process corner at 27 C and 1.2 V and held across supply
and temperature. ``make trim`` searches the four codes on the extracted core and writes
``trim/codes.csv``. The table below is its run on commit 18be5d0 (extracted core), the
design of the figures below.

.. list-table:: Worst in-band common-port return loss by code (dB), extracted core, 27 C, 1.2 V
   :header-rows: 1

   * - Process
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Chosen code
   * - tt
     - -26.86
     - -27.81
     - -27.35
     - -25.88
     - 1
   * - ss
     - -25.49
     - -25.85
     - -25.08
     - -23.70
     - 1
   * - ff
     - -27.80
     - -30.24
     - -30.29
     - -28.61
     - 2

Every process keeps a step of the bank on each side of its code.

Performance
-----------

Every figure below comes from ``signoff run --release signoff/doors.toml`` on commit
03fb4bf, where every row was met, on the project's own extraction of the drawn core inside
the top (lumped inductors, n-well junctions, path resistances and schematic drivers), at
the four corners of the specification. The corners are tt (1.2 V, 27 C); slow_cold (ss, 1.08 V, -40 C);
slow_hot (ss, 1.08 V, 85 C); fast_hot (ff, 1.32 V, 85 C). The worst corner is named.

.. list-table::
   :header-rows: 1
   :widths: 38 14 16 14 18

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Source
   * - insertion loss, 24.25 to 29.5 GHz, after trim
     - at most 4.5 dB
     - 3.06 dB
     - slow_hot
     - extracted layout
   * - isolation
     - at least 20 dB
     - 28.6 dB
     - slow_hot
     - extracted layout
   * - common-port return loss, after trim
     - at most -9 dB
     - -23.9 dB
     - slow_hot
     - extracted layout
   * - same, at the nominal code 2 (stretch)
     - at most -9 dB
     - -22.6 dB
     - slow_hot
     - extracted layout
   * - same, 10 mismatch samples
     - at most -9 dB
     - -27.7 dB
     - tt, sample 3
     - extracted layout
   * - switching time
     - at most 10 ns
     - 2.33 ns
     - slow_cold
     - extracted layout
   * - 28 GHz tone delivered, typical
     - at least -4.5 dB
     - -2.48 dB
     - tt
     - extracted layout
   * - 28 GHz tone delivered
     - at least -4.5 dB
     - -2.98 dB
     - slow_hot
     - extracted layout
   * - largest terminal voltage, 500 V HBM against vss (estimate)
     - at most 4.0 V
     - 2.00 V
     - slow_cold
     - extracted layout
   * - same, every well resistance tripled (project row)
     - at most 4.0 V
     - 2.03 V
     - slow_cold
     - extracted layout
   * - same, 1 kV HBM (stretch)
     - at most 4.0 V
     - 2.68 V
     - tt
     - extracted layout
   * - 500 V HBM pin to pin, each RF port against the others (project row)
     - at most 4.0 V
     - 2.81 V
     - slow_cold
     - extracted layout
   * - same, every well resistance tripled (project row)
     - at most 4.0 V
     - 2.83 V
     - slow_cold
     - extracted layout
   * - same, 1 kV HBM (project row, stretch)
     - at most 4.0 V
     - 3.70 V
     - slow_hot
     - extracted layout
   * - static control current
     - at most 2 uA
     - 0.0088 uA
     - tt
     - extracted layout
   * - model agreement, 28 GHz insertion loss
     - at most 0.5 dB
     - 0.034 dB
     - slow_cold
     - model against extracted layout
   * - series path resistance of the model (project row)
     - at most 15 ohm
     - 13.19 ohm
     - slow_hot
     - extracted probe and path resistances
   * - input P1dB at 28 GHz (stretch)
     - at least 3 dBm
     - 12.2 dBm
     - tt
     - extracted layout

Every row is met, the stretch rows included. The specification asks for the P1dB in schematic at typical. The run
measures it on the extracted core, which holds the same devices. The schematic core was
not run again with the shunt inductors, because it picked other trim codes than the
extracted core (code 3 at every process, with lsh alone) and the sparam bench refuses the
extracted core's table there. The design notes compare schematic and extraction on the
design before the shunt inductors.

.. list-table:: Insertion loss by contribution at 29.5 GHz, rf1 selected (dB)
   :header-rows: 1

   * - Contribution
     - tt
     - slow_hot
   * - series switch with the J and n1 junctions
     - 1.28
     - 1.66
   * - inductors, lsh and lp included
     - 0.92
     - 0.96
   * - path resistance
     - 0.20
     - 0.26
   * - trim bank
     - 0.08
     - 0.11
   * - off shunts, ESD strings, mismatch, other port and off arm
     - 0.06
     - 0.07
   * - total
     - 2.55
     - 3.06

.. image:: datasheet_sparam.png

.. image:: datasheet_switching.png

.. image:: doors_core.png

Placing the IP
--------------

Each core is delivered as a GDS from the layout script, a LEF abstract that the same
script writes, and its extracted netlist. The inductors are not drawn: ten for the SPDT,
nineteen for the SP4T. They are lumped models with a Q of 15 at 28 GHz, because the kit
has no inductor model, and the chip team must realise them with at least that Q and with
their wiring counted in the value.

.. list-table:: SPDT inductors
   :header-rows: 1

   * - Inductor
     - From, to
     - Value (pH)
   * - lc
     - rfc to the core's j
     - 270
   * - lsh
     - rfc to vss
     - 550
   * - lp (each arm)
     - rf1 or rf2 to vss
     - 600
   * - la (each arm)
     - n1 to n2
     - 35
   * - lb (each arm)
     - n2 to n3
     - 73
   * - lo (each arm)
     - n3 to rf1 or rf2
     - 100

.. list-table:: SP4T inductors
   :header-rows: 1

   * - Inductor
     - From, to
     - Value (pH)
   * - lc
     - rfc to the core's j
     - 190
   * - lj
     - j to vss
     - 280
   * - lsh
     - rfc to vss
     - 470
   * - lp (each throw)
     - rf1 to rf4 to vss
     - 600
   * - la (each arm)
     - n1 to n2
     - 45
   * - lb (each arm)
     - n2 to n3
     - 73
   * - lo (each arm)
     - n3 to its throw
     - 75

lsh and lp are DC paths from the RF pins to ground, the SP4T's lj is one from J, and lc
sits between rfc and the core during a zap on rfc. In the model each keeps its 28 GHz
series resistance at DC (in the SPDT 6.5 ohm for lsh and 7.0 ohm for lp), so it takes only
part of a zap, and the voltage figures rest on that, which is the conservative side for
the clamp. A drawn spiral has several times less DC resistance and takes nearly the whole
discharge. Each of these inductors, with its connection to vss and the chip's ground pad,
must therefore carry the full HBM peak without damage:

.. list-table:: Discharge rating of the inductors that carry a zap, both products
   :header-rows: 1

   * - Inductor
     - Carries a zap on
     - Peak at 500 V
     - Peak at 1 kV
   * - lsh, and its ground return
     - rfc
     - 0.33 A
     - 0.67 A
   * - lp, and its ground return (each arm or throw)
     - rf1 or rf2; rf1 to rf4 on the SP4T
     - 0.33 A
     - 0.67 A
   * - lc
     - rfc
     - 0.33 A
     - 0.67 A
   * - lj (SP4T), and its ground return
     - rfc, through lc and J
     - 0.33 A
     - 0.67 A

The whole peak is rated on each, because a drawn spiral with little DC resistance can take
the whole discharge, whatever share the lumped model gives it.

The HBM current decays with a time constant of 150 ns (1.5 kohm and 100 pF), so the
heating of a conductor is that of its peak current for 75 ns. The core's own ESD wiring is
held to half the short-pulse failure density at the 1 kV peak (Sign-off); the inductors'
wiring is the chip team's.

The top netlist also carries the series resistance of the drawn RF, pad and ground
paths, which Magic does not extract (0.21 to 0.80 ohm each). Each ESD cell's ground
(esdg) is assumed to reach the chip's ground pad on a TopMetal2 strap 10 um wide and
100 um long, 0.16 ohm with its vias. A longer or narrower ground return raises the
discharge voltage and must be checked with the esd bench.

``make views`` writes what a chip team places the IP with into ``build/views/``. None of
it is committed.

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - ``doors_spdt_CORNER_STATE.s3p``
     - three-port S-parameters (rfc, rf1, rf2), 50 ohm, 20 to 34 GHz, extracted core with
       the lumped inductors, at the corner's trim code, for the four corners and both
       states, written by the project's Touchstone writer
   * - ``doors_core.gds``
     - the drawn core, from ``layout/doors_core.py``
   * - ``doors_spdt_extracted.spice``
     - the project's extraction of the core with the top's inductors, n-well junctions,
       path resistances and drivers
   * - ``doors_spdt.osdi``
     - the ladder model, compiled by OpenVAF from ``model/doors_spdt.va``
   * - ``doors_sp4t_CORNER_STATE.s5p``
     - five-port S-parameters (rfc, rf1 to rf4) of the SP4T, for the four corners and the
       states rf1 to rf4 and off (all-off), extracted core and driver, at the corner's
       trim code
   * - ``doors_sp4t_core.gds``, ``doors_sp4t_driver.gds``
     - the SP4T's drawn core and driver
   * - ``doors_core.lef``, ``doors_sp4t_core.lef``
     - the LEF abstracts of both cores, written by ``layout/doors_core.py`` and held to
       their layouts by signoff's lef check
   * - ``doors_sp4t_extracted.spice``
     - the project's extraction of the SP4T core and Magic's of its driver, with the
       top's inductors, n-well junctions and path resistances
   * - ``doors_sp4t.osdi``
     - the SP4T's ladder model, compiled from ``model/doors_sp4t.va``

ESD estimate
------------

Each port takes a 500 V HBM pulse (100 pF through 1.5 kohm, 10 ns rise, about 0.33 A
peak) in both polarities with the chip unpowered, once against vss and once against the
other two RF ports tied together (pin to pin, with vss, vdd and the control pins
floating). The esd bench reads the netlist it simulates, lists every sg13_lv device of the
switch, and reports the largest voltage across any pair of its terminals over each set of
six zaps. The limit is 4.0 V. The esd_1kv bench does the same at 1 kV.

The figure is an estimate. It rests on the kit's junction models at high current and on
a well resistance behind each diode finger that is scaled linearly by tap spacing from
the kit's diodevdd_2kv (8.27 ohm for an anode 1.26 um wide and 27.78 um long, with its
n+ ring about 1.0 um away), giving 50.4 / W ohm for a finger W um wide tapped on both
sides at 0.21 um. That scaling is likely optimistic at so small a spacing, so the esd
bench also runs its zaps, against vss and pin to pin, with every well resistance tripled,
and rows of the project hold those figures to 4.0 V as well. esd_1kv runs its worst zap of
each kind once more with the law tripled and prints it, with no row. Two more bounds are
given for the worst zap against vss:

- the plain card alone, with no well resistance, below the estimate, which the esd bench
  prints;
- the kit's RF card, whose well network belongs to the guard-ringed rfpmos cell (about
  1,300 ohm um behind each diode). It needed minutes of solver retries on earlier designs
  and gates nothing, so it is not run in CI. ``make esd-bounds`` runs it at the four
  corners outside CI.

.. list-table:: Largest terminal-pair voltage against vss, extracted core, release run on 03fb4bf, RF card from ``make esd-bounds`` on 0fdf437 (V)
   :header-rows: 1

   * - Corner
     - 500 V estimate
     - Worst zap
     - Plain card
     - RF card
     - Wells tripled
     - 1 kV
     - 1 kV, wells tripled
   * - tt
     - 1.95
     - rf1 positive, arm 1's n3 shunt, drain to source
     - 1.92
     - 2.09
     - 1.99
     - 2.68
     - 3.04
   * - slow_cold
     - 2.00
     - rf2 positive, arm 2's n3 shunt, drain to source
     - 1.97
     - 2.10
     - 2.03
     - 2.66
     - 3.04
   * - slow_hot
     - 1.86
     - rf2 positive, arm 2's n3 shunt
     - 1.82
     - 2.07
     - 1.92
     - 2.66
     - 3.01
   * - fast_hot
     - 1.86
     - rf2 positive, arm 2's n3 shunt
     - 1.82
     - 2.07
     - 1.92
     - 2.66
     - 3.01

.. list-table:: Largest terminal-pair voltage pin to pin, extracted core, release run on 03fb4bf (V)
   :header-rows: 1

   * - Corner
     - 500 V
     - 500 V, wells tripled
     - 1 kV
     - 1 kV, wells tripled
   * - tt
     - 2.73
     - 2.75
     - 3.66
     - 3.93
   * - slow_cold
     - 2.81
     - 2.83
     - 3.67
     - 3.95
   * - slow_hot
     - 2.67
     - 2.72
     - 3.70
     - 3.98
   * - fast_hot
     - 2.62
     - 2.66
     - 3.61
     - 3.88

Against vss, the positive zaps on rf1 and rf2 are the worst, because lo passes the pad
voltage to the last shunt's drain. The two arms are mirrored, so rf1 and rf2 differ by a
few mV and either can be the worst. Pin to pin, every worst zap is rf1 positive against
rfc and rf2, across arm 1's off series switch (j to n1): rf1's forward string and the
return from vss into rfc, which the pad well's junction clamps near 1.3 V, sit in series
across it. lp at 0.6 nH takes enough of the zap off the string to hold 1 kV under 4.0 V.
The RF-card bounds used the first solver setting at every corner. The plot shows the
worst zap against vss: the ESD cell's pad node, one 0.21 ohm path inside the pad, and
the largest pair.

Of the JS-001 pin combinations, each RF pin against vss and each RF pin against all the
other RF pins tied together are simulated, in both polarities. A zap between an RF pin
and vdd with vss floating passes through the chip's supply clamp, which is not part of the
IP, and was not simulated; nor was a zap between two RF pins with the third left open.

.. image:: datasheet_esd.png

Ladder model
------------

``model/doors_spdt.va`` is a Verilog-A ladder of the switch in one state, for
small-signal analysis at and near 28 GHz. Load the compiled ``doors_spdt.osdi`` in
ngspice (``osdi`` in ``.spiceinit``), then::

    .model sw doors_spdt sel=1 ron=11.68 coff=21.08f lc=270p lsh=0.55n lp=0.6n ...
    nsw rfc rf1 rf2 0 sw

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Element
   * - sel
     - selected arm, 1 or 2
   * - lc, la, lb, lo, lsh, lp, q, fq
     - inductors (lsh from rfc and lp from rf1 and rf2 to ground) and their Q at fq
       (default 15 at 28 GHz)
   * - rj, rn1, rn2
     - path resistance from lc to J and from each n1 to its la
   * - ron, cdon, gdon, cson, gson
     - series switch on: resistance, drain (J) and source (n1) to ground
   * - coff, cdoff, gdoff, csoff, gsoff
     - series switch off: capacitance across it, drain and source to ground with the
       junction loss
   * - coffsh, goffsh, ronsh, consh
     - each shunt switch off (selected arm) and on (other arm)
   * - cwj, cwa1n1 to cwa2n3, cwrfc, cwesdc, cwesd1, cwesd2
     - wiring capacitance that no block carries
   * - cesdc, gesdc, cesd1, gesd1, cesd2, gesd2
     - ESD cell at rfc, rf1 and rf2, with its pad and ground paths and n-well junctions
   * - ctrim, gtrim
     - trim bank at the chosen code

Every capacitance and conductance is at least zero. The model bench takes each value
from a block simulation that it runs at the corner it runs at, on extracted probe cells
that the layout script draws beside the core from the same functions and sizes: the
series switch, one shunt switch, the ESD cell and the trim bank (design notes, Ladder
model). The wiring capacitance of each ladder node is read from the core's extraction,
less what the probes carry. The bench then compares the ladder's insertion loss with the
transistors'.

.. list-table:: ``model`` bench, rf1 selected, extracted core and probes, release run on 03fb4bf
   :header-rows: 1

   * - Corner
     - ron, switch / series path (ohm)
     - coff (fF)
     - ESD cell at each pad (fF)
     - trim bank (fF)
     - loss at 28 GHz, model / transistors (dB)
     - band error (dB)
   * - tt
     - 8.53 / 10.04
     - 21.3
     - 90.4
     - 26.5 (code 1)
     - 2.455 / 2.455
     - 0.17
   * - slow_cold
     - 9.58 / 11.09
     - 21.3
     - 87.7
     - 28.0 (code 1)
     - 2.556 / 2.522
     - 0.21
   * - slow_hot
     - 11.68 / 13.19
     - 21.1
     - 98.2
     - 28.0 (code 1)
     - 2.909 / 2.942
     - 0.17
   * - fast_hot
     - 8.89 / 10.40
     - 21.5
     - 92.6
     - 28.8 (code 2)
     - 2.498 / 2.528
     - 0.14

The band error is the largest difference across 24.25 to 29.5 GHz, where the model's
elements stay at their 28 GHz values. The rf2 state gives the same figures within 0.001
dB. The model follows the probes, so a series switch drawn at a third of its width (the
circuit fault under Sign-off) keeps the agreement but moves the series path resistance,
which a row of the project holds to 15 ohm: 39.9 ohm at slow_hot in the fault check of the
run of ``.ci/run`` on 0fdf437.

``model/doors_sp4t.va`` is the SP4T's ladder, with the same elements and four throws. Its
``sel`` is 1 to 4 for the selected throw and 0 for all-off. It adds ``lj`` from J to ground,
the first shunt's own elements (``coffsh1``, ``goffsh1``, ``ronsh1``, ``consh1``) from the
30 um probe ``doors_probe_first_shunt``, and the wiring across each series switch
(``cws1`` to ``cws4``), which the drawn core's strips carry. Its figures are in the SP4T
section.

SP4T
----

The SP4T joins rfc to one of four throws (rf1 to rf4), or to none in its all-off mode. It
shares the SPDT's ESD cell, trim bank, inductor block and n-well junction, and has its own
arm, core, driver and top. The drawn core is 163 x 117 um and holds the four arms, the
five ESD cells and the trim bank. The driver is drawn as a cell of its own, 90 x 11 um.
Every figure below runs on the extractions of both.

::

                  lc                 la..lo
   rfc ──┬────────/\/\───┬── J ─[M1]─ arm 1 ── rf1      each arm as in the SPDT, with a
         │               ├──── [M1]─ arm 2 ── rf2      30 um first shunt; each throw with
    esd, trim,           ├──── [M1]─ arm 3 ── rf3      its ESD cell and lp
       lsh               ├──── [M1]─ arm 4 ── rf4
         │               lj
        vss             vss

   sel1 sel0 en ─► decoder and drivers ─► on1..on4, off1..off4 ─► gate resistors of each arm
   trim1, trim0 ─► drivers ─► t1, t0 ─► trim bank switches

.. list-table:: SP4T pins
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Type
     - Function
   * - rfc
     - RF
     - Common port, to the antenna. 50 ohm, held at 0 V DC by the IP.
   * - rf1 to rf4
     - RF
     - Throws. 50 ohm, 0 V DC.
   * - sel1, sel0
     - input
     - Arm code, from the truth table below.
   * - en
     - input
     - Enable. Low puts the switch in all-off.
   * - trim1, trim0
     - input
     - Trim code, MSB and LSB, from the SP4T's table below. Static.
   * - vdd
     - supply
     - 1.08 to 1.32 V, for the decoder and drivers only.
   * - vss
     - ground
     - Switch, driver and ESD ground.

.. list-table:: SP4T truth table
   :header-rows: 1

   * - en
     - sel1 sel0
     - Selected
   * - 0
     - any
     - none (all-off: every series switch off, every shunt on)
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

The logic that drives sel1 and sel0 must hold their skew under 100 ps. A code that passes
through another arm's code for longer turns that arm's series switch on in part: in the
schematic driver at fast_hot, sel0 100 ps ahead of sel1 put a full 124 ps pulse on on3 and
233 mV on arm 3's series gate, and 300 ps put 465 mV on it, near the switch's threshold
(design notes, SP4T driver).

The trim code is chosen as for the SPDT. ``make trim`` on 142b5d2 searched the four codes
on the extracted core and wrote ``trim/codes_sp4t.csv``:

.. list-table:: SP4T worst in-band common-port return loss by code (dB), extracted core, 27 C, 1.2 V
   :header-rows: 1

   * - Process
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Chosen code
   * - tt
     - -18.43
     - -19.68
     - -21.17
     - -20.58
     - 2
   * - ss
     - -20.34
     - -20.55
     - -20.14
     - -19.42
     - 1
   * - ff
     - -16.70
     - -17.55
     - -18.52
     - -19.46
     - 3

tt keeps a step on each side of its code. ss and ff sit one step apart on either side of
it, and ff is at the bank's end, where every code stays below -16 dB.

Every SP4T figure below comes from ``signoff run --release signoff/doors_sp4t.toml`` on
commit 03fb4bf, on the project's own extraction of the drawn core and Magic's of the drawn
driver inside the top (lumped inductors, n-well junctions and path resistances), at the
same four corners as the SPDT. The worst corner is named.

.. list-table:: SP4T performance
   :header-rows: 1
   :widths: 38 14 16 14 18

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Source
   * - insertion loss, 24.25 to 29.5 GHz, each selected state, after trim
     - at most 4.5 dB
     - 3.62 dB
     - slow_hot
     - extracted layout
   * - isolation to every unselected throw
     - at least 20 dB
     - 30.6 dB
     - slow_hot
     - extracted layout
   * - isolation to every throw in all-off (project row)
     - at least 20 dB
     - 26.1 dB
     - slow_hot
     - extracted layout
   * - common-port return loss, after trim
     - at most -9 dB
     - -19.9 dB
     - slow_hot
     - extracted layout
   * - same, at the nominal code 2 (stretch)
     - at most -9 dB
     - -19.1 dB
     - slow_hot
     - extracted layout
   * - same, 10 mismatch samples
     - at most -9 dB
     - -21.1 dB
     - tt, sample 5
     - extracted layout
   * - switching time, rf1 to rf4 and back
     - at most 10 ns
     - 2.59 ns
     - slow_cold
     - extracted layout
   * - switching time out of all-off, en rising (project row)
     - at most 10 ns
     - 2.50 ns
     - slow_cold
     - extracted layout
   * - switching time into all-off, rf1 20 dB down (project row)
     - at most 10 ns
     - 3.24 ns
     - slow_cold
     - extracted layout
   * - 28 GHz tone delivered, typical
     - at least -4.5 dB
     - -2.99 dB
     - tt
     - extracted layout
   * - 28 GHz tone delivered
     - at least -4.5 dB
     - -3.55 dB
     - slow_hot
     - extracted layout
   * - largest terminal voltage, 500 V HBM against vss (estimate)
     - at most 4.0 V
     - 1.99 V
     - slow_cold
     - extracted layout
   * - same, every well resistance tripled (project row)
     - at most 4.0 V
     - 2.02 V
     - slow_cold
     - extracted layout
   * - same, 1 kV HBM (stretch)
     - at most 4.0 V
     - 2.67 V
     - tt
     - extracted layout
   * - 500 V HBM pin to pin, each RF port against the other four (project row)
     - at most 4.0 V
     - 2.18 V
     - slow_cold
     - extracted layout
   * - same, every well resistance tripled (project row)
     - at most 4.0 V
     - 2.21 V
     - slow_cold
     - extracted layout
   * - same, 1 kV HBM (project row, stretch)
     - at most 4.0 V
     - 2.99 V
     - fast_hot
     - extracted layout
   * - static control current
     - at most 2 uA
     - 0.024 uA
     - tt
     - extracted layout
   * - model agreement, 28 GHz insertion loss
     - at most 0.5 dB
     - 0.041 dB
     - slow_cold
     - model against extracted layout
   * - series path resistance of the model (project row)
     - at most 15 ohm
     - 13.35 ohm
     - slow_hot
     - extracted probe and path resistances
   * - input P1dB at 28 GHz (stretch)
     - at least 3 dBm
     - 12.0 dBm
     - tt
     - extracted layout

The edge into all-off falls 22.5 dB at slow_hot, 2.5 dB past its 20 dB mark: the all-off
isolation less the loss sets that depth. In all-off the compression sweep at tt does not
compress the isolation. It rises with drive, from 28.7 dB at -6 dBm to 32.0 dB at +16 dBm,
and first moves by 1 dB at +6.4 dBm. The model's band error is 0.19 to 0.27 dB. The
all-off isolation is worst to rf2 at slow_hot.

.. list-table:: SP4T insertion loss by contribution at 29.5 GHz, rf1 selected (dB)
   :header-rows: 1

   * - Contribution
     - tt
     - slow_hot
   * - series switch with the J and n1 junctions
     - 1.56
     - 2.00
   * - inductors, lsh, lj and lp included
     - 1.06
     - 1.10
   * - path resistance
     - 0.24
     - 0.31
   * - trim bank
     - 0.10
     - 0.09
   * - off shunts, ESD strings, mismatch, other throws and off arms
     - 0.09
     - 0.12
   * - total
     - 3.05
     - 3.62

.. image:: datasheet_sp4t_sparam.png

.. image:: datasheet_sp4t_switching.png

.. image:: doors_sp4t_core.png

The esd benches zap each of the five ports in both polarities, against vss and against the
other four RF ports tied together, as for the SPDT (ESD estimate). The RF-card bound was
not run for the SP4T.

.. list-table:: SP4T largest terminal-pair voltage, extracted core and driver, release run on 03fb4bf (V)
   :header-rows: 1

   * - Corner
     - 500 V against vss
     - Plain card
     - Wells tripled
     - 500 V pin to pin
     - Pin to pin, wells tripled
     - 1 kV against vss
     - 1 kV pin to pin
   * - tt
     - 1.95
     - 1.91
     - 1.99
     - 2.13
     - 2.16
     - 2.67
     - 2.98
   * - slow_cold
     - 1.99
     - 1.97
     - 2.02
     - 2.18
     - 2.21
     - 2.65
     - 2.98
   * - slow_hot
     - 1.86
     - 1.82
     - 1.92
     - 2.04
     - 2.10
     - 2.66
     - 2.97
   * - fast_hot
     - 1.86
     - 1.82
     - 1.92
     - 2.04
     - 2.10
     - 2.66
     - 2.99

Against vss the worst zap is rf1 positive across arm 1's n3 shunt, as on the SPDT (at
fast_hot its mirror twin on rf2). Pin to
pin it is rf1 positive across arm 1's off series switch (J to n1), about 0.6 V under the
SPDT's (design notes, SP4T results). The 1 kV zaps
with every well resistance tripled, printed with no row, read at most 3.02 V against vss and
3.30 V pin to pin.

.. image:: datasheet_sp4t_esd.png

What the SP4T shares with the SPDT, and what it changes:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - SP4T
   * - ESD cell, trim bank, inductor block, n-well junction
     - the SPDT's, unchanged; five ESD cells instead of three
   * - arm
     - the SPDT's 70 um series switch and 20 um second and third shunts, with a 30 um first
       shunt (27 kohm gate resistor) for 1.3 dB more all-off isolation at 0.02 dB of loss
   * - J
     - four series switches on one landing at the centre of the core; lj (0.28 nH) from J
       to vss cancels about 115 fF of their junctions at 28 GHz and is a DC path at J
   * - line
     - lc 190 pH, la 45 pH, lb 73 pH, lo 75 pH, lsh 0.47 nH, lp 0.6 nH on every throw
   * - driver
     - a 2-to-4 decoder with enable in CMOS gates before the inverter chains, drawn and
       extracted; the SPDT's drivers stay schematic
   * - states
     - four selected states and all-off, each with its own S-parameters
   * - switching
     - timed between the two farthest arms (rf1 and rf4) both ways and into and out of
       all-off
   * - model
     - ``model/doors_sp4t.va``, the ladder with four throws and all-off, from the same
       probes plus the 30 um first shunt's

Changes from the published design
---------------------------------

DOORS ports the travelling-wave SPDT and its L-shaped ESD co-design of "A Study of
ESD-mmWave-Switch Co-Design of 28GHz Distributed Travelling Wave Switch in 22nm FDSOI for
5G Systems" (Sections II to IV) from a 22 nm FDSOI process to bulk SG13G2. The topology
is kept: a series switch and three shunt switches in each arm, line sections between the
shunts, and diode strings that join the line through a series inductor at each port.
What changed, and why:

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Item
     - Published design
     - DOORS
   * - Switches
     - Thick-oxide nMOS on FDSOI, L = 100 nm, 115 um series and 20.3 um shunts, 10 kohm
       gate resistors (Section II)
     - Thin-oxide sg13_lv NMOS on a bulk substrate, L = 0.13 um, 70 um series and 20 um
       shunts in 10 um fingers, 12 and 41 kohm rhigh gate resistors. Every source and
       drain has a junction to the substrate behind the well resistance, so the series
       switch is sized where its on-resistance and its junction loss balance, and every
       bench uses the kit's RF model card, which holds those resistances.
   * - Line
     - Inductive transmission-line sections of 70 ohm (Section II)
     - Lumped inductors with a Q of 15 at 28 GHz outside the drawn core, because the kit
       has no inductor model.
   * - ESD devices
     - Gated four-diode strings with floating gates, 500 um wide, placed where the
       buried oxide was removed so the current reaches the bulk; 9 kV HBM (Section III)
     - Gated sg13_lv PMOS diodes, each in its own bulk n-well, so there is no buried
       oxide to remove. Two diodes forward (50 and 100 um) and two reverse (22.5 and
       22.5 um) per port, each gate tied to its anode through 12 kohm of rhigh. The
       target is 500 V HBM, and the wiring carries the 1 kV peak.
   * - String length
     - Four diodes, clamping the output to about 4 V at 2 kV in the paper's simulation
       (Section III)
     - Two diodes each way. The sg13_lv devices are 1.2 V thin-oxide transistors and
       the specification holds every terminal pair to 4.0 V, so a four-diode string
       would clamp too high. The input P1dB is 12.2 dBm at tt, so two diodes leave the
       signal alone well above the 3 dBm that the specification's stretch row asks.
   * - Parasitics of the strings
     - About 50 fF per string, absorbed by a 125 pH L-section, drawn at 152 pH with a
       Q of 25 (Section IV)
     - About 90 fF per pad at 28 GHz, counting the bulk n-well junctions of the pad-side
       wells, absorbed by lo = 100 pH at rf1 and rf2 and lc = 270 pH at rfc. Shunt
       inductors to ground cancel part of it, 0.55 nH at rfc (about 59 fF, so the trim
       bank is centred) and 0.6 nH at rf1 and rf2 (about 54 fF), and give each port a DC
       path for a discharge, which at 0.6 nH holds a 1 kV zap from port to port.
   * - Trim
     - None
     - A 2-bit cap_cmim bank at rfc, switched by sg13_lv NMOS, with the code chosen per
       process corner, because the bulk junction capacitances move with process.
   * - Controls
     - Not described
     - On-chip CMOS inverter drivers make the complementary switch controls and the
       trim switch controls from sel, trim1 and trim0.

The paper measured an insertion loss below 8.8 dB and an isolation above 22 dB for its
ESD-protected switch from 5 to 30 GHz (Section V, Table 1). The DOORS figures above are
simulations of the extracted core and are not comparable with silicon measurements.

Sign-off
--------

Every configuration had a release run, ``signoff run --release``, on commit 03fb4bf, with
nothing open in ``signoff/pending``:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Configuration
     - Verdict
     - What it holds
   * - ``signoff/doors.toml``
     - SIGNOFF PASS
     - every SPDT row at the four corners and ten mismatch samples, the project's rows,
       both circuit faults
   * - ``signoff/doors_core.toml``
     - SIGNOFF PASS
     - DRC, LVS and LEF of the SPDT core, DRC and LVS of the four probes, the pad
       capacitance and current density rows, both layout faults
   * - ``signoff/doors_sp4t.toml``
     - SIGNOFF PASS
     - every SP4T row at the four corners and ten mismatch samples on the drawn core and
       driver, the project's rows, the decoder fault
   * - ``signoff/doors_sp4t_core.toml``
     - SIGNOFF PASS
     - DRC, LVS and LEF of the SP4T core, DRC and LVS of the first-shunt probe, the pad
       capacitance and current density rows, the layout fault
   * - ``signoff/doors_sp4t_driver.toml``
     - SIGNOFF PASS
     - DRC and LVS of the SP4T driver and its slowest output edge into one arm's gates

The planted faults are:

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Fault
     - Slip
     - Caught by
   * - core_ctl_b_on_ctl
     - the top ties the core's ctl_b pin to ctl
     - isolation, 10.2 dB at slow_cold
   * - series_third_width
     - the series switch, in both cores and in its probe, drawn and written with 3.3 um
       fingers, a third of its width, which moves the model's on-resistance
     - series path resistance of the model, 39.9 ohm at slow_hot
   * - d1_one_finger_short
     - d1 drawn one finger short
     - LVS
   * - d1_taps_thin
     - d1's well taps drawn back at 0.16 um of Metal1 alone
     - current density of the ESD wiring
   * - sp4t_on3_on4_swapped
     - the SP4T decoder's on3 and on4 swapped at their last stage, in its schematic and
       its drawing
     - SP4T insertion loss, 23.4 dB at tt
   * - sp4t_series_finger_short
     - arm 3's series switch drawn one finger short in the SP4T core
     - LVS

The drawn cells' own rows are held on their drawings and extractions, in the same
release runs:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - SPDT core, capacitance of an ESD pad port at 28 GHz, wells excluded
     - at most 56 fF
     - 55.4 fF, slow_cold
   * - SPDT core, largest current density on an ESD path at the 1 kV peak, over half the
       short-pulse failure density of its metal
     - at most 1
     - 0.985, Metal1 of d3's and d4's inner taps
   * - SP4T core, capacitance of an ESD pad port at 28 GHz, wells excluded
     - at most 56 fF
     - 55.4 fF, slow_cold
   * - SP4T core, largest current density on an ESD path at the 1 kV peak
     - at most 1
     - 0.985, the same ESD cell
   * - SP4T driver, slowest output edge into one arm's gate resistors and switches, from
       the first changed control pin at half supply to 90 % or 10 % of vdd (project row)
     - at most 1.0 ns
     - 0.543 ns, slow_hot

The failure density is an adiabatic computation of aluminium heated to melting by the
HBM pulse, which leaves out the heat that the oxide takes (design notes, Current density
at the 1 kV peak). Contacts and vias are held to the limit of the metal above them,
because no failure figure for them is at hand. The release runs before the shunt
inductors are recorded in the design notes (Release runs).
DOORS has no synthesised logic, so there is no OpenROAD flow and no logic fault.
