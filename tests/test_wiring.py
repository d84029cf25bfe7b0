import shutil

import pytest

from conftest import ROOT
from longleaf.synth import wiring

CASES = ROOT / "tests" / "cases" / "wiring"
PROTOTYPE = CASES / "prototype.toml"
DECK = CASES / "bank.sp"
RUN = CASES / "run"
ONE = "capbank_s1p85_b5_f15_w0p5_st (one)"
TWO = "capbank_s2p35_b5_f15_w0p7_st (two)"


def check(monkeypatch, capsys, prototype=PROTOTYPE, run=RUN, deck=DECK, extra=()):
    """What the command printed, and its error, None when it passed."""
    monkeypatch.setattr("sys.argv", ["wiring", str(prototype), "--run", str(run), "--deck", str(deck),
                                     "--bound-ff", "0.1", *extra])
    try:
        wiring.main()
        error = None
    except SystemExit as raised:
        error = str(raised.code)
    return capsys.readouterr().out, error


def changed(tmp_path, *pairs):
    text = PROTOTYPE.read_text()
    for old, new in pairs:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "prototype.toml"
    path.write_text(text)
    return path


def copied_run(tmp_path):
    return shutil.copytree(RUN, tmp_path / "run")


def test_ideal_sweep_by_hand():
    # unit 2 fF/um2 * 2 plates * (1.85 + 0.15 um)^2 = 16 fF, so the sweep holds C(0) = 15 * 16 + 30 = 270 fF,
    # C(31) = 46 * 16 + 30 + 31 * 2 = 828 fF and 370 fF on the driven side at code 0
    found = {item.figure: item.measured for item in wiring.compare(PROTOTYPE, RUN, DECK) if item.instance == "one"}
    assert found["fixed_ff"] == pytest.approx(270 - 15 * 16, abs=1e-3)
    assert found["step_ff"] == pytest.approx((828 - 270) / 31 - 16, abs=1e-3)
    assert found["output_ff"] == pytest.approx(370 - 270, abs=1e-3)


def test_equal_figures_pass(monkeypatch, capsys):
    out, error = check(monkeypatch, capsys)
    assert error is None
    assert len(out.splitlines()) == 7
    assert f"{TWO} output_ff: committed 150, measured 150.000" in out


@pytest.mark.parametrize("old", ["fixed_ff = 30.0", "step_ff = 2.0", "output_ff = 100.0"])
@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("shift, passes", [(0.099, True), (0.101, False)])
def test_bound_in_both_senses(tmp_path, monkeypatch, capsys, old, sense, shift, passes):
    key, value = old.split(" = ")
    prototype = changed(tmp_path, (old, f"{key} = {float(value) + sense * shift:.3f}"))
    out, error = check(monkeypatch, capsys, prototype)
    assert f"largest difference: {-sense * shift:+.3f} fF, {key} of {ONE}" in out
    if passes:
        assert error is None
    else:
        assert "1 wiring figures differ" in error


@pytest.mark.parametrize("step, output, largest", [
    (2.03, 149.95, f"+0.050 fF, output_ff of {TWO}"),
    (2.05, 149.97, f"-0.050 fF, step_ff of {ONE}"),
])
def test_largest_difference_in_both_orders(tmp_path, monkeypatch, capsys, step, output, largest):
    prototype = changed(tmp_path, ("step_ff = 2.0", f"step_ff = {step}"), ("output_ff = 150.0", f"output_ff = {output}"))
    out, error = check(monkeypatch, capsys, prototype)
    assert error is None
    assert out.splitlines()[-1] == f"largest difference: {largest}"


def test_missing_figure_fails(tmp_path, monkeypatch, capsys):
    prototype = changed(tmp_path, ("step_ff = 3.0\n", ""))
    assert "[[bank]] 2 has no step_ff" in check(monkeypatch, capsys, prototype)[1]


def test_garbled_figure_fails(tmp_path, monkeypatch, capsys):
    prototype = changed(tmp_path, ("fixed_ff = 50.0", 'fixed_ff = "50"'))
    assert "[[bank]] 2 fixed_ff = '50' is not a finite number" in check(monkeypatch, capsys, prototype)[1]


def test_bank_without_instance_fails(tmp_path, monkeypatch, capsys):
    prototype = changed(tmp_path, ("size = 2.35", "size = 2.4"))
    assert "no instance of capbank_s2p4_b5_f15_w0p7_st" in check(monkeypatch, capsys, prototype)[1]


def test_missing_sweep_fails(tmp_path, monkeypatch, capsys):
    run = copied_run(tmp_path)
    (run / "spec" / "bank" / "tt" / "load_two.txt").unlink()
    assert "load_two.txt: no AC sweep" in check(monkeypatch, capsys, run=run)[1]


def test_garbled_sweep_fails(tmp_path, monkeypatch, capsys):
    run = copied_run(tmp_path)
    with open(run / "spec" / "bank" / "tt" / "bank_one.txt", "a") as handle:
        handle.write("12 1e+06 zero 1.6e-09\n")
    assert "bank_one.txt:34: cannot read" in check(monkeypatch, capsys, run=run)[1]


def test_missing_report_fails(tmp_path, monkeypatch, capsys):
    run = copied_run(tmp_path)
    (run / "report.json").unlink()
    assert "no signoff report" in check(monkeypatch, capsys, run=run)[1]


@pytest.mark.parametrize("text, message", [
    ('{"checks": {"spec": {"status": "fail"}}}', "the spec check is 'fail', not 'pass'"),
    ('{"checks": {"lock": {"status": "pass"}}}', "the run has no spec check"),
    ('{"checks": ', "cannot read its checks"),
])
def test_report_without_a_passed_spec_fails(tmp_path, monkeypatch, capsys, text, message):
    run = copied_run(tmp_path)
    (run / "report.json").write_text(text)
    assert message in check(monkeypatch, capsys, run=run)[1]


def test_other_corner_needs_its_passives(monkeypatch, capsys):
    assert "--passives" in check(monkeypatch, capsys, extra=("--corner", "ss_cold"))[1]


def test_committed_prototype_against_its_fixtures(tmp_path, monkeypatch, capsys):
    shutil.copytree(ROOT / "tests" / "fixtures" / "bank_tt", tmp_path / "spec" / "bank" / "tt")
    shutil.copy(RUN / "report.json", tmp_path)
    out, error = check(monkeypatch, capsys, ROOT / "params" / "lpf6_prototype.toml", tmp_path, ROOT / "benches" / "bank.sp")
    assert error is None, out
    assert len(out.splitlines()) == 7
