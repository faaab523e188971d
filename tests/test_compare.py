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
          f"error {row.error_pct:.4f}% against {expected:.4f}% by hand")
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
