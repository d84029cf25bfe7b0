import math
import pathlib
import subprocess
import sys

import numpy
import pytest

from longleaf.measure import im3

CASES = pathlib.Path(__file__).parent / "cases" / "im3"
TONES = (1.6e6, 2.0e6)
STEP = 5e-9
START, STOP = 2.5e-6, 5e-6


def transient(path, signal, stop=5.5e-6, step=STEP):
    """A file of 'time value' lines, as wrdata writes, of the signal on a uniform grid."""
    times = numpy.arange(round(stop / step) + 1) * step
    path.write_text("".join(f"{time:.12e} {value:.12e}\n" for time, value in zip(times, signal(times))))
    return path


def tones(times, first=0.1, second=0.1):
    return first * numpy.sin(2 * math.pi * TONES[0] * times) + second * numpy.sin(2 * math.pi * TONES[1] * times)


def measured(path, start=START, stop=STOP):
    times, values = im3.read(path)
    samples, step = im3.window(times, values, start, stop, TONES)
    return im3.measure(samples, step, TONES)


def test_cubic_gives_its_known_im3(tmp_path):
    amplitude, cubic = 0.1, 0.4 / 3

    def signal(times):
        wave = tones(times, amplitude, amplitude)
        return wave + cubic * wave**3

    figures = measured(transient(tmp_path / "cubic.txt", signal))
    # by hand: each product is 3/4 a3 A^3, each tone A + 9/4 a3 A^3
    product = 0.75 * cubic * amplitude**3
    tone = amplitude + 2.25 * cubic * amplitude**3
    expected = 20 * math.log10(product / tone)
    assert expected == pytest.approx(-60.02, abs=0.01)
    assert figures["im3_dbc"] == pytest.approx(expected, abs=0.01)
    assert figures["im3_low_dbc"] == pytest.approx(expected, abs=0.01)
    assert figures["im3_high_dbc"] == pytest.approx(expected, abs=0.01)
    assert figures["tone_dbv"] == pytest.approx(20 * math.log10(tone), abs=0.01)


@pytest.mark.parametrize("low, high, worse", [(1e-4, 1e-5, "low"), (1e-5, 1e-4, "high")])
def test_worse_product_in_both_orders(tmp_path, low, high, worse):
    lower, upper = im3.products(TONES)

    def signal(times):
        return (tones(times) + low * numpy.sin(2 * math.pi * lower * times)
                + high * numpy.sin(2 * math.pi * upper * times))

    figures = measured(transient(tmp_path / "products.txt", signal))
    assert figures["im3_dbc"] == pytest.approx(-60, abs=0.01)
    assert figures[f"im3_{worse}_dbc"] == figures["im3_dbc"]
    other = "high" if worse == "low" else "low"
    assert figures[f"im3_{other}_dbc"] == pytest.approx(-80, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.1, 0.05), (0.05, 0.1)])
def test_weaker_tone_is_the_reference_in_both_orders(tmp_path, first, second):
    lower, upper = im3.products(TONES)

    def signal(times):
        return tones(times, first, second) + 5e-5 * numpy.sin(2 * math.pi * lower * times)

    figures = measured(transient(tmp_path / "unequal.txt", signal))
    assert figures["im3_dbc"] == pytest.approx(-60, abs=0.01)
    assert figures["tone_dbv"] == pytest.approx(20 * math.log10(0.05), abs=0.01)


def test_products_of_the_filter_tones():
    assert im3.products((2.0e6, 1.6e6)) == pytest.approx((1.2e6, 2.4e6))


@pytest.mark.parametrize("stop", [4.9e-6, STOP + 2 * im3.PERIOD_TOLERANCE / TONES[1]])
def test_window_not_whole_periods_refused(tmp_path, stop):
    path = transient(tmp_path / "tones.txt", tones)
    with pytest.raises(ValueError, match="not a whole number"):
        measured(path, stop=stop)


def test_window_just_inside_the_period_tolerance_taken(tmp_path):
    path = transient(tmp_path / "tones.txt", tones)
    times, values = im3.read(path)
    stop = STOP + 0.5 * im3.PERIOD_TOLERANCE / TONES[1]
    samples, _ = im3.window(times, values, START, stop, TONES)
    assert len(samples) == 500


def test_window_past_the_transient_refused(tmp_path):
    path = transient(tmp_path / "short.txt", tones, stop=4.5e-6)
    with pytest.raises(ValueError, match="before the window's stop"):
        measured(path)


def test_uneven_samples_refused(tmp_path):
    path = transient(tmp_path / "tones.txt", tones)
    lines = path.read_text().splitlines()
    time, value = lines[700].split()
    lines[700] = f"{float(time) + 2 * im3.STEP_TOLERANCE * STEP:.15e} {value}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not evenly spaced"):
        measured(path)


def test_product_above_nyquist_refused(tmp_path):
    path = transient(tmp_path / "coarse.txt", tones, step=2.5e-7)
    times, values = im3.read(path)
    samples, step = im3.window(times, values, START, STOP, TONES)
    with pytest.raises(ValueError, match="above the Nyquist frequency"):
        im3.measure(samples, step, TONES)


@pytest.mark.parametrize("first, second", [(0.1, 0.0), (0.0, 0.1), (0.1, 0.5 * 0.1 * im3.ABSENT)])
def test_missing_tone_refused(tmp_path, first, second):
    path = transient(tmp_path / "one.txt", lambda times: tones(times, first, second))
    with pytest.raises(ValueError, match="a tone is absent"):
        measured(path)


def test_weak_tone_just_above_absent_taken(tmp_path):
    path = transient(tmp_path / "weak.txt", lambda times: tones(times, 0.1, 2 * 0.1 * im3.ABSENT))
    assert measured(path)["tone_dbv"] == pytest.approx(20 * math.log10(2e-7), abs=0.1)


@pytest.mark.parametrize("text, message", [
    ("0 1\n5e-9 x\n", "cannot read"),
    ("0 1\n5e-9 2 3\n", "want time and value"),
    ("0 1\n5e-9 nan\n", "not finite"),
    ("0 1\n0 2\n", "does not follow"),
    ("0 1\n", "fewer than two samples"),
])
def test_garbled_transient_refused(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        im3.read(path)


def test_missing_transient_refused(tmp_path):
    with pytest.raises(FileNotFoundError, match="no transient"):
        im3.read(tmp_path / "absent.txt")


def test_code_of_the_picker_taken():
    assert im3.check_code(CASES / "sweep.txt", CASES / "code_picked.txt", "4m=4e6") == 13


@pytest.mark.parametrize("name, message", [
    ("code_other", "the deck ran code 12, but the trim picker takes code 13"),
    ("code_other_mode", "the deck ran mode 3m, not 4m"),
    ("code_garbled", "cannot read the code"),
])
def test_code_other_than_the_picker_refused(name, message):
    with pytest.raises(ValueError, match=message):
        im3.check_code(CASES / "sweep.txt", CASES / f"{name}.txt", "4m=4e6")


def test_missing_code_refused(tmp_path):
    with pytest.raises(FileNotFoundError, match="no code of the transient"):
        im3.check_code(CASES / "sweep.txt", tmp_path / "absent.txt", "4m=4e6")


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "longleaf.measure.im3", *map(str, arguments)],
                          capture_output=True, text=True)


def command(path, code="code_picked"):
    return run(path, "--tone", TONES[0], "--tone", TONES[1], "--start", START, "--stop", STOP,
               "--sweep", CASES / "sweep.txt", "--code", CASES / f"{code}.txt", "--target", "4m=4e6")


def test_command_prints_figures(tmp_path):
    result = command(transient(tmp_path / "cubic.txt", lambda times: tones(times) + 0.1 * tones(times)**3))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["im3_dbc", "im3_low_dbc", "im3_high_dbc", "tone_dbv"]


def test_command_fails_on_another_code(tmp_path):
    result = command(transient(tmp_path / "tones.txt", tones), code="code_other")
    assert result.returncode != 0
    assert "trim picker takes code 13" in result.stderr


def test_command_fails_on_a_missing_transient(tmp_path):
    result = command(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "no transient" in result.stderr
