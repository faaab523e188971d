# OpenSTA mixed-data tests

import csv
import subprocess
import sys
from pathlib import Path

import pytest

from jolk import bank, leakage, report, sta
from jolk.bank import Pattern
from jolk.report import ReportError
from jolk.sta import StaError
from test_report import table_rows
from test_sta import LOWEST, REPO, SAMPLE

CASES = Path(__file__).resolve().parent / "cases" / "sta_mixed"
OPENSTA_TABLE = CASES / "opensta.csv"
NO_MACRO = Path(__file__).resolve().parent / "cases" / "sta" / "no_macro.lib"

# mixed_enabled of tests/cases/playback/states.csv: D 11001010 and Q 01010011, bit 0 first
MIXED_ENABLED = Pattern(0, 1, 1, 1, (1, 1, 0, 0, 1, 0, 1, 0), (0, 1, 0, 1, 0, 0, 1, 1))
MIXED_ENABLED_WHEN = ("!CLK&EN&RESET_B&D0&D1&!D2&!D3&D4&!D5&D6&!D7"
                      "&!Q0&Q1&!Q2&Q3&!Q4&!Q5&Q6&Q7")
UNIFORM = Pattern(0, 1, 1, 1, (0,) * 8, (1,) * 8)
HEADER = "name,CLK,EN,M0,RESET_B,D,Q\n"
GOOD_ROW = "mixed_enabled,0,1,1,1,11001010,01010011\n"

# cell_leakage_power of jolk_regbank8 in the sample is 2.001824e-01 in leakage_power_unit 1nW:
#   2.001824e-01 nW * 1e-9 W/nW = 2.001824e-10 W
CELL_LEAKAGE_W = 2.001824e-10

# Made-up instance powers, power = (10 * code + index + 1) pW, where
#   code = 32 CLK + 16 EN + 8 M0 + 4 RESET_B + 2 D + Q of the uniform state (0 to 63)
#   index is the place in bank.INSTANCES (gate 0, bit k at k + 1)
# so no two rows are alike. For MIXED_ENABLED at 25 C:
#   gate in !CLK&EN&M0&RESET_B&!D&!Q, code 16 + 8 + 4 = 28:   10 * 28 + 0 + 1 = 281 pW
#   bit k, code 28 + 2 D_k + Q_k:   10 * 28 + 20 D_k + 10 Q_k + (k + 1) + 1 = 282 + 20 D_k + 10 Q_k + k
#   D high on bits 0, 1, 4, 6 (4 bits), Q high on bits 1, 3, 6, 7 (4 bits), k from 0 to 7 sums to 28
#   bits: 8 * 282 + 20 * 4 + 10 * 4 + 28 = 2256 + 80 + 40 + 28 = 2404 pW
#   total: 281 + 2404 = 2685 pW = 2.685e-9 W
COMPOSED_W = 2.685e-9


def code(state):
    return 32 * state.clock + 16 * state.enable + 8 * state.latch + 4 * state.reset_b + 2 * state.data + state.stored


@pytest.fixture(scope="module")
def instances(tmp_path_factory):
    rows = []
    for state in bank.bank_states():
        for index, instance in enumerate(bank.INSTANCES):
            power = (10 * code(state) + index + 1) * 1e-12
            currents = {rail: 0.0 for rail in leakage.RAILS}
            currents["VPWR"] = power / 1.8
            rows.append({"state": state.label, "temp": 25.0, "instance": instance, "currents": currents,
                         "power": power})
    assert len(rows) == 36 * 9
    assert len({row["power"] for row in rows}) == len(rows)
    path = tmp_path_factory.mktemp("instances") / "jolk_regbank8.instances.csv"
    bank.write_instances(rows, path)
    print(f"wrote {len(rows)} made-up instance rows to {path}")
    return path


@pytest.fixture(scope="module")
def mixed_enabled(instances, tmp_path_factory):
    print(f"running OpenSTA on {SAMPLE.name} in mixed_enabled")
    result = sta.mixed(SAMPLE, instances, MIXED_ENABLED, tmp_path_factory.mktemp("sta"))
    print(f"  OpenSTA {result['opensta']:.6e} W, composed {result['composed']:.6e} W")
    return result


def written_file(tmp_path, text, name="states.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def run_command(*arguments):
    command = [sys.executable, "-m", "jolk.sta", *arguments]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True, timeout=300, check=False)
    print(result.stdout + result.stderr)
    return result


# When string of a pattern

def test_pattern_when_by_hand():
    print("writing the when string of mixed_enabled")
    assert sta.pattern_when(MIXED_ENABLED) == MIXED_ENABLED_WHEN


# State list

def test_committed_list_reads():
    print(f"reading {sta.PATTERNS}")
    patterns = sta.read_patterns(sta.PATTERNS)
    assert patterns["mixed_enabled"] == MIXED_ENABLED
    assert all(len(pattern.data) == len(pattern.stored) == bank.BITS for pattern in patterns.values())


def test_good_row_reads(tmp_path):
    print("reading a one-row list")
    assert sta.read_patterns(written_file(tmp_path, HEADER + GOOD_ROW)) == {"mixed_enabled": MIXED_ENABLED}


@pytest.mark.parametrize("text, message", [
    ("name,CLK,EN,M0,RESET_B,Q,D\n" + GOOD_ROW, "header"),
    (HEADER + "mixed_enabled,0,1,1,1,11001012,01010011\n", "cannot read the row"),
    (HEADER + "mixed_enabled,2,1,1,1,11001010,01010011\n", "cannot read the row"),
    (HEADER + "mixed_enabled,0,1,1,1,1100101,01010011\n", "cannot read the row"),
    (HEADER + "mixed_enabled,0,1,1,1,11001010,010100111\n", "cannot read the row"),
    (HEADER + GOOD_ROW + GOOD_ROW, "cannot read the row"),
    (HEADER + "mixed_enabled,0,1,1,1,11001010\n", "cannot read the row"),
    ("", "header"),
    (HEADER, "no states"),
], ids=["wrong_header", "digit_2_in_D", "digit_2_in_CLK", "seven_digits", "nine_digits", "duplicate_name",
        "short_row", "empty", "header_only"])
def test_garbled_list_fails(tmp_path, text, message):
    print(f"reading a list: {text!r}")
    with pytest.raises(StaError, match=message):
        sta.read_patterns(written_file(tmp_path, text))


def test_row_with_an_extra_field_fails(tmp_path):
    print("reading a row with a field past Q")
    with pytest.raises(StaError, match="cannot read the row"):
        sta.read_patterns(written_file(tmp_path, HEADER + GOOD_ROW.rstrip("\n") + ",1\n"))


def test_missing_list_fails(tmp_path):
    print("reading a list that does not exist")
    with pytest.raises(StaError, match="missing state list"):
        sta.read_patterns(tmp_path / "none.csv")


# OpenSTA against the composition

def test_opensta_gives_cell_leakage_power(mixed_enabled):
    print("comparing OpenSTA's figure in mixed_enabled with cell_leakage_power")
    assert mixed_enabled["when"] == MIXED_ENABLED_WHEN
    assert mixed_enabled["temp"] == 25.0
    assert mixed_enabled["cell_leakage"] == pytest.approx(CELL_LEAKAGE_W, rel=1e-9)
    assert mixed_enabled["opensta"] == pytest.approx(CELL_LEAKAGE_W, rel=1e-6)


def test_composed_is_the_hand_sum(mixed_enabled):
    print("comparing the composed value of mixed_enabled with the hand sum")
    assert mixed_enabled["composed"] == pytest.approx(COMPOSED_W, rel=1e-9)


@pytest.mark.parametrize("enable, latch", [(0, 1), (1, 0)])
def test_latch_unlike_enable_with_clock_high_is_refused(instances, tmp_path, enable, latch):
    print(f"refusing CLK high with EN {enable} and M0 {latch}")
    pattern = Pattern(1, enable, latch, 1, MIXED_ENABLED.data, MIXED_ENABLED.stored)
    with pytest.raises(StaError, match="gate latch differs from EN"):
        sta.mixed(SAMPLE, instances, pattern, tmp_path)
    assert not (tmp_path / sta.LOG).exists()


def test_uniform_pattern_fails_when_no_match_is_wanted(instances, tmp_path):
    print("running mixed on a uniform pattern, which one group matches")
    with pytest.raises(StaError, match="1 leakage_power groups match .*, not 0"):
        sta.mixed(SAMPLE, instances, UNIFORM, tmp_path)


# Match count

def test_mixed_when_matches_no_group(tmp_path):
    print("parking mixed_enabled with one match wanted")
    with pytest.raises(StaError, match="0 leakage_power groups match .*, not 1"):
        sta.park(SAMPLE, MIXED_ENABLED_WHEN, tmp_path, matched=1)


def test_match_count_of_two_is_refused(tmp_path):
    print("parking the lowest uniform state with JOLK_MATCH 2")
    with pytest.raises(StaError, match='JOLK_MATCH is "2", not 0 or 1'):
        sta.park(SAMPLE, bank.state_of_label(LOWEST).when, tmp_path, matched=2)


# Cell leakage of the macro

def sample_edited(tmp_path, new_line):
    old_line = "    cell_leakage_power : 2.001824e-01;\n"
    header = 'cell ("jolk_regbank8") {\n    area : 248.988800;\n'
    text = SAMPLE.read_text()
    assert text.count(header + old_line) == 1
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(header + old_line, header + new_line))
    return path


def test_cell_leakage_of_the_sample():
    print("reading cell_leakage_power of the macro in the sample")
    assert sta.cell_leakage(SAMPLE) == pytest.approx(CELL_LEAKAGE_W, rel=1e-9)


def test_library_without_the_macro_fails():
    print(f"reading cell_leakage_power from {NO_MACRO.name}")
    with pytest.raises(StaError, match="no cell jolk_regbank8"):
        sta.cell_leakage(NO_MACRO)


@pytest.mark.parametrize("line, message", [
    ("", "no readable cell_leakage_power"),
    ("    cell_leakage_power : 0.0;\n", "cell_leakage_power 0.0 W"),
], ids=["left_out", "zero"])
def test_unusable_cell_leakage_fails(tmp_path, line, message):
    print(f"reading a macro with cell_leakage_power line {line.strip()!r}")
    with pytest.raises(StaError, match=message):
        sta.cell_leakage(sample_edited(tmp_path, line))


# Command line

def test_command_writes_the_table(instances, tmp_path):
    print("writing the table of mixed_enabled from the command line")
    out = tmp_path / "mixed.csv"
    result = run_command("--liberty", str(SAMPLE), "--mixed", "mixed_enabled", "--instances", str(instances),
                         "--out", str(tmp_path / "run"), "--csv", str(out))
    assert result.returncode == 0
    with out.open(newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows == [["name", "when", "temp_C", "opensta_W", "composed_W", "cell_leakage_W"],
                    ["mixed_enabled", MIXED_ENABLED_WHEN, "25", "2.001824e-10", "2.685000e-09", "2.001824e-10"]]


def test_command_fails_on_an_unknown_name(instances, tmp_path):
    print("asking the command line for a state that is not listed")
    out = tmp_path / "mixed.csv"
    result = run_command("--liberty", str(SAMPLE), "--mixed", "nowhere", "--instances", str(instances),
                         "--out", str(tmp_path / "run"), "--csv", str(out))
    assert result.returncode == 1
    assert "no state nowhere" in result.stderr
    assert not out.exists()


def test_command_fails_without_instances(tmp_path):
    print("running --mixed without --instances")
    result = run_command("--liberty", str(SAMPLE), "--mixed", "mixed_enabled", "--out", str(tmp_path / "run"))
    assert result.returncode == 1
    assert "--mixed needs --instances" in result.stderr


def test_command_fails_without_a_state(tmp_path):
    print("running the command line with neither --state nor --mixed")
    result = run_command("--liberty", str(SAMPLE), "--out", str(tmp_path / "run"))
    assert result.returncode == 1
    assert "give a --state or a --mixed state" in result.stderr


# Report section

TABLE_HEADER = ("| state | T (C) | OpenSTA (pW) | composed (pW) | OpenSTA against composed | "
                "cell_leakage_power (pW) |")
FALLBACK_TEXT = "OpenSTA reported the cell's `cell_leakage_power`"
NOT_FALLBACK_TEXT = "OpenSTA's figures are not all the cell's `cell_leakage_power`"


def table_with(tmp_path, row, column, value):
    with OPENSTA_TABLE.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    rows[row][column] = value
    path = tmp_path / "opensta.csv"
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=report.OPENSTA_COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    return path


def test_section_table_by_hand():
    print(f"writing the OpenSTA section from {OPENSTA_TABLE.name}")
    lines = report.opensta_section([OPENSTA_TABLE])
    print("\n".join(lines))

    # 250 pW against 200 pW: 250 / 200 - 1 = +25.0%; 3000 pW against 4000 pW: 3000 / 4000 - 1 = -25.0%
    assert table_rows(lines, TABLE_HEADER) == [
        {"state": "mixed_enabled", "T (C)": "25", "OpenSTA (pW)": "250.000", "composed (pW)": "200.000",
         "OpenSTA against composed": "+25.0%", "cell_leakage_power (pW)": "250.000"},
        {"state": "mixed_idle", "T (C)": "125", "OpenSTA (pW)": "3000.000", "composed (pW)": "4000.000",
         "OpenSTA against composed": "-25.0%", "cell_leakage_power (pW)": "3000.000"},
    ]
    text = "\n".join(lines)
    assert FALLBACK_TEXT in text and NOT_FALLBACK_TEXT not in text


@pytest.mark.parametrize("share, fallback", [(1 + 2e-6, False), (1 - 2e-6, False),
                                             (1 + 0.5e-6, True), (1 - 0.5e-6, True)])
@pytest.mark.parametrize("row", [0, 1])
def test_section_fallback_limit(tmp_path, row, share, fallback):
    print(f"writing the OpenSTA section with row {row} at {share!r} times cell_leakage_power")
    mean = (2.5e-10, 3.0e-9)[row]
    text = "\n".join(report.opensta_section([table_with(tmp_path, row, "opensta_W", f"{mean * share:.9e}")]))
    assert (FALLBACK_TEXT in text) is fallback
    assert (NOT_FALLBACK_TEXT in text) is not fallback


@pytest.mark.parametrize("column, value", [("opensta_W", "nan"), ("composed_W", "0"), ("temp_C", "hot")])
def test_section_refuses_an_unusable_row(tmp_path, column, value):
    print(f"writing the OpenSTA section with {column} {value}")
    with pytest.raises(ReportError, match="cannot read the row"):
        report.opensta_section([table_with(tmp_path, 1, column, value)])


def test_section_refuses_a_wrong_header(tmp_path):
    print("writing the OpenSTA section from a table with composed_W and opensta_W swapped")
    text = OPENSTA_TABLE.read_text().replace("opensta_W,composed_W", "composed_W,opensta_W", 1)
    with pytest.raises(ReportError, match="header"):
        report.opensta_section([written_file(tmp_path, text, "opensta.csv")])


def test_section_refuses_a_missing_table(tmp_path):
    print("writing the OpenSTA section from a table that does not exist")
    with pytest.raises(ReportError, match="missing OpenSTA table"):
        report.opensta_section([tmp_path / "none.csv"])
