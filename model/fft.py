"""Hann-window FFT of a code record: SNDR, SFDR and the spectrum in dBFS over 65,536 samples."""

import argparse
import math
import sys

import numpy as np

SAMPLES = 65536
BAND_BIN = 1024  # 100 kHz at 6.4 MHz
LOBE = 3  # signal main lobe, bins a side
FIRST_BIN = 2  # bins 0 and 1 hold DC and its Hann leakage
MID_CODE = 4
LEVELS = 9


class SpectrumError(Exception):
    pass


def read_codes(path, skip=0):
    """Output codes 0..8, one a line, as values in full scale: code 8 is +1 FS and code 0 is -1 FS."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"{path}: cannot read the record ({error.strerror})") from error

    codes = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if len(text) != 1 or text not in "012345678":
            raise SpectrumError(f"{path}, line {number}: {line!r} is not a code from 0 to {LEVELS - 1}")
        codes.append(int(text))

    if len(codes) != skip + SAMPLES:
        raise SpectrumError(f"{path}: {len(codes)} codes, exactly {skip + SAMPLES} expected ({skip} skipped, then {SAMPLES})")
    return (np.array(codes[skip:], dtype=float) - MID_CODE) / MID_CODE


def hann(count):
    # Periodic form, so a constant leaks into bin 1 only and a coherent tone into its two neighbours
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def windowed(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 2:
        raise SpectrumError(f"{samples.size} samples do not make a record")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("a sample is not finite")
    window = hann(len(samples))
    return np.fft.rfft(samples * window), window


def spectrum_dbfs(samples):
    """dBFS of each bin from 0 to N/2, where a sine of amplitude 1 FS on a bin reads 0 dBFS."""
    spectrum, window = windowed(samples)
    peak_of_full_scale = window.sum() / 2
    return 20 * np.log10(np.maximum(np.abs(spectrum), 1e-300) / peak_of_full_scale)


def check_bins(signal_bin, band_bin, count):
    if band_bin >= count // 2:
        raise SpectrumError(f"band edge at bin {band_bin} is beyond N/2 = {count // 2}")
    if signal_bin % 2 != 1:
        raise SpectrumError(f"signal bin {signal_bin} is not odd")
    if signal_bin - LOBE < FIRST_BIN or signal_bin + LOBE > band_bin:
        raise SpectrumError(f"signal bin {signal_bin} leaves its lobe outside bins {FIRST_BIN} to {band_bin}")


def analyse(samples, signal_bin, band_bin=BAND_BIN):
    spectrum, window = windowed(samples)
    check_bins(signal_bin, band_bin, len(window))
    power = np.abs(spectrum) ** 2

    lobe = slice(signal_bin - LOBE, signal_bin + LOBE + 1)
    signal = power[lobe].sum()
    others = power[: band_bin + 1].copy()
    others[:FIRST_BIN] = 0
    others[lobe] = 0
    noise = others.sum()
    if noise <= 0 or signal <= 0:
        raise SpectrumError("no signal or no noise in band")

    # Single bins on both sides, so a coherent spur reads at its true level against the tone
    spur_bin = int(np.argmax(others))
    return {
        "sndr_db": 10 * math.log10(signal / noise),
        "sfdr_db": 10 * math.log10(power[signal_bin] / others[spur_bin]),
        "signal_dbfs": 10 * math.log10(power[signal_bin]) - 20 * math.log10(window.sum() / 2),
        "spur_bin": spur_bin,
    }


def write_spectrum(path, samples):
    levels = spectrum_dbfs(samples)
    with open(path, "w") as handle:
        handle.write("bin dbfs\n")
        for number, level in enumerate(levels):
            handle.write(f"{number} {level:.3f}\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="model.fft", description="SNDR and SFDR of a code record")
    parser.add_argument("record", help="output codes 0..8, one a line")
    parser.add_argument("--signal-bin", type=int, required=True, help="odd bin of the coherent input tone")
    parser.add_argument("--band-bin", type=int, default=BAND_BIN, help="band edge bin")
    parser.add_argument("--skip", type=int, default=0, help="settling codes at the start of the record")
    parser.add_argument("--tag", help="inserted into the figure names, as in sndr_TAG_db")
    parser.add_argument("--spectrum", help="also write the spectrum in dBFS to this file")
    options = parser.parse_args(argv[1:])
    if options.skip < 0:
        parser.error("--skip must not be negative")

    try:
        samples = read_codes(options.record, options.skip)
        figures = analyse(samples, options.signal_bin, options.band_bin)
        if options.spectrum:
            write_spectrum(options.spectrum, samples)
    except (SpectrumError, OSError) as error:
        print(f"fft: {error}", file=sys.stderr)
        return 1

    tag = f"_{options.tag}" if options.tag else ""
    print(f"sndr{tag}_db = {figures['sndr_db']:.3f}")
    print(f"sfdr{tag}_db = {figures['sfdr_db']:.3f}")
    print(f"signal{tag}_dbfs = {figures['signal_dbfs']:.3f}")
    print(f"spur{tag}_bin = {figures['spur_bin']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
