# Results

The figures of the two first cells on this page come from one run of `.ci/run` on a clean clone of commit 7312e74, on 2026-12-19, on this machine (8 cores, ngspice 45, sky130A models from `libs.tech/combined/sky130.lib.spice`, section `tt`), unless their row names another run. The figures of the four later cells (sdfxtp_2, edfxtp_1, dlxtn_1 and sdlclkp_1), and the pin capacitances, device shares, ranking and mapping of all six, come from `.ci/run` on a clean clone of commit 0b02295 on 2026-12-20. The leakage tables are copied from `build/report/leakage.md`, which `make` wrote in those runs (generator: `jolk report`). An earlier run of commit af76813 wrote the same tables of the first two cells to the last digit, and the runs of dc1a089 and 0b02295 wrote them again unchanged.

## Run times

| step | wall time | notes |
|---|---|---|
| `make test` | 43 s | includes creating `.venv` and installing Jolk; 288 tests in 26 s |
| `make`, characterisation of both cells at tt | 39 s | one ngspice session per cell for the preparation and one for the leakage loop, run one after the other with an empty cache; Liberty, kit comparison and report included |
| `signoff run signoff/jolk.toml` | 60 s | 6 s for the two replay rows, 53 s for the four faults, run side by side |
| one fault (`pulldown_length_doubled`) | 34 s | 26.9 s to rebuild dfrtp_4's netlist, leakage table and Liberty, 6.9 s for the replay row at tt_125C_1v80 (timed apart from CI, in a copy of the clone of commit af76813) |
| whole `.ci/run` | 143 s | 8 cores |
| whole `.ci/run`, limited to 2 cores with `taskset -c 0,1` | 216 s | a clean clone of commit 89632de, run while other jobs used the remaining cores |
| whole `.ci/run`, seven faults | 340 s | a clean clone of commit 1e76796 on 2026-12-20, 8 cores: `make test` 399 tests in 49 s, `make` 66 s, `signoff run` 174 s of which 171 s for the seven faults side by side |
| whole `.ci/run`, seven faults, limited to 2 cores with `taskset -c 0,1` | 450 s | a clean clone of commit 1e76796 on 2026-12-20: `make test` 399 tests in 61 s, `make` 89 s, `signoff run` 259 s of which 230 s for the faults |
| whole `.ci/run`, six cells, eight faults | 700 s | a clean clone of commit 0b02295 on 2026-12-20, 8 cores: `make test` 760 tests in 198 s (246 s with the virtual environment), `make -j8` 161 s, `signoff run` 293 s of which 79 s for the six replay rows and 213 s for the eight faults side by side |
| whole `.ci/run`, six cells, eight faults, limited to 2 cores with `taskset -c 0,1` | 1462 s | a clean clone of commit 0b02295 on 2026-12-20: `make test` 760 tests in 184 s (240 s with the virtual environment), `make -j2` 425 s, `signoff run` 798 s of which 186 s for the replay rows and 603 s for the eight faults |
| whole `.ci/run`, six cells and the macro, nine faults | 1374 s | a clean clone of commit 21f0930 on 2026-12-20, 8 cores shared with a fault probe: `make test` 1058 tests in 289 s, `make -j8` 333 s (the bank session 224 s), `signoff run` 706 s of which 410 s for the nine faults side by side |
| whole `.ci/run`, six cells and the macro, ten faults, limited to cores 2 to 7 with `taskset` | 1653 s | a clean clone of commit c8753d3 on 2026-12-20, run beside the 2-core run below: `make test` 1061 tests in 235 s, `make -j6` 306 s, `signoff run` 1057 s of which 680 s for the ten faults, 376 s for logic, 260 s for arcs and 201 s for the seven spec rows |
| whole `.ci/run`, six cells and the macro, ten faults, limited to 2 cores with `taskset -c 0,1` | 2930 s | a clean clone of commit c8753d3 on 2026-12-20: `make test` 1061 tests in 246 s, `make -j2` 567 s, `signoff run` 2073 s of which 1228 s for the ten faults, 842 s for logic, 778 s for arcs and 604 s for the seven spec rows |
| whole `.ci/run`, CI corners tt_025C_1v80 and tt_125C_1v80, ten faults, limited to 2 cores with `taskset -c 0,1` | 809 s | a clean clone of commit 88d3ae4 on 2026-12-20 with an empty HOME, other cores idle but for light work: the virtual environment 21 s; `make test` (1077 tests, 174 s) beside `make -j2 CORNERS='tt_025C_1v80 tt_125C_1v80'`, 344 s together, with the bank session 105 s; `signoff run` 444 s, in which logic took 179 s, arcs 194 s, the eight spec rows 226 s and the ten faults 216 s side by side |
| whole `.ci/run`, CI corners tt_025C_1v80 and tt_125C_1v80, ten faults, 8 cores | 444 s | a clean clone of commit 783c277 beside the project (so that the lock is compared) on 2026-12-20 with an empty HOME: the virtual environment 25 s; `make test` (1077 tests, 141 s) beside `make -j8 CORNERS='tt_025C_1v80 tt_125C_1v80'`, 142 s together; `signoff run` 277 s, in which logic took 110 s, arcs 46 s, the eight spec rows 59 s and the ten faults 166 s side by side. Commit 783c277 differs from 88d3ae4 in documents, the wording of pending rows and one refactored function of the cache key |
| whole `.ci/run`, with the tt Monte Carlo (100 samples and one of the kit's `mc` section), eleven faults, limited to 2 cores with `taskset -c 0,1` | 1369 s | a clean clone of commit 35de89f on 2026-12-20 with an empty HOME, run beside the run below on cores 2 to 7: the virtual environment 31 s; `make test` (1290 tests and 2 listed misses, 419 s) beside `make -j2 CORNERS='tt_025C_1v80 tt_125C_1v80'`, 772 s together, with the bank session 172 s and the four Monte Carlo sessions 105 to 180 s each; `signoff run` 566 s, in which logic took 171 s, arcs 249 s, the ten spec rows 290 s and the eleven faults 275 s side by side |
| whole `.ci/run`, with the tt Monte Carlo, eleven faults, limited to cores 2 to 7 with `taskset` | 677 s | a clean clone of commit 35de89f on 2026-12-20 with an empty HOME, beside the 2-core run above: the virtual environment 33 s; `make test` (1290 tests, 280 s) beside `make -j6`, 292 s together, with the four Monte Carlo sessions 140 to 163 s each; `signoff run` 352 s, in which logic took 122 s, arcs 110 s, the ten spec rows 115 s and the eleven faults 229 s side by side |
| whole `.ci/run`, with the ff and ss leakage tables and kit gates, twelve faults, limited to 2 cores with `taskset -c 0,1` | 1870 s | a clean clone of commit d88e411 on 2026-12-21 with an empty HOME, run beside the 6-core run below and then a nine-corner build and `signoff` run on cores 2 to 7: the virtual environment 32 s; `make test` (1477 tests and 3 listed misses, 565 s) beside `make -j2 CORNERS='tt_025C_1v80 tt_125C_1v80'`, 1239 s together, with the bank session 78 s and the four Monte Carlo sessions 156 to 182 s each; `signoff run` 598 s, in which logic took 161 s, arcs 238 s, the ten spec rows 314 s and the twelve faults 282 s side by side |
| whole `.ci/run`, with the ff and ss leakage tables and kit gates, twelve faults, limited to cores 2 to 7 with `taskset` | 820 s | a clean clone of commit d88e411 on 2026-12-21 with an empty HOME, beside the 2-core run above: the virtual environment 33 s; `make test` (1477 tests and 3 listed misses, 453 s) beside `make -j6`, 503 s together; `signoff run` 284 s, in which logic took 123 s, arcs 93 s, the ten spec rows 103 s and the twelve faults 160 s side by side |
| whole `.ci/run`, Monte Carlo in the kit's mode, fifteen faults, limited to 2 cores with `taskset -c 0,1` | 2651 s | a clean clone of commit b0fd7b8 beside the project on 2026-12-21 with an empty HOME, run while cores 2 to 7 built all nine corners and ran `signoff run signoff/jolk_corners.toml` (its first 17 minutes) and then test runs and a review: the virtual environment 53 s; `make test` (1616 tests and 3 listed misses, 999 s) beside `make -j2 CORNERS='tt_025C_1v80 tt_125C_1v80'`, 1744 s together, with the bank session 148 s and the four Monte Carlo sessions 149 to 156 s each; `signoff run` 854 s, in which logic took 361 s, arcs 492 s, the ten spec rows 494 s and the fifteen faults 359 s side by side |
| whole `.ci/run`, Monte Carlo in the kit's mode, fifteen faults, 8 cores | 1177 s | a clean clone of commit 0fe1a79 beside the project on 2026-12-21 with an empty HOME and nothing else running: the virtual environment 53 s; `make test` (1619 tests and 3 listed misses, 689 s) beside `make -j8`, 691 s together (the main job 487 s, with the bank session 158 s and the four Monte Carlo sessions 157 to 169 s each); `signoff run` 432 s, in which logic took 188 s, arcs 90 s, the ten spec rows 118 s and the fifteen faults 243 s side by side |
| whole `.ci/run`, Monte Carlo in the kit's mode, fifteen faults, limited to 2 cores with `taskset -c 0,1` | 2338 s | a clean clone of commit 60a3010 beside the project on 2026-12-21 with an empty HOME and the other cores idle: the virtual environment 40 s; `make test` (1619 tests and 3 listed misses, 912 s) beside `make -j2 CORNERS='tt_025C_1v80 tt_125C_1v80'`, 1617 s together, with the bank session 146 s and the four Monte Carlo sessions 118 to 146 s each; `signoff run` 681 s, in which logic took 279 s, arcs 369 s, the ten spec rows 369 s and the fifteen faults 311 s side by side. Commit 60a3010 differs from 0fe1a79 in one refactored function of the model writer, whose output was compared and is unchanged |
| whole `.ci/run`, the extracted bank and the held bank session, sixteen faults, 8 cores | 1304 s | a clean clone of commit 93b983d beside the project on 2026-12-21 with an empty HOME and nothing else running: the virtual environment 48 s; `make test` (1777 tests and 4 listed misses, 1001 s) beside `make -j8`, 1001 s together (the main job 457 s, with the schematic bank session 47.1 s, OpenROAD 9.6 s, Magic and netgen under 2 s, the extracted bank session 39.9 s); `signoff run` 253 s, in which logic took 130 s, arcs 54 s, the ten spec rows 86 s and the sixteen faults 121 s side by side |
| whole `.ci/run`, the extracted bank and the held bank session, sixteen faults, limited to 2 cores with `taskset -c 0,1` | 2191 s | a clean clone of commit 368c4fb beside the project on 2026-12-21 with an empty HOME, while cores 2 to 7 ran the ff and ss Monte Carlo draws again for its first 20 minutes: the virtual environment 38 s; `make test` (1777 tests and 4 listed misses, 1319 s) beside `make -j2 CORNERS='tt_025C_1v80 tt_125C_1v80'`, 1455 s together, with the schematic bank session 44.2 s, OpenROAD 8.2 s, the extracted bank session 29.6 s and the four Monte Carlo sessions 137 to 210 s each; `signoff run` 698 s, in which logic took 244 s, arcs 299 s, the ten spec rows 364 s and the sixteen faults 333 s side by side. Commit 368c4fb differs from 93b983d in documents and in two names of `jolk/layout.py` now taken from `jolk/bank.py` |
| whole `.ci/run`, six cells, eight faults, serial `make` | 1562 s | a clean clone of commit dc1a089 on 2026-12-20, 8 cores shared with a review build running `make` at the same time: `make test` 699 tests in 188 s, `make` (serial) 712 s, `signoff run` 606 s of which 105 s for the six replay rows and 499 s for the eight faults side by side |

The 2-core run of commit c8753d3 ended 11 minutes inside the 60 minutes that CI may take.

The 2-core run of commit 368c4fb, with the extracted bank, ended 23.5 minutes inside the 60 minutes, 2.5 minutes earlier than that of commit 60a3010. The plan's first lever is taken: both bank sessions hold the stored nodes under one `reset`, and the schematic bank session took 44.2 s on 2 cores against 146 s in the run of 60a3010 (47.1 s against 158 s on 8 cores). The layout, extraction and LVS took about 12 s of tool time, the preparation of the two extracted cells and the extracted bank session about 70 s. The tests grew by 158 to 1777 and took 1319 s beside the main job against 912 s. The most costly new tests are the comparison of the held bank session with a session of a `reset` a state (about 160 s, the old session 130 s of it), the solver tests of the extracted dfrtp_4 (about 100 s), the layout tests, which place, route, extract and compare the bank once (about 45 s), and the loads of the kit's cells beside the extracted and renamed netlists (about 20 s). The fault `verilog_neighbour_data` remakes the layout and runs the LVS.

The 2-core run of commit 60a3010, with the Monte Carlo in the kit's mode and the tests of the ff and ss draws, ended 21 minutes inside the 60 minutes, 7.8 minutes later than that of commit d88e411 on this machine. The tests grew by 142 to 1619 and took 912 s beside the main job against 565 s. The new Monte Carlo tests run the nominal ff and ss samples with the loop of dlclkp_2 and dfrtp_4 (about 30 s each), the device decks at three processes (about 11 s each) and four sound samples (about 6 s each). The three new faults run one test case each. A release adds the ff and ss Monte Carlo, whose sessions took 173 to 316 s at ff and 221 to 265 s at ss because most of their samples refine their first point, about 31 CPU minutes for the two. The review of commit c5ac9c3 timed its 2-core run at about 50 minutes on another machine, against 31 minutes here, so the same change could take that machine near its limit.

The 2-core run of commit d88e411, the first with the ff and ss leakage tables, ended 28.8 minutes inside the 60 minutes, 8.4 minutes later than that of commit 35de89f. The stages that it added cost, in session time on the loaded 8-core machine of the nine-corner build of commit eeb4227: the preparation and leakage loop of the six cells 223 s at ff and 217 s at ss (sdfxtp_2's preparation 77 s at each), the plain cells inv_1, nand2_1 and buf_1 at the three processes 125 s, the device runs of the six cells at the three gated points about 140 s (7 to 10 s each), the causes report 10 s and each kit comparison a second or two. The tests grew by 187 to 1477 and took 565 s on 2 cores against 419 s. The fault `nwell_booked_twice` took 12 s from its patch to its verdict in the 6-core run of commit d88e411: 4 s to remake dlclkp_2's ff table, whose ngspice log the cache holds because the patch changes no deck, and 7 s for the kit comparison. A release adds at each of ff and ss the capacitance of the six cells (149 s at ff and 127 s at ss, sdfxtp_2 68 and 56 s of it), the bank session (71 and 64 s), the device runs of the lowest and highest states (about 40 s) and the Liberty, and then `signoff run signoff/jolk_corners.toml`, 154 s on 8 cores (16.4 CPU minutes).

The 2-core run of commit 35de89f, the first with the Monte Carlo, ended 37 minutes inside the 60 minutes. A sample of the bank costs about 4.2 s of CPU (24 operating points) and a session 2.3 s to load, measured alone on one core with 1 and 6 samples of the tt draw, so the 100 samples of CI cost about 7 CPU minutes, not the 28 that the plan allowed. The kit's `mc` section costs about 5.5 s a sample, because its `reset` draws every parameter of every device again. The plan's first lever, holds under one `reset` in the bank's own session, was not needed.

The 2-core run of commit 88d3ae4 ended 46.5 minutes inside the 60 minutes, and 16.5 minutes inside the 30 that the split of the sign-off aimed at. CI now signs off tt_025C_1v80 and tt_125C_1v80 and writes Liberty only there, and the tests run beside the main job, which leaves a core idle while its long single sessions (the bank, the sdfxtp_2 capacitance) run. Each fault remakes at most one cell's table at tt. Run alone with `signoff run signoff/jolk.toml --only faults` on cores 0 and 1 of the working tree before that commit, the ten faults took 409 s, because that run first simulates the rows that the faults name on the clean build (176 s), which a whole run takes from its `spec` check. In that run the playback fault took 196 s from its patch to its verdict: 135 s to remake dfrtp_4's table and the bank session, and 61 s for the playback, then still one row at 25 and 125 C. The row was split by temperature before commit 88d3ae4, so that the fault runs the playback at 125 C only.

`signoff run signoff/jolk_corners.toml`, run whole once on a clean clone of commit 88d3ae4 after `make` on cores 2 to 7, ended SIGNOFF OPEN in about 90 s: logic (14 of 14 items) and arcs (56 of 56) passed at tt_n40C_1v80, and the only failures were the six ff and ss corners without a lib, which stand on `signoff/pending` as `jolk_corners:liberty:ff_*/present` and `ss_*/present`. The lock was not compared in the clone, which has no shared lock beside it, and passed in a run of the same configuration in the working tree. After it, the fault `pulldown_length_doubled` builds its libraries without the macro (`make libs MACRO=`), which took 67 s instead of a rebuild with the 204 s bank session, because its replay row does not read the macro.

The design review of the per-state preparation measured 106 s for the preparation transients of all six cells at tt (sdfxtp_2 alone 53 s and 0.95 GB). Run alone on 2026-12-20, the preparation and leakage loop of sdfxtp_2 took 105 s together, edfxtp_1 47 s, sdlclkp_1 23 s and dlxtn_1 15 s.

The runs of 2026-12-20 were slower per simulation than those of 2026-12-19 on a host of the same kind. The preparation test of dfrtp_4 (`test_prepare_holds_a_stored_one`) alone took 39 s in a separate `make test` that day, with no other job running. The three faults added that day run only a test file each and ended within 25 s of the start of the faults check. The longest fault at 8 cores, `pulldown_length_doubled`, took 166 s to rebuild the netlists and leakage tables and run its replay row.

In earlier runs on the same machine the leakage session alone took 22.7 s for dfrtp_4 (12 states, 4 temperatures, one `reset` per state) and 12.7 s for dlclkp_2 (6 states).

## Lowest and highest state

Power is the power of all sources, VPB included, in pW.

| cell | T (C) | lowest state | power | highest state | power |
|---|---|---|---|---|---|
| dfrtp_4 | -40 | `RESET_B&CLK&!D&Q` | 15.163 | `!RESET_B&CLK&D&!Q` | 28.506 |
| dfrtp_4 | 25 | `RESET_B&CLK&!D&Q` | 16.600 | `RESET_B&CLK&D&!Q` | 28.794 |
| dfrtp_4 | 100 | `!RESET_B&CLK&!D&!Q` | 94.209 | `RESET_B&CLK&!D&Q` | 133.370 |
| dfrtp_4 | 125 | `RESET_B&!CLK&D&Q` | 374.891 | `RESET_B&CLK&D&!Q` | 483.684 |
| dlclkp_2 | -40 | `!CLK&!GATE&!GCLK` | 10.877 | `!CLK&GATE&!GCLK` | 12.283 |
| dlclkp_2 | 25 | `!CLK&!GATE&!GCLK` | 11.055 | `CLK&!GATE&GCLK` | 12.834 |
| dlclkp_2 | 100 | `!CLK&!GATE&!GCLK` | 62.219 | `CLK&!GATE&GCLK` | 97.957 |
| dlclkp_2 | 125 | `!CLK&!GATE&!GCLK` | 278.163 | `CLK&!GATE&GCLK` | 349.128 |

dfrtp_4's lowest state changes from `RESET_B&CLK&!D&Q` at 25 C to `RESET_B&!CLK&D&Q` at 125 C. dlclkp_2 is lowest with CLK low and GATE low at every temperature. At 25 C the nwell (VPB) source carries 91 to 99% of each state's power, and at 125 C only 3.5 to 6.2%, the rest flowing from VPWR to VGND.

The four later cells, from the run of commit 0b02295. Tied states are listed together (within 2% or 1.8 pW, whichever is larger), least or greatest first, and the report gives each one's power. A flip means that the tied lowest (or highest) states at 25 C share no state with those at 125 C.

| cell | T (C) | lowest state | power | highest state | power |
|---|---|---|---|---|---|
| sdfxtp_2 | 25 | `CLK&!D&!SCD&!SCE&Q`, `CLK&!D&SCD&!SCE&Q` | 10.726, 10.759 | `CLK&D&SCD&SCE&!Q` and two tied | 24.777 |
| sdfxtp_2 | 125 | `CLK&!D&!SCD&!SCE&!Q` and two tied | 361.675 | `CLK&!D&SCD&SCE&!Q` | 508.884 |
| edfxtp_1 | 25 | `!CLK&!D&!DE&!Q` and four tied | 11.079 | `CLK&D&DE&Q` | 23.616 |
| edfxtp_1 | 125 | `!CLK&D&!DE&Q` | 293.322 | `CLK&D&DE&!Q` | 477.511 |
| dlxtn_1 | 25 | `!D&GATE_N&Q` | 5.904 | `D&GATE_N&!Q` | 12.508 |
| dlxtn_1 | 125 | `!D&GATE_N&!Q` | 221.075 | `D&GATE_N&!Q` | 266.710 |
| sdlclkp_1 | 25 | `!CLK&!GATE&!GCLK&!SCE` and two tied | 8.416 | `CLK&GATE&GCLK&!SCE`, `CLK&GATE&GCLK&SCE` | 19.276, 19.273 |
| sdlclkp_1 | 125 | `!CLK&GATE&!GCLK&SCE` | 214.750 | `CLK&!GATE&GCLK&!SCE` | 362.589 |

| cell | lowest state flips | highest state flips | not resolved at |
|---|---|---|---|
| dfrtp_4 | yes | no | |
| dlclkp_2 | no | no | 25 C |
| sdfxtp_2 | no | yes | |
| edfxtp_1 | yes | yes | |
| dlxtn_1 | yes | no | |
| sdlclkp_1 | yes | yes | |

Under the tie rule every state of dlclkp_2 ties at 25 C, so its order there is not resolved and it cannot flip. dlxtn_1 is cheapest holding Q high at 25 C and holding Q low at 125 C, with GATE_N high and D low in both.

## Dominant devices

In dfrtp_4's state `RESET_B&!CLK&D&Q` (Q high), its lowest state at 125 C at 374.891 pW, the current flows through off channels, and bulk current into the nwell is 5.0% of the power. At 25 C the nwell's share of the lowest state is 90.7%.

| device | model | W/L (um) | share of power at 125 C |
|---|---|---|---|
| X25 | pfet_01v8_hvt | 0.64/0.15 | 14.8% |
| X8, X14, X23, X29 (Q pull-down fingers) | nfet_01v8 | 0.65/0.15 | 11.9% each, 47.6% together |
| X2 | nfet_01v8 | 0.64/0.15 | 11.6% |
| X26, X28 | pfet_01v8_hvt | 0.42/0.15 | 4.9% each |

In every lowest and highest state of the six cells at 25 C, the nwell (VPB) carries 88.9 to 98.6% of the power. It is gate-induced drain and source leakage (GIDL and GISL) of the hvt PMOS: in dfrtp_4's lowest state at 25 C their sum is 8.305 pA of the 8.398 pA that the PMOS bulks carry. At 125 C it carries 3.4 to 5.9%, and the rest is channel current of off devices.

## Pin capacitance

Rise and fall capacitance by charge over swing at tt, 25 C, in fF, each the largest over every combination of the other inputs (side state in parentheses where the spread shows at three digits), with the least over those side states. The Liberty's `capacitance` is the mean of the largest rise and fall. These values come from the run of commit 0b02295.

| cell | pin | rise | fall | least rise / fall |
|---|---|---|---|---|
| dfrtp_4 | CLK | 1.331 | 1.331 | 1.330 / 1.331 |
| dfrtp_4 | D | 1.090 | 1.090 | 1.090 / 1.090 |
| dfrtp_4 | RESET_B | 1.914 (CLK=1 D=0) | 1.877 (CLK=0 D=1) | 1.904 / 1.875 |
| dlclkp_2 | CLK | 2.644 (GATE=1) | 2.626 (GATE=1) | 2.512 / 2.494 |
| dlclkp_2 | GATE | 1.292 (CLK=0) | 1.275 (CLK=0) | 1.165 / 1.146 |
| sdfxtp_2 | CLK | 1.331 | 1.331 | 1.331 / 1.331 |
| sdfxtp_2 | D | 1.331 (CLK=0 SCD=0 SCE=0) | 1.331 (CLK=1 SCD=1 SCE=0) | 0.827 / 0.806 |
| sdfxtp_2 | SCD | 1.293 (CLK=0 D=0 SCE=1) | 1.276 (CLK=1 D=0 SCE=1) | 1.166 / 1.147 |
| sdfxtp_2 | SCE | 2.641 (CLK=1 D=0 SCD=1) | 2.645 (CLK=1 D=0 SCD=1) | 2.126 / 2.163 |
| edfxtp_1 | CLK | 1.331 | 1.331 | 1.331 / 1.331 |
| edfxtp_1 | D | 1.331 (CLK=1 DE=1) | 1.331 (CLK=0 DE=1) | 0.901 / 0.793 |
| edfxtp_1 | DE | 2.622 (CLK=0 D=1) | 2.607 (CLK=0 D=1) | 2.494 / 2.489 |
| dlxtn_1 | D | 1.329 | 1.331 | 1.329 / 1.331 |
| dlxtn_1 | GATE_N | 1.332 | 1.331 | 1.331 / 1.331 |
| sdlclkp_1 | CLK | 2.644 (GATE=1 SCE=1) | 2.626 (GATE=1 SCE=0) | 2.512 / 2.494 |
| sdlclkp_1 | GATE | 1.331 (CLK=1 SCE=0) | 1.331 (CLK=0 SCE=0) | 0.828 / 0.825 |
| sdlclkp_1 | SCE | 1.313 (CLK=0 GATE=0) | 1.313 (CLK=1 GATE=0) | 1.166 / 1.165 |

The least values are those of a mux input whose branch is not selected (sdfxtp_2 D with SCE high, edfxtp_1 D with DE low, sdlclkp_1 GATE with SCE high). The hand calculation in `tests/test_capacitance.py` gives 1.590 fF for dlxtn_1 D, from the gate area and oxide thickness of X7 and X15 and the kit's overlap capacitances, against 1.329 fF measured with GATE_N high (ratio 0.84). `signoff` re-simulated every pin of the six cells within its factor of 1.35 (98 of 98 arcs items).

## Yosys mapping

| design | library | cells |
|---|---|---|
| `reg_reset`, 8 bits with asynchronous reset | tt_n40C_1v80, tt_125C_1v80 | 8 dfrtp_4 |
| `reg_enable`, 8 bits with enable | tt_n40C_1v80, tt_125C_1v80 | 8 edfxtp_1 |
| `reg_scan`, 8-bit scan chain | tt_n40C_1v80, tt_125C_1v80 | 8 sdfxtp_2 |
| `latch_low`, 8 bits transparent while the gate is low | tt_025C_1v80 | 8 dlxtn_1 |

## Checks

| check | result |
|---|---|
| `when` consistency | passed at tt_n40C_1v80, tt_025C_1v80 and tt_125C_1v80 |
| kit comparison at tt_025C_1v80 | left out of that corner: dfrtp_4 (median 115.1%), sdfxtp_2 (85.8%) and edfxtp_1 (57.1%); written: dlclkp_2 (27.3%), dlxtn_1 (26.4%) and sdlclkp_1 (43.0%); gate median over the written states 35.6% (runs of dc1a089 and 0b02295) |
| kit comparison at ff_n40C_1v95 and ss_n40C_1v60 | left out at ff: dfrtp_4 (126.6%), sdfxtp_2 (81.5%) and sdlclkp_1 (51.3%), gate median 44.9%; at ss: dfrtp_4 (81.7%) and sdfxtp_2 (59.1%), gate median 33.3%; the cells left out equal the `jolk_corners:` rows of `signoff/pending` (build of eeb4227 and `.ci/run` of d88e411; see The ff and ss corners) |
| kit comparison at tt_100C_1v80 (report only) | medians 96.5 to 97.8% for all six cells (runs of dc1a089 and 0b02295); the kit's 100 C values are a median of 44 times the models' for the first two cells (19 to 58) |
| `when` replay, tt 25 and 125 C, every state (runs of dc1a089 and 0b02295) | largest distance as a share of the bound: dlclkp_2 0.0003, dfrtp_4 0.0007, sdfxtp_2 0.0019, edfxtp_1 0.0009, dlxtn_1 0.0003, sdlclkp_1 0.0008 |
| device sums against the loop (run of 0b02295) | every lowest and highest state of the six cells at 25 and 125 C within 1% plus 1 fA per pin, and balanced at every inner node |
| `signoff` leakage re-simulation | 18 of 18 items within its factor of 1.35; every state it ran agreed within 0.1% at gmin 1e-15 |
| faults | 12 of 12 caught in `.ci/run` on a clean clone of commit d88e411; 11 of 11 in `.ci/run` on clean clones of commit 35de89f; 10 of 10 in `.ci/run` on a clean clone of commit 88d3ae4 (table below); 4 of 4 in the runs of commit 7312e74, 7 of 7 in those of 1e76796, 8 of 8 in those of dc1a089 and 0b02295, 10 of 10 in those of c8753d3 |

Every fault remakes at most one cell's table at tt (the bank only for the playback fault) and is caught by one `[[spec]]` row or one test file. The margin is how far past its limit the caught figure lands, from the run of commit 88d3ae4 or, for the test files, from the same patches applied with `patch` to a copy of that commit's tree and the test file run there.

| fault | caught by | limit | caught figure (margin) |
|---|---|---|---|
| temperature set once outside the loop (`temperature_outside_loop`) | row `replay_dlxtn_1` at tt_125C_1v80 | 1 (share of max(2%, 1 pA)) | 48.73, in 5 of the 6 states (the 125 C column holds the 25 C values) |
| VPB current dropped from the sum (`vpb_dropped`) | row `replay_dlxtn_1` at tt_025C_1v80 | 1 | 6.76, in every state |
| CK=1 and CK=0 `when` strings swapped on dlclkp_2 (`dlclkp_clock_swapped`) | `tests/test_liberty.py` (`test_written_dlclkp_2_states_are_reachable`) | no fault from the `when` consistency check | 8 faults: `!CLK&!GATE&GCLK` and `!CLK&GATE&GCLK` unreachable, two states not written, and four values 4 to 10% off their measurement |
| length doubled on dfrtp_4's Q pull-down (`pulldown_length_doubled`) | row `replay_dfrtp_4` at tt_125C_1v80 | 1 | 4.62, in the 4 states with Q high |
| the same, seen by the playback (`pulldown_length_doubled_playback`) | row `playback_125C` | 1 | 3.98, in 8 of the 10 states |
| replay table drives RESET_B at level 2 (`replay_reset_twice_supply`) | `tests/test_replay.py` | levels 0 and 1 only | level 2, refused before the bench simulates |
| preparation clock starts its pulses from 1.0 V (`prepare_clock_offset`) | `tests/test_prepare.py` | every point of a write wave at 0 or VDD | a point at 1.0 V, refused before the deck runs |
| a state exactly 50% from the kit counted as a miss (`kit_miss_inclusive`) | `tests/test_compare.py` | a miss only past 50% | a state at exactly 50.0% listed as a miss; 2 of 59 cases fail |
| the state chooser returns the maximum (`chooser_maximum`) | `tests/test_rank.py` | the least power | the greatest returned; 20 of 72 cases fail, among them both orders of two unequal powers |
| OpenSTA parks every Q at the opposite level (`sta_outputs_inverted`) | `tests/test_sta.py` | 0.1% from the Liberty value | 22.4% (`CLK&EN&M0&RESET_B&!D&Q`) and 13.9% (`CLK&EN&M0&RESET_B&D&!Q`); 4 cases fail |
| the power sum books the VPB current twice, built into dlclkp_2's ff table only (`nwell_booked_twice`) | `make build/report/kit_ff_n40C_1v95.json` (`jolk compare --pending`) | the cells left out equal the pending rows | dlclkp_2 left out at a median of 166.6% with no row (run of d88e411); the corner median over the written cells stays 49.5%, so the gate alone would pass |
| the Monte Carlo SD divides by the count, not the count less one (`sd_population`) | row `recompute_u` | 1 (share of 1e-9 relative) | 5.04e6 (run of 35de89f), every U 0.5% low |

## The register bank macro

The figures of `jolk_regbank8` come from `.ci/run` on a clean clone of commit 21f0930 on 2026-12-20 (8 cores, shared with a fault probe), unless a row names another run. Its leakage table was the same to the last digit as that of the working build of commit 8391121, and the held-data rows come from that table through the report of commit e584eb5.

The bank's 36 states were measured in one ngspice session, with a `reset` per state, in 224.1 s, and in 203.7 s when the design review ran it again alone with an empty cache. All 144 operating points were accepted. Since commit f53273c the session takes one `reset` for all 36 states, with the stored nodes held: 47.1 s in the 8-core CI of commit 93b983d, and 32.0 s against 129.9 s for the session of a `reset` a state in one run of `test_held_session_agrees_with_reset_session` (working tree of f53273c, other work on the machine). The held session's power was within 0.0028% of the old session's in every state at every temperature, and its booked rails within 0.0070%.

### Parking

Power in pW. A state marked * holds a gate latch (M0) that differs from EN and is not in the Liberty. Tied states are named together.

| T (C) | lowest state | power | highest state | power | highest / lowest |
|---|---|---|---|---|---|
| -40 | `CLK&EN&M0&RESET_B&!D&Q`, `CLK&!EN&M0&RESET_B&!D&Q` * | 133.315 | `CLK&EN&M0&RESET_B&D&!Q` and three tied, two of them * | 240.070 | 1.80 |
| 25 | `CLK&EN&M0&RESET_B&!D&Q`, `CLK&!EN&M0&RESET_B&!D&Q` * | 145.625 | `CLK&!EN&M0&RESET_B&D&!Q` * and three tied | 243.187 | 1.67 |
| 125 | `!CLK&!EN&!M0&RESET_B&D&Q` and three tied, one of them * | 3277.290 | `CLK&!EN&M0&RESET_B&D&!Q` *, `CLK&EN&M0&RESET_B&D&!Q` | 4218.594 | 1.29 |

The lowest state changes between 25 and 125 C, as dfrtp_4's does. For a cold sleep, park the bank with CLK high, the gate open (M0 high), D low and every Q high. For a hot sleep, park it with CLK low (or the gate closed), D high and every Q high. Parked at 125 C in the cold state, the bank draws 3688.561 pW, 12.5% more than in the hot one. Parked at 25 C in the hot state, it draws 173.276 pW, 19.0% more than in the cold one. At 25 C the nwell (VPB) carries 73.880 of the 79.714 pA that the lowest state draws from VGND, and at 125 C 90.146 of 1818.843 pA.

For a bank that must keep its data, Q is fixed. The cheapest inputs with four bits holding 1 are those with D low at -40 and 25 C (154.315 and 161.920 pW), but at 125 C every bit takes a D equal to its own Q, with CLK low or the gate closed (3546.314 pW against 3643.777 pW with one D for all bits).

### Playback

Ten states with mixed data, each a direct run of a bank built from the kit's hierarchical cells, against the leakage composed from the loop's instance table. Power in pW, error as (composed - direct) / direct. The limit is 2% or 1 pA at 1.8 V, whichever is larger.

| state | CLK EN M0 RESET_B | D | Q | 25 C direct | composed | error | 125 C direct | composed | error |
|---|---|---|---|---|---|---|---|---|---|
| held_idle | 0 0 0 1 | 10110010 | 11111111 | 167.3128 | 167.4858 | +0.10% | 3479.6814 | 3479.8677 | +0.01% |
| held_enabled | 0 1 1 1 | 01001101 | 11111111 | 168.9928 | 169.1257 | +0.08% | 3507.7491 | 3507.9067 | +0.00% |
| held_clock_gated | 1 0 0 1 | 11100001 | 11111111 | 167.3655 | 167.5152 | +0.09% | 3495.3239 | 3495.5001 | +0.01% |
| held_clock_passed | 1 1 1 1 | 00011110 | 11111111 | 177.3323 | 177.4932 | +0.09% | 3558.5211 | 3558.6904 | +0.00% |
| cleared_enabled | 0 1 1 0 | 10011001 | 00000000 | 217.4274 | 217.5554 | +0.06% | 3846.8143 | 3846.9681 | +0.00% |
| cleared_clock_high | 1 0 0 0 | 01100110 | 00000000 | 215.8035 | 215.9449 | +0.07% | 3834.3917 | 3834.5598 | +0.00% |
| mixed_idle | 0 0 0 1 | 00000000 | 10100101 | 185.5438 | 185.7295 | +0.10% | 3748.6877 | 3748.8877 | +0.01% |
| mixed_enabled | 0 1 1 1 | 11001010 | 01010011 | 193.3521 | 193.4695 | +0.06% | 3724.2209 | 3724.3693 | +0.00% |
| mixed_clock_passed | 1 1 1 1 | 11111111 | 00110110 | 226.1541 | 226.2740 | +0.05% | 3819.7553 | 3819.8848 | +0.00% |
| latch_open_enable_low | 1 0 1 1 | 01110100 | 10001011 | 194.2684 | 194.4055 | +0.07% | 3957.2546 | 3957.3963 | +0.00% |

The largest distance is 0.0517 of the bound at 25 C (held_idle) and 0.0027 at 125 C. Each state is a pair of ngspice sessions. Under `signoff sim`, the ten states took 55.6 s at 25 C and 68.7 s at 125 C (runs in the working tree of commit 21f0930), and the `spec` check with all seven rows took 125 s in CI. With the Q pull-down of dfrtp_4 doubled (fault `pulldown_length_doubled_playback`, built with `patch` and `make` in a copy of the working tree that followed commit 21f0930), eight of the ten states missed at 125 C, the worst by 3.98 times the bound.

### OpenSTA

Parked in two written states at tt_025C_1v80 (`make sta-power`), OpenSTA gave the Liberty's value: 1.456246e-10 W for `CLK&EN&M0&RESET_B&!D&Q` and 2.431869e-10 W for `CLK&EN&M0&RESET_B&D&!Q`, a difference of 0.0000%.

For states with mixed data no `when` group matches, and OpenSTA reported `cell_leakage_power` for each.

| state | T (C) | OpenSTA (pW) | composed (pW) | OpenSTA against composed |
|---|---|---|---|---|
| held_idle | 25 | 200.182 | 167.486 | +19.5% |
| mixed_enabled | 25 | 200.182 | 193.470 | +3.5% |
| held_idle | 125 | 3765.560 | 3479.868 | +8.2% |
| mixed_enabled | 125 | 3765.560 | 3724.369 | +1.1% |

### Sign-off of the macro

`signoff` re-simulated the macro's leakage in three states at each corner and every pin capacitance, within its factor of 1.35 (143 of 143 arcs items for the seven cells), and its logic on a sample of input vectors (39 of 39). Two of the states it ran landed on the twin with the other gate latch, because the pins cannot set the latch: `CLK&EN&RESET_B&D0..D7&!Q0..!Q7` read 217.9 pW at -40 C against 240.1 pW written, and the loop's `CLK&EN&!M0&RESET_B&D&!Q` is 218.018 pW; `CLK&!EN&!RESET_B&D0..D7&!Q0..!Q7` read 3999 pW at 125 C against 3970 pW written, and the loop's `CLK&!EN&M0&!RESET_B&D&!Q` is 3999.275 pW. The pin capacitances it measured on the bank at -40 C were CLK 2.441 to 2.561 fF (written 2.56), EN 1.125 to 1.241 fF (1.24), RESET_B 14.64 to 15.17 fF (14.81) and each D 1.067 to 1.068 fF (1.068).

## The extracted bank

The figures of `jolk_regbank8_extracted` come from `.ci/run` on a clean clone of commit 93b983d on 2026-12-21 (8 cores), and its report `build/report/leakage.md` (generator: `jolk report`).

OpenROAD placed and routed the nine instances with no routing violations in 9.6 s (die 40.02 by 40.8 um, 11 rows, 13 taps, 119 components with the fillers). Magic extracted 294 transistors, and the extracted dfrtp_4 (34) and dlclkp_2 (22) have the kit's ports, internal nodes and devices. netgen matched the extraction with the schematic macro uniquely (244 devices after parallel merging and 136 nets on each side) in 0.2 s. The two extracted cells were prepared for their nodesets, and the extracted bank's 36 states were run at the four loop temperatures under one `reset` in 39.9 s, with no state refined.

The extracted bank against the schematic one, over the 36 states:

| T (C) | extracted against schematic |
|---|---|
| -40 | -2.16% to -1.10% |
| 25 | -2.03% to -1.06% |
| 100 | +13.2% to +19.3% |
| 125 | +24.4% to +35.3% |

The extracted cells, as the extracted bank's gate and bit0 draw, against the kit's schematic cells in the cell loop:

| cell | -40 C | 25 C | 100 C | 125 C |
|---|---|---|---|---|
| dfrtp_4 | -2.2% to -1.1% | -2.1% to -1.0% | +12.8% to +20.0% | +23.7% to +36.1% |
| dlclkp_2 | -1.7% to -1.6% | -1.9% to -1.4% | +13.2% to +27.3% | +26.8% to +42.9% |

Parking the extracted bank, power in pW:

| T (C) | lowest state | power | highest state | power | highest / lowest |
|---|---|---|---|---|---|
| -40 | `CLK&!EN&M0&RESET_B&!D&Q` *, `CLK&EN&M0&RESET_B&!D&Q` | 130.426 | `CLK&!EN&M0&RESET_B&D&!Q` * and three tied | 237.421 | 1.82 |
| 25 | `CLK&EN&M0&RESET_B&!D&Q`, `CLK&!EN&M0&RESET_B&!D&Q` * | 142.671 | `CLK&!EN&M0&RESET_B&D&!Q` * and three tied | 240.602 | 1.69 |
| 100 | `CLK&EN&M0&!RESET_B&!D&!Q` and five tied | 1014.295 | `CLK&!EN&M0&RESET_B&!D&Q` *, `CLK&EN&M0&RESET_B&!D&Q` | 1335.664 | 1.32 |
| 125 | `!CLK&!EN&!M0&RESET_B&D&Q` and three tied, one of them * | 4350.453 | `CLK&!EN&M0&RESET_B&D&!Q` *, `CLK&EN&M0&RESET_B&D&!Q` | 5301.157 | 1.22 |

The parking answer of the schematic bank holds on the extracted one. Its tied lowest states share a state with the schematic bank's at 25 and at 125 C, and the lowest state flips between them on both. For a cold sleep, park the bank with CLK high, the gate open, D low and every Q high. For a hot sleep, park it with CLK low (or the gate closed), D high and every Q high. Parked at 125 C in the cold state, the extracted bank draws 4912.583 pW, 12.9% more than in the hot one (12.5% on the schematic bank). Parked at 25 C in the hot state, it draws 170.508 pW, 19.5% more than in the cold one (19.0%). At 100 C the tied lowest states share three states with the schematic bank's. With data held, the cheapest inputs at 125 C give each bit a D equal to its own Q, as on the schematic bank (4613.120 pW with four bits at 1, against 4682.316 pW with one D for all bits).

The hand-built deck of `tests/test_extracted.py` runs the kit's dfrtp_4, the extracted dfrtp_4 and the extracted dfrtp_4 stripped of AD, AS, PD and PS side by side in `RESET_B&!CLK&D&Q`. The stripped cell read -0.0044% from the kit's at 25 C (20.2778 against 20.2787 pW) and +0.0000% at 125 C (374.8909 pW), and the extracted cell -1.58% and +31.80%.

The extracted sessions use ngspice's KLU solver. Under the default solver, Newton failed on the extracted dfrtp_4 in `RESET_B&!CLK&D&!Q` within 0.01 C of -40 C (it converged at -40.1 and -39.9 C), and the stepped solution drew 243 nA from VGND against 14.2 pA. KLU solves it at -40 C within 1e-4 of the mean of those neighbours. It agrees with the default solver within 4.8e-6 at 125 C and within 1.65e-4 at 25 C in the 12 states of the extracted dfrtp_4, and the 25 C case, which asks for 1e-4, stands as a listed miss. Under KLU the extracted dlclkp_2's own cell loop stepped at -40 C in `!CLK&GATE&!GCLK`, which is why the extracted cells are set beside the schematic cells from the bank's instance rows rather than from a cell loop of their own.

## The ff and ss corners

The figures of this section come from `make CORNERS='...'` with all nine corners in the working tree of commit eeb4227 on 2026-12-21 (8 cores), whose tree at the time of the runs differed from that commit only in two test files, unless a row names another run. The leakage tables of the six cells at ff and ss, the kit comparisons at ff_n40C_1v95 and ss_n40C_1v60 and the causes report are what CI builds as well.

Every session of the loop now starts with the kit's own ngspice start-up file, which sets `ngbehavior=hsa`. Before that change the loop ran with none, and the ff tables read up to 18.4% higher (dlclkp_2 `!CLK&!GATE&!GCLK` at 125 C) and the ss tables up to 2.4% higher, while the tt tables moved by at most 3e-5. The cause is one device size on a bin edge of the kit's ff and ss models (see the design review). With no start-up file the ff and ss libraries missed their replay rows by up to 10.9 times the bound at ff_125C_1v95, and the kit comparison at ff_n40C_1v95 left edfxtp_1 out at 50.02%.

### Kit comparison

Median error of each cell's states against the kit's shipped leakage, in percent. A cell over 50% at a gated point is left out of that corner's library and stands on `signoff/pending`.

| cell | tt_025C_1v80 | ff_n40C_1v95 | ss_n40C_1v60 | tt_100C_1v80 | ff_100C_1v95 | ss_100C_1v60 |
|---|---|---|---|---|---|---|
| dfrtp_4 | 115.1 (out) | 126.6 (out) | 81.7 (out) | 97.7 | 94.4 | 99.9 |
| dlclkp_2 | 27.3 | 33.6 | 28.3 | 97.8 | 94.9 | 99.9 |
| sdfxtp_2 | 85.8 (out) | 81.5 (out) | 59.1 (out) | 96.5 | 94.7 | 99.9 |
| edfxtp_1 | 57.1 (out) | 49.5 | 43.7 | 97.1 | 96.2 | 99.9 |
| dlxtn_1 | 26.4 | 35.0 | 29.3 | 97.7 | 96.0 | 99.9 |
| sdlclkp_1 | 43.0 | 51.3 (out) | 33.5 | 97.6 | 95.7 | 99.9 |
| gate: median over the written states | 35.6 | 44.9 | 33.3 | printed only | printed only | printed only |

The planning probes, which ran without the kit's start-up file, forecast dfrtp_4 132%, sdfxtp_2 84%, sdlclkp_1 53% and edfxtp_1 50.0% at ff_n40C_1v95, and this build gave the same figures without it (131.7, 84.4, 53.2 and 50.02%). With it, edfxtp_1 is written at ff_n40C_1v95. The histograms and miss lists are in `build/report/kit_CORNER.md`.

### Why the kit differs

`build/report/kit_causes.md` splits the leakage of every cell left out at a gated point by rail and by device, from BSIM4 values of every transistor in every state at that point. In all eight cases the nwell (VPB) carries 95 to 100% of the power (median over the states), and the GIDL and GISL of off PMOS, all of them pfet_01v8_hvt, carry 90 to 99%. Subthreshold (channel) current is 0.1 to 3.8% of it. That current hardly moves with temperature, so the models rise 2.5 to 35 times from the gated point to 100 C, where the kit rises 330 to 7800 times.

| point | cell | models over kit (median) | VPB share | PMOS GIDL and GISL | channel | kit from the point to 100 C | models |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | dfrtp_4 | 2.15 | 98.1% | 97.0% | 1.5% | 394 | 4.54 |
| tt_025C_1v80 | sdfxtp_2 | 1.86 | 95.5% | 94.3% | 3.8% | 328 | 5.99 |
| tt_025C_1v80 | edfxtp_1 | 1.57 | 96.0% | 94.3% | 3.1% | 334 | 6.07 |
| ff_n40C_1v95 | dfrtp_4 | 2.27 | 99.7% | 99.3% | 0.1% | 1310 | 32.7 |
| ff_n40C_1v95 | sdfxtp_2 | 1.81 | 99.5% | 99.0% | 0.2% | 1290 | 34.6 |
| ff_n40C_1v95 | sdlclkp_1 | 1.51 | 99.6% | 99.1% | 0.1% | 1190 | 35.1 |
| ss_n40C_1v60 | dfrtp_4 | 1.82 | 97.4% | 93.5% | 0.3% | 7820 | 2.47 |
| ss_n40C_1v60 | sdfxtp_2 | 1.59 | 95.4% | 90.5% | 0.6% | 7510 | 4.56 |

Three plain cells run through the same loop and definition show the same pattern (report only, never written to a library). Where the models' leakage is channel current, the kit agrees at tt 25 C (inv_1 `!A` 1.15 times the kit, nand2_1 `!A&B` 0.80 and `A&!B` 0.99). Where it is GIDL of an off hvt PMOS, the kit does not follow the models in either direction: inv_1 `A` is 0.26 of the kit at tt 25 C and 1.51 at ff_n40C_1v95, and buf_1 is 2.36, 80.4 and 10.5 times the kit at the three points, where the kit gives both of buf_1's states one value although a different PMOS is off in each. At ff_n40C_1v95 the hand-written deck of the kit's own inv_1 with A high gave the loop's value within 1% (`tests/test_causes.py`, `test_hand_deck_against_the_loop`, 9.47 pW in the run of this section's commit).

### Libraries and sign-off

`make` with all nine corners wrote every library. The kit comparison leaves dfrtp_4, sdfxtp_2 and sdlclkp_1 out of `jolk__ff_n40C_1v95` and dfrtp_4 and sdfxtp_2 out of `jolk__ss_n40C_1v60`. The other ff and ss libraries hold all six cells and the macro. The `when` consistency check passed at all nine corners. `lib/jolk__ff_125C_1v95.lib` is the committed sample.

`signoff run signoff/jolk_corners.toml`, run whole once in the working tree of commit eeb4227 after that build, ended SIGNOFF OPEN in 154 s on 8 cores: lock 2 of 2, rebuilt 1 of 1, logic 93 of 93 (140 s), arcs 347 of 347 (152 s) and spec 7 of 7 (30 s) passed, and liberty failed only on the five cells left out at ff_n40C_1v95 and ss_n40C_1v60, each a `jolk_corners:liberty:CELL/CORNER/present` row of `signoff/pending`. The `reference` check had nothing to compare, because the libraries carry no timing tables. It was run whole again on a clean clone of commit d88e411 beside the project, after `.ci/run` and `make` with all nine corners there (157 s on cores 2 to 7), and ended SIGNOFF OPEN in 238 s on cores 2 to 7 with the same items and the same replay figures, the lock compared and passed.

| replay row (lowest and highest written state, ff and ss, 25 and 125 C) | largest distance as a share of max(2%, 1 pA) | at |
|---|---|---|
| `replay_extremes_dfrtp_4` | 0.0009 | ss_125C_1v60 |
| `replay_extremes_dlclkp_2` | 0.0003 | ff_025C_1v95 |
| `replay_extremes_sdfxtp_2` | 0.0011 | ff_025C_1v95 |
| `replay_extremes_edfxtp_1` | 0.0009 | ss_125C_1v60 |
| `replay_extremes_dlxtn_1` | 0.0004 | ss_125C_1v60 |
| `replay_extremes_sdlclkp_1` | 0.0004 | ff_025C_1v95 |
| `replay_extremes_jolk_regbank8` | 0.0368 | ss_025C_1v60 |

Under `signoff sim` each cell's row took 2 to 3 s a corner and the macro's 6 to 8 s (runs of the bench's author with the libraries of the first ff and ss build).

After the Monte Carlo at ff and ss was added (commit b0fd7b8), `make` with all nine corners took 230 s on cores 2 to 7 of the working tree, with the ff and ss Monte Carlo of the section below already built, and `signoff run signoff/jolk_corners.toml`, run whole once after it on cores 2 to 7 beside a 2-core CI run, ended SIGNOFF OPEN in 457 s: lock 2 of 2, rebuilt 1 of 1, logic 93 of 93 (454 s), arcs 347 of 347 (328 s) and spec 10 of 10 (101 s) passed, and liberty failed only on the same five rows. The replay figures were the same as in the table above. The three new rows:

| row | largest distance | at |
|---|---|---|
| `mc_direct` (samples 17 and 62 in two states, ff and ss, 25 and 125 C) | 0.0378 of max(2%, 1 pA) | ss_025C_1v60 |
| `recompute_u_ff` | 0 of 1e-9 relative | |
| `recompute_u_ss` | 0 of 1e-9 relative | |

### Parking at ff and ss

Power of the macro in pW, the first of any tied states named. At every process the lowest state changes between 25 and 125 C.

| process | T (C) | lowest state | power | highest state | power | highest / lowest |
|---|---|---|---|---|---|---|
| ff | -40 | `CLK&EN&M0&RESET_B&!D&Q` and one tied | 321.439 | `CLK&!EN&M0&RESET_B&D&!Q` * and three tied | 689.158 | 2.14 |
| ff | 25 | `CLK&EN&M0&RESET_B&!D&Q` and one tied | 468.349 | `CLK&!EN&M0&RESET_B&D&!Q` * and three tied | 793.137 | 1.69 |
| ff | 100 | `!CLK&EN&M0&RESET_B&D&Q` and two tied | 9366.865 | `CLK&!EN&M0&RESET_B&D&!Q` * and one tied | 22472.670 | 2.40 |
| ff | 125 | `!CLK&EN&M0&RESET_B&D&Q` | 33622.520 | `CLK&!EN&M0&RESET_B&D&!Q` * and two tied | 97173.430 | 2.89 |
| ss | -40 | `CLK&!EN&M0&RESET_B&!D&Q` * and five tied | 32.728 | `CLK&EN&M0&!RESET_B&D&!Q` and five tied | 48.808 | 1.49 |
| ss | 25 | `CLK&EN&M0&RESET_B&!D&!Q` and five tied | 33.807 | `CLK&!EN&M0&RESET_B&D&Q` * and five tied | 50.108 | 1.48 |
| ss | 100 | `!CLK&!EN&!M0&!RESET_B&!D&!Q` and five tied | 80.404 | `CLK&!EN&M0&RESET_B&D&Q` * and one tied | 255.528 | 3.18 |
| ss | 125 | `!CLK&!EN&!M0&!RESET_B&!D&!Q` and five tied | 287.105 | `CLK&!EN&M0&RESET_B&!D&Q` * and three tied | 731.047 | 2.55 |

At ff, parked at 125 C in the lowest state of 25 C the bank draws 21.5% more than in its own lowest state, and parked at 25 C in the lowest state of 125 C 2.5% more. At ss the two costs are 12.0% and 19.7%. The report gives the same for every cell at every process and temperature, with the flip flags.

## Monte Carlo

The figures of this section come from one run of every draw at 100 samples, in the working tree of the commit that moved the Monte Carlo into the kit's start-up mode and added ff and ss (parent c5ac9c3), on 2026-12-21 (8 cores, shared with test runs): `make CORNERS='tt_025C_1v80 tt_125C_1v80'` for the tt draw and one sample of the kit's `mc` section, then `make MC_KIT_SAMPLES=100` of the statistics of tt_die, tt_mismatch, tt_kitmc, ff and ss, which are the draws and counts that `make release` runs. After the runs a comment of `jolk/montecarlo.py` was reworded and the outputs were marked up to date with `touch`, because the generated models and decks did not change. Every session ran in the kit's mode, with the hold limit of 100 times the instance's largest rail current. `build/report/montecarlo.md` was then written from all six draws (generator: `jolk mc-report`).

| draw | samples | U at 25 C (least, median, largest over the 36 states) | U at 125 C | bits of one sample apart, 25 C | 125 C | points refined | largest hold over its instance's largest rail |
|---|---|---|---|---|---|---|---|
| die-level draw and mismatch at tt (`tt`, the reported answer) | 100 | 0.058, 0.068, 0.082 | 0.385, 0.643, 0.734 | 6.07% | 52.64% | 2 | 1.119 (sample 45, bit 6 master, 125 C) |
| die-level draw alone (`tt_die`) | 100 | 0.050, 0.065, 0.071 | 0.385, 0.708, 0.776 | 0.01% | 0.00% | 0 | 0.533 |
| mismatch alone (`tt_mismatch`) | 100 | 0.009, 0.011, 0.020 | 0.057, 0.065, 0.082 | 6.29% | 50.47% | 2 | 1.513 (sample 23, bit 4 master, 125 C) |
| the kit's `mc` section as it stands (`tt_kitmc`) | 100 | 0.008, 0.009, 0.011 | 0.012, 0.048, 0.057 | 6.96% | 29.42% | 3 | 0.581 |
| die-level draw about the ff nominal and mismatch (`ff`, 1.95 V) | 100 | 0.132, 0.256, 0.309 | 0.585, 1.228, 1.333 | 24.91% | 40.62% | 117 | 3.127 (sample 10, bit 2 slave, 25 C) |
| die-level draw about the ss nominal and mismatch (`ss`, 1.60 V) | 100 | 0.053, 0.063, 0.070 | 0.356, 0.422, 0.609 | 1.84% | 55.48% | 121 | 0.963 |

The die-level draw sets U at every process. At tt and ss the bank's 25 C leakage is mostly the nwell current of the off hvt PMOS, which the threshold draws move little, so U is about 0.07 there. At ff the threshold is low enough that subthreshold current already counts at 25 C, so U is 0.26 and the bits of one die lie 25% apart. At 125 C subthreshold current dominates everywhere, and at ff U exceeds 1 for most states (a long upper tail of fast dies). The 95% intervals of U are about 0.3 wide at tt 125 C and 0.56 at ff 125 C at 100 samples, so only differences larger than that are worth reading.

The report names every state within a tie (max(2%, 1 pA)) of the lowest mean at each process, the rule of the ranking. The lowest state and the states tied with it:

| process | 25 C | 125 C |
|---|---|---|
| tt | `CLK&EN&M0&RESET_B&!D&Q` (155.5 pW), and 1 more with the same bits | `!CLK&!EN&!M0&RESET_B&D&Q` (4507 pW), and 5 more with every D and Q high |
| ff | `!CLK&!EN&!M0&RESET_B&D&Q` (553.1 pW), and 3 more with every D and Q high | `CLK&EN&M0&RESET_B&D&Q` (45831 pW), and `CLK&!EN&M0&RESET_B&D&Q` |
| ss | `CLK&EN&M0&!RESET_B&!D&!Q` (34.0 pW), and 3 more with CLK and M0 high and every D and Q low | `!CLK&!EN&!M0&!RESET_B&!D&!Q` (351.5 pW), and 2 more with RESET_B low |

The parking answer differs between the processes. At 25 C no state is tied for the lowest at two processes: tt parks best with D low and Q high, ff with D and Q high, and ss with D and Q low. At 125 C the two ff states are also tied for the lowest at tt (every D and Q high with CLK and M0 high), but at ss the lowest states all hold RESET_B low, and none of them is tied for the lowest at tt or ff. The two states with the lowest mean differ only in the clock gate at every process and temperature, so the report also sets the best state against the best with other bit levels. In the 90th-percentile die of its best state, that state is still the lowest at every process and temperature except tt at 125 C, where the states with RESET_B low are lower (sample 34).

Each worker ran 25 samples in one session. A tt session took 125 to 130 s, a tt_die session 150 to 160 s and a tt_mismatch session 165 to 175 s beside four other sessions, and the kit's `mc` section 150 s. At ff and ss most samples had point 0 refined (solved once with stepping, then by Newton alone from that solution), and some at ff eight points, so a session took 173 to 316 s at ff and 221 to 265 s at ss. These draws were run before a point after a stepped one was solved again under a new `reset` (design review of the extracted bank landing). The ff and ss draws were run again with that rule in the working tree of commit 368c4fb on cores 2 to 7, beside the 2-core CI of that commit: 117 points were refined at ff and 121 at ss, as before, and every raw row's power was within 8.5e-6 (ff) and 1.02e-4 (ss) of the earlier draws, and the mean, SD and U of every state, recomputed with `jolk mc-statistics` and `scripts/recompute_u.py --limit` (excess 0.0000), within 2e-7 (ff) and 9e-6 (ss) of the earlier tables, so the figures above stand. Those sessions took 143 to 338 s at ff and 233 to 301 s at ss.

| check | result |
|---|---|
| U recomputed by `scripts/recompute_u.py --limit` | equal to the report for all six draws (`excess = 0.0000`, the figure rounded up at the fourth decimal) |
| second simulation (`signoff sim` of row `mc_direct`) | samples 17 and 62 in `CLK&!EN&M0&RESET_B&D&Q` and `!CLK&!EN&!M0&RESET_B&!D&Q`: at tt within 0.009% at 125 C and worst 0.070 of the bound at 25 C, where the loop is higher in all four, as before the change of mode; at ff within 0.004% at 25 C and 0.002% at 125 C; at ss within 0.013% at 125 C and 0.09 to 0.17% at 25 C, where the loop is again higher in all four (worst 0.038 of the bound) |
| holds above one rail current, run directly | ff sample 10 in `!CLK&EN&M0&!RESET_B&D&!Q` and `!CLK&!EN&!M0&!RESET_B&D&!Q` at 25 C (its bit 2 slave hold at 3.13 times the rail) within 0.005% of a direct run of the same die without holds, and tt sample 45 in `!CLK&EN&M0&!RESET_B&D&!Q` at 125 C (1.12 times) within 0.005%; both one-off runs of `scripts/mc_direct.py` with its samples and states replaced, not kept |
| nominal sample (no deviation, mismatch off) against the leakage loop of dlclkp_2 and dfrtp_4 | within 0.005% at ff and at ss, 25 and 125 C (`test_nominal_sample_equals_the_loop`) |
| every drawn parameter moves every device type that it should, by more than 1%, at 3 sigma either way (`test_parameter_moves_its_devices`) | at tt, ff and ss, with one listed miss: at ff `sw_activecd` +3 sigma moves the off nfet_01v8 by +0.64%, because its leakage turns near the ff nominal (-2.7% at -3 sigma) |

## Leakage of every state

### sky130_fd_sc_hd__dfrtp_4 at tt

Power is in pW, rail currents into the cell in pA.

| state | T (C) | power | VPWR | VGND | VPB | VNB |
|---|---|---|---|---|---|---|
| `!RESET_B&!CLK&!D&!Q` | -40 | 24.483 | 0.071 | -13.531 | 13.531 | -0.071 |
| `!RESET_B&!CLK&!D&!Q` | 25 | 24.805 | 0.188 | -13.686 | 13.593 | -0.095 |
| `!RESET_B&!CLK&!D&!Q` | 100 | 100.028 | 41.855 | -55.452 | 13.717 | -0.119 |
| `!RESET_B&!CLK&!D&!Q` | 125 | 425.697 | 222.774 | -236.369 | 13.725 | -0.128 |
| `!RESET_B&!CLK&D&!Q` | -40 | 25.892 | 0.048 | -14.337 | 14.337 | -0.047 |
| `!RESET_B&!CLK&D&!Q` | 25 | 26.408 | 0.273 | -14.613 | 14.398 | -0.058 |
| `!RESET_B&!CLK&D&!Q` | 100 | 115.898 | 49.865 | -64.313 | 14.523 | -0.075 |
| `!RESET_B&!CLK&D&!Q` | 125 | 459.495 | 240.744 | -255.178 | 14.531 | -0.096 |
| `!RESET_B&CLK&!D&!Q` | -40 | 20.412 | 0.094 | -11.246 | 11.246 | -0.094 |
| `!RESET_B&CLK&!D&!Q` | 25 | 20.618 | 0.206 | -11.340 | 11.248 | -0.114 |
| `!RESET_B&CLK&!D&!Q` | 100 | 94.209 | 41.079 | -52.206 | 11.259 | -0.132 |
| `!RESET_B&CLK&!D&!Q` | 125 | 413.726 | 218.587 | -229.706 | 11.261 | -0.141 |
| `!RESET_B&CLK&D&!Q` | -40 | 28.506 | 0.070 | -15.766 | 15.767 | -0.070 |
| `!RESET_B&CLK&D&!Q` | 25 | 28.739 | 0.198 | -15.876 | 15.768 | -0.091 |
| `!RESET_B&CLK&D&!Q` | 100 | 109.786 | 45.212 | -60.883 | 15.780 | -0.109 |
| `!RESET_B&CLK&D&!Q` | 125 | 456.269 | 237.701 | -253.363 | 15.781 | -0.119 |
| `RESET_B&!CLK&!D&!Q` | -40 | 24.483 | 0.071 | -13.531 | 13.531 | -0.071 |
| `RESET_B&!CLK&!D&!Q` | 25 | 24.838 | 0.206 | -13.716 | 13.593 | -0.083 |
| `RESET_B&!CLK&!D&!Q` | 100 | 105.224 | 44.741 | -58.363 | 13.717 | -0.095 |
| `RESET_B&!CLK&!D&!Q` | 125 | 442.146 | 231.912 | -245.528 | 13.725 | -0.108 |
| `RESET_B&!CLK&!D&Q` | -40 | 17.736 | 0.154 | -9.701 | 9.700 | -0.153 |
| `RESET_B&!CLK&!D&Q` | 25 | 18.829 | 0.761 | -10.295 | 9.700 | -0.165 |
| `RESET_B&!CLK&!D&Q` | 100 | 130.569 | 62.839 | -72.337 | 9.700 | -0.201 |
| `RESET_B&!CLK&!D&Q` | 125 | 425.534 | 226.708 | -236.148 | 9.700 | -0.260 |
| `RESET_B&!CLK&D&!Q` | -40 | 25.892 | 0.048 | -14.337 | 14.337 | -0.047 |
| `RESET_B&!CLK&D&!Q` | 25 | 26.440 | 0.289 | -14.642 | 14.400 | -0.047 |
| `RESET_B&!CLK&D&!Q` | 100 | 119.112 | 51.635 | -66.113 | 14.538 | -0.060 |
| `RESET_B&!CLK&D&!Q` | 125 | 466.512 | 244.627 | -259.088 | 14.546 | -0.085 |
| `RESET_B&!CLK&D&Q` | -40 | 19.145 | 0.130 | -10.507 | 10.506 | -0.129 |
| `RESET_B&!CLK&D&Q` | 25 | 20.278 | 0.758 | -11.135 | 10.508 | -0.130 |
| `RESET_B&!CLK&D&Q` | 100 | 124.153 | 58.453 | -68.814 | 10.521 | -0.160 |
| `RESET_B&!CLK&D&Q` | 125 | 374.891 | 197.751 | -208.053 | 10.521 | -0.219 |
| `RESET_B&CLK&!D&!Q` | -40 | 20.412 | 0.094 | -11.246 | 11.246 | -0.094 |
| `RESET_B&CLK&!D&!Q` | 25 | 20.672 | 0.237 | -11.390 | 11.248 | -0.094 |
| `RESET_B&CLK&!D&!Q` | 100 | 102.900 | 45.907 | -57.066 | 11.259 | -0.100 |
| `RESET_B&CLK&!D&!Q` | 125 | 441.141 | 233.818 | -244.963 | 11.261 | -0.114 |
| `RESET_B&CLK&!D&Q` | -40 | 15.163 | 0.131 | -8.293 | 8.293 | -0.130 |
| `RESET_B&CLK&!D&Q` | 25 | 16.600 | 0.823 | -9.079 | 8.399 | -0.142 |
| `RESET_B&CLK&!D&Q` | 100 | 133.370 | 65.501 | -73.911 | 8.594 | -0.183 |
| `RESET_B&CLK&!D&Q` | 125 | 418.384 | 223.838 | -232.183 | 8.597 | -0.252 |
| `RESET_B&CLK&D&!Q` | -40 | 28.506 | 0.070 | -15.767 | 15.767 | -0.070 |
| `RESET_B&CLK&D&!Q` | 25 | 28.794 | 0.228 | -15.926 | 15.768 | -0.070 |
| `RESET_B&CLK&D&!Q` | 100 | 118.477 | 50.040 | -65.743 | 15.780 | -0.078 |
| `RESET_B&CLK&D&!Q` | 125 | 483.684 | 252.932 | -268.620 | 15.781 | -0.093 |
| `RESET_B&CLK&D&Q` | -40 | 23.258 | 0.108 | -12.814 | 12.813 | -0.106 |
| `RESET_B&CLK&D&Q` | 25 | 24.567 | 0.729 | -13.529 | 12.920 | -0.119 |
| `RESET_B&CLK&D&Q` | 100 | 128.644 | 58.355 | -71.314 | 13.114 | -0.155 |
| `RESET_B&CLK&D&Q` | 125 | 385.917 | 201.280 | -214.184 | 13.118 | -0.213 |

### sky130_fd_sc_hd__dlclkp_2 at tt

Power is in pW, rail currents into the cell in pA.

| state | T (C) | power | VPWR | VGND | VPB | VNB |
|---|---|---|---|---|---|---|
| `!CLK&!GATE&!GCLK` | -40 | 10.877 | 0.070 | -5.973 | 5.973 | -0.070 |
| `!CLK&!GATE&!GCLK` | 25 | 11.055 | 0.169 | -6.048 | 5.973 | -0.094 |
| `!CLK&!GATE&!GCLK` | 100 | 62.219 | 28.593 | -34.458 | 5.973 | -0.108 |
| `!CLK&!GATE&!GCLK` | 125 | 278.163 | 148.562 | -154.422 | 5.973 | -0.113 |
| `!CLK&GATE&!GCLK` | -40 | 12.283 | 0.059 | -6.766 | 6.766 | -0.058 |
| `!CLK&GATE&!GCLK` | 25 | 12.696 | 0.243 | -6.995 | 6.810 | -0.058 |
| `!CLK&GATE&!GCLK` | 100 | 75.941 | 35.328 | -42.123 | 6.862 | -0.067 |
| `!CLK&GATE&!GCLK` | 125 | 306.205 | 163.256 | -170.032 | 6.858 | -0.082 |
| `CLK&!GATE&!GCLK` | -40 | 10.877 | 0.070 | -5.973 | 5.973 | -0.070 |
| `CLK&!GATE&!GCLK` | 25 | 11.084 | 0.185 | -6.077 | 5.973 | -0.081 |
| `CLK&!GATE&!GCLK` | 100 | 67.197 | 31.359 | -37.240 | 5.973 | -0.092 |
| `CLK&!GATE&!GCLK` | 125 | 293.796 | 157.247 | -163.118 | 5.974 | -0.102 |
| `CLK&!GATE&GCLK` | -40 | 12.019 | 0.048 | -6.630 | 6.629 | -0.047 |
| `CLK&!GATE&GCLK` | 25 | 12.834 | 0.439 | -7.082 | 6.691 | -0.047 |
| `CLK&!GATE&GCLK` | 100 | 97.957 | 47.606 | -54.354 | 6.815 | -0.067 |
| `CLK&!GATE&GCLK` | 125 | 349.128 | 187.138 | -193.856 | 6.822 | -0.104 |
| `CLK&GATE&!GCLK` | -40 | 10.877 | 0.070 | -5.973 | 5.973 | -0.070 |
| `CLK&GATE&!GCLK` | 25 | 11.117 | 0.203 | -6.106 | 5.973 | -0.070 |
| `CLK&GATE&!GCLK` | 100 | 72.104 | 34.085 | -39.981 | 5.973 | -0.077 |
| `CLK&GATE&!GCLK` | 125 | 309.217 | 165.814 | -171.696 | 5.974 | -0.091 |
| `CLK&GATE&GCLK` | -40 | 12.019 | 0.048 | -6.630 | 6.629 | -0.047 |
| `CLK&GATE&GCLK` | 25 | 12.833 | 0.437 | -7.082 | 6.693 | -0.047 |
| `CLK&GATE&GCLK` | 100 | 96.348 | 46.702 | -53.460 | 6.824 | -0.067 |
| `CLK&GATE&GCLK` | 125 | 341.488 | 182.885 | -189.612 | 6.831 | -0.104 |

