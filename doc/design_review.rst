Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who
worked concrete cases through it from the requirements and the plan alone. A second
set of cases came later from a reading of the plan and the specification. Each case
is kept below with its fix and with the test or run that covers it. A run named here
is a ``signoff sim`` bench of ``signoff/doors.toml``, and a test is a pytest file
under ``tests/``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The kit's plain MOS card has no gate, junction, bulk or well resistance, so no
       bench would see the substrate loss of a bulk switch at 28 GHz.
     - serious
     - Every switch and trim switch uses the RF card (``rfmode=1``). The device bench
       compared finger widths and an isolated p-well. The RF card puts 0.002 ng/w of
       bulk and well resistance behind each device, so each switch is written as it
       is extracted, 10 um fingers with ng = 1. The 70 um series switch, extracted,
       shows 0.83 mS to ground at 28 GHz at tt and 1.00 mS at slow_hot. The isolated
       p-well cut the conductance by only 13 %, because its own well capacitance
       grounds it at 28 GHz. The gated diodes are not RF-card devices (R13).
     - ``device`` bench; ``sparam`` prints the loss of each contribution
   * - R2
     - The ESD clamp voltage at 0.33 A is set by the finger count through the kit's
       imax and by the well resistance, not by the width. One finger clamps near 7 V,
       and the clamp is worst hot.
     - serious
     - Diodes are sized in fingers from the ``device_esd`` bench at -40, 27 and 85 C,
       on the plain card with a drawn well resistance per finger (R13). The ``esd``
       bench prints two bounds beside its figure, the plain card without the well
       resistance and the RF card, and the figure again with every well resistance
       tripled (R21).
     - ``device_esd`` and ``esd`` benches at every corner
   * - R3
     - scikit-rf reads a Touchstone file cut at a record boundary as a shorter sweep,
       and a port swap on a symmetric pad is invisible.
     - serious
     - The reader refuses a file whose rank, port names, frequency count, end
       frequencies, ordering or finiteness differ from the sweep that wrote it. The
       swap test uses an asymmetric L-pad with typed-in answers.
     - ``tests/test_touchstone.py``
   * - R4
     - The strings with their gate-to-well capacitance and well junctions load each
       pad with 70 to 80 fF, so the trim bank would have no room to move down.
     - minor
     - The end inductors are chosen from the measured string capacitance, and a
       shunt inductor at rfc (0.8 nH) cancels about 40 fF of the rfc strings, so the
       bank is centred (design notes, Line and trim bank).
     - ``device_esd``; ``sparam`` rows return_loss and return_loss_untrimmed
   * - R5
     - The J plus n1 node budget left out the on switch's channel and gate
       capacitance.
     - minor
     - Measured instead of budgeted. With 1 um fingers the junctions hide behind the
       RF card's bulk resistance, and the node holds about 45 fF, dominated by the
       off series switch's drain-source capacitance.
     - ``device``; ``sparam`` at every corner
   * - R6
     - rhigh is 1.45 of nominal at slow_cold and about 0.6 at fast_hot, so a 5 kohm
       gate resistor falls below 100 times the gate reactance at fast_hot.
     - minor
     - Gate resistors are 10 kohm in the arm and 60 kohm in the trim bank, sized at
       fast_hot. Switching time is held at slow_cold.
     - ``route`` at slow_cold; ``trim_bank`` at fast_hot
   * - R7
     - A trim search per mismatch sample would measure a per-die trim, which is not
       the product's definition.
     - minor
     - The codes are a committed per-process table, ``trim/codes.csv`` from
       ``make trim``. Runs without mismatch repeat the search and fail on a stale
       table, and samples hold the table's code.
     - ``tests/test_trim.py`` runs the bench on a copy with a stale table
   * - R8
     - The inner wells of the two strings are internal nets of the ESD cell, so their
       well junctions are lost after extraction.
     - minor
     - ``doors_esd`` brings out ``fmid`` and ``rmid``, and the top attaches a well
       junction to every well at its drawn size.
     - ``esd`` and ``sparam``; LVS of ``doors_core``, whose ports bring every fmid and
       rmid out
   * - R9
     - The HBM search would report 0 V, a pass, on a netlist where it found no devices
       or on a missing waveform.
     - minor
     - It fails on a device count that differs from the block files, on a missing
       terminal waveform, and on a largest voltage below the zapped string's drop.
     - ``tests/test_hbm.py``
   * - R10
     - Idle current includes gate tunnelling of the on switches.
     - minor
     - Target 1 uA. The kit gives about 2 nA of tunnelling for a 60 um switch.
     - ``idle`` bench
   * - R11
     - A ladder model with only on-resistance and off-capacitance would miss the
       substrate conductance.
     - minor
     - The model takes each element's admittance at 28 GHz from block simulations.
     - ``model`` bench, ``model_agreement`` row
   * - R12
     - The plan assumed junction areas default to zero. The kit's wrapper computes
       them from w and ng.
     - minor
     - Areas are given only on the gated diode, whose anode is its whole diffusion.
     - ``device_esd``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Insertion loss, isolation, return loss, the 500 V discharge and model agreement
       are held on the schematic in a configuration of kind models, so an extracted
       core that loses 4.7 dB would pass at 3.9 dB.
     - serious
     - The drawn core has its own configuration of kind analog
       (``signoff/doors_core.toml``) for DRC, LVS and extraction, and
       ``signoff/doors.toml`` simulates the extracted core inside the top through its
       layout key.
     - every row of ``signoff run signoff/doors.toml``
   * - S2
     - Magic extracts no wire or via resistance, so the loss and discharge rows read
       low. 2.1 ohm in a diode string's path takes the whole 0.7 V reserve.
     - serious
     - The top carries the series resistance of every drawn RF, pad and ground path,
       computed by ``layout/wire_resistance.py`` from the drawing with the kit's sheet
       and cut values, each ESD ground on its own path to vss.
     - ``sparam`` prints ``loss_wire_resistance_db``; ``esd``;
       ``tests/test_wire_resistance.py``
   * - S3
     - No subcircuit matches the assembled core, so wiring between cells, its coupling,
       and the inner-well junctions are lost in extraction.
     - serious
     - A ``doors_core`` subcircuit (both arms, three ESD cells and the trim bank) with
       inductor terminals, controls, supplies and every ``fmid`` and ``rmid`` as
       ports is drawn, matched and extracted whole.
     - ``signoff run signoff/doors_core.toml`` (lvs, pex)
   * - S4
     - With an isolated p-well, extraction would drop the well junctions that carry
       the loss.
     - minor
     - No isolated p-well is used. The device bench showed no loss gain from it, and
       the switches sit on the substrate.
     - ``device`` bench

Third review
------------

The first circuit was read as a netlist with its CI waveforms, and the revised plan
for the diode model and the drawn core was then reviewed once more.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R13
     - On the RF card a 10 um gated-diode finger has about 140 ohm above its knee, so
       the first strings (75 fF) clamped the 500 V zap at 14.4 V.
     - serious
     - Diodes are drawn with an n+ tap beside every anode strip and simulated on the
       plain card plus a well resistance scaled from the kit's diodevdd_2kv. ``esd``
       prints the plain-card and RF-card figures as bounds, ``sparam`` the strings'
       RF-card loss.
     - ``device_esd``; ``esd`` at every corner
   * - R14
     - signoff simulates RF transistors finger by finger, so a 100-finger schematic
       device hides junctions that its extraction shows.
     - serious
     - Every switch is written as it is extracted (ng = 1, m fingers) and drawn as
       rfnmos PCells. One extracted rfnmos is compared with its schematic.
     - ``device`` (doors_probe); ``sparam`` at slow_hot
   * - R15
     - One 1 kV zap that did not converge took the 500 V figure with it.
     - serious
     - 500 V and 1 kV are separate benches, ``esd`` and ``esd_1kv``.
     - ``esd`` at every corner
   * - R16
     - The trim search picked code 0 at every process, so the bank could not move
       the match both ways.
     - moderate
     - The strings were cut to 50 and 100 um with 0.21 um taps, which took the pad
       from 130 to 69 fF, but the extracted core still picked code 0. A shunt inductor
       at rfc centres the bank. With the port shunts and the strings drawn for the
       1 kV peak it is 0.8 nH with lc = 270 pH, and the search picks code 2 at tt, 1 at
       ss and 2 at ff.
     - ``make trim``; ``trim/codes.csv``
   * - R17
     - Magic extracts no resistance, so a diode's well resistance inside the core
       would be lost and the 500 V row would run on the plain card alone.
     - serious
     - The core is signed off on the project's own extraction
       (``layout/own_extraction.py``), which adds one resistor per diode finger
       between its bulk and its well net. The esd bench refuses a diode whose bulk
       sits on a well net.
     - ``tests/test_own_extraction.py``; ``tests/test_hbm.py``
   * - R18
     - signoff's LVS drops a MOS whose drain, gate and source share one net, so a
       collapsed string would pass.
     - moderate
     - Each diode's gate is tied to its anode through 12 kohm of rhigh drawn beside the
       diode's n-well.
     - LVS of ``doors_core``; the layout fault
   * - R19
     - The esd bench counted devices by m and found the strings through a
       ``doors_esd`` subcircuit, which a flat extraction lacks.
     - moderate
     - Devices are counted as m times ng, strings are found by their well nets, and
       each ESD cell has its own ground port, joined to vss in the top through its
       drawn path.
     - ``esd`` on the extracted core; ``tests/test_hbm.py``
   * - R20
     - ``doors_arm`` kept a stale sizing comment.
     - minor
     - Comments follow the sizes.
     - reading

Fourth review
-------------

The signed-off switch was run again from a clean clone, its worst zap was rerun with the
well law scaled, and the plan's part after the specification was reviewed once more.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R21
     - The 500 V figure passes only on the linear well law, which is optimistic. The
       worst zap with every well resistance tripled read 4.39 V at slow_hot.
     - serious
     - The esd bench prints the six zaps again with every well resistance tripled, and
       a project row holds that figure to 4.0 V at every corner (the plan named the hot
       corners; with the port shunts it is worst at slow_cold). rf1 and rf2 get a
       1.2 nH shunt inductor to vss, as rfc has, so every port has a DC path: 2.65 V
       with the law tripled, 3.27 V at 1 kV.
     - ``esd`` (``vmax_500v_wellx3_v``, row ``esd_hbm_500v_well_x3``); ``esd_1kv``
   * - R22
     - d1's tap strips were 0.16 um of Metal1 alone and would fuse at the discharge
       peak, which neither DRC, LVS nor the path table sees.
     - serious
     - The layout script computes the peak current density of every metal and cut
       layer on each string's path at the 1 kV peak, and a row on the core holds the
       largest ratio to half the short-pulse failure density. The paths were widened
       and stacked until it is met.
     - ``signoff/doors_core.toml`` row ``esd_current_density`` and its fault
       ``d1_taps_thin``
   * - R23
     - The model's 28 GHz agreement is true by construction: every element came from
       the whole extracted switch's admittance at 28 GHz, and the off series switch's
       loss conductance came out negative.
     - serious
     - The model bench simulates extracted probes of the series switch, one shunt, the
       ESD cell and the trim bank at its own corner and builds every element from them.
       The off switch keeps its junction loss on its terminals, so no element is
       negative. The band error is printed beside the 28 GHz figure. A project row
       holds the series path resistance to 15 ohm, and the narrow-switch fault is caught
       there (39.9 ohm on b428767), since the model follows the probe.
     - ``model`` bench at every corner (0.038 dB, band 0.18 dB, on b428767); row
       ``series_on_resistance``; fault ``series_third_width``
   * - R24
     - Model blocks taken from the schematic cells would miss the row.
     - serious
     - The probes are drawn by the layout script beside the core, from the same
       functions and size constants, and extracted; the ESD probe on the project's own
       extraction with its well resistors. The wiring capacitance of each ladder node is
       read from the core's extraction, less what the probes carry.
     - ``signoff/doors_core.toml`` (DRC and LVS of the four probes); ``model`` bench
   * - R25
     - The SP4T's all-off state is its weakest isolation state.
     - serious
     - All-off is a state of the sparam bench, held to 20 dB at every corner by a project
       row (26.2 dB at slow_hot in schematic, ``.ci/run`` on 8a81db3), with a 30 um first
       shunt. The route bench times the edges into and out of all-off as their own runs,
       each held to 10 ns by a project row (3.37 and 2.88 ns at slow_cold). The p1db bench
       sweeps all-off at its levels at tt, where the isolation rises with drive.
     - rows ``isolation_all_off``, ``switching_time_into_all_off`` and
       ``switching_time_out_of_all_off`` of ``signoff/doors_sp4t.toml``
   * - R26
     - The lumped inductor keeps its 28 GHz resistance at DC, so in a zap the model's
       shunt inductors carry about half the peak, while a drawn spiral carries nearly
       all of it.
     - serious
     - The voltage figure keeps the lumped model, the conservative side for the clamp.
       The datasheet rates lsh, lp, lc and their ground return at the full 1 kV peak.
     - datasheet, Placing the IP
   * - R27
     - CI time: the SP4T would not fit in the 30-minute aim at today's bench settings.
     - serious
     - Each route edge and each p1db level is its own run, side by side within the
       bench. Runs of 11 ns a route edge were kept, because 8.5 ns ones moved the
       delivered tone by 0.15 dB at slow_cold. A larger time step saved nothing, since
       the truncation error holds the step under 1 ps. The RF-card bound moved to
       ``make esd-bounds``. The design notes keep a table of core-minutes by bench.
       ``signoff run signoff/doors.toml`` took 6 min 47 s on 8 cores on b428767, against
       15 min 53 s on 7eb5b3b. With the SP4T on its schematic core, ``.ci/run`` took
       15 min 55 s and 106.8 core-minutes on 8a81db3.
     - CI time on a clean clone; design notes, CI time
   * - R28
     - A zap from an RF port to vdd with vss floating is not simulated.
     - minor
     - It passes through the chip's supply clamp, which is not part of the IP. The
       datasheet says so.
     - datasheet, ESD estimate
   * - R29
     - The design notes said every worst zap is positive at rfc, and R1 and R2 still
       described RF-card diodes and a 100 um series switch.
     - minor
     - Brought up to date.
     - reading
   * - R30
     - The datasheet plots import the benches.
     - minor
     - The settling measurement moved to ``doors/route.py`` and the zap description to
       ``doors/hbm.py``. The benches and the plots import them from there.
     - reading the imports; ``tests/test_route.py``, ``tests/test_datasheet_plots.py``

The same review noted that isolation fell from 31 dB in schematic to 25.7 dB after
extraction at slow_hot, which the design notes traced to the drain-source coupling of the
series switch's strips. The series switch now takes its drains and sources out on
opposite halves of its strips, in Metal2 that never runs beside the other net's. Its
extracted drain-source capacitance fell from 30.8 to 21.3 fF at tt (``device`` bench),
and isolation at slow_hot is 28.8 dB on the extracted core (``signoff run`` on b428767).
The rest of the excess is the PCell's own Metal1 strips (design notes, Series switch
strips).

Fifth review
------------

The switch with ESD margin was zapped pin to pin, with a deck outside the project, and its
1 kV figure was rerun with the well law tripled. The figures after the fix are from the
``signoff run`` of ``.ci/run`` on 0fdf437, extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R31
     - The esd benches zapped each port against vss only. JS-001 also zaps each
       non-supply pin against the others tied together, with the supplies floating. rf1
       zapped positive against rfc put rf1's forward string and rfc's pad-well junction in
       series across arm 1's off series switch (j to a1n1): 3.25 V at 500 V and 4.11 V at
       1 kV on f9f68a4.
     - serious
     - The esd and esd_1kv benches zap each RF port in both polarities against the other
       RF ports tied to ground, with vss, vdd and the controls floating. Three project
       rows hold 500 V pin to pin, as drawn and with the law tripled, and 1 kV pin to pin
       as a stretch row, to 4.0 V at every corner. The 1 kV row first read 4.24 V at
       slow_hot; the port shunts lp went from 1.2 to 0.6 nH, with the line retuned
       around them (design notes, Pin-to-pin discharges). Now 2.81, 2.83 and 3.70 V.
     - rows ``esd_hbm_500v_pin_to_pin``, ``esd_hbm_500v_pin_to_pin_well_x3``,
       ``esd_hbm_1kv_pin_to_pin``; ``tests/test_esd_decks.py``
   * - R32
     - The 1 kV margin against vss rested on the well law: rf1 positive at 1 kV with the
       law tripled gave 4.01 V at slow_hot.
     - moderate
     - esd_1kv runs its worst zap against vss again with the law tripled and prints
       ``vmax_1kv_wellx3_v``, with no row (4.01 V at slow_hot on the design before the
       fix, 3.03 V at slow_cold now). It does the same for its worst pin-to-pin zap,
       ``vmax_1kv_pin_wellx3_v`` (3.97 V at slow_hot).
     - figures ``vmax_1kv_wellx3_v`` and ``vmax_1kv_pin_wellx3_v`` of esd_1kv; README

Sixth review
------------

Both products were run from a clean clone of 6f27451 with an empty HOME on eight cores of a
2.0 GHz Xeon, and the whole ``.ci/run`` was timed, once more pinned to two cores. The plan to
cut the sign-off's CPU was then read for ways the cut could hide a failure (R36 to R40). The
runs after the fix are in the design notes, Sign-off CPU.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R33
     - ``.ci/run`` on 6f27451 took 216 core-minutes on eight cores, and pinned to two cores
       it ran past CI's 120 minutes with route stopped by its time-out at every SPDT corner.
     - serious
     - The transient benches run at cheaper solver settings, each checked against its
       reference decks, and the S-parameters come from ngspice's own analysis with one
       operating point for every column. Every command bench prints ``cpu_s``.
     - ``cpu_s`` of every command bench; design notes, Sign-off CPU; the two-core run
   * - R34
     - ``doors/ladder.py`` imported the layout script for the gate resistor sizes.
     - minor
     - The sizes are written once in ``doors/sizes.py``, which the layout script and the
       ladder read.
     - reading the imports
   * - R35
     - The SP4T's select pins pass through a real intermediate code when they skew.
     - moderate
     - The README states the 100 ps limit under the SP4T's truth table, and the
       datasheet's SP4T section states it with the driver runs that show it.
     - README; datasheet, SP4T section
   * - R36
     - The cheaper settings would be checked once, on today's netlists; a figure that
       drifts but stays inside its limit would pass.
     - serious
     - ``make solver-check`` runs each transient bench beside its reference decks
       (``--reference``) at every corner of both products where its rows run, and sparam
       beside its whole sweep, and prints every figure's difference against its tolerance.
       It runs again whenever a netlist, a window or a corner list changes.
     - ``make solver-check``; ``tests/test_solver_check.py``
   * - R37
     - A loose run that stops and retries at the reference prints the reference's figure,
       so a table would show no difference where the setting never finished.
     - serious
     - Every run prints the solver that made its figure, and a retried one says so. The
       check refuses a retried run as a validation.
     - the benches' solver lines; ``tests/test_solver.py``
   * - R38
     - Half of the core-minutes would not leave room for the drawn SP4T.
     - serious
     - The design notes estimate the drawn SP4T bench by bench against the 60 % that
       every later head is held to.
     - design notes, Sign-off CPU
   * - R39
     - Core-minutes differ by a factor of two between machines.
     - moderate
     - Every budget is a ratio measured on one machine, with its ``lscpu`` beside it.
     - design notes, Sign-off CPU
   * - R40
     - The plan still named two cuts that the project's runs had refused: the tripled-law
       zaps at the hot corners only, and route windows of about 8 ns.
     - serious
     - Both stay refused. The tripled zaps run at every corner, and route reads its tone 7
       to 10 ns after the edge and 7 ns into all-off, in the sign-off and the reference
       alike.
     - the rows' corners in ``signoff/``; ``doors/route.py``
