# Leakage report tests

import struct
from pathlib import Path

import pytest

from jolk import cli, devices, leakage, report
from jolk.ngspice import SimulationError
from jolk.report import ReportError

CASES = Path(__file__).parent / "cases" / "report"
FLIP = CASES / "two_temps.csv"
TIE = CASES / "tie.csv"
LOWEST_FLIP = CASES / "lowest_flip.csv"
CELL = "sky130_fd_sc_hd__dlclkp_2"
LOW = "!CLK&!GATE&!GCLK"
MIDDLE = "CLK&!GATE&!GCLK"
HIGH = "CLK&GATE&GCLK"
RANKING = "| T (C) | lowest state | power (pW) | highest state | power (pW) | mean (pW) |"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def written(tmp_path, tables, devices=()):
    out = tmp_path / "report" / "leakage.md"
    report.write(tables, out, list(devices))
    lines = out.read_text().splitlines()
    print(f"wrote {len(lines)} lines to {out}")
    return out, lines


def table_rows(lines, header, start=0):
    """Rows of the markdown table under a header line, as dictionaries by column name."""
    first = lines.index(header, start)
    names = [name.strip() for name in header.strip("|").split("|")]
    rows = []
    for line in lines[first + 2:]:
        if not line.startswith("|"):
            break
        rows.append(dict(zip(names, (cell.strip() for cell in line.strip("|").split("|")))))
    return rows


def edited(tmp_path, source, old, new, name="dlclkp_2.csv"):
    text = source.read_text()
    assert old in text, f"{old!r} is not in {source.name}"
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == PNG_SIGNATURE, f"{path} is not a PNG"
    assert data[12:16] == b"IHDR"
    return struct.unpack(">II", data[16:24])


# Opening

def test_opening(tmp_path):
    _, lines = written(tmp_path, [FLIP])
    assert lines[0] == "# Standby leakage"
    assert lines.count(report.PAPER_NOTE) == 1
    assert report.PAPER_NOTE.count(". ") == 0 and report.PAPER_NOTE.endswith(".")
    mean_notes = [line for line in lines if "cell_leakage_power" in line]
    assert mean_notes == ["`cell_leakage_power` in the Liberty is the mean of the written states, "
                          "given in the mean column."]
    assert any("no more than 2% of the larger or 1 pA times the supply voltage" in line for line in lines)


# Ranking with a flip and with a tie

def test_flip_case(tmp_path):
    _, lines = written(tmp_path, [FLIP])
    assert f"| {CELL} | tt | yes | yes | resolved |" in lines
    start = lines.index(RANKING)
    assert len(table_rows(lines, RANKING)) == 2
    assert lines[start + 2:start + 4] == [
        f"| 25 | `{LOW}` | 7.200 | `{HIGH}` | 10.800 | 9.000 |",
        f"| 125 | `{HIGH}` | 135.000 | `{LOW}` | 198.000 | 166.500 |",
    ]


def test_tie_case(tmp_path):
    _, lines = written(tmp_path, [TIE])

    # 10.98 pW is within 1 pA at 1.8 V of 10.8 pW, and 275.4 pW within 2% of 279 pW
    assert f"| {CELL} | tt | no | no | resolved |" in lines
    start = lines.index(RANKING)
    assert len(table_rows(lines, RANKING)) == 2
    assert lines[start + 2:start + 4] == [
        f"| 25 | `{LOW}`, `{MIDDLE}` | 10.800, 10.980 | `{HIGH}` | 13.140 | 11.640 |",
        f"| 125 | `{MIDDLE}`, `{LOW}` | 275.400, 279.000 | `{HIGH}` | 342.180 | 298.860 |",
    ]


def test_order_within_a_tie_is_not_resolved(tmp_path):
    # 12.0 pW is within 1.8 pW of 10.8 pW, so at 25 C every state ties the lowest and the highest
    table = edited(tmp_path, TIE, "1.314000e-11", "1.200000e-11")
    _, lines = written(tmp_path, [table])
    assert f"| {CELL} | tt | no | no | 25 C |" in lines


def test_lowest_flip_only(tmp_path):
    _, lines = written(tmp_path, [LOWEST_FLIP])
    assert f"| {CELL} | tt | yes | no | resolved |" in lines
    start = lines.index(RANKING)
    assert lines[start + 2:start + 4] == [
        f"| 25 | `{LOW}` | 10.800 | `{HIGH}` | 21.600 | 15.600 |",
        f"| 125 | `{MIDDLE}` | 270.000 | `{HIGH}` | 450.000 | 360.000 |",
    ]


def test_rows_in_reverse_order(tmp_path):
    for source in (FLIP, TIE, LOWEST_FLIP):
        header, *rows = source.read_text().splitlines()
        reversed_table = tmp_path / f"reversed_{source.name}"
        reversed_table.write_text("\n".join([header] + rows[::-1]) + "\n")
        _, forward = written(tmp_path / "forward", [source])
        _, backward = written(tmp_path / "backward", [reversed_table])
        start, back_start = forward.index(RANKING), backward.index(RANKING)
        print(f"{source.name}: ranking rows equal with the rows reversed")
        assert backward[back_start:back_start + 5] == forward[start:start + 5]
        assert [line for line in backward if line.startswith(f"| {CELL} |")] == \
            [line for line in forward if line.startswith(f"| {CELL} |")]


# Rail table and the hand check

def test_rail_columns(tmp_path):
    _, lines = written(tmp_path, [TIE])
    header = next(line for line in lines if line.startswith("| state |"))
    rows = table_rows(lines, header)
    records = leakage.read_csv(TIE)
    assert len(rows) == len(records) == 6
    for row, source in zip(rows, records):
        assert row["state"] == f"`{source['when']}`"
        assert float(row["T (C)"]) == source["temp"]
        for rail in leakage.RAILS:
            assert float(row[rail]) == pytest.approx(source["currents"][rail] * 1e12, abs=1e-3), \
                f"column {rail} of {source['when']} at {source['temp']:g} C shows {row[rail]} pA"


def test_power_by_hand(tmp_path):
    _, lines = written(tmp_path, [TIE])
    rows = table_rows(lines, next(line for line in lines if line.startswith("| state |")))
    row = next(row for row in rows if row["state"] == f"`{HIGH}`" and row["T (C)"] == "25")

    # VPWR 0.4 pA, VPB 6.8 pA, CLK 0.05 pA and GATE 0.05 pA at 1.8 V, VGND and VNB at 0 V
    hand_pw = 1.8 * 0.4 + 1.8 * 6.8 + 1.8 * 0.05 + 1.8 * 0.05 + 0.0 * -7.2 + 0.0 * -0.1
    print(f"{HIGH} at 25 C: report {row['power']} pW, hand sum {hand_pw:.3f} pW")
    assert float(row["power"]) == pytest.approx(hand_pw, abs=1e-3)


# Plots

def test_plot_per_cell(tmp_path):
    out, lines = written(tmp_path, [TIE])
    plot = out.parent / "dlclkp_2.png"
    width, height = png_size(plot)
    print(f"{plot.name}: {width} x {height} pixels")
    assert width > 0 and height > 0
    assert "![Leakage power of dlclkp_2 by state at 25 and 125 C](dlclkp_2.png)" in lines
    assert sorted(path.name for path in out.parent.iterdir()) == ["dlclkp_2.png", "leakage.md"]


def test_plotted_values(tmp_path):
    table = report.load(TIE)
    figure = report.draw([table], tmp_path / "dlclkp_2.png")
    (axes,) = figure.axes
    series = {line.get_label(): list(line.get_ydata()) for line in axes.get_lines()}
    print(f"plotted series {sorted(series)}")
    assert axes.get_yscale() == "log"
    assert [label.get_text() for label in axes.get_xticklabels()] == [LOW, MIDDLE, HIGH]
    assert series["25 C"] == pytest.approx([10.8, 10.98, 13.14], rel=1e-9)
    assert series["125 C"] == pytest.approx([279.0, 275.4, 342.18], rel=1e-9)
    assert len(series) == 2


def test_one_plot_for_two_corners(tmp_path):
    ff_table = edited(tmp_path, FLIP, ",tt,", ",ff,", name="ff_dlclkp_2.csv")
    out, lines = written(tmp_path, [FLIP, ff_table])
    assert f"## {CELL} at tt" in lines and f"## {CELL} at ff" in lines
    assert f"| {CELL} | ff | yes | yes | resolved |" in lines
    assert lines.count("![Leakage power of dlclkp_2 by state at 25 and 125 C](dlclkp_2.png)") == 2
    png_size(out.parent / "dlclkp_2.png")
    assert sorted(path.name for path in out.parent.iterdir()) == ["dlclkp_2.png", "leakage.md"]


# Missing and garbled tables

def test_missing_table(tmp_path):
    with pytest.raises(SimulationError, match="missing leakage table"):
        report.write([tmp_path / "dlclkp_2.csv"], tmp_path / "leakage.md")
    assert not (tmp_path / "leakage.md").exists()


@pytest.mark.parametrize("old, new, error, message", [
    ("1.080000e-11\n", "nan\n", SimulationError, "cannot read the row"),
    ("1.490000e-10", "1.49e-10x", SimulationError, "cannot read the row"),
    (",power_W", ",power", SimulationError, "header lacks"),
    ("5.000000e-14,3.421800e-10\n", "5.000000e-14\n", SimulationError, "cannot read the row"),
    (",tt,CLK&GATE&GCLK,M0=1,25,", ",nokit,CLK&GATE&GCLK,M0=1,25,", ReportError, "one cell at one corner"),
    (",tt,", ",nokit,", ReportError, "unknown process corner 'nokit'"),
    ("CLK&GATE&GCLK,M0=1,125", "CLK&GATE&GCLK,M0=1,100", ReportError, "no row at 100 C"),
    (",125,", ",100,", ReportError, "no rows at 125 C"),
    ("!CLK&!GATE&!GCLK,M0=0,125", "CLK&!GATE&!GCLK,M0=0,125", ReportError, "listed twice"),
    ("1.080000e-11\n", "0.000000e+00\n", ReportError, "not above zero"),
    ("1.080000e-11\n", "-1.080000e-11\n", ReportError, "not above zero"),
], ids=["nan", "text", "header", "short_row", "two_corners", "nokit", "state_missing", "no_125C",
        "twice", "zero", "negative"])
def test_garbled_table(tmp_path, old, new, error, message):
    path = edited(tmp_path, TIE, old, new)
    with pytest.raises(error, match=message) as raised:
        report.write([path], tmp_path / "leakage.md")
    print(f"refused: {raised.value}")
    assert not (tmp_path / "leakage.md").exists()
    assert not (tmp_path / "dlclkp_2.png").exists()


def test_empty_table(tmp_path):
    path = tmp_path / "dlclkp_2.csv"
    path.write_text(TIE.read_text().splitlines()[0] + "\n")
    with pytest.raises(SimulationError, match="no rows"):
        report.write([path], tmp_path / "leakage.md")


def test_table_given_twice(tmp_path):
    with pytest.raises(ReportError, match="more than one table"):
        report.write([TIE, FLIP], tmp_path / "leakage.md")


# Device sections

def test_device_section_placed_in_its_cell(tmp_path, monkeypatch):
    read = []

    def section(path):
        read.append(path)
        return [f"### Devices from {path.parent.name}/{path.name}", ""]

    # Stand in for the device module, whose own tests read real device tables
    monkeypatch.setattr(devices, "report_section", section)
    ff_table = edited(tmp_path, FLIP, ",tt,", ",ff,", name="ff_dlclkp_2.csv")
    device_table = tmp_path / "devices" / "ff" / "dlclkp_2.csv"
    device_table.parent.mkdir(parents=True)
    device_table.write_text("")
    _, lines = written(tmp_path, [FLIP, ff_table], [device_table])

    assert read == [device_table]
    place = lines.index("### Devices from ff/dlclkp_2.csv")
    headings = [line for line in lines[:place] if line.startswith("## ")]
    print(f"device section under {headings[-1]!r}")
    assert headings[-1] == f"## {CELL} at ff"
    assert lines.index(RANKING, lines.index(f"## {CELL} at ff")) < place


def test_device_tables_twice(tmp_path):
    path = tmp_path / "devices" / "tt" / "dlclkp_2.csv"
    path.parent.mkdir(parents=True)
    path.write_text("")
    with pytest.raises(ReportError, match="for the same cell and corner"):
        report.write([TIE], tmp_path / "leakage.md", [path, path])


# Device tables the report refuses before reading them

def test_device_table_without_leakage_table(tmp_path):
    path = tmp_path / "devices" / "tt" / "dfrtp_4.csv"
    path.parent.mkdir(parents=True)
    path.write_text("")
    with pytest.raises(ReportError, match="has no leakage table of dfrtp_4 at tt"):
        report.write([TIE], tmp_path / "leakage.md", [path])


def test_missing_device_table(tmp_path):
    with pytest.raises(ReportError, match="missing device table"):
        report.write([TIE], tmp_path / "leakage.md", [tmp_path / "devices" / "tt" / "dlclkp_2.csv"])


# Command line

def test_command(tmp_path, capsys):
    out = tmp_path / "report" / "leakage.md"
    assert cli.main(["report", str(TIE), "--out", str(out)]) == 0
    assert f"jolk: report -> {out}" in capsys.readouterr().out
    assert out.is_file() and (out.parent / "dlclkp_2.png").is_file()

    garbled = edited(tmp_path, TIE, ",tt,", ",nokit,")
    assert cli.main(["report", str(garbled), "--out", str(tmp_path / "other.md")]) == 1
    assert "unknown process corner 'nokit'" in capsys.readouterr().err
