# OpenSTA with mixed data

`opensta.csv` is a hand-written table in the form that `python -m jolk.sta --mixed ... --csv` writes, for the report tests in `tests/test_sta_mixed.py`. Its powers are made up so that the percentages can be worked by hand.

| state | T (C) | OpenSTA (W) | composed (W) | cell_leakage_power (W) | OpenSTA against composed |
|---|---|---|---|---|---|
| mixed_enabled | 25 | 2.5e-10 | 2.0e-10 | 2.5e-10 | +25.0% |
| mixed_idle | 125 | 3.0e-09 | 4.0e-09 | 3.0e-09 | -25.0% |

Every OpenSTA figure equals its row's `cell_leakage_power`, as OpenSTA gives when no `when` group matches.
