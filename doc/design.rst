Valdrin design manual
=====================

Valdrin is a library of RF layout primitives for IHP SG13G2, written as Magic Tcl generators, and ``cmcd_pa``, a 2.45 GHz current-mode class-D power amplifier built only from those primitives. Each primitive has a generator in ``lib/``, a parameter file for each built cell in ``cells/`` and a hand-written netlist in ``spice/``. The configuration ``signoff/rflib.toml`` signs off one reference instance of each primitive, and ``signoff/cmcd_pa.toml`` signs off the amplifier.

Cells are built with ``tclsh lib/build.tcl cells/NAME.tcl build/layout``. The driver reads the parameter file, checks every parameter in plain Tcl before Magic starts, draws the cell in Magic and moves ``NAME.mag`` and ``NAME.gds`` into the output folder only once both are written. A refused or failed build leaves nothing behind.

Switch array
------------

``lib/switch_array.tcl`` draws a multi-finger ``sg13_lv_nmos`` switch in one or more rows. Each row is one diffusion strip with its fingers side by side and ``dummies`` dummy fingers at each end. The first active diffusion column is a source, and the columns alternate from there. A dummy has its gate on the bulk and both of its diffusions on the net of the neighbouring end column, which is ``s``, or ``d`` at the right end when the finger count is odd.

Every diffusion column carries a full-length contact strip, a Metal1 strip and a full-length Via1 strip under a Metal2 strap. Source straps run toward the tap side of the row into the source bus, and drain straps run across the gate bar into the drain bus on the far side. Both buses are Metal2 and Metal3 joined by a dense Via2 array, ``bus`` wide, so no via level other than Via1 lies in the path of a single finger. The gate is a poly bar along the active fingers, contacted over its length and taken out on Metal1 to a Metal2 gate spine at the left. The substrate tap row runs under the source bus and ends in a Metal1 bulk spine at the right, and each dummy gate is tied to the tap next to it.

Odd rows are mirrored, so that two rows share a drain bus and the next pair shares a tap and source bus. Where there is more than one row, a Metal4 comb of alternating source and drain fingers joins the buses of each net. The pins are ``d`` and ``s`` on Metal3 at the middle of the first bus of their net, ``g`` on the gate spine and ``b`` on the bulk spine.

.. list-table:: Parameters of ``switch_array``
   :header-rows: 1

   * - Parameter
     - Default
     - Range
     - Meaning
   * - ``kit``
     - ``ihp-sg13g2``
     - installed kits that the library supports
     - process kit under ``$PDK_ROOT``
   * - ``device``
     - ``sg13_lv_nmos``
     - ``sg13_lv_nmos``
     - transistor of every finger
   * - ``w``
     - 2.0
     - 0.8 um and up, on the 5 nm grid, the finger's far end within 20 um of its tap (LU.b)
     - width of one finger
   * - ``l``
     - 0.13
     - the kit's minimum (0.13 um) and up, on the 5 nm grid
     - gate length
   * - ``fingers``
     - 16
     - integer, 1 and up
     - active fingers in each row
   * - ``rows``
     - 1
     - integer, 1 and up
     - rows of fingers
   * - ``dummies``
     - 1
     - integer, 0 and up
     - dummy fingers at each end of each row
   * - ``bus``
     - 2.0
     - 1.0 to 30 um, on the 5 nm grid
     - width of the source and drain buses

The kit's minimum width and length are read from the kit's own Magic device defaults. A finger narrower than 0.8 um has too little room for its contact and via strips to be worth strapping, and is refused. Buses wider than 30 um would need slots (Slt.c).

Reference instance
~~~~~~~~~~~~~~~~~~

The reference instance ``sw_ref`` (``cells/sw_ref.tcl``) is one row of 48 fingers of 2.0 um by 0.13 um with one dummy at each end and 4 um buses, 96 um of active gate and 100 um with the dummies. That is near one of the seven slices of a 600 to 750 um switch. Its figure ``switch.ron_ohm_mm`` is the on-resistance with the gate at the corner's ``vdd`` and 50 mV from drain to source, times the total gate width with the dummies counted (0.100 mm). The bench ``bench/switch.sp`` also prints ``stack_ron_ohm_mm``, the resistance of two instances in series with both gates at ``vdd``, counted against the width of one. That is the switch and cascode stack of the amplifier, printed for the power budget.

.. list-table:: ``sw_ref`` after RC extraction (run ``signoff run signoff/rflib.toml`` of 2026-12-21)
   :header-rows: 1

   * - Corner
     - ``ron_ohm_mm``
     - ``stack_ron_ohm_mm``
     - Limit of ``switch_ron``
   * - ``tt``
     - 0.774
     - 1.541
     - at most 1.0
   * - ``ss_hot``
     - 0.980
     - 1.947
     - at most 1.0
   * - ``ff_cold``
     - 0.653
     - 1.302
     - at most 1.0

The stacked figure is 1.986 to 1.995 times the single one, as two nearly equal resistances in series should give. The area of ``sw_ref`` is 284 um2.

The row is tight at ``ss_hot``. On the schematic netlist the same bench gives 0.926 ohm mm there, so the wiring costs about 6 %, on top of the 4 % of width that the two dummies add to the 96 um of active gate. In the kit's extraction a diffusion contact is 17 ohm and a via 9 ohm. With 150 contacts on each side the contacts alone add about 0.23 ohm to about 9.8 ohm, which is why every column is strapped over its whole length and the Via2 level is kept out of the finger path. The layouts tried on the way, each measured with ``signoff sim signoff/rflib.toml switch --corner ss_hot``, were:

.. list-table:: Layouts of the reference switch at ``ss_hot``
   :header-rows: 1

   * - Layout
     - ``ron_ohm_mm``
   * - two rows of 32 fingers of 1.5 um, Metal2 stripes over half of each finger, Metal3 comb
     - 1.113
   * - one row of 48 fingers of 2.0 um, full-length straps, 2 um buses
     - 0.992
   * - as above, 3 um buses
     - 0.984
   * - as above, 4 um buses (``sw_ref``)
     - 0.980
   * - as above, 6 um buses
     - 0.976

The buses' lateral resistance falls off quickly past 4 um, and the rest is contacts, Via1 and the dummies, so 4 um was kept.

Tests of the generator
~~~~~~~~~~~~~~~~~~~~~~

``tests/switch_array.test`` builds ``sw_ref`` and three test cells from ``tests/cases/`` (``sw_small``: 0.8 um fingers at the minimum width, 1 um buses, an odd finger count, three rows and two dummies; ``sw_single``: one finger in two rows without dummies; ``sw_wide``: 17.93 um fingers, just inside the latch-up reach). Each is read back through Magic's extraction, and the number of gates on ``g``, their summed width, each gate's ``w`` and ``l``, and the dummies' connections must equal the parameters. Magic's own DRC must find nothing. The KLayout deck of ``signoff`` was also run once on the three test cells and found nothing. Each limit of the parameter check has a case just past it, and a missing file, a garbled line, a repeated key, an unknown key, an unknown generator and the kit name ``nokit`` are refused with a message and leave no file behind.

Test runner
-----------

``make test`` runs ``tests/all.tcl``, which runs every ``tests/*.test`` suite in its own ``tclsh`` and ends with the line ``N passed, N failed``. A test named in ``tests/misses`` with its reason is a listed miss: it is printed and not counted as a failure. A listed miss that passes, a suite that ends without its summary, a skipped test and a missing ``misses`` file each count as a failure. ``tests/runner.test`` runs the runner on the small folders under ``tests/cases/`` that hold each of these situations.

Parts not built yet
-------------------

The parts below are planned in the architecture and listed in ``signoff/pending``. The second review of the plan added the following rules to them. The first two were confirmed on lumped models by ``study/pd_pulse.sp`` and ``study/latch_force.sp`` (``study/pd_pulse.rst``). A 2 ns ``pd`` pulse at ``ff_cold`` sent the drains to 2.75 to 3.18 V. With the force held until the cascode gates were below 0.3 V, the drains stayed within 8 mV of the steady state of that unsized point. The latch forced high on both sides drew 2968 uA.

Driver
   The force that takes both switch gates high on ``pd`` or on a zero slice count is held, once started, until every cascode gate is below threshold, whatever ``pd`` or the slice count does meanwhile. Only then may the switch gates follow the LO again. A short ``pd`` pulse or a slice code that decodes briefly as zero must never release the switches while the cascodes still conduct.

Cross-coupled pair
   The phase-holding latch has a disable input that opens both of its supply paths. It is driven from the same force signal and is active before the chains are forced, so that the latch never drives against two forced chains.

Benches
   ``modes`` adds a 2 ns ``pd`` pulse and a brief zero-slice code at ``ff_cold`` to its sequence. ``pdown`` also measures the supply current with ``pd`` low and no slice enabled. ``duty`` prints the signed duty-cycle error of one fixed branch in every sample as ``duty_err_pct``, and the other branch's signed error as a second figure, which a row of ``signoff/cmcd_pa.toml`` holds to the same limits. The worse of the two branches is never taken, because it breaks the three-sigma statistic in both directions.

Run times
---------

Times are CPU time (user and system, child processes included) of one run on the 8-core machine, from a clean ``build/``, on 2026-12-21. The study decks are not part of CI. ``study/pd_pulse.sp`` takes 0.7 CPU-minutes in one thread.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU-minutes
     - Wall time
   * - ``make``
     - 0.08
     - 4 s
   * - ``make test``
     - 0.10
     - 6 s
   * - ``signoff run signoff/rflib.toml``
     - 0.55
     - 14 s
   * - ``signoff run signoff/cmcd_pa.toml``
     - 0.03
     - 1 s
   * - ``.ci/run`` on a clean clone
     - 0.70
     - 24 s
   * - ``.ci/run`` on a clean clone, pinned to two cores with ``taskset -c 0,1``
     - 0.62
     - 27 s
