# Imsub

Imsub is a layout QA kit for pitch-matched eFPGA slices on SKY130, and the slice
library that proves it. The slices (configuration latches, LUT and switch-box
muxes, taps) abut into columns with no row template, and the configuration column
has its own ground, gcfg, which shares the p-substrate with VGND. The slices are
drawn by a gdstk generator from a design-rule table, and the library is signed off
with the `signoff` command.

This landing holds the slice template, the generator, the first four slices
(`tap_1`, `tap_cfg_1`, `cfg_latch_1`, `mux2_tg`), the fillers (`fill_2`, `fill_3`,
`fill_4`), the characteriser with Liberty at two corners and a Verilog model of
every slice, the acceptance array `tile12` from the tile generator, a block that
OpenROAD places and routes with every row cell and that is simulated at gate
level, and the core of Imsub: its GDS, LEF and nets-file
readers, the well check with substrate partitions and tap reach, the ground-bridge
check, the grid and abutment checks, the pins check (access points on the kit's
routing grid at every placement offset), the views check (LEF and CDL against the
GDS) and the `imsub` command. The remaining slices and the studies are not built yet. Each of them is a row of
`signoff/pending`, which CI prints.

## Commands

You need two commands.

| command | does |
|---|---|
| `make` | draws every slice and then `tile12` into `build/gds/` and `build/lef/` and checks their implants, characterises the slices into `build/lib/` and `build/verilog/`, places and routes the block into `build/block/`, runs `imsub check` on `tile12` and on the block, and runs the pins and views checks on every slice and three kit cells (the main job) |
| `make check` | characterises the slices (`make lib`, which draws them and checks their implants first), runs the tests, places and routes the block, simulates it at gate level (`make gatesim`), runs `imsub check` on `tile12` and on the block, runs the pins and views checks on every slice and three kit cells (`make views`), runs `signoff run signoff/imsub.toml`, then prints `signoff/pending` |

Both create a virtual environment in `.venv` on first use and install the
project's package into it in editable form (`pip install -e .`), which brings
gdstk, klayout (the PyPI package, for klayout.db) and networkx, and pytest.
The package gives the `imsub` command (`.venv/bin/imsub`), whose guide is
`doc/imsub.rst`. `make bench` runs Imsub's scaling benchmark against Magic
extraction and netgen LVS, and is not part of `make check`. `.ci/run`
runs `make check` and is what CI runs. Every stage prints its wall time and
core-seconds. `make block` alone redraws the slices and rebuilds the block, and
`make lib` alone redraws and characterises them. The tests read the extracted
netlists and the committed Liberty, so `make check` runs `make lib` before them.

## Tools

Imsub needs these tools on the machine, as installed on the project's machines:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: Magic and KLayout DRC, abutment, netgen LVS, extraction, LEF, originality, Verilog and Liberty against the transistors, rebuilt views, benches and faults |
| Magic, Netgen | run by `signoff` |
| ngspice | run by `signoff`, and by the characteriser (`make lib`) and the point checks in the tests |
| OpenSTA (`sta`) | times a path through two slices and sums a D edge's energy in the tests, against ngspice, and writes the block's SDF |
| Icarus Verilog 13 (`iverilog`, `vvp`) | simulates the routed block at gate level, at zero delay and with its SDF (`make gatesim`), and compiles every model in the tests |
| Yosys | reads every model and proves the latch and mux models in the tests |
| OpenROAD | places and routes the block (`make block`), and writes its netlist and parasitics for the gate-level simulation |
| KLayout | run by `signoff`, and draws the block's picture |
| Python 3.11 | Imsub, the generator, the block's GDS merge and the tests |
| the sky130A kit under `$PDK_ROOT` | rule values, device models, the hd library's technology LEF and KLayout layer map for the block, the kit's cells for comparison |

`PDK_ROOT` must be set in the environment, as it is on the project's machines.

signoff 1.6c judges the slices with the kit's KLayout deck and Magic's rules. The
deck has no rule on how far nsdm and psdm reach around diffusion and taps (n/psd.5a,
5b and 7 of the kit's periphery rules), and Magic, which takes the implants as marks
of the device type, flagged none either, so `drc`, `abutment` and `routed` passed
the taps of commit 4e30006, which broke them. Until signoff judges these rules, the
project's own check, `tools/implants.py`, stands in.
`make gds` runs it on every slice and `tile12`, and `make block` on the routed block,
and either stops on a broken rule. It judges 0.125 um of enclosure of diffusion and
taps by their own implant, 0.13 um from an implant to diffusion or taps of the other
type, and no diffusion or tap without an implant. An edge where a diffusion butts a
tap of the other type is exempt, as the rules allow. The build does not run it on
signoff's abutment array (`build/signoff/imsub/abutment/placed.gds`). Run once on
that array outside the build, it found this landing's clean and gave 364 markers of
each tap rule on the array of commit 4e30006.

`signoff` prints its verdict on its last line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list. On this
landing every check of `signoff run signoff/imsub.toml` passes for the slices that
exist, so the run ends `SIGNOFF PASS`, while `signoff/pending` still lists what the
project has not built.

The characteriser is the project's own (`char/`). lctime could not be installed and
does not characterise latches or take a second ground, and CharLib wrote Liberty
that signoff's `liberty` check refuses. `doc/characterisation.rst` gives the reasons,
the corners, the tables and how each figure is measured.

## Slices

| slice | function | size (um) | area (um2) | kit cell | kit area (um2) |
|---|---|---|---|---|---|
| `tap_1` | n-tap to VPWR, p-tap to VGND | 0.68 x 2.72 | 1.85 | `sky130_fd_sc_hd__tapvpwrvgnd_1` | 1.25 |
| `tap_cfg_1` | n-tap to VPWR, p-tap to gcfg, under the substrate-cut marker only | 1.02 x 2.72 | 2.77 | none | |
| `cfg_latch_1` | Q follows D while WE is high, holds while WE is low; Q and Q_N buffered | 5.44 x 2.72 | 14.80 | `sky130_fd_sc_hd__dlxtp_1` | 15.01 |
| `mux2_tg` | Y = S ? A1 : A0 through transmission gates, buffered output | 5.10 x 2.72 | 13.87 | `sky130_fd_sc_hd__mux2_1` | 11.26 |
| `fill_2`, `fill_3`, `fill_4` | filler: rails, rail implant bands and nwell | 0.68, 1.02, 1.36 x 2.72 | 1.85, 2.77, 3.70 | `sky130_fd_sc_hd__fill_1`, `_2`, `_4` | 1.25, 2.50, 5.00 |

The areas are the `CELL.area_um2` figures of `signoff run signoff/imsub.toml` on
this landing's build, and each equals the width times the height of its LEF SIZE
(5.44 x 2.72 = 14.797 for the latch). The kit areas are the SIZE of the kit's LEF. The aims of
7.5 um2 for the latch and 6.8 um2 for the mux are not met, and each is a pending
row with its reason. `doc/template.rst` describes the template and the slices, and
why no filler is one site wide, and why `tap_cfg_1` is legal only under the marker.
`doc/tile.rst` describes `tile12` (three rows of four slices, 12.24 x 8.16 um, 109.04
um2 as `tile12.area_um2`), its marked configuration column, its ports and its LVS
faults. `doc/block.rst` describes the routed block, its routing report and its
gate-level simulation.

## Timing and leakage

The table gives each slice's main arc at tt (1.80 V, 27 C) from the committed
`lib/imsub__tt_027C_1v80.lib`. Delays are interpolated at an input transition of
0.1 ns and a load of 0.004 pF, and leakage is the library's `cell_leakage_power`.
`python3 tools/slice_table.py` prints the table, and these figures are its output
on commit 34d58a4 and again on the library of this landing. The latch's leakage is
the mean of its holding states, with WE low.

| slice | arc | rise / fall (ps) | leakage (pW) | kit counterpart |
|---|---|---|---|---|
| `cfg_latch_1` | D to Q | 244 / 222 | 20.5 | `sky130_fd_sc_hd__dlxtp_1` |
| `mux2_tg` | A0 to Y | 181 / 164 | 53.4 | `sky130_fd_sc_hd__mux2_1` |

The kit cells' figures are left out, because the kit's own Liberty comes from
another method than `char/`. The datasheet will set each slice beside its kit
counterpart with both measured by `char/` on netlists from `signoff extract`, and
it is a row of `signoff/pending` (`plan:views:datasheet`). `doc/characterisation.rst`
says why `mux2_tg` keeps its standard-Vt pfets and `cfg_latch_1` its hvt pull-ups.

## Folders

| folder | holds |
|---|---|
| `imsub/` | the QA kit: GDS reader (`layout.py`), LEF reader (`lef.py`), CDL reader (`cdl.py`), nets file (`nets.py`), graph, checks (`checks.py`, `placement.py`, `pins.py`, `views.py`) and command, and the technology table `tech/sky130.toml` |
| `gen/` | the generator: `rules.toml` (design-rule table), `draw.py`, `template.py`, `lef.py`, `antenna.py`, `build.py`, `cells/`, and the tile generator `tile.py` with its composition table `tiles.toml` |
| `block/` | the routed block: `column.v` (netlist, source), `flow.tcl` (OpenROAD), `merge.py` (GDS), `picture.py`, its gate-level simulation: `gatesim.tcl`, `gatesim.py`, `testbench.v` and `column_function.v` (the block's function, written as source), and its nets file for Imsub, `nets.toml` |
| `cells/CELL/` | the CDL schematic of each slice and of `tile12`, the tile's structural Verilog, written as source, and its nets file for Imsub; `cells/nets.toml` holds the slices' nets and template for the pins and views checks |
| `char/` | the characteriser: one ngspice job a slice and corner (the latch's setup and hold trials in one more process for each held value), the Liberty and Verilog writers |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and Verilog models, generated, held equal to the rebuilt ones by signoff's `rebuilt` check |
| `benches/` | ngspice decks that signoff runs over corners |
| `signoff/` | `imsub.toml` (the library's sign-off configuration) and `pending` |
| `tests/` | pytest, `cases/` (the project's own inputs, among them Imsub's unit case layouts), `fixtures/` (files taken from elsewhere), `faults/` (deliberate test bugs, and the build step that damages copies of the built tile) |
| `doc/` | Imsub's user guide, the template, the tile, the routed block, characterisation and the design review table |
| `tools/` | the stage timer used by the Makefile, the README's slice table, `views.py`, which runs `make views` and holds the slices' findings to their pending rows, and `implants.py`, the implant check of the drawn slices, `tile12` and the block |
