Characterisation
================

The characteriser, ``char/``, turns the extracted netlist of each slice into Liberty
at two corners and a Verilog model with a specify block. It drives ngspice directly:
one ngspice process, with one thread, runs every point of one slice at one corner.
The process is started in pipe mode, and the Python driver changes the input
waveforms and the load with ``alter`` between transients, so the kit's models are
loaded once for each slice and corner. Every figure is measured in Python from the
waveforms that ngspice writes with ``wrdata``.

You run it with ``make lib``, which is part of ``make`` and ``make check``. It first
runs ``signoff extract signoff/imsub.toml cfg_latch_1 mux2_tg``, so it characterises
the same netlists (``build/extracted/CELL.spice``) that signoff re-simulates, with
the kit's combined models. It then starts one process for each slice and corner, as
many at a time as the machine has cores, and prints the process count, the number of
simulations and the core-seconds::

   char: 4 ngspice processes, 4 at a time
   char: 4 processes, 2382 simulations, 165.0 core-s, 61.2 s wall

The outputs go to ``build/lib/`` and ``build/verilog/``. The committed copies in
``lib/`` and ``verilog/`` are generated files and say so in their first line.
Signoff's ``rebuilt`` check holds them equal to the rebuilt ones, so after a change
to a slice you run ``make lib`` and commit both folders.

Why an own characteriser
------------------------

lctime could not be installed, and its source says that it does not characterise
latches and takes one ground only. CharLib installed but needed an undeclared
PySpice, lost ngspice-45's measurements, handled no latch, joined VNB, VPB and gcfg on
one node, and wrote Liberty with no ``pg_pin`` or leakage, which signoff's
``liberty`` check refuses. The driver in ``char/`` is small, takes gcfg as a ground of
its own, and writes the latch group that ``cfg_latch_1`` needs.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Library
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - ``lib/imsub__tt_027C_1v80.lib``
   * - ss
     - ss
     - 1.60 V
     - 125 C
     - ``lib/imsub__ss_125C_1v60.lib``

Each process writes the corner's section of ``libs.tech/combined/sky130.lib.spice``
out as ``.include`` lines with absolute paths, as signoff does, because loading the
section with ``.lib`` costs about 8 core-seconds a process and the includes about
0.4 s. The simulator runs at ``reltol=1e-4`` with a print step and maximum step of
10 ps.

Tables and thresholds
---------------------

Delay runs from the input's 50 percent point to the output's 50 percent point, and
transition from 20 to 80 percent, as in the kit's libraries. Every input is driven by
a straight ramp from rail to rail, which takes the table's transition divided by 0.6.
This is signoff's default driver waveform, so the library header states it and
``signoff/imsub.toml`` sets no waveform of its own.

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - input transition (ns)
     - 0.01, 0.025, 0.05, 0.1, 0.2, 0.5, 1.0
   * - output load (pF)
     - 0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032
   * - setup, hold and pulse width: WE and D transition (ns)
     - 0.02, 0.2, 1.0

The delay tables are 7 by 7, and the characteriser refuses any table smaller than 5
by 5. The axes cover what a slice meets in the routed block. OpenSTA on the block
(``build/block/column.odb`` at commit cabc14a, placement parasitics with met2 wire
RC, 0.1 ns at the block inputs) gave slice outputs loads of 4.5 to 6.6 fF and
transitions of 23 to 171 ps. A slice in a tile drives its abutting neighbour, which
is less. The largest load, 32 fF, is the ``max_capacitance`` of every output.

Arcs
----

.. list-table::
   :header-rows: 1

   * - Slice
     - Arc
     - Type
     - Side states simulated
   * - ``mux2_tg``
     - A0 to Y
     - combinational, positive
     - S=0 with A1=0 and A1=1, the slower taken at each point
   * - ``mux2_tg``
     - A1 to Y
     - combinational, positive
     - S=1 with A0=0 and A0=1, the slower taken at each point
   * - ``mux2_tg``
     - S to Y, ``when "!A0&A1"``
     - combinational, positive
     - A0=0, A1=1
   * - ``mux2_tg``
     - S to Y, ``when "A0&!A1"``
     - combinational, negative
     - A0=1, A1=0
   * - ``cfg_latch_1``
     - D to Q and Q_N
     - combinational, positive and negative
     - WE=1
   * - ``cfg_latch_1``
     - WE to Q and Q_N
     - ``rising_edge``
     - a 1 written over a stored 0, then a 0 over a stored 1
   * - ``cfg_latch_1``
     - D against WE
     - ``setup_falling``, ``hold_falling``
     - both edges of D
   * - ``cfg_latch_1``
     - WE
     - ``min_pulse_width`` (high)
     - both values written

``cfg_latch_1`` has a ``latch (IQ, IQ_N)`` group with ``data_in`` D and ``enable``
WE. gcfg is a ``pg_pin`` of type ``primary_ground`` and the related ground of every
signal pin, because every pull-down of the latch returns to gcfg. VGND only passes
through the slice and is a ``primary_ground`` with no pin related to it. Each output
transient loads only the measured output, and the other output is left open.

Setup, hold and pulse width
---------------------------

Each constraint is found by bisection over a fixed range with 13 steps, which gives
a resolution of 0.43 ps, and the passing end of the last interval is written. Before
bisecting, the characteriser checks that the range's ends fail and pass, and stops
with the point named if they do not.

- Setup: D moves to the new value that long before WE's falling 50 percent point.
  The point passes when Q ends within 10 percent of the new value and its delay
  from D (50 to 50 percent) is at most 1.1 times the delay with 2 ns of setup. The
  10 percent push-out is the kit's own ``violation_delay_degrade_pct``. A rule that
  only read the final value passed writes whose D to Q delay was 2.3 to 2.8 times the
  table's, so a path timed with the table arrived up to 0.4 ns early.
- Hold: D moves to the new value that long after WE's falling 50 percent point. The
  point passes when neither Q nor Q_N moves by half the swing or more at any time.
  This is the rule by which signoff's ``arcs`` check judges a hold, and a rule that
  only read the final value gave holds 24 to 35 ps too short at the grid point that
  signoff re-simulates.
- Pulse width: a WE high pulse of that width between its 50 percent points writes
  the value opposite to the stored one, with a WE to Q delay at most 1.1 times that of
  a 3 ns pulse. The larger width of the two values is written. A pulse narrower than
  its ramp is drawn as a triangle that stops short of the rail.

Pin capacitance
---------------

Pin capacitance is the charge that the input's source delivers during an edge with
an input transition of 0.1 ns, divided by the swing, for the rising and the falling
edge. It is measured in every state of the other inputs and of the stored value,
writes of WE included, and the largest is written. For WE that is a write of 0 over
a stored 1 (3.73 fF at tt, against 3.40 fF while D equals the stored value). The inputs that feed a transmission gate load their driver much more while
the gate is on, so the library gives the on-state value and says in a comment beside
the pin that the load depends on state:

.. list-table::
   :header-rows: 1

   * - Pin
     - Gate on (fF, tt)
     - Gate off (fF, tt)
   * - ``cfg_latch_1`` D
     - 6.73 (WE=1)
     - 1.06 (WE=0)
   * - ``mux2_tg`` A0
     - 5.10 (S=0)
     - 1.02 (S=1)
   * - ``mux2_tg`` A1
     - 5.08 (S=1)
     - 1.05 (S=0)

Every figure of this guide that is not otherwise named is from ``make lib`` on commit
34d58a4.

Leakage
-------

Leakage is found with ``.op`` in a deck that holds one copy of the slice for each
state, each with its own sources, so one operating point gives every state. It is
the sum of V times I over every source of the copy, inputs held high included. The
deck runs at ``gmin=1e-15`` because the default of 1e-12 S adds about as much current
as the devices leak (at tt 27 C, 49 pW against 26 pW for one state of ``mux2_tg``).
A stored value is set with ``.nodeset`` on the storage node, and every state's
outputs are checked against the cell's function before its figure is used.
``mux2_tg`` has all eight states of A0, A1 and S, and ``cfg_latch_1`` the six states
of D, WE and Q that the latch can hold. The two states with WE high are written with
D and WE alone, because Q follows D there. ``cell_leakage_power`` is the mean of the
states that a slice stands in: every state of ``mux2_tg``, and the four holding states
of ``cfg_latch_1`` (WE low), because a configuration latch is written once and then
holds. At tt that is 20.5 pW, against 17.8 pW over all six states.

Internal energy
---------------

Each delay point also gives the energy of its two output edges. The internal energy
of an edge is the energy that VPWR delivers over the edge's window, less the mean
leakage over that window, less the load's C times VDD squared on a rising output.

Two parts of the supply current carry charge that the input's driver put on the
cell, and they are kept apart so that neither edge is understated:

- The wells are fed by a source of their own and left out. When a
  transmission-gate input rises, its driver charges the diffusion behind the gate,
  and part of that charge flows through the junctions into the nwell.
- The driver also charges the internal node's capacitance to VPWR (in ``mux2_tg``,
  node m to the buffer's pfet), and that charge flows back into VPWR while the input
  rises. VPWR put the same charge there at the other edge of the cycle, so the
  energy that flows back into VPWR during one edge is credited against the draw of
  the other edge, not against its own.

With VPB and VPWR on one source and no crediting, the rising edge of ``mux2_tg`` A0
to Y at the smallest point came to 0.43 fJ, less than the load's 1.62 fJ, so its
internal energy was negative. With both measures, the rising and falling edges at
that point are 3.98 and 9.71 fJ at tt, against
3.09 and 8.91 fJ for C times VDD
squared of nodes Y and mb, and the smallest internal energy of any arc is 3.49 fJ
(``mux2_tg`` A0 to Y rising, ss). The sum of a rising and a falling edge is the same
with or without either measure, because both charges return over a cycle, and that
sum is what signoff's ``arcs`` check compares. The writer stops if any table entry is
zero or negative.

An input edge that leaves every output standing also costs energy: S of ``mux2_tg``
while A0 equals A1, and WE of ``cfg_latch_1`` while D equals the stored value. These
are written as ``internal_power`` groups on the input pin, with a ``when`` for each
state, over the input transition alone. The characteriser checks that no output
moves by half the swing in these runs. At tt and 0.01 ns an S cycle costs 10.4 fJ and
a WE cycle 9.7 fJ.

Each output's ``max_capacitance`` is the load at which its slowest transition reaches
the largest input transition of the tables (1.0 ns), so that an output within its
limit never drives an input past that input's ``max_transition``. At tt it is the
table's largest load, 32 fF, and at ss about 25 fF for Q and Q_N of ``cfg_latch_1``.

Verilog models
--------------

``verilog/CELL.v`` holds a behavioural model (``assign`` for the mux, a level-sensitive
``always`` for the latch) and a specify block. The latch model is pessimistic: a WE
that is neither 0 nor 1 turns a store that differs from D unknown, and a setup or
hold violation turns it unknown through a notifier. Yosys and Icarus Verilog read
both models, and the edge paths carry no polarity operator because Yosys takes
``-:`` for a part select. The delays are those of the typical
library at an input transition of 0.1 ns and a load of 0.004 pF, and the latch's
``$setuphold`` and ``$width`` are read at 0.2 ns on both transitions. For the setup
and hold, the larger of the rising and falling D values is written. S to Y of
``mux2_tg`` has two conditional paths, matching the two ``when`` arcs.
``tests/test_char_views.py`` holds every specify value to its table entry within
0.1 ps.

Sign-off
--------

Signoff's ``logic``, ``liberty`` and ``arcs`` checks pass for both slices at both
corners. In the CI run of commit 34d58a4 on a fresh clone, ``signoff run
signoff/imsub.toml`` ended SIGNOFF PASS, and ``arcs`` passed 107 of 107 items: delay
and slew at one grid point and at the table bends within 5 percent or 2 ps, setup,
hold and pulse width with the cell working at each figure and disturbed 30 percent
short of it, pin capacitance, three leakage states and each pin's rise plus fall
energy within a factor of 1.35. In that run ``make lib`` took 55.7 s wall and
146.0 core-seconds on 8 cores, and the whole CI 1 minute 45 seconds.

Point checks
------------

Each kind of figure that signoff does not re-simulate in full is compared at one
point, at tt, with a hand calculation or a second simulation in
``tests/test_char_points.py``, which runs with the other tests in ``make check``. Its
inputs are in ``tests/cases/char/``, and every value is read from the committed
library when the test runs. The figures below are from that test on commit
34d58a4.

.. list-table::
   :header-rows: 1
   :widths: 22 38 25 15

   * - Figure
     - Second method
     - Result
     - Tolerance
   * - setup, D rising and falling (WE 0.02 ns, D 0.2 ns)
     - own deck writes the latch at the Liberty value plus the margin, and 30 percent short of it, against its D to Q delay with 2 ns of setup
     - figures of 98.3 and 153.0 ps: at 103.3 and 160.7 ps the latch takes the new value within 7 and 5 percent of its delay, at 68.8 and 107.1 ps it does not take it
     - 5 percent or 5 ps margin, 10 percent push-out
   * - hold, D rising and falling (same point)
     - same deck, D moving after WE falls
     - figures of -44.4 and -107.6 ps: at -39.4 and -102.2 ps both outputs stay within half the swing, at -57.7 and -139.9 ps they do not
     - 5 percent or 5 ps margin
   * - leakage, ``mux2_tg`` in state !A0&!A1&!S
     - sum of the three devices that are off with VDD across them, each simulated alone
     - 26.3 pW against the library's 30.4 pW (ratio 0.86)
     - 25 percent
   * - internal energy, ``mux2_tg`` A0 to Y (0.01 ns, 0.5 fF)
     - C times VDD squared of nodes Y (rising edge) and mb (falling edge), from the models' oxide, overlap and junction parameters and the extracted wiring
     - 3.09 and 8.91 fJ against 3.98 and 9.71 fJ (ratios 1.29 and 1.09)
     - 35 percent each edge
   * - path, ``mux2_tg`` A0 to Y into a second ``mux2_tg``, 4 fF
     - ngspice on the extracted netlists against OpenSTA on the typical library
     - 366 and 307 ps against 382 and 314 ps (rise, fall)
     - 10 percent
   * - path, ``cfg_latch_1`` D to Q into ``mux2_tg`` A1, 4 fF
     - same
     - 441 and 366 ps against 464 and 373 ps (rise, fall)
     - 10 percent

The leakage hand sum leaves out gate-induced drain leakage in the pass gate that is
off with no voltage across it, about 1.2 pA on each side at tt, which is most of the
gap. The energy hand figure leaves out the short-circuit current. OpenSTA does not
time the latch's D to Q with WE held high by case analysis (the path ends at D), so
the latch path makes WE a clock and starts D inside its high phase. Each check was
also run on a copy of the library with its figure halved or doubled, or its rising
and falling tables swapped, and failed each time.

The hold rule that signoff uses allows an output to move by up to half the swing, so
at the hold figures Q_N can still move by 0.63 to 0.75 V before it settles back.

Design choices
--------------

Two figures were flagged when the first slices were probed against the kit's cells.
Both are kept for this release, and the design review table records them with their
reasons.

- Q and Q_N of ``cfg_latch_1`` are driven by inverters with 0.42 um hvt pull-ups. At
  tt, a 0.1 ns input and 8 fF, Q rises in 224 ps (20 to 80 percent) where the kit's
  ``dlxtp_1`` rises in about 97 ps at 9 fF. Q drives select inputs that stand still
  while the fabric runs, so its rise time matters only during configuration, while
  the hvt pull-ups keep the standby leakage of thousands of latches low (20.5 pW in
  the holding states at tt, against 53.4 pW for ``mux2_tg``). The slowdown of S to Y
  when a latch drives a mux data input stays open as ``plan:review:weak_driver``.
- ``mux2_tg`` uses standard-Vt pfets throughout, because it is on the data path. Its
  mean leakage at tt is 53.4 pW against the 4.0 pW that the kit's own typical library
  gives for ``mux2_1``. A variant with hvt pfets in the select inverter and the output
  buffer was drawn on a copy and failed li.3 in Magic's and KLayout's DRC, because
  the template shifts the diffusion of hvt devices, so it was not taken further.
