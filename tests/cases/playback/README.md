# Playback states

`states.csv` lists the ten states of `jolk_regbank8` that `scripts/playback.py` runs directly and compares with the composed prediction. The leakage loop never runs them, because each one has mixed data or mixed stored values across the eight bits.

| column | meaning |
|---|---|
| name | the state's name in the playback's output |
| CLK, EN, RESET_B | pin levels |
| M0 | the gate latch, which equals EN while CLK is low |
| D | D0 to D7, D0 first |
| Q | Q0 to Q7, Q0 first |

Four states hold every Q high, because the pull-down of dfrtp_4 dominates there at 125 C. Two states hold RESET_B low with every Q low. The last state holds M0 high with EN low and CLK high, so no `when` string of the macro names it.

`macro.sp` holds the macro's wiring as `jolk.bank` writes it, and `cells.spice` includes it as the netlist that `signoff` hands to a bench. The tests use both to check that the bank built from the kit's cells is wired as the macro.
