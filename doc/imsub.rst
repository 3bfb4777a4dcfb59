Imsub
=====

Imsub reads a layout and reports what extraction hides when two grounds share
one p-substrate: wells and substrate partitions with no tap, taps out of reach,
partitions tapped to the wrong net, and metal that joins two grounds which
should meet only through the substrate. It also reports slices placed off their
site grid or in an orientation that their LEF forbids, and broken abutment:
gaps, overlaps, rails and gcfg straps that do not line up, and well and implant
edges that leave too little space across a slice edge. It is a Python package
with one
command, ``imsub``, and it reads GDS through gdstk (hierarchy, references and
labels) and klayout.db (merged regions and booleans), and LEF through its own
parser.

``make`` installs the package into ``.venv`` and runs it, with every check, on
the acceptance array and on the routed block::

    .venv/bin/imsub check build/gds/tile12.gds --nets cells/tile12/nets.toml \
        --lef build/lef/tap_1.lef ... --lef build/lef/slice_site.lef
    .venv/bin/imsub check build/block/column.gds --nets block/nets.toml \
        --lef build/lef/tap_1.lef ... --lef build/lef/slice_site.lef

The Makefile installs the package in editable form (``pip install -e .``), so
the command always runs the code in the tree. ``pip install .`` installs it
anywhere else, with gdstk, klayout (the PyPI package) and networkx.

Commands
--------

.. code-block:: text

   imsub check LAYOUT.gds [--top CELL] [--lef FILE ...] [--nets NETS.toml]
                          [--between TAP] [--checks wells,grounds,grid,abutment]
                          [--tech sky130]
                          [--json OUT]
   imsub kit [--cells PATTERN] [--json OUT]

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Option
     - Meaning
   * - ``--top CELL``
     - The cell to check. Without it the file must hold exactly one top cell.
   * - ``--lef FILE``
     - LEF to read, repeated for more files. Its SITE gives the grid, its
       macros' SYMMETRY the orientations that the grid check allows, and its
       SIZE the width of a cell that has no prBoundary (235/4), for
       ``--between``. Every macro of the files must be a cell that the layout
       places.
   * - ``--nets NETS.toml``
     - The design's nets, and the site under ``[placement]``. No check runs
       without it.
   * - ``--between TAP``
     - Places the cell between two tap cells first, as signoff's DRC places a
       row cell. ``TAP`` is a GDS file holding one top cell, or a cell of the
       layout's own file. The cell's labels are lifted into the new top cell.
   * - ``--checks``
     - The checks to run, comma-separated, in the order given. This release
       has ``wells``, ``grounds``, ``grid`` and ``abutment``, and runs all four
       by default. ``pins`` and ``views`` are refused with exit status 2 until
       they are built. ``imsub kit`` runs wells and grounds only.
   * - ``--tech``
     - The technology table, ``imsub/tech/NAME.toml``. Only ``sky130`` exists.
   * - ``--json OUT``
     - Writes the findings, or the error, to a file (see `Report`_).

``imsub kit`` checks the cells of the kit's hd library whose names match the
pattern (every ``sky130_fd_sc_hd__`` cell by default), each placed between two
``sky130_fd_sc_hd__tapvpwrvgnd_1`` cells, with the nets of
``imsub/tech/sky130_fd_sc_hd.nets.toml`` (VPWR and VGND). Its findings are
reported and not required to be zero. The library's GDS also holds nine
``sky130_ef_sc_hd__`` cells, which ``sky130_fd_sc_hd.lef`` does not describe, so
a pattern that takes them in exits 2. A run of ``imsub kit`` on commit
``f078d1c`` checked all 437 cells in about 10 s and found nothing in 426. The
other eleven tie a well to a body or low-voltage pin that the kit's nets file
does not declare: ``sky130_fd_sc_hd__tap_1`` and ``tap_2`` (VPB and VNB),
``tapvgnd_1`` and ``tapvgnd2_1`` (VPB), and seven ``lpflow_lsbuf_*_isowell``
level shifters (VPB, VPWRIN and LOWLVPWR).

Exit status
-----------

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Status
     - Meaning
   * - 0
     - Every check ran and found nothing. For ``imsub kit``: every cell was read
       and checked, whatever was found.
   * - 1
     - Every check ran, and there are findings.
   * - 2
     - An input could not be read or a check could not run, and nothing is
       reported as clean. For ``imsub kit``: at least one cell could not be read
       or checked.

Status 2 comes with one line on standard error that names the file, and the
line where there is one. These inputs give it:

* a layout that is missing, truncated or not a GDS stream, or whose database
  unit is not 1 nm, and a cell that is placed and not defined in the file;
* a shape on a layer that the kit's KLayout layer properties do not define;
* an unknown top cell, or a file with several top cells and no ``--top``;
* a reference at any depth that is magnified, or turned by other than a
  multiple of 90 degrees, deep nwell (64/18), and poly of one cell over the
  diffusion of another, none of which Imsub models;
* a LEF with a missing ``END``, a statement without its ``;``, or any other
  fault that the LEF reader refuses;
* a wells or grounds check with no nets file, and an empty or malformed nets
  file;
* a nets file that names a net which labels no shape of the layout (``GCFG``
  where the layout says ``gcfg``), and a layout with a substrate-cut marker
  whose nets file declares no ``cut`` net;
* an unknown technology (``--tech nokit``), or ``PDK_ROOT`` unset;
* an unknown check, or one not built yet;
* for the grid and abutment checks, a placed cell with devices and no single
  prBoundary box, no site in the nets file or the LEF, a LEF SITE unlike the
  nets file's, and a LEF macro that the layout does not place;
* any crash of Imsub itself, which prints its traceback.

Nets file
---------

Each design states its nets in a small TOML file. ``cells/tile12/nets.toml`` is
the one for ``tile12`` and the arrays of ``gen/tile.py``.

.. code-block:: toml

   [supplies]
   power = ["VPWR"]
   grounds = ["VGND", "gcfg"]       # these meet only through the substrate

   [wells]
   nwell = "VPWR"
   substrate = "VGND"
   cut = "gcfg"                     # substrate under the substrate-cut marker

   [placement]
   site = [0.34, 2.72]

``[supplies]`` lists the power and ground nets, and no net may be named twice.
``[wells]`` gives the declared net of every nwell, which must be a power net,
of the substrate, and of the substrate under the marker, both of which must be
grounds. ``cut`` may be left out when the design has no marker, and must
differ from ``substrate``. ``[placement] site`` is in um, on the 5 nm grid, and
gives the grid check its site. Any other section or key is an error.

Every net of the file must label a shape. A label in the top cell names the
shape under it, whatever its text. A label inside a placed cell names its shape
only when its text is one of the file's supply nets, so that the rails and
straps of every slice are named while twelve latches do not all name a net
``D``. A label on a layer with no conducting shape under it names nothing.

How the checks work
-------------------

Imsub reads each cell that the top cell places once, flattened, and builds its
graph: each merged polygon of each conductor is a node, and each cut is a node
joined to the conductors that it overlaps. The conductors are active (diffusion
and tap together, split into pieces by poly, because silicide joins a tap
butted against a source), poly, li1 and met1 to met5. The cuts are licon,
mcon and via to via4. The technology table ``imsub/tech/sky130.toml`` holds the
layer numbers, each checked against the kit's layer properties when Imsub
starts, and the tap reach.

The placed cells are then joined into one networkx graph whose nodes are the
connected pieces of each instance:

* two instances whose extents touch are joined where their shapes touch (same
  conductor, along an edge or more, because shapes that meet at a corner only
  are not joined, as in Magic) or where a cut of one overlaps a conductor of
  the other. The
  result is kept for each arrangement (two cells at one relative placement),
  so a regular array costs about one lookup an instance;
* every shape of the top cell (a gcfg jumper, a planted bridge) is joined to
  every instance shape that it touches or overlaps, wherever that lies in the
  instance, because the gcfg straps stop inside the slice edges and meet only
  through top-cell jumpers.

The substrate is partitioned as Magic's extraction partitions it. Each
connected substrate-cut polygon (81/53) is one partition, which an nwell inside
it does not split, all substrate outside the markers is one more, and each
nwell is a node of its own. A tap is a licon on tap under li1, as the kit
counts one. A tap inside an nwell is an n-tap of that nwell, and any other is
a p-tap of the partition that holds it, provided that it carries the implant
of its kind. Each tap is an edge from its partition
to its piece of active, so the partition reaches the nets that its taps carry.
A device is a gate (poly over diffusion), and its body is the nwell or the
partition under it.

Wells
~~~~~

For each nwell and each partition, the wells check reports:

* a partition with devices and no tap (``floating``);
* a partition with devices and taps, none of them to its declared net
  (``untied``);
* a tap to a net other than the declared one, or to no labelled net
  (``wrong net``), once for each such net;
* taps to two ground nets in one partition (``two grounds``);
* a device diffusion that no tap of the partition's declared net reaches
  (``out of reach``);
* a tap contact whose implant does not make it a tap where it lies, an n-tap
  needing nsdm in its nwell and a p-tap psdm outside it, as the kit's deck
  counts them (``tap implant``). Such a contact ties nothing;
* gates whose source or drain is on a supply of the same kind as the
  partition's declared net, and not on that net (``body``), for example a
  latch outside the marker with its nfet sources on gcfg. One line is given
  for each instance and net;
* a gate across the edge of a substrate-cut marker (``marker edge``).

Tap reach is measured as the kit's Magic deck measures LU.2 and LU.3 (the
latch-up rules of its DRC section). The contacts of the partition's taps to
its declared net are grown in square steps to 15 um from the contact's centre
(14.915 um from its edge). A p-tap grows 0.84 um a step and loses whatever
enters an nwell after each step, and an n-tap grows 1.27 um a step and keeps
only what stays in its nwell, so no reach crosses an nwell band. Any
diffusion (diffusion less poly) of the partition left outside the grown
region is out of reach. Imsub asks more than the kit's rule, which any tap
satisfies: the tap must be in the device's own partition and connected to
its declared net, and the grow is also clipped to that partition, so a gcfg
tap reaches only through the marked substrate and a VGND tap only outside
it. A latch in a marked strip is therefore out of reach when its only gcfg
tap lies across an nwell band, although VGND taps lie close by and the
grow could pass round the end of the band outside the marker. Removing
``tapc2`` from ``tile12`` is such a case, which signoff's LVS and DRC pass.

Each diffusion shape that is out of reach is reported once, with the nearest
tap of the declared net and its distance to the diffusion's far corner,
measured from the contact's centre as a square grow measures it. A distance of
15 um or less means that the grow was stopped by an nwell or by the edge of
the partition, and the line says so. A diffusion with no such tap within 45 um says that instead. The kit's
deck also closes gaps of one licon width between contacts before it grows
them, which changes nothing here because the first step is wider than the
gap.

Grounds
~~~~~~~

The grounds check looks at the graph without its partition nodes, so a
connection through the substrate alone is never reported. Any connected piece
of metal, contacts, diffusion and poly that carries two supply names of the
nets file is reported with the chain of shapes from one label to the other,
each with its layer, its box in um and the instance it lies in. Two grounds
joined are a ``bridge``, and a power net joined to a ground is a ``short``.

Grid
~~~~

The grid check takes the site from the nets file's ``[placement]`` and from the
SITE that the LEF macros name, which must agree. Every placed cell that holds
devices or a boundary must have one prBoundary box, and the box's lower left
corner must lie on the site grid, counted from the top cell's origin, so a
row's boundaries lie on multiples of the site height and every slice on a
multiple of the site width. A cell that holds only metal and cuts, such as the
via arrays of the routed block, takes no site and is passed by. The finding
gives the nearest legal place. The grid is counted from the top cell's origin,
so an array or block must put its core on a whole number of sites from there
(the routed block's margin is 2.72 um, eight sites). With ``--lef``, every
placed cell that takes a site must have its macro in the files given, and each
instance's orientation must be one that its macro's SYMMETRY allows:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Orientation
     - SYMMETRY needed
   * - N
     - none
   * - FS (mirrored about x)
     - X
   * - FN (mirrored about y)
     - Y
   * - S (turned 180 degrees)
     - X and Y
   * - W (turned 90 degrees)
     - R90
   * - E (turned 270 degrees)
     - R90, X and Y
   * - FW (mirrored about x, then turned 90 degrees)
     - R90 and X
   * - FE (mirrored about x, then turned 270 degrees)
     - R90 and Y

Every instance's offset, wiring cells included, and every vertex of every cell
once, must lie on the kit's 5 nm manufacturing grid. A layout whose
database unit is finer than 1 nm (a vertex at 2.5 nm) cannot be read and
gives exit 2.

Abutment
~~~~~~~~

The abutment check takes the outline of all the instances' boundaries and
reports every part of it that no boundary covers (a gap within a row, a missing
row, a slice missing at a row's end), so a cell several rows high closes the
rows that it spans. Any two boundaries that share area are an overlap. Where
two neighbours meet side by side, their met1 must cross the shared edge at the
same heights over the span that they share (the rails), and between stacked
instances the met1 within the band that their rails share across the row
boundary must be the same on both sides, so a rail 10 nm lower on one side is
found either way.

Where configuration slices are stacked, the ends of their gcfg straps (the met2
under a label of the nets file's ``cut`` net) must face each other at the same
x, and a top-cell met2 shape must cover the gap between the two ends at the
straps' full width, as the tile generator's jumpers do.

For nwell, nsdm, psdm and hvtp, the shapes of every two instances within the
rule's distance of each other (touching, diagonal or across a third) are merged
and checked for space and notches against the kit's rules (nwell.2a 1.27 um,
nsdm.1 0.38 um, psdm.1 0.38 um, hvtp.2 0.38 um, euclidian, as the kit's
KLayout deck measures them). What the two have together and neither has alone
is a candidate, and it is reported only if the merged shapes of every instance
around it still break the rule at that place, because a third instance can
fill the space. Each arrangement of two cells is judged once, so a regular
array costs about one lookup an instance.

Findings
--------

Each finding is one line, ``CHECK: KIND: MESSAGE``, followed by a summary line.
These are from ``tile12``, its damaged copies, the unit cases and the kit's cells.

.. code-block:: text

   wells: floating: nwell (-0.190, 6.800)-(6.650, 8.350) holds devices and no tap
   wells: untied: nwell (1.920, 1.305)-(2.980, 4.135) holds devices and no n-tap to its declared net VPWR
   wells: wrong net: the substrate outside the markers is declared VGND and is tapped to gcfg by the p-tap (0.575, 0.360)-(0.745, 0.530) in tap_cfg_1 at (0.000, 0.000)
   wells: two grounds: the substrate outside the markers is tapped to VGND and gcfg
   wells: out of reach: diffusion (1.155, 4.785)-(1.960, 5.205) in cfg_latch_1 MX at (1.020, 5.440) (marked substrate (0.000, 0.000)-(6.460, 8.160)) lies beyond LU.2's 15 um: the nearest gcfg tap (0.575, 0.360)-(0.745, 0.530) in tap_cfg_1 at (0.000, 0.000) is 4.760 um away, and an nwell or the partition's edge stops the grow
   wells: tap implant: the tap contact (0.000, 0.000)-(0.170, 0.170) in top cell carries psdm, so it is no n-tap in its nwell
   wells: body: 5 gates of cfg_latch_1 at (1.020, 5.440) have a source or drain on gcfg, and their body lies in the substrate outside the markers, declared VGND
   wells: marker edge: the gate (2.425, 1.000)-(2.575, 1.420) in top cell lies across a substrate-cut edge
   grounds: bridge: VGND and gcfg are joined by 10 shapes: met1 (1.020, -0.240)-(6.460, 0.295) in cfg_latch_1 at (1.020, 0.000); ...; met1 (0.545, 0.000)-(0.775, 0.430) in top cell; ...
   grid: off grid: mux2_tg at (7.145, 0.000) has its boundary at (7.145, 0.000), off the 0.34 by 2.72 um site grid in x; the nearest legal place is (7.140, 0.000)
   grid: orientation: narrow MX R180 at (0.680, 2.720) is placed FN, which its SYMMETRY (X) does not allow
   grid: manufacturing grid: cell narrow has 2 vertices off the 5 nm grid, among them (0.4030, 0.8000) on 67/20, (0.4030, 0.5000) on 67/20
   abutment: gap: (3.400, 2.720)-(4.760, 5.440) (4 sites wide) lies inside the array and no instance covers it, beside tap_1 at (2.720, 2.720) and fill_4 at (4.760, 2.720)
   abutment: overlap: narrow at (0.000, 0.000) and wide at (0.675, 0.000) overlap by 0.005 by 2.720 um
   abutment: rails: the met1 of narrow at (0.000, 0.000) (y 0.000 to 0.240, 2.480 to 2.720) and wide at (0.680, 0.000) (y 0.000 to 0.230, 2.480 to 2.720) do not line up across x 0.680 um
   abutment: gcfg strap: the gcfg straps of lower at (0.000, 0.000) (x 0.370 to 0.650) and upper MX at (0.000, 5.440) (x 0.710 to 0.990) do not line up
   abutment: notch: nwell of narrow at (0.000, 0.000) and wide at (0.680, 0.000) leaves 1.265 um at (0.680, 1.360)-(1.945, 2.910), under nwell.2a's 1.27 um
   imsub: build/gds/tile12.gds (tile12): wells, grounds: 3 findings

Places are in the top cell's um. An instance is named by its cell, its
turn (``MX`` for mirrored about x, ``R90`` and so on) and its origin, because
GDS references carry no names.

Report
------

``--json OUT`` writes one object: ``command``, ``layout``, ``top``,
``checks`` (the checks run), ``findings`` (each with ``check``, ``kind``,
``message``, and ``box_um`` or ``chain`` where there is one) and ``status``,
the exit status. When the status is 2 it holds ``error`` instead of findings.

In CI
-----

``make`` runs ``imsub check`` with all four checks on the clean ``tile12`` and
on the routed block (``block/nets.toml``, written as source), with their
slices' LEFs, and the build stops unless both exit 0. Four faults of
``signoff/imsub.toml`` run Imsub on damaged copies that
``tests/faults/tile_damage.py`` makes, and signoff fails unless each exits
non-zero and prints its finding:

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Fault
     - Damage
     - Imsub prints
   * - ``gcfg_bridge``
     - met1 from the gcfg pad of row 1's ``tap_cfg_1`` down onto its VGND rail,
       with the marker kept
     - ``grounds: bridge: VGND and gcfg are joined``
   * - ``tap_removed_imsub``
     - row 3's ``tap_1`` deleted, so the row's nwell floats
     - ``wells: floating: nwell``
   * - ``off_grid``
     - ``lut1`` (``mux2_tg``, row 1) moved 5 nm along x
     - ``grid: off grid: mux2_tg at (7.145, 0.000)``
   * - ``block_filler_removed``
     - the first filler of the routed block deleted
     - ``abutment: gap:``

The unit cases of ``tests/cases/imsub/layouts.py`` are small layouts that the
tests draw, each with the finding it must cause: a marked column across an
nwell band with and without its upper gcfg tap, a device at 15.000 um from its
tap and one 5 nm past it (for p-taps and n-taps), two taps 16 and 18 um away in
either order, VGND and gcfg bridged through li1 and through diffusion, the two
grounds meeting through the substrate alone (no finding), two configuration
cells whose straps a top-cell jumper joins (with and without it, and as an AREF
turned and mirrored four ways), a top-cell bridge over the inside of a cell, a
gate across a marker edge, an n-tap with nsdm, with psdm and with no implant,
two nwells that meet at a corner, and a gate whose poly and diffusion lie in
different cells. The command's tests also run Imsub on ``tile12`` with
``tapc2`` removed and with the marker cut back to rows 1 and 2, both of which
it flags. ``tests/test_imsub_placement.py`` draws rows of two small slices for the
placement checks: an instance 5 nm off in x and one 5 nm off in y, one moved by
a whole site (no finding), two off by unequal amounts in either order (each
with its own nearest place), two vertices at 3 nm, a forbidden orientation, a
one-site gap, a 5 nm overlap, a rail 10 nm lower on one side in a row and in a
stack, an nwell space 5 nm under nwell.2a and one exactly at it, and stacked
gcfg straps joined, one track off and with no jumper.

Scaling
-------

``make bench`` times ``imsub check`` against signoff's LVS (Magic extraction and
netgen) on arrays of 100, 1,000 and 10,000 slices, and plants one met1 bridge
between gcfg and VGND in a copy of each array (the ``bridge`` step of the fault
runs, in row 1) to show whether each tool catches it. It is not part of
``make check``, and it exits 1 unless both tools pass every clean array and
catch every bridge.

The arrays come from the tile generator (``python -m gen.tile --array ROWS
COLUMNS``, described in ``doc/tile.rst``). LVS needs a schematic, so the bench
writes one for each array into ``build/bench/`` from the array's composition,
with the body of every configuration slice on gcfg, and says so in its first
line. Such a schematic cannot show a latch drawn outside the marker, so it is
fit for timing and never for sign-off. The schematic of ``tile12`` stays
written as source. Each tool runs in a fresh process, which records its wall
time and the peak resident set of its largest process, and every process is
capped at two thirds of the machine's memory, so a tool that outgrows the
machine fails alone.

These figures are from one ``make bench`` on commit ``8f59f23``, on 8 cores and
24 GB, with ``signoff -j 8``. Imsub ran all four checks, and the grid and
abutment column is their share of its time, from the seconds that ``--json``
records for each check:

.. list-table::
   :header-rows: 1
   :widths: 13 8 9 10 9 9 10 9 12 11

   * - Array
     - Slices
     - Imsub (s)
     - Grid and abutment (s)
     - Imsub (MB)
     - LVS (s)
     - LVS (MB)
     - LVS / Imsub
     - Clean (Imsub, LVS)
     - Bridge (Imsub, LVS)
   * - ``tile_5x5``
     - 100
     - 0.7
     - 0.0
     - 116
     - 2.1
     - 411
     - 3.1
     - clean, clean
     - caught, caught
   * - ``tile_25x10``
     - 1,000
     - 1.3
     - 0.3
     - 133
     - 17.5
     - 3,922
     - 13.3
     - clean, clean
     - caught, caught
   * - ``tile_100x25``
     - 10,000
     - 9.8
     - 3.2
     - 306
     - 123.0 (error)
     - 16,065
     - none
     - clean, error
     - caught, caught

Imsub's time grows about linearly with the instance count, at about 1 ms an
instance after a start of about 0.6 s, which dominates below 1,000 instances.
Single runs of ``imsub check`` with the wells and grounds checks alone, on commit
``67788a8``, on arrays of 2,000, 5,000 and 20,000 slices from the same builder,
took 2.8, 6.2 and 22.7 s at 157, 218 and 508 MB. The grid and abutment checks
grow about linearly too (0.3 s for 1,000 slices, 3.2 s for 10,000), because each
arrangement of two slices is judged once.
netgen needs about 2 MB for every port of the top cell, and every slice pin is
a port of an array, so on the 10,000-slice array (20,003 ports) it ran out of
its 15.7 GB cap while it read the netlist, and that LVS has no verdict. Signoff
finds the shorted VGND and gcfg ports right after extraction, before netgen
runs, so it still catches the bridge there.

Limits
------

* A cell placed by the top cell is flattened, so an array of arrays is joined
  at the first level only. AREFs are read as one instance for each place. The
  grid and abutment checks judge such a cell as one slice by its own boundary,
  and the slices inside it are not placed by the top cell and are not checked,
  so you check a sub-array on its own. Two instances that overlap are joined wherever
  their shapes meet, and the overlap itself is the abutment check's.
* Deep nwell is refused, and antennas are not checked.
* The LEF is read and checked for form, and its pins and obstructions are not
  yet compared with the layout. That is the views check.
