Design review table
===================

Each finding of the design review of the architecture has a row in the first table, with the test or run that covers it and its status. The findings of the later reviews of the sequencer and of the operating point are in the second and third tables, in the same form. A finding is open until its test or run exists and passes. The last table holds the cases of a second review of the plan, which were found by reading and were checked against the plan by the study or arithmetic named in each row. The sequencer was added to the plan because of these cases.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 25 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Forcing every driver output low on ``pd`` opened both switches and rang the drains to 2.5 to 2.8 V; releasing ``pd`` with the LO static kicked them to 1.8 to 2.4 V.
     - serious
     - Both switch gates forced high together, cascode gates discharged through their filters, release only with the LO running.
     - ``modes`` bench at every corner with ``pd`` at four LO phases, release with the LO running, slice count to zero and back; a bench copy with the old sequence must exceed 1.3 V.
     - open: ``modes`` is not built (``valdrin:bench:modes``).
   * - R2
     - A cascode gate fed from ``vdd`` rose to 1.33 V at ``ff_cold`` by coupling, and a four-stage driver overshot the rails by 33 to 68 mV.
     - serious
     - ``rppd`` divider bias with a ripple budget 50 mV under 1.3 V; driver overshoot under 30 mV; every driver device in the stress monitor.
     - ``stress`` and ``modes`` at ``ff_cold`` reporting cascode gate, filter capacitor and driver pairs; a bench copy biased at ``vdd`` with 1 pF per slice must fail ``vpeak``. The driver's own part: bench ``driver`` in ``signoff/rflib.toml`` prints ``overshoot_mv`` over every node of ``drv_ref`` at every corner, held to 30 mV by the project row ``driver_overshoot``.
     - open. ``stress`` and ``modes`` are not built. The amplifier's own driver is judged over every device pair: ``drv_pa`` in ``signoff/rflib.toml`` with its bench ``bench/drv_pa.sp`` under the stress monitor, rows ``drv_pa_vpeak`` (1.28 V) and ``drv_pa_overshoot`` (20 mV) met at every corner with the force held low, 1.278 V and 15.3 mV at ``ff_cold`` (``signoff sim signoff/rflib.toml drv_pa``, 2026-12-23; review R15). With the force asserted while the LO runs, the force PMOS of ``drv_pa`` fails the 1.3 V row at ``ff_cold``, and a force edge shortly before a rising LO edge fails ``drv_pa_overshoot``. ``drv_ref`` overshoots by 58.6, 70.1 and 44.9 mV at ``tt``, ``ss_hot`` and ``ff_cold`` for a force edge with the LO stopped low (``signoff run signoff/rflib.toml``, 2026-12-22), so ``driver_overshoot`` is listed; a force edge while the LO is high lifts ``mid`` much further, and that case fails. With the LO running and no force every node of ``drv_ref`` stays within 30 mV of its rail (at most 30 mV, on ``n1`` at ``ff_cold``). The excess comes from the force edge on ``mid`` and from the LO under force on ``n1``; the three attempts are in ``doc/design.rst`` (Driver, Overshoot).
   * - R3
     - Device capacitance of about 1 pF per drain leaves only 0.2 pF of tank budget at a loaded Q of 2, and a disabled bank bit keeps at least half its capacitance.
     - serious
     - Budget written as device, wiring, fixed part and bank at mid code against QL times 0.65 pF; bank sized on its off-state ratio.
     - Drain large-signal charge against width; ``capbank`` bench comparing the off bit with ``Cu/2``; retune showing the extracted resonance inside the bank's range. Run: ``study/drain_charge.tcl`` (charge of the off stack over its swing, RC-extracted, three corners, with a hand value from the kit's terms), ``study/bank_pa.tcl`` (five candidate banks), benches ``capbank`` and ``capbank_pa`` in ``signoff/rflib.toml``, and ``study/operating_point.tcl`` (budget and the 32-code sweep of the amplifier with ``bank_pa`` extracted).
     - open for the retune on the amplifier's extracted layout, which is not built (``valdrin:script:retune``). The bank's part and the charge bench are done, and the budget meets the plan's rule as it now reads: the devices and wiring hold 998.6 fF at ``tt`` inside the 1051.1 fF that resonates, and with the wiring estimate at half and one and a half times its 23.8 fF the retune's pick is code 17 and code 11, 14 and 11 codes from the nearer end, with the output floors met at ``tt`` and ``ss_hot`` (``tclsh study/operating_point.tcl budget``, 2026-12-23). At ``ff_cold`` the devices and wiring alone hold 1056.1 fF, more than resonates. The off drain of 560 um takes 974.8 fF at ``tt`` over a 1.2 V swing (1.74 fF/um, 1.003 of the hand value, review R21), against about 1.0 fF/um small-signal. ``bank_pa`` (2.6 um units) spans 290 to 396 fF at ``tt`` with an off-over-on ratio of 0.72 and meets every bank row at every corner. At 10.5 nH and 6.5 nH the devices fit inside the 1051 fF that resonates (loaded Q 1.618), and devices, 23.8 fF of estimated wiring and the bank at mid code add to 1.28 times it, because the peak bound tunes the tank below the carrier. The retune's pick on the netlist of extracted cells with estimated wiring is code 18 of 32, with 18 codes below and 13 above (``tclsh study/operating_point.tcl``, 2026-12-22). With the mended ``drv_pa`` and the bound on the worst device pair it is code 14, with 14 codes below and 17 above (``tclsh study/operating_point.tcl recheck``, 2026-12-23). The shunt bank does not move the phase of the differential fundamental (-15.5 to -16.4 degrees over the codes), as its off state predicts, so the bank brackets the retune's pick rather than a phase resonance (doc/design.rst, Operating point).
   * - R4
     - The most efficient code had the highest drain peak (1.325 V at ``tt``, 1.396 V at ``ff_cold``).
     - serious
     - The picker keeps the most efficient code among those meeting the power floor, the corner's peak bound and the FFT agreement.
     - Picker test in which the most efficient code breaks the peak bound, values in both orders; the sizing study prints ``tt`` power beside ``ff_cold`` peak.
     - open: the retune on the amplifier's extracted layout is not built (``valdrin:script:retune``). The decision on the cascode's well is made: the operating-point study (``tclsh study/operating_point.tcl``, 2026-12-22, doc/design.rst, Operating point) picks code 18 of ``bank_pa`` with the retune rule, where the ``tt`` output is 8.342 dBm, 0.342 dB over its floor, with the ``ff_cold`` peak at 1.299 V, so the substrate cascode is kept. Its recheck with the mended ``drv_pa`` takes the picker's peak bound on the worst pair of every device of the deck (stacks, drivers and bank, 2614 pairs) rather than on the drain, and picks code 14: 8.293 dBm at ``tt``, 0.293 dB over its floor, with the worst pair at ``ff_cold`` 1.2997 V (``tclsh study/operating_point.tcl recheck``, 2026-12-23, doc/design.rst, Recheck with the mended driver). The picker is built (``bench/picker.tcl``, shared by the retune and the sizing study). The switch sizing study (``tclsh study/switch_sizing.tcl``, 2026-12-22, doc/design.rst, Switch sizing) picks each width's added capacitance with it and prints the ``tt`` output beside the ``ff_cold`` drain peak at every point; at 560 um the most efficient point of the grid, 0.02 pF, reads 1.327 V at ``ff_cold`` and the pick is 0.10 pF at 1.290 V. At the chosen point, with the extracted driver, ``tt`` reads 8.122 dBm and ``ff_cold`` 1.294 V. ``tests/switch_sizing.test`` also holds a case in which the most efficient point fails the agreement at ``ss_hot`` only and is passed over. ``tests/picker.test`` holds the case in which the most efficient code breaks the peak bound, with the codes in both orders, a case just past each limit, and fields such as ``067`` and ``0x10``, which must be read as decimal or refused. It also applies the planted ``retune_worst`` patch and catches it.
   * - R5
     - With the choke's DC resistance at zero the typical drain peak rose from 1.21 V to 1.67 V.
     - serious
     - Rows use the specification's inductor model; the datasheet states the choke condition; the study weighs on-chip feed resistance.
     - ``tran`` and ``stress`` once with the choke DC resistance at zero, printed in the study and datasheet. Run: ``study/operating_point.tcl`` runs the chosen point at its nominal code with the chokes' DC resistance taken to zero (their loss at f0 kept within 1 %), and with an ``rppd`` feed of 3.33 ohm a side at ``tt`` (3.51 ohm at ``ss_hot``, 3.17 ohm at ``ff_cold``, ``study/operating_point.txt``), at the three corners.
     - open for ``tran``, ``stress`` and the datasheet, which are not built. The study's part is done (``tclsh study/operating_point.tcl``, 2026-12-22): without the chokes' DC resistance the drain peak rises from 1.175 to 1.532 V at ``tt`` and from 1.299 to 1.746 V at ``ff_cold``. The ``rppd`` feed halves that rise (1.541 V at ``ff_cold``) but costs 0.63 dB at ``tt`` with the specification's chokes and takes ``pout_typ`` below its floor, so no feed is drawn. Only 0 and 10.0 ohm were run, and more resistance costs output (about 0.19 dB an ohm against 0.342 dB of margin), so the datasheet must state chokes of 6.5 nH with 10.0 ohm DC each.
   * - R6
     - The first plan needed at least 277 CPU-minutes of sign-off, over CI's limits.
     - serious
     - Budgets in CPU-minutes with fault re-runs; short transients; resonance ranking before retune transients; separate steady-state and mode-change stress rows.
     - Timed ``signoff run`` of each configuration with every fault in ``doc/design.rst``; one ``.ci/run`` pinned to two cores within 120 minutes.
     - open: the times of what is built are in ``doc/design.rst``. One ``.ci/run`` on a clean clone with ``stack_ref`` took 4 min 56 s and 24.0 CPU-minutes on eight cores, and 12 min 7 s and 22.8 CPU-minutes pinned to two cores (2026-12-22). With ``bank_pa`` and its bench added it took 16 min 43 s and 30.0 CPU-minutes pinned to two cores, and with ``drv_pa`` and its bench 17 min 5 s and 31.1 CPU-minutes (2026-12-23), and 17 min 0 s and 30.6 CPU-minutes after the fifth review's repairs (2026-12-23), within the specification's 60 minutes on two cores (the review's test asked for 120), nearly all of it the driver bench's 40 samples and the bank bench's transients. The ``stack`` bench adds about 5 CPU-seconds. The finger-width study puts the stacks of one extracted ``tran`` run at 36 CPU-seconds with 10 um fingers, against 277 with 2 um fingers (``study/finger_width.txt``). With both extracted ``drv_ref`` in place of the ideal drive, a 20-period transient of the 700 um point took 180 to 210 CPU-seconds (``study/gate_poly.txt``). With the amplifier's own ``drv_pa`` extracted (30 transistors against 230) and 560 um stacks, the same transient took 49 to 52 CPU-seconds, three at once (``study/switch_sizing.txt``). With ``bank_pa`` RC-extracted in place of the ideal tank capacitor it took 5 to 7 CPU-minutes (``study/operating_point.txt``), over the 3 CPU-minutes that the plan's budget allows a ``tran`` run, so the bank's extracted netlist sets the cost of the amplifier's ``tran`` bench, which must cut its length or its netlist. The ``capbank_pa`` bench adds 6.8 CPU-minutes to the ``rflib`` sign-off. The amplifier's benches and faults are not built yet.
   * - R7
     - At a loaded Q near 2 the output power moved only 0.2 to 0.5 dB across the bank, so the retune faults might stay inside the 1 dB row.
     - serious
     - 32-code sweep at ``tt`` and ``ff_cold`` before layout; worst-code fault caught by the picker's test; opened bit chosen among those the nominal code uses.
     - The 32-code table, and both faults run under sign-off and recorded as caught or listed in ``tests/misses``. Run: ``study/operating_point.tcl``, all 32 codes at ``tt`` and ``ff_cold`` with ``bank_pa`` extracted (``study/operating_point_codes.rst``).
     - open: the faults and the retune are not built (``valdrin:fault:bank_bit_open``, ``valdrin:script:retune``). The worst-code fault is caught by the picker's own test (``retune_worst``). The 32-code sweep spans 0.121 dB of output at ``tt`` and 0.119 dB at ``ff_cold`` (``tclsh study/operating_point.tcl``, 2026-12-22), far inside the 1 dB of ``retune_shift``, so an opened bit that the nominal code uses is not expected to be caught by that row. That is an expectation from the sweep, not a run of the fault, whose layout may also leave a floating gate or a capacitance below code 0. When the fault is built it goes to ``tests/misses`` with its analysis unless a row catches it, and the design is not changed to catch it.
   * - R8
     - The switch with its cascode gave 1.31 and 1.67 ohm mm against the 1.0 ohm mm row.
     - moderate
     - The reference instance for ``switch.ron_ohm_mm`` is the plain switch, dummies counted in the gate width; the stack's figure is printed beside it.
     - ``signoff run signoff/rflib.toml``: bench ``switch`` on ``sw_ref`` after RC extraction at every corner, printing ``ron_ohm_mm`` and ``stack_ron_ohm_mm``.
     - met: 0.980 ohm mm at ``ss_hot`` (see ``doc/design.rst``).
   * - R9
     - Pairs of 10 um by 0.13 um showed 16 % mismatch at mean plus three sigma against 3 %.
     - moderate
     - Reference pair sized to about 38 um2 of gate per device; the latch in the amplifier judged by the duty-cycle row.
     - ``xpair`` bench at the chosen size with 40 samples; ``duty`` bench with the latch in place. The pair's part: bench ``xpair`` in ``signoff/rflib.toml`` on ``xpair_ref`` (16 fingers of 4.75 um by 0.5 um a device, 38 um2) with 40 samples at ``tt``, and ``tests/record/xpair_spread.test``, which compares their sigma with a Pelgrom estimate from the kit's mismatch parameters within a factor of 1.3, so that a device lost from either side (a factor of 1.41) or a doubled sigma fails.
     - open for the amplifier's latch: ``duty`` is not built (``valdrin:bench:duty``). The pair's part is met: ``xpair_mismatch`` is -1.61 % to 1.81 % at mean plus and minus three sigma, sigma 0.571 % against an estimate of 0.542 % (``signoff run signoff/rflib.toml``, 2026-12-22). At 38 um2 the row holds only above the minimum length: ``study/xpair_length.txt`` gives 3.7 % at 0.13 um and 1.5 % at 0.5 um on the schematic. ``latch_ref`` (20 um NMOS and 40 um PMOS a device) is sized for its role by ``study/latch_role.txt``.
   * - R10
     - The most efficient codes showed 0.14 to 0.23 dB between FFT and time-averaged power at low loaded Q.
     - moderate
     - Harmonic power under 4.7 % of the fundamental, which floors the loaded Q; the picker keeps only codes within the agreement.
     - ``tran`` at each candidate loaded Q in the sizing study, agreement printed beside efficiency. The measurement's part: ``bench/fft.py`` prints ``pout_fft_err_db`` beside ``pout_dbm``, with ``tests/fft.test``, and ``study/ideal_switch.tcl`` prints the agreement beside the efficiency at each loaded Q with ideal switches.
     - open: ``tran`` and the loaded-Q sweep of the operating-point study are not built. The switch sizing study prints the agreement at every corner beside the efficiency at every point of its grid, and its picker takes the agreement farthest from zero over the corners (``study/switch_sizing.txt``, 2026-12-22): at a loaded Q of 1.28 (14 nH beside 8 nH chokes, ``RL / (w0 (Lt || Lc))``) the picks read -0.03 to -0.10 dB, and at 420 um and 0.02 pF ``ss_hot`` reads -0.247 dB, past the row, where ``tt`` reads -0.162 dB. With ideal switches the FFT is 0.22 to 0.24 dB under the average at a loaded Q of 0.5, past the 0.2 dB row, and 0.08 to 0.10 dB at a loaded Q of 1 (``tclsh study/ideal_switch.tcl``, 2026-12-22), so the ideal circuit alone floors the loaded Q between 0.5 and 1. The devices' own harmonics are measured in the sizing study: HD3 reads -14.7 to -22.3 dBc at ``tt`` over its 56 points.

Findings of the review of the sequencer
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 25 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R11
     - The sequencer sees only ``idle``, so a stopped or held LO can open both switches while the cascodes conduct. Both LO inputs stopping low drove a drain to 2.38 V at ``tt``, 2.59 V at ``ff_cold`` and 2.16 V at ``ss_hot`` within 150 ps. Phases held for 10 ns charged the chokes to 31 and 18 mA, and the first edge after the restart gave 2.35 V at ``tt`` and 2.60 V at ``ff_cold``. One missed period gave 1.79 V at ``tt``.
     - serious
     - A both-low guard in the driver forces both switch gates high when both have been low longer than a normal crossing, without moving the crossing in normal operation. An LO-presence term sets ``force``, which clears only with the LO present. The LO faults are held to 1.3 V by the project row ``vpeak_lo_fault``.
     - ``modes`` at every corner with both phases stopped low, a held phase and one missed period, printing ``vpeak_lo_fault_v``. The ``duty`` bench shows that the guard leaves the crossing in place. Bench ``driver`` prints the delay from ``force`` to ``out``.
     - open: the sequencer, ``modes`` and ``duty`` are not built, and the LO faults have not been run (``valdrin:cell:sequencer``, ``valdrin:bench:modes``, ``valdrin:bench:modes:lo_faults``, ``valdrin:bench:duty``). The driver's forcing input exists: ``drv_ref`` takes ``out`` from ``vss`` to ``vdd/2`` in 129, 176 and 99 ps after ``force`` at ``tt``, ``ss_hot`` and ``ff_cold``, less than half a period.
   * - R12
     - At power-up with ``pd`` low, a non-zero count and a static LO, the clear condition held at once in either latch state and the cascode gates ramped. The on-branch choke reached 24 mA, and the first LO edge drove the drain to 1.83 V at ``tt`` and 2.20 V at ``ff_cold``. The shadow register had no reset.
     - serious
     - The force latch powers up set and clears only with the LO present. A power-on reset clears the shadow register to a count of zero.
     - ``modes`` powers up from both latch states, set by initial conditions, with the LO absent in both forms and then started. An RTL test checks the count after reset.
     - open: the sequencer, ``modes``, the control register with its power-on reset and the RTL tests are not built (``valdrin:cell:sequencer``, ``valdrin:bench:modes``, ``valdrin:rtl:pa_ctrl``, ``valdrin:rtl:power_on_reset``, ``valdrin:test:rtl``).
   * - R13
     - With six slices enabled, the disabled slice's floating midpoint was pulled to -0.21 V through Cgd and stayed there while the drain rose. The off cascode then had 1.42 V from drain to source at ``tt``, 1.52 V at ``ff_cold`` and 1.32 V at ``ss_hot``. ``stress`` ran only with all seven slices enabled.
     - serious
     - The midpoints of all seven slices of a branch are one strapped net, which the enabled cascodes hold (0.72 V at ``ff_cold``).
     - ``stress`` at counts 6 and 1 at every corner.
     - open: ``stress`` is not built and has not been run at counts 6 and 1 (``valdrin:bench:stress``, ``valdrin:bench:stress:counts``). The stacked switch array now brings the midpoint out as pin ``m`` (``stack_ref``, ``tests/stack.test`` checks that ``m`` joins only switch and cascode fingers), so the amplifier can strap the seven slices' midpoints.
   * - R14
     - ``en[0]`` is the OR of the three count bits. On a change from 4 to 3 the falling bit can lead the rising ones by tens of picoseconds, which pulses ``idle``, and the set-dominant latch completes a whole sequence. With a 5 ns filter the output was lost for about 8 ns on every such step.
     - moderate
     - The zero-count term of ``idle`` is deglitched by about 200 ps. ``pd`` is not deglitched.
     - ``modes`` changes the count from 4 to 3 with 50 ps of skew between the bits and requires that ``force`` never sets.
     - open: the sequencer and ``modes`` are not built (``valdrin:cell:sequencer``, ``valdrin:bench:modes``).

Findings of the review of the operating point
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 25 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R15
     - At the chosen point the study judged the drain alone, 1.299 V at ``ff_cold``, while the first stage of ``drv_pa`` put 1.320 V between ``n1`` and ``vss``, crest in the middle of the LO's 40 ps rising edge.
     - serious
     - The amplifier's drivers stay within 20 mV of their rails at ``ff_cold``, inner nodes included, under the 40 ps LO edge; ``drv_pa`` is signed off in ``rflib`` with a stress row over every device pair, and the operating point's peak bound is taken on the worst pair of the whole deck.
     - ``drv_pa_vpeak`` in ``signoff/rflib.toml`` at every corner; ``study/driver_stress.tcl`` with its attempts and the hand value of the crest; ``tclsh study/operating_point.tcl recheck``, the chosen point over the codes near the nominal one at three corners with the ten worst pairs at ``ff_cold``.
     - met for the driver with the force held low, and for the study: ``drv_pa_vpeak`` reads 1.212, 1.148 and 1.278 V at ``tt``, ``ss_hot`` and ``ff_cold`` on the mended driver (force PMOS next to ``n1``, ``signoff sim signoff/rflib.toml drv_pa``, 2026-12-23), and 1.278 V in the amplifier. With the force asserted while the LO runs the driver fails: its force PMOS exceeds 1.3 V from ``mid`` to ``n1`` at ``ff_cold`` (doc/design.rst, Amplifier's driver). The crest's hand value is 77.1 mV against 63.0 mV measured on the old driver (ratio 0.82, bound 0.67 to 1.5). With the bound on the worst pair of the deck the retune's pick moves from code 18 to code 14: 8.293 dBm at ``tt``, worst pair 1.2997 V at ``ff_cold`` (cascode drain to bulk, then the bank's unit capacitors at 1.2983 V), ``tclsh study/operating_point.tcl recheck``, 2026-12-23. The cost is the duty cycle: +1.28 % at ``tt`` in the amplifier and a sigma of 0.38 % on the lumped bench, so ``drv_pa_duty`` is listed, and no attempt of nine held the duty error within 1 % at every corner (doc/design.rst, Driver stress). ``stress`` on the amplifier's own netlist is not built (``valdrin:bench:stress``).
   * - R16
     - Every code lies below resonance and the bank moves the load voltage's phase by under 1 degree, so a ranking of codes by resonance puts first the codes that break the peak bound at ``ff_cold``.
     - serious
     - The retune bisects the 32 codes on the ``ff_cold`` transient for the lowest-capacitance code whose worst device pair meets its bound, and ends with a figure when none does.
     - The retune's tests on stand-in figures: a bound crossed between two codes in either order, no code meeting it, a garbled run.
     - open: the retune is not built (``valdrin:script:retune``). The recheck of the operating point already takes its bound on the worst pair of the deck and runs the codes beyond its own when its pick lies at their end.
   * - R17
     - With bit 1 cut the output moves under 0.12 dB, inside ``retune_shift``; with bit 4 cut no code meets the peak bound, so a retune that stops on an error is a crash, and a differential bank-step row sees ``Cu/2`` at every code.
     - serious
     - The patch cuts bit 4, a second entry holds the macro's bank steps single-ended by its own AC bench to 0.5 LSB, and the ``retune_shift`` entry stays listed if it is not caught.
     - Both entries in ``signoff/cmcd_pa.toml`` with the layout; the clean macro passes the bank-step row.
     - open: the amplifier's layout, the retune and the fault are not built (``valdrin:fault:bank_bit_open``).
   * - R18
     - One extracted transient of the chosen point takes 4.6 to 5.8 CPU-minutes, and the plan's count left out ``duty``, ``pdown`` and the modes sequence; on two cores the specification's 60 minutes allow about 110 CPU-minutes for all of CI.
     - serious
     - The amplifier's sign-off gets 80 CPU-minutes with its faults and one transient 1.5; the bank's ground is drawn for a light extraction, runs start settled, ``modes`` runs by group of events, KLU with a looser ``reltol``.
     - Each bench's cost on the extracted netlist in ``doc/design.rst``, the count kept against the budget, and ``.ci/run`` timed pinned to two cores.
     - open: the amplifier's benches are not built. With the stress monitor's saves, one 20-period run of the chosen point with ``bank_pa`` extracted took 389 to 481 CPU-seconds (``study/operating_point_recheck.txt``).
   * - R19
     - A transceiver keeps its LO running while the amplifier is down; two toggling femtofarads in the LO-presence detector draw more than the 5 uA row, which the plan measured with the LO static.
     - serious
     - ``pd`` gates the LO-presence detector and every LO input stage that could toggle; ``pdown`` runs with the LO static at both levels and running.
     - ``pdown`` prints the largest of the three as ``idd_ua``.
     - open: ``pdown`` and the sequencer are not built (``valdrin:bench:pdown``, ``valdrin:cell:sequencer``).
   * - R20
     - The sizing quoted a loaded Q from ``RL / (w0 (Lt || 2 Lc))`` and the budget from ``RL / (w0 (Lt || Lc))``, and the widths were compared at unequal detuning.
     - moderate
     - One definition, ``RL / (w0 (Lt || Lc))``; 420 and 700 um run again by the operating point's method beside 560 um.
     - The table of the three widths at equal tuning in ``doc/design.rst``; ``tclsh study/operating_point.tcl widths``; the loaded Q's hand values in ``tests/operating_point.test`` (1.276 for 14 nH beside 8 nH, 1.618 for 10.5 nH beside 6.5 nH, and 0.870 by the old form).
     - met. The manual, this table's R10 row, the sizing table's head and the study scripts' comments use ``RL / (w0 (Lt || Lc))``: the sizing's tank is 1.28 and the chosen point 1.618, and the HD3 argument is restated on 1.28 (a square current through that tank gives -22.3 dBc by hand against -21.2 dBc measured at ``tt``). 420, 560 and 700 um were run at the crossing of their own peak bound on the stacks' worst pair at ``ff_cold``, with ideal added capacitance and schematic drivers, at the three corners (``tclsh study/operating_point.tcl widths``, 2026-12-23, 72.7 CPU-minutes). By the sizing's rule 420 um wins, 32.4 % PAE at ``tt`` against 27.4 % at 560 um, with 0.21 dB of output margin against 0.47 dB. The width stays at 560 um because the output margin that extraction, the real driver and the code step cost at 560 um (0.175 dB) would leave 420 um about 0.04 dB (doc/design.rst, Widths at equal tuning). The switch gate's own pairs, which the sizing's drivers set at 1.29 to 1.30 V at ``ff_cold``, are left out of the crossing and printed.
   * - R21
     - 110 of the 182 fC of the drain-charge hand value scale with the midpoint voltage measured in the same run, so a cascode gate wrongly at ``vdd`` keeps the ratio inside its bounds.
     - moderate
     - The midpoint is taken from the bias less the cascode's threshold with body effect, independently of the run.
     - A deck with the cascode gate at ``vdd`` fails the ratio: ``tests/drain_charge.test`` with ``tests/faults/drain_charge_gate_vdd.patch``.
     - met. The midpoint comes from a DC run of the slice's cascode alone on the kit's model at the designed bias (0.5975 V at ``tt``, within 5 mV of the run's at every corner), not from a threshold, which the run passes by about 70 mV. With overlaps at the model's overlap voltage and the kit's inversion charge for the channel, the hand value is 166.6 fC against 167.1 fC, a ratio of 1.003 (``tclsh study/drain_charge.tcl``, 2026-12-23). The bounds are now 0.95 to 1.05 on the ratio and 0.05 V on the midpoint, chosen after the clean run was seen. The copy with the cascode gate at ``vdd`` reads 1.172 and 0.161 V and fails both.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 30 20

   * - No.
     - Case
     - Held for the plan
     - Rule now in the plan of the part
     - Status
   * - S1
     - A short ``pd`` pulse, or a slice code that decodes briefly as zero, forces both switches on while the cascodes stay on, so the chokes charge toward 36 mA and the first switch to open after release sends its drain above 1.3 V. ``modes`` waits for the filters and would not see it.
     - yes: ``study/pd_pulse.sp`` (lumped stacks, ideal drive, ``ff_cold``) gave drain peaks of 2.75 to 3.18 V after a 2 ns pulse, over eight LO phases, with 43 mA in the chokes at the release (``study/pd_pulse.rst``)
     - The driver holds the force until every cascode gate is below threshold, whatever ``pd`` does meanwhile. ``modes`` adds a 2 ns ``pd`` pulse and a brief zero-slice code at ``ff_cold``.
     - not built: ``valdrin:cell:driver:force_hold``, ``valdrin:bench:modes:short_pulses``.
   * - S2
     - In power-down both chains are forced high, so the phase-holding latch drives against them and draws static current far above the 5 uA row. The same happens with ``pd`` low and no slice enabled, which no row measured.
     - yes: ``study/latch_force.sp`` (tt, 27 C) drew 2968 uA with both latch nodes forced high (``study/pd_pulse.rst``)
     - ``cross_pair`` gets a disable input that opens both of its supply paths, asserted before the chains are forced. ``pdown`` also measures the current with ``pd`` low and no slice enabled.
     - the disable is built: ``latch_ref`` with ``disable`` asserted and both nodes held at ``vdd`` draws 0.0012, 0.00006 and 0.0079 uA at ``tt``, ``ss_hot`` and ``ff_cold`` at 27 C after RC extraction, against its share of 0.25 uA of the power-down budget (row ``latch_disabled``, ``signoff run signoff/rflib.toml``, 2026-12-22). ``pdown`` with no slice enabled is not built (``valdrin:bench:pdown:zero_slices``), and the order of ``disable`` against the force belongs to the sequencer (``valdrin:cell:sequencer``).
   * - S3
     - Taking the worse branch in each Monte Carlo sample breaks the mean plus or minus three sigma statistic. With equal and opposite branch errors of 0.72 % sigma the true spread is 2.16 %, but magnitudes give 0.57 % plus three times 0.43 %, that is 1.88 %, and pass. Keeping the sign of the worse branch makes a good design with branches at plus and minus 0.9 % read 2.7 %.
     - yes, by the arithmetic in the case, which was repeated here
     - ``duty`` prints the signed error of one fixed branch in every sample as the row's figure and the other branch as a second figure, which a row of the project's own configuration holds to the same limits.
     - not built: ``valdrin:bench:duty:per_branch``.
