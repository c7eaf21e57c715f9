# prism-rails

prism-rails adds dual-rail cells to sky130_fd_sc_hd. A logic gate carries each signal on a true and a complement rail (`A` and `A_N`) and computes both rails with NMOS networks and cross-coupled PMOS pull-ups, in the style of differential cascode voltage switch logic (DCVSL). A sense-amplifier register samples the pair on the rising clock edge, and one variant cancels part of the inter-symbol interference of a slow network through decision feedback, after the E-PTL paper (Energy-Efficient Pass-Transistor-Logic Using Decision Feedback Equalization, Section III). Every cell is double height (5.44 um, two hd rows) and is placed in ordinary hd rows next to kit cells.

The cells, their pins, the kit cell each one is compared with and the sizing rule of the gates (pull-ups of two hvt devices of 0.42 by 0.15 um in series, over lvt network devices of 0.52 by 0.15 um) are in `prism/cells.py`. Six cells are drawn so far. prism_s2d_2 turns a kit signal into a pair with a break-before-make stage of cross-coupled NOR gates, so that both rails are never high together.

| cell | function | size (`prism_dbl` sites of 0.46 um) | nearest kit cell |
|---|---|---|---|
| prism_dr_and2_1 | Y = A & B | 5 | and2_1 |
| prism_dr_xor2_1 | Y = A ^ B | 8 | xor2_1 |
| prism_dr_maj3_1 | Y = AB + AC + BC | 8 | maj3_1 |
| prism_s2d_2 | Y = A, Y_N = !A | 11 | buf_2 |
| prism_sadfe_1 | Q takes D at the rising edge of CLK, with decision feedback | 40 | dfxtp_1 |
| prism_sa_1 | Q takes D at the rising edge of CLK | 38 | dfxtp_1 |

Each cell has a datasheet in its folder under `cells/`, which gives its ports, devices and layout and its measured figures beside those of its kit cell. The generated reports behind those figures are in `doc/results`: Comparison with the kit (`make compare`), Register sizing study (`make register`), Gate timing from the Liberty (`make timing`), Sizing of the dual-rail gates (`make sizing`), Completion of every transition (`make completion`), Completion over mismatch (`make completion-mc`), Chain timing against the Liberty (`make chain`) and Liberty side states simulated again (`make conditions`). The sizing study chose the first sizes, and the design review (Found while building) gives the two faults, found while building maj3, that narrowed the network devices and put two pull-up devices in series.

Liberty at tt (1.8 V, 25 C) and ss (1.6 V, 100 C) is in `lib/`, from the project's characteriser (`make char`) on the extracted netlists. The cells' figures hold at these two corners; at -40 C and 1.6 V the registers fail to resolve the stated 50 mV input at (VDD + 0.25 V)/2. Every output of a gate has arcs from both rails of every input pair, each timed with the other rail of its pair already switched, because a cross-coupled rail rises only after the other has fallen, and each side state of the other pairs has a timing group of its own. The gates' Verilog models in `cells/` hold their outputs while an input pair is low on both rails, and their specify delays come from the tt Liberty, with an `ifnone` path for each input and output whose paths all carry a side state's condition. Yosys reads the models with its default `read_verilog`; `read_verilog -specify` takes no `ifnone`.

The registers prism_sadfe_1 and prism_sa_1 are PMOS-input sense amplifiers with a NOR SR latch. In prism_sadfe_1 the stored decision steers a pair of feedback devices into the arm that decides against it, so its threshold moves toward a change of Q. Q takes D at the rising edge of CLK, and an edge with both input rails at one level stores x. The Liberty holds the gates alone until the characteriser measures clock to Q, setup and hold, so the registers' models have no specify block yet. The completion, contention, levels, compare and timing runs leave clocked cells out and say so in their reports. The benches of the specification rows (`benches/sa_resolve.sp`, `sadfe_resolve.sp`, `crossing_resolve.sp` and `dfe_reversal.sp`) run under `signoff run`, and the Register sizing study (`make register`) gives the input pair's current, the tap and the offset.

## Building

The machine must have the SKY130 PDK under `$PDK_ROOT` (sky130A), magic, klayout, ngspice, netgen, OpenSTA (`sta`), iverilog, yosys and `signoff`, the sign-off command that judges the library. The Python environment (`.venv`, from `requirements.txt`) is created on first use from the first Python 3.11 or newer with venv that the Makefile finds. Set `PYTHON` to pick one.

| command | what it does |
|---|---|
| `make` | builds the GDS, LEF, Liberty and Verilog of every built cell under `build/` and runs `signoff run signoff/prism.toml` |
| `make test` | runs the unit tests in `tests/` |
| `make levels` | extracts the built gates and reports their static levels, supply current and contention level at tt and at the skewed corner |
| `make contention` | holds the sizing rule (every stack up to three deep below 0.4 VDD against a fully-on pull-up, tt and the skewed corner, 1.6 V down to 1.0 V) and runs fanout-of-four chains of every built gate over 30 mismatch samples at the skewed corner |
| `make completion` | extracts the built cells and runs every transition between legal input vectors at tt, ss and the skewed corner (paired and spacer inputs, and a driver with 20 fF per rail into a 4 fF load), the contention level of every rail at 1.6 V and 1.0 V, and 30 mismatch samples of each cell's deepest-stack transitions at 1.6 V and 1.0 V, and writes `doc/results/completion.rst`; `JOBS=N` sets the ngspice processes at once |
| `make completion-mc` | runs every transition of every built cell over 30 mismatch samples at the skewed corner, at 1.6 V and 1.0 V, and writes `doc/results/completion_mc.rst` |
| `make compare` | extracts the built gates and their kit cells and writes `doc/results/compare.rst` (delay, energy, leakage and area on one bench) |
| `make sizing` | runs the sizing study of the gates on schematic netlists and writes `doc/results/sizing.rst` and `sizing.csv` |
| `make register` | extracts the registers and writes `doc/results/register.rst`: the input pair's current against an nfet pair, the tap at five input levels at tt, ss, 1.2 V and 1.0 V, and the offset over 30 mismatch samples; `JOBS=N` sets the ngspice processes at once |
| `make char` | extracts the built cells and characterises them at tt and ss into `build/char/lib`, and fills their Verilog specify blocks from the tt Liberty into `build/char/verilog` |
| `make update-lib` | copies the Liberty and Verilog just written over the committed ones, after a change of the cells or the characteriser |
| `make chain` | times and2 into xor2 into and2 with OpenSTA from the tt and the ss Liberty against ngspice on the extracted netlists at the same corners, with skewed input rails, and writes `doc/results/chain.rst` |
| `make conditions` | simulates each side state that a timing group's `when` allows on the extracted netlists, with the characteriser's stimulus, at the fastest and the slowest table point, against the committed tt and ss Liberty, and writes `doc/results/conditions.rst`; any entry past 5 % or 2 ps fails |
| `make timing` | writes `doc/results/timing.rst`, the gates' delays, slews and input capacitance from the Liberty beside the kit cells' |
| `make update-lef` | copies the LEF just written from the layouts over the committed ones, after a layout change |
| `make clean` | removes `build/` |

CI runs `.ci/run`, which checks the tools, runs `make test`, `make lef`, `make contention`, `make completion`, `make char`, `make chain`, `make conditions` and then `make`, and prints the time of each stage and the pending list.

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff run` means the library is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. `make` accepts those two lines when signoff exits 0, and fails on anything else, including `SIGNOFF PARTIAL` from a run with `--only`, a crash and output with no verdict. The decision is made by `prism/verdict.py` from `build/signoff.out` and `build/signoff.rc`.

The open items are the rows of `signoff/pending`. The design review in `doc/` gives each of its findings with the test or run that covers it.

## Repository

| path | contents |
|---|---|
| `cells/CELL/` | schematic (CDL), layout generator, LEF, Verilog and datasheet of one cell |
| `lib/`, `lef/` | Liberty per corner, the site LEF |
| `prism/` | cell table, laygo2 technology module, layout, characteriser, checks, studies |
| `benches/` | SPICE benches of the specification rows |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | unit tests, with inputs in `tests/cases` and fault patches in `tests/faults` |
| `doc/` | design review and results |
