Characterisation
================

The characteriser, ``char/``, turns the extracted netlist of each slice into Liberty
at two corners and a Verilog model with a specify block, and writes a model with
supply ports alone for each tap and filler. It drives ngspice directly:
one ngspice process, with one thread, runs every point of one slice at one corner,
except the latch's setup and hold trials, which the same job runs in two more
processes, one for each held value, one after the other. Each process is started in
pipe mode, and the Python driver changes the input waveforms and the load with
``alter`` between transients, so the kit's models are loaded once for each process.
Every figure is measured in Python from the waveforms that ngspice writes with
``wrdata``.

You run it with ``make lib``, which is part of ``make`` and ``make check``. It first
runs ``signoff extract signoff/imsub.toml cfg_latch_1 mux2_tg``, so it characterises
the same netlists (``build/extracted/CELL.spice``) that signoff re-simulates, with
the kit's combined models. It then starts one process for each slice at ss to find
the reach of its outputs (see below), then one process for each slice and corner, as
many at a time as the machine has cores, and prints the process count, the number of
simulations and the core-seconds::

   char: 2 ngspice processes for the output reach
   char: cfg_latch_1 Q reaches a 1.5 ns transition at 0.03795 pF at ss
   char: cfg_latch_1 Q_N reaches a 1.5 ns transition at 0.03795 pF at ss
   char: mux2_tg Y reaches a 1.5 ns transition at 0.0562 pF at ss
   char: 4 ngspice processes, 4 at a time
   char: 6 processes, 3598 simulations, 887.9 core-s, 405.2 s wall

The cell entries in ``char/cells.py`` hold every pin name: inputs, outputs with their
Liberty functions, supplies with their roles, arcs with their side states, and for a
latch its data and enable pins and the output that shows the store. No other file of
``char/`` names a pin, so a new slice needs only its entry. A cell with no outputs
(the taps and fillers) gets a Verilog model and is not simulated.
``tests/test_char_pins.py`` characterises one point of a buffer whose pins are named
I, Z, VDD, VSS, NW and PW, on a netlist of its own, and writes its Liberty group and
model.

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
10 ps, and of 5 ps in the setup and hold trials, where a hold near zero came out
2.4 ps short at 10 ps against a 1 ps step.

Each transient ends on a whole print step. At 10 ps, ngspice 45 stopped 177 of 200
latch transients of 11.6 to 13.5 ns that ended halfway between two steps with
"Timestep too small" at their last point, and none of 200 that ended on a step. At a
1 or 2 ps step the setup and hold trials stopped with the same message within 520
trials, though each ended on its step grid, so they keep 5 ps, at which none of the
2232 trials of a ``make lib`` run stopped.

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
     - 0.01, 0.025, 0.05, 0.1, 0.3, 0.7, 1.5
   * - output load (pF)
     - 0.0005, 0.0015, 0.004, then four loads rising by one ratio up to the output's reach
   * - ``cfg_latch_1`` Q and Q_N load (pF)
     - 0.0005, 0.0015, 0.004, 0.00702, 0.01232, 0.02162, 0.03795
   * - ``mux2_tg`` Y load (pF)
     - 0.0005, 0.0015, 0.004, 0.007744, 0.01499, 0.02903, 0.0562
   * - setup, hold and pulse width: WE and D transition (ns)
     - 0.02, 0.2, 1.5

The input transition axis ends at 1.5 ns, as the kit's does, and is the
``max_transition`` of every input. The delay tables are 7 by 7, and the characteriser
refuses any table smaller than 5 by 5.

Each output has a load axis of its own, written as ``index_2`` in every table of its
arcs. It ends at the output's reach: the load at which the slowest transition of any
arc and side state into that output, driven by a 1.5 ns input, reaches 1.5 ns at ss.
The reach is found by bisection of the load's logarithm between 8 and 256 fF with 8
steps, which gives a resolution of 1.4 percent, and the passing end is taken. Before
bisecting, the characteriser checks that 8 fF passes and 256 fF fails. For a stronger
output that still passes at 256 fF, it doubles the heavy end up to four times (to
4.096 pF), taking the last passing load as the light end, and stops with a message if
the output passes even there. Both corners
use the axis found at ss. The reach is 37.95 fF for Q and Q_N of ``cfg_latch_1`` and
56.2 fF for Y of ``mux2_tg``, well short of the kit's tables (about 0.17 pF for
``mux2_1``), because the slices' output stages are small.

``max_capacitance`` of each output is the load at which its slowest transition in the
tables reaches the largest input transition (1.5 ns), so that an output within its
limit never drives an input past that input's ``max_transition``. At both corners
that is the reach itself, 37.95 fF for Q and Q_N and 56.2 fF for Y, because the axis
ends where ss reaches 1.5 ns and tt is faster. A Q of ``cfg_latch_1`` can therefore
drive about five D pins of other latches (6.7 fF each while they are written) and Y of
``mux2_tg`` about eight.

The axes cover what a slice meets in the routed block. OpenSTA on the block
(``build/block/column.odb`` at commit cabc14a, placement parasitics with met2 wire
RC, 0.1 ns at the block inputs) gave slice outputs loads of 4.5 to 6.6 fF and
transitions of 23 to 171 ps. A slice in a tile drives its abutting neighbour, which
is less.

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
     - S to Y
     - combinational, non-unate
     - A0=0 with A1=1 (S rising raises Y) and A0=1 with A1=0 (S falling raises Y), the
       slower taken at each point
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

``cfg_latch_1`` has a ``latch (IQ, IQ_N)`` group with ``data_in`` D and ``enable`` WE.
No timing arc has a ``when`` or an ``sdf_cond``. For each delay point and output edge,
the side state with the larger delay gives the delay, transition and energy of that
entry. S to Y of ``mux2_tg`` is written as one non-unate arc without a condition,
because Icarus Verilog reads an SDF ``COND`` without an error and applies none of the
delays under it. The kit writes the select arcs of ``mux2_1`` without conditions too,
as a positive and a negative arc, and the one non-unate arc gives the slower of the
two at each point. The slower state of S to Y is A0=0 with A1=1 at every point except
21 of the 49 rising points at tt, where A0=1 with A1=0 is slower. Signoff's ``arcs``
check simulates both side states of an arc with no ``when`` and holds the table's
delay to the slower.

gcfg is a ``pg_pin`` of type ``primary_ground`` and the related ground of every
signal pin, because every pull-down of the latch returns to gcfg. VGND only passes
through the slice and is a ``primary_ground`` with no pin related to it. Each output
transient loads only the measured output, and the other output is left open.

Setup, hold and pulse width
---------------------------

Each setup and hold trial starts from the operating point of a long hold of 0 or of
1 (WE low, the store set by a ``.nodeset``), D then moves to the level opposite the
one under test and WE rises to write it, and the table gives the larger of the two
figures that the held values give. Each constraint is found by bisection from -2.5
to 3 ns with 13 steps, which gives a resolution of 0.67 ps, and the passing end of
the last interval is written. Before bisecting, the characteriser checks that the
range's ends fail and pass, and stops with the point named if they do not. A trial
also stops the run if Q or Q_N is more than 10 percent of the swing away from the
written level when the trial's first edge starts.

- Setup: D moves to the new value that long before WE's falling 50 percent point.
  The point passes when Q ends within 10 percent of the new value and its delay
  from D (50 to 50 percent) is at most 1.1 times the delay with 3 ns of setup. The
  10 percent push-out is the kit's own ``violation_delay_degrade_pct``. A rule that
  only read the final value passed writes whose D to Q delay was 2.3 to 2.8 times the
  table's, so a path timed with the table arrived up to 0.4 ns early.
- Hold: D moves to the new value that long after WE's falling 50 percent point. The
  point passes when neither Q nor Q_N moves by half the swing or more at any time
  after the trial's first edge starts. This is the rule by which signoff's ``arcs``
  check judges a hold, and a rule that only read the final value gave holds 24 to
  35 ps too short at the grid point that signoff re-simulates.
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

The figures of the table axes, the output reach, the select arc, the latch's energy
split and the models are from the ``make lib`` run named under Sign-off. Every other
figure of this guide that is not otherwise named is from ``make lib`` on commit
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

An input edge that switches several outputs shares its internal energy evenly among
them: D and WE of ``cfg_latch_1`` each switch Q and Q_N, so the arcs into Q and into
Q_N each carry half of the energy that the edge draws beyond leakage and its own
load's CV squared. A power tool that adds the two arcs, as OpenSTA's
``report_power`` does, then counts the edge once. Signoff's ``arcs`` check divides an
edge's energy among the outputs that switch, so it accepts the split, and it would
fail zero tables on Q_N. At tt, 0.01 ns and 0.5 fF on each output, a D cycle with WE
high costs 20.97 fJ over the two arcs, against 21.03 fJ from ngspice (VPWR and the
nwell, less both loads' CV squared) and 20.97 fJ from ``report_power``;
``tests/test_char_energy.py`` holds both within 10 percent. Before the split, each arc
carried the whole edge (21.0 and 20.6 fJ), and a tool adding both counted it twice.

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

Verilog models
--------------

Every slice has a model in ``verilog/CELL.v``, taps and fillers included, and
``make lib`` writes them all. The ports follow the order of the slice's LEF pins,
signal pins first. As in the kit's models, the supply ports are declared only when
``USE_POWER_PINS`` is defined, so a netlist written with or without power pins
compiles against the same files:

.. list-table::
   :header-rows: 1

   * - Model
     - Signal ports
     - Supply ports under ``USE_POWER_PINS``
     - Function
   * - ``cfg_latch_1``
     - D, WE, Q, Q_N
     - VGND, VNB, VPB, VPWR, gcfg
     - latch, Q = store, Q_N = not store
   * - ``mux2_tg``
     - A0, A1, S, Y
     - VGND, VNB, VPB, VPWR
     - Y = S ? A1 : A0
   * - ``tap_cfg_1``
     - none
     - VGND, VPWR, gcfg
     - none
   * - ``tap_1``, ``fill_2``, ``fill_3``, ``fill_4``
     - none
     - VGND, VPWR
     - none

The supplies are plain inputs and change no function. A tap or filler model is
written from its cell entry, and the characteriser stops if the LEF's pins differ
from the entry's.

To simulate a netlist of slices, you compile it with the models, adding
``-DUSE_POWER_PINS`` when the netlist connects supplies::

   iverilog -g2012 -DUSE_POWER_PINS -o run.vvp netlist.v bench.v verilog/*.v

The combinational outputs are written as the sum of every prime implicant of the
Liberty function, so an unknown input that cannot change the output leaves it known.
With S unknown, Y of ``mux2_tg`` follows A0 while A0 equals A1 and is unknown
otherwise. The latch is a level-sensitive ``always`` block. It takes D while WE is 1,
holds while WE is 0, and a WE that is neither turns a store that differs from D
unknown.

The latch's timing checks (``$setuphold`` and ``$width``), its notifier and the block
that turns the store unknown on a violation are enclosed in ```ifndef SYNTHESIS`` and
```ifndef FORMAL``. Yosys's ``read_verilog`` defines ``SYNTHESIS`` and its ``read
-formal`` defines ``FORMAL``, so Yosys sees the latch alone: with the
notifier in view, an equivalence proof failed with "Drivers conflicting with a
constant 1'x driver", and ``read_verilog -specify`` stopped on the ``$setuphold``
line. Simulators and signoff's ``liberty`` check, which reads the specify block
through ``iverilog -E``, see the checks. The kit keeps its timing checks in a second
model of each cell; one file with the guard keeps one model a slice for ``[[rebuilt]]``
to hold. ``tests/test_char_models.py`` compiles every model in iverilog with and
without ``USE_POWER_PINS``, reads each in Yosys with and without ``-specify``, and
proves ``cfg_latch_1`` and ``mux2_tg`` equal to a plain latch and mux, each with a
wrong reference that must fail, the latch read both ways. ``read_verilog
-nosynthesis`` defines neither name and still sees the notifier, so a proof read that
way fails.

Icarus Verilog 13 does not run timing checks (``-gspecify`` prints "Timing checks
are not supported"), so in a vvp run a WE pulse shorter than the ``$width`` still
writes the latch, and D moving inside the setup and hold window is taken without an
unknown. A 50 ps WE pulse writes the new value in the model, where the library's least
pulse width is 170 ps at tt with 0.2 ns transitions. The pulse width, setup and hold are held by static timing, which
reads them from the Liberty.

The specify delays are those of the typical library at an input transition of 0.1 ns
and a load of 0.004 pF, and the latch's ``$setuphold`` and ``$width`` are read at
0.2 ns on both transitions. For the setup and hold, the larger of the rising and
falling D values is written. S to Y of ``mux2_tg`` is one path with no condition,
``(S => Y)``, like its Liberty arc. The edge paths carry no polarity operator because
Yosys takes ``-:`` for a part select. ``tests/test_char_views.py`` holds every specify
value to its table entry within 0.1 ps.

SDF
---

OpenSTA's ``write_sdf`` gives each slice instance one ``IOPATH`` for each Liberty arc
(A0, A1 and S to Y, D and WE to Q and Q_N) with no ``COND``, and a ``TIMINGCHECK`` of
``cfg_latch_1`` with a ``SETUP`` and a ``HOLD`` for each D edge against the falling
WE and a ``WIDTH`` of the WE high pulse. In a probe with ``$sdf_annotate`` and
``vvp -sdf-warn``, every ``IOPATH`` replaced its specify delay (the ``WE Q`` entry
that of the ``posedge WE`` path), and vvp printed "TIMINGCHECK not supported" for
the latch's checks, which it does not apply. The same probe printed "Chosen value
not defined" for the ``VOLTAGE`` and ``TEMPERATURE`` lines of the header, which
OpenSTA writes with an empty typical value even with ``-include_typ``.

Sign-off
--------

Signoff's ``logic``, ``liberty`` and ``arcs`` checks pass for both slices at both
corners, and ``logic`` and ``liberty`` read the models without ``USE_POWER_PINS``. In
the run that made the committed library and models, ``signoff run signoff/imsub.toml
-j 8`` ended SIGNOFF PASS, and ``arcs`` passed 105 of 105 items: delay and slew at one
grid point and at the table bends within 5 percent or 2 ps (for S to Y, against the
slower of the two side states), setup, hold and pulse width with the cell working at
each figure and disturbed 30 percent short of it, pin capacitance, three leakage
states and each pin's rise plus fall energy within a factor of 1.35.

In the ``make lib`` run that made the committed library, on 8 cores, the characteriser
printed 6 processes, 3598 simulations, 887.9 core-seconds and 405.2 s wall, against
2482 simulations and 254.6 core-seconds in the CI run of commit ``80082c9``. The
difference is the setup and hold trials, which run from both held values and at half
the step. The job of ``cfg_latch_1`` at one corner is the longest, so it sets the
wall time.

Point checks
------------

Each kind of figure that signoff does not re-simulate in full is compared at one
point, at tt, with a hand calculation or a second simulation in
``tests/test_char_points.py``, which runs with the other tests in ``make check``. Its
inputs are in ``tests/cases/char/``, and every value is read from the committed
library when the test runs. The setup and hold rows are from that test on the
library of the run named under Sign-off, the last row is from
``tests/test_char_energy.py`` on the same library, and the other rows are from
``tests/test_char_points.py`` on commit 34d58a4.

The setup and hold trials of the test use their own deck, ``latch_held.sp``, which
starts from the operating point of a held 0 or a held 1, as the characteriser does,
and runs at a 5 ps maximum step with a 1 ps print step.

.. list-table::
   :header-rows: 1
   :widths: 22 38 25 15

   * - Figure
     - Second method
     - Result
     - Tolerance
   * - setup, D rising and falling (WE 0.02 ns, D 0.2 ns)
     - own deck writes the latch from a held 0 and from a held 1 at the Liberty value plus the margin, and 30 percent short of it, against its D to Q delay with 3 ns of setup
     - figures of 103.6 and 154.0 ps: at 108.8 and 161.7 ps the latch takes the new value within the push-out from both held values, at 72.5 and 107.8 ps it does not from at least one
     - 5 percent or 5 ps margin, 10 percent push-out
   * - hold, D rising and falling (same point)
     - same deck, D moving after WE falls
     - figures of -40.0 and -107.2 ps: at -35.0 and -101.8 ps both outputs stay within half the swing from both held values, at -52.1 and -139.3 ps they do not from at least one
     - 5 percent or 5 ps margin
   * - setup and hold of D rising, 13 entries at tt and ss (WE 0.02 to 1.5 ns, D 0.02 to 1.5 ns)
     - same deck, each entry found by bisection from a held 0 and from a held 1 (11 steps within 0.5 ns of the Liberty value), the larger taken
     - the larger of the two lies within 0.6 ps of the Liberty value at every entry (tt, WE 0.02 ns, D 1.5 ns: setup 230.0 ps from a held 0 against 230.5 ps, hold 3.6 ps from a held 1 against 3.6 ps)
     - 5 percent or 2 ps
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
   * - internal energy of a D cycle of ``cfg_latch_1`` with WE high (0.01 ns, 0.5 fF on Q and Q_N)
     - ngspice on the extracted netlist, VPWR and the nwell less both loads' CV squared, and OpenSTA's ``report_power``
     - 20.97 fJ over the D arcs of Q and Q_N against 21.03 fJ (ngspice) and 20.97 fJ (OpenSTA)
     - 10 percent

The leakage hand sum leaves out gate-induced drain leakage in the pass gate that is
off with no voltage across it, about 1.2 pA on each side at tt, which is most of the
gap. The energy hand figure leaves out the short-circuit current. OpenSTA does not
time the latch's D to Q with WE held high by case analysis (the path ends at D), so
the latch path makes WE a clock and starts D inside its high phase. Each check was
also run on a copy of the library with its figure halved or doubled, or its rising
and falling tables swapped, and failed each time, with one exception. The hold of 3.6
ps at tt, WE 0.02 ns and D 1.5 ns, halved to 1.8 ps, stays within the 2 ps tolerance
of the held-value row, so that row cannot tell a halved hold near zero.

The hold rule that signoff uses allows an output to move by up to half the swing, so
at the hold figures of WE 0.02 ns and D 0.2 ns, from the held value that sets each
figure, Q_N can still move by 0.87 to 0.90 V before it settles back.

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
  mean leakage at tt is 53.4 pW. The datasheet will set it beside ``mux2_1`` measured
  by the same method. A variant with hvt pfets in the select inverter and the output
  buffer was drawn on a copy and failed li.3 in Magic's and KLayout's DRC, because
  the template shifts the diffusion of hvt devices, so it was not taken further.
