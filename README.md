# HUSTL

HUSTL is a full-custom standard-cell library for SKY130 (sky130A) that sizes and builds one bit slice of a superscalar operand stack. The slice holds eight stack elements, a tidal zone of four 3:1 multiplexers and a hot zone of 5:1, 4:1, 4:1 and 5:1 multiplexers. Each element is a ganged tri-state inverter multiplexer with one-hot selects, a tag MUX2 and an active-low D latch. Every cell is drawn as an xschem schematic, painted in Magic by Tcl from a width vector, checked against its schematic with netgen, extracted, and characterised with ngspice at the tt, ss and ff corners.

The library holds nine cells today, listed in the following table: seven leaf cells, the eight-element slice built from them, and a word cell of three slices that holds both kinds of bit seam. The sizes are the LEF sizes at the default width vector, whose bit pitch is 10 met1 tracks (3.40 um). Each leaf cell includes the 0.46 um tap track at its left edge, and the slice places the tiles without it, with a tap track before each element and one after the last. The slice has its bench (fan-out-5 delay, select energy and area) and its race bench (the GATE_N pulse window). The same slice built from sky130_fd_sc_hd cells, placed and routed by OpenROAD-flow-scripts (the kit build), sets the slice's delay limit at each corner. The sizing loop is on the pending list (`signoff/pending`).

| Cell         | Function                                               | Size (um)     |
|--------------|--------------------------------------------------------|---------------|
| hustl_tinv   | tri-state inverter, Y = !A while S is high             | 1.84 x 3.40   |
| hustl_ginv   | gang output inverter, Y = !A                           | 1.38 x 3.40   |
| hustl_latch  | active-low D latch, Q follows D while GATE_N is low    | 5.06 x 3.40   |
| hustl_mux3   | 3:1 ganged multiplexer, Y = Dk for the one Sk high     | 5.98 x 3.40   |
| hustl_mux4   | 4:1 ganged multiplexer                                 | 6.90 x 3.40   |
| hustl_mux5   | 5:1 ganged multiplexer                                 | 8.74 x 3.40   |
| hustl_tagmux | tag MUX2, Y = D1 while T is high, else D0              | 4.14 x 3.40   |
| hustl_slice  | the eight-element bit slice (328 devices)              | 122.82 x 3.40 |
| hustl_slice_x3 | three slices, the middle one mirrored (984 devices)  | 122.82 x 10.20 |

## Set-up and use

Two commands do all the set-up on a fresh machine, from the repository root:

```
make -j2          # netlist, paint, extract and characterise every cell, and write the views under build/
make -j2 test     # the same build and the kit build, then every test suite; ends with "N passed, N failed"
```

The sizing loop (`hustl sweep`) is not built yet. Once it is, `make` runs it on its default grid as well, and until then it stands on the pending list.

`make WIDTHS=FILE` builds the cells at another width vector, whose `pitch` entry (10 to 12 met1 tracks) sets their height, and `make install-views` copies the built LEF, Liberty and Verilog over the committed ones in `lef/`, `lib/` and `verilog/`. `make signoff` runs the project's sign-off, and `bash .ci/run` runs the whole of CI with an empty HOME.

The Verilog models of hustl_slice and hustl_slice_x3 are written by `tclsh bin/hustl slicemodel CELL OUTPATH` from the slice description, and `make views` builds them with the other views. They include the cell models by name, so `verilog/` must be on the simulator's include path (`iverilog -I verilog`). Each latch output of the slice model carries a transport delay, the parameter `LATCH_DELAY`, which the writer sets above the longest GATE_N pulse plus the skew of `benches/race_window.txt`.

`make lvs-distinct` builds every cell in a copy under `build/distinct/` at `tests/cases/widths_distinct.tcl`, where every device of every cell has its own width, and matches each layout with its schematic through `signoff extract`; CI runs it. The gang schematics are written by `tclsh xschem/gang.tcl`, and the `vectors` blocks of the gangs in `signoff/hustl.toml` by `tclsh bin/hustl vectors CELL`.

The schematics and symbols of the slice (hustl_slice) and of the three-bit word cell (hustl_slice_x3) are written by `tclsh xschem/slice.tcl` from the element table and port order of `tcl/hustl/slice.tcl`. `make` netlists, paints and extracts both cells with the others, from the same width vector, and writes their LEF views as abstracts (`hustl lef -abstract CELL`: pins on their top metal, full-width rail pins, one li1 obstruction and met1 bands between the rails); they have no Liberty.

The `vectors` blocks of the slice cells in `signoff/hustl.toml` are printed by `tclsh bin/hustl vectors hustl_slice` and `tclsh bin/hustl vectors hustl_slice_x3`. Their `step_ns` is 1.25 times the slowest settling in `benches/slice_settle.txt`, which `tclsh benches/slice_settle.tcl -out benches/slice_settle.txt build/extracted/hustl_slice.spice FOLDER` writes after running every row of both lists on the extracted slice at ss.

The select bench (`benches/select.tcl`) runs inside `signoff run` as one command bench a gang. Its kit figures, `benches/select_kit.csv`, are written by `tclsh benches/select.tcl kit -corners tt,ss,ff` (about two minutes) after `signoff extract signoff/hustl.toml sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__inv_1`.

The slice bench (`benches/slice.tcl`, signoff bench `slice`) prints fo5_cascade_ps, energy_select_fj and area_um2 of the slice behind a wrapper with the slice's port list; `signoff sim signoff/hustl.toml slice` runs it at tt, ss and ff (about two minutes a corner), and `tclsh benches/slice.tcl local CORNER NETLIST FOLDER` runs it outside signoff. The race bench (`benches/race.tcl`, signoff bench `race`) writes a push and a hot-zone swap with both GATE_N pulses at once at the ends of the pulse window in `benches/race_window.txt`. That file is written by `tclsh benches/race.tcl window -skew 50 -margin 20 -short "150 400" -long "600 300" -out benches/race_window.txt build/extracted/hustl_slice.spice build/race_window`, which bisects the shortest pulse that writes at ss and the longest that moves data one place at ff in two processes (about 20 minutes). Both benches need `build/extracted/sky130_fd_sc_hd__inv_1.spice` for their input drivers (`make test` makes it).

The kit build lives in `kit/`. `make kit` writes its structural netlist from the slice description (`tclsh bin/hustl kit verilog`), places and routes it with the flow in `$FLOW_HOME` at the utilisation that `kit/utilisation.csv` chose, checks the router's violations and that the routed netlist holds exactly the structural instances, extracts it flat with Magic (`kit/label_nets.py`, `kit/extract.tcl`), matches it with netgen and runs the slice bench on it at tt, ss and ff (about four minutes on two cores). `make kit-search` runs the flow at 40 to 80 percent and writes the utilisation table, `make kit-bound` writes `kit/bound.csv` from a work tree without changes, `make kit-drift` fails when the rebuilt kit build moves more than 2 percent from it, and `make kit-agreement` holds the kit build's extraction script within 2 percent of `signoff extract` on the hustl slice (`make test` runs it). `tclsh benches/kit_path.tcl compare tt build/kit/extracted/hustl_kit_slice.spice build/kit_path/tt build/kit/bench_tt.txt` measures the kit build's fo5 path from its cells for a second figure.

`make kit-compare` extracts sky130_fd_sc_hd__einvp_1, inv_1 and dlxtn_1 with `signoff extract`, characterises them at tt on the same bench as the hustl cells, and writes `reports/kit_compare.md`. It is left out of `make` and `make test` because the kit latch alone takes minutes. The report's gang section reads `benches/gang_compare.csv`, which `tclsh benches/select.tcl compare` writes once `make extract` and `signoff extract signoff/hustl.toml sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__inv_1` have run (about 80 s, one ngspice process for the four gangs and their kit gangs).

## Tools

The build needs these tools on PATH, and the sky130A PDK under `$PDK_ROOT`:

| Tool    | Used for                                                    |
|---------|-------------------------------------------------------------|
| tclsh   | the `hustl` command, the characteriser and the tests (8.6, with tcltest) |
| make    | the build                                                   |
| xschem  | schematic netlists                                          |
| magic   | painting, DRC while painting, GDS and LEF                   |
| netgen  | layout against schematic, inside `signoff extract`          |
| ngspice | characterisation and the benches                            |
| python3 with klayout | the slice's bounding box in the slice bench    |
| iverilog, vvp | the slice model tests                                 |
| signoff | extraction and the project's sign-off                       |
| openroad, yosys, klayout | the kit build, with OpenROAD-flow-scripts in `$FLOW_HOME` |

`signoff` is the project's sign-off command. `signoff run signoff/hustl.toml` judges the library, and only a run whose last line is `SIGNOFF PASS` is signed off.

## Layout of the repository

| Path                | Contents                                               |
|---------------------|--------------------------------------------------------|
| xschem/             | schematics, symbols and the xschemrc                   |
| widths/default.tcl  | the default width vector (device name, width in um) and bit pitch |
| paint/              | Magic painting procedures and the batch script         |
| bin/hustl, tcl/hustl/ | the command and its Tcl package                      |
| benches/            | ngspice decks                                          |
| kit/                | the kit build: flow configuration, PDN, extraction, utilisation table and bound |
| lef/ lib/ verilog/  | committed views, each written by the build             |
| signoff/            | sign-off configuration, the locked limits and the pending list |
| doc/                | datasheet and design review                            |
| tests/              | tcltest suites, cases/ for inputs written here         |
| reports/            | short committed reports                                |
