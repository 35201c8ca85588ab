import pathlib

import pytest

from lerhold import restart

CASES = pathlib.Path(__file__).parent / "cases" / "restart"

# differential error against the steady value, in mV, falling by about half a hold
SETTLING = [50, 20, 5, 2, 0.9, 0.5, 0.3, 0.1, 0, 0, 0, 0]
# common mode against VCMO, in mV, from an output at the rail
RECOVERY = [-800, -400, -200, -100, -50, -25, -12, -6, -3, -1, 0, 0]


def volts(millivolts, offset=0.0):
    return [offset + value * 1e-3 for value in millivolts]


@pytest.mark.parametrize("bits, expected", [(10, 6), (12, 8)])
def test_differential_against_the_range_limit(bits, expected):
    # 0.5 mV passes 0.78 mV and 0.1 mV passes 0.195 mV; half or twice either limit moves the answer
    count, steady = restart.holds_until_valid(volts(SETTLING, 0.4), [0.0] * 12, bits)
    assert count == expected
    assert steady == pytest.approx(0.4)


def test_common_mode_against_vcmo():
    # -12 mV is the first within 20 mV; 40 mV would take hold 6, 10 mV hold 8
    count, _ = restart.holds_until_valid([0.4] * 12, volts(RECOVERY), 10)
    assert count == 7


def test_common_mode_of_either_sign():
    assert restart.holds_until_valid([0.4] * 12, volts([-value for value in RECOVERY]), 10)[0] == 7


def test_negative_output_settles_from_either_side():
    low = restart.holds_until_valid(volts(SETTLING, -0.4), [0.0] * 12, 10)
    high = restart.holds_until_valid(volts([-value for value in SETTLING], -0.4), [0.0] * 12, 10)
    assert low == high
    assert low[0] == 6 and low[1] == pytest.approx(-0.4)


@pytest.mark.parametrize("late", ["differential", "common"])
def test_either_figure_alone_makes_a_hold_invalid(late):
    differential, common = [0.4] * 12, [0.0] * 12
    if late == "differential":
        differential[6] += 1e-3
    else:
        common[6] = 25e-3
    assert restart.holds_until_valid(differential, common, 10)[0] == 8


def test_every_later_hold_counts_not_the_first_valid_one():
    # valid from hold 3, then hold 8 is off: the output is valid only from hold 9
    differential = volts([5, 5, 0, 0, 0, 0, 0, 3] + [0] * 8, 0.4)
    assert restart.holds_until_valid(differential, [0.0] * 16, 10)[0] == 9


def test_valid_only_in_the_steady_holds_is_not_valid():
    # the steady value is the mean of holds 9 to 12, so a valid hold 8 shows it and hold 9 alone does not
    shown = volts([5] * 7 + [0] * 5, 0.4)
    hidden = volts([5] * 8 + [0] * 4, 0.4)
    assert restart.holds_until_valid(shown, [0.0] * 12, 10)[0] == 8
    assert restart.holds_until_valid(hidden, [0.0] * 12, 10)[0] == 13


def test_output_that_never_becomes_valid_fails():
    # one more than the holds of the segment, which no limit of 5 passes
    count, _ = restart.holds_until_valid([0.4] * 24, [0.05] * 24, 10)
    assert count == 25


def test_short_segment_fails():
    with pytest.raises(restart.RestartError):
        restart.holds_until_valid([0.4] * 5, [0.0] * 5, 10)


def run(path, capsys):
    status = restart.main([str(path)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(out, name):
    return [float(line.split("=")[1]) for line in out.splitlines() if line.startswith(f"{name} =")]


def test_start_and_both_changes_in_time_order(capsys):
    # start valid from hold 5 on the common mode; the raise from hold 3 on the 12-bit limit, where
    # the 10-bit one would give 1; the lowering from hold 2 on the common mode
    status, out, err = run(CASES / "two_changes.txt", capsys)
    assert status == 0, err
    assert figures(out, "start_holds") == [5]
    assert figures(out, "change_holds") == [3, 2]


def test_lines_in_any_order_give_the_same_figures(tmp_path, capsys):
    lines = (CASES / "two_changes.txt").read_text().splitlines()
    shuffled = tmp_path / "restart.txt"
    shuffled.write_text("\n".join(reversed(lines)) + "\n")
    status, out, _ = run(shuffled, capsys)
    assert status == 0
    assert figures(out, "start_holds") == [5]
    assert figures(out, "change_holds") == [3, 2]


def test_never_valid_reads_past_the_segment(capsys):
    status, out, _ = run(CASES / "never_valid.txt", capsys)
    assert status == 0
    assert figures(out, "start_holds") == [11]


def test_drift_at_the_end_is_not_valid(capsys):
    status, out, _ = run(CASES / "drifting.txt", capsys)
    assert status == 0
    assert figures(out, "start_holds") == [11]


def test_missing_file_fails(tmp_path, capsys):
    status, out, err = run(tmp_path / "restart.txt", capsys)
    assert status == 1 and "missing" in err and "_holds" not in out


@pytest.mark.parametrize("name, words", [
    ("empty.txt", "clock start"),
    ("garbled.txt", "not a number"),
    ("failed_measure.txt", "found nothing"),
    ("truncated.txt", "too few"),
    ("no_start.txt", "clock start"),
])
def test_damaged_file_fails(capsys, name, words):
    status, out, err = run(CASES / name, capsys)
    assert status == 1 and words in err and "_holds" not in out


@pytest.mark.parametrize("old, new, words", [
    ("hold 2.599e-06 0.4 -0.008", "hold 2.599e-06 nan -0.008", "not finite"),
    ("start 2e-06 10", "start 2e-06 11", "11-bit"),
    ("hold 2.999e-06 0.4 0", "hold 2.999e-06 0.4", "expected"),
    ("hold 2.099e-06", "hold 1.999e-06", "before the clock starts"),
])
def test_one_bad_line_fails_the_whole_file(tmp_path, capsys, old, new, words):
    text = (CASES / "two_changes.txt").read_text()
    assert old in text
    damaged = tmp_path / "restart.txt"
    damaged.write_text(text.replace(old, new, 1))
    status, out, err = run(damaged, capsys)
    assert status == 1 and words in err and "_holds" not in out


def test_signoff_folder_is_read_by_default(tmp_path, capsys, monkeypatch):
    (tmp_path / "restart.txt").write_text((CASES / "two_changes.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert restart.main([]) == 0
    out = capsys.readouterr().out
    assert figures(out, "start_holds") == [5]
