# Leakage report tests

from pathlib import Path

import pytest

from jolk import leakage, report
from jolk.ngspice import SimulationError

CASES = Path(__file__).parent / "cases" / "report"
LOW = "!CLK&!GATE&!GCLK"
HIGH = "CLK&GATE&GCLK"


def record(when, temp, power, currents):
    return {"cell": "sky130_fd_sc_hd__dlclkp_2", "corner": "tt", "when": when, "pattern": "M0=0",
            "temp": temp, "power": power, "currents": currents}


@pytest.fixture
def records():
    """Two states at two temperatures, the least power changing state between them."""
    return [
        record(LOW, 25.0, 7.2e-12, {"VPWR": 1.0e-12, "VGND": -3.95e-12, "VPB": 3.0e-12, "VNB": -5.0e-14}),
        record(LOW, 125.0, 1.98e-10, {"VPWR": 9.0e-11, "VGND": -1.098e-10, "VPB": 2.0e-11, "VNB": -2.0e-13}),
        record(HIGH, 25.0, 1.08e-11, {"VPWR": 2.0e-12, "VGND": -5.94e-12, "VPB": 4.0e-12, "VNB": -6.0e-14}),
        record(HIGH, 125.0, 1.35e-10, {"VPWR": 5.0e-11, "VGND": -7.47e-11, "VPB": 2.5e-11, "VNB": -3.0e-13}),
    ]


def table_rows(lines, header):
    """Rows of the markdown table under a header line, as dictionaries by column name."""
    start = lines.index(header)
    names = [name.strip() for name in header.strip("|").split("|")]
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append(dict(zip(names, (cell.strip() for cell in line.strip("|").split("|")))))
    return rows


# Least and greatest

@pytest.mark.parametrize("values", [
    {"A": 1.0e-11, "B": 2.0e-11},
    {"B": 2.0e-11, "A": 1.0e-11},
    {"A": 1.0e-11, "C": 1.5e-11, "B": 2.0e-11},
    {"B": 2.0e-11, "C": 1.5e-11, "A": 1.0e-11},
])
def test_lowest_and_highest(values):
    assert report.lowest(values) == "A"
    assert report.highest(values) == "B"


def test_lowest_and_highest_of_nothing_raise():
    with pytest.raises(ValueError):
        report.lowest({})
    with pytest.raises(ValueError):
        report.highest({})


# Cell section

def test_cell_section_states_per_temperature(records):
    lines = report.cell_section(records)
    print("\n".join(lines))
    assert lines[0] == "## sky130_fd_sc_hd__dlclkp_2 at tt"
    start = lines.index("| T (C) | lowest state | power (pW) | highest state | power (pW) |")
    assert lines[start + 2:start + 5] == [
        f"| 25 | `{LOW}` | 7.200 | `{HIGH}` | 10.800 |",
        f"| 125 | `{HIGH}` | 135.000 | `{LOW}` | 198.000 |",
        "",
    ]

    # build the table again from the records in reverse order
    shuffled = report.cell_section(records[::-1])
    assert shuffled[shuffled.index(lines[start]) + 2:][:2] == lines[start + 2:start + 4]


def test_cell_section_rail_columns(records):
    lines = report.cell_section(records)
    header = next(line for line in lines if line.startswith("| state |"))
    rows = table_rows(lines, header)
    assert len(rows) == 4
    for row, source in zip(rows, records):
        assert row["state"] == f"`{source['when']}`"
        assert float(row["T (C)"]) == source["temp"]
        assert float(row["power"]) == pytest.approx(source["power"] * 1e12, abs=1e-3)
        for rail in leakage.RAILS:
            assert float(row[rail]) == pytest.approx(source["currents"][rail] * 1e12, abs=1e-3), \
                f"column {rail} of {source['when']} at {source['temp']:g} C shows {row[rail]} pA"


def test_write_report(tmp_path):
    out = tmp_path / "report" / "leakage.md"
    report.write([CASES / "two_temps.csv"], out)
    lines = out.read_text().splitlines()
    assert lines[0] == "# Standby leakage"
    assert report.PAPER_NOTE in lines
    assert "## sky130_fd_sc_hd__dlclkp_2 at tt" in lines
    assert f"| 125 | `{HIGH}` | 135.000 | `{LOW}` | 198.000 |" in lines
    print(f"wrote {len(lines)} lines")


def test_write_report_without_table_raises(tmp_path):
    with pytest.raises(SimulationError, match="missing leakage table"):
        report.write([tmp_path / "dlclkp_2.csv"], tmp_path / "leakage.md")
    assert not (tmp_path / "leakage.md").exists()
