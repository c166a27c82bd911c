Valdrin design manual
=====================

Valdrin is a library of RF layout primitives for IHP SG13G2, written as Magic Tcl generators, and ``cmcd_pa``, a 2.45 GHz current-mode class-D power amplifier built only from those primitives. Each primitive has a generator in ``lib/``, a parameter file for each built cell in ``cells/`` and a hand-written netlist in ``spice/``. The configuration ``signoff/rflib.toml`` signs off one reference instance of each primitive, and ``signoff/cmcd_pa.toml`` signs off the amplifier.

Cells are built with ``tclsh lib/build.tcl cells/NAME.tcl build/layout``. The build script reads the parameter file, checks every parameter in plain Tcl before Magic starts, draws the cell in Magic and moves ``NAME.mag`` and ``NAME.gds`` into the output folder only once both are written. A refused or failed build leaves nothing behind.

Switch array
------------

``lib/switch_array.tcl`` draws a multi-finger ``sg13_lv_nmos`` or ``sg13_lv_pmos`` switch in one or more rows. Each row is one diffusion strip with its fingers side by side and ``dummies`` dummy fingers at each end. The first active diffusion column is a source, and the columns alternate from there. A dummy has its gate on the bulk and both of its diffusions on the net of the neighbouring end column, which is ``s``, or ``d`` at the right end when the finger count is odd.

Every diffusion column carries a full-length contact strip, a Metal1 strip and a full-length Via1 strip under a Metal2 strap. Source straps run toward the tap side of the row into the source bus, and drain straps run across the gate bar into the drain bus on the far side. Both buses are Metal2 and Metal3 joined by a dense Via2 array, ``bus`` wide, so no via level other than Via1 lies in the path of a single finger. The gate is a poly bar along the active fingers, contacted over its length and taken out on Metal1 to a Metal2 gate spine at the left. The substrate tap row runs under the source bus and ends in a Metal1 bulk spine at the right, and each dummy gate is tied to the tap next to it.

A ``sg13_lv_pmos`` array is drawn the same way in p diffusion, with n-tap rows and an n-well 0.31 um beyond its diffusion and taps (or the ring's own well with ``taps ring``), and its bulk pin is a power pin. The driver draws its finger rows with these procedures. ``valdrin::switch_array_paint`` paints an array in a frame that the caller may move and mirror (``valdrin::in_frame``) and returns where its buses, taps, gate bars, spines and outline lie, and ``valdrin::measure`` runs it without painting to size a layout before drawing it.

Odd rows are mirrored, so that two rows share a drain bus and the next pair shares a tap and source bus. Where there is more than one row, a Metal4 comb of alternating source and drain fingers joins the buses of each net. The pins are ``d`` and ``s`` on Metal3 on the first bus of their net, ``g`` on the gate spine and ``b`` on the bulk spine. A bus pin sits at the middle of its bus in a single row. Where a Metal4 comb joins the buses, it sits under the first comb finger of the other net, because Magic trims a Metal3 label to the part of it that is not under Via3, which left the earlier pins of multi-row arrays 5 nm tall.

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
     - ``sg13_lv_nmos`` or ``sg13_lv_pmos``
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
   * - ``taps``
     - ``rows``
     - ``rows`` or ``ring``
     - tap rows with a bulk spine, or a guard ring in place of the outer tap rows
   * - ``ring_width``
     - 0.3
     - as ``width`` of ``guard_ring``
     - width of the ring where ``taps`` is ``ring``
   * - ``ring_pitch``
     - 0.34
     - as ``pitch`` of ``guard_ring``
     - contact pitch along the ring where ``taps`` is ``ring``
   * - ``cascode``
     - 0
     - 0 or 1; 1 with ``sg13_lv_nmos`` only, and ``bus`` at least 1.1 um
     - each finger a switch and a cascode in series (Stacked switch and cascode)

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

``tests/switch_array.test`` builds ``sw_ref`` and four test cells from ``tests/cases/`` (``sw_small``: 0.8 um fingers at the minimum width, 1 um buses, an odd finger count, three rows and two dummies; ``sw_single``: one finger in two rows without dummies; ``sw_wide``: 17.93 um fingers, just inside the latch-up reach; ``sw_pmos``: a ``sg13_lv_pmos`` array of two rows of six fingers with one dummy at each end). Each is read back through Magic's extraction, and the number of gates on ``g``, their summed width, each gate's ``w`` and ``l``, and the dummies' connections must equal the parameters. Magic's own DRC must find nothing. The KLayout deck of ``signoff`` was also run once on the three test cells and found nothing. Each limit of the parameter check has a case just past it, and a missing file, a garbled line, a repeated key, an unknown key, an unknown generator and the kit name ``nokit`` are refused with a message and leave no file behind.

Stacked switch and cascode
~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``cascode`` 1 every finger is a switch and a cascode in series. The columns of a row run ``s m d m s`` and so on: the switch's gate lies between a source column and a midpoint column, and the cascode's gate between a midpoint column and a drain column, so each switch shares its midpoint diffusion with one cascode. ``fingers`` counts the switches, and the row holds as many cascodes. An even count ends on a source column, an odd count on a drain column, and the dummies take the net of the end column as in the plain array.

The switch's gates run to a second gate bar on the tap side, between the tap row and the diffusion, and the cascode's gates to the bar on the far side, each gate ending 0.18 um short of the other bar. The diffusion moves away from the tap to make room (1.5 um at the least), and the far bar moves 0.18 um further out, so two mirrored rows need a drain bus of at least 1.1 um. Each bar is taken out on Metal1 to its own Metal2 spine at the left, ``g`` next to the array and ``gc`` 0.4 um further out. Every midpoint column is strapped on Metal2 over the diffusion only, and a 0.5 um Metal3 strap across the middle of the row joins them through Via2. Source and drain columns reach their buses as in the plain array, under that strap. With more than one row the Metal4 comb runs source, drain and midpoint fingers in turn, and each midpoint finger lands on the rows' straps. The ports are ``d g gc m s b`` in that order, the order of the cell's netlist. ``m`` is a port because the midpoints of the seven slices of a branch are strapped together in the amplifier (review R13). A stack is drawn in ``sg13_lv_nmos`` only. Rings, rows and dummies work as in the plain array, and the plain array's layouts are unchanged: every cell and test cell was built before and after the change, and their ``.mag`` files are identical but for the time stamp.

``valdrin::switch_array_bar`` draws one gate bar with its contacts and its Metal1 run to a spine, and ``valdrin::switch_array_spine`` one spine over the bars that it joins. The paint procedure returns the cascode bars, the ``gc`` spine and the midpoint straps in its geometry beside what it returned before.

Finger width
~~~~~~~~~~~~

The finger width is both an electrical and a simulation-cost parameter, because extraction keeps every finger as its own transistor. ``study/finger_width.tcl`` builds five stacks of about 100 um a device (``study/finger_width/stack_w*.tcl``), with fingers of 2, 4, 6, 8 and 10 um, one row and one dummy at each end. The finger counts are even, so that both dummies sit on the source, and the 4, 6 and 8 um stacks are 96 um a device. The script runs the configuration ``study/finger_width.toml``, which holds only these candidates, with ``signoff sim`` on the RC-extracted and on the schematic netlists, and writes ``study/finger_width.txt``. The bench ``study/finger_width_dc.sp`` measures on-resistance and the capacitances as the ``stack`` bench does, with the off drain's cascode gate at the same 1.0 V bias, and the gate's impedance. ``study/finger_width_tran.sp`` is a 16-period transient from a DC start of seven stacks a branch, two branches, with ideal 40 ps gate drive, the cascode gates at 1.0 V, 8 nH chokes, a 10 nH tank inductor (``bench/inductors.lib``, Q 10), 0.186 pF between the drains and a 100 ohm load, measured over periods 8 to 16. Its CPU time is ngspice's own user time of the transient. The study runs the candidates' transients one at a time, because CPU time on this machine grows with the load. During the run of the table below, three other single-threaded simulations shared the eight-core machine.

.. list-table:: Candidates after RC extraction at ``tt``, ``ron`` also at ``ss_hot`` (``tclsh study/finger_width.tcl``, 2026-12-22)
   :header-rows: 1

   * - Finger
     - Device
     - Transistors a slice
     - ``ron`` (ohm mm)
     - ``ron`` at ``ss_hot``
     - Drain (fF/um)
     - Output (dBm)
     - Drain efficiency (%)
     - CPU of the transient (s)
   * - 2 um x 50
     - 100 um
     - 102
     - 1.431
     - 1.820
     - 1.121
     - 8.35
     - 46.6
     - 277.0
   * - 4 um x 24
     - 96 um
     - 50
     - 1.376
     - 1.735
     - 1.033
     - 8.47
     - 48.4
     - 99.1
   * - 6 um x 16
     - 96 um
     - 34
     - 1.360
     - 1.704
     - 1.010
     - 8.51
     - 48.5
     - 60.5
   * - 8 um x 12
     - 96 um
     - 26
     - 1.363
     - 1.699
     - 1.005
     - 8.52
     - 48.5
     - 46.7
   * - 10 um x 10
     - 100 um
     - 22
     - 1.380
     - 1.708
     - 1.006
     - 8.51
     - 47.6
     - 35.9

The transistors a slice count the extracted netlist's instances: two a finger pair, and the dummies. The cost of the transient follows them: 2 um fingers take 277 CPU-seconds for the stacks alone, more than the 3 CPU-minutes that the budget allows a whole ``tran`` run on the extracted amplifier (architecture, Budgets), and 10 um fingers take 36. On-resistance falls by 5 to 6 % from 2 um to 6 um, as the share of contacts and end effects falls, and is flat within 1.5 % from 6 to 10 um. With the cascode gate at its bias the drain capacitance a micrometre is within 0.5 % from 6 um up, 3 % higher at 4 um and 11 % higher at 2 um, where the extracted wiring of 50 fingers adds most. The transient's output and efficiency are taken with one fixed tank for every candidate, so the 100 um candidates see 4 % more drain capacitance than the 96 um ones and are tuned further off. Between the two 100 um candidates, 10 um fingers are 1.1 points more efficient than 2 um fingers.

The gate of a finger is contacted at one end, so its poly has a distributed resistance of ``Rsheet W / (3 L)``. With the kit's silicided poly sheet of 7.0 ohm (``rsh_rsil`` in the kit's ``cornerRES.lib``, 7.98 ohm at ``ss_hot``), that is 180 ohm for a 10 um finger at ``tt``, against a reactance of 4.2 kohm for its 15.5 fF of extracted gate capacitance at 2.45 GHz, a ratio of 4.3 %. A ladder of ten segments of the kit's device joined by the same poly resistance, simulated at 2.45 GHz, gives 180.4 ohm and 4.1 % (``study/finger_width.txt``). For every candidate the two resistances agree within 0.5 %. The simulated reactance, of one whole finger of the kit's model, is 5 to 16 % above the hand value from the extracted gate capacitance. The finger's time constant is 2.8 ps, against the 40 ps edges of the drive. The kit's Magic extraction gives poly no sheet resistance, so the extracted netlists leave this resistance out. At 10 um the edge it adds is about 7 % of the drive's edge, and the energy of each gate edge is ``C V^2 / 2`` whatever share of it the poly takes.

Fingers of 10 um were chosen. They cost the fewest transistors and the least CPU time, eight times less than 2 um fingers, their on-resistance is within 1.5 % of the best candidate's at both corners, and their poly adds a time constant of 2.8 ps. Ten of them make exactly the 100 um of one slice of a 700 um device. The amplifier's stacks are therefore 10 fingers of 10 um a slice, as ``stack_ref``.

The extracted stacks carry one lumped resistor of about 11 ohm on each gate and no poly, so ``study/gate_poly.tcl`` runs the amplifier's point once with the poly put back. The switch sizing had not chosen a point then (it has since chosen 560 um, Switch sizing), so the point is 700 um a device: seven extracted ``stack_ref`` a branch with their midpoints strapped, one extracted ``drv_ref`` a branch driven by ideal LO phases with 40 ps edges, the cascode gates at 1.0 V, 8 nH chokes, a 14 nH tank inductor, 0.065 pF added between the drains and the 100 ohm load, with the corner's ``vpa`` (``study/gate_poly_tran.sp`` in the configuration ``study/gate_poly.toml``, measured over periods 12 to 20 of a transient from a DC start). The script takes the netlist that ``signoff extract`` writes and puts a resistor of ``rsh_rsil W / (3 L)``, with the temperature terms of the kit's ``rsil`` model, in front of the gate of every switch and cascode finger. It then runs both netlists at the three corners with ``signoff sim`` and writes ``study/gate_poly.txt``. The ten switch fingers of a slice have 17.95 ohm of poly in parallel at ``tt``, the hand figure. In an AC run of one slice the poly adds 16.31 ohm to the real part of the switch gate's impedance at 2.45 GHz. The hand value is the poly times the square of the fingers' share of the gate capacitance, because 7.2 fF of the gate's 154.6 fF is wiring that the poly does not feed, and it gives 16.31 ohm.

.. list-table:: The amplifier at 700 um with ``drv_ref``, extracted, without and with the gate poly (``tclsh study/gate_poly.tcl``, 2026-12-22)
   :header-rows: 1

   * - Corner
     - Poly
     - Output (dBm)
     - Drain efficiency (%)
     - Driver supply (mW)
     - PAE (%)
     - Drain peak (V)
   * - ``tt``
     - no
     - 8.384
     - 47.81
     - 17.65
     - 20.51
     - 1.167
   * - ``tt``
     - yes
     - 8.334
     - 47.18
     - 17.67
     - 20.23
     - 1.159
   * - ``ss_hot``
     - no
     - 7.421
     - 46.60
     - 14.49
     - 20.10
     - 1.037
   * - ``ss_hot``
     - yes
     - 7.360
     - 45.89
     - 14.46
     - 19.80
     - 1.029
   * - ``ff_cold``
     - no
     - 9.050
     - 49.32
     - 20.59
     - 20.73
     - 1.265
   * - ``ff_cold``
     - yes
     - 9.012
     - 48.80
     - 20.62
     - 20.51
     - 1.257

The poly costs 0.04 to 0.06 dB of output power, 0.5 to 0.7 points of drain efficiency and 0.2 to 0.3 points of PAE, and lowers the drain peak by 8 mV. The driver's supply power does not change, because the energy of a gate edge is ``C V^2 / 2`` whatever share the poly takes, and the switch gate's peak is unchanged. The largest moves, -0.71 points and -0.061 dB at ``ss_hot``, are inside 1 point and 0.1 dB, the bounds past which the finger width would be taken again with the poly or the poly carried into every amplifier bench. The finger width therefore stands, and the amplifier's benches run on the stacks as Magic extracts them. Their output power and efficiency read about 0.05 dB and 0.6 points high, which comes out of the window's allowance for extraction (architecture, Operating point and the stress window). Each 20-period transient of this point took 180 to 210 CPU-seconds with both extracted drivers in place, three at a time beside other runs, against the 3 CPU-minutes that the budget allows one 16-period ``tran`` run on the extracted amplifier (architecture, Budgets).

Reference stack
~~~~~~~~~~~~~~~

``stack_ref`` (``cells/stack_ref.tcl``) is one slice: 10 switch fingers and 10 cascode fingers of 10 um by 0.13 um, one row, one dummy at each end and 4 um buses, 100 um a device. The bench ``bench/stack.sp`` prints ``ron_ohm_mm``, the on-resistance from ``d`` to ``s`` with both gates at the corner's ``vdd`` and 50 mV across, times the active width of one device (0.100 mm, no dummies counted). It also prints ``c_mid_ff``, the capacitance of ``m`` at 2.45 GHz with both gates at ``vdd`` and every other terminal at AC ground, and ``c_drain_ff``, the capacitance of ``d`` with the switch off, the cascode gate at its bias and the drain at 0.6 V. The bias is the deck's parameter ``vcascode``, 1.0 V, the amplifier's cascode bias at ``tt`` (``vdd`` times 0.8333, Operating point). The figure is a small-signal one at the mean drain voltage, so it is not the tank budget's large-signal drain capacitance over the swing, which the operating-point study measures. A midpoint whose admittance is not mostly the channels' conductance prints no ``c_mid_ff``. The project row ``stack_ron`` holds ``ron_ohm_mm`` to 2.0 ohm mm, twice ``switch_ron``'s limit.

.. list-table:: ``stack_ref`` after RC extraction (``signoff run signoff/rflib.toml``, 2026-12-22)
   :header-rows: 1

   * - Corner
     - ``ron_ohm_mm``
     - ``c_mid_ff``
     - ``c_drain_ff``
     - Limit of ``stack_ron``
   * - ``tt``
     - 1.380
     - 130.4
     - 100.6
     - at most 2.0
   * - ``ss_hot``
     - 1.708
     - 144.0
     - 98.9
     - at most 2.0
   * - ``ff_cold``
     - 1.187
     - 121.1
     - 103.6
     - at most 2.0

``stack_ron`` is met at every corner, with 15 % to spare at ``ss_hot``. The area of ``stack_ref`` is 251 um2, less than that of ``sw_ref`` alone (284 um2). With its gate at 1.0 V the off cascode charges the midpoint to about a threshold below the gate and then barely conducts, so the drain sees little of the midpoint. At ``tt`` the off drain reads 101 fF with the gate at 1.0 V, 206 fF at 1.1 V and 263 fF at ``vdd`` (``signoff sim signoff/rflib.toml stack --corner tt --at vcascode=1.0,1.1,1.2``), so seven slices put about 0.70 pF on each drain at the mean drain voltage rather than 1.84 pF. The figure moves by under 5 % over the corners.

Against two ``sw_ref`` in series (``stack_ron_ohm_mm``, 1.541, 1.947 and 1.302 ohm mm), the stack is 10 % better at ``tt``, 12 % at ``ss_hot`` and 9 % at ``ff_cold``. Part of that is the finger width. At the same 2 um fingers, the study's ``stack_w2`` gives 1.431 ohm mm at ``tt`` and 1.820 at ``ss_hot`` for 100 um of active gate, while ``sw_ref``'s figure counts its two dummies in its 100 um. Counted over the same 96 um of active gate, ``sw_ref``'s stack is 1.479 and 1.869, so the shared diffusion alone is 3 % better at both corners. In two arrays in series the current leaves the first array through its drain contacts and enters the second through its source contacts, while the shared diffusion carries it from switch to cascode without a contact. The midpoint's contacts carry only what flows between slices.

``tests/stack.test`` refuses ``cascode`` 2 and ``yes``, a stack in ``sg13_lv_pmos``, a 1.095 um bus, a finger whose far end is 20.005 um from its tap and a garbled line, accepts the finger at exactly 20 um, and checks the column and gate order of both the plain array and the stack. It builds ``stack_ref``, a two-row stack with two dummies at each end (``tests/cases/stk_two_rows.tcl``) and a three-row stack of odd finger count with 1.1 um buses in its own ring (``tests/cases/stk_ring_three.tcl``). It reads each back through Magic's extraction: the ports must be ``d g gc m s b``, there must be ``fingers`` times ``rows`` switches from ``s`` to ``m`` on ``g`` and as many cascodes from ``m`` to ``d`` on ``gc``, the dummies with their gate on the bulk and nothing else, each finger of the drawn size, and ``m`` must join only switch and cascode fingers. Magic's DRC must find nothing, and the ringed stack must pass the ring check. The KLayout deck of ``signoff`` was also run once on the two test stacks and found nothing. ``tests/stack_bench.test`` runs the bench on a stand-in of gate-controlled conductances and fixed capacitors (``tests/cases/stack/``): 4 and 6 ohm in series read 1.000 ohm mm at a ``vdd`` of 1.2 V and 1.333 at 1.0 V, the midpoint reads its hand value of 115 fF and the off drain 190 fF, a copy of the bench with the bias at 0.3 V, below the stand-in's threshold, reads the 127.2 fF of the drain with the cascode open (a bench that held the off cascode's gate at ``vdd`` would read 190 fF there), a copy of the bench with either gate left low reads above 1e6 ohm mm, a midpoint that reaches nothing prints no ``c_mid_ff``, and a stand-in without a path from ``d`` to ``s`` prints no on-resistance.

Guard ring
----------

``lib/guard_ring.tcl`` draws a closed ring of substrate taps (p+ diffusion in the substrate) or well taps (n+ diffusion in an n-well) whose inner edge is a given box. The diffusion and a Metal1 band of the same outline run unbroken around the whole ring. Contacts of 0.16 um are placed in rows along each side at the given pitch, centred on the side, with 0.07 um of diffusion and Metal1 around them. The top and bottom sides run from corner to corner and carry the corner contacts, and the contacts of the left and right sides start 0.11 um past the inner corner, so that they stay 0.18 um clear of the corner contacts. A ring wide enough for more than one row gets rows across its width at a 0.34 um pitch, or 0.36 um past four rows (Cnt.b1). An n ring lies in one n-well that covers the box and the ring and extends 0.24 um beyond the ring's outer edge (NW.e), because the devices it ties down sit in the same well. As a cell of its own the ring has one pin, ``b``, on the Metal1 of its right side.

.. list-table:: Parameters of ``guard_ring``
   :header-rows: 1

   * - Parameter
     - Default
     - Range
     - Meaning
   * - ``kit``
     - ``ihp-sg13g2``
     - installed kits that the library supports
     - process kit under ``$PDK_ROOT``
   * - ``box``
     - ``0 0 4.0 4.0``
     - four numbers ``x1 y1 x2 y2`` in um, on the 5 nm grid, at least 0.5 um on a side
     - the enclosed box, which is the ring's inner edge
   * - ``tap``
     - ``p``
     - ``p`` or ``n``
     - substrate taps, or well taps in an n-well
   * - ``width``
     - 0.3
     - 0.3 to 5 um, on the 5 nm grid
     - width of the ring
   * - ``pitch``
     - 0.34
     - 0.34 to 11.865 um, on the 5 nm grid
     - contact pitch along the ring

The minimum width holds one contact with its enclosure, and the minimum pitch is the contact size plus its spacing. The contacts of a side are centred, so the end of a side can be left 0.07 um plus half of up to one pitch less 5 nm from its nearest contact, and past an 11.865 um pitch that is more than the 6 um that LU.d1 allows. A contact is drawn as its own 0.16 um square, because Magic cuts each square into exactly one contact at the position drawn, while a long contact strip would be cut at Magic's own 0.34 um pitch.

The other generators call ``valdrin::guard_ring_paint`` with the box in integer nanometres, and check their ring parameters with the same procedures as the ring's own cell. With ``taps ring`` the switch array replaces its outer tap rows and its bulk spine by a p ring. The ring's bottom side lies where the first row's tap was, its left inner edge 0.18 um left of the gate straps' Metal1 and its right inner edge where the bulk spine was. With an even row count the top side lies where the last row's tap was. With an odd row count it lies above the last drain bus, so that the bus adds no capacitance to the ring. The tap rows shared between row pairs run across the ring from side to side and join it, and each dummy gate is tied to the side or row next to it as before. The source and drain buses on Metal2 and Metal3 cross over the ring to their pins. The pin ``b`` is the Metal1 of the ring's right side.

Reference ring
~~~~~~~~~~~~~~

The reference instance ``ring_ref`` (``cells/ring_ref.tcl``, ``spice/ring_ref.spice``) is ``sw_ref`` with ``taps ring``: 48 fingers of 2.0 um by 0.13 um in one row, one dummy at each end, 4 um buses, inside a 0.3 um p ring with contacts at a 0.34 um pitch. It is the size of ``sw_ref`` rather than smaller, so that its figure compares one for one with the plain switch's. It is signed off in ``signoff/rflib.toml`` like ``sw_ref``. The bench ``bench/ring.sp`` measures the same on-resistance as ``bench/switch.sp`` on the extracted ringed cell, and the project's own row ``ring_ron`` holds it to the 1.0 ohm mm limit of ``switch_ron``, so that the ring is simulated at every corner.

.. list-table:: ``ring_ref`` after RC extraction (run ``signoff run signoff/rflib.toml`` of 2026-12-21)
   :header-rows: 1

   * - Corner
     - ``ron_ohm_mm``
     - Limit of ``ring_ron``
   * - ``tt``
     - 0.774
     - at most 1.0
   * - ``ss_hot``
     - 0.980
     - at most 1.0
   * - ``ff_cold``
     - 0.653
     - at most 1.0

The figures equal those of ``sw_ref`` to six digits. The ring changes only the bulk net, which carries no current in this bench, and the drain and source wiring of the two cells is the same. The ring costs area and bulk wiring. ``ring_ref`` is 297.09 um2 against 284.02 um2 for ``sw_ref``, with 53.15 fF of extracted wiring capacitance against 51.61 fF, from the same run.

Ring check
----------

``python3 lib/ring_check.py LAYOUT.gds ...`` reads each layout through KLayout's Python module and checks that every device group is enclosed by a closed ring of its own tap type. It is written for KLayout because Magic's Tcl interface has no Boolean operations on polygons and no notion of a hole, so finding whether tap diffusion closes around a group would need a flood fill over dumped tiles. KLayout's regions give the merged polygons with their holes directly.

The check flattens the top cell and works on the GDS layers of the kit. A p tap is Activ under pSD outside NWell, an n tap is Activ inside NWell without pSD, and a gate is GatPoly over Activ, n-channel outside NWell and p-channel inside it. A closed ring is a merged tap polygon with a hole. The layout passes only when all of the following hold:

* every closed ring encloses at least one gate,
* the Metal1 that lies on a closed ring's diffusion closes around the same gates,
* every closed ring holds at least one contact,
* every n-channel gate lies inside a closed p-tap ring, and every p-channel gate inside a closed n-tap ring,
* at least one ring is found.

A gap is located by closing the tap shapes (or a ring's Metal1) with half-widths from 3 nm, doubled up to 6.1 um. The first closing that makes a hole around a gate left outside every ring shows the gap as the area that it added next to that hole. One 5 nm grid step is closed by the first step. A gap too wide to close without filling the whole ring, such as a missing side, is reported only as a group that is not enclosed. Each finding is a line that names the ring by its tap type and its extent in the cell's own um, or the group by its extent and gate count, for example::

   build/layout/ring_ref.gds: FAIL p-tap ring has a diffusion gap at x 12.520 to 13.030, y 8.590 to 8.890 um

The last line for each layout is ``ring check PASS`` or ``ring check FAIL``. The exit status is 0 when every layout passes, 1 on a finding and 2 when a layout is missing or cannot be read as a single-top-cell layout. ``make rings`` runs the check on every cell whose parameter file names ``guard_ring`` or sets ``taps ring``, and ``make`` runs it, so CI does too.

Tests of the ring and its check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/ring_check.test`` draws its cases (``tests/cases/ring_check/``) in one Magic run, with the drawing procedures of ``tests/ring_draw.tcl``. A case is a ringed switch array of four fingers, cut with Magic's ``erase`` where a fault is wanted. Each expected location is the box that the case erased, in the cell's own um. The cases and what the check must print are:

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - ``ring_ref`` as built, and a small ringed array
     - pass, with the ring's extent and gate count
   * - a one-finger gap (0.51 um) in the top side
     - fail, the gap at x 1.000 to 1.510 um
   * - a gap of one 5 nm grid step
     - fail, the gap at x 1.000 to 1.005 um
   * - Metal1 cut over whole diffusion, and diffusion cut under whole Metal1
     - fail, a Metal1 gap or a diffusion gap at the cut
   * - the top side left out
     - fail, the group not enclosed
   * - no contact in the ring, and exactly one
     - fail, and pass
   * - a closed ring beside an array on its own tap rows
     - fail, the ring enclosing no device and the group not enclosed
   * - a ring around one of two arrays
     - fail on the other array
   * - two ringed arrays, the open one drawn first at the left, and drawn last at the right
     - fail on the open ring only, in both orders
   * - a p-channel device in an n ring, and in its well inside a p ring only
     - pass, and fail
   * - an array on tap rows alone, and a layout with neither taps nor gates
     - fail
   * - a missing file, a text file, a GDS cut in half, an empty file, no argument
     - exit status 2

The contact count that the check prints for ``ring_ref`` (210) is compared with the count worked out from the ring's extent and pitch, which the test writes out. ``tests/guard_ring.test`` refuses each parameter of ``guard_ring`` and the switch array's ring parameters just past its limit, and builds a p ring, an n ring, a ring at the lower limits and one at the upper limits. Each must be clean in Magic's DRC and extract as the one net ``b`` without devices. Its diffusion must be one polygon whose one hole is the box, of the given width on every side, with Metal1 closed over it, the n-well over the ring and the box for an n ring, the pin on the right side and no tap diffusion more than 6 um from a contact. The contact counts of the p and n rings (68 and 114) are compared with counts worked out from the drawing code, which the test writes out. Ringed switch arrays of one to four rows must read back with their gates and dummies, no other device, no diffusion outside the ring, one hole more for each pair of rows past the first, the ring width on every side, full-height bus pins, and a pass from the ring check.

The planted fault ``ring_gap`` (``tests/faults/ring_gap.patch``) makes the ring generator leave one finger pitch (0.51 um) of the top side out, with its contacts. It is a ``[[fault]]`` of ``signoff/rflib.toml`` that rebuilds the layouts with ``make layouts`` and runs ``make rings``, which must print ``diffusion gap``.

Driver
------

``lib/driver.tcl`` draws a chain of ``stages`` CMOS inverters, each ``taper`` times wider than the one before, that ends in an NMOS of ``fingers`` fingers of ``w``. Every PMOS is ``ratio`` times as wide as the NMOS of its stage. With ``force`` set to ``vdd`` or ``vss``, the first stage becomes a two-input gate whose second input, ``force``, holds ``out`` at that rail whatever ``in`` does. The first stage's node must then sit at the rail that the stage count asks, so the gate is a NOR (``force`` asserted high) where that node is low and a NAND (``force`` asserted low) where it is high. A one-stage driver with a force is a plain NAND or NOR, which the sequencer will use.

The NMOS width of stage k is ``w * fingers / taper^(stages - k)``, drawn as the nearest whole number of fingers of about ``w``, rounded to whole rows. Each finger is that width over the finger count, on the 5 nm grid, so a stage is as wide as the taper asks to within 2.5 nm per finger. A stage narrower than one 0.8 um finger is refused. The final stage has ``rows`` rows and an earlier stage as many as it has fingers, up to ``rows``, while a forcing gate is always one row. The gate's parallel pair has the stage's size. Each device of its series pair has ``series_in`` or ``series_force`` times the stage's fingers, because a series pair must be wider than one device to pull as hard, and because the two devices set the stage's two edges and the coupling into its node separately. ``force_position`` puts the force device of the series pair at the rail or next to the node.

.. list-table:: Parameters of ``driver``
   :header-rows: 1

   * - Parameter
     - Default
     - Range
     - Meaning
   * - ``kit``
     - ``ihp-sg13g2``
     - installed kits that the library supports
     - process kit under ``$PDK_ROOT``
   * - ``stages``
     - 4
     - integer, 1 to 8
     - inverting stages from ``in`` to ``out``
   * - ``taper``
     - 4.0
     - 1 to 10
     - width ratio of neighbouring stages
   * - ``w``
     - 2.0
     - on the 5 nm grid; every finger of the chain 0.8 um and up, every PMOS finger within 20 um of its tap
     - NMOS finger width of the final stage
   * - ``fingers``
     - 32
     - integer, 1 and up, a multiple of ``rows``
     - NMOS fingers of the final stage
   * - ``ratio``
     - 2.0
     - 0.5 to 5
     - PMOS width over NMOS width in every stage
   * - ``l``
     - 0.13
     - the kit's minimum (0.13 um) and up, on the 5 nm grid
     - gate length of every device
   * - ``rows``
     - 1
     - integer, 1 and up
     - rows of the final stage's arrays
   * - ``force``
     - ``none``
     - ``none``, ``vdd`` or ``vss``
     - the rail at which ``force`` holds ``out``
   * - ``force_position``
     - ``output``
     - ``rail`` or ``output``
     - where the force device sits in the series pair
   * - ``series_in``, ``series_force``
     - 2.0
     - 1 to 8
     - fingers of the series pair's ``in`` and ``force`` devices, over the stage's own
   * - ``bus``
     - 2.0
     - 1.0 to 30 um, on the 5 nm grid
     - source and drain bus width of every array
   * - ``ring_width``, ``ring_pitch``
     - 0.3, 0.34
     - as ``width`` and ``pitch`` of ``guard_ring``
     - the two guard rings

Every device group is an array of the switch array's procedures, on its own tap rows, with no dummies. The NMOS arrays stand in a row from left to right, one column for each gate net, with their taps at the bottom, and the PMOS arrays stand above them, mirrored, so that the drain buses of both face each other across the gap between the rows. A p guard ring surrounds the NMOS row and an n guard ring with one n-well surrounds the PMOS row. The bulk spine of every array runs on Metal1 to both sides of its ring. The source bus of each array on a rail is tied to its first tap row by a Metal1 tongue with Via1, because Via1 cannot sit on the tap's contacts, and the source buses of neighbouring arrays on the same rail are joined on Metal2 and Metal3. The gate spines of a column's two arrays are joined on Metal2 across the gap, and every drain bus runs right on Metal3 to the spine of the stage that it drives, with Via2 there. A forcing gate takes two columns, ``in`` and ``force``. Its parallel pair shares one drain bus, and the node ``mid`` of its series pair is a Metal3 strap over the force column's spine. With the force device at the rail, the ``in`` device's drain reaches the parallel pair through a Metal3 strap over the ``in`` spine. The last stage's drain buses end on a Metal3 output strap at the right.

The pins are ``in`` and ``force`` on their Metal2 spines, ``out`` on the output strap, and ``vss`` and ``vdd`` on the source bus of the last array on each rail, on Metal3. The inner nodes carry labels ``n1`` to ``n(stages-1)`` and ``mid``, as in the netlist, so that a bench can probe them.

Reference driver
~~~~~~~~~~~~~~~~

``drv_ref`` (``cells/drv_ref.tcl``, ``spice/drv_ref.spice``) is the switch-gate driver of one branch, with its force holding ``out`` at ``vdd``. It has two stages. The first is a NOR of ten fingers of 2.0 um per NMOS, with a 120 um force PMOS at ``vdd`` and an 80 um ``in`` PMOS at the node (``series_force`` 3, ``series_in`` 2). The second is an inverter of 160 um NMOS and 320 um PMOS in two rows (taper 8, ``ratio`` 2.0). Its area is 1521 um2.

``drv_pa`` (``cells/drv_pa.tcl``, ``spice/drv_pa.spice``) is the amplifier's own branch driver, a smaller two-stage chain of the same form, which the switch sizing chose for 560 um switches and the driver stress study mended (Amplifier's driver). It has a bench and rows of its own. The bench and the rows below are those of ``drv_ref``.

``bench/driver.sp`` drives ``in`` with a 2.45 GHz LO of 50 % duty and 40 ps linear edges and loads ``out`` with the gate of one 700 um ``sg13_lv_nmos`` of the kit's model (350 fingers in one instance, drain held at 0.45 V), which is the switch gates of a branch. The load is a model device that is in no layout, which ``signoff`` notes. The LO runs for six periods and stops low, ``force`` rises at 2.9 ns with a 40 ps edge, and the LO starts again at 3.3 ns under the force. The bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``duty_err_pct``
     - high time of ``out`` at ``vdd/2`` over two periods from 1.2 ns, less 50 %, in percent of the period
   * - ``rise_ps``, ``fall_ps``
     - 10 to 90 % edges of ``out``
   * - ``delay_ps``
     - rising LO edge to rising ``out``, both at ``vdd/2``
   * - ``power_mw``
     - power from ``vdd`` over the same two periods, the load's gate charge included
   * - ``force_delay_ps``
     - rising ``force`` to rising ``out`` with the LO stopped low
   * - ``forced_mv``
     - lowest ``out`` below ``vdd`` from 3.4 ns to 4.0 ns, with the force asserted and the LO running
   * - ``overshoot_mv``
     - greatest excursion beyond either rail of ``n1``, ``mid`` and ``out`` from 0.3 ns to the end, and zero if none leaves the rails

The locked row ``driver_duty`` judges ``duty_err_pct`` at mean plus and minus three sigma of 40 mismatch samples at ``tt``. The project's own rows hold ``overshoot_mv`` to 30 mV at every corner (review R2) and ``forced_mv`` to 20 mV. A switch gate 20 mV under ``vdd`` at ``ss_hot`` (1.14 V, with about 0.65 V of overdrive) has an on-resistance about 3 % above that of a fully driven gate, which the choke currents see while they decay through the forced switches.

Figures of ``signoff run signoff/rflib.toml`` on the RC-extracted ``drv_ref``, from ``.ci/run`` on a clean clone on 2026-12-22:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss_hot``
     - ``ff_cold``
   * - ``duty_err_pct``, nominal
     - 0.75
     - -0.30
     - -0.08
   * - ``duty_err_pct``, 40 samples
     - 0.72 mean, 0.219 sigma, 0.06 to 1.37 at three sigma
     -
     -
   * - ``rise_ps``, ``fall_ps``
     - 68, 59
     - 89, 77
     - 54, 46
   * - ``delay_ps``
     - 113
     - 141
     - 90
   * - ``power_mw``
     - 7.85
     - 6.39
     - 9.24
   * - ``force_delay_ps``
     - 129
     - 176
     - 99
   * - ``forced_mv``
     - 1.5
     - 1.9
     - 1.2
   * - ``overshoot_mv``
     - 58.6
     - 70.1
     - 44.9

``driver_duty`` and ``driver_forced`` are met. A forced output takes 99 to 176 ps to reach ``vdd/2``, which is less than half a period, so the force can serve the both-low guard of review R11 once the guard exists. The bench's 40 samples and three corners took 13.3 CPU-minutes under ``signoff sim signoff/rflib.toml driver`` (1 min 49 s on 8 cores, 2026-12-22), about 18 s for each 4 ns run on the extracted netlist in one thread, and about 10 CPU-minutes within the whole sign-off (Run times).

The sigma of the 40 samples is compared in ``tests/record/duty_spread.test`` with an estimate from the kit's mismatch parameters. Each device group of the schematic is moved in turn by one sigma of threshold (``delvto``), current factor (``factuo``) and length (``dl``, over the square root of the finger count, because the extracted netlist gives each finger its own draw), the bench is run at ``tt`` for each, and the duty errors add in quadrature. The estimate is 0.162 % against 0.219 % from the samples. The samples spread about 35 % more than the linear estimate, which leaves out the wiring and the interaction of the draws, and a set of samples without mismatch would show a sigma of zero and fail the test.

Overshoot
~~~~~~~~~

``driver_overshoot`` is not met and stays in ``signoff/pending``. The largest excursion of each node in the run above, in mV beyond the rail, and when it happened. The run's force edge comes with the LO stopped low, as ``bench/driver.sp`` makes it, and that is not the driver's worst case (below):

.. list-table::
   :header-rows: 1

   * - Node
     - ``tt``
     - ``ss_hot``
     - ``ff_cold``
   * - ``n1`` above ``vdd``
     - 24.6, force edge
     - 28.6, force edge
     - 29.6, LO running
   * - ``n1`` below ``vss``
     - 36.1, LO under force
     - 38.8, LO under force
     - 34.6, LO under force
   * - ``mid`` above ``vdd``
     - 58.6, force edge
     - 70.1, force edge
     - 44.9, force edge
   * - ``out`` above ``vdd``
     - 25.8, LO running
     - 21.0, LO running
     - 26.0, LO running
   * - ``out`` below ``vss``
     - 21.8, LO running
     - 22.2, LO running
     - 22.7, LO running

With the LO running and no force, every node stays within 30 mV of its rail. The rest comes from the force. Its 40 ps edge couples through the 120 um force PMOS into ``mid``, which with the LO low only the on-resistance of the ``in`` PMOS ties to the large capacitance of ``n1``. ``pd`` is asynchronous to the LO, so the force can also rise while the LO is high. The ``in`` PMOS is then off, nothing holds ``mid``, and the force edge lifts it much further above ``vdd`` than the table shows, so that ``drv_ref`` fails ``driver_overshoot`` by more than the listed figure, and at ``ff_cold`` its force PMOS holds more than the 1.3 V of the stress limit. Under the force the LO's edges couple through the ``in`` devices into ``n1``, which only the parallel force NMOS holds at ``vss``. Each node's excursion is the coupling capacitance times the edge rate times the resistance that holds the node, so the bump falls only with a slower edge, a smaller coupling device or a stiffer hold, and each of those moves the duty cycle or another node. The attempts so far:

1. Four stages, taper 4, 32 final fingers, the force device next to the node. In schematic sweeps of this and of geometric chains of 3 to 5 stages (tapers 3 to 6, 36 sizings), most overshot by 30 to 90 mV at ``ff_cold``, where the fast LO edge met a first stage of 1 to 2 um, and the few under 30 mV were 11 to 34 % off in duty cycle at ``ss_hot``. On the extracted layout at ``tt`` the overshoot was 165 mV, because with the force asserted ``mid`` floats whenever ``in`` is high and the LO lifts it. The 40 samples also spread with a sigma of 0.86 %, from the slow small first stage.
2. Two stages, taper 10, the force device at the rail, ``series_in`` 1.5, ``series_force`` 4, ``ratio`` 2.2, chosen from schematic sweeps of two-stage chains (about 400 corner runs over taper, final size, ratio and length, and about 500 over the force position and the series sizes). Extracted: 78, 93 and 60 mV at ``tt``, ``ss_hot`` and ``ff_cold``, with the duty's three-sigma bound at 2.46 %, so ``driver_duty`` failed too.
3. ``drv_ref`` as above, taper 8 and series 2 and 3, chosen from a further 270 corner runs for a duty error within 1 % at every corner: 58.6, 70.1 and 44.9 mV.

A parallel force NMOS two or three times wider holds ``n1`` better under the force (18 and 13 mV instead of 31 mV below ``vss`` at ``tt`` on the schematic) but drives ``out`` 36 to 55 mV below ``vss`` when the force arrives. Not tried yet: a small buffer inside the driver that gives the force PMOS a slow edge, and a force edge from the sequencer that the datasheet states. ``valdrin:cell:driver:force_hold``, the rule that the force holds until every cascode gate is below threshold, belongs to the sequencer and stays listed.

Tests of the driver
~~~~~~~~~~~~~~~~~~~

``tests/driver.test`` refuses each parameter of ``driver`` just past its limit, a stage narrower than one finger, a PMOS finger past the latch-up reach, a missing file, a garbled line, an unknown key and the kit ``nokit``. It builds ``drv_ref``, a four-stage NAND-forced chain in three rows with the force device next to the node (``drv_four``), a one-stage NAND with the force device at the rail (``drv_nand``) and a three-stage chain without a force in two rows (``drv_plain``). Each must be clean in Magic's DRC, pass the ring check with two rings, and read back through Magic's extraction with exactly the finger groups of the plan, each group's summed width, every NMOS bulk on ``vss`` and every PMOS bulk on ``vdd``, the stage count with each stage as wide as the taper asks from the parameters alone, the series pair's force device at the side the parameters put it, and the pins of its gate. Editing the generator once to draw the first stage 5 % wider than the taper, and once to put the force device at the wrong side, made these tests fail, and both edits were undone.

``tests/driver_bench.test`` runs the bench on a stand-in netlist (``tests/cases/driver/``) whose ``out`` is an ideal pulse train: 48 % and 52 % must read -2.00 and +2.00 within 0.02, the 20 ps edges 16 ps from 10 to 90 %, and the stand-in's force, which acts through 1 kohm and 10 fF, 10 ps of force delay, the lag of that filter behind a ramp. A copy of the bench with the deliberate bug of ``tests/faults/duty_sense.patch``, which adds up the low intervals in place of the high ones, must read the 48 % train as +2.00. An output that never crosses ``vdd/2`` must leave no duty figure, with the failed measurement in ngspice's output, which voids a run of ``signoff``.

Amplifier's driver
~~~~~~~~~~~~~~~~~~

``drv_pa`` is a NOR of 7.1 um NMOS (two fingers) with a 22.4 um ``in`` PMOS at ``vdd`` (``series_in`` 1.5, three fingers) and a 89.6 um force PMOS next to ``n1`` (``series_force`` 6, twelve fingers), followed by an inverter of 32 um NMOS and 67.2 um PMOS in two rows (taper 4.5, ``ratio`` 2.1). Its parameter file holds ``force_position output``. The extracted netlist has 35 transistors, against 30 for the switch sizing's driver.

``bench/drv_pa.sp`` drives ``in`` with the LO as the amplifier takes it, ideal pulses from ``vss`` to ``vdd`` with 40 ps linear edges, which is also the LO input condition of every amplifier bench and of the datasheet. ``out`` drives the gate of one 560 um ``sg13_lv_nmos`` of the kit's model (56 fingers of 10 um, drain held at 0.45 V), which stands for one branch's seven slices of switch gates. ``force`` is held at ``vss``. The run lasts eight periods, and every figure is taken over periods 2 to 8. The bench runs under the stress monitor (below), which adds the device pairs of the extracted ``drv_pa`` to the deck, so it is a command bench in ``signoff/rflib.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``duty_err_pct``
     - high time of ``out`` at ``vdd/2`` over four periods, less 50 %, in percent of the period
   * - ``overshoot_mv``
     - greatest excursion of ``out`` beyond either rail, and zero if it stays within them
   * - ``vpeak_v``
     - largest voltage between two terminals of any device of ``drv_pa``, bulk and n-well included, with the device and the pair named in the bench's log
   * - ``rise_ps``, ``fall_ps``, ``delay_ps``, ``power_mw``
     - as in the reference driver's bench
   * - ``n1_above_mv``, ``n1_below_mv``, ``mid_above_mv``
     - the inner nodes' excursions beyond the rails, for the record

The project's rows hold ``duty_err_pct`` within 2 % at mean plus and minus three sigma of 40 samples at ``tt`` (``drv_pa_duty``, the form of ``driver_duty``), ``overshoot_mv`` to 20 mV and ``vpeak_v`` to 1.28 V at every corner (``drv_pa_overshoot``, ``drv_pa_vpeak``). With ``vdd`` at 1.26 V at ``ff_cold`` every node that swings rail to rail leaves 40 mV to the 1.3 V limit, and the row gives the driver half of it. The load is a model device that is in no layout, and the lumped load reads a duty error about 0.8 % above the amplifier's at ``tt``, because the switch drain does not move.

Figures of ``signoff sim signoff/rflib.toml drv_pa`` on the RC-extracted ``drv_pa``, 2026-12-23:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss_hot``
     - ``ff_cold``
   * - ``duty_err_pct``, nominal
     - +2.12
     - +0.40
     - +1.21
   * - ``duty_err_pct``, 40 samples
     - 2.19 mean, 0.38 sigma, 1.07 to 3.35 at three sigma
     -
     -
   * - ``overshoot_mv``
     - 11.9
     - 0
     - 15.3
   * - ``vpeak_v``
     - 1.212
     - 1.148
     - 1.278
   * - ``rise_ps``, ``fall_ps``
     - 112, 94
     - 162, 151
     - 87, 74
   * - ``power_mw``
     - 3.67
     - 2.75
     - 4.44

``drv_pa_overshoot`` and ``drv_pa_vpeak`` are met with the force held low, as on the bench. With the force asserted while the LO runs, the force PMOS fails the 1.3 V row at ``ff_cold``, between ``mid`` and ``n1``: it is off, the force NMOS holds ``n1`` at ``vss``, and only the ``in`` PMOS at ``vdd`` holds ``mid``. Each rising LO edge turns that PMOS off and lifts ``mid`` above ``vdd`` through its gate-drain capacitance, nothing pulls ``mid`` back until the LO falls, and the force PMOS carries ``vdd`` and the lift from ``mid`` to ``n1``. That lone hold on ``mid`` is the price of the mend's force PMOS next to ``n1`` (Driver stress). That is the driver's state in power-down, and with ``pd`` low at a zero slice count, while a transceiver keeps its LO running. A 40 ps force edge that arrives late in the LO's low half, shortly before a rising LO edge, also puts more than 1.3 V across the output PMOS from ``out`` to ``n1`` and drives ``out`` below ``vss`` by more than the 20 mV of ``drv_pa_overshoot``, so that case fails both rows. These cases keep the amplifier's ``vpeak`` and ``vpeak_modes`` in ``signoff/pending``. With the force held low, the worst pair at ``ff_cold`` is the force PMOS's gate against its n-well, 1.278 V: ``n1`` couples through the force PMOS's gate-drain capacitance into the ``force`` wiring, which sinks below ``vss`` while the local ``vdd`` rises. ``force`` must therefore be driven low through a low resistance, and the sequencer's output that drives it is judged by the amplifier's ``stress`` and ``modes`` with the sequencer in place. ``drv_pa_duty`` is not met and stays in ``signoff/pending``: the lumped load's mean is 2.2 %, and the 40 samples spread with a sigma of 0.38 %, against 0.21 % for the switch sizing's driver on the same bench, because the ``in`` PMOS at the rail is three fingers of 7.5 um.

Driver stress
^^^^^^^^^^^^^

The switch sizing's driver (taper 4, ``ratio`` 3, ``series_in`` 2, ``series_force`` 3, force PMOS at ``vdd``) put 1.320 V between ``n1`` and ``vss`` at ``ff_cold`` in the amplifier at the nominal code, while the drain kept 1.2 mV to its bound. Its ``n1`` crests in the middle of the LO's rising edge, because the edge couples through the gate-drain capacitance of the devices that ``in`` drives into ``n1`` before the pull-down conducts, and ``n1`` is held meanwhile only by the conductance of the series PMOS pair. The crest is that current, the capacitance times the edge's slope, through the hold, charged up to the crest time with the node's own time constant. ``study/driver_stress.tcl`` compares it once with a hand value from the kit's models at ``ff_cold`` with ``in`` low and ``n1`` at ``vdd`` (small-signal at f0): 55.7 fF from ``in`` into ``n1``, 209.5 fF and 20.1 mS on ``n1``, and the crest 22.5 ps into the edge give 77.1 mV, against 63.0 mV on the extracted driver, a ratio of 0.82. The script holds the ratio within 0.67 and 1.5, so that a factor of 2 either way fails; the bound was written after this comparison had been computed once. The hand value counts the PMOS's capacitance while it is fully on and its conductance as it is before the edge, so it is high on the first and low on the second.

The same bench at the same corner put ``out`` 25.6 mV below ``vss`` and ``mid`` 30 mV above ``vdd``, so every stage shares the fault. Each node's excursion is its coupling capacitance times its input's slope through the resistance that holds it. A wider holding device brings its own gate-drain capacitance with it, so only a smaller coupling device against the load of its node, a stiffer hold from a device that does not couple, or a slower edge lowers it, and each of these moves the duty cycle.

``study/driver_stress.tcl`` builds each attempt as ``drv_pa`` with some parameters changed, runs ``bench/drv_pa.sp`` on it at the three corners, and runs the amplifier around it: the chosen point with the attempt extracted in both branches and an ideal tank capacitor of 0.45 pF in place of ``bank_pa``, where the drain peak at ``ff_cold`` is at its bound as with the bank at the nominal code, at a fifth of the cost. The stress monitor watches every device of both drivers and all fourteen stacks. The bounds are those of the mend: every pair of the driver within 1.28 V at ``ff_cold`` in both runs, the duty error at the switch gates within 1 % at every corner, and PAE at least 25 % at ``tt``. The attempts, with the figures of ``study/driver_stress.txt`` (``tclsh study/driver_stress.tcl``, 2026-12-23):

.. list-table:: Attempts at ``drv_pa``: the driver's worst pair on its bench at ``ff_cold``, and the amplifier's duty error at the switch gates, PAE and output at ``ss_hot``
   :header-rows: 1

   * - Attempt
     - Changes
     - Worst pair (V)
     - Duty ``tt``, ``ss_hot``, ``ff_cold`` (%)
     - PAE ``tt`` (%)
     - Output ``ss_hot`` (dBm)
   * - ``sizing``
     - none
     - 1.323
     - +1.04, -0.85, +0.79
     - 28.2
     - 6.67
   * - ``node_force``
     - force PMOS next to ``n1``, ``series_force`` 5, ``ratio`` 2.5
     - 1.293; ``out`` short of 90 % of ``vdd`` at ``ss_hot``
     - -3.64, -13.4, -2.14
     - 27.4
     - 4.17
   * - ``small_in``
     - ``series_in`` 1, ``series_force`` 6, taper 5
     - 1.289
     - +5.91, +9.46, +3.67
     - 28.8
     - 7.63
   * - ``taper5``
     - force PMOS next to ``n1``, ``series_force`` 5, ``ratio`` 2, taper 5
     - 1.289; ``out`` short of 90 % at ``ss_hot``
     - -3.79, -13.0, -2.13
     - 28.5
     - 4.06
   * - ``rail_wide``
     - taper 5, ``ratio`` 4.25, ``series_in`` 1, ``series_force`` 8
     - 1.291
     - +1.61, -1.93, +1.08
     - 28.1
     - 6.44
   * - ``node_t4.5``
     - force PMOS next to ``n1``, taper 4.5, ``ratio`` 2.25, ``series_in`` 1.5, ``series_force`` 5
     - 1.278
     - +1.72, -0.35, +1.03
     - 29.1
     - 6.51
   * - ``node_r2.0``
     - as ``mend`` with ``ratio`` 2.0
     - 1.277
     - +1.66, +1.00, +0.98
     - 29.3
     - 6.65
   * - ``node_r2.05``
     - as ``mend`` with ``ratio`` 2.05
     - 1.278
     - +1.47, +0.06, +0.86
     - 29.2
     - 6.51
   * - ``mend``
     - force PMOS next to ``n1``, taper 4.5, ``ratio`` 2.1, ``series_in`` 1.5, ``series_force`` 6
     - 1.278
     - +1.28, -0.87, +0.72
     - 29.1
     - 6.38

Before these runs, probe scripts that were not kept screened about 500 variants on the same bench at three corners: the force PMOS at ``vdd`` and next to ``n1``, taper 3 to 6, ``ratio`` 1.75 to 5, ``series_in`` 1 to 3, ``series_force`` 3 to 8, three stages with the force asserted low, gate lengths of 0.15 to 0.2 um, and an ideal resistor of 200 to 800 ohm in series with ``in``. With the force PMOS at ``vdd`` the worst pair stayed at 1.285 V or more, with the ``in`` PMOS at 1 finger a stage and a duty error of 3 to 8 % at ``ss_hot``, and at 1.304 V or more wherever the duty error was within 1 % at every corner. Three stages gave 1.286 V at best, longer gates were slower without lowering the crest, and 400 ohm at ``in`` cut the crest at ``ff_cold`` only from 63 to 45 mV while it moved the duty error by -2 to -4.5 %. Only the force PMOS next to ``n1`` brings the driver to 1.28 V with the force low: the ``in`` PMOS then sits at ``vdd`` and couples into ``mid``, and the wide force PMOS between ``mid`` and ``n1``, whose gate does not move, holds ``n1``. The price is the duty cycle. At 4 to 4.5 of taper, every knob moves the duty error at ``ss_hot`` three to four times as far as at ``tt`` (``ratio`` by 0.1 moves them by about -0.4 and -1.5 %), because at ``ss_hot`` the output only just reaches ``vdd`` in a half period, and a driver whose output falls short of 90 % of ``vdd`` at ``ss_hot`` fails its bench. No attempt holds the duty error within 1 % at every corner.

The mend is ``mend``, which ``cells/drv_pa.tcl`` holds, as the script and ``tests/driver_stress.test`` check. With the force low it meets the stress bound with 2.2 mV to spare on its bench and in the amplifier, PAE at ``tt`` by 4.1 points, and the duty error at ``ss_hot`` and ``ff_cold``. The duty error at ``tt`` is +1.28 %, 0.28 % over the 1 % that the switch sizing left for the 40 samples of ``duty_err``, against +1.04 % for the switch sizing's driver in the same run. With the 0.38 % sigma of the lumped bench's samples, mean plus three sigma would reach about 2.4 % in the amplifier, past the 2 % of ``duty_err``. That is an estimate from the lumped load, and the ``duty`` bench (``valdrin:bench:duty``) will measure it. The study took 28.3 CPU-minutes and 4 min 4 s on eight cores, 56 to 67 CPU-seconds for each amplifier run.

``tests/driver_stress.test`` holds the hand formula against the value that its terms give, 75 mV times 1 - exp(-2), and a crest long after the edge, refusals of a conductance of zero and a capacitance that is not a number, the hand deck's two copies of each device with the rails shared, a netlist without devices, the ratio's bound just past either end, the attempts' base against the switch sizing's driver, the committed driver against ``mend``, and the bounds of the verdict just past each limit, with a duty error of either sign, a corner without figures and a figure that is not a number.

Capacitor bank
--------------

``lib/cap_bank.tcl`` draws a binary-weighted differential bank of ``cap_cmim`` units for the tank. Bit k has 2^k units and each unit has its own switch, so every bit has the same Q and the same ratio of off to on capacitance. A unit is two square capacitors side by side, one from ``outp`` and one from ``outn``, over its switch. The capacitors are drawn by the kit's ``sg13g2::cap_cmim_draw`` and the resistors by ``sg13g2::rppd_draw``, each once in a cell of its own, placed where needed and flattened into the bank, so the bank is one cell. The switch is a one-row ``sg13_lv_nmos`` array of the switch array's procedures, mirrored so that its drain bus lies under the capacitors' bottom plates.

Two topologies are drawn:

``shunt``
   The two capacitors of a unit share one Metal5 bottom plate, the unit's node, and the switch takes that node to ``vss``.

``series``
   Each capacitor has its own bottom plate, the switch sits between the two plates, and each plate has an ``rppd`` pull-down to ``vss`` beside the switch.

The units stand in a grid of 2^bits slots, ``2^(bits/2)`` units across and ``2^((bits+1)/2)`` rows up, rounded down and up. Slots that are point-symmetric about the grid's centre hold the same bit, so the centroid of every bit but the least significant one is exactly at the centre. Bit 0 takes the slot next to the centre, and the slot opposite it holds a spare unit whose switch gate is tied to ``vss``, so bit 0's centroid is half a slot off the centre in each direction. The other pairs are given out in raster order by a ruler sequence, so that the most significant bit takes every other pair and each lower bit every other pair of what is left. A ring of dummy capacitors, one capacitor wide, surrounds the units. Each dummy has both plates on ``vss``, its TopMetal1 tied to its Metal5 through TopVia1 on a tab that faces out of the array, and the dummies' bottom plates are one Metal5 ring.

Each capacitor column carries a TopMetal1 strip over its capacitors' contacts, and a TopMetal2 finger of the minimum 2 um width over the strip, with TopVia2 at every capacitor, runs to a TopMetal2 bus: the ``outp`` bus above the array and the ``outn`` bus below it. The inner node reaches the switch's drain bus through stacked Via4 and Via3 below the plate, more than 0.81 um from the MIM (MIM.i). Every row has a Metal4 track across it for each bit, whether the row uses that bit or not, so that every unit sees the same wiring, and each gate spine reaches its track through Via2 and Via3. At the left, a Metal3 line for each bit joins its tracks, and its foot is the bit's pin. In the shunt topology a Metal4 strap along each row takes the switches' source buses to ``vss`` spines at both sides of the array: Metal2 to Metal4 at the right, and Metal2 and Metal3 at the left, under the dummies, where the bit tracks cross on Metal4. The switches' tap rows run on as a Metal1 rail across each row to both spines. The strap was added after the first extraction, in which the rail alone put about 3 ohm in series with the bank at code 31 and held its Q to 17 at ``tt``.

The pins are ``outp`` and ``outn`` on their TopMetal2 buses, ``b0`` up to the last bit on the Metal3 bit lines, and ``vss`` on a Metal4 tab of the right spine. Each unit's node is labelled in the top cell: ``n<bit>_<unit>`` and ``nspare`` in the shunt topology, and ``np`` and ``nn`` with the same suffixes for the two plates of a series unit.

.. list-table:: Parameters of ``cap_bank``
   :header-rows: 1

   * - Parameter
     - Default
     - Range
     - Meaning
   * - ``kit``
     - ``ihp-sg13g2``
     - installed kits that the library supports
     - process kit under ``$PDK_ROOT``
   * - ``topology``
     - ``shunt``
     - ``shunt`` or ``series``
     - where the unit's switch sits
   * - ``bits``
     - 5
     - integer, 2 to 6
     - bank bits, with 2^k units on bit k
   * - ``cap``
     - 3.75
     - 2.0 to 20.0 um, half of it on the 5 nm grid
     - side of each square capacitor
   * - ``w``, ``l``, ``fingers``, ``dummies``, ``bus``
     - 2.0, 0.13, 6, 1, 1.0
     - as ``switch_array``, one row; the switch and, in the series topology, its pull-downs must fit under the unit's two capacitors
     - the unit switch
   * - ``pull_down``
     - 2.0
     - 0.5 um and up, half of it on the 5 nm grid, up to the length that fits beside the switch
     - length of each ``rppd`` pull-down (0.5 um wide), series topology only

The unit's pitch across is two capacitors with 0.6 um between Metal5 plates, and its row pitch is set by the capacitors or by the switch, whichever is taller. A switch wider than the two capacitors leave (less 3.2 um for the pull-downs in the series topology), a series switch too narrow to leave room for the source bus's riser above the bit tracks, and a pull-down longer than the height beside the switch are refused with their sizes.

The kit's Magic rules write EXTBlock (111/0) only as a growth of the ``rsil`` layer, and nothing that is drawn makes them write it over ``rppd``: a bare ``rppd`` body, one with poly ends and one that touches ``rsil`` were each written and read back with KLayout, and only the ``rsil`` shape carried EXTBlock. A series bank therefore reaches GDS without EXTBlock, and an ``rppd`` without it extracts as no resistor in sign-off LVS. The series topology is drawn and read back through Magic's extraction in the tests, but it is not signed off, and ``valdrin:cell:cap_bank:series_extblock`` in ``signoff/pending`` and the listed miss ``series-extblock`` say so.

Topology
~~~~~~~~

``study/bank_topology.tcl`` runs one unit of each topology on the kit's models at the three corners, with 4.2 um capacitors and a 16 um switch, the unit of ``bank_ref``, and writes ``study/bank_topology.txt`` (26 runs, 103 CPU-seconds in its last run, on 2026-12-22). Capacitance is seen from ``outp`` at 2.45 GHz with ``outn`` at AC ground, because in the amplifier one drain is always near ground, and also between the drains in antiphase. Stress is taken with the drains' half sines of 1.3 V peak, with ``reltol`` of 1e-5 (below). Figures at ``tt`` unless named:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``shunt``
     - ``series``, 52 kohm pull-downs
     - ``series``, 1.2 kohm pull-downs
   * - on capacitance from ``outp``
     - 27.1 fF
     - 19.7 fF
     - 23.9 fF
   * - off over on, from ``outp``
     - 0.58
     - 0.50
     - 0.88
   * - off over on, between the drains
     - 1.00
     - 0.36
     - 0.78
   * - Q on, off
     - 58, 13500
     - 62, 18
     - 5.8, 2.3
   * - lowest inner node, off unit
     - 0.0 V
     - -0.28 V
     - -0.42 V
   * - off switch's gate-to-source voltage at ``ff_cold``, threshold 0.421 V
     - 0.0 V
     - 0.27 V
     - 0.38 V
   * - largest voltage across a device at ``ff_cold``
     - 1.300 V, the on unit's capacitor
     - 1.477 V, the on switch from gate to node
     - 1.442 V, the on switch from gate to node

The shunt topology is chosen. Its off unit keeps at least half of its capacitance (R3), which raises the bank's fixed capacitance, but its nodes stay at or above ``vss`` and its devices within 1.3 V. A series unit's plates follow the drains' common mode, which swings from 0 to 0.65 V at twice the carrier, while a linear pull-down holds their mean at ``vss``, so they go 0.27 to 0.28 V below ``vss``: the switch junctions are forward-biased, and the on switch sees its gate at ``vdd`` against a node below ``vss``, 1.48 V at ``ff_cold``. Its pull-downs must also be tens of kilohms to keep its Q, which is far more ``rppd`` than fits in a unit, and a pull-down short enough to fit (2 um, 1.2 kohm) leaves a Q of 2 to 7. Between the drains in antiphase the shunt unit does not switch at all, because its node is then a virtual ground, so a purely differential test would miss its off state entirely (R3).

With the default ``reltol`` of 1e-3, the integration error leaks about 40 nA of false average current into a floating off node, which drags it 0.25 V below ``vss`` in 300 ns at ``ff_cold``, by an amount that changes with the time step. At 1e-5 the node stays within 1 mV of its steady state at every step tried, and 1e-6 agrees to 0.03 mV, so the stress runs use 1e-5.

Reference bank
~~~~~~~~~~~~~~

``bank_ref`` (``cells/bank_ref.tcl``, ``spice/bank_ref.spice``) is the 5-bit shunt bank with 4.2 um capacitors (27.1 fF each by the kit's model) and a switch of eight 2.0 um fingers per unit, in a grid of four units by eight rows with 36 dummy capacitors. Its area is 5410 um2. The first extraction of a 3.75 um bank with six fingers gave an LSB of 8.0 fF; the capacitors were grown for an LSB near 10 fF and the switch with them to keep the Q.

``bench/capbank.sp`` holds ``outp`` at 0.45 V, the drains' mean level, with an AC source, and ``outn`` at 0.45 V and AC ground. For each of the 32 codes it sets the bit inputs to ``vdd`` or ``vss`` and takes the admittance into ``outp`` at 2.45 GHz. Two transients follow, at codes 0 and 31, which put every unit in both states: ``outp`` and ``outn`` are half sines of 1.3 V peak in antiphase, from 0 V at the start, for 4 ns with a 2 ps step and ``reltol`` of 1e-5, measured over the last 2 ns. A 10 ns run with a 1 ps step gave the same figures within 0.2 mV and took four times as long. The bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``code_c_ff``, ``code_q``
     - capacitance and Q of each code, in code order
   * - ``dnl_lsb``
     - each of the 31 code steps over the LSB, less one; the LSB is the span from code 0 to code 31 over 31
   * - ``inl_lsb``
     - the code's capacitance less the straight line through codes 0 and 31, in LSB, the largest in size with its sign
   * - ``c_min_ff``, ``c_max_ff``
     - least and greatest capacitance over the codes
   * - ``off_ratio``
     - the MSB's capacitance off over on: every off unit presents the same capacitance and the MSB holds 16 of the 32 units, so the MSB off is half of code 0, and on it adds the step from code 0 to code 16
   * - ``q_min``
     - least Q over the codes
   * - ``vpeak_v``
     - largest voltage between two terminals of any capacitor or switch in either transient
   * - ``forward_mv``
     - deepest excursion of any unit's node below ``vss``, which forward-biases the switch's drain junction
   * - ``off_margin_mv``
     - the unit switch's threshold (``vth_v``, from a kit device of the same size in the deck at 50 mV drain bias) less the largest gate-to-source voltage of any off switch, taking the lower of its node and ``vss`` as the source

The locked row ``capbank_dnl`` holds every ``dnl_lsb`` to 0.5 LSB at every corner. The project's own rows hold ``vpeak_v`` to 1.3 V (``capbank_vpeak``), ``q_min`` to at least 25 (``capbank_q``), ``forward_mv`` to 100 mV (``capbank_forward``) and ``off_margin_mv`` to at least 100 mV (``capbank_off_margin``). The Q floor is set by the bank's share of the tank's loss. The bank adds its fraction of the tank capacitance over its own Q to the inductor's loss, which is 1/Q = 0.1 for an inductor Q of 10. Even if the bank held half of the tank capacitance at its top code, a bank Q of 25 would add 0.02, a fifth of the inductor's loss, and less at the middle codes where the amplifier runs. A junction is counted as forward-biased once it is 100 mV forward, the same margin that the switch's gate is given against its threshold. These rows hold at every corner, not only at ``ff_cold``, where the threshold is lowest.

Figures of ``signoff run signoff/rflib.toml`` on the RC-extracted ``bank_ref``, from ``.ci/run`` on a clean clone on 2026-12-22:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss_hot``
     - ``ff_cold``
   * - ``dnl_lsb``, least and greatest of the 31 steps
     - -0.112, 0.139
     - -0.104, 0.130
     - -0.121, 0.150
   * - ``inl_lsb``
     - 0.30
     - 0.28
     - 0.31
   * - ``c_min_ff``, ``c_max_ff``
     - 630.1, 937.8
     - 676.8, 1020.0
     - 583.3, 854.9
   * - LSB, from the span over 31
     - 9.93 fF
     - 11.07 fF
     - 8.77 fF
   * - ``off_ratio``
     - 0.662
     - 0.654
     - 0.673
   * - ``q_min``, at code 31
     - 36.6
     - 28.7
     - 45.0
   * - ``vpeak_v``
     - 1.2979
     - 1.2966
     - 1.2986
   * - ``forward_mv``
     - 37.6
     - 47.3
     - 30.9
   * - ``off_margin_mv``, with ``vth_v``
     - 449.6, 0.451 V
     - 475.7, 0.478 V
     - 418.7, 0.421 V

Every row is met. The DNL is within a third of the row's limit, because every bit is built of the same units with the same wiring. The largest step errors come where several bits change at once: +0.14 LSB from code 7 to code 8 and -0.11 LSB from code 19 to code 20 at ``tt``. ``vpeak_v`` is the on unit's capacitor, from the drain's 1.3 V peak to a node that the switch holds near ``vss``, and it has 1.4 to 3.4 mV to spare. ``off_margin_mv`` is within 2 mV of the whole threshold at every corner, so no off node went more than 2 mV below ``vss``, and ``forward_mv`` comes from the on units, whose nodes swing around ``vss`` because the switch's resistance carries the capacitors' current.

The MSB's off-over-on ratio of 0.65 to 0.67 is above the 0.58 of the schematic unit in the study. Code 0 holds, besides the 32 off units, the wiring's fixed capacitance (about 81 fF from ``outp`` to the other nets, of which 39 fF is to ``outn`` through the interleaved columns), and the ratio counts half of it as the MSB's. Each unit's node also has about 11 fF of extracted capacitance to ``vss`` and the bit tracks (7.9 fF and 3.2 fF), which moves an off unit toward its full capacitance. The bank's range is 308 fF at ``tt`` over a fixed 630 fF, which the amplifier's tank budget must take (review R3).

``tests/record/bank_hand.test`` compares ``c_max_ff`` at ``tt`` with a hand calculation: 31 units at 27.13 fF each by the kit's area (1.5 fF/um2) and perimeter (0.04 fF/um) terms, half a unit for the off spare, which gives 854.7 fF, plus the 81.2 fF of extracted capacitors from ``outp`` to the other nets, all of which are at AC ground at code 31. The hand value of 935.9 fF is 0.2 % under the bench's 937.8 fF, and the test allows 5 %. Without the wiring the hand value is 9 % low.

The capacitance and Q of each code, from the same run:

.. list-table::
   :header-rows: 1

   * - Code
     - C ``tt``, fF
     - C ``ss_hot``, fF
     - C ``ff_cold``, fF
     - Q ``tt``
     - Q ``ss_hot``
     - Q ``ff_cold``
   * - 0
     - 630.1
     - 676.8
     - 583.3
     - 390
     - 385
     - 395
   * - 1
     - 640.5
     - 688.5
     - 592.6
     - 281
     - 251
     - 305
   * - 2
     - 650.6
     - 699.7
     - 601.5
     - 216
     - 185
     - 242
   * - 3
     - 661.1
     - 711.3
     - 610.7
     - 179
     - 149
     - 206
   * - 4
     - 670.5
     - 721.9
     - 619.0
     - 153
     - 126
     - 179
   * - 5
     - 681.0
     - 733.5
     - 628.3
     - 134
     - 108
     - 159
   * - 6
     - 690.0
     - 743.7
     - 636.2
     - 121
     - 97
     - 144
   * - 7
     - 700.5
     - 755.3
     - 645.4
     - 109
     - 87
     - 131
   * - 8
     - 711.8
     - 767.8
     - 655.5
     - 98
     - 77
     - 118
   * - 9
     - 721.5
     - 778.7
     - 664.1
     - 91
     - 72
     - 110
   * - 10
     - 732.3
     - 790.6
     - 673.7
     - 83
     - 65
     - 101
   * - 11
     - 742.0
     - 801.5
     - 682.3
     - 78
     - 61
     - 95
   * - 12
     - 752.2
     - 812.8
     - 691.2
     - 73
     - 57
     - 89
   * - 13
     - 761.9
     - 823.7
     - 699.8
     - 69
     - 54
     - 84
   * - 14
     - 771.6
     - 834.6
     - 708.3
     - 65
     - 51
     - 80
   * - 15
     - 781.4
     - 845.5
     - 716.9
     - 62
     - 49
     - 77
   * - 16
     - 790.8
     - 856.0
     - 725.2
     - 60
     - 47
     - 75
   * - 17
     - 801.1
     - 867.4
     - 734.3
     - 58
     - 45
     - 71
   * - 18
     - 811.0
     - 878.5
     - 743.1
     - 55
     - 43
     - 68
   * - 19
     - 821.3
     - 889.9
     - 752.1
     - 53
     - 41
     - 65
   * - 20
     - 830.1
     - 899.8
     - 759.8
     - 51
     - 40
     - 63
   * - 21
     - 840.3
     - 911.2
     - 768.9
     - 49
     - 38
     - 60
   * - 22
     - 849.2
     - 921.3
     - 776.7
     - 48
     - 37
     - 59
   * - 23
     - 859.5
     - 932.7
     - 785.8
     - 46
     - 36
     - 57
   * - 24
     - 869.8
     - 944.2
     - 795.0
     - 44
     - 35
     - 55
   * - 25
     - 879.4
     - 954.9
     - 803.4
     - 43
     - 34
     - 53
   * - 26
     - 890.0
     - 966.6
     - 812.8
     - 42
     - 33
     - 51
   * - 27
     - 899.6
     - 977.3
     - 821.2
     - 40
     - 32
     - 50
   * - 28
     - 909.1
     - 987.9
     - 829.6
     - 39
     - 31
     - 49
   * - 29
     - 918.7
     - 998.6
     - 838.0
     - 38
     - 30
     - 47
   * - 30
     - 928.2
     - 1009.3
     - 846.4
     - 38
     - 29
     - 46
   * - 31
     - 937.8
     - 1020.0
     - 854.9
     - 37
     - 29
     - 45

The bench took 8.2 CPU-minutes for the three corners under ``signoff sim signoff/rflib.toml capbank`` (2 min 49 s, 2026-12-22), nearly all of it in the two transients on the extracted netlist, which has 1335 capacitors and a resistor network from the RC extraction.

Amplifier bank
~~~~~~~~~~~~~~

``bank_pa`` (``cells/bank_pa.tcl``, ``spice/bank_pa.spice``) is the amplifier's own bank: the grid, spare unit and dummy ring of ``bank_ref`` with 2.6 um capacitors and a unit switch of three 2.0 um fingers. Its area is 3423 um2. The unit is small because the amplifier's tank can hold little fixed capacitance (Operating point). ``study/bank_pa.tcl`` builds five candidates (``study/bank_pa/*.tcl`` with their netlists), signs off their DRC, LVS and extraction in the configuration ``study/bank_pa.toml``, runs the bank bench on each at the three corners and writes ``study/bank_pa.txt``. The unit switch follows the unit capacitance at about 0.6 um per fF, as in ``bank_ref``. The generator refuses fingers under 1.75 um in a 5-bit bank, because the ``vss`` strap above the five bit tracks no longer fits. With an odd finger count the row ends on a drain column, so the dummy at that end sits on the unit's node, and the netlists of those candidates hold it there.

``bench/capbank_deck.tcl`` writes the bench for any 5-bit shunt bank from ``bench/capbank.sp``: it changes only the bank's instance and the threshold device, which it sizes to the cell's own unit switch. ``bench/capbank_pa.sp`` is its output for ``bank_pa`` and says so on its second line, and ``tests/capbank_deck.test`` checks that the committed deck is what the script writes.

.. list-table:: Candidates, RC-extracted (``tclsh study/bank_pa.tcl``, 2026-12-22, 32.7 CPU-minutes with the builds and DRC, 32.2 of them in the bench runs)
   :header-rows: 1

   * - Candidate
     - Capacitor, switch
     - Area (um2)
     - Code 0 at ``tt`` (fF)
     - Range at ``tt`` (fF)
     - ``q_min`` at ``ss_hot``
     - Largest step (LSB)
     - Rows
   * - ``bank_cap24``
     - 2.4 um, 3 x 1.8 um
     - 3192
     - 256.3
     - 88.6
     - 38.4
     - +0.253
     - met
   * - ``bank_cap26``
     - 2.6 um, 3 x 2.0 um
     - 3423
     - 290.2
     - 105.6
     - 36.3
     - +0.232
     - met
   * - ``bank_cap26_half``
     - 2.6 um, 2 x 1.75 um
     - 3308
     - 264.1
     - 127.9
     - 21.4
     - +0.284
     - ``capbank_q``, ``capbank_vpeak`` missed
   * - ``bank_cap30``
     - 3.0 um, 4 x 2.0 um
     - 3786
     - 349.4
     - 157.1
     - 34.1
     - +0.223
     - met
   * - ``bank_cap34``
     - 3.4 um, 6 x 1.75 um
     - 4295
     - 434.7
     - 201.2
     - 31.7
     - +0.193
     - met

Every candidate is clean in the kit's DRC and matches in LVS, the 2.4 um capacitors included. Code 0 is 2.1 to 2.9 times the range, against about 1.0 if an off unit kept exactly half of its capacitance, because the wiring and the node's own capacitance to ``vss`` keep an off unit at 0.66 to 0.75 of its on value. A smaller unit therefore lowers code 0 and the range together, and the small units do not make the range too coarse: the LSB is 2.9 fF at 2.4 um and 3.4 fF at 2.6 um at ``tt``, under 0.3 % of the tank's capacitance. Capacitors under 2.4 um, down to the generator's 2.0 um, were not tried. Halving the switch at 2.6 um saves 26 fF at code 0 but costs the Q row at ``ss_hot`` and the stress row at ``ff_cold``. The pick rule, fixed before the runs, takes the least code-0 capacitance among the candidates that meet every row at every corner with every DNL step within 0.25 LSB, half the row. That is ``bank_cap26``: ``bank_cap24`` meets every row too and would save 34 fF at code 0, but its largest step is 0.253 LSB and its range 16 % smaller.

``bank_pa`` is signed off in ``signoff/rflib.toml`` beside ``bank_ref`` with the bench ``capbank_pa`` and the project's rows ``capbank_pa_dnl``, ``capbank_pa_vpeak``, ``capbank_pa_q``, ``capbank_pa_forward`` and ``capbank_pa_off_margin``, which hold the same limits as the reference bank's. Its figures (``signoff sim signoff/rflib.toml capbank_pa``, 2026-12-22, 6.8 CPU-minutes, and the same to the last digit in ``make signoff`` on a clean clone):

.. list-table::
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss_hot``
     - ``ff_cold``
   * - ``c_min_ff``, ``c_max_ff``
     - 290.2, 395.9
     - 309.6, 427.5
     - 270.9, 364.0
   * - ``dnl_lsb``, least and greatest
     - -0.145, 0.217
     - -0.135, 0.203
     - -0.156, 0.232
   * - ``q_min``, at code 31
     - 48.5
     - 36.3
     - 61.8
   * - ``off_ratio``
     - 0.724
     - 0.715
     - 0.735
   * - ``vpeak_v``
     - 1.2981
     - 1.2968
     - 1.2989
   * - ``forward_mv``
     - 30.1
     - 39.6
     - 24.1
   * - ``off_margin_mv``, with ``vth_v``
     - 449.9, 0.451 V
     - 475.7, 0.478 V
     - 419.1, 0.421 V

Every row is met. ``tests/bank_pa.test`` holds the study's own figures (the LSB, the range and the least and greatest step) to cases just past their limits, in both orders and with missing and garbled logs, and checks that ``cells/bank_pa.tcl`` and ``spice/bank_pa.spice`` are the chosen candidate under the names ``bank_pa`` and ``bank_pa_unit``.

Tests of the bank
~~~~~~~~~~~~~~~~~

``tests/cap_bank.test`` refuses each parameter of ``cap_bank`` just past its limit (the topology, the bit count at 1, 7 and 2.5, the capacitor at 1.99 and 20.01 um and off the grid, a pull-down of 0.49 um and one 10 nm longer than fits, a switch one finger too wide, a series switch 5 nm too narrow for its riser, a finger under 0.8 um, no fingers), an unknown key, the kit ``nokit``, a garbled line and a missing file, and checks that the values just inside the same limits pass. It builds ``bank_ref``, a 3-bit shunt bank of 2.5 um capacitors with four 1.0 um fingers, and 5-bit and 3-bit series banks, and reads each back through Magic's extraction, with the position of every device from the extraction file. Each must be clean in Magic's DRC, and have 2^k units on bit k and one spare, every unit's node with one capacitor to each drain (or one plate to each drain in the series topology), a switch of the unit's finger count on the bit's input, one pull-down on each series plate, every bit's centroid within 5 nm of the centre of all units (bit 0 within one slot), and dummies at exactly the places of a one-capacitor ring around the units. The slot plan is also checked for every bit count from 2 to 6. The test ``series-extblock`` looks for EXTBlock over every ``rppd`` body in the series bank's GDS and fails, and it is listed in ``tests/misses``.

``tests/capbank_bench.test`` runs the bench on stand-in banks of ideal capacitors switched by gate-controlled conductances (``tests/cases/capbank/``), each bank run once. A bank with one step of 1.6 LSB and one of 0.4 LSB must read +0.60 and -0.60 at those steps and 0.00 at the other 29, and a copy of the bench with the deliberate bug of ``tests/faults/capbank_dnl_sense.patch``, which takes every step downward, must fail that. The INL, the least and greatest capacitance, the least Q, the off-over-on ratio and the three stress figures are each read from banks in which the value to pick lies at different codes, nodes or runs, in both orders, against values that follow from the stand-ins' elements, and the threshold against the kit's 0.451 V at ``tt``. A bank that lacks one inner node prints no stress figures, and one whose ``outp`` reaches nothing prints no DNL, INL, Q or ratio. ``tests/bank_hand.test`` holds the hand calculation of the units, with a case 0.01 % past and inside its 5 % either way, and fails on a missing, garbled or figure-less bench log, a netlist without a capacitor on ``outp`` or with a value it cannot read, and a model file without the area term.

Cross-coupled pair
------------------

``lib/cross_pair.tcl`` draws two matched devices A and B with each gate on the other's drain, in a common-centroid pattern, and with ``latch 1`` the phase-holding latch: an NMOS and a PMOS pair as two cross-coupled inverters, whose supply paths a series NMOS and a series PMOS open on ``disable``. The finger rows are the switch array's own (``valdrin::finger_row``), and each pair or latch side sits in a ring of the guard ring generator.

A device is made of two-finger units, each a drain column between two gates with a source column on either side, so that neighbouring units share their source columns. With one row the units run ABBA repeated, and with two rows the second row is mirrored above the first and holds the first row's pattern with A and B swapped (ABBA over BAAB). Both place the centroids of A and B at the same point only when each device has an even number of units, so ``fingers`` must be a multiple of 4. Every unit's two gates are joined by a poly bridge under its drain column, which goes down through Metal1 and Via1 to the Metal3 gate bus of its device. The drain column is strapped up on Metal2 over the poly ends to the Metal3 drain bus of its device, and every source column down to the Metal2 and Metal3 source bus just above the tap row. Each strap meets only its own bus through Via2 and passes under the other bus on Metal2. A Metal4 strap at the left joins A's gate bus to B's drain bus (``db``), and one at the right joins B's gate bus to A's drain bus (``da``). With two rows each row has its own drain buses, because the straps of the two rows to their far buses would meet in every column where the patterns put A in one row and B in the other, and two more Metal4 straps outside them join the two source buses. The second row also swaps the places of A's and B's gate buses and drain buses, so that each device has the longer straps in one row and the shorter in the other. Dummies at each row end have their gates on the tap and both diffusions on the source, as in the switch array.

Each row has its own tap row under its source bus, and a Metal1 bulk spine at the right runs the tap rows to the ring, which lies 0.3 um outside the pair. The pins of a pair are ``da`` and ``db`` on their Metal4 straps, ``s`` at the middle of the source bus and ``b`` on the ring.

In a latch the NMOS pair has ``w`` and the PMOS pair ``ratio`` times that, each with ``fingers`` fingers a device. The series devices are one-row switch arrays of ``series`` times ``fingers`` fingers at the width of their pair, to the left of the pairs. As in the driver, the NMOS side stands in a p ring and the PMOS side, mirrored, in an n ring 1 um above it, so that the drain buses of the two pairs face each other. A Metal3 jog between a series device and its pair takes the series device's drain bus to the pair's source bus, as the nets ``sn`` and ``sp``. The series devices' sources are tied to their tap rows, and the Metal4 straps of the NMOS pair run on across the gap into those of the PMOS pair. The pins are ``da`` and ``db`` on the straps, ``disable`` and ``disable_n`` on the gate spines of the series PMOS and NMOS, and ``vdd`` and ``vss`` on the series devices' source buses.

.. list-table:: Parameters of ``cross_pair``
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
     - ``sg13_lv_nmos`` or ``sg13_lv_pmos``, and ``sg13_lv_nmos`` for a latch
     - transistor of the pair
   * - ``w``
     - 2.0
     - 0.8 um and up, on the 5 nm grid, the finger's far end within 20 um of its tap (LU.b)
     - finger width of the pair, the NMOS pair in a latch
   * - ``l``
     - 0.13
     - the kit's minimum (0.13 um) and up, on the 5 nm grid
     - gate length of every device
   * - ``fingers``
     - 8
     - a multiple of 4
     - fingers of each device
   * - ``rows``
     - 1
     - 1 or 2
     - rows of each pair
   * - ``dummies``
     - 1
     - integer, 0 and up
     - dummy fingers at each end of each row
   * - ``bus``
     - 1.0
     - 1.0 to 30 um, on the 5 nm grid, within the latch-up reach
     - width of every bus
   * - ``latch``
     - 0
     - 0 or 1
     - a pair, or two cross-coupled inverters with the disable
   * - ``ratio``
     - 2.0
     - 0.5 to 5
     - PMOS finger width over ``w`` in a latch, rounded to the 5 nm grid
   * - ``series``
     - 2.0
     - 1 to 8
     - fingers of each series device over ``fingers``
   * - ``ring_width``, ``ring_pitch``
     - 0.3, 0.34
     - as ``width`` and ``pitch`` of ``guard_ring``
     - the rings

The buses between the tap row and the diffusion put 4.8 um of the latch-up reach between the tap and the fingers at a 1 um bus, so the widest finger is 15.17 um, and the bus can grow to only about 5.8 um before even a 0.8 um finger is out of reach.

Reference pair
~~~~~~~~~~~~~~

``xpair_ref`` (``cells/xpair_ref.tcl``, ``spice/xpair_ref.spice``) is an NMOS pair of 16 fingers of 4.75 um by 0.5 um a device, 38 um2 of gate each (R9), in two rows with one dummy at each row end. Its area is 589 um2. ``bench/xpair.sp`` holds both drains, and so both gates, at ``vdd/2`` with the sources at ``vss`` and prints ``mismatch_pct``, ``100*(I_A - I_B)/((I_A + I_B)/2)``, and the two currents. The locked row ``xpair_mismatch`` judges the mismatch at mean plus and minus three sigma of 40 mismatch samples at ``tt``.

The length was chosen with the area held at 38 um2. ``study/xpair_length.tcl`` runs 40 mismatch samples of the pair at 0.6 V on the kit's ``mos_tt_mismatch`` models, one instance a finger as in the extracted netlist, and writes ``study/xpair_length.txt`` (4 runs, 39 CPU-seconds, 2026-12-22). The sigma is 1.10 % at 0.13 um (146 fingers of 2 um), 0.54 % at 0.25 um, 0.51 % at 0.5 um and 0.45 % at 1.0 um. At the minimum length the mean and three sigma reach 3.7 %, and the row would fail. The study does not split the spread into its terms. From 0.25 um on the length matters little, and 0.5 um keeps the current, and so the wiring's drop, near 2.6 mA at a moderate finger count.

Figures of ``signoff run signoff/rflib.toml`` on the RC-extracted ``xpair_ref``, 40 samples at ``tt``, 2026-12-22:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``mismatch_pct``, mean and sigma
     - 0.10 %, 0.571 %
   * - ``mismatch_pct`` at mean plus and minus three sigma
     - -1.61 % to 1.81 %, against -3 % to 3 %
   * - ``mismatch_pct``, least and greatest sample
     - -1.13 %, 1.69 %
   * - ``current_a_ua``, ``current_b_ua``, mean
     - 2474 uA, 2471 uA

``tests/record/xpair_spread.test`` compares the sigma with a Pelgrom estimate from the kit's mismatch parameters: each device of the schematic is moved in turn by one sigma of threshold (``delvto`` over the square root of its gate area), current factor (``factuo`` likewise), and length and width (``dl`` and ``dw`` of one finger over the square root of its 16 fingers), the bench is run at ``tt`` for each, and the steps add in quadrature. The estimate is 0.542 % against 0.571 % from the samples (``signoff run signoff/rflib.toml``, 2026-12-22), a ratio of 1.05. The test holds the ratio within a factor of 1.3 either way. A device lost from the estimate or from the samples moves the ratio by the square root of 2, to 1.49 or 0.74, and a doubled sigma to 2.1 or 0.53, so each fails. ``tests/xpair_spread.test`` tries the factor just inside and just past both ends and these four cases at the recorded figures.

Reference latch
~~~~~~~~~~~~~~~

The latch sits between the two branches' switch gates, the outputs of the two switch drivers. Those are the nodes that the force holds high in power-down, and a disabled latch must not draw current against them (second review, case S2). ``study/latch_role.tcl`` runs two ``drv_ref`` chains into their 700 um switch gates with the latch in place, on the schematic at the three corners, and writes ``study/latch_role.txt`` (57 runs, 34 CPU-seconds, 2026-12-22). The latch is weak against the drivers' 160 um and 320 um output stages, and the share of a 10 ps LO skew that it removes is about equal to the share of driver power that it adds:

.. list-table:: Skew between the switch gates at ``tt``, rising ``out_p`` to falling ``out_n``
   :header-rows: 1

   * - NMOS width a device
     - Complementary LO
     - LO with 10 ps of skew
     - Skew removed of the 10 ps
     - Power of both chains with the skewed LO
   * - none
     - 4.04 ps
     - 14.04 ps
     -
     - 14.54 mW
   * - 5 um
     - 3.65 ps
     - 13.30 ps
     - 3.5 %
     - 15.03 mW
   * - 10 um
     - 3.32 ps
     - 12.64 ps
     - 6.8 %
     - 15.49 mW
   * - 20 um
     - 2.75 ps
     - 11.42 ps
     - 13.3 %
     - 16.42 mW
   * - 40 um
     - 1.89 ps
     - 9.41 ps
     - 24.8 %
     - 18.38 mW

``latch_ref`` (``cells/latch_ref.tcl``, ``spice/latch_ref.spice``) takes the 20 um point, the smallest that removes more than a tenth of the added skew (the change of the skew under the skewed LO less its change under the complementary one): 8 fingers of 2.5 um by 0.13 um per NMOS device and of 5.0 um per PMOS device, one row each with one dummy at each end, and series devices of 16 fingers, 40 um of NMOS and 80 um of PMOS. Its area is 688 um2. In the study it shortens the high time of both switch gates by about 0.3 % of the period at ``tt`` and 0.15 % at ``ss`` and ``ff``, and its series devices carry at most 3.5 mA at ``tt`` and 4.9 mA at ``ff``. The latch of the amplifier will be sized again for its role and judged by the ``duty`` rows (R9).

``bench/latch.sp`` runs two copies of the latch. The first is disabled (``disable`` at ``vdd``, ``disable_n`` at ``vss``) with both nodes held at ``vdd``, and ``idd_disabled_ua`` is the current drawn from every source held at ``vdd``: the supply, the two node sources and ``disable``. The second starts from ``vdd/2`` plus and minus 50 mV on nodes that each carry the gate of a 700 um switch, ``disable`` is released with a 40 ps edge that crosses ``vdd/2`` at 70 ps, and ``regen_ps`` is the time from that crossing until ``da`` is 0.9 ``vdd`` above ``db``. The row ``latch_disabled`` holds ``idd_disabled_ua`` at 27 C to the latch's share of the power-down budget below, so the whole bench runs at 27 C at each corner's process and supply.

.. list-table:: Power-down budget at 27 C, both supplies
   :header-rows: 1

   * - Part
     - Share
   * - cascode stacks of both branches, from ``vpa``
     - 1.5 uA
   * - two switch drivers, forced
     - 1.0 uA
   * - cascode bias inverters and dividers
     - 1.0 uA
   * - bank and its bit buffers
     - 0.5 uA
   * - sequencer
     - 0.5 uA
   * - phase-holding latch, disabled
     - 0.25 uA
   * - unassigned
     - 0.25 uA
   * - ``pdown_idd``
     - 5 uA

The shares are allocations, not measurements. The review of the sequencer measured under 0.2 uA at ``tt`` and about 0.6 uA at ``ff`` for lumped stacks of the whole amplifier at 27 C.

Figures of ``signoff run signoff/rflib.toml`` on the RC-extracted ``latch_ref``, 2026-12-22, all at 27 C:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss_hot``
     - ``ff_cold``
   * - ``idd_disabled_ua``
     - 0.0012
     - 0.00006
     - 0.0079
   * - ``regen_ps``
     - 452
     - 659
     - 347

``latch_disabled`` is met, 31 times under its share at ``ff_cold``. Nearly all of the current is the leakage of the off series NMOS, which holds ``sn`` while both NMOS of the pair are on. The study drew 2968 uA from the same forced nodes with no disable (``study/latch_force.sp``). Regeneration into the switch gates takes about one LO period, so the latch holds the phases against slow drift and mismatch and leaves each edge to the drivers.

Tests of the pair
~~~~~~~~~~~~~~~~~

``tests/cross_pair.test`` refuses each parameter of ``cross_pair`` just past its limit (among them 6 fingers, which cannot be common-centroid, and a PMOS finger of a latch past the latch-up reach), an unknown key, the kit ``nokit``, a garbled line and a missing file, and checks that the values just inside the same limits pass. A bus of 30 um is refused for its reach, not its width. The pattern is checked for every allowed finger count up to 64 in one and two rows. The test builds ``xpair_ref``, a one-row PMOS pair of four 1.5 um by 0.2 um fingers with two dummies at each end (``xp_pmos_one_row``), ``latch_ref`` and a two-row latch of 1.0 um by 0.15 um with ratio 3, series 1.5 and no dummies (``lt_two_rows``), and reads each back through Magic's extraction with the position of every device. Each must be clean in Magic's DRC and pass the ring check, and each pair must have ``fingers`` fingers on A (gate on ``db``, drain on ``da``) and on B (the reverse), the dummies on its source, the centroids of A and B within 5 nm in both axes, fingers of the drawn size, and nothing else on ``da`` and ``db``. In a latch, the devices on ``sn`` must be the NMOS pair, its dummies and the series NMOS on ``disable_n`` to ``vss``, and likewise on ``sp`` with the series PMOS on ``disable`` to ``vdd``, with nothing else on either rail. The KLayout deck of ``signoff`` was also run once on the two test cells and found nothing. Editing the generator once to draw ABAB in place of ABBA made the pattern test and the centroid tests of the one-row cells fail (by 1.16 um and 1.02 um in x), and the edit was undone. The two-row cells, ``xpair_ref`` and ``lt_two_rows``, stayed common-centroid under that edit, as they should, because each second row is the complement of the first.

``tests/xpair_bench.test`` runs both benches on stand-ins (``tests/cases/xpair/``, ``tests/cases/latch/``). Ideal currents of 101 uA and 99 uA must read +2.00 %, and -2.00 % swapped, and a copy of the bench with the deliberate bug of ``tests/faults/xpair_sense.patch``, which takes B less A, must read -2.00 % for the first. A pair whose drains reach nothing prints no mismatch. Currents of 1, 2, 0.5 and 0.25 uA from the four inputs held at ``vdd`` must add to 3.750 uA, without 4 uA from ``disable_n``, which the bench holds at ``vss``. Nodes that follow ramps through 1 ohm must read 386.4 ps from the release, the time worked out from the ramps, and a latch that settles against its initial difference prints no time.

Tank efficiency against loaded Q
--------------------------------

The amplifier's operating point rests on a result of the current-mode class-D power amplifier dissertation (Chapter 2, section 2.4): with a lossy tank inductor, drain efficiency rises as the loaded Q falls, when the tank inductance is raised and its capacitance lowered by the same factor. ``study/tank_q.tcl`` evaluates the closed form, ``study/ideal_switch.tcl`` confirms it in ngspice with ideal switches, and both use the inductor model and the FFT post-processing that every bench of the amplifier will use.

Closed form
~~~~~~~~~~~

The differential tank is the load ``RL`` in parallel with the capacitor ``C`` and the inductor ``L`` with its series loss ``Rp``, tuned to ``f0``. The loaded Q is ``QL = RL / (w0 L)`` and the inductor Q is ``QU = w0 L / Rp``. With ideal switches and chokes that act as current sources, the tank is driven by a square current of the choke current ``I``, whose odd harmonics have amplitudes ``4 I / (k pi)``. With such chokes ``L`` is the tank inductor alone. In the amplifier the chokes are finite and one drain is held low in each half period, so ``L`` is the tank inductor beside one choke, and the studies use that one definition, ``QL = RL / (w0 (Lt || Lc))`` (architecture, Tank capacitance budget). The extracted text of the dissertation lost symbols in equations 2.38 to 2.40, 2.53 and 2.54, so they were rebuilt from the admittance of the tank at harmonic ``k``:

.. code-block:: text

   Z_k / RL     = (1 + j k QU) / (1 - QL QU (k^2 - 1) + j k (QL + QU))
   Re{Z_k} / RL = (1 + QU (QL + k^2 QU)) / (k^2 (QL + QU)^2 + (QL QU (k^2 - 1) - 1)^2)
   Pout         = (8 I^2 RL / pi^2) (QU^2 + 1) / ((QL + QU)^2 + 1)
   Psupply      = (8 I^2 RL / pi^2) sum over odd k of Re{Z_k} / (k^2 RL)
   efficiency   = Pout / Psupply

``Pout`` is the fundamental current's power in ``RL`` alone (equation 2.52, whose last factor is the normalised output power of equation 2.55). The supply delivers what the whole network dissipates, in ``RL`` and ``Rp`` at every harmonic, because the switches and chokes are lossless. The rebuilt forms keep every term that the text still shows, and they meet the statements that the text makes about its curves. ``tests/tank_q.test`` checks each of them:

- With ``QU`` at 1e8 the efficiency equals the lossless-inductor form of section 2.4.1 (equation 2.35, ``Re{Z_k} / RL = k^2 / (k^2 + QL^2 (k^2 - 1)^2)``) within 1e-4 points, and that form rises with ``QL``.
- The real part of the tank at ``f0`` falls as ``QL`` rises and rises with ``QU`` (the text under equation 2.42).
- The efficiency falls as ``QL`` rises from 0.5 for ``QU`` of 5 and 10, and rises with ``QU`` (the text under equation 2.55).
- The share of the network's power at the fundamental is 98.1 % at ``QL`` 1 and ``QU`` 5 (the text under equation 2.56 gives at least 97 % for low ``QL`` and ``QU``). It is 94.9 % at ``QL`` 0.5, so that statement does not hold down to the lowest loaded Q of the table.

The sum runs over the first 1000 odd harmonics. Its terms fall as ``1 / (QL^2 k^4)``, so the part left out is below 1e-9 of the sum for ``QL`` of 0.5 and above at any ``QU``. ``tclsh study/tank_q.tcl point QU QL`` prints the real part of the tank at ``f0``, the normalised output power, the fundamental's share and, on its last line, ``drain_eff_pct``. ``tclsh study/tank_q.tcl table`` writes ``study/tank_q.txt`` for ``QL`` from 0.5 to 10 in steps of 0.25 and ``QU`` of 5, 10 and 20, and the gnuplot script ``study/tank_q.gp``, which draws ``doc/tank_q.png`` when run in ``study/``. Both generated files say so on their first line. The definition of the loaded Q does not bound it by the inductor Q (the current-mode class-D power amplifier dissertation, section 2.3, equation 2.18), so a loaded Q at or above the inductor Q is evaluated like any other. A loaded or inductor Q of zero or below and an argument that is not a number (``nan`` and ``inf`` among them) are refused.

.. list-table:: Drain efficiency in %, closed form (``study/tank_q.txt``)
   :header-rows: 1

   * - ``QL``
     - ``QU`` 5
     - ``QU`` 10
     - ``QU`` 20
     - lossless
   * - 0.5
     - 86.6
     - 90.6
     - 92.9
     - 95.4
   * - 1
     - 82.3
     - 89.4
     - 93.7
     - 98.4
   * - 2
     - 71.8
     - 83.0
     - 90.5
     - 99.6
   * - 4
     - 56.4
     - 71.5
     - 83.3
     - 99.9
   * - 6
     - 46.4
     - 62.7
     - 76.9
     - 99.9
   * - 10
     - 34.2
     - 50.2
     - 66.7
     - 100.0

.. figure:: tank_q.png

   Drain efficiency against loaded Q: the closed form (lines, ``study/tank_q.tcl table``) and the ideal-switch amplifier in ngspice (points, ``study/ideal_switch.tcl``), drawn by ``study/tank_q.gp``.

With the specification's inductor Q of 10 the tank alone costs 17 points at a loaded Q of 2 and 11 points at a loaded Q of 1. Below a loaded Q of about 0.75 the harmonics' share in the load grows faster than the inductor's loss falls, so the curve for ``QU`` 20 peaks at 93.8 % near ``QL`` 0.75 and drops to 92.9 % at 0.5. The loaded Q of the amplifier is bounded from below by the harmonic content that the FFT agreement row allows and by the drain capacitance that the tank must hold (architecture, Tank capacitance budget), not by this curve.

Ideal-switch confirmation
~~~~~~~~~~~~~~~~~~~~~~~~~

``study/ideal_switch.sp`` is the amplifier with ideal switches: two ngspice switches (``ron`` 1 mohm, ``roff`` 1 Gohm) driven in antiphase by one ideal 2.45 GHz pulse, the tank inductor of ``bench/inductors.lib`` with ``QU``, a 100 ohm differential load, ``vpa`` at 0.6 V and two chokes of 2 uH. ``study/ideal_switch.tcl`` sets ``L = RL / (QL w0)`` and the capacitor to match at each point, runs the deck in ``build/study/ideal_switch``, passes the load voltage to ``bench/fft.py`` over the window that the deck prints, and writes ``study/ideal_switch.txt``. Drain efficiency is the FFT's output power over the mean power drawn from ``vpa``.

The comparison is kept like for like with the closed form as follows:

- The chokes are lossless (the model with a Q of 1e12).
- The two chokes in series lie across the tank as a 4 uH inductor. The capacitor is set to resonate with the tank inductor in parallel with it, so that the tank is tuned to ``f0`` as with current-source chokes. What is left is a small error at the harmonics that halves as the chokes double: at ``QU`` 10 and ``QL`` 0.5 the simulated efficiency was 0.037, 0.020 and 0.010 points above the closed form with chokes of 1, 2 and 4 uH (the deck run once for each choke value, with ``lchoke`` changed in a copy, 2026-12-22).
- The switch resistance carries twice the choke current half the time. At 1 mohm it dissipates a few uW, less than 1e-4 of the supply power, which is not accounted for.
- Both switches change state at the same time point, because each compares the one drive with the same threshold with the opposite sign. Neither overlap nor gap is left to discharge the tank or to cut the choke current.
- The chokes start at the lossless amplifier's current, ``pi^2 vpa / (4 RL)`` = 14.8 mA, and the run lasts 2000 periods. The window is the last 20 periods, from 800 ns. The run counts as settled only if the supply power moved by less than 0.01 % over the 100 periods before the window. The chokes' time constant is about 50 ns, so the start does not set the result.

The tolerance is 0.05 points. It holds the chokes' residual error (0.020 points at the lowest loaded Q), the settling limit (0.01 % of power) and the FFT's own error (below 0.001 dB on the test sines, 0.02 % of power), with room for the step size. Every point is within it (``tclsh study/ideal_switch.tcl``, 2026-12-22, 117 CPU-seconds for the 18 points):

.. list-table:: Ideal switches against the closed form (``study/ideal_switch.txt``)
   :header-rows: 1

   * - ``QU``
     - ``QL``
     - Closed form (%)
     - Simulated (%)
     - Difference (points)
     - FFT less average (dB)
     - HD3 (dBc)
     - Drain peak (V)
   * - 5
     - 0.5, 1, 1.5, 2, 3, 4
     - 86.59, 82.27, 76.84, 71.77, 63.20, 56.40
     - 86.61, 82.27, 76.84, 71.77, 63.20, 56.40
     - +0.020 to -0.004
     - -0.244 to -0.015
     - -13.2 to -25.2
     - 1.738 to 1.872
   * - 10
     - 0.5, 1, 2, 4, 6, 8
     - 90.64, 89.40, 83.03, 71.52, 62.68, 55.77
     - 90.66, 89.40, 83.03, 71.52, 62.68, 55.77
     - +0.020 to -0.003
     - -0.225 to -0.004
     - -13.6 to -31.1
     - 1.747 to 1.882
   * - 20
     - 0.5, 1, 2, 4, 6, 10
     - 92.92, 93.66, 90.49, 83.25, 76.92, 66.70
     - 92.94, 93.67, 90.49, 83.25, 76.92, 66.70
     - +0.020 to 0.000
     - -0.216 to -0.002
     - -13.8 to -34.6
     - 1.749 to 1.884

The largest difference, +0.020 points, is at the lowest loaded Q for every inductor Q, where the chokes' error is largest. The output power is 12.05 to 12.51 dBm against the 12.5 dBm of the ideal circuit, and the drain peak rises from 1.74 V at ``QL`` 0.5 to 1.88 V, which is ``pi vpa``, as the half sine sharpens. The chokes here have no DC resistance, which is why the peak is far above the 1.3 V limit (review R5).

The FFT's output power is below the time-averaged load power by the harmonics' share (review R10). At a loaded Q of 0.5 the difference is 0.22 to 0.24 dB, past the 0.2 dB row, and at a loaded Q of 1 it is 0.08 to 0.10 dB. With ideal switches the row therefore floors the loaded Q between 0.5 and 1. The amplifier's devices add harmonic content of their own, so its floor is set in the sizing study.

``tests/ideal_switch.test`` runs the deck at ``QU`` 10 and ``QL`` 2 and requires the point within the tolerance, settled, and with the FFT within 0.1 dB of the average. A difference or drift 0.001 past its limit, of either sign, is a problem, and a deck or ``fft.py`` run that leaves out a figure or a run folder without the load voltage fails.

Inductor model
~~~~~~~~~~~~~~

``bench/inductors.lib`` holds the specification's lumped model of the tank and choke inductors, ``ind_lumped a b l=1n q=10 f0=2.45g ic=0``: the inductance in series with ``R = 2 pi f0 l / q``, the same resistance at DC. A 10 nH inductor has 15.39 ohm. ``ic`` is the current from ``a`` to ``b`` that a transient with ``uic`` starts from. Every bench of the amplifier includes it, and the inductors stay ports of the macro. ``tests/inductors.test`` drives 1 A into a 10 nH model with the default Q and an 8 nH model with Q 20, and reads Q 10.0 and 20.0 within 1 % at 2.45 GHz in an AC run, 10 nH back from the reactance, and 15.394 ohm and 6.158 ohm at DC, the formula's values.

FFT post-processing
~~~~~~~~~~~~~~~~~~~

``bench/fft.py`` (numpy and scipy) reads the differential load voltage that a deck writes with ``wrdata FILE v(outp)-v(outn)``, two columns of time and voltage:

.. code-block:: text

   python3 bench/fft.py FILE --start SECONDS --periods N [--f0 2.45e9] [--rl 100] [--points 256]

The window starts at ``start`` and holds ``N`` whole RF periods, as the deck names them. The waveform is resampled on a uniform grid of ``points`` samples a period by a cubic spline through the raw points within one period of the window, and the window's FFT gives the harmonics at bins ``N``, ``2N`` and so on.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``pout_dbm``
     - fundamental into the load, ``A1^2 / (2 RL)``
   * - ``pload_dbm``
     - time-averaged load power, ``mean(v^2) / RL`` over the window
   * - ``pout_fft_err_db``
     - ``pout_dbm`` less ``pload_dbm``, negative by the harmonics' share
   * - ``hd3_dbc``
     - third harmonic against the fundamental

A time written twice at a breakpoint keeps its later value. The script exits non-zero, with one line that names the file and, for a bad line, its number, on a missing or empty file, a line that is not two numbers, a time that goes back, a file that starts after or ends before the window (by more than 1e-6 of a period or the 9-digit precision of the written times, whichever is larger), fewer than 8 raw points a period in the window, a period count that is not a positive whole number and a window without a fundamental.

``tests/fft.test`` runs it on waveforms written by ``tests/cases/fft/make_cases.tcl``. A 1 V sine into 100 ohm reads 6.9897 dBm, the hand value, with the FFT and the average equal. A 1 V fundamental with a third harmonic of 0.1 V on an uneven time grid reads -20.0006 dBc and an FFT-to-average difference of -0.0432 dB, which is ``10 log(1 / 1.01)``. A window that covers only part of a file reads the waveform inside it, 64 and 1024 points a period agree within 0.01 dB, and each bad input above, with a file 1 % of a period short and one at 7.9 points a period beside passing files at the limits, fails. Copies of the script with the deliberate bugs of ``tests/faults/fft_half_amplitude.patch`` (the one-sided spectrum without its factor of 2) and ``tests/faults/fft_hd3_sense.patch`` (the fundamental over the third) read the sine 6.02 dB low and the third at +20.0 dBc, and the figures above refuse both.

Stress monitor
~~~~~~~~~~~~~~

``bench/stress.tcl`` finds the largest voltage between any two terminals of any device over a window of a transient. It reads the netlist of cells that ``signoff`` hands a bench, follows every instance of those cells in the deck through the hierarchy, and lists each MOS transistor with drain, gate, source and bulk (the n-well of a PMOS), each ``cap_cmim`` with its plates and each ``rppd``, ``rsil`` and ``rhigh`` with its ends and body, on the sub-nets that the RC extraction gives each terminal. Extracted resistors and capacitors are wiring and are passed over, and any other element line fails the run, naming the line. Every pair of distinct nets of a device is measured once: the monitor saves exactly those nets before the deck's ``tran``, and after it takes the greatest of the absolute difference of each pair over the window that the deck names as ``stress_from`` and ``stress_to``. A deck that measures other nodes saves them itself.

As a command bench (``tclsh bench/stress.tcl DECK``) it writes the deck with the header and the netlist into the run folder, runs ngspice there, passes on the deck's own figures, and prints ``vpeak_v`` with the device and the pair that set it and the ten worst pairs. In that list the sub-nets of one extracted net, and one pair in instances of a cell side by side on the same outer nets, take one place. A study deck that instantiates several cells carries the monitor's lines itself, from the netlists of ``signoff extract``, and its post reads the peaks from the run folder (``stress::folder``). The run fails when a file is missing, a line is unparsed, ngspice reports an error or a failed measurement, or a pair has no peak.

``tests/stress.test`` runs the monitor on stand-in models made of resistors, with nets driven by sources of known waveform: sines of 0.8 and 0.5 V in antiphase across a capacitor read 1.3 V within 1 mV and name that device and pair, two devices with peaks of 1.2 and 1.3 V give the greater in both orders of the netlist, pulses outside the window are not counted, nested cells map their ports to the parent's nets and ground reads 0, an RC-extracted netlist with continuation lines is read with its wiring passed over, and the deck's own figures pass through. A missing netlist or header, a diode, an instance of an unknown model, a deck without its window, a measurement on a missing node and a deck without devices each fail, and the reader of the peaks refuses a missing, garbled or doubled line.

Retune picker
~~~~~~~~~~~~~

``bench/picker.tcl`` holds the rule that the amplifier's retune and the switch-sizing study share. Among the points whose output power meets the floor, whose drain peak is at or below the bound and whose FFT-to-average difference is within the agreement either way, ``pick_point`` keeps the most efficient, and of two equally efficient points the one with the lower peak. Efficiency and peak rise together as the tank capacitance falls, so the most efficient point is often the one that breaks the bound (review R4). The script form reads a table with a header line naming at least ``name``, ``eff``, ``pout``, ``vpeak`` and ``err``:

.. code-block:: text

   tclsh bench/picker.tcl FILE --pout-min DBM --vpeak-max V --err-max DB

It prints ``pick = NAME``, or ``pick = none``. Every number, in the table, in the options and in the points given to ``pick_point``, must be a plain decimal (``[+-]`` digits, an optional point and exponent, as ``bench/fft.py`` reads). Leading zeros are read as decimal, so ``067`` is 67 and not the octal 55 that Tcl's ``expr`` would take, and ``0x10``, ``nan``, ``inf`` and a field with spaces are refused, naming the field and line.

``tests/picker.test`` holds the case of five bank codes in which the most efficient breaks the peak bound, in both orders, a point 0.001 past each limit beside one exactly at it, ties, a table with code 7 at ``067`` and code 8 at 65.4 (code 7 is picked in either row order), a power of ``010`` kept against a 9 dBm floor, the refused forms above, and missing or garbled tables and options. It also applies ``tests/faults/retune_worst.patch``, a copy of the picker that keeps the least efficient point, and requires the wrong pick.

Study runners
~~~~~~~~~~~~~

``study/runs.tcl`` holds what the studies share: running a deck in ngspice beside the kit's ``.spiceinit``, reading the ``name = value`` figures of a run folder, the ``tran`` bench's post (the load's spectrum through ``bench/fft.py``, drain efficiency, PAE and ngspice's own CPU time), and ``sweep_batch``, which runs ``signoff sim`` of one bench over a grid of one parameter for several decks at once and, with ``-reuse``, reads a job back when its deck, corners, grid and stamp are those of its last run. A study sources it and sets its own ``config``, ``work`` and ``reuse``. It also holds the switch sizing's driver family, from which the sizing and the operating point's width comparison draw each width's driver. ``tests/runs.test`` holds PAE against its hand value, with both supplies counted, the agreement farthest from zero in either order, the driver netlist of the generator's plan, a width that is not seven slices of whole fingers refused, and ``sweep_batch`` with a stand-in ``signoff`` on the path: each job's figures in order, a reused job read and not run, a changed grid run again, a whole-number value read from the folder that ``signoff`` names as a float, and a run that does not finish failing the batch.

Switch sizing
-------------

``study/switch_sizing.tcl`` sizes the switches against the power that their gates take, with the stacks extracted and a real driver in each branch. It sweeps the device width per branch over 420, 560, 700, 840 and 980 um, seven slices of 6 to 14 fingers of 10 um, each slice a stack of the finger width chosen above (``study/switch_sizing/stack_*.tcl``). Each branch has its own driver from the ``driver`` generator, run as the schematic of the generator's own plan: two stages, a NOR with its force at ``vdd`` and the force device at the rail (``series_force`` 3) and an inverter, whose final NMOS has as many fingers as a slice has switch fingers. The driver is therefore scaled with the switch. The transient ``study/switch_sizing_tran.sp`` is the amplifier's point of the gate-poly run with the corner's ``vpa``: 8 nH chokes, a tank inductor of 14 nH (11 nH at 840 um and 8.5 nH at 980 um, where the drains' small-signal capacitance alone is more than 14 nH resonates with beside the chokes), the cascode gates at 1.0 V, the 100 ohm load and ideal LO phases of 40 ps edges, measured over periods 12 to 20 from a DC start. The study runs it with ``signoff sim`` in the configuration ``study/switch_sizing.toml`` at ``tt``, ``ss_hot`` and ``ff_cold``, over added tank capacitance from 0.02 to 0.30 pF in steps of 0.04 pF, and picks each width's capacitance with the retune rule of ``bench/picker.tcl`` (review R4): the most efficient point at ``tt`` whose output at ``tt`` is at least 8 dBm, whose drain peak at ``ff_cold`` is at most 1.3 V and whose FFT agreement is within 0.2 dB at every corner. The agreement holds at every corner because its row does, and at 420 um and 0.02 pF it is -0.247 dB at ``ss_hot`` while it is -0.162 dB at ``tt``.

The duty cycle at the switch gates moved by several percent with the driver's taper, PMOS ratio and ``series_in``, and by different amounts at each corner: the first stage is a few fingers rounded to whole ones, so a driver scaled in proportion does not keep its duty cycle. A width compared with a driver whose duty is off would be judged on the duty, which moves efficiency and output by more than the width does: in a probe before the study, whose runs were not kept, a driver at 560 um with -5.9 % of duty error read 50.0 % and 7.68 dBm at ``tt`` against 49.8 % and 8.13 dBm for one with -0.5 %. Each width's driver is therefore centred first. Every candidate of taper 4, 5, 6, 8 and 10, PMOS ratio 1.75 to 3.0 in steps of 0.25 and ``series_in`` 1.5, 2 and 3 runs at the three corners on a lumped load (``study/switch_sizing_duty.sp``: the LO, the driver and one device of the kit's model as wide as a branch's switches, its drain at 0.45 V), about 0.4 s a run in one thread. The four of least worst duty error run in the amplifier at the three corners with 0.14 pF added, and the width's driver is the one of least driver power at ``tt`` among those within 0.5 % of duty at every corner there, or the one of least worst error if none is. The generator draws 402 of the 450 candidates and refuses 48, because a first stage of one or two fingers with a high ratio puts a PMOS finger past the 20 um latch-up reach. ``study/switch_sizing_centring.txt`` lists 400 of the 402 with their figures. The other two (taper 10, ratio 3.0 and ``series_in`` 3 at 420 and 560 um) leave switch gates that do not cross ``vdd``/2 twice in the window at ``ss_hot`` and are listed with the refusals in ``study/switch_sizing.txt``. For the 20 drivers run in both, the lumped load's duty error differs from the amplifier's by up to 1.0 % at ``tt``, 2.2 % at ``ss_hot`` and 0.5 % at ``ff_cold`` (``study/switch_sizing.txt``), because the switch's drain couples into its gate in the amplifier. The lumped load screens and the amplifier decides for that reason.

A pick is eligible for the decision when its duty error is within 1 % and its output at least 6 dBm at every corner; 1 % leaves room for three sigma of the 40 mismatch samples of the ``duty_err`` row, about 0.7 % for ``drv_ref`` (Reference driver). The width of the eligible pick of highest PAE at ``tt`` is chosen. At that width the final stage's finger width, 6 um in the sweep, is tried at 4 and 5 um with the centred taper, ratio and ``series_in``; 7 um is refused by the generator at a ratio of 3. The chosen point is then run once more with the driver extracted from its own layout (``cells/drv_pa.tcl``).

.. list-table:: Each width's pick with its centred driver, extracted stacks and schematic drivers, the tank inductor beside 8 nH chokes (a loaded Q of 1.28 at 14 nH) (``tclsh study/switch_sizing.tcl``, 2026-12-22)
   :header-rows: 1

   * - Width (um)
     - Driver: taper, ratio, ``series_in``
     - Added (pF)
     - Output at ``tt`` (dBm)
     - Output at ``ss_hot`` (dBm)
     - Drain efficiency at ``tt`` (%)
     - Driver supply at ``tt`` (mW)
     - PAE at ``tt`` (%)
     - Drain peak at ``ff_cold`` (V)
   * - 420
     - 6, 2.5, 1.5
     - 0.14, its highest output, no pick
     - 7.926
     - 6.427
     - 49.67
     - 7.13
     - 30.92
     - 1.313 (1.243 to 1.384 over the grid)
   * - 560
     - 4, 3.0, 2.0
     - 0.10
     - 8.269
     - 7.141
     - 50.06
     - 10.23
     - 27.09
     - 1.290
   * - 700
     - 4, 3.0, 1.5
     - 0.02
     - 8.390
     - 7.374
     - 48.72
     - 12.70
     - 24.51
     - 1.277
   * - 840
     - 4, 3.0, 2.0
     - 0.02
     - 8.401
     - 7.484
     - 45.87
     - 15.33
     - 21.27
     - 1.266
   * - 980
     - 5, 2.5, 2.0
     - 0.02
     - 8.359
     - 7.496
     - 42.89
     - 16.81
     - 19.82
     - 1.259
   * - 560, final stage of 5 um fingers
     - 4, 3.0, 2.0
     - 0.10
     - 8.223
     - 7.037
     - 49.63
     - 9.57
     - 27.81
     - 1.286
   * - 560, final stage of 4 um fingers
     - 4, 3.0, 2.0
     - 0.06
     - 8.190
     - 6.902
     - 49.00
     - 8.86
     - 28.64
     - 1.299

.. figure:: switch_sizing.png

   Drain efficiency, PAE, driver supply and output at ``tt`` of each width's pick, drawn by ``study/switch_sizing.gp`` from ``study/switch_sizing.dat``, both written by ``study/switch_sizing.tcl``.

No point at 420 um reaches 8 dBm at ``tt``: the best is 7.93 dBm with its centred driver, and 7.98 dBm with another of its screened drivers (taper 4, ratio 2.5, at 0.14 pF). From 560 um up the driver's supply grows with the width, 10.2 to 16.8 mW, while drain efficiency falls, 50.1 % to 42.9 %. On-resistance is not what limits efficiency: of the 2.96 mW that the stacks take at 560 um, 0.77 mW is taken while the switch gates are fully on, and the rest at the edges, where the stacks charge and discharge the drains; that rest grows with width from 2.2 to 3.4 mW while the on part falls from 0.77 to 0.43 mW. From 700 um up the drain peak at ``ff_cold`` stays under 1.3 V at every added capacitance of the grid, so the pick is the grid's lowest point, 0.02 pF. The sizing chose its inductors by the small-signal capacitance. By the large-signal drain charge (Operating point, Drain charge), 14 nH beside 8 nH resonates with 829 fF, while one drain of 560 um holds 974.8 fF and one of 700 um 1217.4 fF at ``tt``. 420 um passes that resonance from about 0.10 pF added, and 840 um at 11 nH (911 fF) and 980 um at 8.5 nH (1024 fF) are past theirs too. Each width was therefore compared at its own detuning, and the operating-point study compares 420, 560 and 700 um again at equal tuning (Operating point, Widths at equal tuning). The full table of each width, with the agreement and duty error at each corner, the loss split and the CPU seconds of each run, is ``study/switch_sizing.txt``. The whole study took 210.8 CPU-minutes and 30 min 3 s on the eight cores (``tclsh study/switch_sizing.tcl`` under ``/usr/bin/time``, every run made again, 2026-12-22): 1206 lumped runs, 60 amplifier runs for the centring, 168 for the sweeps and 3 with the extracted driver. With ``-reuse`` it reads a sweep again instead of running it when its deck, corners and grid are those of the last run; the run above did not use it, and its figures are those of earlier runs with ``-reuse`` to the last digit.

Decision
~~~~~~~~

The switch is 560 um a device: seven slices of 8 fingers of 10 um by 0.13 um in each branch, with a tank inductor of 14 nH and 0.06 pF added at the nominal point. The branch driver is ``drv_pa`` (``cells/drv_pa.tcl``, ``spice/drv_pa.spice``): two stages, taper 4, a final inverter of 32 um NMOS (8 fingers of 4 um in two rows) and 96 um PMOS (``ratio`` 3.0), and a first-stage NOR of 8 um NMOS with a 48 um ``in`` PMOS (``series_in`` 2) and a 72 um force PMOS at ``vdd`` (``series_force`` 3). Its area is 751 um2, against 1521 um2 for ``drv_ref``, and its extracted netlist holds 30 transistors against 230. The stage count was not swept: the generator allows 1 to 8, one stage would leave the LO to charge the switch gates, and each stage more adds its own capacitance to the driver's supply. The driver stress study later mended ``drv_pa`` for the stress row (Amplifier's driver), and ``cells/drv_pa.tcl`` now holds the mend, which ``signoff/rflib.toml`` signs off with its own bench. The figures of this section and of the operating point's sweeps are those of the switch sizing's driver.

.. list-table:: The chosen point with ``drv_pa`` extracted too (``tclsh study/switch_sizing.tcl``, 2026-12-22)
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss_hot``
     - ``ff_cold``
     - Row
   * - Output (dBm)
     - 8.122
     - 6.684
     - 8.946
     - ``pout_typ`` at least 8 at ``tt``; ``pout`` at least 6
   * - Drain efficiency (%)
     - 48.37
     - 44.33
     - 50.50
     - ``drain_eff`` at least 35
   * - PAE (%)
     - 28.08
     - 25.53
     - 29.29
     - ``pae`` at least 25, stretch
   * - FFT less average (dB)
     - -0.045
     - -0.100
     - -0.032
     - ``pout_agreement`` within 0.2
   * - Drain peak (V)
     - 1.172
     - 1.015
     - 1.294
     - ``vpeak`` at most 1.3, over every device pair in ``stress``
   * - Duty error at the switch gates (%)
     - +0.95
     - -0.98
     - +0.72
     - ``duty_err`` within 2 at three sigma of 40 samples
   * - HD3 (dBc)
     - -20.8
     - -16.8
     - -24.0
     - ``hd3`` at most -30, stretch
   * - Driver supply (mW)
     - 9.02
     - 7.11
     - 10.50
     -

The margins at this point are 0.12 dB on ``pout_typ``, 0.68 dB on ``pout`` at ``ss_hot``, 9.3 points on ``drain_eff``, 0.10 dB on the agreement and 6 mV on the drain peak at ``ff_cold``. The duty error leaves about 1 % on either side for the spread of the 40 samples. The PAE stretch row is met at every corner, by 3.1 points at ``tt``, against 20.5 % with ``drv_ref`` at 700 um (gate poly run above): the two drivers draw 9.0 mW at ``tt`` against 17.7 mW. The HD3 stretch row is not met at any width or point of the sweep (-14.7 to -22.3 dBc at ``tt`` over the 56 points). The loaded Q of this tank is 1.28, from ``RL / (w0 (Lt || Lc))`` with 14 nH beside 8 nH (architecture, Tank capacitance budget). A square current through a parallel tank of that loaded Q, holding 1.30 times its resonant capacitance as the 560 um pick does (974.8 fF of devices and 0.10 pF added against 829 fF), puts the third harmonic 22.3 dB below the fundamental, against -21.2 dBc measured at ``tt`` at the pick. The third harmonic is therefore the tank's attenuation of a square-wave current and little else. The same form reaches -30 dBc only at a loaded Q of 3.94 even at resonance, where the closed form gives 71.8 % tank efficiency at an inductor Q of 10, against 87.7 % at 1.28 (Tank efficiency against loaded Q, ``tclsh study/tank_q.tcl point 10 Q``). The extracted driver cost 0.07 dB of output and 0.6 points of PAE at ``tt`` against its schematic, and moved the duty error at ``ss_hot`` from -0.08 to -0.98 %. The gate poly, which the extracted stacks leave out, costs about another 0.05 dB (gate poly run above), so the amplifier's own bank, wiring and code step must fit in about 0.07 dB at ``tt``: the operating-point study takes the tank inductor and the added capacitance again with the amplifier's bank, and may trade PAE for output there, for example with the 5 um final stage (0.03 dB more output and 0.8 points less PAE on the schematic driver).

Both hand checks at the chosen point are within their bounds, which the study fixes before it runs and tests. The loss while the gates are fully on, 0.687 mW, is 1.015 times the branch's on-resistance (2.850 ohm, seven slices at the cascode bias, from ``study/switch_sizing_dc.sp``) times the drain current's square over the same time, 0.677 mW; the bound is 0.8 to 1.25. The drivers' supply, 8.86 mW on the schematic driver, is 1.274 times ``C vdd^2 f`` of both branches, 6.95 mW from 985 fF a branch: the switch gates of seven slices and the final stage's gates and drains and the first stage's drains on ``n1``, each the mean of the kit's model at its two levels at 2.45 GHz. The bound is 0.9 to 1.4. The rest is the crowbar current of the two stages and the switch drain's coupling into its gate, which the hand value leaves out. ``tests/switch_sizing.test`` holds the study's measurement code to cases just past each bound, the choices of pick, width and centred driver with unequal values in both orders, and missing and garbled input, and runs the transient deck on stand-ins (``tests/cases/switch_sizing/``): a branch of 1 ohm reads its on-part loss as 1 ohm times the current's square within 1 %, two 1 kohm driver loads read 2.88 mW, the LO's 1 kohm loads read their hand value of 1.346 mW, and an LO of 48 % and 52 % reads -2.00 % and +2.00 % of duty error. The sweep runner, which the operating-point study shares, is run with a stand-in ``signoff`` (``tests/cases/switch_sizing/fake``): each job's figures come back by corner and value in order, a job is read again under ``-reuse`` only while its deck, corners and grid are unchanged, a whole-number value is found in the folder that ``signoff`` names as a float, and a run that does not finish fails the batch.

Operating point
---------------

The switch sizing fixed the devices and the driver. ``study/operating_point.tcl`` fixes the rest of the operating point on the same extracted stacks and ``drv_pa``: the tank inductor, the chokes, the cascode bias, the feed and the amplifier's bank, with the tank's capacitance budget and the decision on the cascode's well.

Drain charge
~~~~~~~~~~~~

The tank must hold the charge that the off drain takes over its swing, which is not the small-signal capacitance at the mean drain voltage. ``study/drain_charge.tcl`` measures it on one RC-extracted slice of each width of the sizing study, with ``signoff sim`` in the configuration ``study/drain_charge.toml`` at the three corners, and writes ``study/drain_charge.txt``. In ``study/drain_charge.sp`` the switch gate, source and bulk are at ``vss``, the cascode gate is at ``vdd`` times 1.0/1.2 as the bias divider sets it, and the drain rises from a settled DC state at 0 V as the first quarter period of a 2.45 GHz sine, to 1.2 V and in a second instance to 1.3 V. The charge is the integral of the drain source's current, and the large-signal capacitance is that charge over the peak. The on switch grounds the midpoint every half period, so the off cascode recharges it from the drain each time, up to about the bias less a threshold. The midpoint's capacitance is therefore part of the drain's charge.

.. list-table:: Large-signal drain capacitance of a device of seven slices, to 1.2 V (``tclsh study/drain_charge.tcl``, 2026-12-23, 0.9 CPU-minutes)
   :header-rows: 1

   * - Width (um)
     - ``tt`` (fF)
     - ``ss_hot`` (fF)
     - ``ff_cold`` (fF)
     - fF/um at ``tt``
     - Midpoint at the peak, ``tt`` (V)
   * - 420
     - 732.4
     - 691.4
     - 775.6
     - 1.744
     - 0.598
   * - 560
     - 974.8
     - 920.1
     - 1032.3
     - 1.741
     - 0.599
   * - 700
     - 1217.4
     - 1149.1
     - 1289.3
     - 1.739
     - 0.600
   * - 840
     - 1460.3
     - 1378.5
     - 1546.6
     - 1.739
     - 0.601
   * - 980
     - 1703.6
     - 1608.2
     - 1804.2
     - 1.738
     - 0.602

The figure is 1.74 fF a micrometre of device width at ``tt``, within 0.4 % from 420 to 980 um, against about 1.0 fF for the small-signal figure of ``bench/stack.sp`` at 0.6 V. It follows the cascode bias, which sets the midpoint's final voltage: 1.64 fF/um at ``ss_hot`` and 1.84 fF/um at ``ff_cold``. Over a 1.3 V swing the charge per volt is 4 % lower, and the midpoint rises only 11 mV more, from 0.599 to 0.610 V at ``tt``.

The script checks the 560 um slice at every corner against a hand value from the kit's PSP terms of ``sg13_lv_nmos``, and the hand value does not take the midpoint from the run. The slice's cascode is simulated alone on the kit's model in a DC run, with its gate at the designed bias of ``vdd`` times 1.0/1.2, its drain at 1.2 V and its bulk at 0 V. The midpoint is the source voltage at which the cascode's current falls to the midpoint's capacitance at 0 V times the source voltage's rise for each factor e of current, over the quarter period, because a node charged through a device in weak inversion draws about that current at the end of the quarter. A threshold read from the model would not do: the run leaves the midpoint about 70 mV past it. The drain's and midpoint's junctions (bottom, STI edge and gate edge, each with its grading coefficient and built-in voltage at the corner's temperature) are integrated to their final voltages over the extracted areas and perimeters, and the overlaps are charged to the model's bias-dependent overlap voltage. The outer fringe, the extracted wiring to held nets and the cascode's inversion charge, which the same DC run integrates from the model's gate capacitances, are added. A capacitor between drain and midpoint stores no charge taken from the drain's source and is left out. At ``tt`` the hand value is 166.6 fC against 167.1 fC measured, a ratio of 1.003, and 1.001 to 1.006 over the corners. The cascode alone puts the midpoint at 0.5975 V at ``tt``, within 5 mV of the run's at every corner. The script holds the ratio within 0.95 to 1.05 and the midpoint within 0.05 V. Both bounds were chosen after the clean run had been seen, and they replace the earlier 0.8 to 1.25, against which the earlier hand value read 0.918 with the run's own midpoint (review R21). ``tests/drain_charge.test`` applies ``tests/faults/drain_charge_gate_vdd.patch``, a copy of the deck with the cascode gate at ``vdd``, and runs it with the clean deck on the 560 um slice at ``tt`` (about 9 CPU-seconds): the copy reads 195.3 fC against the same hand value, a ratio of 1.172, and its midpoint is 0.161 V above the cascode's own, so it fails both checks, while the clean deck passes. The test file also runs the deck's measurement on stand-ins of an ideal 1 pF capacitor, one behind a resistor and a junction whose charge follows by hand, each within 1 %, checks the hand value against a transient of the kit's model on a small slice within 1 %, and holds both checks to cases just past their bounds and to missing and garbled logs and model files.

Tank inductor, chokes and cascode bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``study/operating_point_tran.sp`` is the transient of the switch sizing with the seven 560 um stacks a branch and ``drv_pa`` extracted, and with the tank inductor, the chokes, the added capacitance, a feed resistor and the cascode bias as parameters. The cascode bias is a fraction of the corner's ``vdd``, as the bias cell's divider will give it: 0.8333 puts the gate at 1.0 V at ``tt``, 0.95 V at ``ss_hot`` and 1.05 V at ``ff_cold``. The deck also prints the mean drain level, the feed current, and the middle of the p branch's off time, against which ``bench/fft.py`` reads the lead of the load voltage's fundamental (``--crest``): a tank tuned to the carrier crests there, and a tank that holds more capacitance lags.

The binding pair of rows is the output at ``tt`` against the drain peak at ``ff_cold``, so each pair of inductors is run with an ideal capacitor between the drains over a grid at ``tt`` and ``ff_cold``, and the study finds where the ``ff_cold`` peak falls to 1.3 V as the capacitance grows, by straight lines between the grid's points. The retune rule picks that point, because efficiency rises as the capacitance falls (with 8 nH chokes it peaks within 0.05 pF of the crossing), and the output at ``tt`` there, less 8 dBm, is the margin left for what extraction has not yet seen. ``study/operating_point.txt`` lists every point with its lead, duty error and CPU time (51 to 114 CPU-seconds a run).

.. list-table:: Where the drain peak at ``ff_cold`` reaches 1.3 V (``tclsh study/operating_point.tcl``, 2026-12-22)
   :header-rows: 1

   * - Tank, chokes
     - Cascode bias at ``tt``
     - Added (pF)
     - Output at ``tt`` (dBm)
     - Margin (dB)
     - Drain efficiency at ``tt`` (%)
   * - 10 nH, 8 nH
     - 1.0 V
     - 0.151
     - 8.108
     - 0.108
     - 47.5
   * - 12 nH, 8 nH
     - 1.0 V
     - 0.083
     - 8.122
     - 0.122
     - 48.0
   * - 10 nH, 7 nH
     - 1.0 V
     - 0.336
     - 8.286
     - 0.286
     - 48.0
   * - 12 nH, 7 nH
     - 1.0 V
     - 0.262
     - 8.307
     - 0.307
     - 48.6
   * - 10 nH, 6.5 nH
     - 1.0 V
     - 0.465
     - 8.327
     - 0.327
     - 47.0
   * - 10.5 nH, 6.5 nH
     - 1.0 V
     - 0.444
     - 8.334
     - 0.334
     - 47.2
   * - 12 nH, 6.5 nH
     - 1.0 V
     - 0.390
     - 8.351
     - 0.351
     - 47.6
   * - 10 nH, 6 nH
     - 1.0 V
     - 0.660
     - 8.272
     - 0.272
     - 43.6
   * - 12 nH, 6 nH
     - 1.0 V
     - 0.592
     - 8.290
     - 0.290
     - 44.0
   * - 10.5 nH, 6.5 nH
     - 0.9 V
     - 0.450
     - 8.250
     - 0.250
     - 48.2
   * - 10.5 nH, 6.5 nH
     - 1.1 V
     - 0.395
     - 8.361
     - 0.361
     - 46.4

The chokes set the margin. Their DC resistance (12.3 ohm at 8 nH, 10.0 ohm at 6.5 nH) sets the mean drain level, and with it the output and the peak together, while the tank's capacitance sets the ratio of the peak to the fundamental: the more capacitance, the later and lower the crest (the lead falls from -18 to -29 degrees from 0.30 to 0.50 pF at 10.5 nH) and the lower the peak for a given output. With 8 nH chokes the drain level is low, so the peak bound is reached with little capacitance and the ratio is high, and only 0.11 to 0.12 dB is left. Smaller chokes raise the level, and the peak bound then calls for more capacitance, which lowers the ratio: 6.5 nH leaves 0.33 to 0.35 dB at 47 to 48 % efficiency. At 6 nH the capacitance needed costs more efficiency than the level gains. The tank inductor moves the crossing by 0.034 to 0.042 pF a nanohenry and the margin by about 0.01 dB a nanohenry, so it is chosen to put the crossing in the middle of the bank (below). A cascode gate of 1.1 V at ``tt`` adds 0.03 dB and costs 0.7 points of efficiency, and leaves 95 mV for the gate's ripple at ``ff_cold`` against 200 mV at 1.0 V. The bias stays at 1.0 V at ``tt``, and 1.1 V is the reserve if the layout costs more than expected.

Widths at equal tuning
~~~~~~~~~~~~~~~~~~~~~~

The switch sizing compared its widths with one tank of 14 nH beside 8 nH chokes, which every width's drain charge puts past resonance by a different amount (Switch sizing). ``tclsh study/operating_point.tcl widths`` compares 420, 560 and 700 um again by this section's method. Each width runs with its RC-extracted stacks and its centred driver of the sizing (``study/switch_sizing.txt``, drawn from the generator's plan, so schematic), the cascode gate at ``vdd`` times 0.8333, chokes of 6.5 nH and of 7 nH and an ideal capacitor between the drains, in the configuration ``study/operating_point_widths.toml``. Its tank inductor (19, 10.5 and 7.3 nH) puts the crossing near the 0.44 pF of 560 um, so that one bank would tune each. The stress monitor watches every device of the stacks, and the crossing is where the worst pair off the switch gate falls to 1.3 V at ``ff_cold`` over a grid of 0.20 to 0.60 pF at ``tt`` and ``ff_cold``. The switch gate's own pairs are left out because the sizing's drivers set them (the crest of review R15, which the mended ``drv_pa`` removes), and they do not move with the tank. Each crossing is then run at the three corners. Every width is thus at the point where the retune would put it, and the detuning that this leaves differs by width: devices and added capacitance hold 1.18, 1.38 and 1.46 times the resonant capacitance with 6.5 nH chokes.

.. list-table:: Each width at the crossing of its peak bound, schematic drivers (``tclsh study/operating_point.tcl widths``, 2026-12-23)
   :header-rows: 1

   * - Width (um)
     - Tank, chokes (nH)
     - Loaded Q
     - Added (pF)
     - Output at ``tt`` (dBm)
     - Output at ``ss_hot`` (dBm)
     - Drain efficiency at ``tt`` (%)
     - PAE at ``tt`` (%)
     - Driver supply at ``tt`` (mW)
     - Duty error, worst corner (%)
     - Switch gate pair at ``ff_cold`` (V)
   * - 420
     - 19, 6.5
     - 1.341
     - 0.299
     - 8.210
     - 6.442
     - 51.46
     - 32.40
     - 7.15
     - +0.61
     - 1.291
   * - 420
     - 19, 7
     - 1.270
     - 0.210
     - 8.133
     - 6.434
     - 51.45
     - 32.19
     - 7.14
     - +0.60
     - 1.291
   * - 560
     - 10.5, 6.5
     - 1.618
     - 0.475
     - 8.468
     - 7.196
     - 48.03
     - 27.01
     - 10.25
     - +0.44
     - 1.302
   * - 560
     - 10.5, 7
     - 1.547
     - 0.347
     - 8.431
     - 7.203
     - 49.41
     - 27.35
     - 10.24
     - +0.41
     - 1.302
   * - 700
     - 7.3, 6.5
     - 1.889
     - 0.575
     - 8.551
     - 7.449
     - 44.74
     - 23.84
     - 12.71
     - -0.61
     - 1.302
   * - 700
     - 7.3, 7
     - 1.818
     - 0.422
     - 8.531
     - 7.467
     - 46.72
     - 24.36
     - 12.70
     - -0.67
     - 1.302

At every crossing the stacks' worst pair off the gate is the drain against the substrate, 1.2993 to 1.2997 V at ``ff_cold``. Every variant meets the sizing's eligibility (output at least 8 dBm at ``tt`` and 6 dBm at every corner, duty within 1 %), and by the sizing's rule, the eligible pick of highest PAE at ``tt``, 420 um wins: 32.4 % against 27.4 % at 560 um and 24.4 % at 700 um. With 6.5 nH chokes its drain efficiency is 3.4 points higher than at 560 um, of which the tank's lower loaded Q accounts for about a third (87.3 % against 85.5 % by the closed form at an inductor Q of 10), and its drivers draw 3.1 mW less. The width stays at 560 um nevertheless, because of the output. The plan leaves about 0.3 dB at ``tt`` for extraction, the real driver and the code step (architecture, Operating point and the stress window). 420 um is 0.21 dB above the floor here, and 560 um 0.47 dB. At 560 um those steps cost 0.175 dB, from 8.468 dBm here to 8.293 dBm in the recheck with ``bank_pa``, the extracted and mended ``drv_pa`` and the wiring estimate (Recheck with the mended driver), which would leave 420 um with about 0.04 dB for the wiring's resistance, against 0.29 dB at 560 um. A change to 420 um would also need a new amplifier driver held to its stress bound and centred (the driver stress study took nine attempts at 560 um), the tank inductor at about 19 nH with the bank recentred, and the recheck again (220.6 CPU-minutes). ``pae`` is a stretch row and ``pout_typ`` is not, so 420 um stays the reserve for a layout that costs less output than expected. The study took 72.7 CPU-minutes and 14 min 37 s with six runs at once, 33 to 53 CPU-seconds a run at ``tt``, and wrote ``study/operating_point_widths.txt``.

The amplifier's bank
~~~~~~~~~~~~~~~~~~~~

With the bank in place of the ideal capacitor, ``study/operating_point.tcl`` runs the chosen pair, 10.5 nH and 6.5 nH, at all 32 codes at ``tt`` and ``ff_cold``, with ``bank_pa`` RC-extracted and the bit inputs at the corner's ``vdd`` or ``vss``. The drain wiring of the amplifier's layout, which does not exist yet, is estimated as a capacitor of 23.8 fF from each drain to ``vss``: a TopMetal2 bus 6 um wide and 141 um long along the seven slices and on to the pin, over substrate with the area and perimeter terms of the kit's Magic extraction (3.233 aF/um2 and 31.175 aF/um), which gives 11.9 fF, and as much again to the nets beside it. The estimate is replaced by the extracted layout once it is drawn. The retune rule picks the nominal code from the 32: the most efficient at ``tt`` among the codes whose ``tt`` output is at least 8 dBm, whose ``ff_cold`` drain peak is at most 1.3 V and whose FFT agreement is within 0.2 dB at both corners.

.. include:: ../study/operating_point_codes.rst

The nominal code is 18, the first code whose ``ff_cold`` peak is within 1.3 V (1.2989 V, against 1.3003 V at code 17). It leaves 18 codes below and 13 above, and each code moves the ``ff_cold`` peak by 1.5 mV and the bank by 3.0 fF at ``ff_cold``, so the wiring estimate could be wrong by half either way (12 fF, four codes) and the retune would still find its code inside the bank. The script fails when the nominal code is within four codes of either end. The bank spans 0.121 dB of output at ``tt``, 0.119 dB at ``ff_cold`` and 0.032 dB at ``ss_hot`` (codes 0, 18 and 31 run there), and 48.0 to 49.2 % of drain efficiency at ``tt``.

The bank tunes the amplifier's output and drain peak, but not the phase of the load voltage's fundamental: the lead moves only from -15.5 to -16.4 degrees over the 32 codes at ``tt``, while an ideal capacitor between the drains moves it by 5.5 degrees for every 0.1 pF. Between the drains in antiphase the node of a shunt unit is a virtual ground, so an on unit and an off unit present the same Cu/2 to the differential fundamental (Capacitor bank, Topology). The bank acts while one drain is held low by its switch, which is where it sets the half sine's peak and the mean drain level. The resonance that the bank brackets is therefore the retune's pick, not a phase: at ``ss_hot`` the peak is far from its bound and codes 0, 18 and 31 meet the floor, and at ``tt`` and ``ff_cold`` the pick lies in the middle of the range. Because the output moves by only 0.12 dB over the whole bank, an opened bank bit that the nominal code uses is not expected to move the ``retune_shift`` row (within 1 dB): if the faulty bank behaves like a bank with one bit missing, the retune's pick is within 0.12 dB of the schematic's. That is an expectation, not a run, because an opened bit can also leave a floating gate or a capacitance below code 0, which the sweep does not hold. The fault ``bank_bit_open`` is not built yet (``valdrin:fault:bank_bit_open``), and when it is, it goes to ``tests/misses`` with its analysis unless a row catches it. The design is not changed to catch it (review R7).

Tank budget
~~~~~~~~~~~

In each half period one drain is held low by its switch, so the other sees the tank inductor beside its own choke, 10.5 nH and 6.5 nH or 4.015 nH, which resonates at 2.45 GHz with 1051.1 fF. That is a loaded Q of 1.618 times 649.6 fF, the 1 / (2 pi f0 RL) of a 100 ohm load. The parts, at ``tt``:

.. list-table:: Tank budget at ``tt`` (``tclsh study/operating_point.tcl``, 2026-12-22)
   :header-rows: 1

   * - Part
     - Capacitance (fF)
     - Source
   * - Devices, one drain of 560 um
     - 974.8
     - charge to 1.2 V over 1.2 V (Drain charge)
   * - Wiring
     - 23.8
     - estimate above, until the layout is extracted
   * - Fixed capacitor
     - 0
     - none drawn: the bank's code 0 is the fixed part
   * - Bank at mid code (16)
     - 345.6
     - ``bench/capbank_pa.sp``, from ``outp`` with ``outn`` at AC ground
   * - Sum
     - 1344.2
     -
   * - Loaded Q times 649.6 fF
     - 1051.1
     - loaded Q 1.618

The plan's rule (architecture, Tank capacitance budget) holds the devices and wiring inside the resonant capacitance at ``tt``, and the retune's pick at least four codes from either end of the bank with the wiring estimate half wrong either way. At ``tt`` the devices and wiring hold 998.6 fF, 52.5 fF inside the 1051.1 fF. At ``ff_cold`` they hold 1056.1 fF (1032.3 plus 23.8), already more than the 1051.1 fF that resonates, so at that corner the tank is below the carrier before the bank adds anything.

With the bank at mid code the sum is 1.28 times the resonant capacitance, so the tank is tuned below the carrier on purpose. That is the peak bound's doing: the tank sweep (``study/operating_point.txt``) shows the crest moving later and the peak falling for a given output as capacitance is added, and the retune adds capacitance until the ``ff_cold`` peak is at 1.3 V. The load voltage's fundamental lags the middle of the off time by 16.1 degrees at code 18 at ``tt``, which a parallel tank of loaded Q 1.618 shows at 1.18 times its resonant capacitance. Two parts of the sum can account for the difference from 1.28, and no run has separated them: the charge-based device figure counts the midpoint's charge in full although the cascode delivers it only over the lower part of the swing, and the bank's figure is taken with one drain at AC ground, while the differential fundamental sees its units at Cu/2 whatever the code.

``tclsh study/operating_point.tcl budget`` holds the study to the rule. It runs the chosen point with ``bank_pa`` extracted and every device pair of the deck watched, at ``ff_cold``, with the wiring at half and at one and a half times its estimate. The codes run are those to which the bank's mean step at ``ff_cold`` (3.00 fF, 2.54 to 3.70 fF over the codes) moves the nominal code 14, one either side, and more while the pick lies at the lowest code run. The pick is the lowest code whose worst pair meets 1.3 V, as the retune takes it (review R16), and it is then run at ``tt`` and ``ss_hot`` for the output floors. The script fails when the devices and wiring exceed the resonant capacitance at ``tt``, when no code meets the bound, when a pick is within four codes of an end or when an output at the pick is under its floor.

.. list-table:: The retune's pick with the wiring estimate half wrong either way (``tclsh study/operating_point.tcl budget``, 2026-12-23)
   :header-rows: 1

   * - Wiring (fF a drain)
     - Codes run at ``ff_cold``
     - Pick
     - Codes to the nearer end
     - Worst pair at ``ff_cold`` (V)
     - Output at ``tt`` (dBm)
     - Output at ``ss_hot`` (dBm)
   * - 11.90, half
     - 16 to 19
     - 17
     - 14
     - 1.3000
     - 8.291
     - 6.610
   * - 23.80, the estimate
     - 12 to 21 (recheck)
     - 14
     - 14
     - 1.2997
     - 8.293
     - 6.607
   * - 35.70, one and a half
     - 9 to 11
     - 11
     - 11
     - 1.2996
     - 8.294
     - 6.603

The rule is met, so ``valdrin:study:operating_point`` is no longer in ``signoff/pending``. The wiring's 11.9 fF moves the pick by three codes either way, as the mean step gives. With half the wiring, code 17 is at the bound to the monitor's resolution: its worst pair reads 1.3000 V, and the drain itself 1.3001 V, against 1.3015 V at code 16 and 1.2986 V at code 18. The output at ``tt`` at each pick is within 0.003 dB of the nominal code's, because every pick sits where the ``ff_cold`` peak meets its bound. The run took 78.8 CPU-minutes and 22 min 23 s, with six runs at once and the bank bench, 375 to 396 CPU-seconds a run, and wrote ``study/operating_point_budget.txt``.

Choke resistance and feed
~~~~~~~~~~~~~~~~~~~~~~~~~

The chokes' DC resistance (10.0 ohm each at 6.5 nH and Q 10) holds the mean drain level at 0.483 V at ``tt`` against 0.6 V of ``vpa``, and with it the drain peak (review R5). The study runs the nominal code once with the chokes' DC resistance taken to zero while their loss at f0 is kept: an inductor of the choke's own value carries the DC current past the series resistor, so that the series resistance at f0 is 100/101 of the model's and the DC current moves over in 0.65 ns. It also weighs an on-chip feed of ``rppd``, 60 um wide and 0.5 um long (3.33 ohm at ``tt``, 3.51 ohm at ``ss_hot`` and 3.17 ohm at ``ff_cold``, from the drain's mean level and the feed current, which read the chokes' own 10.01 ohm against the model's 10.006), in series with each choke.

.. list-table:: At the nominal code (``tclsh study/operating_point.tcl``, 2026-12-22)
   :header-rows: 1

   * - Case
     - Output at ``tt`` (dBm)
     - Efficiency at ``tt`` (%)
     - Drain peak at ``tt`` (V)
     - Drain peak at ``ff_cold`` (V)
     - Mean drain at ``tt`` (V)
   * - Specification's choke model
     - 8.342
     - 48.48
     - 1.175
     - 1.299
     - 0.483
   * - Chokes without DC resistance
     - 10.202
     - 62.70
     - 1.532
     - 1.746
     - 0.600
   * - ``rppd`` feed
     - 7.709
     - 43.77
     - 1.090
     - 1.203
     - 0.450
   * - ``rppd`` feed, chokes without DC resistance
     - 9.529
     - 56.56
     - 1.367
     - 1.541
     - 0.556

Without the chokes' DC resistance the drain peak is 1.532 V at ``tt`` and 1.746 V at ``ff_cold``, so the amplifier's stress rows hold only with chokes of about the model's DC resistance, 10.0 ohm each at 6.5 nH. Much more resistance fails ``pout_typ`` instead: the feed's 3.33 ohm costs 0.63 dB, about 0.19 dB an ohm, against 0.342 dB of margin. Only 0 and 10.0 ohm were run, so the datasheet (not built yet, ``valdrin:view:datasheet``) must state chokes of 6.5 nH with 10.0 ohm DC each, and the stress figures hold for that choke. The on-chip feed halves the rise in that case (1.541 V at ``ff_cold``), but with the specification's chokes it drops the mean drain by 33 mV and costs 0.63 dB of output at ``tt``, which takes ``pout_typ`` below its floor. The whole DC resistance, on chip and in the chokes, sets the drain level, so a feed resistor could only replace choke resistance at a smaller choke, and each ohm of it is then fixed on chip where the choke's would have been the user's. No feed resistor is drawn, and ``vpa`` stays off the macro.

Decision
~~~~~~~~

The operating point is the 560 um stacks and ``drv_pa`` of the switch sizing, a tank inductor of 10.5 nH, chokes of 6.5 nH, the cascode gate at ``vdd`` times 0.8333 (1.0 V at ``tt``), no on-chip feed and no fixed capacitor, and ``bank_pa`` at the nominal code 18. Its figures with the wiring estimate:

.. list-table:: The chosen point at code 18 (``tclsh study/operating_point.tcl``, 2026-12-22)
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss_hot``
     - ``ff_cold``
     - Row
   * - Output (dBm)
     - 8.342
     - 6.893
     - 9.194
     - ``pout_typ`` at least 8 at ``tt``; ``pout`` at least 6
   * - Drain efficiency (%)
     - 48.48
     - 45.46
     - 50.02
     - ``drain_eff`` at least 35
   * - PAE (%)
     - 28.73
     - 26.52
     - 29.75
     - ``pae`` at least 25, stretch
   * - FFT less average (dB)
     - -0.050
     - -0.071
     - -0.038
     - ``pout_agreement`` within 0.2
   * - Drain peak (V)
     - 1.175
     - 1.024
     - 1.299
     - ``vpeak`` at most 1.3
   * - Duty error at the switch gates (%)
     - +1.06
     - -0.80
     - +0.79
     - ``duty_err`` within 2 at three sigma of 40 samples
   * - HD3 (dBc)
     - -20.4
     - -18.3
     - -22.9
     - ``hd3`` at most -30, stretch

The substrate cascode closes the window. At the code where the ``ff_cold`` peak reaches its bound, the ``tt`` output is 0.342 dB above its floor, against about 0.3 dB that the plan asks to keep for extraction (architecture, Operating point and the stress window), and the ``ss_hot`` output 0.89 dB above its own. Of what extraction has not yet seen, the gate poly costs about 0.05 dB (Finger width, gate poly run) and the drain wiring's capacitance is taken back by the retune, so about 0.29 dB is left for the resistance of the amplifier's wiring. The isolated cascode is not needed, and the amplifier's layout starts from this point. The drain peak's margin at ``ff_cold`` is one code's step, because the retune rule spends it on efficiency. The duty error at ``tt`` is +1.06 %, past the 1 % that the switch sizing left for three sigma of the 40 samples, against +0.95 % at the switch sizing's point. It rises with the tank's capacitance, from +1.01 % at code 0 to +1.09 % at code 31, and the ``duty`` bench will show whether the spread of the 40 samples still fits. The HD3 stretch row is not met at any code, as in the switch sizing.

The study's measurements have tests in ``tests/operating_point.test``: the crossing of the peak bound by straight lines (halfway between two points it reads halfway in output and efficiency too, in either order of the points, a first point at the bound and one 0.1 mV over it, no crossing on either side, and two points at one capacitance, one point, a garbled peak and a missing output refused), the span over the codes (greatest and least in either order, the lower code on a tie, a missing corner, a code past 31 and a garbled output refused), the picker's points over the codes (the agreement farthest from zero over the corners, in either order), the wiring estimate against its hand value of 23.80 fF, the budget against the hand values of 4.1528 nH, 1016.18 fF and a loaded Q of 1.5643 for 11.5 nH beside 6.5 nH, and the readers of the bank bench's 32 codes and of the drain charge table with missing, doubled and garbled input. The deck is run on stand-ins: the middle of the p branch's off time reads its hand value of 12.75 periods and 20 ps, the feed current times ``vpa`` is the power from ``vpa``, and the mean drain is ``vpa`` less the chokes' DC drop. The choke without DC resistance passes 1 A from 1 V through 1 ohm at DC and keeps 100/101 of its series resistance at f0. ``tests/fft.test`` holds the lead: a crest at the given time reads 0, an eighth of a period early +45 degrees and late -45 degrees, a third harmonic does not move it, and a crest time that is not a finite number is refused. The widths and budget steps have tests there too: the centred driver of each width read from the sizing's table (an unmarked line skipped, two marks, a missing width, a garbled taper and a missing table refused), the deck's width and plan keys, the crossing taken on the stacks' worst pair off the gate in either order of the runs, the capacitances run beyond the grid, the loaded Q against its hand values (1.276, 1.618, and 0.870 for the form that the sizing once quoted), the codes that a wiring error moves the pick to, the lowest code within the bound in either order, with one code at the bound and one 0.1 mV over it, and the post's pair figures, in which a pair across a driver and a stack counts for both.

The whole study took 563.2 CPU-minutes and 82 min of wall time (``tclsh study/operating_point.tcl`` under ``/usr/bin/time``, 2026-12-22, every run made, with a ``.ci/run`` and a few probes on the machine at the same time). The committed ``study/operating_point.txt`` was written afterwards by ``tclsh study/operating_point.tcl -reuse``, which read every sweep back because its deck, cells and configuration matched the stamp of the last run, so its last line gives the 0.0 CPU-minutes of that reading. The run folders were not kept, so the table cannot now be compared with them line by line. The runs with the bank took 5 to 7 CPU-minutes each (``study/operating_point.txt``), against 51 to 114 CPU-seconds with the ideal capacitor: the RC-extracted bank holds most of the netlist. A ``tran`` run of the amplifier with the bank extracted is therefore over the 3 CPU-minutes that the budget allows it (architecture, Budgets), and the amplifier's bench must cut its length or its netlist (review R6).

Recheck with the mended driver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures above were taken with the switch sizing's driver and judged the drain alone. ``tclsh study/operating_point.tcl recheck`` runs the chosen point again with the mended ``drv_pa`` (Amplifier's driver) at the three corners over the codes within three of the committed nominal code, with the stress monitor on every device of the deck: 2614 pairs of the fourteen stacks, both drivers and ``bank_pa``. The retune rule then takes its peak bound on the worst pair at ``ff_cold`` rather than on the drain. A pick at the lowest code run, or no pick, may lie beyond the codes run, so the codes below or above are run in turn until the pick lies inside them. The study's configuration simulates the netlists from which the deck's lines were written (``-D CELL_netlist``), because Magic numbers the bank's sub-nets differently from one extraction to the next. The nominal code is read from ``bench/nominal_code.spice``, which the study writes, and every deck with the bank takes its code from there unless a sweep sets it.

Codes 15 to 21 around code 18 were run first. The pick was code 15, the lowest, so codes 12 to 14 were run as well. The pick is code 14, and ``bench/nominal_code.spice`` now holds it: code 13 reads 1.3012 V at ``ff_cold``. The mended driver moves the duty error and with it the drain peak, which at code 18 is 1.294 V against 1.299 V before, so the retune's pick falls by four codes. Code 14 leaves 14 codes below it and 17 above, more than the four that the study keeps from either end for the wiring estimate (Tank budget).

.. list-table:: The chosen point with the mended ``drv_pa`` at code 14 (``tclsh study/operating_point.tcl recheck``, 2026-12-23)
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss_hot``
     - ``ff_cold``
     - Row
   * - Output (dBm)
     - 8.293
     - 6.607
     - 9.180
     - ``pout_typ`` at least 8 at ``tt``; ``pout`` at least 6
   * - Drain efficiency (%)
     - 48.19
     - 44.26
     - 50.06
     - ``drain_eff`` at least 35
   * - PAE (%)
     - 29.76
     - 27.87
     - 30.43
     - ``pae`` at least 25, stretch
   * - FFT less average (dB)
     - -0.041
     - -0.060
     - -0.032
     - ``pout_agreement`` within 0.2
   * - Drain peak (V)
     - 1.1725
     - 1.0100
     - 1.2998
     -
   * - Worst pair of the deck (V)
     - 1.2152
     - 1.1484
     - 1.2997
     - ``vpeak`` at most 1.3
   * - Worst pair of the drivers (V)
     - 1.2119
     - 1.1477
     - 1.2777
     - ``drv_pa_vpeak`` at most 1.28 on its own bench
   * - Duty error at the switch gates (%)
     - +1.28
     - -0.88
     - +0.71
     - ``duty_err`` within 2 at three sigma of 40 samples

At ``tt`` and ``ss_hot`` the worst pair is a bank unit switch, its bit line at ``vdd`` against its node pulled below ``vss`` by the drain. At ``ff_cold`` it is the cascode's drain against the substrate, and the bank's unit capacitors come next, 1.4 mV below. The ten worst pairs at ``ff_cold``, with the seven slices of a branch and the sub-nets of an extracted net counted once:

.. list-table:: The ten worst pairs at ``ff_cold``, code 14
   :header-rows: 1

   * - Rank
     - Device
     - Pair
     - Peak (V)
   * - 1
     - cascode of the ``n`` branch's slices (``xn1.x1``)
     - drain to bulk
     - 1.2997
   * - 2 to 10
     - nine unit capacitors of ``bank_pa`` (``xbank.x98``, ``x14``, ``x216``, ``x200``, ``x82``, ``x128``, ``x134``, ``x139``, ``x223``)
     - drain plate to unit node
     - 1.2983

The margins at code 14 are 0.293 dB on ``pout_typ``, 0.607 dB on ``pout`` at ``ss_hot``, 13.2 points on ``drain_eff``, 0.14 dB on the agreement and 0.3 mV on ``vpeak`` at ``ff_cold``, one code being 1.4 mV. With the force low, the drivers keep 2.3 mV to their own 1.28 V and 22 mV to ``vpeak``, and do not move with the code. Against the switch sizing's driver at code 18 the ``tt`` output is 0.049 dB lower, PAE 1.0 point higher and the drivers draw 8.4 mW against 9.0 mW (ideal-capacitor runs of the driver stress study). The duty error at ``tt`` is +1.27 to +1.30 % over codes 12 to 21, past the 1 % left for the 40 samples, and is the figure that the ``duty`` bench must face. The recheck took 220.6 CPU-minutes and 37 min 50 s on eight cores, 389 to 481 CPU-seconds a run, for 30 runs.

Test runner
-----------

``make test`` runs ``tests/all.tcl``, which runs every ``tests/*.test`` suite in its own ``tclsh`` and ends with the line ``N passed, N failed``. A test named in ``tests/misses`` with its reason is a listed miss: it is printed and not counted as a failure. A listed miss that passes, a suite that ends without its summary, a skipped test and a missing ``misses`` file each count as a failure. ``tests/runner.test`` runs the runner on the small folders under ``tests/cases/`` that hold each of these situations.

Three comparisons read the record of the last ``signoff run signoff/rflib.toml`` in ``build/signoff/rflib``: the driver's duty spread and the pair's mismatch spread against estimates from the kit's mismatch parameters, and the bank's full-scale capacitance against a hand value. They are in ``tests/record/``, which the runner takes as a folder of its own (``tclsh tests/all.tcl tests/record``, or ``make record``), and ``make signoff`` runs them after the sign-off. ``make test`` therefore needs only the layouts that ``make`` builds. A record file that is missing fails its test with a message that names ``make signoff``, and the readers of the record keep their own tests of missing and garbled input in ``tests/``.

Parts not built yet
-------------------

The parts below are planned in the architecture and listed in ``signoff/pending``. The second review of the plan added the following rules to them. Its latch case is built, as the disable of the cross-coupled pair. The sequencer's rule was confirmed on lumped models by ``study/pd_pulse.sp`` (``study/pd_pulse.rst``). A 2 ns ``pd`` pulse at ``ff_cold`` sent the drains to 2.75 to 3.18 V. With the force held until the cascode gates were below 0.3 V, the drains stayed within 8 mV of the steady state of that unsized point.

Sequencer
   The force that takes both switch gates high on ``pd`` or on a zero slice count is held, once started, until every cascode gate is below threshold, whatever ``pd`` or the slice count does meanwhile. Only then may the switch gates follow the LO again. A short ``pd`` pulse or a slice code that decodes briefly as zero must never release the switches while the cascodes still conduct. The driver's ``force`` input is this signal.

Sequencer and latch
   The latch's ``disable`` is driven from the same force signal and is asserted before the chains are forced, so that the latch never drives against two forced chains.

Benches
   ``modes`` adds a 2 ns ``pd`` pulse and a brief zero-slice code at ``ff_cold`` to its sequence. ``pdown`` also measures the supply current with ``pd`` low and no slice enabled. ``duty`` prints the signed duty-cycle error of one fixed branch in every sample as ``duty_err_pct``, and the other branch's signed error as a second figure, which a row of ``signoff/cmcd_pa.toml`` holds to the same limits. The worse of the two branches is never taken, because it breaks the three-sigma statistic in both directions.

Run times
---------

Times are CPU time (user and system, child processes included) of one run on the 8-core machine, from a clean ``build/``, on 2026-12-22. The rows from ``signoff sim signoff/rflib.toml xpair`` to ``signoff run signoff/cmcd_pa.toml`` were run on six cores while a two-core ``.ci/run`` held the other two. The ``rflib`` sign-off with ``stack_ref`` and the ``stack`` bench, and the ``.ci/run`` rows, were run with nothing else on the machine but where a row says otherwise. The study decks are not part of CI. ``study/pd_pulse.sp`` takes 0.7 CPU-minutes in one thread. CPU time of the same simulations varies by about a quarter with the load on the machine: the driver bench alone took 13.3 CPU-minutes under ``signoff sim`` with eight runs at once, against about 10 within the whole ``rflib`` sign-off below.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU-minutes
     - Wall time
   * - ``make``, the ring check included
     - 0.06
     - 3 s
   * - ``make test``, without the record tests, in the clean clone of the ``.ci/run`` with ``stack_ref``
     - 1.97
     - 1 min 10 s
   * - ``make record``, the three tests that read the ``rflib`` record
     - 0.18
     - 11 s
   * - ``tclsh study/ideal_switch.tcl``, 18 points of 2000 periods, outside CI
     - 1.96
     - 1 min 37 s
   * - ``tclsh study/switch_sizing.tcl``, every run made again, outside CI
     - 210.8
     - 30 min 3 s
   * - ``tclsh study/drain_charge.tcl``, outside CI, 2026-12-23, with the cascode's own DC runs
     - 0.9
     - 36 s
   * - ``tclsh study/bank_pa.tcl``, five candidates at three corners, outside CI
     - 32.7
     - 11 min 16 s
   * - ``tclsh study/operating_point.tcl``, every run made, outside CI, with a ``.ci/run`` and probes on the machine
     - 563.2
     - 82 min 7 s
   * - ``tclsh study/driver_stress.tcl``, nine attempts at three corners on the driver's bench and in the amplifier, outside CI, 2026-12-23
     - 28.3
     - 4 min 4 s
   * - ``tclsh study/operating_point.tcl recheck``, 30 runs with ``bank_pa`` and the stress monitor, outside CI, 2026-12-23
     - 220.6
     - 37 min 50 s
   * - ``tclsh study/operating_point.tcl widths``, 90 runs of three widths with the stress monitor on the stacks, outside CI, 2026-12-23
     - 72.7
     - 14 min 37 s
   * - ``tclsh study/operating_point.tcl budget``, 11 runs with ``bank_pa`` and the stress monitor and the bank bench at three corners, outside CI, 2026-12-23
     - 78.8
     - 22 min 23 s
   * - ``signoff sim signoff/rflib.toml drv_pa``, three corners and 40 samples, 2026-12-23, with the recheck on the machine
     - 1.8
     - 1 min 17 s
   * - ``signoff sim signoff/rflib.toml capbank_pa``, three corners
     - 6.8
     - 3 min 29 s
   * - ``signoff run signoff/rflib.toml``, the driver's 40 samples and the fault ``ring_gap`` included, before ``bank_pa``
     - 24.1
     - 3 min 50 s
   * - ``make signoff`` on a clean clone, both sign-offs and the record tests, with ``bank_pa`` and its bench, nothing else on the machine
     - 27.7
     - 4 min 34 s
   * - ``make test`` on the same clone, without the record tests
     - 2.5
     - 1 min 24 s
   * - ``signoff sim signoff/rflib.toml stack``, three corners
     - 0.08
     - 3 s
   * - ``signoff sim signoff/rflib.toml xpair``, 40 samples
     - 0.19
     - 3 s
   * - ``signoff sim signoff/rflib.toml latch``, three corners
     - 0.33
     - 7 s
   * - ``signoff run signoff/cmcd_pa.toml``
     - 0.02
     - 1 s
   * - ``.ci/run`` on a clean clone, with ``stack_ref``
     - 24.0
     - 4 min 56 s
   * - ``.ci/run`` on a clean clone, with ``stack_ref``, pinned to two cores with ``taskset -c 0,1``
     - 22.8
     - 12 min 7 s
   * - ``.ci/run`` on a clean clone, with ``bank_pa`` and its bench, pinned to two cores with ``taskset -c 0,1``
     - 30.0
     - 16 min 43 s
   * - ``.ci/run`` on a clean clone, with ``drv_pa`` and its bench, eight cores, 2026-12-23
     - 33.9
     - 6 min 56 s
   * - ``.ci/run`` on a clean clone, with ``drv_pa`` and its bench, pinned to two cores with ``taskset -c 0,1``, 2026-12-23
     - 31.1
     - 17 min 5 s
   * - ``.ci/run`` on a clean clone after the fifth review's repairs, eight cores, 2026-12-23
     - 34.7
     - 6 min 59 s
   * - ``.ci/run`` on a clean clone after the fifth review's repairs, pinned to two cores with ``taskset -c 0,1``, 2026-12-23
     - 30.6
     - 17 min 0 s

The driver bench and the bank bench are nearly all of it: 43 transients of 4 ns on the extracted driver, about 15 s each in one thread, and at each corner the bank's 32 AC points and two transients of 4 ns, about 2.7 CPU-minutes a corner.
