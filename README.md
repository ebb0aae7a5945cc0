# rodup

rodup is a cell library for IHP SG13G2 that lets quasi-delay-insensitive (QDI) handshake logic tolerate single-event upsets. It follows the duplicated double-checking (DD) scheme of the soft-error-tolerant QDI paper. Every gate is duplicated, two checker C-elements each see both copies, and weak C-element keepers restore a struck checked-in node while the checkers hold their outputs. The cells sit on the library's own row template, with tap strips and columns that keep the two halves of a DD cell apart.

Each cell is written first as a production-rule set. Its schematic netlist is written from those rules rather than extracted from the layout, and its layout comes from a Tcl script that drives Magic with the kit's tech file.

## Set-up and commands

Two commands do all the work on a fresh machine:

    make
    make check

`make` builds every view of every cell into build/: GDS, .mag and LEF from the layout scripts, then Liberty and the Verilog models from our own characterisation (doc/characterisation.rst), and then places and routes the routed block (doc/block.rst) into build/block. `make views` copies the rebuilt LEF, Liberty and Verilog into lef/, lib/ and verilog/, and the routed block's figures into doc/, for committing, and signoff compares the committed files with the rebuilt ones. `make check` rebuilds everything from source, runs the unit tests (tests/run.tcl, whose last line reads "N passed, N failed"; some of them read the extracted netlists, so they come after the build), then runs the strike bench of rodup_ddpchb_1, whose layout is not routed yet, on its schematic through `signoff sim` (`make schematic-benches`), and then runs `signoff run signoff/rodup.toml`. CI runs `bash .ci/run`, which installs whatever is missing and calls `make check`.

`signoff` is a tool the project needs. It is installed on the machine and is not part of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list in signoff/pending.

## Tools and kit

| tool | used for |
|---|---|
| Magic 8.3 | layout, and extraction through signoff |
| ngspice | simulation |
| KLayout | the kit's DRC and LVS decks, run by signoff |
| netgen | LVS, run by signoff |
| OpenROAD | place and route of the routed block |
| tclsh 8.6 | build scripts and unit tests |

The kit is IHP SG13G2, found under PDK_ROOT ($PDK_ROOT/ihp-sg13g2).

## Layout of the repository

| folder | contents |
|---|---|
| cells/NAME/ | NAME.prs (production rules), NAME.spice (schematic), layout.tcl, NAME.v (functional model), arcs.tcl (what to characterise), datasheet.rst where one is drafted; rodup_pchb_1/buffer.tcl holds the drawing that both plain buffers share; tap and fill cells have no rules or arcs, and cells/rodup_pchb4/ holds only the rules and schematics of the e1of4 baseline and its token variant rodup_pchb4t |
| layout/ | template.tcl, build.tcl |
| prs/ | read.tcl (reads a production-rule file), nodes.tcl (counts the nodes and nets of a netlist) |
| lef/ | LEF written by Magic |
| lib/ | Liberty at tt and ss, written by char/ |
| verilog/ | Verilog models with specify blocks from the typical Liberty, written by char/ |
| char/ | the characteriser |
| spice/ | ngspice.tcl, the deck runner and the log, netlist and waveform readers that char/, seu/ and the node counter share |
| seu/ | the keeper bench, the strike benches and their fixed strike lists, the ring bench (doc/ring.rst) |
| block/ | the routed block's netlist, its OpenROAD flow, the KLayout merge and picture, and the figures writer |
| signoff/ | rodup.toml, the locked rodup.limits.toml, pending, schematic.toml (cells not routed yet, for `signoff sim --schematic`) |
| doc/ | template.rst, design_review.rst, characterisation.rst (method of char/), keeper.rst (the keeper bench), seu_study.rst (written by `make seu-study`), block.rst and block_figures.rst (the routed block; the figures are written by block/figures.tcl), ring.rst (the ring bench), node_counts.rst, ci_budget.rst |
| tests/ | run.tcl, the test files, cases/ (inputs that we write), faults/ (planted test bugs), misses (known misses: a test named there is printed as MISS and does not fail the run) |
| build/ | all output, ignored by git |

GDS, .mag files, extraction output and logs stay in build/ and are never committed.
