import math
import pathlib

import pytest

from longleaf.measure import bank

CASES = pathlib.Path(__file__).parent / "cases" / "bank"


def figures(name):
    return bank.linearity(bank.read(CASES / f"{name}.txt"))


def test_capacitance_by_hand():
    # 1 pF at 100 kHz under 1 V draws 0.6283 uA, a quarter period ahead
    assert bank.capacitance(1e5, complex(0, 2 * math.pi * 1e5 * 1e-12)) == pytest.approx(1e-12, rel=1e-9)
    assert bank.capacitance(2e5, complex(0, 2 * math.pi * 1e5 * 1e-12), volts=0.5) == pytest.approx(1e-12, rel=1e-9)


def test_ideal_bank():
    result = figures("ideal")
    assert result["span_ratio"] == pytest.approx(410 / 100, rel=1e-6)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["lsb_ff"] == pytest.approx(10, rel=1e-6)


@pytest.mark.parametrize("name", ["worst_low_code", "worst_high_code"])
def test_worst_step_in_both_orders(name):
    result = figures(name)
    assert result["dnl_lsb"] == pytest.approx(0.45, abs=1e-6)
    assert result["inl_lsb"] == pytest.approx(0.45, abs=1e-6)


def test_step_just_past_the_limit():
    assert figures("dnl_past_limit")["dnl_lsb"] == pytest.approx(0.51, abs=1e-6)


def test_span_just_under_the_limit():
    assert figures("span_under")["span_ratio"] == pytest.approx(2.99, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("missing_code", "codes \\[17\\] are missing"),
    ("twice", "code 3 appears twice"),
    ("garbled", "cannot read"),
    ("wrong_sense", "sense of the current"),
])
def test_bad_sweep_refused(name, message):
    with pytest.raises(ValueError, match=message):
        bank.read(CASES / f"{name}.txt")


def test_falling_bank_refused():
    with pytest.raises(ValueError, match="is not above C\\(0\\)"):
        figures("not_monotone")


def test_missing_sweep_refused():
    with pytest.raises(FileNotFoundError):
        bank.read(CASES / "absent.txt")


def test_command_prints_figures_and_fails_on_bad_input(capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["bank", str(CASES / "ideal.txt")])
    bank.main()
    assert "span_ratio = 4.1" in capsys.readouterr().out
    monkeypatch.setattr("sys.argv", ["bank", str(CASES / "garbled.txt")])
    with pytest.raises(SystemExit) as raised:
        bank.main()
    assert "cannot read" in str(raised.value.code)
