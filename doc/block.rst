Routed block
============

The routed block, ``column``, is a small piece of an eFPGA column built from the
slices and placed and routed by OpenROAD. It holds a LUT2 and a four-stage routing
chain, both configured by one column of eight ``cfg_latch_1``, each with a
``tap_cfg_1`` beside it that ties the column's own substrate to ``gcfg``. It exists
so that signoff's ``routed`` check can judge every row cell of the library in a real
block, and you rebuild it with ``make block`` (part of ``make`` and ``make check``).

Function
--------

Each latch stores one configuration bit. You write bit *i* by setting ``cfg_d`` to
its value and pulsing ``we<i>`` high, while every other word line stays low. The
bit lines and word lines follow the usual frame layout: ``cfg_d`` runs along the
column and each row has its own word line.

Bits 0 to 3 are the LUT2 truth table. Two ``mux2_tg`` select on ``lut_a`` and a
third on ``lut_b``, so the LUT output is bit (2 x ``lut_b`` + ``lut_a``).

Bits 4 to 7 select the routing chain. Each stage passes the previous stage while its
bit is 0 and takes its own routing input while its bit is 1, so ``out`` is
``route_in3`` when bit 7 is set, otherwise ``route_in2`` when bit 6 is set, and so
on down to the LUT output when bits 4 to 7 are all 0.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Direction
     - Function
   * - ``cfg_d``
     - input
     - configuration bit line, shared by the column
   * - ``we0`` to ``we7``
     - input
     - word line of latch ``cfg0`` to ``cfg7``, writes while high
   * - ``lut_a``, ``lut_b``
     - input
     - LUT2 inputs
   * - ``route_in0`` to ``route_in3``
     - input
     - routing inputs of stages ``sw0`` to ``sw3``
   * - ``out``
     - output
     - routing chain output
   * - ``VPWR``, ``VGND``
     - supply
     - pins on the two met4 stripes, at the top and bottom edges
   * - ``gcfg``
     - ground
     - configuration ground, met2 pin on the bottom edge under the column

The netlist, ``block/column.v``, is written as source. It uses every slice with
devices, and the flow adds ``tap_cfg_1`` to the configuration column, ``tap_1`` as tap
and endcap, and the fillers, so that the block holds every row cell of the library.

Floorplan
---------

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Item
     - Choice
   * - Site and rows
     - 8 rows of 81 ``slice`` sites (27.54 by 21.76 um), rows alternating N and FS
   * - Core origin
     - (2.72, 2.72) um, a whole number of rows and sites from the die origin, so that
       no row is lost
   * - Configuration column
     - 19 sites from site 20 of the core, placed before anything else and FIRM, N in
       even rows and FS in odd rows (see below)
   * - Blockage
     - a placement blockage over the whole column while taps, slices and fillers are
       placed, lifted before ``check_placement``
   * - Taps
     - ``tapcell`` with ``tap_1`` as tap and as endcap, taps 14 um apart
   * - Power
     - met1 rails on every row by ``pdngen``, one VGND stripe on met4 left of the
       column and one VPWR stripe right of it, 1.6 um wide and each 2 um clear of the
       column's taps and latches, with met1-to-met4 via stacks
   * - Placement
     - ``global_placement`` at a target density of 0.5, before and after
       ``place_pins``, then ``detailed_placement``
   * - Signal pins
     - placed by ``place_pins`` on met2 and met3, clear of the bottom edge under both
       gcfg wires
   * - Fillers
     - ``fill_4``, ``fill_3`` and ``fill_2`` in every gap after detailed placement

The met4 stripes keep off the column because a met1-to-met4 via stack reaches 0.185
um from the rail centre in met2 and would land on a gcfg strap. The script places
each stripe from the column's edge, counting half the stripe's width, and sets the
pitch to the core's width so that no second pair repeats over the column. With no
stripe over the column, no via stack is placed there. Signoff's LVS of the block
would show such a short as a merged gcfg and supply.

OpenROAD runs with 2 threads and router seed 1. Two runs with these settings, and
one with 4 threads, wrote the same DEF.

The floorplan's numbers are Makefile variables, so that you can try another
floorplan without editing the script.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Variable
     - Default
     - Meaning
   * - ``BLOCK_CORE_SITES``
     - 81
     - sites in each row
   * - ``BLOCK_COLUMN_SITE``
     - 20
     - first site of the configuration column
   * - ``BLOCK_MARGIN``
     - 2.72
     - um between core and die on every side, a whole number of rows
   * - ``BLOCK_THREADS``
     - 2
     - OpenROAD threads
   * - ``BLOCK_SEED``
     - 1
     - detailed router seed
   * - ``BLOCK_NETLIST``
     - ``block/column.v``
     - the netlist
   * - ``BLOCK_OUT``
     - ``build/block``
     - output folder

Only some column sites place. A sweep of ``BLOCK_COLUMN_SITE`` from 0 to 62, with
the script of this landing and the other defaults, ran through routing and the
antenna check at sites 2, 4 to 37 and 45 to 49. At sites 0 and 1 the left endcaps
overlap the column's taps and ``detailed_placement`` stops, and at site 3 the
filler placement finds a one-site gap beside the endcap. At sites 38 to 44 the
placer diverges (GPL-0305), and from site 50 on ``pdngen`` finds no room for the
right stripe. Every such stop ends the flow with an error, never with a bad block,
and ``plan:block:floorplan`` keeps the work of deriving the floorplan from the
netlist open.

The placer's target density is 0.5. At 0.6, the value before the taps joined the
column, the same sweep also diverged at sites 20 and 21, the default among them,
and at site 38 it ran through.

The core is 81 sites wide so that the block shows a case that a narrower one did
not: a tap in one row ends one site away from a slice in the row that shares its
rail, with fillers on both sides of the rail between them. That is the case that
the fillers' rail bands exist for, so ``routed`` proves them on every run, and the
fault below plants their loss.

Configuration column
--------------------

The configuration column holds every slice with a gcfg pin, one a row in name order
(``cfg0`` in the bottom row to ``cfg7``), and a ``tap_cfg_1`` on the left of each.
The script creates the taps itself (``cfg_tap0`` to ``cfg_tap7``), places each in
its latch's row and orientation, and fixes both FIRM. Each row's tap lies in the
substrate strip of that row, so every strip that the column crosses has a gcfg tap,
and the taps and latches abut with no gap. The taps sit on the left because there
both gcfg straps lie at the column's left edge, 1.02 um apart, and the wire that
joins them and the stretch of edge kept free of pins stay short.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Item
     - Choice
   * - Slices
     - ``tap_cfg_1`` (3 sites) then ``cfg_latch_1`` (16 sites) in every row, from
       ``BLOCK_COLUMN_SITE``
   * - Substrate-cut marker
     - 81/53, the union of the prBoundary (235/4) boxes of every instance whose
       master has a gcfg pin, drawn by ``block/merge.py`` in the top cell
   * - Bodies
     - VNB of the latches to gcfg, VNB of every other slice to VGND, every VPB to
       VPWR
   * - gcfg wiring
     - met2, 0.28 um wide: one wire over the latches' straps from the die's bottom
       edge, one over the taps' straps, each to 0.07 um below the top row's top edge,
       and a join between them in the middle of the margin below the core
   * - gcfg pin
     - met2, 1 um long, on the bottom edge under the latches' wire

The column is placed FIRM under a blockage, so that neither ``tapcell`` nor the
placer can put another slice into it. A ``tap_1`` there would tie the marked
substrate to VGND. The configuration slices flip in x only, so every latch and every
tap keeps its strap at the same x in N and FS rows, and one wire over each set of
straps joins them. No gcfg met2 crosses a slice except over its own strap, because
the join lies in the margin. A wire drawn before placement trips the placer's check
for blocked layers, so the wires are drawn after the fillers. ``check_placement``
counts a slice under a blockage as out of its row, so the blockage is lifted just
before that check.

The marker is taken from the prBoundary boxes and not from the instances' bounding
boxes, because the nwell reaches 0.19 um past the slice and would carry the marker
into the neighbouring slices. Under the marker the latches' nfets sit on
their own substrate, which only the taps' p-taps reach, so their VNB is on gcfg.
Outside it every p-tap ties the common substrate to VGND. A ``tap_cfg_1`` outside
the marker would short gcfg to VGND through that substrate.

OpenROAD ties each pin by the first global connection written that matches it and
skips any later rule as a conflict. So the script writes the rule that ties the
latches' VNB to gcfg (``-inst_pattern`` naming exactly the latches) ahead of the rule
that ties every VNB to VGND, and never runs ``global_connect -force``, which would
let the later rule win. In ``column.def`` the latches' VNB appear in the special net
gcfg and the muxes' VNB in VGND. If the VGND rule comes first, every VNB lands on
VGND, and signoff's LVS of the block reports that port vgnd lacks the latches' 56
nfet bodies and port gcfg has them. Signoff builds the block's expected netlist from
the DEF, so its LVS judges both connections, and the project has no check of its own
for them.

Gaps and fillers
----------------

A gap of one site (0.34 um) between two slices would leave their implant bands 0.34
um apart, under the 0.38 um of nsdm.1 and psdm.1, and a one-site filler cannot
carry implants that meet both neighbours, because the slices' psdm bands start at
different heights. So the library has no one-site filler. OpenROAD's detailed
placer keeps one-site gaps out by itself whenever the library has no one-site CORE
SPACER, and ``check_placement`` then reports any that remain. The fillers are 2, 3
and 4 sites wide, which fills every gap of two sites or more.

Each filler draws the rail bands that ``tap_1`` draws (nsdm 0.19 um either side of
the VGND rail, psdm 0.19 um either side of the VPWR rail) and no other implant. The
bands of the two rows that share a rail then run unbroken past every filler, and
within a row the taller bands of two slices stay at least 0.68 um apart.
``doc/template.rst`` describes the fillers.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Fault
     - Planted by
     - Caught by
   * - ``filler_rail_bands``
     - ``tests/faults/filler_rail_bands.patch``, which removes the fillers' rail bands,
       then ``make block``
     - ``routed``, on KLayout's nsdm.1 and psdm.1 at (17.51, 18.95) and (17.51, 16.41)

Inputs and errors
-----------------

``make block`` reads the technology LEF of the kit's hd library
(``sky130_fd_sc_hd__nom.tlef``, for layers, vias and rules), ``build/lef/`` for the
site and the slices, and ``block/column.v``. The script checks its inputs before
OpenROAD reads them, and stops with a message and a non-zero exit in each case
below. ``tests/test_block.py`` runs each one.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Input
     - Message
   * - a LEF that does not exist
     - ``block: LEF file PATH does not exist``
   * - a netlist that does not exist
     - ``block: netlist PATH does not exist``
   * - a cell with no LEF macro
     - ``block: cannot link column from PATH: an instance names a cell that no LEF
       defines``, after OpenROAD's ORD-2013 line naming the instance and the cell
   * - no LEF that defines ``tap_cfg_1``
     - ``block: no LEF defines tap_cfg_1, so the configuration column's rows would
       have no gcfg tap``
   * - a ``tap_cfg_1`` in the netlist
     - ``block: the flow places tap_cfg_1 beside each latch itself, so NAME must come
       out of the netlist``
   * - slices with a gcfg pin that do not fill the column, one a row
     - ``block: the configuration column holds 8 slices, one a row, but the netlist
       has N with a gcfg pin``
   * - a column that runs past the core (for example ``BLOCK_COLUMN_SITE=70``)
     - ``block: the configuration column, 19 sites from site S, runs past the core's
       N sites``
   * - a net that breaks the antenna rules after routing (for example with
       ``BLOCK_MARGIN=100.64``, which stretches the pin nets)
     - ``block: N nets break the antenna rules (see PATH/antenna.rpt)``

Outputs
-------

``build/block/`` holds ``column.odb``, ``column.def``, ``column.v`` (the netlist as
routed, with fillers and taps), ``column.gds``, ``column.png``, the router's and
the antenna checker's reports and ``flow.log``. ``block/merge.py`` writes the GDS
with klayout.db. It reads the DEF with the kit's LEF/DEF layer map
(``sky130A.map``) and takes every placed slice from its own GDS, never from LEF
geometry, and stops when a slice has no GDS (``tests/test_block.py`` runs that case).
It then draws the substrate-cut marker and prints the number of configuration
instances under it and the marker's area. ``tests/test_block.py`` checks that the
marker is one rectangle over the column's prBoundary boxes. ``block/picture.py`` draws
``column.png`` in KLayout in batch mode, with the kit's layer colours. Neither the
GDS nor the picture is committed.

Gate-level simulation
---------------------

``make gatesim`` simulates the routed block in Icarus Verilog, once at zero delay and
once with an SDF, and ``make check`` runs it after ``make block``. It reads
``build/block/column.odb``, so you run ``make block`` first. Each of its three stages
prints its progress and ends with its wall time, and in the CI run of commit
``80082c9`` the three took 0.1, 0.2 and 0.2 s. The SDF run needs Icarus Verilog 13
or later, for ``-ginterconnect``, and ``.ci/run`` stops with that reason where the
machine has an older one.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Stage
     - Work
   * - ``gatesim-views``
     - ``block/gatesim.tcl`` in OpenROAD, on one thread: the netlist as routed
       (``write_verilog -include_pwr_gnd``, taps and fillers included), OpenRCX
       extraction with the kit's nominal rules (``rules.openrcx.sky130A.nom.calibre``)
       to ``column.spef``, and ``write_sdf`` from OpenSTA with the tt Liberty and that
       SPEF to ``column.sdf``
   * - ``gatesim-zero``
     - ``block/gatesim.py`` compiles the testbench, the function, the netlist and the
       slice models (``verilog/``) with ``USE_POWER_PINS`` and without specify blocks,
       and runs it in vvp
   * - ``gatesim-sdf``
     - the same with specify blocks and interconnect delays (``-gspecify
       -ginterconnect``), the SDF annotated with ``$sdf_annotate`` and vvp run with
       ``-sdf-warn``

The testbench, ``block/testbench.v``, drives the block through its ports only, and
ties ``VPWR`` high and ``VGND`` and ``gcfg`` low. It writes each of the 256
configurations in turn, latch ``cfg0`` to ``cfg7``, so every bit is written both ways
128 times, and then applies all 64 patterns of ``lut_a``, ``lut_b`` and
``route_in0`` to ``route_in3``. After each pattern it compares ``out`` with the
block's function, 16,384 checks in all. The function, ``block/column_function.v``, is
written from the description under Function above and never from a netlist. An
``out`` that is unknown or floating where the function gives a value counts as a
mismatch. The testbench prints its progress every 64 configurations and ends with a
``gatesim: PASS`` or ``gatesim: FAIL`` line.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Step
     - Event
     - Time in the step
   * - write
     - ``cfg_d`` set to the bit
     - 0 ns
   * - write
     - ``we<i>`` high
     - 1 to 3 ns
   * - pattern
     - inputs changed
     - 0 ns
   * - pattern
     - ``out`` compared
     - 4 ns, just before the next step

Every write and every pattern takes a step of 4 ns, well over the longest path that
OpenSTA reports for the block at tt (``cfg1`` to ``out``, about 1.6 ns). In the SDF run the testbench also times
``route_in3`` to ``out`` with ``cfg7`` set, and ``block/gatesim.py`` checks that
both edges agree within 1.5 ps with the sum of the SDF's delays on that path (the
two wires and ``sw3``'s ``A1`` to ``Y``). The models' own specify delays differ from
the SDF's, so this check fails whenever the SDF was not applied.

SDF contents
~~~~~~~~~~~~

The SDF carries, for every slice with a Liberty cell, the IOPATH delays of its arcs at
the input slews and loads that OpenSTA computes from the parasitics, and an
INTERCONNECT delay for every pin-to-pin connection. The wires are short, so the
INTERCONNECT delays are 0 to 2 ps. Each delay is a (min::max) pair from the one tt
Liberty, and the SDF run takes the max values (``iverilog -Tmax``). Taps and fillers
have no Liberty cell and no SDF entry. The block has no constraints, so the inputs
switch with zero slew.

OpenSTA also writes the latches' setup, hold and width checks as TIMINGCHECK groups.
vvp applies none of them and reports each as not supported, so ``block/gatesim.py``
leaves them out of the copy that it annotates (``build/gatesim/sdf/column.sdf``),
prints how many it left out, and judges them itself. It reads the largest SETUP,
HOLD and WIDTH of the SDF and the testbench's write timing (``WRITE_SETUP``,
``WRITE_PULSE`` and ``STEP``), and fails unless every write gives each latch more
than its check asks, after the longest INTERCONNECT delay of the SDF. This is the
one construct that the run leaves out rather than fails on, because vvp cannot apply
it and the timing that it checks is the testbench's own.

vvp reads a COND with a plain expression without an error but applies none of the
delays under it, and says so only with ``-sdf-warn``. A COND written as OpenSTA writes
a Liberty ``sdf_cond`` (``A0&!A1``) is a syntax error to vvp, which then drops the
whole SDF and keeps the models' own delays. The ``mux2_tg`` select arc is therefore
characterised without conditions, and the SDF run fails on any ``not supported``
report, any ``SDF ERROR`` and any ``SDF WARNING`` from vvp.

Models
~~~~~~

The slice models are behavioural, so some input conditions that the silicon cannot
take still give a clean value in simulation.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Model's response
   * - ``mux2_tg`` select unknown
     - ``Y`` follows the data inputs where they agree and is unknown where they differ
   * - ``cfg_latch_1`` word line unknown
     - the store keeps its value if ``D`` equals it and becomes unknown otherwise
   * - ``cfg_latch_1`` word-line pulse shorter than its width check
     - the latch writes, however short the pulse
   * - ``D`` changing within the setup or hold window
     - the latch keeps the value that ``D`` had when ``WE`` fell

Icarus Verilog does not run ``$setuphold`` and ``$width`` (it warns "Timing checks
are not supported" when it compiles the latch model), so the notifier never fires and
a timing violation never makes the store unknown. Nothing checks the block's timing
either, because the block has no constraints. The testbench keeps its own writes clear
of the latch's windows (2 ns pulses, 3 ns of setup to the falling word line and 1 ns
of hold, against 0.068, 0.055 and -0.012 ns in the SDF), and ``block/gatesim.py``
holds it to the SDF's checks as above. A copy of the testbench with 50 ps pulses
fails there, which matters because the transistor latch first writes with a pulse of
about 60 ps at tt.

Errors
~~~~~~

Each case below stops ``make gatesim`` with a non-zero exit, and
``tests/test_gatesim.py`` runs it on a copy of the inputs.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Message
   * - no ``column.odb`` (``make block`` not run)
     - ``gatesim: database PATH does not exist``
   * - a missing SDF, model, netlist or function file
     - ``gatesim: FAIL, PATH does not exist``, never a run at zero delay
   * - a cell of the netlist with no model
     - ``gatesim: no model of CELL (instance NAME) among ...``
   * - an output that differs from the function
     - ``gatesim: mismatch at ...`` for the first ten, then ``gatesim: FAIL, N of
       16384 checks differ from the function (U neither 0 nor 1)``
   * - a configuration bit that the testbench never writes one way
     - ``gatesim: bit N was never written V``, then the ``FAIL`` line
   * - an SDF construct that vvp does not apply (a COND)
     - ``gatesim: FAIL, vvp reports N SDF constructs as not supported``
   * - an SDF path with no specify path in the model, or a garbled SDF
     - ``gatesim: FAIL, vvp reports N errors``
   * - the timed path off the SDF's sum
     - ``gatesim: FAIL, route_in3 to out rise took T ns, but the SDF gives S ns``
   * - Icarus Verilog older than version 13, which has no ``-ginterconnect``
     - ``gatesim: FAIL, iverilog 12 cannot apply the SDF's INTERCONNECT delays``

The simulation samples ``out`` once a step, so it does not see a glitch within a step,
and it does not read ``Q_N``, which no net uses. It runs at tt only.

``build/gatesim/`` holds the netlist with supplies (``column.v``), ``column.spef``,
``column.sdf`` and OpenROAD's ``views.log``, and one folder for each run (``zero`` and
``sdf``) with the compiled testbench, ``compile.log`` and ``simulation.log``. The
``sdf`` folder also holds the SDF as annotated, without its TIMINGCHECK groups.

Routing report
--------------

The figures below come from ``make block`` run on 2026-12-19 on an 8-core machine,
on commit 0054223, and from
``signoff run signoff/imsub.toml -j 4 --only routed -v`` on the same build.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Die
     - 32.98 by 27.20 um
   * - Core
     - 27.54 by 21.76 um, 8 rows of 81 sites
   * - Slices
     - 8 ``cfg_latch_1``, 7 ``mux2_tg``
   * - Configuration taps
     - 8 ``tap_cfg_1``
   * - Taps and endcaps
     - 23 ``tap_1`` (16 endcaps, 7 taps)
   * - Fillers
     - 75 ``fill_4``, 7 ``fill_3``, 12 ``fill_2``
   * - Substrate-cut marker
     - one rectangle over 16 instances, 6.46 by 21.76 um (140.57 um2)
   * - Utilisation
     - 46.8 percent (slices and taps over the core, fillers left out)
   * - Detailed-route violations
     - 10 after the first pass, 0 after repair
   * - Signal wire length
     - 308 um, with 130 vias
   * - Antenna violations (``check_antennas``)
     - 0 nets, 0 pins
   * - Run time of ``make block``
     - OpenROAD 4.6 s wall and 6.5 core-s, merge 0.2 s, picture 2.6 s
   * - Signoff ``routed``
     - 10 of 10 items in 6 s: every row cell used as drawn (``tap_cfg_1`` included),
       LVS 182 devices matched, Magic and KLayout DRC with no violation

Signoff does not check the block's antennas or density, and the block has no timing
constraints. The antenna figure is OpenROAD's ``check_antennas`` with the
technology LEF's rules, on slice LEFs that carry ``ANTENNAGATEAREA`` and
``ANTENNADIFFAREA``. The library has no antenna diode, so ``repair_antennas`` is not
run, and the flow stops on any violation instead.

.. figure:: ../build/block/column.png

   The routed block, drawn by ``block/picture.py`` in the ``make block`` run named
   above. You get the picture in ``build/block/column.png`` after ``make block``.
