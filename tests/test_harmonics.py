"""THD and fundamental of a fixed-step record."""

import numpy as np
import pytest

from curmulti.measure import harmonics
from curmulti.measure.readings import MeasureError

FREQUENCY = 10e3
STEP = 50e-9


def record(harmonic_share=(), periods=2.0, step=STEP, settle=100e-6):
    """Times and a sine of amplitude 1 with the given (harmonic, amplitude) terms, settle plus periods."""
    count = int(round((settle + periods / FREQUENCY) / step))
    times = np.arange(count + 1) * step
    values = np.sin(2 * np.pi * FREQUENCY * times)
    for harmonic, amplitude in harmonic_share:
        values = values + amplitude * np.sin(2 * np.pi * harmonic * FREQUENCY * times + 0.3)
    return times, values


def thd(times, values, settle=100e-6):
    window, count = harmonics.periods(times, FREQUENCY, settle)
    return harmonics.thd_db(values[window], count)


@pytest.mark.parametrize("share, expected", [(0.01, -40.0), (0.02, -33.98)], ids=["1%", "2%"])
def test_second_harmonic_reads_its_thd(share, expected):
    value = thd(*record([(2, share)]))
    print(f"{share:.0%} second harmonic: {value:.3f} dB")
    assert value == pytest.approx(expected, abs=0.5)


def test_twice_the_harmonic_cannot_pass_as_the_limit():
    # A factor of 2 in amplitude moves THD by 6 dB, far outside the 0.5 dB tolerance
    assert thd(*record([(2, 0.02)])) > -40.0 + 5.5


def test_tenth_harmonic_counts_and_eleventh_does_not():
    assert thd(*record([(10, 0.01), (11, 0.1)])) == pytest.approx(-40.0, abs=0.01)


def test_fundamental_amplitude_and_phase():
    times, values = record()
    window, count = harmonics.periods(times, FREQUENCY, 100e-6)
    shifted = 0.25 * np.cos(2 * np.pi * FREQUENCY * times) + 0.1
    found = harmonics.phasors(shifted[window], count)
    assert found[0].real == pytest.approx(0.1, abs=1e-12)
    assert found[1] == pytest.approx(0.25, abs=1e-12)


def test_one_and_a_half_periods_fail():
    with pytest.raises(MeasureError, match="1.5 periods, not a whole number"):
        thd(*record(periods=1.5))


def test_no_whole_period_fails():
    with pytest.raises(MeasureError, match="0.5 periods"):
        thd(*record(periods=0.5))


def test_step_that_is_not_fixed_fails():
    times, values = record()
    times = times.copy()
    times[10] += STEP * 0.01
    with pytest.raises(MeasureError, match="not fixed"):
        thd(times, values)


def test_step_that_does_not_divide_the_period_fails():
    times, values = record(step=70e-9, periods=2.03)
    with pytest.raises(MeasureError, match="not a whole number"):
        thd(times, values)


def test_settling_off_the_grid_fails():
    with pytest.raises(MeasureError, match="not on the record's grid"):
        thd(*record(), settle=100.01e-6)


def test_fewer_than_nine_harmonics_fail():
    times, values = record()
    window, count = harmonics.periods(times, FREQUENCY, 100e-6)
    with pytest.raises(MeasureError, match="fewer than nine"):
        harmonics.thd_db(values[window], count, highest=9)


def test_too_few_samples_fail():
    with pytest.raises(MeasureError, match="cannot resolve harmonic 10"):
        thd(*record(step=5e-6, settle=100e-6))


def write_table(path, text):
    path.write_text(text)
    return str(path)


def test_table_reads_columns(tmp_path):
    path = write_table(tmp_path / "t.txt", " time v(a) i(b)\n 0 1 2\n 1e-6 3 4\n")
    found = harmonics.table(path, ("v(a)", "i(b)"))
    assert list(found["i(b)"]) == [2, 4]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" v(a) time\n 0 1\n 1 2\n", "does not begin with time"),
    (" time v(a)\n 0 1\n 1 2\n", "no column i\\(b\\)"),
    (" time v(a) i(b)\n 0 1 2\n 1 2\n", "line 3: 2 values"),
    (" time v(a) i(b)\n 0 1 2\n 1 2 nan\n", "not finite"),
    (" time v(a) i(b)\n 0 1 2\n 1 2 x\n", "'x' is not a number"),
    (" time v(a) i(b)\n 0 1 2\n", "fewer than two rows"),
], ids=["empty", "header", "column", "short row", "nan", "garbled", "one row"])
def test_table_refuses(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        harmonics.table(write_table(tmp_path / "t.txt", text), ("v(a)", "i(b)"))


def test_table_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        harmonics.table(str(tmp_path / "none.txt"), ("v(a)",))
