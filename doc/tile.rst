Tile arrays
===========

``tile12`` is the acceptance array of the library: twelve slices in three rows,
abutted with no wiring between them, with a configuration column under one
substrate-cut marker. Signoff judges it as a cell of its own, with Magic DRC, the
KLayout deck and netgen LVS on the whole array, and two damaged copies of it must
fail LVS. Imsub's well and ground checks run on it in every build too
(``doc/imsub.rst``).

You build it with ``make gds``, which draws the slices into ``build/gds/`` and then
runs ``python -m gen.tile --out build``. The tile generator reads the built slice
GDS, places a reference to each slice by abutment, and writes
``build/gds/tile12.gds`` and ``build/lef/tile12.lef``.

Floorplan
---------

Rows are counted from the bottom. An FS row is flipped about its own x axis, so
rows 1 and 2 share the VPWR rail and one nwell band, and rows 2 and 3 share the
VGND rail and one substrate strip. Sites are 0.34 um, and every row is 36 sites
(12.24 um) wide. The tile is 12.24 by 8.16 um.

.. list-table::
   :header-rows: 1
   :widths: 8 14 78

   * - Row
     - Orientation
     - Slices, left to right (instance, slice, sites)
   * - 3
     - N
     - ``fill3`` fill_3 (0 to 3), ``latch3`` cfg_latch_1 (3 to 19), ``tap3`` tap_1
       (19 to 21), ``mux3`` mux2_tg (21 to 36)
   * - 2
     - FS
     - ``tapc2`` tap_cfg_1 (0 to 3), ``latch2`` cfg_latch_1 (3 to 19), ``tap2`` tap_1
       (19 to 21), ``sb2`` mux2_tg (21 to 36)
   * - 1
     - N
     - ``tapc1`` tap_cfg_1 (0 to 3), ``latch1`` cfg_latch_1 (3 to 19), ``tap1`` tap_1
       (19 to 21), ``lut1`` mux2_tg (21 to 36)

``lut1`` and ``sb2`` hold the places of ``mux4_tg_buf`` and ``sb_mux4``, which are
not drawn yet. They are ``mux2_tg`` until then, and the instance names already say
which slice each will become. The tile then holds every first-release slice that
exists: both taps, the latch, the mux and a filler.

The configuration column is sites 0 to 19 of every row (6.46 um), and the
substrate-cut marker (81/53) is one rectangle over it, from the bottom edge to the
top edge. It holds the three latches, the two configuration taps and the filler of
row 3. The composition table, ``gen/tiles.toml``, gives the rows and the column,
and nothing else.

Substrate and wells
-------------------

The tile has two nwell bands and, under the marker, two substrate strips. Outside
the marker, the same two strips are the common substrate on VGND.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Region
     - Net
     - Tapped by
   * - nwell band of rows 1 and 2 (1.36 to 4.08 um)
     - VPWR
     - ``tapc1``, ``tapc2``, ``tap1``, ``tap2``
   * - nwell of row 3 (6.80 um to the top)
     - VPWR
     - ``tap3`` alone
   * - marked strip of row 1 (below 1.36 um)
     - gcfg
     - ``tapc1``
   * - marked strip of rows 2 and 3 (4.08 to 6.80 um)
     - gcfg
     - ``tapc2``
   * - common substrate, row 1 strip
     - VGND
     - ``tap1``
   * - common substrate, strip of rows 2 and 3
     - VGND
     - ``tap2``, ``tap3``

Row 3 has no configuration tap, and ``fill3`` takes its place, because the n-tap of
a ``tap_cfg_1`` there would tie row 3's nwell too. So ``tap3`` is the only tap of
that nwell, and removing it leaves the nwell floating. ``latch3`` takes its body
from the marked strip that it shares with row 2, which ``tapc2`` ties to gcfg. The
farthest n diffusion of the column lies 5.24 um from the nearest gcfg p-tap of its
strip, measured as Magic grows a tap for LU.2 (square, to the diffusion's far
corner), well within the rule's 15 um. ``gen/tile.py`` measures this for every
composition and refuses one past 15 um.

The marker is the extraction's dummy separation layer. Magic makes the marked
substrate one node, which an nwell inside it does not split, so both marked strips
are one isosub node, and the LVS netlist puts every latch's VNB on gcfg. Physically
the marked and the common substrate are one p-substrate, so gcfg and VGND meet
through its resistance, and never through metal.

gcfg
----

The gcfg straps of the configuration slices stop 0.07 um inside the top and bottom
edges, so the generator joins them in the top cell:

* a met2 jumper, 0.28 by 0.28 um, across each row boundary where two straps meet
  end to end (two between rows 1 and 2, one between rows 2 and 3);
* a met2 wire, 0.14 um wide, along each row's gcfg bus (the n contact row of the
  template, mirrored in an FS row), from one strap to the next.

The bus track carries only gcfg met2 in every configuration slice, so the wire
meets no other net. The generator refuses a composition whose straps would fall
into more than one piece, and signoff's DRC and LVS of the tile judge the wires.

Ports
-----

The tile has no wiring of its own between slices. Every signal pin of a slice is a
port of the tile, named by its instance and pin (``latch1_D``), and labelled in the
top cell on the slice's pin shape. The order below is that of the LEF and of the
CDL ``.subckt`` line.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Port
     - Direction
     - Function
   * - ``latchN_D``, ``latchN_WE`` (N = 1 to 3)
     - input
     - data and write enable of the row's latch
   * - ``lut1_A0``, ``lut1_A1``, ``lut1_S``, and the same of ``sb2`` and ``mux3``
     - input
     - mux data inputs and select
   * - ``latchN_Q``, ``latchN_Q_N``
     - output
     - stored bit and its complement
   * - ``lut1_Y``, ``sb2_Y``, ``mux3_Y``
     - output
     - mux outputs
   * - ``VGND``
     - ground
     - met1 rails at 0 and 5.44 um, each labelled
   * - ``VPWR``
     - power
     - met1 rails at 2.72 and 8.16 um, each labelled
   * - ``gcfg``
     - ground
     - the joined met2 straps, labelled on row 1's tap strap

The rails lie in two pieces each, as the rails of a row cell do, and the level
above joins them. The LEF is CLASS BLOCK, with each rail piece, the gcfg straps and
jumpers and every slice's pin shapes under their pins, and all other metal as OBS.
It is written from the same slice descriptions that drew ``build/gds``, and
signoff's ``lef`` check holds it to the tile's GDS. The generator refuses a built
slice whose boundary differs from the one the generator draws now.

Schematic and model
-------------------

``cells/tile12/tile12.cdl`` and ``cells/tile12/tile12.v`` are written as source from
the floorplan above, never generated from ``gen/tiles.toml``. A table flag that
both drew the marker and set a slice's body net would let a latch drawn outside the
marker match its netlist. The CDL instantiates every slice, taps and filler too,
with each latch's VNB on gcfg and every other body on VGND or VPWR. The Verilog
instantiates the latches and muxes, whose models come from characterisation
(``verilog/cfg_latch_1.v``, ``verilog/mux2_tg.v``). Taps and the filler have no
logic and no model.

The sign-off configuration lists the tile as a cell:

.. code-block:: toml

   [[cell]]
   name = "tile12"
   row = false
   joined = ["VPWR", "VGND"]
   bias = {gcfg = "0"}
   verilog = ["cells/tile12/tile12.v", "verilog/cfg_latch_1.v", "verilog/mux2_tg.v"]

``row = false`` makes it a block, judged alone and not between taps. ``joined``
takes the labelled rail pieces as joined by the level above. ``bias`` tells signoff
that gcfg is a supply at 0 V. The tile has no Liberty, so ``liberty`` and ``arcs``
note it and pass it by, and ``logic`` simulates its extracted transistors on a
sample of the input vectors against the structural model.

Faults
------

The faults damage a copy of the built tile in signoff's own copy of the project,
through ``tests/faults/tile_damage.py``, and run on every CI run. The first two are
the specification's.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Fault
     - Damage
     - Caught by
   * - ``tap_removed``
     - deletes ``tap3``, row 3's ``tap_1``, so row 3's nwell is left floating
       (in two pieces, with the tap's nwell gone)
     - ``lvs:tile12``: the pfet bodies of row 3 lie on well nets that are not VPWR.
       The ``tap_removed_imsub`` fault runs Imsub on the same damage, which prints
       both pieces of the nwell as floating.
   * - ``marker_deleted``
     - deletes the substrate-cut marker
     - ``lvs:tile12``: the ports VGND and gcfg are shorted through the substrate.
   * - ``marker_trimmed`` (the project's own)
     - cuts the marker back to rows 1 and 2, so ``latch3`` lies outside it
     - ``lvs:tile12``: the seven nfet bodies of ``latch3`` are on VGND, where the
       CDL written as source puts them on gcfg.
   * - ``tap_filled`` (the project's own)
     - puts a ``fill_2`` in place of ``tap3``, so row 3's rails and nwell stay whole
       and only the tap is gone
     - ``lvs:tile12``: the twelve pfet bodies of row 3 lie on one floating well net.
   * - ``gcfg_bridge``
     - draws met1 from the gcfg pad of ``tapc1`` down onto row 1's VGND rail, with
       the marker kept
     - Imsub, which prints the bridge and its chain of shapes (``doc/imsub.rst``).

``marker_trimmed`` is the case that a CDL generated from the composition table
would miss, a latch drawn outside a marker that is still there. ``marker_deleted``
fails on the short of VGND and gcfg, which any CDL would show.

Deleting ``tap3`` also splits row 3's VPWR rail, and the part right of the gap
carries no label, so ``tap_removed`` alone cannot show that LVS sees the floating
nwell and not only the split rail. ``tap_filled`` keeps the rail whole, and LVS
still fails on the well. The same copy fails ``drc:tile12`` too, with Magic's
nwell.4 (an nwell with no tap) and LU.3, in a probe run on a copy of commit
0054223 with ``--only lvs,drc``.

The generator's own refusals
----------------------------

``gen/tile.py`` stops with a message, and writes nothing, for a composition that
it cannot tile as the library needs:

* a row orientation other than N or FS, or two neighbouring rows of one
  orientation, whose VPWR and VGND rails would overlap;
* rows of unequal width;
* a slice that is not built, or a built slice that differs from the generator's;
* an instance name used twice;
* a marked column that cuts through a slice, or lies past the row;
* a slice under the marker that is neither a configuration slice nor a filler (a
  ``tap_1`` there would tie the marked substrate to VGND), or a configuration slice
  outside it;
* a row with no slices;
* a substrate strip under the marker with no ``tap_cfg_1``, or an n diffusion under
  the marker more than 15 um (LU.2) from every ``tap_cfg_1`` p-tap of its strip;
* gcfg straps that the jumpers leave in more than one piece;
* an array (below) of no rows or no columns.

The generator does not measure how far an nwell's devices lie from its n-taps, and
the straps' one-piece check compares every strap with every other, so a
10,000-slice array takes about 38 s to build. Imsub measures both tap reaches on
every tile that it checks.

``tests/test_tile.py`` holds a case for each, and checks that the instance origins
lie on the site grid, that the marker covers exactly the column, and that the LEF
names the same ports as the CDL and the Verilog.

Note that the generator and the block script draw the marker's edges on slice
boundaries only. A marker edge drawn elsewhere, through a slice's last device, passes
signoff's ``lvs`` and ``drc`` as long as some of the device's gate stays under the
marker: in a reviewer's probe on a copy of the project, with the right edge at 5.96 um (through the drain) and at
5.80 um (through the gate), matched, and LVS failed only with the gate wholly
outside (5.65 um). A study case that moves the marker's edge by a site or less
should record that the peers pass it.

Scaling arrays
--------------

``python -m gen.tile --array ROWS COLUMNS --into DIR`` builds ``tile_ROWSxCOLUMNS``
for Imsub's scaling benchmark, never for sign-off. Rows alternate N and FS. Each row
holds, under one marked column at its left end, a ``tap_cfg_1`` or a ``fill_3`` and a
``cfg_latch_1`` for every column, followed by a ``tap_1`` and a ``mux2_tg`` for every
column, so an array holds four slices for each row and column. Row 1, every FS row
and the top row take ``tap_cfg_1``, so every substrate strip and nwell band under
the marker has taps of its own, and the other N rows take the filler, as row 3 of
``tile12`` does. The LEF of an array names the array builder, not the table, as its
source.
