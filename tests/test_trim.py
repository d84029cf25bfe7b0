import pathlib
import subprocess
import sys

import pytest

from longleaf.measure import trim

CASES = pathlib.Path(__file__).parent / "cases" / "trim"


def chosen(name, mode="3m", target=3e6):
    return trim.pick(trim.read(CASES / f"{name}.txt"), mode, target)


@pytest.mark.parametrize("name, code", [
    ("nearer_lower_code", 10),
    ("nearer_lower_code_reversed", 10),
    ("nearer_upper_code", 11),
    ("nearer_upper_code_reversed", 11),
])
def test_nearer_code_in_both_orders(name, code):
    assert chosen(name).code == code


def test_tie_takes_the_lower_code():
    assert chosen("tie").code == 10


@pytest.mark.parametrize("name, code", [("best_zero", 0), ("best_thirty_one", 31)])
def test_end_codes_when_bracketed(name, code):
    assert chosen(name).code == code


@pytest.mark.parametrize("name, message", [
    ("above_sweep", "outside the sweep, above its highest corner"),
    ("below_sweep", "outside the sweep, below its lowest corner"),
])
def test_target_outside_sweep_refused(name, message):
    with pytest.raises(ValueError, match=message):
        chosen(name)


def test_open_msb_still_picks_a_bracketed_code():
    row = chosen("open_msb")
    assert row.code == 31
    assert row.corner == 2.99e6


def test_codes_not_neighbouring_refused():
    with pytest.raises(ValueError, match="no neighbouring codes of mode 3m bracket"):
        chosen("not_neighbours")


@pytest.mark.parametrize("name, message", [
    ("garbled", "garbled.txt:3: cannot read"),
    ("too_few", "too_few.txt:3: cannot read"),
    ("code_32", "code_32.txt:3: code 32 is outside 0 to 31"),
    ("twice", "twice.txt:5: mode 3m code 11 appears twice"),
])
def test_bad_sweep_refused(name, message):
    with pytest.raises(ValueError, match=message):
        trim.read(CASES / f"{name}.txt")


@pytest.mark.parametrize("line, message", [
    ("3m 11 nan 0.012 35.6 0.02", "not finite"),
    ("3m 11 2.95e6 0.012 inf 0.02", "not finite"),
    ("3m 11 2.95e6 0.012 35.6 -inf", "not finite"),
    ("3m 11 0 0.012 35.6 0.02", "not above 0"),
    ("3m -1 2.95e6 0.012 35.6 0.02", "outside 0 to 31"),
    ("3m 11 2.95e6 0.012 35.6 0.02 1", "cannot read"),
])
def test_bad_value_refused(tmp_path, line, message):
    path = tmp_path / "sweep.txt"
    path.write_text(f"3m 10 3.02e6 0.015 36.1 0.02\n{line}\n")
    with pytest.raises(ValueError, match=f"sweep.txt:2: .*{message}"):
        trim.read(path)


def test_missing_sweep_refused():
    with pytest.raises(FileNotFoundError):
        trim.read(CASES / "absent.txt")


def test_mode_without_rows_refused():
    with pytest.raises(ValueError, match="no rows for mode 5m"):
        chosen("hand", "5m", 5e6)


def test_figures_by_hand():
    rows = trim.read(CASES / "hand.txt")
    result = trim.figures(trim.pick(rows, "3m", 3e6), "3m", 3e6)
    assert list(result) == ["fc_error_3m_pct", "peaking_3m_db", "atten_6m_db", "gain_3m_db", "code_3m"]
    assert f"{result['fc_error_3m_pct']:.6g}" == "2"
    assert result["code_3m"] == 11
    assert trim.figures(trim.pick(rows, "4m", 4e6), "4m", 4e6)["atten_8m_db"] == 35.5


def test_command_prints_figures_and_fails_on_bad_input(capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["trim", str(CASES / "hand.txt"), "--target", "3m=3e6", "--target", "4m=4e6"])
    trim.main()
    assert capsys.readouterr().out.splitlines() == [
        "fc_error_3m_pct = 2",
        "peaking_3m_db = 0.012",
        "atten_6m_db = 36.1",
        "gain_3m_db = 0.02",
        "code_3m = 11",
        "fc_error_4m_pct = 0.5",
        "peaking_4m_db = 0.018",
        "atten_8m_db = 35.5",
        "gain_4m_db = 0.02",
        "code_4m = 11",
    ]
    result = subprocess.run([sys.executable, "-m", "longleaf.measure.trim", str(CASES / "garbled.txt"),
                             "--target", "3m=3e6"], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("error:") and "cannot read" in result.stderr


@pytest.mark.parametrize("text", ["3m", "3m=three", "3m=0", "3m=-3e6", "=3e6"])
def test_command_refuses_bad_target(monkeypatch, text):
    monkeypatch.setattr("sys.argv", ["trim", str(CASES / "hand.txt"), "--target", text])
    with pytest.raises(SystemExit) as raised:
        trim.main()
    assert str(raised.value.code).startswith("error: target")
