Imsub
=====

Imsub reads a layout and reports what extraction hides when two grounds share
one p-substrate: wells and substrate partitions with no tap, taps out of reach,
partitions tapped to the wrong net, and metal that joins two grounds which
should meet only through the substrate. It also reports slices placed off their
site grid or in an orientation that their LEF forbids, and broken abutment:
gaps, overlaps, rails and gcfg straps that do not line up, and well and implant
edges that leave too little space across a slice edge. For a single cell it
reports pins that the router cannot reach on the kit's routing grid, and LEF
and CDL that have drifted from the drawing, body pins missing from the
``.subckt`` line among them. It is a Python package with one command,
``imsub``, and it reads GDS through gdstk (hierarchy, references and labels)
and klayout.db (merged regions and booleans), and LEF and CDL through its own
parsers.

``make`` installs the package into ``.venv`` and runs it, with the wells,
grounds, grid and abutment checks, on the acceptance array and on the routed
block::

    .venv/bin/imsub check build/gds/tile12.gds --nets cells/tile12/nets.toml \
        --lef build/lef/tap_1.lef ... --lef build/lef/slice_site.lef \
        --checks wells,grounds,grid,abutment
    .venv/bin/imsub check build/block/column.gds --nets block/nets.toml \
        --lef build/lef/tap_1.lef ... --lef build/lef/slice_site.lef \
        --checks wells,grounds,grid,abutment

``make views`` runs the pins and views checks on every slice, one at a time,
and on three of the kit's cells beside them (see `Pins and views in CI`_)::

    .venv/bin/imsub check build/gds/cfg_latch_1.gds --nets cells/nets.toml \
        --lef build/lef/cfg_latch_1.lef --lef build/lef/slice_site.lef \
        --cdl cells/cfg_latch_1/cfg_latch_1.cdl --checks pins,views

The Makefile installs the package in editable form (``pip install -e .``), so
the command always runs the code in the tree. ``pip install .`` installs it
anywhere else, with gdstk, klayout (the PyPI package) and networkx.

Commands
--------

.. code-block:: text

   imsub check LAYOUT.gds [--top CELL] [--lef FILE ...] [--cdl FILE ...]
                          [--nets NETS.toml] [--between TAP]
                          [--checks wells,grounds,grid,abutment,pins,views]
                          [--tech sky130] [--json OUT]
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
       places (grid and abutment) or holds (pins and views). The pins and
       views checks read the checked cell's macro.
   * - ``--cdl FILE``
     - CDL to read, repeated for more files, for the views check, which
       compares the cell's ``.subckt`` line with its LEF. Exactly one of the
       files must hold the cell's ``.subckt``.
   * - ``--nets NETS.toml``
     - The design's nets, the site under ``[placement]`` and the template under
       ``[views]``. No check runs without it.
   * - ``--between TAP``
     - Places the cell between two tap cells first, as signoff's DRC places a
       row cell. ``TAP`` is a GDS file holding one top cell, or a cell of the
       layout's own file. The cell's labels are lifted into the new top cell.
   * - ``--checks``
     - The checks to run, comma-separated, in the order given: ``wells``,
       ``grounds``, ``grid``, ``abutment``, ``pins`` and ``views``, all six by
       default. The build and the fault runs name the first four, because the
       pins and views findings of today's slices are open items (see
       `Pins and views in CI`_). ``imsub kit`` runs wells and grounds only.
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
* an unknown check, or one named twice;
* for the grid and abutment checks, a placed cell with devices and no single
  prBoundary box, no site in the nets file or the LEF, a LEF SITE unlike the
  nets file's, and a LEF macro that the layout does not place;
* for the pins and views checks, no ``--lef``, no macro for the checked cell
  (views), a LEF macro whose cell the GDS file does not hold, a LEF shape on a
  layer that Imsub does not know, and ``--between``;
* for the pins check, a SITE that no LEF file given defines, a nets file site
  unlike it, a placed cell of an array with no macro with a SITE, and a
  placement turned by 90 or 270 degrees;
* for the views check, a macro with no SITE (an array), a nets file with no
  ``[views]``, no ``--cdl``, a CDL
  that holds no ``.subckt`` for the cell or holds it twice, a ``.subckt`` with
  no ``.ends``, an ``.ends`` that closes another cell, a port listed twice,
  and ``--cdl`` given while ``--checks`` leaves out views;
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

   [views]
   site = "slice"
   class = "CORE"
   ports = ["inputs", "outputs", "VGND", "VNB", "VPB", "VPWR", "gcfg"]
   body = ["VPB", "VNB"]

``[supplies]`` lists the power and ground nets, and no net may be named twice.
``[wells]`` gives the declared net of every nwell, which must be a power net,
of the substrate, and of the substrate under the marker, both of which must be
grounds. ``cut`` may be left out when the design has no marker, and must
differ from ``substrate``. ``[placement] site`` is in um, on the 5 nm grid, and
gives the grid check its site, and the pins check holds the LEF SITE to it.
``[views]`` is the template that the views check holds a cell to: the LEF SITE
it must name, the first word of its LEF CLASS, the port order of its
``.subckt`` line, and the body pins that a cell with devices must have. In ``ports``, ``inputs``, ``outputs`` and ``inouts``
stand for the LEF's signal pins of that direction in the LEF's own order, and
any other word is one pin. ``cells/nets.toml`` holds the slices' template, and
``imsub/tech/sky130_fd_sc_hd.nets.toml`` the kit's (site ``unithd``, 0.46 by
2.72 um, and the order of the kit's CDL: inputs, VGND, VNB, VPB, VPWR, then
outputs). Any other section or key is an error.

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

Pins
~~~~

The pins check looks for access points on the kit's routing grid, as its
technology LEF (``sky130_fd_sc_hd__nom.tlef``) defines it:

.. list-table::
   :header-rows: 1
   :widths: 16 20 16 16 32

   * - Layer
     - Direction
     - Pitch (um)
     - Offset (um)
     - Via up, cut (um), enclosure below and above (um)
   * - li1
     - vertical
     - 0.46
     - 0.23
     - mcon 0.17, 0 and 0, 0.03 and 0.06
   * - met1
     - horizontal
     - 0.34
     - 0.17
     - via 0.15, 0.055 and 0.085, 0.055 and 0.085
   * - met2
     - vertical
     - 0.46
     - 0.23
     - via2 0.2, 0.04 and 0.085, 0.065 and 0.065
   * - met3
     - horizontal
     - 0.68
     - 0.34
     -

An access point of a signal pin is a place on a vertical track and on a
horizontal track where the via up from one of the pin's layers fits inside the
pin's own shapes on that layer with the lower enclosure, and where the landing
pad (the cut with the upper enclosure) keeps the upper layer's spacing (met1
and met2 0.14 um, met3 0.3 um, euclidean) from the macro's OBS and from the
other pins' shapes on that layer. Each enclosure pair may be taken either way
round. A pin of li1 is reached with an mcon at a crossing of an li1 track and a
met1 track, and a pin of met1 with a via at a crossing of a met2 track and a
met1 track. Supply pins are not tried. The check reads the LEF, because a
router sees only the LEF, and the views check holds the LEF to the drawing.

A cell placed with its lower left corner at x0 sees the vertical tracks at
0.23 + 0.46 k - x0 um in its own frame, so only x0 modulo 0.46 um matters,
and that remainder is the placement's offset. A kit cell sits on the kit's
0.46 um site, so it has the one offset 0, and its pins are drawn for it. A
slice sits on the 0.34 um slice site, and the multiples of 0.34 um fall on 23
offsets against the 0.46 um pitch (0, 0.02, ... 0.44 um, since the two have
0.02 um in common), so a slice must keep an access point at each of them. The
check tries a cell alone (a top cell whose macro has a SITE) at every offset
of that SITE's width, in every flip that its SYMMETRY allows (N, FS with X, FN
with Y, S with both). The SITE must be defined in a LEF file given with
``--lef`` (``slice_site.lef`` for the slices, the kit's technology LEF for the
kit's cells), and a nets file that states a ``[placement]`` site must agree
with it, so a slice is never tried at the kit's one offset by mistake. The
offsets assume that the row starts a whole number of 0.02 um steps from the
tracks' origin, as every row of the routed block does (its margin is 2.72 um).
A row started 5 nm off would meet another 23 offsets, which the check does not
try. The rows lie on multiples of 2.72 um, eight met1
pitches, and the met1 tracks sit half a pitch from the rails, so FS sees the
same met1 tracks as N. In an array (a top cell without a SITE), every placed
instance is tried at its own offset and flip, read from the lower left corner
of its placed box. Every placed cell other than a wiring cell must have a macro
with a SITE in the LEF files given, or the check gives exit 2 rather than leave
a cell untried. A placement turned by 90 or 270 degrees gives exit 2 too. LEF
coordinates are the GDS cell's plus the macro's FOREIGN offset, and the box's
lower left corner is at minus ORIGIN, in both checks.

For a cell alone, the check also prints how many met1 tracks cross the cell
free of its metal (a 0.14 um wire on the track keeps 0.14 um from every met1
shape of the macro, rails included), and how many met2 tracks its met2 blocks
at each offset, in the same sense. These counts are a report and are no
finding. Counted from the macros' rectangles on two cells, apart from the
code: the kit's ``dlxtp_1`` has two met1 OBS
wires (y 1.415 to 1.645 and 1.755 to 1.985 um) across the tracks at 1.53 and
1.87 um, and the rails (to 0.24 and from 2.48 um) cover the tracks at 0.17 and
2.55 um, so the tracks at 0.51, 0.85, 1.19 and 2.21 um (the last two 0.225 um
from the OBS) are free, 4 of 8, which is what the check prints. The latch's
met2 wire runs from x 0.10 to 4.71 um, so at offset 0 it blocks the 11 tracks
from 0.23 to 4.83 um and leaves the one at 5.29 um, 11 of 12 as printed.

Views
~~~~~

The views check compares one cell's LEF macro and its CDL ``.subckt`` line with
the cell's GDS, flattened, and reports:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Kind
     - Found when
   * - ``size``
     - the LEF SIZE and ORIGIN (with the FOREIGN offset) do not give the
       cell's outline, which is the one prBoundary box (235/4) or, where there
       is none, the one box on 236/0, where the kit's own cells draw theirs
   * - ``site``
     - the macro's SITE is not the template's
   * - ``class``
     - the macro's CLASS is not the template's class (``CORE``), a cell with
       taps and no devices is not ``WELLTAP``, a cell with neither is not
       ``SPACER``, or a cell with devices is ``WELLTAP``. A cell with devices
       may carry any other subclass, as the kit's decaps (``SPACER``) and
       diodes (``ANTENNACELL``) do
   * - ``pin without shape``
     - a PIN has no PORT shape
   * - ``pin off metal``
     - part of a PIN shape lies outside the drawn layer (li1 to met5, or
       nwell), or a pwell PIN shape lies over drawn nwell or wholly outside
       the cell's outline
   * - ``pin on other net``
     - a PIN shape lies on drawn metal that a label of another net names
   * - ``pin not joined``
     - a PIN shape lies on drawn metal that no label of its own net names,
       through any cut, or a pwell PIN holds no pwell label of its net
   * - ``no pin``
     - a net is labelled (on a conductor's label, pin or drawing layer, or on
       the nwell or pwell label layer) and the LEF has no PIN of that name
   * - ``uncovered metal``
     - drawn li1 to met5 lies under no PIN and no OBS shape of its layer
   * - ``ports``
     - the ``.subckt`` line lacks a LEF pin or has a port that the LEF lacks,
       VPB and VNB included
   * - ``body``
     - a cell with devices has a template body pin neither in its LEF nor on
       its ``.subckt`` line
   * - ``port order``
     - the ``.subckt`` line's ports, taken in the LEF's pins, are not in the
       template's order

VNB is a LEF pin on the pwell layer, and the slice draws only its label there
(64/59), because the substrate has no drawn layer. The views check therefore
holds a pwell PIN to what can be drawn: its shapes must keep off drawn nwell
and share area with the cell's outline, and one of them must hold (inside or
on its edge) the pwell label that names its net. A PIN on nwell (VPB) must lie on drawn nwell that its nwell label
(64/5) names. LEF shapes on cut layers are read and not judged, and neither
are the ANTENNA figures, DIRECTION and USE. The views check reads a row cell
(a macro with a SITE) alone, and refuses an array with exit 2, because the
labels of the placed cells would read as the array's own nets.

Findings
--------

Each finding is one line, ``CHECK: KIND: MESSAGE``, followed by a summary line.
These are from ``tile12``, its damaged copies, the unit cases (the cell ``case``),
the slices and the kit's cells.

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
   pins: no access: cfg_latch_1 pin D (li1) has no access point at 23 of 23 offsets in N and FS (all)
   pins: no access: sky130_fd_sc_hd__mux2_1 pin A0 (li1) has no access point at 1 of 1 offsets in N, FS, FN and S (all)
   views: size: case: no prBoundary or outline, so LEF SIZE 1.840 BY 2.720 has no boundary to match
   views: pin without shape: case: pin VPB has no PORT shape
   views: pin off metal: cfg_latch_1: pin D: li1 shape (1.300, 0.280)-(1.470, 0.610) has 0.0165 um2 outside drawn li1, within (1.420, 0.280)-(1.470, 0.610)
   views: ports: cfg_latch_1: .subckt line (cells/cfg_latch_1/cfg_latch_1.cdl:4) lacks VNB, which the LEF has
   views: port order: cfg_latch_1: .subckt line (swapped.cdl:4) reads D WE Q VGND Q_N VNB VPB VPWR gcfg, and the template's order is D WE Q Q_N VGND VNB VPB VPWR gcfg
   views: pin on other net: case: pin A: li1 shape (0.605, 0.680)-(0.775, 1.360) lies on drawn li1 of B
   views: no pin: case: net B is labelled on li1 at (0.690, 1.020) and the LEF has no PIN B
   views: uncovered metal: case: li1: 0.0289 um2 in 1 piece under no PIN or OBS, the first at (1.400, 1.500)-(1.570, 1.670)
   views: class: case: LEF CLASS CORE, and a cell with taps and no devices is CLASS CORE WELLTAP
   imsub: tracks: cfg_latch_1: met1 tracks free 0 of 8; met2 tracks blocked 11 of 12 at offset 0.000 um, least 10 of 11 (offset 0.240 um), most 11 of 12 (offset 0.000 um) over 23 offsets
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
With the pins check it also holds ``pins``: for a cell alone, each signal pin
with its layers and, for each flip, the offsets in um at which it has no access
point (``missing_um``), and ``tracks`` (``met1_free``, ``met1_tracks``, and
``met2_blocked`` for each offset); for an array, each instance's pin with its
offset and whether it has access.

In CI
-----

``make`` runs ``imsub check`` with the wells, grounds, grid and abutment checks on the clean ``tile12`` and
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

Pins and views in CI
--------------------

``make views``, part of ``make check``, runs the pins and views checks on every
slice with its built LEF and its CDL (``cells/CELL/CELL.cdl``) and the slices'
template, and on the kit's ``sky130_fd_sc_hd__dlxtp_1``, ``mux2_1`` and
``mux4_1`` from the kit's GDS, LEF and CDL with the kit's template. The kit's
cells are the datasheet's counterparts of the slices, and their findings are
reported and are not required to be zero. The kit's cells are read with the
kit's technology LEF too, which defines their site. It prints the table below and
writes it to ``build/views/views.txt``, with each cell's record in
``build/views/CELL.json``.

A slice's findings are today's, and they stay open until the dense redraw
clears them. Each slice with findings has one row in ``signoff/pending``, whose
reason starts with the findings that it names, in brackets::

   plan:layout:cfg_latch_1 [pins: no access D WE Q Q_N 46/46] D, WE, Q and Q_N ...

A pins item names each pin without access and how many of its placements (an
offset in a flip each, 23 offsets in N and FS here) have none. Any other
finding is named by its check, kind and count, such as
``views: uncovered metal x1``. ``make views`` fails when a slice has a finding
that its row does not name exactly, a row names a finding that is not found
(update or remove it), a row names a slice that was not checked, or a row
cannot be read. A pin that gains or loses access at one offset, or another pin
that loses access in its place, changes the items and stops the build until
the row says so. An ``imsub check`` that exits 2 stops it too. The track
counts are a report and are not held to the row.

These figures are from ``make views`` on a fresh clone of commit ``d303e38``:

.. list-table::
   :header-rows: 1
   :widths: 26 9 9 12 12 20 12

   * - Cell
     - Offsets
     - Signal pins
     - Pins without access
     - met1 tracks free
     - met2 tracks blocked at offset 0 (least to most)
     - Views findings
   * - ``tap_1``
     - 23
     - 0
     - 0
     - 6 of 8
     - 0 of 1
     - 0
   * - ``tap_cfg_1``
     - 23
     - 0
     - 0
     - 4 of 8
     - 2 of 2 (1 to 2)
     - 0
   * - ``cfg_latch_1``
     - 23
     - 4
     - 4
     - 0 of 8
     - 11 of 12 (10 to 11)
     - 0
   * - ``mux2_tg``
     - 23
     - 4
     - 4
     - 0 of 8
     - 0 of 11
     - 0
   * - ``fill_2``, ``fill_3``, ``fill_4``
     - 23
     - 0
     - 0
     - 6 of 8
     - 0 of 1, 2 and 3
     - 0
   * - ``sky130_fd_sc_hd__dlxtp_1``
     - 1
     - 3
     - 0
     - 4 of 8
     - 0 of 12
     - 0
   * - ``sky130_fd_sc_hd__mux2_1``
     - 1
     - 4
     - 1
     - 6 of 8
     - 0 of 9
     - 0
   * - ``sky130_fd_sc_hd__mux4_1``
     - 1
     - 7
     - 3
     - 3 of 8
     - 0 of 21
     - 0

Each of the latch's and the mux's four signal pins has no access point at any
of the 23 offsets. D, Q and Q_N of the latch are li1 strips 0.17 um wide, one
mcon wide, and the kit's rule wants the mcon wholly inside li1, so a strip is
reached only by a track on its centre line. The centres lie at x = 1.335, 3.600
and 4.980 um, and the tracks of the 23 offsets fall on odd multiples of
0.01 um, so no offset puts a track there. WE's li1 strips are centred at 0.475
and 1.675 um, off the same raster, and its met1 pads are 0.23 by 0.29 um, where
a via needs 0.26 by 0.32 um. An earlier probe, which took a track that merely
crosses a pin as access, counted 14 offsets at which three or four of the
latch's pins had none. Under the kit's enclosure no offset gives any of the
four an access point, so this check reports all 23. Neither slice leaves a met1
track free, against 4 of 8 for ``dlxtp_1`` and 6 of 8 for ``mux2_1``, and the
latch's met2 blocks 10 to 11 of its 11 to 12 met2 tracks, so a router must
climb to met3 over a latch column.

The kit's cells draw their outline on 236/0, and it matches their LEF SIZE.
Four of their input pins have no access point at their one offset, so the
template's rule of an on-grid access point for every pin is stricter than the
kit's own cells.
``mux2_1``'s A0 is li1 from x 1.990 to 2.265 um, and the mcon on the track at
2.07 um reaches out to 1.985 um, 5 nm past it. ``mux4_1``'s A1 misses by 5 nm
the same way. Its A2 and A3 begin at x 5.250 and 4.800 um, so the mcon on
their nearest track (5.29 and 4.83 um) sticks out 45 and 55 nm past the pin.
Their LEF, CDL and drawing otherwise agree.

Two faults of ``signoff/imsub.toml`` damage a copy of the latch's views with
``tests/faults/view_damage.py`` and run the views check on it, which exits 0 on
the clean copy:

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Fault
     - Damage
     - Imsub prints
   * - ``lef_pin_moved``
     - the first RECT of PIN D in ``build/lef/cfg_latch_1.lef`` moved 0.05 um
       in x
     - ``views: pin off metal: cfg_latch_1: pin D:``
   * - ``cdl_body_dropped``
     - VNB taken off the ``.subckt`` line of
       ``cells/cfg_latch_1/cfg_latch_1.cdl``
     - ``lacks VNB, which the LEF has``

The CDL is a source file, so this fault damages the copy's source, which is
what a designer who forgets a body pin does.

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
* The pins check judges each pin alone. Two pins whose only access points
  share one met1 track, or whose landing pads come too close to each other,
  are each reported as reachable, and the router's own choice between them is
  not modelled. Minimum area of the landing pad and wide-metal spacing are not
  checked.
* The views check reads the top cell's own macro, so it checks one cell at a
  time, and ``make views`` runs it on each slice.
