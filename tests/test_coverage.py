# Corner coverage tests

from pathlib import Path

import pytest

from jolk import cli, coverage
from jolk.coverage import CoverageError

CASES = Path(__file__).parent / "cases" / "coverage"


def status(config="config.toml", pending="pending"):
    found = coverage.corners(CASES / config, CASES / pending if isinstance(pending, str) else pending, CASES)
    for name, state in found.items():
        print(f"{name}: {state}")
    return found


# Status of each corner

def test_lib_open_and_missing():
    assert status() == {"tt_025C_1v80": "lib", "ff_n40C_1v95": "open", "ss_n40C_1v60": "missing"}


def test_every_corner_covered():
    assert status(pending="pending_all") == {"tt_025C_1v80": "lib", "ff_n40C_1v95": "open",
                                             "ss_n40C_1v60": "open"}


def test_lib_takes_precedence_over_pending_row(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("plan:corner:tt    the tt corner is being rebuilt\n")
    assert status(pending=pending)["tt_025C_1v80"] == "lib"


@pytest.mark.parametrize("key", ["plan:corner:s", "plan:corner:ss_n40C_1v60", "jolk:corner:ss", "plan:cell:ss"])
def test_other_keys_do_not_open_corner(tmp_path, key):
    pending = tmp_path / "pending"
    pending.write_text(f"{key}    a row that names no ss process\n")
    assert status(pending=pending)["ss_n40C_1v60"] == "missing"


# Corners of a configuration that this build left out

def test_corner_not_built_needs_no_lib():
    print("tt_n40C_1v80 is configured but this build wrote tt_025C_1v80 only")
    found = coverage.corners(CASES / "corners.toml", CASES / "pending_all", CASES, built={"tt_025C_1v80"})
    assert found == {"tt_n40C_1v80": "not built", "ff_125C_1v95": "open"}


def test_built_corner_without_lib_raises():
    with pytest.raises(CoverageError, match="corner tt_n40C_1v80: no file matches lib/jolk__tt_n40C_1v80.lib"):
        coverage.corners(CASES / "corners.toml", CASES / "pending_all", CASES, built={"tt_n40C_1v80"})


def test_every_configured_lib_is_looked_for_without_a_build_list():
    with pytest.raises(CoverageError, match="no file matches lib/jolk__tt_n40C_1v80.lib"):
        coverage.corners(CASES / "corners.toml", CASES / "pending_all", CASES)


def test_two_configurations():
    found = coverage.every_corner([CASES / "config.toml", CASES / "corners.toml"], CASES / "pending",
                                  CASES, built={"tt_025C_1v80"})
    print(found)
    assert found == {"config": {"tt_025C_1v80": "lib", "ff_n40C_1v95": "open", "ss_n40C_1v60": "missing"},
                     "corners": {"tt_n40C_1v80": "not built", "ff_125C_1v95": "open"}}


@pytest.mark.parametrize("order", ["config first", "twice first"])
def test_corner_locked_in_two_configurations_raises(order):
    paths = [CASES / "config.toml", CASES / "twice.toml"]
    if order == "twice first":
        paths.reverse()
    with pytest.raises(CoverageError, match="corner ff_n40C_1v95 is locked for both"):
        coverage.every_corner(paths, CASES / "pending_all", CASES)


def test_configured_corner_not_locked_raises():
    with pytest.raises(CoverageError, match="corner tt_125C_1v80 is not locked in limits.toml"):
        status(config="unlocked.toml")


# Missing and garbled input

def test_pending_row_without_reason_raises():
    with pytest.raises(CoverageError, match=r"pending_no_reason:2: a row needs a key and a reason"):
        status(pending="pending_no_reason")


def test_lib_pattern_without_file_raises():
    with pytest.raises(CoverageError, match="corner ff_n40C_1v95: no file matches lib/jolk__ff_n40C_1v95.lib"):
        status(config="no_match.toml")


def test_garbled_config_raises():
    with pytest.raises(CoverageError, match="garbled.toml"):
        status(config="garbled.toml")


def test_garbled_limits_raises():
    with pytest.raises(CoverageError, match="garbled.toml"):
        status(config="garbled_limits.toml")


def test_missing_pending_raises(tmp_path):
    with pytest.raises(CoverageError, match="missing"):
        status(pending=tmp_path / "pending")


def test_missing_config_raises():
    with pytest.raises(CoverageError, match="missing"):
        status(config="absent.toml")


def test_missing_limits_raises(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('include = "absent.toml"\n')
    with pytest.raises(CoverageError, match="missing"):
        coverage.corners(config, CASES / "pending", CASES)


def test_config_without_include_raises(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('name = "coverage"\n')
    with pytest.raises(CoverageError, match="includes no limits file"):
        coverage.corners(config, CASES / "pending", CASES)


def test_limits_without_corner_raises(tmp_path):
    (tmp_path / "limits.toml").write_text('kind = "models"\n')
    config = tmp_path / "config.toml"
    config.write_text('include = "limits.toml"\n')
    with pytest.raises(CoverageError, match="names no corner"):
        coverage.corners(config, CASES / "pending", tmp_path)


# Command line

def run(monkeypatch, capsys, config, pending, *more):
    monkeypatch.chdir(CASES)
    code = cli.main(["corners", "--config", config, "--pending", pending, *more])
    output = capsys.readouterr()
    print(output.out + output.err)
    return code, output.out + output.err


def test_command_fails_on_missing_corner(monkeypatch, capsys):
    code, output = run(monkeypatch, capsys, "config.toml", "pending")
    assert code == 1
    assert "jolk: config: corner ss_n40C_1v60: missing" in output
    assert "jolk: corners with neither a lib nor a pending row: ss_n40C_1v60" in output


def test_command_passes_when_every_corner_covered(monkeypatch, capsys):
    code, output = run(monkeypatch, capsys, "config.toml", "pending_all")
    assert code == 0
    assert output.splitlines() == ["jolk: config: corner tt_025C_1v80: lib", "jolk: config: corner ff_n40C_1v95: open",
                                   "jolk: config: corner ss_n40C_1v60: open"]


def test_command_reads_two_configurations(monkeypatch, capsys):
    code, output = run(monkeypatch, capsys, "config.toml", "pending_all", "--config", "corners.toml",
                       "--built", "tt_025C_1v80")
    assert code == 0
    assert "jolk: corners: corner tt_n40C_1v80: not built" in output
    assert "jolk: corners: corner ff_125C_1v95: open" in output


def test_command_fails_on_missing_corner_of_second_configuration(monkeypatch, capsys):
    code, output = run(monkeypatch, capsys, "config.toml", "pending_all", "--config", "corners.toml",
                       "--built", "tt_025C_1v80", "tt_n40C_1v80")
    assert code == 1
    assert "no file matches lib/jolk__tt_n40C_1v80.lib" in output


def test_command_fails_on_garbled_config(monkeypatch, capsys):
    code, output = run(monkeypatch, capsys, "garbled.toml", "pending_all")
    assert code == 1
    assert "garbled.toml" in output
