Design review
=============

This page records the outcome of the design review of the Imsub plan. Each of
its findings has one row, numbered as in that review, that gives the
failing case, its severity, the fix, and the test or run that covers it at this
landing. Where a row is pending, you will find its key in ``signoff/pending``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 32 11 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 1
     - The substrate was taken as the extent less the nwell. The nwell band shared by rows 1 and 2 of ``tile12`` then cuts the marked column into strips, and a strip of latches with no gcfg tap is flagged on the clean tile. Magic keeps 81/53 as one substrate node that an nwell does not split.
     - blocks sign-off
     - One partition per connected 81/53 polygon, one for the substrate outside markers, each nwell apart. Reach is measured as LU.2 and LU.3 measure it, to the declared net only.
     - ``tests/test_imsub_checks.py`` draws a marked column across an nwell band, clean with a gcfg tap in each strip and flagged out of reach without the upper one, and ``make`` runs ``imsub check`` on ``tile12``, which must exit 0 (``doc/imsub.rst``).
   * - 2
     - In rows N, FS, N, VPWR and VGND each lie in two pieces. A ``row = false`` cell joins only the ports in ``joined``, so LVS reports an open port or puts row 3's pfets on an unnamed net, and both LVS faults are refused.
     - blocks sign-off
     - Every rail piece is labelled, and ``tile12`` sets ``joined = ["VPWR", "VGND"]``.
     - ``lvs:tile12`` passes on the clean tile, with the note that the pieces of VPWR and VGND are taken as joined, and both ``[[fault]]`` entries on it (``tap_removed``, ``marker_deleted``) are caught by ``lvs:tile12`` in every CI run (``doc/tile.rst``).
   * - 3
     - A ``row = false`` cell without Verilog stops the logic check, and the name gcfg matches neither of signoff's supply patterns.
     - blocks sign-off
     - Structural Verilog for ``tile12``, ``bias = {gcfg = "0"}``, and gcfg a primary_ground ``pg_pin`` in Liberty.
     - ``cfg_latch_1`` has ``bias = {gcfg = "0"}`` in ``signoff/imsub.toml``, and gcfg is a ``primary_ground`` ``pg_pin`` and the related ground of Q and Q_N in both libraries, which ``liberty`` and ``logic`` pass. ``tile12`` has its structural Verilog (``cells/tile12/tile12.v``) and ``bias = {gcfg = "0"}``, and ``logic:tile12`` passes at tt and ss on a sample of the input vectors.
   * - 4
     - A 0.28 um gcfg strap that ends on the cell edge comes 0.06 um from another slice's met2 in signoff's abutment rows (met2.2). Such a pair occurs in most width sets.
     - blocks sign-off
     - Fixed in the template. The strap stops 0.07 um inside the edges, and every layer but the rails, the nwell and the implant bands keeps half its least spacing from the sides. Arrays and the block join the straps with jumpers.
     - Signoff's ``abutment`` check on every pair and flip of the three slices, run in CI at this landing.
   * - 5
     - The platform's global connection ties every VNB to VGND, while Magic puts the bodies under the marker on gcfg. A slice placed into a gap under the marker also joins gcfg to VGND through the substrate.
     - blocks sign-off
     - The configuration column is placed first under a placement blockage, and its VNB is tied to gcfg ahead of the VGND rule.
     - ``routed`` passes on the block of ``doc/block.rst``, whose column of latches and ``tap_cfg_1`` is placed first, FIRM under a blockage, and lies under a substrate-cut marker that ``block/merge.py`` draws as the union of the column's instances. The latches' VNB rule is written before the VGND rule, because OpenROAD ties a pin by the first rule that matches it. Signoff builds the block's expected netlist from the DEF with its global connections, so its LVS judges the body ties, and the DEF test of the first plan was dropped. A copy with the two rules swapped failed ``routed`` in LVS (56 nfet bodies on gcfg, not VGND), and a copy with the marker deleted failed it with VGND and gcfg shorted.
   * - 6
     - An input stage that overpowers the feedback, with every device at 0.42/0.15 um, lifts the stored node only to 0.31 V against a 0.68 V switching point at ss and -40 C (0.44 against 0.72 V at ss and 125 C, 0.48 against 0.78 V at tt).
     - blocks a requirement (latch write)
     - ``cfg_latch_1`` is written through a transmission gate while its clocked feedback inverter is off, and is drawn so now.
     - Latch write row of the specification benches at -40, 27 and 125 C. Pending (``plan:spec:latch_write``).
   * - 7
     - Loading the combined models costs about 7 s of CPU per ngspice process. One process per point comes to about 7,000 processes and 850 core-minutes.
     - blocks a requirement (CI within 60 minutes)
     - One process per cell, corner and table, with points stepped by ``alter`` at a 10 ps step. Kit cells are measured at one point per arc, outside the per-landing run.
     - ``make lib`` prints its process count, simulations and core-seconds (4 processes, 2274 simulations, about 150 core-seconds on 8 cores).
   * - 8
     - Parallel work takes four times as long on 2 cores as on 8. The first release needs about 92 to 115 core-minutes plus 9 to 15 minutes serial, and signoff takes every core regardless of make's job count.
     - blocks a requirement (CI within 60 minutes)
     - A budget of 90 core-minutes parallel and 13 minutes serial. The ``signoff run`` calls run one after another with ``-j``, and a run pinned to 2 cores is timed at each release.
     - The CI log prints each stage's wall time and core-seconds now. The pinned run is pending (``plan:ci:two_core``).
   * - 9
     - With tapless slices and nearly every case damaged, an Imsub that fails everything scores the peers' catch rate. A peer tool that stops leaves no item, and its case reads as a pass or a fail.
     - blocks a requirement (agreement)
     - Cases are arrays with taps, a third are undamaged controls, and each recipe records its expected finding. A case with no peer item has no verdict, is listed, and fails the study.
     - ``make study`` table with controls and recorded findings. Pending (``plan:study:agreement``).
   * - 10
     - ``m1.2`` is the KLayout deck's name and Magic says ``met1.2``, so matching the kit's name passes a pair on KLayout's item. Shapes default to row cells and error without LEF, an errored shape reads as a pass, and an oversize cut is never flagged.
     - blocks a requirement (rule proof)
     - A Magic-name column, items matched on "Magic:", shapes with ``row = false``, a clean item of its own for the at-value shape, cuts drawn undersize, and rules that Magic cannot judge listed as misses.
     - ``gen/rules.toml`` carries both names now. The ``make rules`` table is pending (``plan:study:rules``).
   * - 11
     - With no nets file, or a ground that labels nothing (GCFG for gcfg), the bridge case exits 0 while LVS fails. ``imsub kit`` always exits 1, which hides an exit 2 from an unreadable cell.
     - blocks a requirement (bridge fault)
     - Exit 2 for a wells or grounds check with no nets file or a net that labels nothing. ``imsub kit`` exits 0 with findings and 2 on any error.
     - ``tests/test_imsub_cli.py`` gives exit 2 for a check with no nets file, for a nets file that says ``GCFG``, and for the bridged tile with ``GCFG``. ``imsub kit`` exits 0 on a kit cell with or without findings, and 2 on a garbled kit library or a pattern that matches no cell.
   * - 12
     - Sixteen latches and a 16:1 tree in one row are at least 34 um wide, which leaves the centre 17 um from the taps on both sides, past the 15 um of LU.2 and LU.3.
     - blocks sign-off (second release)
     - Every slice is at most 28 um wide, and ``lut4`` is several rows high.
     - The template limits every slice to 28 um and the generator refuses a wider one (``tests/test_generator.py``). ``drc:lut4`` is pending (``plan:cell:lut4``).
   * - 13
     - About 200 transistors at 5.5 s a point. 26 delay tables with per-bit setup and hold come to 300 core-minutes or more, and signoff re-checks 64 constraints.
     - blocks a requirement (CI budget, second release)
     - ``lut4`` returns to design review before it is drawn, with one measured point and 3 by 3 tables, and stays pending until it fits the budget.
     - Design review record before ``lut4`` is drawn. Pending (``plan:cell:lut4``).
   * - 14
     - ``lut4`` has 2^21 input vectors and ``sb_mux8`` has 2,048 legal states.
     - degrades
     - Leakage for every state of a cell with up to six inputs, at most sixteen stated states otherwise, plus cell leakage.
     - ``arcs`` leakage items pass. Every state of both slices is in the libraries (eight for ``mux2_tg``, the six that ``cfg_latch_1`` can hold).

Second reading of the plan
--------------------------

A second reading of the plan found three more cases, lettered A to C.

.. list-table::
   :header-rows: 1
   :widths: 3 32 11 27 27

   * - Case
     - Failing case
     - Severity
     - Decision
     - Covered by, and status
   * - A
     - A latch whose Q is its storage node can be flipped by the transmission-gate mux that it feeds. About 3 fF on Q, held by a weak hvt pull-up, shares charge with 10 fF at 0 V and falls to 1.8 x 3/13 = 0.4 V, below a switching point of about 0.7 V.
     - blocks a requirement (latch hold)
     - Fixed in the circuit. ``cfg_latch_1`` drives Q and Q_N from output inverters outside the storage loop.
     - Held for the unbuffered latch: the stored 1 flipped at tt 27 C, ss -40 C and ss 125 C with 10 fF at Y (schematic runs in ``tests/cases/review/``, figures in its ``RESULTS.md``). The dip partly comes from the mux's own select overlap, and with the case's full 3 fF on Q the state survived. ``cfg_latch_1`` kept its state in every run, with Q dipping to 0.20 V at ss -40 C. The rows ``latch_mux_hold_1`` and ``latch_mux_hold_0`` of ``signoff/imsub.toml`` run ``benches/latch_mux_load.sp`` on the extracted netlists at tt and ss, -40, 27 and 125 C, in every CI run.
   * - B
     - Liberty for an unbuffered ``mux2_tg`` hides the load at Y from the cell that drives it. With a 10 kohm driver, a 5 kohm gate, 3 fF at A0 and 20 fF at Y, STA gives 90 ps where the path takes about 228 ps.
     - blocks a requirement (Liberty)
     - Fixed in the circuit. ``mux2_tg`` has a two-inverter output buffer, so its input capacitance and delay do not depend on the load beyond Y.
     - Held for the unbuffered mux: at tt 27 C with 20 fF at Y, the real path was 28 to 113 percent slower than the driver delay into the pin capacitance plus the ideal-ramp mux delay. With the buffered ``mux2_tg`` the two agreed within 3.4 percent (schematic runs in ``tests/cases/review/``). Two driver-plus-mux paths (``mux2_tg`` into ``mux2_tg`` A0, ``cfg_latch_1`` into ``mux2_tg`` A1, 4 fF at Y) agree with OpenSTA on the typical library within 5.2 percent, against a tolerance of 10 percent, in ``tests/test_char_points.py`` on every CI run.
   * - C
     - Counting undamaged controls towards the 90 percent lets a study pass that misses on damaged slices. With 30 damaged cases and 15 controls, 26 of 30 damaged agree (86.7 percent) but 41 of 45 (91.1 percent) passes.
     - blocks a requirement (agreement)
     - The study requires at least 30 damaged cases and applies the 90 percent of the specification to them alone. Controls are reported apart, with their own 90 percent limit.
     - ``make study`` table. The study is not built, and ``plan:study:agreement`` carries this rule.

Second review of the plan
-------------------------

After the first slices landed, the revised plan was read again by one reviewer
with no part in it. Its five findings are numbered on from the first review.

.. list-table::
   :header-rows: 1
   :widths: 3 32 11 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 15
     - The revised plan put characterisation after ``tap_cfg_1``, ``tile12`` and the dense slices, while the specification asks for the central cells, the routed block and the sequential cells with their arcs to pass first.
     - blocks a requirement
     - Characterisation is step 3 again, right after the routed block.
     - ``liberty``, ``arcs`` and ``logic`` pass for ``cfg_latch_1`` and ``mux2_tg`` at tt and ss, before ``tap_cfg_1`` is drawn.
   * - 16
     - The gcfg straps stop 0.07 um inside the slice edges and meet only through top-cell jumpers. An Imsub that joins slices at their edges alone leaves the gcfg taps in the VGND partition and misses a bridge drawn in the top cell.
     - blocks sign-off
     - Top-cell shapes join every instance shape that they overlap.
     - ``tests/test_imsub_checks.py`` has two cells whose straps a top-cell jumper joins (clean, and a tap on no labelled net without the jumper) and a top-cell bridge over the inside of a cell, and ``imsub check`` exits 0 on ``tile12``, whose straps meet only through jumpers.
   * - 17
     - A ``tile12.cdl`` generated from the composition table that places the layout lets a latch drawn outside the marker match its netlist.
     - blocks a requirement
     - The tile's CDL and Verilog are written as source.
     - ``cells/tile12/tile12.cdl`` and ``cells/tile12/tile12.v`` are written as source, and ``lvs:tile12`` passes. The ``marker_trimmed`` fault, a marker cut back to rows 1 and 2, shows that a latch drawn outside a marker that is still there no longer matches (tile review 2).
   * - 18
     - Rows of 12 and 15 sites under one marker leave a 3-site hole, and ``tapcell`` can put a ``tap_1`` there, whose p-tap joins gcfg to VGND through the marked substrate.
     - blocks sign-off
     - The column is placed under a placement blockage, and the marker is the union of the configuration instances.
     - The block places its column FIRM under a blockage while taps, slices and fillers go in, the marker is the union of the column's latches and ``tap_cfg_1`` instances (one rectangle, 9.52 to 15.98 um by 2.72 to 24.48 um), and ``routed`` passes. ``tests/test_block.py`` holds the marker to the column's boundary.
   * - 19
     - Imsub reads GDS through klayout.db, but the virtual environment held only gdstk, networkx and pytest and cannot see the system's module.
     - blocks sign-off
     - klayout (the PyPI package) is installed in the virtual environment.
     - ``pyproject.toml`` names it as a dependency of the package, the Makefile installs the package with it, and ``imsub check`` reads ``tile12`` through it in every CI run.

Review of the first slices
--------------------------

The template and the first three slices depart from the plan in six places: implant
bands across the edges, rail ties inset from the rail, hvt pfets lowered, buffered
latch and mux outputs, the gcfg strap and bus, and the stepped poly crossing of the
split pass-gate columns. One further review, by a reviewer with no part in the
design, worked the next steps of the plan through them (routed block, characterisation,
tile12) with OpenROAD, KLayout and ngspice runs on copies of the project.

.. list-table::
   :header-rows: 1
   :widths: 3 32 11 27 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, and status
   * - 1
     - The WE pin of ``cfg_latch_1`` and the S pin of ``mux2_tg`` were li1 only, under a met1 pad and wire of their own net that the LEF listed as OBS. OpenROAD's detailed router stopped with DRT-0073, no access point for ``WE`` and ``S``.
     - blocks sign-off (routed)
     - Fixed. Every li1, met1 and met2 shape of a signal pin's net is part of the pin, in the GDS pin purpose and in the LEF.
     - ``tests/test_generator.py`` holds each LEF pin rectangle to a GDS pin shape. OpenROAD's router reached every pin of the block with no violation left, and ``routed`` passes.
   * - 2
     - pdngen's met1-to-met4 via stack at a rail crossing carries met2 to 0.185 um from the rail centre. Over the configuration column it overlaps a gcfg strap, which stops 0.07 um inside the edge, by 0.11 by 0.115 um, and would short gcfg to a supply.
     - blocks sign-off (routed)
     - Fixed. The block's two met4 stripes stand 2 um clear of the configuration column, so no via stack is placed over it.
     - Signoff's LVS of the block (``routed``) would show the short as gcfg merged with a supply, and passes.
   * - 3
     - The latch's LEF allowed mirroring in x. ``optimize_mirroring`` turned a placed latch MY, which moved its strap from 3.91 to 8.33 um.
     - degrades (straps out of line)
     - Fixed. Configuration slices say ``SYMMETRY X`` only, and the block places the column FIXED.
     - ``lef/cfg_latch_1.lef``. The block places the column FIRM, N in even rows and FS in odd rows, and ``routed`` passes.
   * - 4
     - A select edge of ``mux2_tg`` pulls its data input through the transmission gate. With ``cfg_latch_1`` driving A1 and 5 fF at Y, S to Y is 21 percent slower at tt 27 C and 32 percent at ss -40 C than with an ideal A1, and Q dips to 0.75 V of 1.6 V. Signoff's arcs check drives A from an ideal source.
     - degrades (timing of LUT trees)
     - Characterise S to Y with a stated driver on A, or strengthen Q.
     - Pending (``plan:review:weak_driver``).
   * - 5
     - The specification gives cells with no logic a stated bench, and ``tap_1`` has none.
     - degrades
     - None. ``tap_1`` has no device, so its extracted netlist holds two ports and nothing to simulate. Its ties to the wells are judged where they act, by the body comparison of the routed check.
     - ``routed``, which passes on the block.
   * - 6
     - Found after the landing by a DRC run with the kit's implant rules, which signoff 1.6c's deck lacks. The taps of ``tap_1`` and ``tap_cfg_1`` started on the diffusion rows, 0.045 um from the other implant's rail band, against 0.125 um of n/psd.5b and 0.13 um of n/psd.7. On commit 4e30006 that gave 364 markers of each rule in signoff's abutment array and 31 in the routed block.
     - blocks sign-off (kit rules)
     - Fixed. Taps end 0.32 um from their rail, as the kit's tap cell does. ``tools/implants.py`` checks the implant rules in ``make gds`` and ``make block``.
     - ``tests/test_implants.py``, with a copy of ``tap_1`` whose p-tap starts at 0.235 um. The stages find every slice, ``tile12`` and the block clean.

The reviewer also ran the latch write on the schematic and on the netlist of
``signoff extract``: the least WE pulse that wrote both values was 60 ps at ss
-40 C and 80 ps at ss 125 C on the extracted netlist. Every ordered pair of the
three slices, flipped about either rail, mirrored or not, at every site offset,
gave no spacing or width fault in a KLayout run of its own.

Review of the routed block
--------------------------

The routed block, the fillers and the LEF antenna data were read by one further
reviewer with no part in them, who ran OpenROAD, KLayout and signoff on copies of the
project with other floorplans, netlists and die margins. Five faults were found, and
each has been fixed or kept open as below.

.. list-table::
   :header-rows: 1
   :widths: 3 32 11 27 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, and status
   * - 1
     - Fillers drew no implant. A tap or slice in one row that ends one site away from one in the row that shares its rail, with fillers between them on both sides, leaves their implant bands 0.34 um apart across the rail. On an 81-site core, KLayout reported nsdm.1 at (17.51, 18.95) and psdm.1 at (17.51, 16.41). The 56-site block passed only because its cells fell elsewhere.
     - blocks sign-off
     - Fixed. Every filler draws the rail bands of ``tap_1``, from one template method that both use. The block's core is 81 sites, which shows the case.
     - ``routed`` on every run, and the ``[[fault]]`` ``filler_rail_bands`` that removes the bands, which ``routed`` catches at the two places above. The filler test in ``tests/test_generator.py`` holds the bands.
   * - 2
     - The first met4 stripe was placed 2 um from the core's edge whatever the column's position, and pdngen takes the offset to a stripe's centre. With the column at site 5 or 2, a VGND via stack landed on a gcfg strap, and only signoff's LVS of the block saw the short. On the 56-site block the stripes stood 4.0 and 1.2 um clear, not 2 um as written.
     - degrades
     - Fixed. Each stripe is placed from the column's edge, counting half its width, and the pitch is the core's width, so that only one pair is drawn. No own check is added, because signoff's LVS of the block judges the short.
     - ``routed``. The committed block's DEF has the VGND stripe from 5.92 to 7.52 um and the VPWR stripe from 16.96 to 18.56 um, with the column from 9.52 to 14.96 um.
   * - 3
     - Only instances named ``cfg0`` to ``cfg7`` went into the column. A ninth ``cfg_latch_1`` was placed outside it with its gcfg strap unjoined, and the flow ended with exit 0.
     - degrades (signoff's LVS catches it)
     - Fixed. The column takes every slice with a gcfg pin, and the script stops unless they fill it exactly, one a row.
     - ``tests/test_block.py``, on the block's netlist with a ninth latch added.
   * - 4
     - With a die margin of 100.64 um, ``check_antennas`` found 7 nets past the side-area ratio, and the flow went on to write the block. Signoff does not check antennas.
     - degrades
     - Fixed. The flow stops on any antenna violation, because the library has no diode to repair one.
     - ``tests/test_block.py`` runs that margin and expects the stop.
   * - 5
     - The floorplan places only at chosen numbers. Of 36 column sites on a 56-site core, 12 got through placement and the power grid, and a ``tap_1`` left of each latch, as ``tap_cfg_1`` might stand, did not place.
     - degrades
     - None yet. Every such case stops the flow with an error, never with a bad block. The floorplan is to be derived from the netlist when ``tap_cfg_1`` joins the column.
     - Pending (``plan:block:floorplan``).

The reviewer also found sound: no one-site gap reached a DEF (a forced one stops
``filler_placement``), every row starts and ends on an endcap, ``tapcell`` put no tap
on the column, a global connection for the configuration VNB placed ahead of the
VGND rule takes effect, and the antenna areas of every pin agree with the gate and
diffusion sizes of the netlists from ``signoff extract``. Tap distances on the block
were estimated by the reviewer's own script, not by the kit's rule, and Imsub, which
will measure them, is not built yet.

Review of the characterisation
------------------------------

The characteriser, the two libraries, the Verilog models and their place in the
build were read by one further reviewer with no part in them, who ran ngspice,
OpenSTA, Yosys and Icarus Verilog on copies of the project. Nine faults and one
wording error were found. Two design choices that a probe of the first slices had
flagged are recorded here too (rows A and B).

.. list-table::
   :header-rows: 1
   :widths: 3 32 11 27 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, and status
   * - 1
     - Setup and pulse width only asked that Q end at the new value. At the written setup (tt, WE and D 0.2 ns), D to Q took 0.62 and 0.53 ns against 0.22 and 0.23 ns in the table, and at the written least pulse WE to Q took 0.54 ns against 0.22 ns, so a path timed with the table arrives up to 0.4 ns early.
     - degrades
     - Fixed. A write must also land within 1.1 times the delay of a write with 2 ns of setup or a 3 ns pulse, the kit's 10 percent push-out. Signoff's ``arcs`` check passes the new figures, with the cell working at each and disturbed 30 percent short of it.
     - ``tests/test_char_points.py`` measures the push-out at the written setup, and ``tests/test_char_views.py`` runs the bisection just inside and just past 1.1.
   * - 2
     - ``cfg_latch_1`` puts the whole cell's internal energy on the arcs of both Q and Q_N, so OpenSTA's ``report_power`` counts a D edge twice (20.4 fJ a transition against 10.2 fJ in ngspice with both outputs loaded).
     - degrades
     - Fixed with the views for gate-level use. Signoff's ``arcs`` check divides an edge's energy among the outputs that switch, so each input edge's internal energy is now shared evenly by the outputs that it switches (the D arcs and the WE arcs of the latch).
     - ``tests/test_char_energy.py``: the two D arcs at one point sum to 20.97 fJ a cycle, ngspice gives 21.03 fJ and OpenSTA's ``report_power`` 20.97 fJ, each held within 10 percent, and the library of the earlier landing fails the test at 1.99 times the simulated figure.
   * - 3
     - An input edge that moves no output had no energy: an S cycle of ``mux2_tg`` with A0 equal to A1 costs 9.3 fJ and a WE pulse that rewrites the stored value 8.5 fJ, and OpenSTA reported none.
     - degrades
     - Fixed. Input pins carry ``internal_power`` with a ``when`` for such states, over the input transition.
     - Signoff's ``arcs`` compares each such pin's rise plus fall energy with ngspice, and passes.
   * - 4
     - ``cell_leakage_power`` of ``cfg_latch_1`` took in the two states with WE high, which a configuration latch does not stand in (13 percent low at tt, 26 percent at ss), and those states' conditions named Q, which OpenSTA weighs as a free signal.
     - degrades
     - Fixed. The figure is the mean of the holding states, and the WE-high conditions name D and WE alone.
     - ``tests/test_char_views.py``, with unequal states in both orders.
   * - 5
     - OpenSTA takes the negative-unate D to Q_N arc of a latch group as a latch D to Q arc, timed rise to rise and fall to fall. With D rising fast and falling slowly, its worst Q_N arrival was 238 ps early. The kit's ``dlxbp_1`` is read the same way. Writing Q_N's function as ``!IQ`` puts the sense right but takes Q_N out of the latch group.
     - degrades
     - None. The library follows the latch group as Liberty defines it, and the limit is OpenSTA's. Recorded as a miss, because Q_N will drive the S_N selects of ``sb_mux4``.
     - Open (``plan:review:qn_sense``).
   * - 6
     - The Verilog latch held its value while WE was x or z, and its timing checks had no notifier.
     - degrades
     - Fixed. A WE that is neither 0 nor 1 makes a differing store unknown, and ``$setuphold`` drives a notifier that makes the store unknown. Signoff's ``logic`` drives only 0 and 1 and passes.
     - ``logic``; the model was run in Icarus Verilog and read by Yosys on this landing.
   * - 7
     - Every output allowed 32 fF, but at ss Q rises in 1.27 ns there, past every input's 1.0 ns ``max_transition``. One latch on eight S pins (30 fF) broke the slew limit with no capacitance violation.
     - degrades
     - Fixed. Each output's ``max_capacitance`` is the load at which its slowest transition reaches the library's ``max_transition``. Since the views for gate-level use, that is 1.5 ns at ss, found by the characteriser for each output (37.95 fF for Q and Q_N, 56.2 fF for Y), and each output's load axis reaches it.
     - ``tests/test_char_views.py``, including two arcs in both orders.
   * - 8
     - Nothing tested which table entry each specify value is. Rise and fall swapped, or the specify load moved, passed every test and signoff's ``liberty`` and ``logic``.
     - blocks a requirement
     - Fixed. A test reads both models and the typical library and holds each specify delay, setup, hold and width to its stated table point within 0.1 ps.
     - ``tests/test_char_views.py``.
   * - 9
     - WE's capacitance left out the states that write (D unlike the store), where WE loads its driver with 3.73 fF at tt against the 3.40 fF written.
     - degrades
     - Fixed. WE is measured in all four states of D and the store.
     - Signoff's ``arcs`` capacitance item for WE (3.725 fF at tt).
   * - 10
     - The guide called the 20 to 80 percent transition of the capacitance run a ramp of 0.1 ns.
     - cosmetic
     - Fixed in the guide.
     - None needed.
   * - 11
     - Trials started with WE high from time zero, unlike any write. A held 0 needed 230 ps of setup against the table's 207 ps (tt, D rising).
     - blocks a requirement
     - Fixed: the worse of both held values.
     - ``test_latch_held_constraint``
   * - A
     - Q of ``cfg_latch_1`` rises 2.3 times slower than the kit's ``dlxtp_1`` output (224 ps against about 97 ps at 8 to 9 fF, tt), because its pull-up is a 0.42 um hvt pfet.
     - degrades
     - Kept. Q drives selects that stand still while the fabric runs, and the hvt pull-ups keep the standby leakage of the configuration column low.
     - ``doc/characterisation.rst``. The slowdown of S to Y with a latch on a mux data input stays open (``plan:review:weak_driver``).
   * - B
     - ``mux2_tg`` leaks 53.4 pW at tt against the 4.0 pW of ``mux2_1`` in the kit's own library, from standard-Vt pfets.
     - degrades
     - Kept for this release. A variant with hvt pfets in the select inverter and the buffer failed li.3 in Magic's and KLayout's DRC on a copy, because the template shifts the diffusion of hvt devices.
     - The README's slice table, from the committed library.

The reviewer also found sound: a rerun on 2 cores gave libraries and models equal
byte for byte to the committed ones, the two side states of each ``mux2_tg`` data arc
agree within 0.1 ps, OpenSTA reads both libraries without a warning and Yosys reads
them, an ngspice error line stops the session, and every setup plus hold window is
positive. Not looked at by the reviewer: signoff's own checks beyond ``liberty`` and
``logic`` on copies, extraction fidelity, -40 C, an aborted ngspice transient, a
crash of a worker in the process pool, and timing checks in a simulator other than
Icarus Verilog.

Review of the tile and the configuration tap
--------------------------------------------

``tap_cfg_1``, the tile generator, ``tile12`` with its faults, and the block's
configuration column with its taps and marker were read by one further reviewer with
no part in them, who ran signoff, gdstk scripts and OpenROAD on copies of the
project. Nine faults were found, none of which blocks sign-off, and each has been
fixed or kept open as below.

.. list-table::
   :header-rows: 1
   :widths: 3 32 11 27 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, and status
   * - 1
     - ``gen/tile.py`` tiled a column of ``tap_cfg_1`` and three latches a row (column of 51 sites), whose farthest latch n diffusion is 16.12 um from the column's only gcfg p-tap in its strip, and signoff's ``drc`` and ``lvs`` passed it, because Magic's LU.2 counts the VGND p-tap of the ``tap_1`` outside the marker.
     - degrades
     - Fixed. The generator measures each n diffusion under the marker to the nearest ``tap_cfg_1`` p-tap of its strip, as Magic grows a tap for LU.2, and refuses past 15 um. tile12's worst is 5.24 um.
     - ``tests/test_tile.py``: the 51-site column refused, and the measure just at and 5 nm past 15 um, with the nearest tap picked in both orders.
   * - 2
     - The review table cited ``marker_deleted`` for finding 17, but that fault fails on the short of VGND and gcfg, which a CDL generated from the table would show too. A marker cut back to rows 1 and 2 fails ``lvs:tile12`` with seven nfet bodies of ``latch3`` on VGND, and nothing in CI ran that case.
     - degrades
     - Fixed. A fault of the project's own, ``marker_trimmed``, cuts the marker back to rows 1 and 2 of a copy of the built tile.
     - ``marker_trimmed`` caught by ``lvs:tile12`` in every CI run. Finding 17 cites it.
   * - 3
     - A marker edge drawn through the last device of a latch (at 5.96 and 5.80 um) passes ``lvs`` and ``drc``, and LVS fails only with the gate wholly outside (5.65 um).
     - degrades (study design)
     - None in the product, because the generator and the block script draw the marker on slice boundaries only. ``doc/tile.rst`` says so, for the agreement study's recipes.
     - Written down in ``doc/tile.rst``.
   * - 4
     - The top-cell label of a pin took the net's first label in the slice for every pin shape, so a two-layer pin could get a met1 label off its met1.
     - degrades (latent)
     - Fixed. The tile copies each slice's own signal labels, on their own layers and places, once a port.
     - ``lvs:tile12`` and its port items.
   * - 5
     - A row with ``slices = []`` ended in a traceback from the drawing code.
     - wording
     - Fixed. The table reader refuses it with a message.
     - ``tests/test_tile.py``.
   * - 6
     - ``gen/tile.py`` took 76 s for 10,000 slices, 48 s of it recomputing antenna areas for every instance.
     - degrades (off the CI path)
     - Fixed. Antenna areas are computed once a slice. A 10,000-slice array now takes 1.8 s to place, write the LEF and build the top cell, in a run on this landing's tree.
     - The scaling benchmark of Imsub, which is pending (``plan:imsub:readers``).
   * - 7
     - The test of rows one site apart added a two-site filler, so its rows differed by two sites.
     - wording
     - Fixed. Row 3 takes ``fill_2`` in place of ``fill_3``.
     - ``tests/test_tile.py``.
   * - 8
     - Rows of ``signoff/pending`` gave order-of-work steps one behind the plan's (the dense slices at step 4, the specification rows at 7), and ``cfg_we_drv`` had no row.
     - wording
     - Fixed. The steps follow the plan's order of work, and ``plan:cell:cfg_we_drv`` is a row.
     - ``signoff/pending``.
   * - 9
     - The tile test compared the LEF's port order with the CDL's, which signoff's ``lvs`` port-order item already judges.
     - wording
     - Fixed. The test compares the names only, as the issue asks, and leaves the order to signoff.
     - ``tests/test_tile.py``.

The reviewer also found sound, each by a run: every latch nfet's body is the gcfg
port in the extracted tile; ``tap_removed`` is caught for the floating nwell and not
only for the split rail (a copy with ``fill_2`` in place of ``tap3`` fails
``lvs:tile12`` on the well, and is now the ``tap_filled`` fault); every rail label
is needed (a copy without the top VPWR label fails LVS); ``tap_cfg_1`` passes
``drc`` between ``tap_1`` slices, ``abutment``, ``lvs``, ``lef`` and ``original``;
five other compositions passed ``drc`` and ``lvs`` against CDLs written for them;
``routed`` passes with the column at sites 2, 10 and 20, fails with the two global
connection rules swapped and with the marker deleted, and stops with a message at
sites 0, 1, 40 and 62. Removing ``tapc2`` alone passes ``lvs`` and ``drc``, because
Magic makes the marked substrate one node and counts ``tapc1``; only the generator
refused that until Imsub's reach check landed. Imsub now flags it (``doc/imsub.rst``). Not looked at by
the reviewer: ``.ci/run`` on a fresh clone, a 2-core run, whether the sampled vectors
of ``logic:tile12`` are enough, and the abutment sample's share of ``tap_cfg_1``
pairs.

Third review of the plan
------------------------

After the routed block, the characterisation and ``tile12`` landed, the revised plan
was read by one further reviewer with the earlier reviews and the probe figures. Its
five findings are numbered on from the second review.

.. list-table::
   :header-rows: 1
   :widths: 3 35 11 27 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 20
     - In ``tile12`` the latch's D pin lies between the li1 tracks and WE's met1 cannot hold a via, so a pins check run with the others would fail the clean tile and every control of the agreement study.
     - blocks sign-off
     - ``--checks``. The build, the faults and the study run wells, grounds, grid and abutment, and pins and views run on every slice as a report whose findings are pending rows.
     - ``imsub check`` takes ``--checks``, and CI runs wells, grounds, grid and abutment on ``tile12`` and on the routed block, each of which must exit 0 (``make imsub``), and the ``off_grid`` and ``block_filler_removed`` faults with the same checks. ``make views`` runs pins and views on every slice, and each slice's findings (four pins without access in ``cfg_latch_1`` and in ``mux2_tg``) are a ``plan:layout:`` row of ``signoff/pending`` that ``make views`` holds to its counts (Imsub guide, section Pins and views in CI).
   * - 21
     - A row with ``samples`` and no ``corners`` runs at tt only, so a latch needing 0.30 ns at tt, about 0.55 ns at ss and -40 C, passes a 0.5 ns mismatch row.
     - blocks a requirement
     - Two rows a figure: a plain row over tt and ss at three temperatures, and a mismatch row at tt.
     - Pending (``plan:spec:latch_write``, ``plan:spec:latch_hold``).
   * - 22
     - Sixteen simulated latches over ten bisection steps take 62 core-seconds a run, so 90 mismatch runs cost 93 core-minutes.
     - blocks a requirement (CI budget)
     - The mismatch bench simulates one latch through ``cfg_we_drv``, with the other fifteen as extracted gate capacitance.
     - Pending (``plan:spec:latch_write``, ``plan:cell:cfg_we_drv``).
   * - 23
     - vvp reads an SDF COND and applies none of the delays under it. S to Y of ``mux2_tg``, given 3.0 and 4.0 ns under COND in a probe, kept the specify block's 0.213 and 0.160 ns, and only ``-sdf-warn`` said so.
     - degrades
     - The select arc of ``mux2_tg`` is written without ``when`` or ``sdf_cond``, at the slower side state, and the SDF run uses ``-sdf-warn`` and fails on any construct that vvp reports as not supported.
     - ``make gatesim`` in every CI run: the block's SDF run passes, and ``tests/test_gatesim.py`` fails a copy whose SDF holds a COND. The S to Y arc is one non-unate arc that keeps the slower side state at each point, and signoff's ``arcs`` simulates both side states of an arc without ``when`` and holds the table to the slower one. A COND in the form of OpenSTA's ``sdf_cond`` (``A0&!A1``) is a syntax error to vvp, which then drops the whole SDF, so the run also fails on any SDF error and checks one path's delay against the SDF's sum (``doc/block.rst``).
   * - 24
     - A site is 0.9248 um2, so a 10.5 um2 latch goal allows 11 sites, the floor with no wiring, while the study's wired latch took 12, and a locked goal out of reach would keep every release open.
     - degrades
     - Goals in whole sites from the wired drawings, kept out of the lock.
     - Pending (``plan:area:cfg_latch_1``, ``plan:area:mux2_tg``).

Review of the Imsub core
------------------------

Imsub's readers, well graph, checks and command were read by one further reviewer
with no part in them, who drew probe layouts with gdstk, damaged copies of the
built ``tile12`` and ran Magic extraction and full DRC beside Imsub on them. Ten
findings were made, and each has been fixed or kept open as below.

.. list-table::
   :header-rows: 1
   :widths: 3 35 11 27 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 1
     - ``tile12`` inside a wrapper cell, with ``mux2_tg`` referenced and not defined, gave exit 0 with three slices unread. klayout makes an empty ghost cell and gdstk only warns.
     - blocks a requirement
     - A cell that is placed and not defined anywhere in the file gives exit 2.
     - ``test_undefined_cell_below_the_top``.
   * - 2
     - Every GDS with an AREF crashed, because a regular repetition has no explicit offsets.
     - blocks a requirement
     - Offsets are taken from the repetition's own list of places.
     - ``test_array_reference``, an AREF of two configuration cells joined by a top-cell jumper, in four turns and mirrors.
   * - 3
     - A tap in an nwell drawn with psdm counted as that nwell's n-tap, so row 3's floating nwell was missed, where Magic reports LU.3 and puts the pfets on a well of their own.
     - blocks a requirement
     - An n-tap must carry nsdm inside its nwell, and a p-tap psdm outside one, as the kit's deck counts them. Any other tap contact is reported and ties nothing.
     - ``test_ntap_of_the_wrong_implant`` (psdm, and no implant), ``test_ntap_with_nsdm``.
   * - 4
     - Two nwells that meet at a corner were merged and shared one tap, where Magic keeps two wells.
     - degrades
     - Wells, markers and conductors are merged without corner contacts, and shapes of two cells that meet at a corner alone are not joined.
     - ``test_wells_meeting_at_a_corner``.
   * - 5
     - An nfet whose poly was in the top cell and whose diffusion was in a placed cell was read as diffusion that conducts, and gave a false bridge.
     - degrades
     - Poly of one cell over the diffusion of another gives exit 2, because Imsub reads a transistor only within one cell.
     - ``test_gate_across_two_cells_is_refused``.
   * - 6
     - One instance as wide as the array made every index query scan every instance. 8,000 instances took 40 s with it, 6 s without.
     - degrades
     - The index has fixed buckets, and a wide box is entered in every bucket that it covers.
     - The same probe takes 12 s with the wide instance.
   * - 7
     - A reference magnified by 2 below the top cell gave exit 0, while the guide says that a magnified reference gives exit 2.
     - cosmetic
     - Every reference at every depth is checked.
     - ``test_magnified_reference_below_the_top``.
   * - 8
     - ``imsub kit`` with no pattern took the nine ``sky130_ef_sc_hd__`` cells of the kit's GDS, which its LEF does not describe, and always exited 2. The guide named the five cells with findings wrongly.
     - cosmetic
     - The default pattern is ``sky130_fd_sc_hd__*``, and the guide names the five cells.
     - ``doc/imsub.rst``.
   * - 9
     - ``doc/tile.rst`` still called Imsub's half of ``tap_removed`` pending.
     - cosmetic
     - The fault table names ``tap_removed_imsub`` and ``gcfg_bridge``.
     - ``doc/tile.rst``.
   * - 10
     - With the marker cut back to rows 1 and 2, ``latch3``'s nfets sit on the VGND substrate with their sources on gcfg. LVS fails this copy, and Imsub gave exit 0.
     - degrades (agreement study)
     - A new wells finding, ``body``, reports gates whose source or drain is on a supply of the same kind as the partition's declared net and not on that net.
     - ``test_marker_trimmed``, and ``test_configuration_slice_between_taps``, where the latch with no marker is reported the same way.

The reviewer also found sound: both Imsub faults are caught for the reason they
name, and the bridge chain runs through the planted met1; ``tile12`` and its bridged,
tap-removed and ``tapc2``-removed copies give the same verdicts in all eight
orientations; bridges across an abutting edge, through a met3 via stack, through
top-cell poly and through a top label inside another instance's extent are found;
labels on pin and drawing datatypes name the same nets; a marker drawn inside the
slices is clean; and LU.2 reach round an nwell corner agrees with Magic to the grid
step (first flagged at 14.400 um, clean at 14.395 um, in both). Not checked by the
reviewer: Magic's verdict on an n+ p-tap, LU.3 against Magic at the limit, the
marker-edge and body findings against Magic, the JSON of the error paths, and run
times beyond 8,000 instances.

Review of the views for gate-level use
--------------------------------------

The models, the widened tables, the shared latch energy, the pin-neutral
characteriser and the block's gate-level simulation were read by one further
reviewer with no part in them, who ran ngspice, OpenSTA, Yosys, Icarus Verilog and
OpenROAD on a clone of the project. Six findings were made.

.. list-table::
   :header-rows: 1
   :widths: 3 35 11 27 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 1
     - ``.ci/run`` installs Debian's iverilog when it is missing, which is 12.0, and the SDF run then fails with "iverilog 12 cannot apply the SDF's INTERCONNECT delays".
     - blocks a requirement (on a machine without Icarus Verilog 13)
     - ``.ci/run`` reads the version after the install and stops with the reason unless it is 13 or later. No newer package is served, so such a machine cannot run the SDF simulation.
     - ``.ci/run``; this machine carries version 13.
   * - 2
     - The latch's notifier was hidden from ``read_verilog`` only. Yosys's ``read -formal`` and ``read_verilog -nosynthesis`` saw it, and the proof against a plain latch failed.
     - degrades
     - The timing checks and the notifier are also kept out under ``FORMAL``. ``-nosynthesis`` defines neither name and still fails, which ``doc/characterisation.rst`` says.
     - ``test_latch_model_proves_equal_to_a_latch`` with ``read_verilog`` and ``read -formal``.
   * - 3
     - ``block/gatesim.py`` removed the SDF's timing checks, iverilog runs none in the models, and the block has no constraints, so a testbench with 30 ps word-line pulses passed, while the transistor latch first writes at about 60 ps.
     - degrades
     - The removed SETUP, HOLD and WIDTH checks are read and judged against the testbench's write timing, after the longest wire delay, and the run fails short of any of them.
     - ``test_write_shorter_than_the_sdf_width_fails`` (50 ps pulses), the parser and limit tests in ``tests/test_gatesim.py``.
   * - 4
     - The reach search stopped at 0.256 pF, so a buffer with 6.5 and 10 um output devices stopped ``make lib`` with "transition stays within 1.5 ns even at 0.256 pF".
     - degrades
     - The heavy end doubles up to four times before the bisection.
     - ``test_reach_of_a_strong_driver_past_the_first_bracket``, ``test_reach_needs_a_bracket``.
   * - 5
     - ``doc/characterisation.rst`` quoted ``make lib`` figures from a run that it did not name.
     - cosmetic
     - The figures are the CI run's of a named commit.
     - ``doc/characterisation.rst``.
   * - 6
     - ``doc/block.rst`` said that ``make gatesim`` takes about 1.5 s, where the CI log gives 0.5 s over its three stages.
     - cosmetic
     - The CI log's figures.
     - ``doc/block.rst``.

The reviewer also found sound, each by a run: ``make lib`` rebuilds the committed
libraries and models byte for byte; copies of the routed netlist with two select
wires swapped fail the testbench; SDF copies with a wrong cell type, instance or edge
fail, and the latch's SDF delays reach the simulation; the netlist without power pins
passes without ``USE_POWER_PINS``; ``block/column_function.v`` follows the block's
documented function and takes nothing from a netlist; in an ngspice run of its own,
``mux2_tg``'s Y at 56.2 fF and the latch's Q at 37.95 fF rise in 1.49 to 1.50 ns at ss;
the two D arcs' energies agree with ngspice within 4.3 percent at the table corners
and the middle; and a one-output latch with other pin names went through every step
of the characteriser. Not checked by the reviewer: a fresh-clone CI run, the WE arcs'
energy split against ngspice, simulators other than Icarus Verilog, and an ss SDF.

Review of the placement checks
------------------------------

Imsub's grid and abutment checks were read by one further reviewer with no part in
them, who drew probe layouts, damaged copies of ``tile12`` and of the routed block,
and ran the kit's KLayout deck beside Imsub on them. Sixteen findings were made.

.. list-table::
   :header-rows: 1
   :widths: 3 35 11 27 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 1
     - A gap between stacked rows, with a whole row missing, gave no finding, because the stacked pass compared only boundaries that touch.
     - blocks a requirement
     - Gaps are the parts of the instances' outline that no boundary covers.
     - ``test_missing_row``, ``test_row_end_missing``, ``test_one_site_gap``.
   * - 2
     - A two-row cell under a slice of the next row overlapped it unreported, because rows were keyed by their bottom and top.
     - blocks a requirement
     - Every two boundaries that share area are an overlap.
     - ``test_two_row_cell_under_a_slice``.
   * - 3
     - A two-row cell between two slices gave two false gaps.
     - degrades
     - As in 1, a cell closes every row that it spans.
     - ``test_two_row_cell_between_slices``.
   * - 4
     - An nwell space across a cell without nwell, and one across a corner, were missed, where the kit's KLayout deck flags them.
     - degrades
     - Every two instances within the rule's distance are compared, and a candidate is kept only where the merged shapes of all instances around it still break the rule.
     - ``test_nwell_space_across_a_cell_without_nwell``; ``imsub check`` on the routed block, where pairs alone gave false psdm and nsdm spaces, exits 0.
   * - 5
     - A via cell of the block moved by 1 nm passed, because cells of metal and cuts alone were left out of the offset check.
     - blocks a requirement
     - Every instance's offset is checked.
     - ``test_wiring_cell_off_the_manufacturing_grid``.
   * - 6
     - With ``--lef``, a placed cell with no macro in the files had its orientation left unchecked, and the run exited 0.
     - blocks a requirement
     - Exit 2 naming the cell.
     - ``test_placed_cell_without_its_macro``.
   * - 7
     - Slices inside a placed sub-array are not checked.
     - degrades
     - None. The guide says that a sub-array is judged by its own boundary and is checked on its own.
     - ``doc/imsub.rst``, Limits.
   * - 8
     - The names FE and FW were swapped.
     - cosmetic
     - Swapped back, as DEF names them.
     - ``test_turned_and_mirrored_names``.
   * - 9
     - The guide said that the turned orientations need R90, where the code asks R90 with X, Y or both for E, FE and FW.
     - degrades
     - The guide gives the whole table.
     - ``doc/imsub.rst``, Grid.
   * - 10
     - A cell overlapping two others was reported once.
     - degrades
     - As in 2.
     - ``test_cell_over_two_others`` in both orders.
   * - 11
     - The grid is counted from the top cell's origin, so a block with a core margin that is not a whole number of sites is all off grid.
     - degrades
     - None. The guide states it, and the block's margin is eight sites.
     - ``doc/imsub.rst``, Grid.
   * - 12
     - A slice missing at a row's end was silent.
     - degrades
     - As in 1.
     - ``test_row_end_missing``.
   * - 13
     - The message for a slice with no boundary did not name the file.
     - blocks a requirement
     - The message names it.
     - ``test_slice_without_boundary``.
   * - 14
     - A LEF SITE of size 0 crashed the grid check.
     - cosmetic
     - The LEF reader refuses a size that is not positive.
     - ``test_lef_site_of_no_size_refused``.
   * - 15
     - The guide had no grid and abutment times and still called the site a value for later checks.
     - blocks a requirement
     - Both mended.
     - ``doc/imsub.rst``, Scaling and Nets file.
   * - 16
     - ``--checks grid,grid`` ran the check twice.
     - cosmetic
     - A check named twice gives exit 2.
     - ``test_check_named_twice``.

The reviewer also found sound: both CI runs of ``imsub check`` exit 0 on ``tile12``
and on the routed block; the ``off_grid`` and ``block_filler_removed`` faults print
their findings; a narrowed or deleted gcfg jumper in ``tile12`` is reported; FS over
N rows are clean, and N over N rows are caught, with the nwell spaces that the deck
reports at the same places; AREFs are judged per place; the spacing values match the
deck; and the 10,000-slice array takes 2.5 s for the two checks. Not checked by the
reviewer: hvtp, nsdm and psdm cases of their own, turned AREFs, and the rails of
cells with other met1 at their edges.

Review of the pins and views checks
-----------------------------------

The pins and views checks, ``make views`` and their faults were read by one
reviewer with no part in them, who ran probes on copies of the slices' LEF, on
``tile12`` and on five kit cells, and ran ``make views`` into a folder of its
own. Ten findings were made. The helper that wrote the unit cases reported
wording faults in the messages, which are row 11.

.. list-table::
   :header-rows: 1
   :widths: 3 35 11 27 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 1
     - The pins check of ``tile12`` given only the latch's LEF exited 1 with the latch's findings and never tried ``mux2_tg``, the taps or the filler, and said nothing.
     - blocks a requirement
     - Every placed cell other than a wiring cell must have a macro with a SITE, or the check exits 2 naming the cells.
     - ``test_array_cell_without_lef_refused``, ``test_array_without_site_refused``.
   * - 2
     - The pins check took its offsets from the nets file's site alone, so the latch checked with the kit's nets file was tried at one offset with no complaint.
     - degrades
     - The offsets come from the macro's SITE as a LEF file given defines it, and a nets file site that differs gives exit 2. ``make views`` reads the kit's technology LEF, which defines ``unithd``.
     - ``test_site_that_no_lef_defines_refused``, ``test_placement_site_unlike_the_lef_site_refused``, ``test_command_placement_site_unlike_the_lef``.
   * - 3
     - The views check on ``tile12`` gave 14 false findings, among them ten labels of the placed cells read as the tile's own nets.
     - degrades
     - The views check refuses a macro with no SITE (an array) with exit 2.
     - ``test_command_views_of_an_array_refused``.
   * - 4
     - The latch's LEF with VPB's PORT removed passed the views check, and so did a VNB shape wholly outside the cell.
     - blocks a requirement
     - A PIN with no shape is a ``pin without shape`` finding, and a pwell shape must share area with the cell's outline.
     - ``test_body_pin_without_shape`` (VPB and VNB), ``test_pwell_pin_outside_the_outline`` (wholly outside, and 5 nm inside).
   * - 5
     - The ``make views`` gate counted findings by kind, so a redraw that reached D and lost Q, or left D missing at one offset where it had missed 23, passed.
     - degrades
     - A pending row names each pin without access and how many of its placements miss (``D WE Q Q_N 46/46``), and ``make views`` compares the pins and counts exactly.
     - ``test_other_pin_with_the_same_count_fails``, ``test_pin_missing_fewer_placements_fails``. The track counts are a report and stay out of the row.
   * - 6
     - CLASS was inferred from the cell alone, so the kit's decap (``CORE SPACER`` with devices) and diode (``CORE ANTENNACELL``) would get false findings, and the template had no class.
     - degrades
     - ``[views] class`` gives the class. A cell with no devices must be ``WELLTAP`` (with taps) or ``SPACER``, and a cell with devices may carry any subclass but ``WELLTAP``.
     - ``test_class_that_fits``, ``test_class_unlike_the_template``, ``test_welltap_with_devices``, ``test_template_class_not_one_class``.
   * - 7
     - The kit's cells have no prBoundary, so their LEF SIZE was never compared, though their GDS draws the outline on 236/0.
     - degrades
     - The technology table lists the outline layers, 235/4 and then 236/0, checked against the kit's layer properties.
     - ``test_kit_outline_layer_read_without_a_prboundary`` (equal, and 5 nm short), ``test_kit_latch`` (no finding), ``test_bad_outline_refused``.
   * - 8
     - The 23 offsets assume that a row starts a whole number of 0.02 um steps from the tracks' origin. A row 5 nm off meets 23 other offsets.
     - degrades
     - No change. The assumption is written in the guide, and the routed block's margin (2.72 um) keeps it.
     - Imsub guide, section Pins.
   * - 9
     - The guide named no run for its table and gave a coarser count without one. This table cited a guide by its file name. A missing ``--cdl`` named no file, and a track offset of 0, which LEF allows, was refused.
     - cosmetic
     - The table names its run. The coarser count is given as the earlier probe's figure and explained. The message names the layout, and an offset of 0 is taken.
     - ``test_command_views_without_cdl``, ``test_track_offset_of_zero_taken``. Not changed: a misspelt group in ``[views] ports`` (``input``) reads as a pin name and gives a ``port order`` finding, not exit 2.
   * - 10
     - Twenty unit tests failed after the messages were reworded, and two strict listed misses would have turned into failures.
     - blocks sign-off
     - The tests follow the new wording, and the listed misses were mended in the product (row 11), so their marks were removed.
     - ``make test`` in every CI run.
   * - 11
     - The ``--between`` and ``--cdl`` refusals named no file, one message said "read" for one check, and another doubled "label".
     - cosmetic
     - Each refusal names the layout or the CDL files, and the messages were mended.
     - ``test_command_pins_between_names_the_file``, ``test_command_views_between_names_the_file``, ``test_command_cdl_without_views_names_the_file``.

The reviewer also found sound: the tracks, cut widths and enclosures against the
kit's technology LEF, the 23 offsets, mirrored placements against offsets worked out from the track positions, the
array offsets of ``tile12`` (0.100 um for the latch at 1.020 um, 0.240 um for
``mux2_tg`` at 7.140 um), the guide's hand counts, a pin moved onto another
net's metal, a POLYGON pin, a consistent ORIGIN and FOREIGN shift, and the
bad inputs of the issue, each with one line. Not checked by the reviewer: the
signoff faults, OpenROAD's own access points, wide-metal spacing and minimum
area of the landing pad, and kit cells beyond five.

Pending keys
------------

Each key below is a row of ``signoff/pending`` that a finding or case above
refers to.

.. list-table::
   :header-rows: 1
   :widths: 25 60 15

   * - Key
     - Waits for
     - Rows
   * - ``plan:block:floorplan``
     - the block's floorplan derived from the netlist
     - block review 5
   * - ``plan:spec:latch_write``
     - latch write bench at -40, 27 and 125 C
     - 6
   * - ``plan:ci:two_core``
     - CI run pinned to 2 cores
     - 8
   * - ``plan:study:agreement``
     - agreement study, with controls counted apart
     - 9, C
   * - ``plan:study:rules``
     - rule-table proof on Magic's rule names
     - 10
   * - ``plan:cell:lut4``
     - ``lut4``, back at design review before it is drawn
     - 12, 13
   * - ``plan:review:weak_driver``
     - S to Y of ``mux2_tg`` with a latch on its data input
     - slice review 4
   * - ``plan:review:qn_sense``
     - OpenSTA's sense of the latch's D to Q_N arc
     - characterisation review 5
   * - ``plan:layout:cfg_latch_1``, ``plan:layout:mux2_tg``
     - the dense redraw, with an access point for every pin at every offset
     - 20, pins and views review 5
