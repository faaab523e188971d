Design review
=============

The plan was reviewed before the build by reviewers who got only the specification and the plan. Their findings are listed first, each with the test or run of this project that covers it, or the row of ``signoff/pending`` that waits for it. Findings made while building the first two cells follow, then the review of the changed state preparation, the cases of the second review of the plan, the findings and reviews of the later cells and of the register bank macro, the review of the Monte Carlo plan with the findings of its build, the review of the split between CI and a release, the ff and ss build and its review, and the review of the fourth plan change.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The kit comparison cannot meet 50% for every cell. dfrtp_4 at tt 25 C has a median error of 115%.
     - high
     - The limit stays. A kit cell whose median exceeds 50% at a compared point is left out of that corner's library only, and is listed with its median. The corner's gate is the median over the states still written.
     - ``jolk compare`` in ``make`` (tt_025C_1v80: dfrtp_4 115.1%, left out; dlclkp_2 27.3%, gate met); ``tests/test_compare.py``; pending row ``jolk:liberty:sky130_fd_sc_hd__dfrtp_4/tt_025C_1v80/present``
   * - 2
     - The doubled pull-down length is caught by nothing when only one finger is doubled.
     - high
     - The fault doubles all four fingers (X8, X14, X23, X29) and is caught by the ``when`` replay of dfrtp_4 at 125 C, and by the playback, whose four states with every Q high see it at 125 C.
     - faults ``pulldown_length_doubled`` (row ``replay_dfrtp_4``) and ``pulldown_length_doubled_playback`` (row ``playback_125C``)
   * - 3
     - The CK swap on dlclkp_2 is invisible at 25 C (0.02 and 0.08 pA).
     - high
     - The ``when`` consistency check rejects the unreachable strings that the swap writes.
     - fault ``dlclkp_clock_swapped`` (caught by ``tests/test_liberty.py``, which merges the written fragment under the kit's header and runs the consistency check); ``tests/test_consistency.py``
   * - 4
     - A cache keyed on the deck text alone misses a changed netlist.
     - medium
     - The deck inlines the netlist and nodesets, and the key covers every file reached through ``.lib`` and ``.include``. A garbled cache file is an error.
     - ``tests/test_ngspice.py`` (changed included file misses, garbled file raises)
   * - 5
     - One nodeset table per stored pattern sent ``RESET_B&CLK&!D&Q`` to the wrong solution.
     - medium
     - The nodeset table is now taken per state (see the first finding of the build below).
     - ``tests/test_leakage.py`` (preparation of ``RESET_B&CLK&!D&Q``)
   * - 6
     - ``.option seed`` in the deck overrides ``setseed``.
     - high
     - No ``.option seed``; ``setseed`` before every ``reset``.
     - ``tests/test_montecarlo.py`` (one sample run second in a session and alone gives identical rows; two seeds differ); row ``mc_direct``, whose direct runs with the same ``setseed`` agree with the loop within 0.01% and differ by 7.9% with the next seed
   * - 7
     - The crossing rule on empirical CDFs always has a root.
     - high
     - Crossing of the two density curves, searched over the whole overlap (finding 19), with "no overlap" when apart.
     - ``tests/test_statistics.py`` (two overlapping and two separated sets, the analytic crossing of two log-normals, a hand calculation of U); the crossing section of ``build/report/montecarlo.md``
   * - 8
     - Direct runs built from ``signoff``'s header inherit gmin 1e-12.
     - high
     - The replay and playback decks set gmin, abstol, reltol and vntol after the header.
     - rows ``replay_dlclkp_2`` and ``replay_dfrtp_4`` at tt_025C_1v80 (agreement within 0.01%); row ``playback_25C`` (ten bank states within 0.10%)
   * - 9
     - CI did not fit 60 minutes on 2 cores.
     - high
     - 9 corners; faults rebuild only what they touch.
     - ``.ci/run`` wall time in ``doc/results.md``
   * - 10
     - At 30 samples U differences below about 36% are noise.
     - medium
     - Sample counts and bootstrap intervals with every figure.
     - ``build/report/montecarlo.md`` (every U with its 95% interval and count); ``tests/test_statistics.py``

Findings of the build
---------------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 31 27

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - dfrtp_4 ``RESET_B&!CLK&!D&Q`` at tt, -40 C converged to Q = 1.7 nV from the nodeset table of its stored pattern (taken with CLK high and D = Q), both after ``alter`` from a neighbour and after a fresh ``reset``.
     - high
     - One copy of the cell per state in the preparation transient. Each copy writes its stored pattern, then moves CLK at 16 ns and the other inputs at 18 ns to the state's levels. Its final voltages are that state's nodesets, set with ``alterparam`` and ``reset`` before the state.
     - ``make`` (every state of both cells accepted at four temperatures); ``tests/test_leakage.py``
   * - dfrtp_4 ``!RESET_B&!CLK&!D&!Q`` at -40 C needed dynamic gmin stepping after ``alter`` from CLK high to CLK low.
     - medium
     - Per-state nodesets with a ``reset`` before every state (the row above). A raised iteration limit (``itl1=1000``) was tried first and removed after the review below showed that it hides a wrong nodeset table. The default limit of 100 stands, so a point that needs more goes to gmin stepping and is refused.
     - ``tests/test_ngspice.py`` (solver notes refused); ``make`` (every point converged without stepping, results unchanged by the removal)
   * - A cache of computed powers would return the clean sum to a copy with the VPB fault, so the fault would not be seen.
     - high
     - Only the ngspice log is cached. Every sum and acceptance check runs again on a cached log.
     - fault ``vpb_dropped``
   * - The report labelled its rail columns VPWR, VPB, VGND, VNB but filled them in the order VPWR, VGND, VPB, VNB.
     - medium
     - The header is built from the same rail list as the rows.
     - ``tests/test_report.py`` (``test_cell_section_rail_columns``)
   * - ``read_csv`` took ``nan`` and a table without a VPB column, the consistency check passed a Liberty value of ``nan``, a repeated log section replaced the first, and ``!!CLK`` was read as CLK low.
     - medium
     - Each is now refused with an error.
     - ``tests/test_leakage.py``, ``tests/test_consistency.py``, ``tests/test_ngspice.py``, ``tests/test_states.py``
   * - With the VPB current dropped, the kit comparison leaves both cells out of tt_025C_1v80 and stops the build, which ``signoff`` counts as no catch.
     - low
     - The fault was first caught by the gate's failure. It is now caught by the replay row ``replay_dlxtn_1`` at tt_025C_1v80, whose direct runs do not use the power sum, and it remakes dlxtn_1's table only.
     - fault ``vpb_dropped``
   * - ``signoff`` 1.6c fails a corner that has no lib only when the configuration has no ``[[spec]]`` row at all. With the replay rows, with or without their ``corners`` keys, it only notes the six ff and ss corners, so they are judged by nothing (runs of ``signoff run --only liberty`` on 2026-12-20 on ``signoff/jolk.toml``, on a copy without the ``corners`` keys and on a copy without ``[[spec]]`` rows).
     - medium
     - A ``tool:`` row on the pending list, and ``jolk corners``, which fails unless every locked corner has a lib or a ``plan:corner`` row. After the lock was split, ``signoff/jolk.toml`` has no corner without a lib, and ``signoff/jolk_corners.toml`` has no ``[[spec]]`` row, so ``signoff`` fails its six ff and ss corners (whole run of 2026-12-20 named in ``doc/results.md``). They stand as ``jolk_corners:liberty:ff_*/present`` and ``ss_*/present``, and the ``tool:`` row was removed because it is true of neither configuration. The behaviour will matter again only if a configuration with ``[[spec]]`` rows names a corner without a lib.
     - ``make corners``; ``tests/test_coverage.py``; ``signoff run signoff/jolk_corners.toml``
   * - The corner gate of the kit comparison, the median over the states of the cells still written, cannot exceed 50% while any cell is written, because every such cell has at least half of its states within 50%. It fails only when every cell is left out.
     - medium
     - None in this issue. The gate and the 50% limit stay as the plan gives them. The per-cell rule is what removes a cell, and the gate catches a corner left with nothing.
     - ``tests/test_compare.py``

Review of the per-state preparation
-----------------------------------

The change to one preparation copy and one ``reset`` per state was reviewed by a reviewer who had no part in it and got the specification, the plan and the changed code. Its cases were run with ngspice 45 on this machine.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Resolution
     - Covered by
   * - A ``reset`` per state makes the Monte Carlo far too slow: 100 samples of 36 bank states is 3600 resets, about 180 CPU minutes at tt against 32 in the budget. The bank under ``mc`` took 1.48 s per state with a reset.
     - high
     - One ``reset`` per sample, and voltage sources on the stored nodes, moved by ``alter``, whose power is booked with the rails. A sample of 24 operating points costs about 4.2 s of CPU.
     - ``tests/test_montecarlo.py`` (held bits against the nodeset runs of dfrtp_4 within 4.7e-6 at 125 C; a hold just past the largest rail current fails)
   * - One preparation copy per state does not scale to the bank: 36 copies of 294 devices took 2558 s and 9.0 GB for one corner, growing with the square of the copy count.
     - high
     - Not built yet. The bank row now asks for each bank state's nodesets to be composed from the cells' own tables (the dlclkp_2 state for CLK, EN and its latch, the dfrtp_4 state with CLK equal to GCLK for every bit). The reviewer ran all 36 states at four temperatures at tt and ss this way with no stepping and every stored node within 6e-8 of VDD of its level.
     - ``plan:cell:jolk_regbank8``
   * - A bank write with the gate latch low and Q high never clocks the bits, so 6 of the 36 bank states would stop the build.
     - medium
     - Not built yet. Composing the bank's tables needs no bank write. A bank transient, if one is kept, must hold EN high over the first rising edge.
     - ``plan:cell:jolk_regbank8``
   * - ``itl1=1000`` let plain Newton accept the old per-pattern table for ``!RESET_B&!CLK&!D&!Q`` at -40 C after 236 iterations, where the default limit falls into gmin stepping, which is refused.
     - low
     - ``itl1=1000`` removed from the leakage and replay decks. The per-state design needs at most 50 iterations per point, and results are unchanged.
     - ``make``; rows ``replay_dlclkp_2`` and ``replay_dfrtp_4``
   * - The six cells' preparation at tt takes 106 s (sdfxtp_2 53 s and 0.95 GB).
     - low
     - Recorded in ``doc/results.md`` for the budget. Four of the cells are not built yet.
     - ``doc/results.md``
   * - The mapping checker counts cells only. The scan register's pins were checked, but an enable or latch gate reached through an inverter would still pass.
     - low
     - Every design's test checks that each bit's pins connect straight to the design's own nets.
     - ``tests/test_synth.py`` (``test_storage_pins_keep_their_sense``)

The reviewer found these sound: preparing at -40 or 125 C instead of 25 C moves no power by more than 9.4e-5 of its value (dfrtp_4 and dlclkp_2 at tt, ss and ff); the acceptance rules refuse a state landed on its Q-low twin at ss, 125 C; the preparation reaches every state of dfrtp_4 and dlclkp_2 at tt, ss and ff, and clock-first, data-first and simultaneous moves reach every state of the four later cells at tt; a ``reset`` per state costs 0.09 s for dfrtp_4.

Second review of the plan
-------------------------

These cases were raised by reading the plan, without simulation. Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Case
     - Severity
     - Resolution
     - Covered by
   * - Under the kit's ``mc`` section every device draws its own process parameters, so the bank's U comes out too small. Two identical dfrtp_4 in one deck at tt, 125 C (CLK high, D low, Q high) drew 237.7 and 241.3 pA with seed 1001 and 240.4 and 226.9 pA with seed 1002.
     - high
     - The process parameters are drawn once a die with NumPy and applied to every device. Mismatch stays per device. The kit's ``mc`` section runs beside it (one sample in CI, 100 at a release), and its eight bits spread by 7.0% at 25 C and 34% at 125 C within one sample.
     - ``tests/test_montecarlo.py`` (with mismatch off the bits agree within 1.2e-5 in a sample, the solver's floor, and two seeds differ); the bit spread table of ``build/report/montecarlo.md``
   * - Three cells and the ff and ss libraries have no accurate independent check.
     - high
     - Fixed for the two cells built here: the ``when`` replay now runs every written state of dfrtp_4 and dlclkp_2 at tt, 25 and 125 C (largest distance 0.01%). The rows of the other four cells and of the ff and ss corners now carry the rule.
     - rows ``replay_dlclkp_2``, ``replay_dfrtp_4``; ``plan:cell:*``, ``plan:corner:ff``, ``plan:corner:ss``
   * - The Yosys mapping needs flops from a library that leaves them out. The kit comparison does leave dfrtp_4 out of tt_025C_1v80 (median 115.1%).
     - high
     - Already handled for the libraries: a miss removes a cell only from the compared temperature point, so dfrtp_4 stays in tt_n40C_1v80 and tt_125C_1v80. The mapping is not built yet, and its row now says to map the flops at tt_125C_1v80.
     - ``plan:check:yosys_mapping``
   * - CI runs 30 Monte Carlo samples at ff and ss where 100 are asked for.
     - medium
     - Built later at a release, not in CI (finding 20): ``make release`` runs 100 samples at ff and at ss.
     - the ff and ss sections of ``build/report/montecarlo.md``; rows ``mc_direct``, ``recompute_u_ff`` and ``recompute_u_ss`` of ``signoff/jolk_corners.toml``

Review of the first landing
---------------------------

A review of the first landing planted mutations in the code and reported those that no test or check saw. Each is now covered, and each of the three mutations is a planted fault that ``signoff`` applies to a copy.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Case
     - Severity
     - Resolution
     - Covered by
   * - The replay table drove RESET_B at twice the supply (3.6 V) in ``RESET_B&!CLK&D&!Q``. The review reported that the direct figure moved by 0.47%, under the 2% share, so the row passed while it measured another state.
     - high
     - ``scripts/replay.py`` checks its table before any simulation. Every level must be 0 or 1, each state's final input levels and held outputs must be those of its ``when`` string, its pins must be the cell's signal ports, and every state of the written model must be listed exactly once. Every source line of both decks must end at its state's level, and a transient source may move only between the rails.
     - fault ``replay_reset_twice_supply``; ``tests/test_replay.py``
   * - The replay table was a Python dictionary, in which a state written twice keeps only its last entry without a warning.
     - medium
     - The table is a list, and a state listed twice stops the bench.
     - ``tests/test_replay.py`` (``test_state_listed_twice_fails``)
   * - The preparation clock started at 1.0 V instead of 0 V, so it toggled between 0.8 and 1.0 V and only the final ramp clocked the pattern in. The review reported that the written values moved in the sixth digit.
     - high
     - The preparation refuses a write waveform with any point off the rails, before the deck is run. The tests compare the write waveforms of every copy in the rendered deck with the write sequence: clock edges from rail to rail at 4, 8 and 12 ns, reset released at 1 ns, data at its pattern's level until 18 ns, at tt and ss.
     - fault ``prepare_clock_offset``; ``tests/test_prepare.py``
   * - The kit comparison's per-state miss test changed from ``> 50%`` to ``>= 50%`` was seen by nothing, because no case sat exactly at 50%.
     - medium
     - Cases exactly at 50% (a state's error, a cell's median and the corner's median) pass, beside the cases just past it. The histogram's bins are now closed on the right, so that a state exactly at 50% is counted in the 25 to 50% bin.
     - fault ``kit_miss_inclusive``; ``tests/test_compare.py``
   * - The ``tool:`` row said that ``signoff`` fails corners with no lib while no ``[[spec]]`` row names fewer corners.
     - low
     - The reason now says what runs of ``signoff run --only liberty`` on 2026-12-20 showed: with the replay rows, with or without their ``corners`` keys, the six ff and ss corners are only noted, and they fail only in a configuration with no ``[[spec]]`` row.
     - ``plan:corner:no_lib_failure``; ``make corners``
   * - A mutation probe of the new checks (104 single mutations of ``scripts/replay.py``, the preparation waveforms and ``jolk/compare.py``) left 33 alive. Three of them cannot change behaviour, and the other 30 now fail at least one new case.
     - medium
     - Cases added for each: step times at and past the end of the replay transient, a held level that is not an integer, loosely read ``when`` strings, a source named for another pin, a source 1 mV off a rail, a state written twice in the Liberty or the table, each power unit, a cell named as a prefix of another, a wrong transient or operating-point deck in the bench, fixed-level preparation inputs, the copies' rail nets, levels at ff, the preparation temperature, medians over an even number of states, and every point the kit ships.
     - ``tests/test_replay.py``, ``tests/test_prepare.py``, ``tests/test_compare.py``
   * - The replay table could drive an output and leave an input floating, since each pin of the state was still named once (dfrtp_4 ``RESET_B&CLK&D&Q`` with Q driven and D held).
     - high
     - The held pins of every state must be the cell's outputs.
     - ``tests/test_replay.py`` (``test_output_driven_and_input_held_fails``)
   * - A source written twice in a replay deck kept only its last line, so a first line at the wrong level was not seen.
     - medium
     - A source name written twice stops the bench.
     - ``tests/test_replay.py`` (``test_source_written_twice_fails``)
   * - The preparation accepted a stored or state level other than 0 or 1 and wrote it as a source beyond the rails.
     - low
     - The write waveform is refused when any point is off the rails.
     - ``tests/test_prepare.py`` (``test_write_level_off_the_rails_fails``, ``test_clock_off_the_rails_is_refused``)

Findings of the four later cells
--------------------------------

These were found while sdfxtp_2, edfxtp_1, dlxtn_1 and sdlclkp_1 were built at tt with pin capacitance, device currents, the ranking and the Yosys mapping. Each was shown by a run or a test on this machine.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Case
     - Severity
     - Resolution
     - Covered by
   * - The kit's ``when`` strings of sdlclkp_1 put the output between the inputs (``CLK&GATE&GCLK&SCE``). Strings written with the inputs first would not pair with the kit's, and the kit comparison would stop on the cell.
     - medium
     - A cell function may give its pins in the kit's order, and every ``when`` string of the cell follows it.
     - ``tests/test_states.py`` (``test_scan_clock_gate_in_kit_pin_order``); the kit comparison pairs all 12 states
   * - With DE low, the D input of edfxtp_1 leaves its branch of the mux floating, and its charge over swing read 1.07 fF on the rise and 0.79 fF on the fall, depending on history.
     - medium
     - Each input is ramped under every side state and the largest value is written, so the floating branch gives only the least value in the table (see the review below).
     - ``tests/test_capacitance.py``
   * - ngspice's BSIM4 drain current ``id`` keeps its sign when a transistor runs with drain and source swapped, so the device currents of a reversed pass gate summed onto the wrong rail.
     - high
     - The channel's direction is taken from the sign of ``vds``. The currents of every device, summed onto the rails, must agree with the leakage loop's rail currents within 1% plus 1 fA, or the run fails.
     - ``tests/test_devices.py`` (lone nfet and pfet at four biases against ngspice's source currents); the rail check in every ``jolk devices`` run
   * - Yosys 0.69's ``dfflibmap`` passes over sdfxtp_2 without a warning, because its ``next_state`` has two data inputs, and maps a scan register onto dfrtp_4 with its reset tied off behind a kit mux.
     - medium
     - ``synth/map.ys`` takes a mux in front of a plain flop to sdfxtp_2 with ``extract`` before ``dfflibmap``. A test checks, for every design, that each mapped bit takes its data, clock, enable, reset or scan pins straight from the design's own nets, so that a swapped mux input or an inverted enable is seen.
     - ``tests/test_synth.py`` (``test_design_maps_onto_its_own_cell``, ``test_storage_pins_keep_their_sense``)
   * - The ``extract`` step made sdfxtp_2 instances even for a written library that does not hold sdfxtp_2.
     - medium
     - The mapping uses the scan pattern only when the written library holds sdfxtp_2, and an empty pattern otherwise.
     - ``tests/test_synth.py`` (``test_run_maps_onto_written_library``)
   * - The tie floor of 1 pA at the supply is 1.8 pW at tt, 10 to 17% of these cells' power at 25 C. Every state of dlclkp_2 ties at -40 and 25 C, so the lowest and highest lists name all six.
     - low
     - None. The rule is the specification's. The report names every tied state and gives each power, so that you can still see the order.
     - ``tests/test_rank.py``; ``build/report/leakage.md``
   * - The plan flags a flip when the lowest or highest state changes "by more than a tie", which does not say how two tied sets compare.
     - low
     - A cell flips when its tied lowest (or highest) states at 25 C share no state with those at 125 C. The README and the report state the rule.
     - ``tests/test_rank.py``
   * - The kit's shipped pin capacitances are 1.27 to 1.88 times those measured here on the flat netlists (largest for dfrtp_4 D and RESET_B). The kit's tables carry layout parasitics that the flat netlists do not.
     - low
     - None. Every value is this project's own measurement on the netlist that ``signoff`` also simulates, and ``signoff`` re-simulates every pin within its factor of 1.35.
     - ``signoff`` arcs (capacitance items); ``tests/test_capacitance.py`` (``test_hand_calculation_of_dlxtn_1_d``)

Review of the four later cells
------------------------------

The landing of the four later cells, pin capacitance, device currents, ranking and mapping (commit dc1a089) was reviewed by a reviewer who had no part in it and got the specification, the plan and the change. Its cases were run with ngspice 45 and Yosys 0.69 on this machine, in a clone of that commit.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Case
     - Severity
     - Resolution
     - Covered by
   * - SCE of sdfxtp_2 was written at 2.246/2.283 fF (rise/fall) from one side state (SCD low), but reads 2.640/2.645 fF with SCD high, 17.6% above the written value. Other legal side states move edfxtp_1 D and sdlclkp_1 GATE down by a factor of 1.6 to 1.7.
     - medium
     - Each input is now ramped under every combination of levels on the other inputs, and the Liberty takes the largest rise and the largest fall. The table names the side state of each value and gives the least, so the spread is in the build. SCE of sdfxtp_2 is written at 2.641/2.645 fF, and dlclkp_2 and sdlclkp_1 CLK and edfxtp_1 DE rose by about 5%. The sdfxtp_2 deck grew from 4 to 32 copies and from 15 s to 123 s.
     - ``tests/test_capacitance.py`` (the side-state enumeration, the largest picked in both orders, and a real run showing sdfxtp_2 SCE written at least at its value with SCD high); ``signoff`` arcs (capacitance items)
   * - ``make`` deleted the capacitance tables and flat netlists as intermediate files, although the README lists the tables and each Liberty fragment names its table.
     - low
     - The Makefile marks every intermediate file secondary, so nothing it builds is deleted.
     - ``make`` in ``.ci/run``
   * - A difference exactly on the tie bound in decimal (100 and 98 pW, 10 and 11.8 pW at 1.8 V) fell on either side of it by the rounding of binary floating point.
     - low
     - The comparison allows 1e-9 of the bound for rounding. Cases exactly on the bound are ties, and cases 1e-7 of the bound past it are not.
     - ``tests/test_rank.py`` (``test_tie_exactly_at_bound``)
   * - With A, B and C at 100, 101.9 and 103.8 pW at 25 C and in the reverse order at 125 C, no flip is flagged, although A and C trade places.
     - medium
     - None, by choice. B ties the lowest at both temperatures, so one state serves a cold and a hot sleep alike, which is the question the flag answers. The README gives the rule, and the case is a test that pins it.
     - ``tests/test_rank.py`` (``test_chained_tie_is_no_flip``)
   * - Every state of dlclkp_2 ties at -40 and 25 C under the 1.8 pW floor, so its flags could never be set, and the report printed "no" as if the order were known.
     - low
     - The flip table has a column that names each temperature at which a cell's lowest and highest states share a state.
     - ``tests/test_report.py`` (``test_order_within_a_tie_is_not_resolved``)
   * - The device rail check missed a device removed from the table when its drain and source are both inner nodes (sdfxtp_2 X32, 1.44% of the power of ``CLK&!D&SCD&SCE&!Q`` at 125 C), and a rail relabelled between two sources at the same voltage.
     - low
     - The device currents must also balance at every inner node within 1% of the largest device current there plus 1 fA. Removing one device at a time from the tables of this build, the checks now stop every removal but those of devices carrying at most 0.17% of the state's power. A relabelled rail that carries less than 1% of the rail's current still passes.
     - ``tests/test_devices.py`` (``test_inner_node_balance``, ``test_dropped_device_fails``); the node balance in every ``jolk devices`` run
   * - The mapping checker counts cells only. The scan register's pins were checked, but an enable or latch gate reached through an inverter would still pass.
     - low
     - Every design's test checks that each bit's pins connect straight to the design's own nets.
     - ``tests/test_synth.py`` (``test_storage_pins_keep_their_sense``)

The reviewer found these sound: every stored node of the four cells has the right node and polarity; each state run from every other state's nodeset at 125 C (and at -40 C for three cells) either failed the acceptance rules or landed within 0.5% of the state's own power; the device currents of a reversed nfet, pfet and special nfet matched ngspice's ammeters to four digits; the capacitance hand calculation; Yosys equivalence of every mapped design and of six more of the reviewer's own (inverted scan select, active-low enable, latch transparent while its gate is high, negative-edge flop, asynchronous set, a mux with fanout); and the replay's write sequences.

Findings of the register bank macro
-----------------------------------

These were found while the macro ``jolk_regbank8``, its Liberty, the OpenSTA power check and the playback were built at tt. Each was shown by a run or a test on this machine.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Case
     - Severity
     - Resolution
     - Covered by
   * - An ``ff_bank`` needs bus or bundle pins. With the scalar pins grouped as bundles D and Q, Yosys 0.69 ``read_liberty -lib`` gave a module with CLK, EN and RESET_B only, and OpenSTA 3.1 warned "port Q0 function size does not match port size" where the member pins carried their own function.
     - medium
     - The eight bits are written as eight ``ff`` groups, IQ0 to IQ7, with scalar pins. This replaces the issue's ``ff_bank``. No ``statetable`` is written for the gate latch, because the pins' function is that of eight enabled flops with clear.
     - ``signoff`` liberty (Yosys read the files, pins agree) and logic (39 of 39); ``tests/test_bank_liberty.py`` (19 ports in Yosys, no OpenSTA message)
   * - OpenSTA 3.1 falls back to ``cell_leakage_power`` without a message when no ``when`` group matches the parked pins. A probe parked with CLK high against two groups that both need CLK low reported the fallback.
     - high
     - ``sta/sleep_power.tcl`` counts the groups that match the parked levels and stops unless exactly one matches (or none, where it is asked to record a state with mixed data).
     - ``tests/test_sta.py`` (a library with the state's group removed, or written twice, fails)
   * - The issue sets four stored patterns with ``alterparam`` and ``reset`` and changes inputs with ``alter``. One nodeset table per stored pattern had sent a dfrtp_4 state at -40 C to the wrong stored value.
     - medium
     - Each of the 36 states gets its own nodesets, composed from the cells' own tables, and its own ``reset``. The tt session took 206 s on one thread (3.6 s a state, 24 s for the first).
     - every ``jolk bank`` run (all 144 operating points accepted, every Q, GCLK and stored node within 10% of its rail)
   * - ``bank_fragment`` counted the written groups only, so a table with one written state twice and another missing still gave 24 groups.
     - medium
     - The fragment takes each written state once and names every missing one.
     - ``tests/test_bank_liberty.py`` (``test_written_state_twice_and_one_missing_raises``)
   * - The ``when`` consistency check compared strings as text, so the same macro state written a second time with its pins in another order passed.
     - low
     - Each written ``when`` string is mapped to its state, and a state written twice is a fault.
     - ``tests/test_bank_liberty.py`` (``test_state_written_twice_in_another_order_fails``)
   * - ``signoff``'s leakage re-simulation sets the macro's pins, which cannot set the gate latch. In the run of commit 21f0930 it read ``CLK&EN&RESET_B&D0..D7&!Q0..!Q7`` at -40 C as 217.9 pW against 240.1 pW written, which is the loop's value of the twin with the latch low (218.018 pW), and a state at 125 C as 3999 pW against 3970 pW, the twin's 3999.275 pW.
     - low
     - None. Both are within ``signoff``'s factor of 1.35, and the written value is that of the state with the latch equal to EN, as the Liberty assumes. The report names the Liberty reading of every marked state it ranks.
     - ``signoff`` arcs (leakage items of the macro); the table of marked states in ``build/report/leakage.md``
   * - The playback's state list reader ignored a field past Q.
     - low
     - A row with more fields than the header fails.
     - ``tests/test_sta_mixed.py`` (``test_row_with_an_extra_field_fails``)

Review of the register bank macro
---------------------------------

The macro's first commit (8391121) was reviewed by a reviewer who had no part in it and got the specification, the plan, the issue, the design decisions and the change. Its cases were run with ngspice 45, OpenSTA 3.1 and Yosys 0.69 on this machine, in a clone of that commit with its build.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Case
     - Severity
     - Resolution
     - Covered by
   * - OpenSTA takes Q from the ``ff`` groups unless every Q pin has a duty. Parked through its inputs only (CLK, EN and RESET_B high, D low), the lowest state at 25 C read as its Q-low twin, 178.2101 pW against 145.6246 pW (+22.4%), and 175.3113 against 133.3151 pW at -40 C (+31.5%).
     - medium
     - ``sta/sleep_power.tcl`` parks every Q pin of the instance with ``set_power_activity -pins`` and stops when any pin of the macro is left unparked. The README says so.
     - ``tests/test_sta.py`` (a pin left unparked fails; Q parked low gives its own state's value)
   * - Any state with mixed data falls back to ``cell_leakage_power``: with CLK and EN high, D low and Q 11111110, OpenSTA gave 200.1823 pW against 149.698 pW composed (+33.7%). Over patterns with one bit unlike the other seven the worst errors were +40.4% at -40 C, +33.7% at 25 C and +13.2% at 125 C.
     - medium
     - The report has a section on OpenSTA with mixed data, which gives two playback states against their composed leakage at 25 and 125 C and says what OpenSTA does. The README points to ``jolk compose`` for such states.
     - ``tests/test_sta_mixed.py``; the section in ``build/report/leakage.md``
   * - The parking answer ranked uniform data only. At 125 C with Q 11110000 and CLK and EN low, the best uniform D gave 3643.78 pW, and D equal to each bit's Q gave 3546.31 pW, 2.7% less and outside the tie.
     - low
     - The report has a section on parking with held data: for 0, 4 and 8 bits at 1 at each temperature, the cheapest CLK, EN and D with a D of its own for each stored level, composed from the instances, beside the best with one D for all bits. It gives 3546.314 pW against 3643.777 pW in that case.
     - ``tests/test_bank_liberty.py`` (``test_held_data_by_hand``)
   * - The report did not say what OpenSTA gives for a state marked *. ``CLK&EN&!M0&RESET_B&D&Q`` draws 173.338 pW at 25 C, and its pins read as the written state at 209.363 pW (+20.8%).
     - low
     - The parking section gives, for each marked state that it names, the state OpenSTA reads it as and that state's Liberty value.
     - ``tests/test_bank_liberty.py`` (``test_marked_state_read_as_its_twin``)
   * - Two fault builds rerun the 204 s bank session although their checks do not read the macro (``pulldown_length_doubled`` and ``temperature_outside_loop``), about 400 CPU seconds.
     - low
     - Every fault now remakes at most one cell's table at tt and runs one ``[[spec]]`` row or one test file. ``temperature_outside_loop`` and ``vpb_dropped`` remake dlxtn_1 alone and are caught by ``replay_dlxtn_1``, and only ``pulldown_length_doubled_playback`` reruns the bank session. The measured 2-core time of ``.ci/run`` is in ``doc/results.md``.
     - ``.ci/run`` on 2 cores
   * - The plain bank netlist that ``signoff`` simulates does not balance its rails within the loop's own rule: in ``CLK&EN&M0&RESET_B&!D&Q`` its four rails sum to 91 fA at -40 C (limit 74 fA) and 92 fA at 25 C (limit 81 fA), while the measurement variant balances to 1.2 fA and reads VPB 0.093 pA higher. The results were the same at reltol 1e-6. The cause is rounding in the linear solve at the VPB node. Every fet model of the kit sets ``rbodymod = 1`` with 50 ohm body resistors, and in the plain netlist the bulks of all 147 PMOS share one VPB node at 1.8 V, so the 73 pA of VPB is a small difference of conductance-times-voltage terms that add up to amps. Diagnostic runs of 2026-12-20 on this state, with decks cut from the bank loop's deck, showed it: the whole circuit shifted down by 1.8 V (VPB at 0 V) gives VPB its exact value (-72.963074 pA) and moves the error to VNB, now at -1.8 V (sum -73.80 fA at -40 C); a copy of the models with ``rbodymod = 0`` sums to 0.21 fA; KLU instead of the sparse solver gives 65.63 fA; a 0 V source in every instance's VPB alone balances (-1.56 fA), one in bit 0's VPB alone does not (87.81 fA); reltol 1e-6, abstol 1e-18, vntol 1e-12, a second ``op`` and ``noopiter`` leave the sums unchanged to six digits. The decks were not kept in the repository.
     - low
     - None needed. The loop runs the measurement variant, whose rails split the bulks by instance and balance within 1.2 fA, and the plain netlist serves ``signoff`` alone, whose factor of 1.35 is far above 0.1%. The playback builds its banks from the kit's hierarchical cells and meets its limit by a factor of 19 or more.
     - ``signoff`` arcs (leakage items of the macro); rows ``playback_25C`` and ``playback_125C``; the diagnostic runs above
   * - The first commit lacked the composition's hand calculation, the OpenSTA script, and a narrowed pending list.
     - low
     - All three were added in the same issue.
     - ``tests/test_bank.py``; ``tests/test_sta.py``; ``signoff/pending``

The reviewer found these sound: two mixed patterns composed against direct runs of the plain bank netlist at -40, 25 and 125 C agreed within 0.12%, one of them a state marked *; the session with composed nodesets, rerun with an empty cache, accepted all 144 operating points and wrote byte-identical tables in 203.7 s and 258 MB; every input source carried 0 A; the bank's power equals the sum of its instances within 6.4e-7; the pin capacitances measured on the bank netlist agree with the composed Liberty values within 0.11% (RESET_B 15.31/15.00 fF against 15.309/15.019 fF); OpenSTA and Yosys read the three libraries, and Yosys gives eight flops clocked on CLK and cleared by ``!RESET_B``; the area, 248.9888 um2, is 18.768 plus 8 times 28.7776; the 12 report-only states are exactly those with CLK high and M0 unlike EN, and all 36 are reachable; the ratios 1.80, 1.67 and 1.29 and the flip recompute from the table.

Review of the Monte Carlo plan
------------------------------

After the plan's Monte Carlo was changed to one die per sample, a reviewer who had no part in it worked its cases with short ngspice runs. These are its five findings (15 to 19 of the plan's review), each with the test or run of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Nodesets act only at a ``reset``, so a state set by ``alter`` after it keeps the old stored value: dfrtp_4 at 125 C read 241 pA of VGND instead of 324 pA.
     - high
     - Stored values are set by voltage sources on the storage nodes (the gate latch, and each bit's master and slave), moved by ``alter``, and each hold's power is booked with the rails. A point whose hold carries more than its instance's largest rail current fails.
     - ``tests/test_montecarlo.py`` (held bits against nodeset runs within 4.7e-6 at 125 C, rails alone up to 17.7% off; a hold 1.0001 times the largest rail current fails and 0.9999 times passes)
   * - 16
     - The die draw never reaches ``sky130_fd_pr__special_nfet_01v8``, whose tt model has no ``sw_`` parameter.
     - medium
     - A generated copy of its tt model adds ``delvto`` from the nfet_01v8 threshold draw, with nfet_01v8's own scaling by length and width, and the drawn critical dimensions in ``wint`` and ``lint``.
     - ``tests/test_montecarlo.py`` (at +3 sigma and 125 C the nfet threshold moves the pass gate by -83.8%, ``sw_polycd`` by -59.3% and ``sw_activecd`` by -25.6%; the pfet threshold leaves it unchanged)
   * - 17
     - The budget divided CPU minutes by the core count and assumed more operating points than needed.
     - high
     - 12 operating points per temperature and sample, composed from each instance's own currents.
     - ``.ci/run`` on 2 cores in ``doc/results.md``
   * - 18
     - Composing a uniform state from bits measured twice counts their mismatch wrongly.
     - high
     - Every bank state is composed only from each instance's own row of that sample, and the raw CSV holds one row per sample, instance, instance state and temperature, so a gate state that two points repeat is kept once.
     - row ``mc_direct`` (samples 17 and 62, two states each composed from two points, against direct runs of the whole bank within 0.01%); ``tests/test_montecarlo.py`` (``compose`` refuses a missing instance row)
   * - 19
     - Density curves can meet only outside the medians (medians 99.7 and 100.1 pA, log sigmas 0.03 and 0.10 meet at 94.8 and 104.4 pA).
     - medium
     - The crossing is searched over the whole overlap, and the one nearest the midpoint of the medians is reported with the number of crossings.
     - ``tests/test_statistics.py`` (two crossings, both outside the medians). This project's kernels give 94.80 and 104.77 pA, so the case against the quoted 104.4 pA stands as a listed miss (xfail)

Findings of the Monte Carlo build
---------------------------------

These were found while the tt Monte Carlo was built. Each was shown by a run or a test on this machine.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Resolution
     - Covered by
   * - One session of 25 samples slowed from about 3 s to about 20 s a sample, because ngspice keeps every operating point's plot and each ``op`` grows slower with their count.
     - high
     - The deck frees the plots after each point's prints (``destroy all``). 2 samples then took 7.0 s and 8 samples 26.6 s in one session.
     - the sample times of ``doc/results.md``
   * - Each ``op`` starts again from the nodesets, not from the last point, and from all nodes at 0 V a few dies fell into gmin stepping, which the acceptance rules refuse (samples 49 of tt, 83 of tt_mismatch and 36 of tt_kitmc). A higher ``itl1`` (400, 1000 and 3000) did not help. Nodesets from the first point cured these three and broke the fourth point of tt sample 0.
     - high
     - Every op starts from the first point's nodesets, on the nodes that no hold sets. A point that still steps (its own nodesets did not help sample 8 of tt) is refined in a second session: solved once with stepping, whose solution becomes the nodesets of a solve by Newton alone under a ``reset`` with the sample's seed, which draws the same mismatch. Only that solve is read.
     - ``make`` (each retried point is printed with its sample); ``tests/test_montecarlo.py``
   * - Under ``signoff``, the second simulation of sample 17 read 18% apart from the loop at 125 C, because ``signoff``'s start-up file sets ``ngbehavior=hsa``, under which the kit's mismatch draws differ for the same seed. The same decks run without it agreed within 0.01%.
     - high
     - ``scripts/mc_direct.py`` first ran without ``signoff``'s start-up file, as the loop then did. Since finding 27 both run in the kit's mode, so they draw the same mismatch for a seed. The loop's sessions point ngspice's user start-up at their run folder, so that a ``.spiceinit`` in HOME cannot change the draws, and ``scripts/mc_direct.py`` stops unless its session reports the kit's mode.
     - row ``mc_direct`` in ``.ci/run``; ``tests/test_mc_direct.py``
   * - The hold limit of the plan fails a sound point: in tt_mismatch sample 88 at 125 C, bit 5 in ``!CLK&EN&M0&RESET_B&!D&Q``, the master hold at 0 V carried 192.7 pA against 184.9 pA of the instance's largest rail current, because the hold takes over the current of the inverter's pull-down, which leaves VGND with less than the hold. A direct run of tt sample 88's bit 5 in the same state agreed with the loop within 0.004%.
     - medium
     - Giving each hold's current back to its rail was tried and withdrawn, because it made the limit unable to fail a fight (see the next review). The limit is now 100 times the instance's largest rail current with the check of the held latch's other node (finding 26).
     - ``test_sound_sample_is_accepted`` (tt_mismatch sample 88 at 125 C, run without start-up lines as it was found, because in the kit's mode its largest hold is 0.51 of its rail); finding 26
   * - ``alterparam`` cannot set the kit's ``sw_polycd`` and ``sw_activecd`` ("parameter not found"), whose lines end in an ``AGAUSS`` term.
     - high
     - The generated model library copies ``parameters_fet_tt.spice`` with those lines plain. A later ``.param`` also overrides them there, which the second simulation uses.
     - ``tests/test_montecarlo.py`` (every drawn parameter moves its device types)
   * - ``sw_tox_lv_mc``, ``sw_nsd_pw_cj`` and ``sw_psd_nw_cj`` move no leakage. An operating point's capacitances did not show them, and a first reading that they move nothing was false: AC probes at +3 sigma moved the gate-drain capacitance by -2.5% (nfet_01v8) and -1.8% (pfet_01v8_hvt) for the oxide term, and the drain capacitance by +2.2% (nfet_01v8) and +4.9% (pfet_01v8_hvt) for the junction terms, which scale the gate-edge sidewall junction and need no drain or source area.
     - low
     - They are drawn as the kit's models define them, and the report says what each moves.
     - ``tests/test_montecarlo.py`` (the capacitance test with an AC probe)
   * - With mismatch off, the eight bits of one sample agree only within 1.2e-5 of their power, not 1e-9, because each bit's VPB meter carries about 2e-15 A of rounding (the kit's own tt section shows it too, and tighter tolerances do not move it).
     - low
     - The test that requires agreement within 1e-9 stands as a listed miss (xfail), beside one that requires 1e-4.
     - ``tests/test_montecarlo.py``
   * - Some die draws give a binned ``eta0`` below zero in the kit's models, on which ngspice prints a warning, for example 1704 warnings in the 24 points of sample 0.
     - low
     - The models are used as the kit defines them, and the warning is not among the notes that void a point.
     - the Monte Carlo logs in ``build/run/mc.*``

Review of the Monte Carlo landing
---------------------------------

The first commit of the Monte Carlo (d81b40a) was reviewed by a reviewer who had no part in it and got the specification, the plan, its review, the issue and the change. Its cases were run with ngspice 45 on this machine, in copies of the tree.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Resolution
     - Covered by
   * - A hold at a wrong level passes the loop's checks: with the master hold rule of dfrtp_4 planted wrong, all 12 points of tt sample 0 at 125 C were accepted, the bits drawing 206.8 uW each, with hold currents at 0.99999922 of the largest rail current. A fight's current returns through a rail, so no ratio below 1 separates it from a normal hold (up to 0.939 over 100 samples).
     - medium
     - The other node of each held latch, which no hold sets, is checked against the opposite rail at every point.
     - ``tests/test_montecarlo.py`` (the planted master rule, applied to a copy of the package, fails a level check)
   * - Errors outside the marked sections were ignored: the one-sample run of the kit's ``mc`` section logged "parameter 'sw_polycd' not found" for four ``alterparam`` lines and was accepted.
     - low
     - A variant without a die draw sets no parameter, and any line with "error" in a session's log fails it.
     - ``tests/test_montecarlo.py`` (an ``alterparam`` of an unknown name fails)
   * - No check would catch a wrong bootstrap interval: with the percentiles changed to 25 and 75, every statistics test passed.
     - medium
     - A test compares the 95% interval of the mean of a large normal set with mean plus or minus 1.96 standard errors.
     - ``tests/test_statistics.py``
   * - The raw CSV readers accepted any source voltage: 200 rows with VPWR at 0.9 V and a Q-high slave hold at 0 V moved a mean by 5% and passed both readers.
     - low
     - Both readers require every rail, input and hold at the level that the row's instance state gives it.
     - ``tests/test_montecarlo.py``, ``tests/test_recompute_u.py``
   * - The two best states at 25 C share their bit states and differ only in EN, so their crossing (3 crossings, 33% and 67%) shows the gate's leakage alone.
     - low
     - The report says so and adds the comparison with the best state that has other bit levels.
     - ``tests/test_mcreport.py``
   * - Make missed rebuilds: the Monte Carlo did not depend on ``jolk/kit.py``, the report on ``jolk/report.py`` and ``jolk/rank.py``, and the draws table on the sample count.
     - low
     - The rules name them, and the draws are written with the merged samples.
     - ``make -n -W`` of each file
   * - The claim that ``sw_tox_lv_mc`` moves nothing in the bank was false: an AC probe moved nfet_01v8's gate-drain capacitance by -2.6% at +3 sigma.
     - low
     - The code, the report and the README say that it moves the overlap capacitance only, and that the junction terms move the gate-edge sidewall junction.
     - ``tests/test_montecarlo.py`` (the capacitance test with an AC probe)

The reviewer found these sound: a ``.param`` written after the library gives the same devices as ``alterparam`` with ``reset``; the draw reaches the pass gate (``sw_polycd`` at -3 nm moved it by +83%); the seven drawn parameters are every statistical ``sw_`` term that the bank's device subcircuits read; the 12 points cover every bit state and gate state; direct runs of three more samples and states agreed with the loop within 0.072%; a missing die draw moves sample 17 by -44% at 125 C, which the second simulation would see; ``scripts/recompute_u.py`` equals the package on the 100 samples and sees U moved by 2e-9.

Review of the refinement and the hold limit
-------------------------------------------

The refinement of stepped points and a hold limit that gave each hold's current back to its rail were reviewed by a reviewer who had no part in them and got the specification, the plan and the code. Its cases were run with ngspice 45 on this machine, in copies of the tree.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Resolution
     - Covered by
   * - With each hold's current given back to its rail, the limit cannot fail a fight: a master hold rule planted wrong only with CLK and RESET_B high made the master and slave holds fight through the open pass gate, 206.3 uA each against rails of 0.17 nA, and tt sample 0 was accepted at 371 uW a bit, because the given-back rail equals the hold. The other node of the master follows the held node through the closed master loop, so the level checks pass too.
     - high
     - The limit on the measured rails is restored, which fails this fight (hold 3.6e4 times the largest rail).
     - ``tests/test_montecarlo.py`` (``master_clocked_fight.patch`` applied to a copy fails the hold limit; ``master_hold_fight.patch`` fails the other node's level)

The reviewer found these sound: every refined point was read from an op with no stepping note; refined points match the stepped ops of the first session within 6e-5 of every current and 1e-12 V; the refined 125 C ops match the first session's unstepped ones within 3.4e-5, and a refined point's gate currents match an unrefined point of the same gate state and sample within 4e-5, so the second ``reset`` draws the same die and mismatch; direct runs of two refined points agreed with the loop within 0.096%; a hold takes its current from VGND (at 0 V) or VPWR (at VDD), never from VNB; a wrong gate latch hold is caught by its other node or by GCLK.

Review of CI and release
------------------------

The 2-core CI of commit c8753d3 took 48.8 of its 60 minutes with the three tt corners alone, so the plan was changed to sign off tt_025C_1v80 and tt_125C_1v80 in CI and every other corner at a release. A reviewer who had no part in the change worked its cases with ngspice and ``signoff`` runs. The first finding is the budget itself and the other five are the reviewer's. Findings 21 and 22 concern the ff and ss corners, which are not built yet, so their covering test or run is named with the part that will build it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - ``signoff`` costs about 12 CPU minutes a corner for the seven cells, and the fault ``temperature_outside_loop`` rebuilt all seven tt tables with the bank and reran the whole ``arcs`` check.
     - high
     - ``signoff/jolk.toml`` signs off tt_025C_1v80 and tt_125C_1v80 in CI, and ``signoff/jolk_corners.toml`` takes tt_n40C_1v80 now and the ff and ss corners when they are built. CI writes Liberty at the two corners it signs off. Every fault remakes at most one cell's table at tt (the bank only for ``pulldown_length_doubled_playback``) and runs one ``[[spec]]`` row or one test file.
     - ``.ci/run`` on 2 cores and on 8, and the faults check with the margin of each fault, in ``doc/results.md``; ``signoff run signoff/jolk_corners.toml`` whole, named there
   * - 21
     - The kit gate at ff_n40C_1v95 cannot fail for one cell: with four of six cells left out, a dlclkp_2 whose ff leakage was doubled was left out too, and the gate passed at 37.4% on dlxtn_1 alone.
     - high
     - CI fails when the set of cells left out at a gated point differs, in either direction, from that corner's rows on ``signoff/pending``.
     - ``jolk compare --pending`` at ff_n40C_1v95 and ss_n40C_1v60 in every ``make``; ``tests/test_compare.py`` (``test_cell_newly_left_out_fails``, the doubled dlclkp_2 of this finding, and ``test_listed_cell_now_written_fails``); fault ``nwell_booked_twice``, which doubles dlclkp_2's ff table in a copy and is caught by the pending check
   * - 22
     - A miss at ff or ss keyed ``jolk:liberty:CELL/CORNER/present`` fails every CI run, because ``signoff run signoff/jolk.toml`` finds nothing under the row.
     - medium
     - Misses at the corners of ``signoff/jolk_corners.toml`` are keyed ``jolk_corners:``, and the pending check of finding 21 reads only those rows.
     - ``.ci/run`` (``signoff run signoff/jolk.toml`` leaves the ``jolk_corners:`` rows alone); ``signoff run signoff/jolk_corners.toml`` whole, which ends OPEN on those rows
   * - 23
     - A recomputation of U from a raw CSV of rail currents alone cannot equal a report that books hold currents: the holds carried 2.3 to 25.7% of dfrtp_4's power at 125 C over 40 seeds.
     - high
     - The raw CSV carries every source's current and voltage, and ``scripts/recompute_u.py`` sums them all and refuses a CSV without a hold column.
     - row ``recompute_u`` and fault ``sd_population``; ``tests/test_recompute_u.py`` (with and without holds, a CSV without hold columns); ``tests/test_montecarlo.py`` (held power against nodeset runs; rails alone are up to 17.7% off)
   * - 24
     - The tt Monte Carlo costs about 27 CPU minutes, which with three tt corners in CI put the 2-core run near 57 minutes.
     - medium
     - CI signs off two tt corners, not three, and tt_n40C_1v80 is in ``signoff/jolk_corners.toml``. The bank session under one ``reset`` with holds stays the first lever past 55 minutes.
     - ``.ci/run`` on 2 cores in ``doc/results.md`` with the Monte Carlo: 1369 s for commit 35de89f. 100 samples cost about 7 CPU minutes (4.2 s a sample), not 27, because each operating point's plot is freed
   * - 25
     - The kit's ``mc`` section includes no ``corners/*.spice`` file, so dfrtp_4 stops with "unknown subckt" for ``sky130_fd_pr__special_nfet_01v8``, and a release would be the first run to find it.
     - medium
     - The ``mc`` row loads the section with the tt model of special_nfet_01v8, unvaried, and lists its share. CI runs one sample.
     - the one-sample ``tt_kitmc`` run of ``make`` in CI; the pass gate section of ``build/report/montecarlo.md`` (0 to 5.2% of the device power of the lowest and highest states of dlclkp_2 and dfrtp_4)

Findings of the ff and ss build
-------------------------------

Building the ff and ss corners in full for the first time found these. Each was fixed before the landing.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Resolution
     - Covered by
   * - The loop ran ngspice with no start-up file and ``signoff``'s benches with the kit's (``ngbehavior=hsa``). An off pfet_01v8_hvt of W 1 um and L 0.15 um, exactly on a bin edge of the ff models, read 1163 pA without the mode and 908 pA with it at ff 125 C (W 0.99 um 1142 pA, W 1.01 um 878 pA), so the ff libraries missed the extremes replay by up to 10.9 times the bound (dlclkp_2 at ff_125C_1v95) and the ss libraries read 0.3 to 2.4% high. At tt the two modes agree within 3e-5.
     - high
     - Every session of the loop, preparation, capacitance, bank and device runs writes the kit's own ``libs.tech/ngspice/spinit`` as its start-up file, and the cache key covers it. The kit comparison at ff_n40C_1v95 then keeps edfxtp_1 (49.5%, 50.02% before).
     - ``tests/test_ngspice.py`` (the start-up file written, the cache key, the device on the bin edge in each mode); the seven ``replay_extremes_*`` rows of ``signoff/jolk_corners.toml``
   * - Under the kit's start-up file the Monte Carlo draws other mismatch for a seed, and sample 45 of CI's tt draw fails the plan's hold limit (bit 6 master hold 144.2 pA against 128.9 pA at 125 C in ``!CLK&EN&M0&!RESET_B&D&!Q``).
     - medium
     - The Monte Carlo and ``scripts/mc_direct.py`` kept running without a start-up file until the plan's review of the hold limit (findings 26 and 27). Both now run in the kit's mode, and the state is accepted under the limit of 100 times the instance's largest rail current.
     - ``test_sound_sample_is_accepted`` (tt sample 45 at 125 C, which passes in the kit's mode)
   * - The capacitance transient of sdfxtp_2 and sdlclkp_1 at ff needed gmin stepping for its initial point at -40 C, which the project refuses, so the ff libraries could not be written.
     - high
     - Each copy starts from the nodesets of the prepared state with the ramped pin low, its side levels and the least stored value allowed there. The tt capacitances moved by at most 0.1%.
     - ``tests/test_capacitance.py`` (every copy's nodesets, the latch that allows only one stored value, a missing nodeset table)
   * - The device run of dlclkp_2 at ff 125 C did not balance at a node between two off pfet_01v8_hvt (2.1e-14 A against a bound of 1.1e-15 A). The node sat 6.8 uV above both neighbours because reltol 1e-4 of 1.95 V lets it move 195 uV between the last iterations, and each device's current was read at a different iterate.
     - medium
     - The device deck uses reltol 1e-6. The node then lies between its neighbours and balances, and the device sums still agree with the loop within 1% plus 1 fA on every rail.
     - ``jolk devices`` at every process with a library, in the release build
   * - The ignore rule ``build/`` hid ``tests/cases/causes/build/``, so a clean clone lacked the test tables of the causes report.
     - medium
     - The rule names the project's own build folder, ``/build/``.
     - ``.ci/run`` on a clean clone


Review of the ff and ss landing
-------------------------------

A reviewer who had no part in the ff and ss work got the specification, the plan and the change of commits eeb4227 and 4c9dbea, and worked its cases in clones with ``pytest``, ``make``, ngspice and ``signoff`` runs. Nine findings, each taken in before the landing.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Resolution
     - Covered by
   * - With ``ss_n40C_1v60`` removed from the pending check's points in a copy, every test still passed, because each test of the check used the ff tables.
     - medium
     - The tests of the check run at both points, on -40 C rows of this project's ss loop for dlclkp_2 and dlxtn_1 as well as ff, and one test names both points.
     - ``tests/test_compare.py`` (``test_both_release_points_are_listed`` and the tests parametrised over both points)
   * - The Monte Carlo still runs without the kit's start-up file, and under it sample 45 of CI's draw fails the hold limit, so the mode looks chosen because it passes. At ff the modes differ on dfrtp_4's Q pull-up, which lies on the W 1 um bin edge, so a future ff or ss Monte Carlo without the start-up file would not simulate the models of the ff libraries.
     - medium
     - At the time the Monte Carlo kept its mode, with the case under the kit's start-up file as a listed miss, and a variant at any process but tt was refused. Findings 26 to 28 settled both: every Monte Carlo session now runs in the kit's mode, and ff and ss are drawn about their own nominal.
     - ``test_session_starts_with_the_kit_lines``; ``test_sound_sample_is_accepted`` (the listed miss of sample 45 now passes and is no longer listed); ``test_nominal_sample_equals_the_loop`` at ff and ss
   * - ``doc/results.md`` and this file had no record of the change: no 2-core CI, no named run of ``signoff/jolk_corners.toml``, and findings 21 and 22 still read "not built yet".
     - medium
     - Both files are written, with the CI runs on 2 and 6 cores, the whole run of ``signoff/jolk_corners.toml`` and the cost of each new stage.
     - ``doc/results.md`` (The ff and ss corners, Run times); findings 21 and 22 above
   * - ``tests/faults/nwell_booked_twice.patch`` began with its diff, because the header was lost when the patch was written again.
     - low
     - The header is back. Every patch must open with "Deliberate test bug: " and apply to the tree without fuzz; nine older patches that applied with offsets or fuzz were written again from the same change.
     - ``tests/test_faults.py``
   * - The rows ``jolk_corners:liberty:*`` and ``jolk_corners:liberty:*present`` reach ff_n40C_1v95 but were not refused, because the check looked for a literal ``present`` item.
     - low
     - A row with a wildcard is refused when its item matches the whole gated corner or any library cell or the macro at it.
     - ``tests/test_compare.py`` (``test_wildcard_row_fails``, six patterns at both points)
   * - README's example ``make CELLS='dlclkp_2 dfrtp_4'`` failed at the ff gate, because the pending list names cells that such a build does not compare.
     - low
     - The example sets ``PROCESSES=tt``, and README says that the ff and ss gates need the default cells.
     - ``make -n CELLS='dlclkp_2 dfrtp_4' PROCESSES=tt`` names no ff or ss target
   * - A measured median of 51.3% was accepted by a row that said "151.3%", because the median was matched as a substring.
     - low
     - The median must stand as a whole number, to one or two decimals. README says that no check compares the medians of the ``jolk:`` rows.
     - ``tests/test_compare.py`` (``test_row_with_a_stale_median_fails``: 0.1 over, a leading digit, a trailing zero, no decimals)
   * - The fault ``nwell_booked_twice`` leaves the ff corner median at 49.47% (edfxtp_1's own median). Past 50%, ``jolk compare`` would have stopped at the median and never printed the pending message that the fault's ``says`` waits for.
     - low
     - ``jolk compare`` prints the corner median's failure and every pending mismatch before it exits 1.
     - ``tests/test_compare.py`` (``test_every_reason_is_printed``)
   * - The report dropped the held-data section of a macro without an instance table, and ignored an instance table of a process without a macro table, without a message.
     - low
     - When instance tables are given, their processes must be exactly those of the macro's tables.
     - ``tests/test_bank_liberty.py`` (``test_instance_tables_unlike_the_macro_tables_fail`` in three ways)

The reviewer found these sound: the two bins of the ff models do not meet at W 1 um (0.999 um 1161.1 pA, 1.001 um 904.6 pA at 125 C), and tt reads the same in both modes; the committed tt values moved by at most 1.7e-5 and the tt pin capacitances not at all; the loop's ff tables at reltol 1e-6 differ from those at 1e-4 by at most 1.0e-4 of fA-level currents at -40 C and 1.5e-5 at 125 C; the whole run of ``signoff/jolk_corners.toml`` ends OPEN only on the five rows; ``signoff``'s ff header reads the same model files as the loop's ``ff`` section and starts with ``ngbehavior=hsa``; the medians on the pending rows match the build; the device rules of the Makefile pick the right recipe; and the plain cells are refused by the gate, the consistency check and the report.

Review of the fourth plan change
--------------------------------

The fourth change of the plan puts the Monte Carlo in the kit's start-up mode with a measured hold limit, draws the ff and ss dies about their own nominal, and adds the extracted bank and the sleep profile with its hot-sleep derate. Findings 26 to 30 come from probes run before the change was written, with ngspice, Magic, OpenROAD, netgen and OpenSTA. A reviewer who had no part in the change then worked its cases and showed 31 and 32. The Monte Carlo part (26 to 28) is built now. The others name the issue that will build them and the row of ``signoff/pending`` that stands until then.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The hold limit of one rail current refuses sound states: tt sample 45 under the kit's mode (bit 6 master hold 144.25 pA against 128.86 pA at 125 C, ratio 1.12), the mismatch-alone sample 88 without it (1.04) and its sample 23 under it (1.51). With GCLK low, master and slave holds at opposite levels pass the closed pass gate's leakage from one to the other, past both rails.
     - high
     - A point is refused when a hold carries more than 100 times its instance's largest rail current in the same operating point, or when the other node of a held latch is not within 10% of the opposite rail. Margins on both sides: the largest sound hold of the six release draws, 3.13 times its rail (ff sample 10 at 25 C), lies 32 times below the limit, and the planted fight through the open pass gate, 3.9e4 times its rail where it is first refused (tt sample 0, bit 0 at 125 C), 393 times above it. The fight against the latch's own inverter leaves its other node at 80 nV where 1.8 V is wanted.
     - ``tests/test_montecarlo.py``: ``test_hold_limit`` (0.9999 and 1.0001 of the limit, two rails of unequal size in both orders and on VNB and VPB), ``test_free_node_limit`` (9.99% and 10.01% of the supply off either rail), ``test_hold_fighting_its_latch_fails`` (``master_clocked_fight`` fails the hold limit, ``master_hold_fight`` the other node), ``test_sound_sample_is_accepted`` (tt sample 45 and tt_mismatch sample 23 at 125 C in the kit's mode, tt_mismatch sample 88 at 125 C without start-up lines as it was found, ff sample 10 at 25 C, each accepted with a hold above one rail current); the largest hold ratio of every draw in ``build/report/montecarlo.md``
   * - 27
     - The Monte Carlo ran without the kit's start-up lines while every other session ran with them. At ff an off pfet_01v8_hvt of W 1 um reads 28% apart between the modes, so a Monte Carlo at ff could not simulate the models of the libraries.
     - high
     - Every Monte Carlo session starts with the kit's lines. ``scripts/mc_direct.py`` runs under ``signoff``'s start-up file, prints the session's ``ngbehavior`` and stops unless it is the kit's.
     - ``test_session_starts_with_the_kit_lines``; ``tests/test_mc_direct.py`` (``test_session_out_of_the_kit_mode_fails`` in four ways, every source's current printed at each process); row ``mc_direct`` at tt_025C_1v80 and tt_125C_1v80 and at the four ff and ss corners of ``signoff/jolk_corners.toml``
   * - 28
     - At ff and ss the kit's pass-gate model and parameter files already carry the corner's shift (``wint`` -6.61e-10 at ff and 4.4379e-8 at ss against 2.1859e-8 at tt), so a copy that adds the full drawn ``sw_activecd`` shifts the corner twice.
     - high
     - The die draw at ff and ss is taken about the corner's nominal, and the pass-gate copy adds only the deviation of the critical dimensions from it.
     - ``test_special_nfet_copy`` at each process; ``test_nominal_copy_equals_the_kit`` (every device of the generated sections reads as under the kit's own section at the nominal, within 1e-9, at tt, ff and ss); ``test_die_draw_is_about_the_process_nominal``; ``test_nominal_sample_equals_the_loop`` (the nominal sample against the leakage loop of dlclkp_2 and dfrtp_4 at ff and ss, 25 and 125 C, within max(2%, 1 pA)); ``test_parameter_moves_its_devices`` at each process, both senses, with one listed miss: at ff, ``sw_activecd`` raised by 3 sigma moves the off nfet_01v8 by +0.64%, under the test's 1% bound for a response, because its leakage turns near the ff nominal (-2.7% at -3 sigma, +0.5% at +1 sigma)
   * - 29
     - The kit's schematic netlists have no junction geometry. Magic's extraction of dfrtp_4 reads 24 to 34% above the schematic at 125 C, and the bank in two states 37.5 and 39.7% higher, against the 12.5% between the hot and cold parking answers.
     - high
     - The bank is placed and routed, extracted with Magic, checked by netgen LVS and characterised again, and the parking answer is taken on it.
     - ``build/layout/lvs.txt`` before the extracted loop; ``tests/test_layout.py`` (two bits' D swapped and a net opened each fail the LVS); fault ``verilog_neighbour_data``; the report's comparison of the extracted bank with the schematic one; ``test_stripped_extracted_cell_equals_the_schematic_cell``. The extracted macro's Liberty, sign-off and playback are not built yet: row ``plan:next_release:extracted_bank``
   * - 30
     - OpenSTA 3.1 ignores ``k_temp_cell_leakage_power`` and ``scaling_factors`` in ``report_power``, and a linear factor cannot follow a rise of 19 to 27 times from 25 to 125 C.
     - medium
     - The derate is a table and a Tcl step that combines one scene per library temperature, not a Liberty attribute.
     - not built yet: the issue "The hot-sleep derate for the integrators' power sign-off"; row ``plan:next_release:hot_sleep_derate``
   * - 31
     - Magic names extracted subcircuits as the kit does. ngspice keeps the first definition and only warns of the second, so a direct run that includes the kit's cells first would simulate the schematic cells with a clean log.
     - medium
     - The extracted netlist gets its own subcircuit names, and every session refuses a log with "redefinition".
     - ``tests/test_ngspice.py`` (a second definition refused in a fresh and in a cached log, a kit cell under its own name refused beside the kit's cells); ``test_extraction_under_the_kit_names_is_refused_beside_the_kit`` and ``test_meter_runs_beside_the_kit_cells`` in ``tests/test_layout.py``; ``test_second_definition_is_a_direct_run_error`` for the direct runs
   * - 32
     - Log-linear interpolation on -40, 25, 100 and 125 C is 69.5% high at 62.5 C for dfrtp_4 ``RESET_B&CLK&D&!Q``, and on an eleven-point grid ``!RESET_B&CLK&D&!Q`` still misses by 2.10% at 112.5 C.
     - medium
     - The grid is refined until every state of every table meets the limit at the middle of every interval, the last one included, and direct runs of the bank's extreme states at the middles are a ``[[spec]]`` row.
     - not built yet: the issue "Leakage over a sleep profile, on a temperature grid proven between its points"; row ``plan:next_release:hot_sleep_derate``

Review of the Monte Carlo landing
---------------------------------

A reviewer who had no part in the work got the specification, the plan and commit b0fd7b8, and worked its cases in copies of the tree with ``pytest``, ngspice and ``signoff sim``. Four findings, each taken in before the landing.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Resolution
     - Covered by
   * - The sample 88 case of ``test_sound_sample_is_accepted`` could not fail: in the kit's mode its largest hold is 0.51 of its rail, so it passed with the hold limit planted back at one rail current, and the review rows cited it as the case that the old limit refused.
     - medium
     - Every case must now carry a hold above one rail current. Sample 88 runs without start-up lines, as it was found (1.042), and ff sample 10 at 25 C (3.127, the largest of the release draws) is added.
     - ``test_sound_sample_is_accepted`` (four cases, all failing under the fault ``hold_limit_one_rail``)
   * - The comparison of the best state between processes ignored the ranking's tie rule, so the report said that the best state at 125 C differs between tt and ff, although ff's best state is within 1.65% of tt's lowest.
     - medium
     - ``mcreport.compare_best`` takes every state within a tie of the lowest mean at each process, with that process's supply for the 1 pA floor, and says whether one state is among them at every process. The report's table lists the tied states, and ``doc/results.md`` says which processes share a tied state.
     - ``tests/test_mcreport.py`` (``test_compare_best_different_states_either_order`` just inside and just past the tie in both orders, ``test_compare_best_uses_each_process_supply``)
   * - The listed miss of ``test_parameter_moves_its_devices`` at ff (``sw_activecd`` at +3 sigma) stood nowhere but in the test, and it stopped at nfet_01v8, so the pass gate and the hvt PMOS were not judged in that case.
     - low
     - The miss is written in finding 28 above and in ``doc/results.md``. The test judges every device type before it fails, and the listed case must fail on nfet_01v8 alone.
     - ``test_parameter_moves_its_devices[ff-+-sw_activecd]`` (strict xfail)
   * - ``doc/results.md`` in commit b0fd7b8 pointed to a table of the ff and ss second simulation that was not there.
     - low
     - The table and the figures of the whole run of ``signoff/jolk_corners.toml`` are in the next commit.
     - ``doc/results.md`` (The ff and ss corners, Libraries and sign-off)

The reviewer found these sound: the generated ff and ss pass-gate copies add the deviation only, and every device of them reads as under the kit's section at the nominal; the ``.param`` lines of ``scripts/mc_direct.py`` move the drawn parameters exactly as ``alterparam`` and ``reset`` do; every other parameter, sense and device type at ff responds as listed; ``mc_direct`` agreed at all six points; a wrong master or slave hold in the bank's states is caught by the other node or by the ratio, and the rail-order cases of ``test_hold_limit`` fail a limit taken on the first, the least or the summed rail; a raw file of one process read as another is refused; CI runs no ff or ss Monte Carlo and a release runs both with U recomputed; and the figures of ``doc/results.md`` match the statistics and raw files.

Review of the extracted bank landing
------------------------------------

A reviewer who had no part in the work got the specification, the plan and the working tree of the landing (the layout, extraction and LVS, the extracted loop with ngspice's KLU solver, both bank sessions under one ``reset`` with holds booked to their rails, and the report), and worked its cases in a clean copy with ``pytest``, ngspice, OpenROAD, Magic and netgen. Six findings, each taken in before the landing.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Resolution
     - Covered by
   * - A stepped operating point changes the solver's state for the points after it under the same ``reset``. The extracted dfrtp_4 in ``RESET_B&!CLK&D&!Q`` under the default solver read 26.147 pW at 25 C, and 26.396 pW (+0.95%, VPWR +18%) at 25 C again after a stepped op at -40 C. In the extracted bank under the default solver every point after the first stepped one carried 1.2 to 1.5 pA of imbalance, refused at -40 to 100 C and passed at 125 C 0.04 to 0.06% above KLU. Refining only the stepped state could not repair the points after it, in the bank session and in the Monte Carlo alike.
     - medium
     - ``bank.solve_held`` settles every point up to the first stepped one, refines that point alone under resets of its own, and solves the points after it again in a new session, until none steps. The bank session and the Monte Carlo both use it.
     - ``test_solve_held_takes_each_point_from_the_session_that_settled_it`` (two runs, three steps in two passes), ``test_stepping_note_refines_the_state_and_solves_the_later_ones_again``, ``test_note_in_the_last_state_needs_no_second_pass``
   * - The report said that the schematic answer holds on the extracted netlist whenever both netlists flip, or neither does, even when their lowest states at 125 C differ.
     - medium
     - The answer holds only when the tied lowest (or highest) states of the two netlists share a state at 25 and at 125 C. Otherwise the report names both answers.
     - ``test_flip_to_another_hot_state_does_not_hold``, ``test_same_flip_holds``, ``test_neither_flips_but_the_states_differ``
   * - The build wrote a mismatch of the extracted cells' nodes into ``cells.txt`` and went on, and ngspice makes a new node of a hold placed on a node that does not exist, which reads exactly its held level and 0 A.
     - low
     - The extraction stops when an extracted cell differs from the kit's in ports, nodes or devices, and the bank session refuses a measurement netlist whose instances lack a held, free or stored node.
     - ``test_extracted_cells_unlike_the_kit_fail``, ``test_meter_netlist_without_a_probe_fails``, ``test_extracted_meter_has_every_probe``
   * - ``doc/results.md`` and this file had no record of the landing and no 2-core CI.
     - low
     - Both are written with the runs of the landing.
     - ``doc/results.md`` (Run times, The extracted bank)
   * - The parking section of the extracted bank said that its marked states are "not in the Liberty", and gave the Liberty's reading of them, although no Liberty of the extracted bank is written.
     - low
     - The section says that no Liberty is written for the extracted bank yet, and gives the readings for the schematic macro only.
     - ``test_report_sets_the_extracted_bank_beside_its_twin``
   * - ``report.twin_name`` paired extracted cell tables that no build writes.
     - low
     - Removed. The extracted cells are set beside the schematic cells from the extracted bank's instance rows.
     - ``test_report_sets_the_extracted_bank_beside_its_twin``

The reviewer found these sound: no hold held high carries a negative current and no booked rail turns negative in any of the 144 points of either tt session, the worst hold being 0.39 of its instance's largest rail; power does not depend on the booking; the meters are compared before the booking; a wrong master or slave level either fights through an open pass gate, which the ratio refuses, or shows on Q or GCLK; the schematic bank's gate and bit0 rows agree with the dlclkp_2 and dfrtp_4 loops within 0.01%, and the extracted bank's with a loop of the extracted cells within 0.012%, whichever bank state is taken; under the default solver the extracted bank at -40 C equals KLU within 1e-6 in the states before the first step; a clean copy builds the extracted table from nothing; ``lvs.txt`` is removed before each LVS and written only on a match, and the extracted loop depends on it; the planted fault ``verilog_neighbour_data`` fails ``make build/layout/lvs.txt`` with netgen's pin-matching failure; every session of ``jolk/`` and every direct run of ``scripts/`` refuses "redefinition", cached logs included.
