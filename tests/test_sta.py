# OpenSTA sleep power tests

import stat
from pathlib import Path

import pytest

from jolk import bank, consistency, sta
from jolk.sta import StaError

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "sta"
SAMPLE = REPO / "lib" / "jolk__tt_025C_1v80.lib"

LOWEST = "CLK&EN&M0&RESET_B&!D&Q"
HIGHEST = "CLK&EN&M0&RESET_B&D&!Q"
LOWEST_Q_LOW = "CLK&EN&M0&RESET_B&!D&!Q"

# Values of lib/jolk__tt_025C_1v80.lib, leakage_power_unit 1nW:
#   LOWEST        CLK&EN&RESET_B&!D0..!D7&Q0..Q7    1.456248e-01 nW * 1e-9 W/nW = 1.456248e-10 W
#   HIGHEST       CLK&EN&RESET_B&D0..D7&!Q0..!Q7    2.431869e-01 nW * 1e-9 W/nW = 2.431869e-10 W
#   LOWEST_Q_LOW  CLK&EN&RESET_B&!D0..!D7&!Q0..!Q7  1.782101e-01 nW * 1e-9 W/nW = 1.782101e-10 W
# cell_leakage_power is 2.001824e-01 nW, the figure OpenSTA gives when no when group matches.
WRITTEN_W = {LOWEST: 1.456248e-10, HIGHEST: 2.431869e-10, LOWEST_Q_LOW: 1.782101e-10}
FALLBACK_W = 2.001824e-10


@pytest.fixture(scope="module")
def reported(tmp_path_factory):
    done = {}

    def get(label):
        if label not in done:
            print(f"running OpenSTA on {SAMPLE.name} in {label}")
            done[label] = sta.sleep_power(SAMPLE, label, tmp_path_factory.mktemp("sta"))
            print(f"  {done[label]:.6e} W")
        return done[label]

    return get


def sample_with(tmp_path, old_when, copies):
    """The sample with the macro's group for old_when written the given number of times."""
    text = SAMPLE.read_text()
    group = (f'    leakage_power () {{\n        when : "{old_when}";\n        value : 1.456248e-01;\n'
             f'        related_pg_pin : "VPWR";\n    }}\n')
    assert text.count(group) == 1
    path = tmp_path / f"copies_{copies}.lib"
    path.write_text(text.replace(group, group * copies))
    return path


def fake_sta(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "sta"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", str(folder))


# Written extremes of the sample

def test_lowest_and_highest_are_the_written_extremes():
    print("finding the least and greatest leakage groups of the macro in the sample")
    written = consistency.library_cells(SAMPLE)[3][bank.NAME]
    assert len(written) == 24
    lowest = min(written, key=written.get)
    highest = max(written, key=written.get)
    assert bank.state_of_when(lowest).label == LOWEST
    assert bank.state_of_when(highest).label == HIGHEST


@pytest.mark.parametrize("label", [LOWEST, HIGHEST, LOWEST_Q_LOW])
def test_liberty_figure_is_the_written_value(label):
    print(f"reading the Liberty figure of {label}")
    assert sta.liberty_power(SAMPLE, label) == pytest.approx(WRITTEN_W[label], rel=1e-9)


# OpenSTA against the written values

@pytest.mark.parametrize("label", [LOWEST, HIGHEST])
def test_opensta_matches_the_written_value(reported, label):
    print(f"comparing OpenSTA with the written value in {label}")
    assert sta.relative_difference(reported(label), WRITTEN_W[label]) <= sta.LIMIT


def test_lowest_and_highest_differ(reported):
    print("checking that the lowest and highest states give different figures")
    assert not sta.agrees(reported(LOWEST), reported(HIGHEST))
    assert not sta.agrees(reported(HIGHEST), reported(LOWEST))


def test_q_parked_low_gives_its_own_state(reported):
    print("parking Q low instead of high in the lowest state")
    swapped = reported(LOWEST_Q_LOW)
    assert sta.agrees(swapped, WRITTEN_W[LOWEST_Q_LOW])
    assert not sta.agrees(swapped, WRITTEN_W[LOWEST])
    assert not sta.agrees(swapped, FALLBACK_W)


# States that cannot be parked

def test_latch_unlike_enable_is_refused(tmp_path):
    print("refusing a label whose gate latch differs from EN")
    label = "CLK&!EN&M0&RESET_B&!D&Q"
    with pytest.raises(StaError, match="cannot be parked through the pins"):
        sta.liberty_when(label)
    with pytest.raises(StaError, match="cannot be parked through the pins"):
        sta.sleep_power(SAMPLE, label, tmp_path)
    assert not (tmp_path / sta.LOG).exists()


@pytest.mark.parametrize("label", ["CLK&EN&M0&RESET_B&!D", "CLK&EN&M0&RESET_B&!D&Q&Q", "CLK&EN&M0&RESET_B&~D&Q",
                                   "CLK&EN&M0&RESET_B&!D&Q7", "", "!CLK&EN&M0&!RESET_B&!D&Q"])
def test_garbled_or_unknown_label_is_refused(tmp_path, label):
    print(f"refusing the label {label!r}")
    with pytest.raises(StaError, match="cannot read the state label"):
        sta.sleep_power(SAMPLE, label, tmp_path)
    assert not (tmp_path / sta.LOG).exists()


def test_state_that_matches_no_group_fails(tmp_path):
    print("parking a state whose group is left out, where OpenSTA would give cell_leakage_power")
    path = sample_with(tmp_path, bank.state_of_label(LOWEST).when, 0)
    with pytest.raises(StaError, match="0 leakage_power groups match"):
        sta.sleep_power(path, LOWEST, tmp_path / "run")


def test_state_that_matches_two_groups_fails(tmp_path):
    print("parking a state whose group is written twice")
    path = sample_with(tmp_path, bank.state_of_label(LOWEST).when, 2)
    with pytest.raises(StaError, match="2 leakage_power groups match"):
        sta.park(path, bank.state_of_label(LOWEST).when, tmp_path / "run")


def test_unparked_pin_fails(tmp_path):
    print("parking a when string that leaves Q7 out")
    when = bank.state_of_label(LOWEST).when.removesuffix("&Q7")
    with pytest.raises(StaError, match="leaves Q7 unparked"):
        sta.park(SAMPLE, when, tmp_path)


def test_unknown_pin_fails(tmp_path):
    print("parking a when string that names a pin the macro does not have")
    with pytest.raises(StaError, match="names Q8"):
        sta.park(SAMPLE, bank.state_of_label(LOWEST).when + "&Q8", tmp_path)


# Missing inputs and tool

def test_missing_liberty_fails(tmp_path):
    print("running on a Liberty file that does not exist")
    with pytest.raises(StaError, match="missing"):
        sta.sleep_power(tmp_path / "none.lib", LOWEST, tmp_path)
    with pytest.raises(StaError, match="missing"):
        sta.liberty_power(tmp_path / "none.lib", LOWEST)


def test_liberty_without_the_macro_fails(tmp_path):
    print("running on a Liberty file that holds no jolk_regbank8")
    with pytest.raises(StaError, match="no Liberty cell jolk_regbank8"):
        sta.sleep_power(CASES / "no_macro.lib", LOWEST, tmp_path)
    with pytest.raises(StaError, match="no cell jolk_regbank8"):
        sta.liberty_power(CASES / "no_macro.lib", LOWEST)


def test_missing_sta_fails(tmp_path, monkeypatch):
    print("running with no sta on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match="sta is not on PATH"):
        sta.sleep_power(SAMPLE, LOWEST, tmp_path)


@pytest.mark.parametrize("body, message", [
    ("echo 'leakage_W 1.456246e-10'; exit 1", "sta exited 1"),
    ("echo 'Warning 198: something'; echo 'leakage_W 1.456246e-10'", "Warning 198"),
    ("echo 'Error: something' >&2; echo 'leakage_W 1.456246e-10'", "Error: something"),
    ("echo 'leakage 1.456246e-10'", "0 leakage_W lines"),
    ("echo 'leakage_W 1.456246e-10'; echo 'leakage_W 1.456246e-10'", "2 leakage_W lines"),
    ("echo 'leakage_W 1.45e-10x'", "cannot read the leakage"),
    ("echo 'leakage_W 0.000000e+00'", "leakage of 0"),
    ("echo 'leakage_W nan'", "leakage of nan"),
])
def test_unexpected_sta_output_fails(tmp_path, monkeypatch, body, message):
    print(f"running a stand-in sta that does: {body}")
    fake_sta(tmp_path, monkeypatch, body)
    with pytest.raises(StaError, match=message):
        sta.sleep_power(SAMPLE, LOWEST, tmp_path / "run")


def test_stand_in_sta_with_a_clean_line_passes(tmp_path, monkeypatch):
    print("running a stand-in sta that prints one leakage line")
    fake_sta(tmp_path, monkeypatch, "echo 'leakage_W 1.456246e-10'")
    assert sta.sleep_power(SAMPLE, LOWEST, tmp_path / "run") == 1.456246e-10


# Comparison limit

@pytest.mark.parametrize("share, passes", [(1.00099, True), (1.00101, False), (0.99901, True), (0.99899, False)])
def test_limit(share, passes):
    print(f"comparing {share} times a written 2.0e-10 W with the {sta.LIMIT:.1%} limit")
    assert sta.agrees(2.0e-10 * share, 2.0e-10) is passes


@pytest.mark.parametrize("reported_w, written_w", [(float("nan"), 2.0e-10), (2.0e-10, 0.0), (2.0e-10, float("inf"))])
def test_comparison_refuses_unusable_values(reported_w, written_w):
    print(f"comparing {reported_w} W with {written_w} W")
    with pytest.raises(StaError):
        sta.agrees(reported_w, written_w)


# Command line

def test_command_passes_on_the_sample(tmp_path, capsys):
    print("running the command line on the lowest and highest states")
    assert sta.main(["--liberty", str(SAMPLE), "--state", LOWEST, "--state", HIGHEST, "--out", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    print(output)
    assert LOWEST in output and HIGHEST in output


def test_command_fails_past_the_limit(tmp_path, monkeypatch, capsys):
    print("running the command line with OpenSTA's figure moved 0.11% off")
    monkeypatch.setattr(sta, "sleep_power", lambda liberty, label, folder: WRITTEN_W[label] * 1.0011)
    assert sta.main(["--liberty", str(SAMPLE), "--state", LOWEST, "--out", str(tmp_path)]) == 1
    assert "above the 0.1% limit" in capsys.readouterr().out


def test_command_fails_on_a_refused_state(tmp_path, capsys):
    print("running the command line on a label whose gate latch differs from EN")
    assert sta.main(["--liberty", str(SAMPLE), "--state", "CLK&!EN&M0&RESET_B&!D&Q", "--out", str(tmp_path)]) == 1
    assert "cannot be parked" in capsys.readouterr().err
