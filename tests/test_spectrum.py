import math

import numpy
import pytest

from lerhold import spectrum

N = spectrum.SAMPLES
K = spectrum.CYCLES


def tone(bin_, amplitude, phase=0.3):
    n = numpy.arange(N)
    return amplitude * numpy.sin(2 * math.pi * bin_ * n / N + phase)


def write(tmp_path, values):
    path = tmp_path / "samples.txt"
    path.write_text("# samples\n" + "\n".join(f"{value:.9e}" for value in values) + "\n")
    return path


def test_known_spur():
    samples = tone(K, 0.8) + tone(6, 0.8e-3)
    assert spectrum.sfdr_db(samples) == pytest.approx(60.0, abs=0.1)


def test_spur_at_twice_the_amplitude_is_seen():
    samples = tone(K, 0.8) + tone(6, 1.6e-3)
    assert spectrum.sfdr_db(samples) == pytest.approx(53.98, abs=0.1)


def test_folded_third_harmonic():
    # 3 * 61 = 183 folds to 128 - 55 = 73, near the carrier
    samples = tone(K, 0.8) + 0.8e-3 * numpy.sin(3 * 2 * math.pi * K * numpy.arange(N) / N)
    assert spectrum.sfdr_db(samples) == pytest.approx(60.0, abs=0.1)
    assert spectrum.worst_spur_bin(samples) == 55


def test_dc_is_not_a_spur():
    samples = 0.9 + tone(K, 0.8) + tone(10, 0.8e-3)
    assert spectrum.sfdr_db(samples) == pytest.approx(60.0, abs=0.1)


def test_swapped_carrier_bin_is_caught():
    samples = tone(K + 1, 0.8) + tone(6, 0.8e-3)
    with pytest.raises(spectrum.SampleError):
        spectrum.sfdr_db(samples)


@pytest.mark.parametrize("first, second", [(1.0e-3, 0.5e-3), (0.5e-3, 1.0e-3)])
def test_worst_of_two_spurs_in_either_order(first, second):
    samples = tone(K, 1.0) + tone(5, first) + tone(40, second)
    assert spectrum.sfdr_db(samples) == pytest.approx(60.0, abs=0.1)
    assert spectrum.worst_spur_bin(samples) == (5 if first > second else 40)


def test_nyquist_bin_counts():
    samples = tone(K, 0.8) + 0.8e-3 * numpy.cos(math.pi * numpy.arange(N))
    # a tone at exactly fs/2 has all its power in one real bin
    assert spectrum.sfdr_db(samples) == pytest.approx(20 * math.log10(0.8 / math.sqrt(2) / 0.8e-3), abs=0.1)


def test_file_round_trip(tmp_path, capsys):
    path = write(tmp_path, tone(K, 0.8) + tone(6, 0.8e-3))
    assert spectrum.main([str(path)]) == 0
    assert "sfdr_db = 60.0" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert spectrum.main([str(tmp_path / "absent.txt")]) == 1
    assert "no sample file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = write(tmp_path, tone(K, 0.8))
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    assert spectrum.main([str(path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_short_file_fails(tmp_path, capsys):
    path = write(tmp_path, tone(K, 0.8)[:100])
    assert spectrum.main([str(path)]) == 1
    assert "100 samples" in capsys.readouterr().err


def test_nan_fails(tmp_path):
    values = tone(K, 0.8)
    values[7] = float("nan")
    with pytest.raises(spectrum.SampleError):
        spectrum.read_samples(write(tmp_path, values))
