# prism-rails

prism-rails adds dual-rail cells to sky130_fd_sc_hd. A logic gate carries each signal on a true and a complement rail (`A` and `A_N`) and computes both rails with NMOS networks and cross-coupled PMOS pull-ups, in the style of differential cascode voltage switch logic (DCVSL). A sense-amplifier register samples the pair on the rising clock edge, and one variant cancels part of the inter-symbol interference of a slow network through decision feedback, after Energy-Efficient Pass-Transistor-Logic Using Decision Feedback Equalization (Section III). Every cell is double height (5.44 um, two hd rows) and is placed in ordinary hd rows next to kit cells.

The cells, their pins, the kit cell each one is compared with and the sizing rule of the gates (pull-ups of two hvt devices of 0.42 by 0.15 um in series, over lvt network devices of 0.52 by 0.15 um) are in `prism/cells.py`. Four cells are drawn so far, and each has a datasheet in its folder. prism_s2d_2 turns a kit signal into a pair with a break-before-make stage of cross-coupled NOR gates, so that both rails are never high together.

| cell | function | size (um) | area | fanout-of-four delay, rise/fall | energy per transition at 5 fF | datasheet |
|---|---|---|---|---|---|---|
| prism_dr_and2_1 | Y = A & B | 2.30 by 5.44 | 12.51 um2, and2_1 6.26 um2 | 361/350 ps, and2_1 135/163 ps | 37.5 fJ, and2_1 18.5 fJ | `cells/prism_dr_and2_1/README.rst` |
| prism_dr_xor2_1 | Y = A ^ B | 3.68 by 5.44 | 20.02 um2, xor2_1 8.76 um2 | 719/719 ps, xor2_1 376/210 ps | 40.1 fJ, xor2_1 19.4 fJ | `cells/prism_dr_xor2_1/README.rst` |
| prism_dr_maj3_1 | Y = AB + AC + BC | 3.68 by 5.44 | 20.02 um2, maj3_1 10.01 um2 | 447/447 ps, maj3_1 210/424 ps | 41.4 fJ, maj3_1 21.9 fJ | `cells/prism_dr_maj3_1/README.rst` |
| prism_s2d_2 | Y = A, Y_N = !A | 5.06 by 5.44 | 27.53 um2, buf_2 5.00 um2 | 394/446 ps, buf_2 101/131 ps | 67.1 fJ, buf_2 22.7 fJ | `cells/prism_s2d_2/README.rst` |

The areas are signoff's figures `CELL.area_um2` from `signoff run signoff/prism.toml`, and the delays and energies come from `make compare` on the extracted netlists of both the prism and the kit cells, at tt with 50 ps input ramps, at commit ef29531. The converter's fanout-of-four load is four of its own 8.7 fF inputs on each rail. The full comparison is `doc/results/compare.rst`, and the study that chose the first sizes is `doc/results/sizing.rst`. The design review (`doc/design_review.rst`) gives the two faults, found while building maj3, that narrowed the network devices and doubled the pull-ups.

Liberty at tt (1.8 V, 25 C) and ss (1.6 V, 100 C) is in `lib/`, from the project's characteriser (`make char`) on the extracted netlists. Every output of a gate has arcs from both rails of every input pair, each timed with the other rail of its pair already switched, because a cross-coupled rail rises only after the other has fallen. The Verilog models in `cells/` hold their outputs while an input pair is low on both rails, and their specify delays come from the tt Liberty. At a 0.05 ns input slew and 5 fF per rail, the slowest rise of prism_dr_and2_1 is 452 ps and its slowest fall 46 ps (and2_1: 132 and 163 ps), prism_dr_xor2_1 gives 515 and 67 ps (xor2_1: 173 and 166 ps) and prism_dr_maj3_1 548 and 68 ps (maj3_1: 170 and 364 ps), from `make timing` at commit 725ddb3 (`doc/results/timing.rst`).

## Building

The machine must have the SKY130 PDK under `$PDK_ROOT` (sky130A), magic, klayout, ngspice, netgen, OpenSTA (`sta`), iverilog, yosys and `signoff`, the sign-off command that judges the library. The Python environment (`.venv`, from `requirements.txt`) is created on first use from the first Python 3.11 or newer with venv that the Makefile finds. Set `PYTHON` to pick one.

| command | what it does |
|---|---|
| `make` | builds the GDS, LEF, Liberty and Verilog of every built cell under `build/` and runs `signoff run signoff/prism.toml` |
| `make test` | runs the unit tests in `tests/` |
| `make levels` | extracts the built gates and reports their static levels, supply current and contention level at tt and at the skewed corner |
| `make contention` | holds the sizing rule (every stack up to three deep below 0.4 VDD against a fully-on pull-up, tt and the skewed corner, 1.6 V down to 1.0 V) and runs fanout-of-four chains of every built gate over 30 mismatch samples at the skewed corner |
| `make completion` | extracts the built cells and runs every transition between legal input vectors at tt, ss and the skewed corner (paired and spacer inputs, and a driver with 20 fF per rail into a 4 fF load), the contention level of every rail at 1.6 V and 1.0 V, and 30 mismatch samples of each cell's deepest-stack transitions; `JOBS=N` sets the ngspice processes at once |
| `make completion-mc` | runs every transition of every built cell over 30 mismatch samples at the skewed corner and writes `doc/results/completion_mc.rst` |
| `make compare` | extracts the built gates and their kit cells and writes `doc/results/compare.rst` (delay, energy, leakage and area on one bench) |
| `make sizing` | runs the sizing study of the gates on schematic netlists and writes `doc/results/sizing.rst` and `sizing.csv` |
| `make char` | extracts the built cells and characterises them at tt and ss into `build/char/lib`, and fills their Verilog specify blocks from the tt Liberty into `build/char/verilog` |
| `make update-lib` | copies the Liberty and Verilog just written over the committed ones, after a change of the cells or the characteriser |
| `make chain` | times and2 into xor2 into and2 with OpenSTA from the tt Liberty against ngspice on the extracted netlists, with skewed input rails, and writes `doc/results/chain.rst` |
| `make timing` | writes `doc/results/timing.rst`, the gates' delays, slews and input capacitance from the Liberty beside the kit cells' |
| `make update-lef` | copies the LEF just written from the layouts over the committed ones, after a layout change |
| `make clean` | removes `build/` |

CI runs `.ci/run`, which checks the tools, runs `make test`, `make lef`, `make contention`, `make completion`, `make char`, `make chain` and then `make`, and prints the time of each stage and the pending list.

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff run` means the library is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. `make` accepts those two lines when signoff exits 0, and fails on anything else, including `SIGNOFF PARTIAL` from a run with `--only`, a crash and output with no verdict. The decision is made by `prism/verdict.py` from `build/signoff.out` and `build/signoff.rc`.

The open items are the rows of `signoff/pending`. The findings of the design review and the tests that cover them are in `doc/design_review.rst`.

## Repository

| path | contents |
|---|---|
| `cells/CELL/` | schematic (CDL), layout generator, LEF, Verilog and datasheet of one cell |
| `lib/`, `lef/` | Liberty per corner, the site LEF |
| `prism/` | cell table, laygo2 technology module, layout, characteriser, checks, studies, block netlist |
| `benches/` | SPICE benches of the specification rows |
| `block/adder4/` | flow configuration of the test block |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | unit tests, with inputs in `tests/cases` and `tests/fixtures` and fault patches in `tests/faults` |
| `doc/` | design review and results |
