# Kit comparison tests

import json
from pathlib import Path

import pytest

from jolk import cli, compare, kit
from jolk.compare import ComparisonError, Row

CASES = Path(__file__).parent / "cases" / "compare"
DLCLKP = "sky130_fd_sc_hd__dlclkp_2"
CORNER = "tt_025C_1v80"


def rows_of(cell, errors, kit_power=10.0e-12):
    """Rows whose errors are the given percentages, half of them under the kit and half over."""
    rows = []
    for index, error in enumerate(errors):
        sign = 1.0 if index % 2 == 0 else -1.0
        rows.append(Row(cell, f"S{index}", kit_power * (1.0 + sign * error / 100.0), kit_power))
    return rows


def edited(tmp_path, old, new):
    text = (CASES / "dlclkp_2_12pW.csv").read_text()
    assert old in text
    path = tmp_path / "dlclkp_2.csv"
    path.write_text(text.replace(old, new))
    return path


# Hand calculation against the kit

def test_error_of_one_state_by_hand():
    rows = compare.error_rows(CORNER, [CASES / "dlclkp_2_12pW.csv"])
    assert len(rows) == 6
    row = next(row for row in rows if row.when == "!CLK&GATE&!GCLK")

    # value 0.0084447 nW in sky130_fd_sc_hd__tt_025C_1v80.lib, cell sky130_fd_sc_hd__dlclkp_2
    kit_w = 0.0084447e-9
    ours_w = 12.0e-12
    expected = 100.0 * abs(ours_w - kit_w) / kit_w
    print(f"{row.when}: ours {row.ours * 1e12:.4f} pW, kit {row.kit * 1e12:.4f} pW, "
          f"error {row.error_pct:.4f}% against {expected:.4f}% from the hand calculation")
    assert row.cell == DLCLKP
    assert row.ours == pytest.approx(ours_w, rel=1e-9)
    assert row.kit == pytest.approx(kit_w, rel=1e-9)
    assert row.error_pct == pytest.approx(expected, rel=1e-6)


# Cell medians and the limit

@pytest.mark.parametrize("median, dropped", [(49.9, False), (50.1, True)])
def test_cell_median_at_limit(median, dropped):
    rows = rows_of("cell_a", [10.0, median, 90.0])
    assert compare.cell_medians(rows)["cell_a"] == pytest.approx(median, rel=1e-9)
    print(f"cell_a median {median}%: left out {dropped}")
    assert ("cell_a" in compare.left_out(rows)) == dropped


@pytest.mark.parametrize("error, dropped", [(49.9, False), (50.1, True)])
@pytest.mark.parametrize("ours_over_kit", [True, False])
def test_single_state_at_limit_both_directions(error, dropped, ours_over_kit):
    sign = 1.0 if ours_over_kit else -1.0
    rows = [Row("cell_a", "S0", 10.0e-12 * (1.0 + sign * error / 100.0), 10.0e-12)]
    assert rows[0].error_pct == pytest.approx(error, rel=1e-9)
    assert ("cell_a" in compare.left_out(rows)) == dropped


@pytest.mark.parametrize("dropped_first", [True, False])
def test_left_out_names_only_the_cell_past_limit(dropped_first):
    kept = rows_of("cell_kept", [10.0, 20.0, 30.0])
    dropped = rows_of("cell_dropped", [100.0, 200.0, 300.0])
    rows = dropped + kept if dropped_first else kept + dropped
    assert compare.left_out(rows) == {"cell_dropped": pytest.approx(200.0, rel=1e-9)}


# Exactly at the limit, which "at most 50%" passes

KIT_EXACT_W = 2.0 ** -37


def exact_rows(cell, factors):
    """Rows whose power is the kit's times a factor; powers of two keep 50% exact in floating point."""
    return [Row(cell, f"S{index}", KIT_EXACT_W * factor, KIT_EXACT_W) for index, factor in enumerate(factors)]


@pytest.mark.parametrize("factor", [1.5, 0.5])
def test_state_exactly_at_limit_is_no_miss(factor):
    rows = exact_rows("cell_a", [factor])
    assert rows[0].error_pct == 50.0
    assert compare.misses(rows) == []
    text = "\n".join(compare.summary(CORNER, rows, gated=True))
    print(text)
    assert "more than 50% from the kit:\n\nnone" in text


@pytest.mark.parametrize("factor", [1.501, 0.499])
def test_state_just_past_limit_is_a_miss(factor):
    rows = exact_rows("cell_a", [factor])
    assert compare.misses(rows) == rows
    assert "- cell_a `S0`" in "\n".join(compare.summary(CORNER, rows, gated=True))


@pytest.mark.parametrize("factors", [[1.5, 1.5, 1.5], [1.25, 1.5, 3.0], [0.5, 0.5, 0.5], [3.0, 0.5, 1.0]])
def test_cell_median_exactly_at_limit_is_kept(factors):
    rows = exact_rows("cell_a", factors)
    assert compare.cell_medians(rows)["cell_a"] == 50.0
    print(f"errors {[row.error_pct for row in rows]}: left out {compare.left_out(rows)}")
    assert compare.left_out(rows) == {}


def test_corner_median_exactly_at_limit_passes():
    rows = exact_rows("cell_a", [1.5, 1.25, 3.0]) + exact_rows("cell_b", [0.5, 1.0, 0.25])
    assert compare.corner_median(rows) == 50.0
    assert compare.corner_failure(rows) is None


def test_corner_with_every_cell_left_out_fails():
    rows = exact_rows("cell_a", [1.501, 1.501, 1.0])
    assert compare.corner_failure(rows) == "no written state is left to compare"


@pytest.mark.parametrize("factors, bins", [
    ([1.0, 1.25, 1.5], [("0 to 25%", 2), ("25 to 50%", 1)]),
    ([1.251, 0.499], [("0 to 25%", 0), ("25 to 50%", 1), ("50 to 75%", 1)]),
    ([1.0], [("0 to 25%", 1)]),
])
def test_histogram_edges_count_below(factors, bins):
    rows = exact_rows("cell_a", factors)
    print(f"errors {[row.error_pct for row in rows]}")
    assert compare.histogram(rows) == bins


# Corner median

@pytest.mark.parametrize("dropped_first", [True, False])
def test_corner_median_over_kept_cells_only(dropped_first):
    kept = rows_of("cell_kept", [10.0, 20.0, 30.0])
    dropped = rows_of("cell_dropped", [100.0, 200.0, 300.0])
    rows = dropped + kept if dropped_first else kept + dropped

    # over all six states the median would be 65%
    median = compare.corner_median(rows)
    print(f"corner median {median:.3f}%")
    assert median == pytest.approx(20.0, rel=1e-9)


def test_corner_median_pools_states_of_kept_cells():
    rows = rows_of("cell_a", [10.0, 40.0]) + rows_of("cell_b", [30.0, 45.0, 48.0])
    assert compare.corner_median(rows) == pytest.approx(40.0, rel=1e-9)


def test_corner_median_with_every_cell_left_out_raises():
    rows = rows_of("cell_a", [60.0, 70.0, 80.0]) + rows_of("cell_b", [50.1])
    with pytest.raises(ComparisonError, match="no written state is left"):
        compare.corner_median(rows)


# Histogram

def test_histogram_bins():
    rows = rows_of("cell_a", [0.0, 24.9, 25.1, 60.0])
    assert compare.histogram(rows) == [("0 to 25%", 2), ("25 to 50%", 1), ("50 to 75%", 1)]


# Pairing with the kit's states

def test_state_missing_from_table_raises(tmp_path):
    text = (CASES / "dlclkp_2_12pW.csv").read_text().splitlines()
    path = tmp_path / "dlclkp_2.csv"
    path.write_text("\n".join(line for line in text if ",CLK&GATE&GCLK,M0=1,25," not in line) + "\n")
    with pytest.raises(ComparisonError, match=r"\['CLK&GATE&GCLK'\] and ours \[\] do not pair up"):
        compare.error_rows(CORNER, [path])


def test_state_unknown_to_kit_raises(tmp_path):
    path = edited(tmp_path, "CLK&GATE&GCLK,M0=1,25,", "CLK&GATE&!M0,M0=1,25,")
    with pytest.raises(ComparisonError, match=r"ours \['CLK&GATE&!M0'\] do not pair up"):
        compare.error_rows(CORNER, [path])


def test_state_twice_in_table_raises(tmp_path):
    # write the 25 C row of CLK&GATE&GCLK a second time with another power
    text = (CASES / "dlclkp_2_12pW.csv").read_text()
    line = next(line for line in text.splitlines() if ",CLK&GATE&GCLK,M0=1,25," in line)
    path = tmp_path / "dlclkp_2.csv"
    path.write_text(text + line.replace("1.200000e-11", "9.000000e-11") + "\n")
    with pytest.raises(ComparisonError):
        compare.error_rows(CORNER, [path])


# Records at the corner

def test_table_without_corner_temperature_raises():
    with pytest.raises(ComparisonError, match="no records at tt and 25 C"):
        compare.error_rows(CORNER, [CASES / "dlclkp_2_125C.csv"])


def test_table_of_other_process_raises():
    with pytest.raises(ComparisonError, match="no records at ff and -40 C"):
        compare.error_rows("ff_n40C_1v95", [CASES / "dlclkp_2_12pW.csv"])


def test_wrong_kit_raises(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        compare.error_rows(CORNER, [CASES / "dlclkp_2_12pW.csv"])


# Written decision

def test_decision_round_trip(tmp_path):
    rows = rows_of("cell_kept", [10.0, 20.0, 30.0]) + rows_of("cell_dropped", [100.0, 200.0, 300.0])
    compare.write(CORNER, rows, tmp_path, gated=True)
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        f"kit_{CORNER}.csv", f"kit_{CORNER}.json", f"kit_{CORNER}.md"]
    assert compare.cells_left_out(CORNER, tmp_path) == {"cell_dropped": pytest.approx(200.0, rel=1e-9)}


def test_decision_of_corner_kit_does_not_ship(tmp_path):
    assert compare.cells_left_out("tt_n40C_1v80", tmp_path) == {}


def test_missing_decision_raises(tmp_path):
    with pytest.raises(ComparisonError, match="is missing"):
        compare.cells_left_out(CORNER, tmp_path)


@pytest.mark.parametrize("text", [
    '{"corner": "tt_025C_1v80", "left_out": {',
    '{"corner": "tt_025C_1v80"}',
    '{"corner": "tt_025C_1v80", "left_out": ["sky130_fd_sc_hd__dfrtp_4"]}',
    '{"corner": "tt_025C_1v80", "left_out": {"sky130_fd_sc_hd__dfrtp_4": "high"}}',
    '{"corner": "tt_025C_1v80", "left_out": {"sky130_fd_sc_hd__dfrtp_4": null}}',
    '[]',
    '',
])
def test_garbled_decision_raises(tmp_path, text):
    (tmp_path / f"kit_{CORNER}.json").write_text(text)
    with pytest.raises(ComparisonError, match="cannot be read"):
        compare.cells_left_out(CORNER, tmp_path)


def test_decision_of_other_corner_raises(tmp_path):
    # copy a decision written for ff_n40C_1v95 into the place of the tt one
    decision = {"corner": "ff_n40C_1v95", "gated": True, "limit_pct": 50.0, "left_out": {}}
    (tmp_path / f"kit_{CORNER}.json").write_text(json.dumps(decision))
    with pytest.raises(ComparisonError):
        compare.cells_left_out(CORNER, tmp_path)


# Command line

def run(args, capsys):
    code = cli.main(["compare", *args])
    output = capsys.readouterr()
    print(output.out + output.err)
    return code, output.out + output.err


def test_command_passes_under_limit(tmp_path, capsys):
    code, output = run([str(CASES / "dlclkp_2_12pW.csv"), "--corner", CORNER, "--out-dir", str(tmp_path)], capsys)
    assert code == 0
    assert "Median error over the written states: " in output
    assert compare.cells_left_out(CORNER, tmp_path) == {}


def test_command_fails_over_limit(tmp_path, capsys):
    # every state of the 30 pW table is more than 50% from the kit
    code, output = run([str(CASES / "dlclkp_2_30pW.csv"), "--corner", CORNER, "--out-dir", str(tmp_path)], capsys)
    assert code == 1
    assert f"kit comparison at {CORNER} failed" in output
    assert list(compare.cells_left_out(CORNER, tmp_path)) == [DLCLKP]


def test_command_reports_without_gate_at_100C(tmp_path, capsys):
    table = tmp_path / "dlclkp_2.csv"
    table.write_text((CASES / "dlclkp_2_30pW.csv").read_text().replace(",125,", ",100,"))
    code, output = run([str(table), "--corner", "tt_100C_1v80", "--out-dir", str(tmp_path)], capsys)
    assert code == 0
    assert "No Liberty is written at this point" in output


def test_command_rejects_corner_kit_does_not_ship(tmp_path, capsys):
    code, output = run([str(CASES / "dlclkp_2_12pW.csv"), "--corner", "tt_n40C_1v80", "--out-dir", str(tmp_path)],
                       capsys)
    assert code == 1
    assert "the kit ships no point tt_n40C_1v80" in output
    assert not list(tmp_path.iterdir())


# Medians over an even number of states

def test_corner_median_of_even_count_is_mean_of_middle_pair():
    rows = rows_of("cell_a", [10.0, 40.0]) + rows_of("cell_b", [20.0, 30.0])
    median = compare.corner_median(rows)
    print(f"errors 10, 20, 30, 40%: corner median {median:.3f}%")
    assert median == pytest.approx(25.0, rel=1e-9)


@pytest.mark.parametrize("errors, dropped", [([49.6, 50.2], False), ([49.8, 50.4], True)])
def test_even_cell_median_at_limit(errors, dropped):
    rows = rows_of("cell_a", errors)
    print(f"cell_a errors {errors}: median {compare.cell_medians(rows)['cell_a']:.3f}%")
    assert ("cell_a" in compare.left_out(rows)) == dropped


@pytest.mark.parametrize("factors", [[1.25, 1.75], [1.75, 1.25]])
def test_even_cell_median_exactly_at_limit_is_kept(factors):
    rows = exact_rows("cell_a", factors)
    assert compare.cell_medians(rows)["cell_a"] == 50.0
    assert compare.left_out(rows) == {}


# Every point the kit ships

def table_at(tmp_path, process, temp, power):
    """The 12 pW table moved to another process and temperature, with every state at one power."""
    lines = (CASES / "dlclkp_2_12pW.csv").read_text().splitlines()
    rows = [line.replace(",tt,", f",{process},").replace(",25,", f",{temp},").replace("1.200000e-11", power)
            for line in lines[1:] if ",25," in line]
    path = tmp_path / "dlclkp_2.csv"
    path.write_text("\n".join([lines[0], *rows]) + "\n")
    return path


@pytest.mark.parametrize("corner, process, temp", [
    ("tt_025C_1v80", "tt", "25"), ("ff_n40C_1v95", "ff", "-40"), ("ss_n40C_1v60", "ss", "-40")])
def test_command_gates_every_written_point(tmp_path, capsys, corner, process, temp):
    # 1 nW in every state is far above the kit at each of these points
    table = table_at(tmp_path, process, temp, "1.000000e-09")
    code, output = run([str(table), "--corner", corner, "--out-dir", str(tmp_path / "report")], capsys)
    assert code == 1
    assert f"kit comparison at {corner} failed" in output
    assert list(compare.cells_left_out(corner, tmp_path / "report")) == [DLCLKP]


@pytest.mark.parametrize("corner, process", [("tt_100C_1v80", "tt"), ("ff_100C_1v95", "ff"), ("ss_100C_1v60", "ss")])
def test_command_reports_every_100C_point(tmp_path, capsys, corner, process):
    table = table_at(tmp_path, process, "100", "1.000000e-09")
    code, output = run([str(table), "--corner", corner, "--out-dir", str(tmp_path / "report")], capsys)
    assert code == 0
    assert "No Liberty is written at this point" in output
    decision = json.loads((tmp_path / "report" / f"kit_{corner}.json").read_text())
    print(f"decision at {corner}: {decision}")
    assert decision["gated"] is False
    assert decision["left_out"] == {}


# Cells left out of ff_n40C_1v95 and ss_n40C_1v60 against the pending list. The tables hold the -40 C rows
# of this project's ff and ss loops for dlclkp_2 (median 33.6% from the kit at ff, 28.3% at ss) and dlxtn_1
# (35.0% and 29.3%).

FF = "ff_n40C_1v95"
SS = "ss_n40C_1v60"
DLXTN = "sky130_fd_sc_hd__dlxtn_1"
CORNER_TABLES = {FF: [CASES / "dlclkp_2_ff_n40C.csv", CASES / "dlxtn_1_ff_n40C.csv"],
                 SS: [CASES / "dlclkp_2_ss_n40C.csv", CASES / "dlxtn_1_ss_n40C.csv"]}
FF_TABLES = CORNER_TABLES[FF]
LISTED = sorted(compare.LISTED)


def test_both_release_points_are_listed():
    assert LISTED == [FF, SS]


def doubled_dlclkp(tmp_path, corner=FF):
    """The dlclkp_2 table with every power doubled, as in the case of a cell whose leakage doubled at ff."""
    lines = CORNER_TABLES[corner][0].read_text().splitlines()
    rows = [",".join(line.split(",")[:-1] + [f"{2 * float(line.split(',')[-1]):.6e}"]) for line in lines[1:]]
    path = tmp_path / "dlclkp_2.csv"
    path.write_text("\n".join([lines[0], *rows]) + "\n")
    return [path, CORNER_TABLES[corner][1]]


def pending_list(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# Open items\n\n" + "".join(f"{key}   {reason}\n" for key, reason in rows))
    return path


def corner_rows(tables, corner=FF):
    rows = compare.error_rows(corner, tables)
    print({cell: f"{median:.2f}%" for cell, median in compare.cell_medians(rows).items()})
    return rows


def ff_rows(tables):
    return corner_rows(tables, FF)


@pytest.mark.parametrize("corner", LISTED)
def test_listed_cells_equal_to_those_left_out_pass(tmp_path, capsys, corner):
    tables = doubled_dlclkp(tmp_path, corner)
    median = compare.left_out(corner_rows(tables, corner))[DLCLKP]
    pending = pending_list(tmp_path, (f"jolk_corners:liberty:{DLCLKP}/{corner}/present",
                                      f"left out of {corner}: its median error is {median:.1f}%"))
    assert compare.pending_mismatch(corner, corner_rows(tables, corner), pending) == []
    code, output = run([*map(str, tables), "--corner", corner, "--out-dir", str(tmp_path / "report"),
                        "--pending", str(pending)], capsys)
    assert code == 0
    assert f"the cells left out of {corner} are those that {pending} lists" in output


@pytest.mark.parametrize("corner", LISTED)
def test_cell_newly_left_out_fails(tmp_path, capsys, corner):
    # dlclkp_2 doubled is left out and the corner passes on dlxtn_1 alone, so only the list can fail it
    tables = doubled_dlclkp(tmp_path, corner)
    rows = corner_rows(tables, corner)
    assert compare.corner_failure(rows) is None
    pending = pending_list(tmp_path, ("plan:corner:nokit", "a row of another kind"))
    found = compare.pending_mismatch(corner, rows, pending)
    print(found)
    assert len(found) == 1 and f"{DLCLKP} is left out of {corner}" in found[0]
    code, output = run([*map(str, tables), "--corner", corner, "--out-dir", str(tmp_path / "report"),
                        "--pending", str(pending)], capsys)
    assert code == 1
    assert f"has no row jolk_corners:liberty:{DLCLKP}/{corner}/present" in output


@pytest.mark.parametrize("corner, median", [(FF, "33.59"), (SS, "28.31")])
def test_listed_cell_now_written_fails(tmp_path, capsys, corner, median):
    pending = pending_list(tmp_path, (f"jolk_corners:liberty:{DLCLKP}/{corner}/present", "left out: 131.7%"))
    found = compare.pending_mismatch(corner, corner_rows(CORNER_TABLES[corner], corner), pending)
    print(found)
    assert len(found) == 1 and f"its median error there is {median}%, within the 50% limit" in found[0]
    code, output = run([*map(str, CORNER_TABLES[corner]), "--corner", corner, "--out-dir", str(tmp_path / "report"),
                        "--pending", str(pending)], capsys)
    assert code == 1
    assert f"lists {DLCLKP} as left out of {corner}" in output


def test_listed_cell_without_table_fails(tmp_path):
    pending = pending_list(tmp_path, (f"jolk_corners:liberty:sky130_fd_sc_hd__dfrtp_4/{FF}/present", "131.7%"))
    found = compare.pending_mismatch(FF, ff_rows(FF_TABLES), pending)
    assert found == [f"{pending} lists sky130_fd_sc_hd__dfrtp_4 as left out of {FF}, but this comparison has "
                     f"no table of it"]


@pytest.mark.parametrize("key", [
    f"jolk:liberty:{DLCLKP}/{FF}/present",
    f"jolk_corners:liberty:{DLCLKP}/ss_n40C_1v60/present",
    f"jolk_corners:liberty:{DLCLKP}/ff_025C_1v95/present",
    f"jolk_corners:logic:{DLCLKP}/{FF}/present",
    f"jolk_corners:liberty:sky130_fd_sc_hd__*/tt_n40C_1v80/present",
])
def test_rows_of_another_configuration_corner_or_check_do_not_list(tmp_path, key):
    tables = doubled_dlclkp(tmp_path)
    pending = pending_list(tmp_path, (key, "left out: 181.2%"))
    assert compare.listed_left_out(FF, pending) == {}
    found = compare.pending_mismatch(FF, ff_rows(tables), pending)
    assert len(found) == 1 and "has no row" in found[0]


@pytest.mark.parametrize("corner", LISTED)
@pytest.mark.parametrize("item", ["*/{corner}/present", f"{DLCLKP}/*/present", "*", "*present",
                                  "sky130_fd_sc_hd__dlclkp_?/{corner}/present", "jolk_regbank8/*/present"])
def test_wildcard_row_fails(tmp_path, corner, item):
    key = f"jolk_corners:liberty:{item.format(corner=corner)}"
    pending = pending_list(tmp_path, (key, "left out"))
    with pytest.raises(ComparisonError, match="through a wildcard|leaves out the whole"):
        compare.pending_mismatch(corner, corner_rows(doubled_dlclkp(tmp_path, corner), corner), pending)


def test_wildcard_in_the_name_fails(tmp_path):
    pending = pending_list(tmp_path, (f"jolk_*:liberty:{DLCLKP}/{FF}/present", "left out"))
    with pytest.raises(ComparisonError, match="through a wildcard"):
        compare.pending_mismatch(FF, ff_rows(doubled_dlclkp(tmp_path)), pending)


@pytest.mark.parametrize("key", ["jolk_corners:liberty:ff_*/present", f"jolk_corners:liberty:{FF}/present"])
def test_whole_corner_row_fails(tmp_path, key):
    pending = pending_list(tmp_path, (key, "no lib"))
    with pytest.raises(ComparisonError, match=f"leaves out the whole of {FF}"):
        compare.pending_mismatch(FF, ff_rows(FF_TABLES), pending)


@pytest.mark.parametrize("corner", LISTED)
@pytest.mark.parametrize("stated", ["{above:.1f}%", "1{median:.1f}%", "{median:.1f}0%", "{median:.0f}%"])
def test_row_with_a_stale_median_fails(tmp_path, corner, stated):
    tables = doubled_dlclkp(tmp_path, corner)
    median = compare.left_out(corner_rows(tables, corner))[DLCLKP]
    reason = "left out: its median error is " + stated.format(median=median, above=median + 0.1)
    pending = pending_list(tmp_path, (f"jolk_corners:liberty:{DLCLKP}/{corner}/present", reason))
    found = compare.pending_mismatch(corner, corner_rows(tables, corner), pending)
    print(reason, found)
    assert len(found) == 1 and f"does not give its measured median {median:.1f}%" in found[0]


def test_row_with_two_decimals_passes(tmp_path):
    tables = doubled_dlclkp(tmp_path)
    median = compare.left_out(ff_rows(tables))[DLCLKP]
    pending = pending_list(tmp_path, (f"jolk_corners:liberty:{DLCLKP}/{FF}/present", f"median {median:.2f}%"))
    assert compare.pending_mismatch(FF, ff_rows(tables), pending) == []


def test_missing_pending_list_fails(tmp_path, capsys):
    with pytest.raises(ComparisonError, match="missing"):
        compare.pending_mismatch(FF, ff_rows(FF_TABLES), tmp_path / "pending")
    code, output = run([*map(str, FF_TABLES), "--corner", FF, "--out-dir", str(tmp_path / "report"),
                        "--pending", str(tmp_path / "pending")], capsys)
    assert code == 1


@pytest.mark.parametrize("text", [f"jolk_corners:liberty:{DLCLKP}/{FF}/present\n", "k a\nk b\n"])
def test_garbled_pending_list_fails(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(ComparisonError):
        compare.pending_mismatch(FF, ff_rows(FF_TABLES), path)


@pytest.mark.parametrize("corner", LISTED)
def test_gated_release_point_needs_the_pending_list(tmp_path, capsys, corner):
    code, output = run([*map(str, CORNER_TABLES[corner]), "--corner", corner, "--out-dir", str(tmp_path / "report")],
                       capsys)
    assert code == 1
    assert "needs the pending list" in output


def test_every_reason_is_printed(tmp_path, capsys):
    # Both cells tripled: both are left out, so the corner fails, and neither is listed
    paths = []
    for source in FF_TABLES:
        lines = source.read_text().splitlines()
        rows = [",".join(line.split(",")[:-1] + [f"{3 * float(line.split(',')[-1]):.6e}"]) for line in lines[1:]]
        paths.append(tmp_path / source.name)
        paths[-1].write_text("\n".join([lines[0], *rows]) + "\n")
    pending = pending_list(tmp_path, ("plan:corner:nokit", "a row of another kind"))
    code, output = run([*map(str, paths), "--corner", FF, "--out-dir", str(tmp_path / "report"),
                        "--pending", str(pending)], capsys)
    assert code == 1
    assert f"kit comparison at {FF} failed: no written state is left to compare" in output
    assert f"{DLCLKP} is left out of {FF}" in output and f"{DLXTN} is left out of {FF}" in output


def test_tt_point_is_left_to_signoff(tmp_path, capsys):
    # signoff itself fails a cell missing from tt_025C_1v80 unless a jolk: row lists it
    assert CORNER not in compare.LISTED
    code, output = run([str(CASES / "dlclkp_2_12pW.csv"), "--corner", CORNER, "--out-dir", str(tmp_path)], capsys)
    assert code == 0


def test_plain_cell_table_is_refused_by_the_gate():
    # inv_1 is run for the kit report only, so no gate may count it among the written cells
    plain = CASES.parent / "causes" / "plain" / "leakage" / "ff" / "inv_1.csv"
    with pytest.raises(ComparisonError, match="run for the kit report only"):
        compare.error_rows(FF, [plain, *FF_TABLES])
