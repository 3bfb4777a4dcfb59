Slice template
==============

Every slice is a row cell on the project's own site, ``slice``, and is drawn by
``gen/`` from the design-rule table ``gen/rules.toml``. A slice carries no tap of
its own, so you place it between tap slices, as signoff's DRC does with ``tap_1``.
Slices abut in every flip, against any other slice, so each layer is drawn with
that in mind.

Template
--------

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Item
     - Value
     - Reason
   * - Site
     - ``slice``, CLASS CORE, SYMMETRY Y, 0.34 by 2.72 um (``lef/slice_site.lef``)
     - The height is 8 met1 pitches of 0.34 um, and widths are whole pitches, so the site
       grid and the met1 track grid coincide. The latch wires in this height.
   * - Width
     - whole sites, at most 28 um
     - Every device then lies within the 15 um tap distance (LU.2, LU.3) of the tap
       slices on either side. The generator refuses a wider slice.
   * - Rails
     - VGND at the bottom edge, VPWR at the top, met1 0.48 um wide and li1 0.17 um wide,
       centred on the edge, full width
     - Flipped rows share a rail.
   * - Rail ties
     - mcon 0.18 um inside the edge, on the li strap of a rail contact, with a met1 bump
       onto the rail
     - An mcon on the rail's centre line would meet the mcon of the flipped slice
       sharing the rail at any offset, because 0.34 um is less than an mcon pitch.
       0.18 um is half of ct.1 plus ct.2.
   * - nwell
     - from 1.36 um up to 0.19 um past the top edge, 0.19 um past both sides
     - Flipped and side-by-side neighbours merge into one nwell.
   * - Implants
     - nsdm from 0.19 um below the bottom edge to 0.125 um above the n diffusion, psdm
       from 0.125 um below the lowest p diffusion to 0.19 um past the top edge, full
       width. ``tap_1`` draws the complementary bands, 0.38 um from the slices' bands.
     - Bands that cross the edges merge with every neighbour, as the kit's cells do.
       This is the one exception to the half-spacing rule below.
   * - Edges
     - every other layer keeps half its least spacing from the sides (diffusion 0.135,
       poly 0.105, li1 0.085, met1 and met2 0.07, mcon 0.095 um)
     - Slices abut against any other slice.
   * - n row
     - diffusion 0.235 to 0.655 um, contacts at 0.445 um
     - The contact's li keeps li.3 from the li rail.
   * - p row
     - diffusion 2.065 to 2.485 um; hvt pfets 0.135 um lower, 1.93 to 2.35 um
     - hvtp then ends 0.19 um below the top edge (hvtp.3 of 0.18 um past the gate), so
       it never meets a flipped neighbour's hvtp in a neck narrower than hvtp.1.
   * - Taps
     - ``tap_1`` and ``tap_cfg_1``: p-tap 0.32 to 0.655 um, n-tap 2.065 to 2.40 um,
       0.135 um from the sides, contacts on the rows' contact lines
     - Each tap faces the rail band of the other implant, so it keeps 0.125 um of its
       own implant (n/psd.5b) and 0.13 um from that band (n/psd.7). The contact keeps
       licon.5a (0.04 um) inside the tap's outer edge.
   * - Poly contact rows
     - 0.93, 1.315 and 1.745 um
     - The low row is licon.14 above the n diffusion, the high row licon.9 below the p
       diffusion, and the middle row one met1 pad plus m1.2 below the high row.
   * - npc
     - one band over the poly contact rows, 0.1 um around them
     - licon.15, and licon.4 from every diffusion contact.
   * - Devices
     - W 0.42 um, L 0.15 um; nfet_01v8; pfet_01v8 in pass gates and the mux,
       pfet_01v8_hvt for the latch's pull-ups
     - No standard-cell marker (81/4) is drawn, so the least W is 0.42 um.
   * - gcfg
     - met2 strap 0.28 um wide centred 0.51 um from the left side, from 0.07 um above the
       bottom edge to 0.07 um below the top edge, with a met2 bus at the n contacts
     - A strap that ends on the edge breaks met2.2 against other slices. Arrays and the
       block join the straps across row boundaries. The x is ``gcfg_x`` of the rule
       table's template, shared by every configuration slice, so straps line up in a
       column.
   * - Body ports
     - VPB label on 64/5 and LEF pin on nwell; VNB label on 64/59 and LEF pin on pwell
     - Explicit body ports. ``tap_1`` has neither, because it ties the wells to its own
       rails.
   * - Signal pins
     - li1, with pin purpose (67/16) and a label (67/5); every li1, met1 and met2 shape of
       the pin's net is part of the pin
     - A router lands on the pin's own met1, which an OBS would hide.
   * - Antenna data
     - ``ANTENNAGATEAREA`` and ``ANTENNADIFFAREA`` on every signal pin, summed over the
       gates and the source and drain diffusion that the pin's net reaches inside the
       slice, from the drawn shapes (``gen/antenna.py``)
     - The router can then see the gates behind a pin. WE of ``cfg_latch_1`` reaches
       four gates of 0.42 by 0.15 um, so 0.252 um2.
   * - Symmetry
     - ``SYMMETRY X Y``; configuration slices ``SYMMETRY X``
     - A configuration slice mirrored in x would move its gcfg strap out of the column.
   * - Port order
     - inputs, outputs, VGND, VNB, VPB, VPWR, gcfg
     - The CDL ``.subckt`` line and the LEF agree.

n/psd.7 is not in the kit's files on this machine, so the rule table takes its
0.13 um from the kit's rule manual (SkyWater SKY130 PDK documentation, Periphery
Rules) and says so in its ``source`` field. Signoff's DRC does not judge the implant
rules, and ``tools/implants.py`` stands in for it, as the README's Tools section
describes.

The substrate-cut marker (81/53) is never drawn inside a slice. The array
generator draws it over the configuration column (``doc/tile.rst``), and the block
script over the block's column (``doc/block.rst``).

Wiring style
------------

Transistors stand in columns along the n and p rows, and neighbouring devices share
a diffusion contact where their nets allow. A column whose n and p gates differ
(the transmission gates) is split: its n gate is contacted on the low row and its
p gate on the high row. One of the two crossing select nets then crosses in poly,
with a step at the contact column between the two gates, and the other crosses in
li through that column. A terminal that joins its n and p contacts does so in li1
next to a plain gate, and in met1 where li1 is taken. Nets between columns run on
met1 at the contact rows.

Slices
------

.. list-table::
   :header-rows: 1
   :widths: 16 44 20 20

   * - Slice
     - Circuit
     - Size (um)
     - Area (um2)
   * - ``tap_1``
     - n-tap to VPWR, p-tap to VGND
     - 0.68 x 2.72
     - 1.85
   * - ``cfg_latch_1``
     - write-enable inverter, input transmission gate, forward inverter, clocked
       feedback inverter that is off while WE is high, output inverters for Q and
       Q_N; pull-downs to gcfg
     - 5.44 x 2.72
     - 14.80
   * - ``tap_cfg_1``
     - n-tap to VPWR, p-tap to gcfg through the gcfg strap, no device
     - 1.02 x 2.72
     - 2.77
   * - ``mux2_tg``
     - select inverter, two transmission gates, two-inverter output buffer
     - 5.10 x 2.72
     - 13.87
   * - ``fill_2``, ``fill_3``, ``fill_4``
     - rails with a rail tie each, the rail implant bands of ``tap_1``, nwell, no
       device
     - 0.68, 1.02 and 1.36 x 2.72
     - 1.85, 2.77 and 3.70

The areas are the ``CELL.area_um2`` figures of ``signoff run signoff/imsub.toml``
on this landing's build. Beside them, ``sky130_fd_sc_hd__dlxtp_1`` is 15.01 um2 and
``sky130_fd_sc_hd__mux2_1`` 11.26 um2. Neither slice meets its area aim (7.5 and
6.8 um2), and both aims stand in ``signoff/pending``.

The latch is written through its transmission gate while its feedback is off,
because a latch written against its own feedback cannot be written with 0.42 um
devices at ss. Q and Q_N are driven from inverters outside the storage loop, so a
transmission-gate mux on Q cannot flip the stored state. The VGND rail passes
through the latch and ties its li rail to met1 once, at the uncontacted column of
the feedback stack.

The mux has an output buffer, so its input capacitance and delay do not depend on
what lies beyond Y.

The fillers close the gaps that the placer leaves in a routed block, because an
nwell gap between slices breaks nwell.2a. They are 2, 3 and 4 sites wide, and the
library has no one-site filler. A one-site gap (0.34 um) would leave the implant
bands of its two neighbours closer than the 0.38 um of nsdm.1 and psdm.1, and a
one-site filler cannot carry bands that meet both neighbours, because the slices'
psdm bands start at different heights (the latch's hvt pfets sit lower). So
one-site gaps are kept out by the placer rather than filled. OpenROAD's detailed
placer does that whenever the library has no one-site CORE SPACER, and every gap of
two sites or more is a sum of 2, 3 and 4.

A filler draws the same rail bands as ``tap_1`` (nsdm 0.19 um either side of the
VGND rail, psdm 0.19 um either side of the VPWR rail) and no other implant. Without
them, a slice in one row that ends one site away from a slice in the row that shares
its rail, with fillers between them on both sides of the rail, leaves two bands 0.34
um apart. Within a row, the taller bands of the slices on either side of a filled gap
stay at least 0.68 um apart. The fillers' li1 rails are tied to the met1 rails, so
that no li1 lies on no net. ``tests/test_generator.py`` holds the set and its
implants to these properties, and ``doc/block.rst`` describes the block and the fault
that removes the bands.

``tap_1`` has no bench. It has no device, so its extracted netlist holds only its
two ports, and its ties to the wells are judged by the body comparison of the routed
check.

Configuration tap
-----------------

``tap_cfg_1`` ties the nwell to VPWR, as ``tap_1`` does, and the substrate to gcfg in
place of VGND. You use it only in a configuration column, under the substrate-cut
marker (81/53) that the array generator or the block script draws over that column.
There the marker makes the column's substrate a node of its own, Magic's isosub
region, and the p-tap of ``tap_cfg_1`` holds it at gcfg, which is also the body
(VNB) of every configuration latch in the column. Outside a marker, the p-tap would
tie gcfg to the common substrate, which the VGND taps of every other slice hold, so
gcfg and VGND would be one node in extraction. gcfg and VGND are meant to meet only
through the substrate resistance under the marker's edge, never as one net.

The slice is three sites wide. Its gcfg strap sits at the template's x (0.51 um),
and the met2 pad of the p-tap's via stack must land on it while the met1 pad keeps
m1.2 from the VGND rail tie at the left edge, which two sites cannot hold. It has
no VPB or VNB pin, like ``tap_1``, and carries ``SYMMETRY X``, like the latch, so
that its strap stays in the column's strap line. Its VGND li1 rail is tied to the
met1 rail left of the p-tap, so that no li1 lies on no net.

Signoff judges the slice as it judges ``tap_1``:

* ``drc`` places it between two ``tap_1`` slices. The kit's rules are geometric, so
  its p-tap next to a ``tap_1`` p-tap in one substrate is no violation there, and
  Magic and the KLayout deck find none. Nothing in ``drc`` extracts that placement,
  so the short that it would be outside a marker is not judged by ``drc``.
* ``lvs`` extracts the slice alone. It has no device, so its netlist holds only its
  three ports (VGND, VPWR, gcfg), and its ties to the wells are not judged in its
  own cell.
* ``abutment`` lays it beside every row cell in every flip.
* The ties are judged where the slice is used: ``lvs:tile12`` extracts the tile
  with its marker, and ``routed`` extracts the block with its column's marker.
  Both compare every transistor's body. The tile's fault that deletes the marker
  shows the short that a ``tap_cfg_1`` makes outside one (``doc/tile.rst``).

The configuration says ``verilog = ""`` for ``tap_cfg_1``. The slice has no logic
and no model, like ``tap_1``, but signoff 1.6c asks for a Verilog file for it, even
with ``bias = {gcfg = "0"}``, because it does not take the name gcfg for a supply.
With the default taken away, its ``logic``, ``liberty`` and ``arcs`` items note it as
a cell with no output.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Slice
     - Signals
     - Supplies and bodies
   * - ``tap_1``
     - none
     - VGND, VPWR
   * - ``tap_cfg_1``
     - none
     - VGND, VPWR, gcfg
   * - ``cfg_latch_1``
     - D, WE (inputs); Q, Q_N (outputs)
     - VGND, VNB, VPB, VPWR, gcfg
   * - ``mux2_tg``
     - A0, A1, S (inputs); Y (output)
     - VGND, VNB, VPB, VPWR
   * - ``fill_2``, ``fill_3``, ``fill_4``
     - none
     - VGND, VPWR
