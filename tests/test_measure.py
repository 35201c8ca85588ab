import math

import numpy
import pytest

from lerhold import measure


@pytest.mark.parametrize("early, final, expected", [
    (0.780, 0.800, 20.0),
    (0.820, 0.800, 20.0),
    (0.8005, 0.800, 0.5),
    (0.7995, 0.800, 0.5),
])
def test_settle_error_is_a_magnitude(early, final, expected):
    assert measure.settle_error_mv(early, final) == pytest.approx(expected)


@pytest.mark.parametrize("step, expected", [
    (0.200, 0.0),
    (0.196, 2.0),
    (0.204, 2.0),
    (-0.200, 200.0),
    (0.0, 100.0),
    (0.400, 100.0),
])
def test_ratio_error_is_a_magnitude_of_the_signed_step(step, expected):
    ratio, error = measure.ratio_error_pct(0.01, 0.01 + step, 0.8, 0.25)
    assert ratio == pytest.approx(step / 0.8)
    assert error == pytest.approx(expected)


@pytest.mark.parametrize("level, step, expected", [
    (0.0, 0.200, 0.0),
    (0.0, 0.100, 50.0),
    (1.0, 0.100, 0.0),
    (1.0, 0.200, 100.0),
    (1.0, -0.100, 200.0),
    (0.97, 0.098, 2.0),
    (0.03, 0.196, 2.0),
])
def test_design_ratio_follows_the_range(level, step, expected):
    _, error = measure.ratio_error_pct(0.0, step, 0.8, measure.design_ratio(level))
    assert error == pytest.approx(expected)


@pytest.mark.parametrize("level", [0.5, 0.2, 0.8, -0.5, 2.0])
def test_range_between_levels_fails(level):
    with pytest.raises(measure.MeasureError, match="selects no range"):
        measure.design_ratio(level)


def test_undriven_references_fail():
    with pytest.raises(measure.MeasureError):
        measure.ratio_error_pct(0.0, 0.2, 0.0, 0.25)


def rising(time, at, width, level):
    return level * 0.5 * (1 + numpy.tanh((time - at) / (2 * width)))


def ramp_of(current, t90, stop_after=12e-6, points=4000):
    time = numpy.linspace(0, t90 + stop_after, points)
    return time, current(time)


def test_healthy_start_after_t90():
    t90 = 0.9e-6
    time, current = ramp_of(lambda t: rising(t, t90 + 2e-6, 0.1e-6, 20e-6), t90)
    assert measure.start_time_us(time, current, 20e-6, t90) == pytest.approx(2.0, abs=0.01)


def test_start_before_t90_counts_as_zero():
    t90 = 90e-6
    time, current = ramp_of(lambda t: rising(t, 40e-6, 1e-6, 20e-6), t90)
    assert measure.start_time_us(time, current, 20e-6, t90) == 0.0


def test_slow_reference_against_the_running_current():
    # grows by e every 3 us and reaches 6 uA at t_90 + 12 us: half of its own value there is
    # reached 2.1 us earlier, but half of the 20 uA running current never is
    t90 = 0.9e-6
    time, current = ramp_of(lambda t: 6e-6 * numpy.exp((t - t90 - 12e-6) / 3e-6), t90)
    assert measure.start_time_us(time, current, 20e-6, t90) == measure.NOT_STARTED_US


def test_reference_stuck_low_fails_the_design_range():
    t90 = 0.9e-6
    time, current = ramp_of(lambda t: numpy.full_like(t, 6e-6), t90)
    assert measure.start_time_us(time, current, 6e-6, t90) == measure.NOT_STARTED_US


def test_reference_that_collapses_after_starting():
    # reaches 11 uA at 0.5 us and falls to zero by 2 us; the first crossing alone would read 0 us
    t90 = 0.9e-6
    time, current = ramp_of(lambda t: numpy.interp(t, [0, 0.5e-6, 2e-6, 1], [0, 11e-6, 0, 0]), t90)
    assert measure.start_time_us(time, current, 20e-6, t90) == measure.NOT_STARTED_US


def test_reference_that_dips_late_in_the_window():
    t90 = 0.9e-6
    time, current = ramp_of(lambda t: rising(t, t90 + 1e-6, 0.1e-6, 20e-6)
                            - rising(t, t90 + 11e-6, 0.05e-6, 12e-6), t90)
    assert measure.start_time_us(time, current, 20e-6, t90) == measure.NOT_STARTED_US


def test_dip_after_the_window_is_not_counted():
    t90 = 0.9e-6
    time, current = ramp_of(lambda t: rising(t, t90 + 1e-6, 0.1e-6, 20e-6)
                            - rising(t, t90 + 12.5e-6, 0.05e-6, 12e-6), t90, stop_after=13e-6)
    assert measure.start_time_us(time, current, 20e-6, t90) == pytest.approx(1.0, abs=0.01)


def test_dead_reference():
    t90 = 0.9e-6
    time, current = ramp_of(lambda t: numpy.zeros_like(t), t90)
    assert measure.start_time_us(time, current, 20e-6, t90) == measure.NOT_STARTED_US


def test_step_figures_from_a_run_folder(tmp_path, capsys):
    (tmp_path / "settle.txt").write_text("early 0.7993\nfinal 0.8000\n")
    assert measure.main(["step", str(tmp_path)]) == 0
    assert "settle_err_mv = 0.7000" in capsys.readouterr().out


def test_testmode_figures_from_a_run_folder(tmp_path, capsys):
    (tmp_path / "testmode.txt").write_text("shorted 0.001\nstepped 0.199\nreference 0.8\nr12 0.0003\n")
    assert measure.main(["testmode", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "ratio = 0.247500" in out and "ratio_err_pct = 1.0000" in out


def test_testmode_figures_of_the_12_bit_range(tmp_path, capsys):
    (tmp_path / "testmode.txt").write_text("shorted 0.001\nstepped 0.102\nreference 0.8\nr12 0.9996\n")
    assert measure.main(["testmode", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "design_ratio = 0.125" in out and "ratio_err_pct = 1.0000" in out


def test_startup_figures_from_a_run_folder(tmp_path, capsys):
    (tmp_path / "startup_op.txt").write_text("irun 2.1e-05\n")
    for name, ramp in measure.RAMPS.items():
        t90 = 0.9 * ramp
        time, current = ramp_of(lambda t: rising(t, t90 + 1e-6, 0.05e-6, 21e-6), t90)
        numpy.savetxt(tmp_path / f"startup_{name}.txt", numpy.column_stack([time, current]))
    assert measure.main(["startup", str(tmp_path)]) == 0
    figures = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines() if line.startswith("t_start_us")]
    assert figures == pytest.approx([1.0, 1.0], abs=0.02)


@pytest.mark.parametrize("bench, name, text", [
    ("step", "settle.txt", "early 0.79\nfinal failed\n"),
    ("step", "settle.txt", "early 0.79\n"),
    ("testmode", "testmode.txt", "shorted 0\nstepped nan\nreference 0.8\nr12 0\n"),
    ("testmode", "testmode.txt", "shorted 0\nstepped 0.2\nreference 0.8\n"),
    ("testmode", "testmode.txt", "shorted 0\nstepped 0.2\nreference 0.8\nr12 half\n"),
    ("testmode", "testmode.txt", "shorted 0\nstepped 0.2\nreference 0.8\nr12 0.5\n"),
])
def test_garbled_values_fail(tmp_path, capsys, bench, name, text):
    (tmp_path / name).write_text(text)
    assert measure.main([bench, str(tmp_path)]) == 1
    assert "measure:" in capsys.readouterr().err


@pytest.mark.parametrize("bench", ["step", "testmode", "startup"])
def test_missing_files_fail(tmp_path, capsys, bench):
    assert measure.main([bench, str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_waveform_fails(tmp_path, capsys):
    (tmp_path / "startup_op.txt").write_text("irun 2e-05\n")
    (tmp_path / "startup_fast.txt").write_text("0 0\n1e-6 x\n")
    assert measure.main(["startup", str(tmp_path)]) == 1
