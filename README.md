# Jolk

Jolk characterises the standby leakage of sequential sky130_fd_sc_hd cells, and of a clock-gated register bank built from them, by sleep state, temperature and process corner. It measures the current in each supply rail (VPWR, VGND, VPB, VNB) with ngspice operating points and writes Liberty that OpenSTA and Yosys read, so that you can see which clock and data state to park a block in for a short hot sleep and for a long cold one.

The question comes from the paper on dual-Vt footed domino leakage, which found that total leakage depends jointly on the clock level and the input levels. Jolk asks it of flip-flops, latches and clock gates. The paper's 65 nm and 45 nm figures are not reproduced here and are not used as pass marks.

## Set-up and use

Two commands do all set-up on a fresh machine that has the tools below:

```
make         # characterises the default cells and writes Liberty at tt and a short report
make test    # runs the tests
```

`make` creates a Python virtual environment in `.venv` and installs Jolk with its dependencies into it. It then flattens the kit's cells, prepares every sleep state with a transient, runs the leakage loop at -40, 25, 100 and 125 C at the tt, ff and ss process corners, measures the input pin capacitances at tt, compares the figures with the kit's shipped leakage at the points that the kit ships, runs the device currents of each cell's lowest and highest state, maps small designs onto the written cells with Yosys, places, routes and extracts the macro and runs its extraction in the leakage loop, runs the Monte Carlo of the macro, and writes these files:

| file | contents |
|---|---|
| `build/leakage/PROCESS/CELL.csv` | rail and input currents and total power of every state at every temperature, at tt, ff and ss |
| `build/leakage/tt/jolk_regbank8.instances.csv` | rail currents and power of every instance of the macro in every state |
| `build/leakage/tt/jolk_regbank8_extracted.csv` and `.instances.csv` | the same for the macro extracted with Magic |
| `build/layout/` | the macro's Verilog, DEF, abstract LEF and LVS report (`lvs.txt`) |
| `build/capacitance/tt/CELL.csv` | largest and least rise and fall capacitance of every input over its side states at -40, 25 and 125 C |
| `build/devices/tt/CELL.csv` | terminal currents of every transistor in the lowest and highest state at 25 and 125 C |
| `build/lib/jolk__tt_n40C_1v80.lib` and the 25 C and 125 C libraries | Liberty, merged from one fragment per cell and corner |
| `build/report/leakage.md` and `build/report/CELL.png` | every state by rail, the lowest and highest state at each temperature with ties, the flip flag, the dominant devices, and a plot of every state at 25 and 125 C |
| `build/mc/tt.csv` and `build/report/montecarlo.md` | raw Monte Carlo samples of the macro at tt (and at ff and ss when `CORNERS` names them), and their mean, SD, U and crossing (see Monte Carlo) |
| `build/report/kit_CORNER.md` | comparison with the kit's shipped leakage at tt_025C_1v80, ff_n40C_1v95 and ss_n40C_1v60 (gated) and at the three 100 C points (printed), with its histogram and misses |
| `build/report/kit_causes.md` | the causes of the kit comparison's misses: each left-out cell's leakage by rail and by device mechanism at its gated point, the kit's and the models' rise to 100 C, and the kit's ratio for inv_1, nand2_1 and buf_1 |
| `build/map/CORNER/DESIGN.txt` | the cells that each small design maps onto |

The default cells are sky130_fd_sc_hd__dfrtp_4, dlclkp_2, sdfxtp_2, edfxtp_1, dlxtn_1 and sdlclkp_1, and the macro jolk_regbank8, which needs dlclkp_2 and dfrtp_4. Set `CELLS` to change the cells, for example `make CELLS='dlclkp_2 dfrtp_4' PROCESSES=tt`, and `MACRO=` to leave the macro out of the libraries (`make libs MACRO=`). `CORNERS` names the libraries to write, tt_n40C_1v80, tt_025C_1v80 and tt_125C_1v80 by default. The macro, the capacitances and the device runs are made at every process that `CORNERS` names, and the leakage tables at every process of `PROCESSES` (tt, ff and ss by default). The kit gates at ff and ss need the default cells, because `signoff/pending` names the cells that they leave out, so a build of fewer cells sets `PROCESSES=tt`. `make release` writes all nine libraries:

| process | model section | VPWR and VPB | libraries |
|---|---|---|---|
| tt | `tt` | 1.80 V | `jolk__tt_n40C_1v80`, `jolk__tt_025C_1v80`, `jolk__tt_125C_1v80` |
| ff | `ff` | 1.95 V | `jolk__ff_n40C_1v95`, `jolk__ff_025C_1v95`, `jolk__ff_125C_1v95` |
| ss | `ss` | 1.60 V | `jolk__ss_n40C_1v60`, `jolk__ss_025C_1v60`, `jolk__ss_125C_1v60` |

Each library's header is read from the kit's Liberty file of the same process and voltage, and only its names and temperature are changed. Small samples of the written Liberty at tt 25 and 125 C and at ff 125 C are kept in `lib/`. Renew them with `make sample` after a change that moves them.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation, in batch mode with one thread per run |
| OpenSTA (`sta`) | reading the written Liberty, through `signoff`, and the macro's sleep power with `sta/sleep_power.tcl` |
| Yosys | reading the written Liberty, through `signoff`, and mapping the designs of `tests/cases/synth` with `synth/map.ys` |
| OpenROAD | placing and routing the macro with `layout/place_route.tcl`, run directly with one thread |
| Magic | extracting the routed macro with `layout/extract.tcl` and the kit's `.magicrc` |
| netgen | the LVS of the extracted macro against the schematic one, with the kit's setup |
| `signoff` | the project's sign-off, configured in `signoff/jolk.toml` and `signoff/jolk_corners.toml` |
| Python 3.11 with venv | the package (numpy, jinja2, liberty-parser, matplotlib; pytest for the tests) |
| the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`) | cell netlists, device models, the kit's Liberty and LEF |

Every package that Jolk names is served by PyPI, so none was replaced.

## Sign-off

The sign-off is split in two configurations, because the whole library does not fit the 60 minutes that CI may take on 2 cores.

| configuration | corners | run by |
|---|---|---|
| `signoff/jolk.toml` | tt_025C_1v80, tt_125C_1v80 | CI, on every landing, with the planted faults |
| `signoff/jolk_corners.toml` | tt_n40C_1v80, ff_n40C_1v95, ff_025C_1v95, ff_125C_1v95, ss_n40C_1v60, ss_025C_1v60, ss_125C_1v60 | you, after `make CORNERS=...` with these corners, and a release |

Run `signoff run signoff/jolk.toml` and `signoff run signoff/jolk_corners.toml` from the project's root after `make`. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, the list of figures not yet met and parts not yet built. Keys under `jolk:` belong to the first configuration and keys under `jolk_corners:` to the second.

`.ci/run` runs the tests beside the main job, which it limits to the two corners that CI signs off (`make CORNERS='tt_025C_1v80 tt_125C_1v80'`) and the leakage tables of the six cells at ff and ss for the kit gates, then runs `signoff run signoff/jolk.toml` whole and prints the pending list. Each planted fault runs one `[[spec]]` row or one test file and remakes at most one cell's table at tt, the bank only for the playback's fault, and the Monte Carlo statistics table, never its samples, for the fault on the SD.

## How a state is measured

Each state of a cell is a combination of input levels and stored values that the cell's function can reach, named by a `when` string in the kit's pin names. A transient writes the stored value with the clock and data pins and then moves the inputs to the state's levels. Its final node voltages become the nodesets of that state's operating points. The leakage deck runs one ngspice session per cell and corner, sets the nodesets with `alterparam` and `reset` before every state, and sets the temperature before every operating point.

An operating point is accepted only when Newton converged without gmin or source stepping, when the currents of all sources sum to zero within 1 fA plus 0.1% of the largest rail current, and when every output and stored node is within 10% of the rail that the state requires. A point that fails any of these stops the build with the cell, state and temperature named.

Every session also refuses a log that holds "redefinition". ngspice keeps the first definition of a subcircuit and only warns of a second, so a deck that loaded the kit's cells before a netlist that reuses their names would simulate the kit's cells with an otherwise clean log. The direct runs of the replay, playback and Monte Carlo benches refuse it too.

Every ngspice session of the loop, the preparation and the capacitance, bank and device runs starts with the kit's own start-up file (`libs.tech/ngspice/spinit`, which sets `ngbehavior=hsa`) and no other, as the `signoff` benches do. The mode matters for a device whose width lies exactly on the edge of two model bins: at ff 125 C an off pfet_01v8_hvt of W 1 um and L 0.15 um reads 908 pA with it and 1163 pA without, because the two bins of the ff models do not meet there. At tt the two modes agree within 3e-5 in every state of the six cells. The Monte Carlo and its second simulation start with the same lines.

The value written under `related_pg_pin : "VPWR"` is the power of all sources, the nwell (VPB) current included, because OpenSTA leaves out leakage booked to a pin of `pg_type` nwell. `cell_leakage_power` is the mean of the written states.

Input pin capacitance is measured by charge over swing. A transient ramps each input from rail to rail and back in 0.1 ns under every combination of levels on the other inputs of its cell, each combination in its own copy of the cell within one ngspice session. Each copy starts from the nodesets of the prepared state with the ramped pin low, the other inputs at their side levels and the least stored value that the cell allows there, because at ff and -40 C the initial point of sdfxtp_2 and sdlclkp_1 needed gmin stepping without them. The charge delivered by the pin's source over each edge and its settling, divided by the supply, gives the rise and fall capacitance. The Liberty carries the largest rise and the largest fall over those side states, and their mean as `capacitance`. The capacitance table names the side state that gave each value and gives the least value, so that you can see the spread.

The device currents of each cell's lowest and highest state at 25 and 125 C come from ngspice's BSIM4 values, from the same nodesets as the leakage loop. The device deck sets reltol 1e-6 where the loop sets 1e-4, because a node between two off devices can sit microvolts from a rail (at ff 125 C), and at 1e-4 the devices on each side were read at different iterates and did not balance. The currents of all devices are summed onto the rails and must agree with the loop's rail currents of the same state within 1% plus 1 fA, and they must balance at every inner node within 1% of the largest device current there plus 1 fA. With a single device removed from the tables of this build, these checks stopped every removal except those of devices carrying at most 0.17% of the state's power.

Two states whose powers differ by no more than 2% of the larger, or by 1 pA times the supply, are a tie. The report names tied states together, and flags a cell whose set of tied lowest (or highest) states at 25 C shares no state with that at 125 C. A cell whose order reverses while one state stays within a tie of the lowest at both temperatures is therefore not flagged, because that one state serves a cold and a hot sleep alike. At tt the 1 pA floor is 1.8 pW, more than the whole spread of dlclkp_2 at 25 C, so every state of that cell ties there.

Results are cached in `build/cache/` by the SHA-256 of the rendered deck, the ngspice version and the contents of every file that the deck reads through `.lib` and `.include`. The deck's own paths to those files are replaced by their digests before hashing, so a kit or project installed at another path keeps its cache. Only the ngspice log is cached, so every check and sum runs again on a cached result. A cache file that cannot be read is an error.

## The register bank macro

`jolk_regbank8` is one sky130_fd_sc_hd__dlclkp_2 whose GCLK clocks eight sky130_fd_sc_hd__dfrtp_4. Its pins are scalar.

| pin | direction | drives or is driven by |
|---|---|---|
| CLK | input | the gate's CLK |
| EN | input | the gate's GATE |
| RESET_B | input | every bit's RESET_B |
| D0 to D7 | input | bit i's D |
| Q0 to Q7 | output | bit i's Q |
| VPWR, VGND, VPB, VNB | supply | every instance |

`make` writes two netlists from the flat cells: `build/netlist/jolk_regbank8.sp`, which `signoff` simulates, and a measurement variant, `jolk_regbank8_meter.sp`, with a 0 V source in every rail of every instance. The flat cells inside are renamed `jolk_regbank8_dlclkp_2` and `jolk_regbank8_dfrtp_4`, so that a deck can also load the kit's own subcircuits.

The loop runs the bank in its 36 states with uniform data (all D equal and all Q equal). With CLK low the gate latch (M0) follows EN, which gives 12 states. With CLK high the latch holds whatever EN was at the last rising edge, so EN and M0 differ in 12 of the 24 states. The macro's table names its states by the levels of CLK, EN, M0, RESET_B, D and Q, such as `CLK&EN&M0&RESET_B&!D&Q`. The session takes one `reset` for all 36 states, as the Monte Carlo does. A 0 V source holds each stored node at the level of the state (the gate latch, and each bit's master and slave), so no state depends on the nodesets to reach its stored value, and every operating point starts from the nodesets of the first state, composed from the dlclkp_2 and dfrtp_4 tables. A state that Newton cannot solve from there without stepping is solved again alone, once by any means and then by Newton alone from that solution, and the states after it are solved again under a new `reset`, because a stepped operating point changes the solver's state for those that follow it (the extracted dfrtp_4 read 0.95% high at 25 C after a stepped point at -40 C). Each operating point must have the currents of all sources, the holds included, sum to zero within the balance limit, the instance currents sum to each rail's current, GCLK, every Q and every stored node within 10% of its rail, and each held latch's other node within 10% of the opposite rail. A hold that carries more than 100 times its instance's largest rail current is refused, because a hold that fights its latch through an open pass gate carries about 10^4 times it. The current of each hold is then booked to the rail that it stands in for, VPWR for a node held high and VGND for one held low, because the latch's own pull-up or pull-down carries it when nothing holds the node. The held session agrees with the earlier session of one `reset` a state within 0.003% in power and 0.01% in every booked rail, in every state at every temperature (`tests/test_bank.py`).

The Liberty cell holds the 24 states in which M0 equals EN, with `when` strings over all 19 signal pins. The other 12 cannot be told apart at the pins and go to the report only. The eight bits are written as eight `ff` groups, IQ0 to IQ7, each cleared by `!RESET_B`, clocked on CLK, with `next_state` `(Di&EN) | (IQi&!EN)`. An `ff_bank` would need bus or bundle pins, and Yosys 0.69 reads no bundle members. The area is the sum of the nine cells' LEF areas. The pin capacitances are those of the cell pins that each macro pin drives, from the cells' own tables (RESET_B is eight times dfrtp_4's).

The leakage of any data pattern is composed from the instances' own currents: the gate's power in the uniform state with the same CLK, EN, M0 and RESET_B, plus each bit's own power in the uniform state of its own D and Q. This holds because the instances share only ideal rails at DC and the bits load GCLK with transistor gates only. Run it with

```
.venv/bin/python -m jolk compose build/leakage/tt/jolk_regbank8.instances.csv --temp 125 \
    --state 'CLK&EN&M0&RESET_B' --data 10110000 --stored 11110000
```

`sta/sleep_power.tcl` parks one instance of the macro in OpenSTA. It sets every input port with `set_power_activity -input_ports P -density 0 -duty 0` or `1` and every Q pin of the instance with `-pins`, then reports the instance's leakage. CLK is not declared a clock, because a clock port takes no duty. The script stops when the parked levels match no `leakage_power` group, or more than one, because OpenSTA then falls back to `cell_leakage_power` without a warning. Run it on the built library with

```
.venv/bin/python -m jolk.sta --liberty build/lib/jolk__tt_025C_1v80.lib --state 'CLK&EN&M0&RESET_B&!D&Q'
```

The playback proves the composition on states that the loop never runs. For each of the ten listed states it builds the bank from the kit's own hierarchical subcircuits, writes the stored values with a transient, and solves the operating point from the transient's final node voltages, in its own pair of ngspice sessions. Four of the states hold every Q high, where the Q pull-down of dfrtp_4 carries about half of the power at 125 C.

OpenSTA reports the `cell_leakage_power` of the macro, the mean of its written states, for a state with mixed data, because no `when` group matches it, and it prints no warning. The report's section on OpenSTA with mixed data gives two such states against their composed leakage at 25 and 125 C. Use `jolk compose` for such a state.

The report's parking section gives, at -40, 25, 100 and 125 C and at every process that the build runs the macro at, the lowest and highest of the 36 states with ties, the rail currents of each, the ratio of highest to lowest, whether the lowest state changes between 25 and 125 C, and how much more the bank draws at 125 C in the lowest state of 25 C, and the reverse. For each state marked * that it names, it gives the state that OpenSTA reads it as and that state's Liberty value.

A sleep that keeps the register contents fixes Q, and you choose CLK, EN and every D. The report's section on parking with held data gives the cheapest inputs for every count of bits holding 1, from 0 to 8, composed from the instances, with a D of its own for the bits at 1 and for those at 0, beside the best with one D for all bits.

## The extracted bank

The kit's cell netlists carry no drain or source areas and perimeters (AD, AS, PD, PS), so the junction currents of their devices do not count. `make` therefore also places and routes the macro, extracts it with Magic and runs the extraction in the leakage loop, as `jolk_regbank8_extracted`.

| step | tool and script | output |
|---|---|---|
| gate-level netlist | `jolk bank-verilog`, from the bank's own description | `build/layout/jolk_regbank8.v`, instances `gate` and `bit0` to `bit7` |
| place and route | OpenROAD on `layout/place_route.tcl`, one thread | `build/layout/jolk_regbank8.def` and `.lef` |
| extraction | Magic on `layout/extract.tcl` with the kit's `.magicrc`, the DEF read with its labels | `build/netlist/jolk_regbank8_extracted.sp` and its measurement variant `jolk_regbank8_extracted_meter.sp` |
| LVS | netgen with the kit's setup, capacitors ignored | `build/layout/lvs.txt`, which must say "Circuits match uniquely." |
| nodesets | `jolk prepare CELL --extracted`, the extracted dlclkp_2 and dfrtp_4 prepared as cells | `build/extracted/prepare/tt/CELL.json` |
| leakage | `jolk bank --bank extracted`, the 36 states at -40, 25, 100 and 125 C | `build/leakage/tt/jolk_regbank8_extracted.csv` and `.instances.csv` |

The die is 40.02 by 40.8 um with the inputs on the left edge and the outputs on the right, tap cells in every row and VPWR and VGND rails on met1 and met4. Two runs give the same DEF. The taps tie VPB to VPWR and VNB to VGND, so the extracted macro has two supply pins. The extraction is hierarchical and keeps each instance's four rail pins, so the measurement variant feeds each of them through its own 0 V source from the VPWR, VGND, VPB and VNB ports, as the schematic macro's variant does, and the report keeps the split by rail and instance. Every extracted subcircuit takes a name of the project's own (`jolk_regbank8_extracted_dfrtp_4` and so on), so that a deck can load the kit's cells beside it. The extracted cells have the same devices and node names as the kit's, so the hold and level checks name the same nodes.

The extracted sessions use ngspice's KLU solver. Under the default solver Newton fails on the extracted dfrtp_4 within 0.01 C of -40 C in `RESET_B&!CLK&D&!Q`, and the stepped solution draws about 17000 times the leakage of its neighbours at -40.1 and -39.9 C. KLU solves it there within 1e-4 of the mean of those neighbours, and agrees with the default solver within 5e-6 at 125 C and within 1.7e-4 at 25 C, over the 1e-4 that its test asks, which stands as a listed miss (`tests/test_extracted.py`).

A layout that does not match the schematic macro stops the build before the extracted loop runs. The LVS fails on a copy of the extraction with two bits' D swapped and on one with a net opened (`tests/test_layout.py`), and on a Verilog writer that wires bit3 to D4 (the planted fault `verilog_neighbour_data`).

The report sets every extracted state beside its schematic twin at every temperature, with the rails, gives the parking answer and the held-data parking of the extracted macro, says whether the flip of the lowest state between 25 and 125 C holds on it, and sets the extracted dlclkp_2 and dfrtp_4, as the extracted macro's gate and bit0 draw, beside the kit's schematic cells. `jolk compose` takes the extracted macro's instance table as it takes the schematic one:

```
.venv/bin/python -m jolk compose build/leakage/tt/jolk_regbank8_extracted.instances.csv --temp 125 \
    --state 'CLK&EN&M0&RESET_B' --data 10110000 --stored 11110000
```

## Monte Carlo

`make` runs 100 Monte Carlo samples of the macro at tt, at 25 and 125 C, and writes `build/report/montecarlo.md` with `build/report/montecarlo_tt.png`. When `CORNERS` names an ff or ss library, as `make release` does, it also runs 100 samples at that process, at the process's own supply. Each sample is one die. The process parameters that the bank's three device types read are drawn once a die with NumPy, seeded with 1000 + k for sample k, and applied to every device through `alterparam` and `reset`. Mismatch is drawn for every device by the kit's `tt_mm`, `ff_mm` or `ss_mm` section after `setseed 1000+k`, and the deck has no `.option seed`, which `reset` would read again in place of the seed set.

| parameter | sigma | device types |
|---|---|---|
| `sw_vth0_sky130_fd_pr__nfet_01v8_mc` | 6 mV | nfet_01v8, special_nfet_01v8 |
| `sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc` | 9 mV | pfet_01v8_hvt |
| `sw_polycd` | 1.5 nm | all three |
| `sw_activecd` | 5 nm | all three |
| `sw_tox_lv_mc` | 0.0375 nm | nfet_01v8, pfet_01v8_hvt (overlap capacitance only) |
| `sw_nsd_pw_cj`, `sw_psd_nw_cj` | 2.5% | nfet_01v8 and pfet_01v8_hvt respectively (gate-edge sidewall junction capacitance only) |

The sigmas are those of the kit's commented statistics block. At ff and ss each parameter is drawn about that corner's own nominal, which the kit's parameter files set away from zero for the critical dimensions and the junction terms (`sw_polycd` -5.5 nm at ff and +5.5 nm at ss, `sw_activecd` -22.5 nm and +22.5 nm).

`make` writes the model library that the draws need into `build/mc/models/`. For each process it holds a copy of the kit's mismatch section (`tt_mm`, `ff_mm`, `ss_mm`) and of its plain section (`tt`, `ff`, `ss`), in which the drawn lines of the parameter file are plain, because `alterparam` cannot set a line that ends in an `AGAUSS` term, and it holds the kit's `mc` section. The kit's model of `sky130_fd_pr__special_nfet_01v8`, the pass gate of every flop and latch here, has no process parameter at all, so its copy takes the nfet_01v8 threshold draw with nfet_01v8's own scaling by length and width, and the deviation of the two critical dimensions from the corner's nominal in `wint` and `lint`. The kit's ff and ss copies of that model already carry the corner's size shift, so the deviation alone is added, and at the nominal draw every device reads exactly as under the kit's own section.

One ngspice session runs 25 samples and starts with the kit's start-up lines, as every other session of the project. Each sample has one `reset`, then 12 operating points at each temperature, each a uniform bank state. The stored values are set by hold sources on the storage nodes (the gate latch and each bit's master and slave), which `alter` moves between points, because nodesets act only at a `reset`. Every operating point starts from the nodesets of the first point on the nodes that no hold sets, because a start from 0 V fell into gmin stepping for a few dies. A point that still needs gmin or source stepping from there is refined in a second session: it is solved once with stepping, and that solution becomes the nodesets of a second solve under a `reset` with the sample's seed, which draws the same mismatch. Only the second solve is read, and it must converge by Newton alone. The sample's points after a stepped one are solved again under a new `reset`, as in the bank's own session. Any error in the log fails the whole session. Each instance has its own rail ammeters, and every bit its own RESET_B ammeter, so the 12 points give every gate state and every bit state, and each of the 36 bank states is composed from the gate's and each bit's own measurement in that sample.

A hold carries the current that the latch's own transistors would otherwise carry, so its power (voltage times current) is booked with the rails. With GCLK low, a bit's master and slave holds at opposite levels also pass the closed pass gate's leakage from one to the other, past both rails, so a sound hold can carry more than its instance's largest rail current (1.12 times in tt sample 45, bit 6 at 125 C). A point is accepted under the acceptance conditions of the leakage loop and two hold limits:

| limit | refuses | caught in the tests |
|---|---|---|
| hold current | a hold that carries more than 100 times its instance's largest rail current in the same operating point | master and slave held at opposite levels through an open pass gate (3.9e4 times the largest rail where the test's planted fight is first refused) |
| other node | a held latch whose other node is not within 10% of the opposite rail | a hold against the latch's own inverter, which returns through VPWR near a ratio of 1 |

The report gives the largest hold ratio of every draw that it reads. In the release draws of `doc/results.md` it was 3.13 (ff sample 10 at 25 C), and that die and tt sample 45 (1.12) agreed with direct runs without holds within 0.005%.

| file | contents |
|---|---|
| `build/mc/PROCESS.csv` | one row per sample, instance, instance state and temperature, with the current and voltage of every source: the four rails, the inputs and each hold |
| `build/mc/PROCESS_draws.csv` | the drawn parameter values of every sample, written with the merged samples |
| `build/mc/PROCESS_statistics.csv` | mean, SD and U = SD/mean of every bank state at 25 and 125 C, each with its bootstrap 95% interval (1000 resamples, seed 1) |
| `build/report/montecarlo.md` | the varied parameters, U of every state, the crossing of the two best states, the spread of the eight bits within a sample, the pass gates' share, and a section for each of ff and ss that was run |

The crossing of the two states with the lowest mean is where their densities meet, Gaussian kernels on the logarithm of the leakage with Scott's bandwidth, searched over the whole range where the two samples overlap. The report gives the crossing nearest the midpoint of the two medians, the number of crossings, and each state's share of samples on its side (a sample at the crossing counts on the low side), or "no overlap" when the ranges are disjoint. It also counts the samples in which each of the two is the lower, says whether the best state is still the lowest in the die at the 90th percentile of its leakage, and compares the best state of each process at each temperature.

CI also runs one sample of the kit's `mc` section as it stands. It draws every parameter again for every device, so the eight bits of one sample differ as if they were on eight dies, and it does not define `sky130_fd_pr__special_nfet_01v8`, whose unvaried tt model it therefore loads. `make release` runs 100 samples of it, of the die-level draw alone and of mismatch alone, and reports each one's U beside the combined one.

`scripts/recompute_u.py` reads only the raw samples, sums every source's power with the holds, and recomputes U with NumPy. It shares no code with the package. CI requires it to equal the tt report within 1e-9 relative, and `make release` requires the same of every draw. `scripts/mc_direct.py` runs samples 17 and 62 again, each in two states, as direct ngspice runs of the kit's hierarchical cells with the drawn values written into the deck, the same seed and no holds, and requires them to agree with the loop within 2% or 1 pA. It runs at tt 25 and 125 C in `signoff/jolk.toml` and at ff and ss 25 and 125 C in `signoff/jolk_corners.toml`, and it stops when its session does not run in the kit's mode (`ngbehavior=hsa`), because another mode draws other mismatch for the same seed.

## Checks

| check | where | limit |
|---|---|---|
| `when` consistency (`make check-when`) | every written cell and corner | every written `when` string is reachable under the cell's function and carries the loop's measurement |
| kit comparison (`jolk compare`) | tt_025C_1v80, ff_n40C_1v95 and ss_n40C_1v60 | median error of the written states at most 50%; at ff_n40C_1v95 and ss_n40C_1v60 the cells left out are exactly those that `signoff/pending` lists for that corner |
| `when` replay (`scripts/replay.py`, a `signoff` bench) | every state of the six cells at tt 25 and 125 C | each state within 2% or 1 pA of a direct run, whichever is larger |
| extremes replay (`scripts/replay.py --extremes` and `scripts/replay_bank.py`, rows `replay_extremes_CELL` of `signoff/jolk_corners.toml`) | the lowest and highest written state of the six cells and of the macro at ff and ss, 25 and 125 C | each state within 2% or 1 pA of a direct run, whichever is larger |
| device sums (`jolk devices`) | lowest and highest state of every cell at 25 and 125 C, at every process with a library | the devices' currents summed onto each rail within 1% plus 1 fA of the loop, and balanced at every inner node |
| Yosys mapping (`make map`, `tests/test_synth.py`) | flops at tt_n40C_1v80 and tt_125C_1v80, the latch at tt_025C_1v80 | every flop and latch maps to a written cell: reset register to dfrtp_4, enable register to edfxtp_1, scan register to sdfxtp_2, latch to dlxtn_1 |
| playback (`scripts/playback.py`, a `signoff` bench, rows `playback_25C` and `playback_125C`) | ten states of the macro with mixed data at tt 25 and 125 C, listed in `tests/cases/playback/states.csv` | each state's composed leakage within 2% or 1 pA of a direct run, whichever is larger |
| OpenSTA power (`make sta-power`, `tests/test_sta.py`) | the macro at tt_025C_1v80, in two states | OpenSTA's leakage of the parked macro within 0.1% of the Liberty value of that state |
| U recomputation (`scripts/recompute_u.py`, a `signoff` bench, rows `recompute_u`, `recompute_u_ff` and `recompute_u_ss`) | the tt Monte Carlo in CI, every draw at a release, every bank state at 25 and 125 C | equal to the report within 1e-9 relative |
| Monte Carlo second simulation (`scripts/mc_direct.py`, a `signoff` bench, row `mc_direct` of both configurations) | samples 17 and 62 in two states each, at tt, ff and ss, 25 and 125 C | each within 2% or 1 pA of a direct run, whichever is larger |
| corner coverage (`make corners`) | every corner of `signoff/jolk.limits.toml` and `signoff/jolk_corners.limits.toml` | a lib in its own configuration, or a `plan:corner` row on `signoff/pending`; a configured lib of a corner that the build wrote must exist |

The flops are mapped at -40 and 125 C because the kit comparison leaves dfrtp_4, sdfxtp_2 and edfxtp_1 out of tt_025C_1v80. CI writes no -40 C library, so it maps them at 125 C only. Yosys 0.69's `dfflibmap` does not read a scan flop's two-input `next_state`, so `synth/map.ys` first takes each mux in front of a plain flop to sdfxtp_2 with `extract`, and only when the written library holds that cell.

The replay bench stops before it simulates when its own state table drives a pin to a level other than 0 or VDD, when a state's final input levels or held outputs differ from its `when` string, or when a written state is missing from the table or listed twice.

A cell whose own median error against the kit exceeds 50% at a compared point is left out of that corner's library and stands on `signoff/pending` with its measured median, as `jolk:liberty:CELL/tt_025C_1v80/present` or `jolk_corners:liberty:CELL/CORNER/present`. It is left out of that corner only, not of the other temperatures of its process. The kit's 100 C files are compared in the report only, because no Liberty is written at 100 C.

`build/report/kit_causes.md` explains each miss with measured causes. For every cell left out at a gated point it splits the power of every state at that point by rail and, from BSIM4 values of every transistor (`jolk devices CELL --corner PROCESS --temp T`, written to `build/devices/PROCESS/CELL.TEMP.csv` with each device's power by mechanism), into the GIDL and GISL of off PMOS, channel, junction, gate and impact ionisation current. It sets the kit's rise from that point to its 100 C point beside the models'. Three plain cells, sky130_fd_sc_hd__inv_1, nand2_1 and buf_1, are run through the same loop in `build/plain/` for this report only and are never written to a library (the Liberty writer, the kit gate and the report refuse them).

At tt_025C_1v80 `signoff` fails a cell missing from the library unless a row lists it. The ff and ss libraries are signed off only at a release, so at ff_n40C_1v95 and ss_n40C_1v60 `jolk compare` itself fails when the set of cells that it leaves out differs from that corner's `jolk_corners:` rows, in either direction, or when a row does not give the cell's measured median (to one or two decimals). The medians in the `jolk:` rows of tt_025C_1v80 are not compared by any check. A row that reaches such a corner through a wildcard, or that leaves out the whole corner, is refused. Without this the gate could not fail for one cell: a dlclkp_2 whose ff leakage doubles is left out, and the corner still passes on the other cells.
