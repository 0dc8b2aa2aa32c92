import math

import numpy as np
import pytest

from model import fft
from model.fft import SpectrumError

N = fft.SAMPLES
TIME = np.arange(N)
SIGNAL_BIN = 41
COUNTED_BINS = fft.BAND_BIN + 1 - fft.FIRST_BIN - (2 * fft.LOBE + 1)


def sine(amplitude, frequency_bin, phase=0.3):
    return amplitude * np.cos(2 * np.pi * frequency_bin * TIME / N + phase)


def noise_sigma(amplitude, snr_db):
    """White noise whose share in the counted bins gives this SNR against a sine of this amplitude."""
    share = COUNTED_BINS / (N / 2)
    return math.sqrt(amplitude**2 / 2 / 10 ** (snr_db / 10) / share)


def mean_sndr(amplitude, snr_db, signal_bin=SIGNAL_BIN, seeds=8):
    """Noise-to-signal ratios averaged in power over fixed seeds, since one record scatters by
    about 0.2 dB."""
    ratios = []
    for seed in range(seeds):
        noise = np.random.default_rng(seed).normal(0, noise_sigma(amplitude, snr_db), N)
        sndr = fft.analyse(sine(amplitude, SIGNAL_BIN) + noise, signal_bin)["sndr_db"]
        ratios.append(10 ** (-sndr / 10))
    return -10 * math.log10(sum(ratios) / len(ratios))


def ideal_loop_codes(amplitude_dbfs, signal_bin, settling):
    amplitude = 10 ** (amplitude_dbfs / 20)
    first = second = 0.0
    codes = []
    for step in range(settling + N):
        level = min(max(round(second / 0.5 * 4), -4), 4)
        codes.append(level + 4)
        output = level / 4
        sample = amplitude * math.sin(2 * math.pi * signal_bin * step / N)
        first, second = first + 0.25 * (sample - output), second + 2 * first - output
    return codes


def write_record(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return str(path)


# SNDR

@pytest.mark.parametrize("snr_db", [60, 80])
def test_sndr_of_known_noise(snr_db):
    assert mean_sndr(0.5, snr_db) == pytest.approx(snr_db, abs=0.3)


def test_sndr_at_full_scale_and_half():
    assert mean_sndr(1.0, 70) == pytest.approx(70, abs=0.3)
    assert mean_sndr(0.25, 70) == pytest.approx(70, abs=0.3)


def test_wrong_signal_bin_reads_far_lower():
    assert mean_sndr(0.5, 80, signal_bin=SIGNAL_BIN + 8) < 10


def test_dc_and_out_of_band_tones_do_not_count():
    noise = np.random.default_rng(1).normal(0, noise_sigma(0.5, 70), N)
    clean = fft.analyse(sine(0.5, SIGNAL_BIN) + noise, SIGNAL_BIN)["sndr_db"]
    shifted = fft.analyse(sine(0.5, SIGNAL_BIN) + noise + 0.01, SIGNAL_BIN)["sndr_db"]
    above = fft.analyse(sine(0.5, SIGNAL_BIN) + noise + sine(1e-2, fft.BAND_BIN + 9), SIGNAL_BIN)["sndr_db"]
    assert shifted == pytest.approx(clean, abs=0.01)
    assert above == pytest.approx(clean, abs=0.01)


def test_in_band_tone_counts():
    noise = np.random.default_rng(1).normal(0, noise_sigma(0.5, 100), N)
    tone = sine(0.5 * 10 ** (-60 / 20), fft.BAND_BIN - 5)
    assert fft.analyse(sine(0.5, SIGNAL_BIN) + noise + tone, SIGNAL_BIN)["sndr_db"] == pytest.approx(60, abs=0.05)


# SFDR

def test_sfdr_of_known_harmonic_in_both_orders():
    floor = np.random.default_rng(2).normal(0, noise_sigma(0.5, 130), N)
    for second, third in ((-95, -90), (-90, -95)):
        record = sine(0.5, SIGNAL_BIN) + floor
        record += sine(0.5 * 10 ** (second / 20), 2 * SIGNAL_BIN)
        record += sine(0.5 * 10 ** (third / 20), 3 * SIGNAL_BIN)
        figures = fft.analyse(record, SIGNAL_BIN)
        assert figures["sfdr_db"] == pytest.approx(90, abs=0.05)
        assert figures["spur_bin"] == (3 * SIGNAL_BIN if third > second else 2 * SIGNAL_BIN)


def test_sfdr_ignores_dc_and_spurs_above_band():
    floor = np.random.default_rng(3).normal(0, noise_sigma(0.5, 130), N)
    record = sine(0.5, SIGNAL_BIN) + floor + sine(0.5e-4, 5 * SIGNAL_BIN) + 0.05
    record += sine(0.05, fft.BAND_BIN + 21)
    assert fft.analyse(record, SIGNAL_BIN)["sfdr_db"] == pytest.approx(80, abs=0.05)


# SPECTRUM IN DBFS

def test_full_scale_sine_reads_zero_dbfs():
    assert fft.spectrum_dbfs(sine(1.0, SIGNAL_BIN))[SIGNAL_BIN] == pytest.approx(0, abs=1e-6)
    assert fft.spectrum_dbfs(sine(0.5, 301))[301] == pytest.approx(-6.0206, abs=1e-3)
    floor = np.random.default_rng(4).normal(0, 1e-6, N)
    assert fft.analyse(sine(0.5, SIGNAL_BIN) + floor, SIGNAL_BIN)["signal_dbfs"] == pytest.approx(-6.0206, abs=1e-3)


# BIN CHOICE

@pytest.mark.parametrize("signal_bin", [42, 3, fft.BAND_BIN - 1, fft.BAND_BIN + 1])
def test_signal_bin_must_be_odd_and_in_band(signal_bin):
    with pytest.raises(SpectrumError, match="signal bin"):
        fft.analyse(sine(0.5, 41), signal_bin)


# RECORDS

def test_ideal_loop_record(tmp_path, capsys):
    path = write_record(tmp_path / "codes.txt", ideal_loop_codes(-3, 101, 1024))
    assert fft.main(["fft", path, "--signal-bin", "101", "--skip", "1024", "--tag", "ideal"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["signal_ideal_dbfs"]) == pytest.approx(-3.0, abs=0.02)
    assert float(printed["sndr_ideal_db"]) == pytest.approx(79.3, abs=0.5)


def test_code_scale(tmp_path):
    path = write_record(tmp_path / "codes.txt", [8, 0, 4, 6] * (N // 4))
    assert list(fft.read_codes(path)[:4]) == [1.0, -1.0, 0.0, 0.5]


def test_spectrum_file(tmp_path):
    path = tmp_path / "spectrum.txt"
    fft.write_spectrum(str(path), sine(1.0, SIGNAL_BIN))
    lines = path.read_text().splitlines()
    assert lines[0] == "bin dbfs"
    assert len(lines) == N // 2 + 2
    number, level = lines[1 + SIGNAL_BIN].split()
    assert int(number) == SIGNAL_BIN
    assert float(level) == pytest.approx(0, abs=1e-3)


def test_truncated_record_fails(tmp_path, capsys):
    path = write_record(tmp_path / "short.txt", [4] * (N - 1))
    with pytest.raises(SpectrumError, match="65535 codes"):
        fft.read_codes(path)
    assert fft.main(["fft", path, "--signal-bin", "41"]) == 1
    assert "65535 codes" in capsys.readouterr().err


def test_record_shorter_than_settling_and_record_fails(tmp_path):
    path = write_record(tmp_path / "short.txt", [4] * N)
    with pytest.raises(SpectrumError, match="exactly 66560"):
        fft.read_codes(path, skip=1024)


def test_long_record_fails(tmp_path):
    with pytest.raises(SpectrumError, match="65537 codes"):
        fft.read_codes(write_record(tmp_path / "long.txt", [4] * (N + 1)))


def test_missing_record_fails(tmp_path, capsys):
    assert fft.main(["fft", str(tmp_path / "none.txt"), "--signal-bin", "41"]) == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("bad", ["9", "-1", "4.0", "0.25", "x", "", "4 4"])
def test_garbled_record_fails(tmp_path, bad):
    lines = [4] * N
    lines[1000] = bad
    with pytest.raises(SpectrumError, match="line 1001"):
        fft.read_codes(write_record(tmp_path / "garbled.txt", lines))
