#!/usr/bin/env python3
"""ENOB and SFDR of a coherent code record from the real-number model."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

BITS = 8
HEADER = ("sample", "time_ns", "bits")
HARMONICS = range(2, 7)


class RecordError(Exception):
    pass


def read_record(path, expected=None, msb_first=True):
    """Codes and sampling instants (ns) of every conversion in a model record."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    lines = [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1)
             if not line.lstrip().startswith("#")]
    if not lines:
        raise RecordError(f"{path} is empty")

    number, line = lines[0]
    if tuple(line.split()) != HEADER:
        raise RecordError(f"{path}:{number}: header '{line.strip()}' where '{' '.join(HEADER)}' belongs")

    codes = []
    instants = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != 3:
            raise RecordError(f"{path}:{number}: {len(fields)} fields where 3 belong")
        index, time, bits = fields
        try:
            index = int(index)
            time = float(time)
        except ValueError:
            raise RecordError(f"{path}:{number}: unreadable index or time in '{line.strip()}'") from None
        if not math.isfinite(time):
            raise RecordError(f"{path}:{number}: time {time} is not finite")
        if len(bits) != BITS or set(bits) - {"0", "1"}:
            raise RecordError(f"{path}:{number}: '{bits}' is not {BITS} bits of 0 and 1")
        if index != len(codes):
            raise RecordError(f"{path}:{number}: sample {index} where sample {len(codes)} belongs")
        if instants and time <= instants[-1]:
            raise RecordError(f"{path}:{number}: time {time} ns does not follow {instants[-1]} ns")
        codes.append(int(bits if msb_first else bits[::-1], 2))
        instants.append(time)

    if not codes:
        raise RecordError(f"{path} holds no conversions")
    if expected is not None and len(codes) != expected:
        raise RecordError(f"{path} holds {len(codes)} conversions where {expected} are expected")
    return codes, instants


def power_spectrum(codes):
    """One-sided power spectrum in code units squared, bins 0 to N/2."""
    length = len(codes)
    power = np.abs(np.fft.rfft(codes)) ** 2 / length ** 2
    power[1:length // 2] *= 2
    return power


def folded_bin(frequency_bin, length):
    frequency_bin %= length
    return min(frequency_bin, length - frequency_bin)


def coherent_figures(codes, cycles, bits=BITS):
    """SINAD, SNR, ENOB and SFDR of a record that holds exactly `cycles` input periods, unwindowed."""
    codes = np.asarray(codes, dtype=float)
    length = len(codes)
    if length < 64 or length & (length - 1):
        raise ValueError(f"a record of {length} codes can't be judged: it must be a power of two of at least 64")
    if cycles != int(cycles) or not 1 <= cycles <= length // 2 - 1:
        raise ValueError(f"{cycles} cycles lie outside 1 to {length // 2 - 1}")
    cycles = int(cycles)
    if math.gcd(cycles, length) != 1:
        raise ValueError(f"{cycles} cycles share a factor with {length} samples, so the record is not coherent")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise ValueError("the record holds a code that is not an integer")
    top = 2 ** bits - 1
    outside = np.nonzero((codes < 0) | (codes > top))[0]
    if len(outside):
        raise ValueError(f"code {codes[outside[0]]:.0f} at sample {outside[0]} lies outside 0 to {top}")

    power = power_spectrum(codes)
    power[0] = 0.0
    signal = power[cycles]
    others = power.copy()
    others[cycles] = 0.0
    spur_bin = int(np.argmax(others))
    spur = others[spur_bin]
    # A flat record (an impulse, or one code step) spreads evenly, and rounding alone can lift the
    # signal bin over the rest. Such a tie is taken as no signal.
    if signal <= spur * (1 + 1e-9):
        raise ValueError(f"bin {cycles} does not hold the signal: bin {spur_bin} is as large or larger")

    distortion = sum(others)
    harmonics = sum(others[folded_bin(order * cycles, length)] for order in HARMONICS)
    full_scale = (2 ** bits / 2) ** 2 / 2
    sinad = 10 * math.log10(signal / distortion)
    return {
        "enob_bits": (sinad - 1.76) / 6.02,
        "sinad_db": sinad,
        "snr_db": 10 * math.log10(signal / (distortion - harmonics)),
        "sfdr_db": 10 * math.log10(signal / spur),
        "signal_bin": cycles,
        "signal_dbfs": 10 * math.log10(signal / full_scale),
        "spur_bin": spur_bin,
        "spur_dbfs": 10 * math.log10(spur / full_scale),
    }


def largest_code_difference(first, second):
    """Largest absolute difference of two code records of the same samples, and its first index."""
    if len(first) != len(second):
        raise ValueError(f"records of {len(first)} and {len(second)} codes can't be compared")
    if not len(first):
        raise ValueError("both records are empty")
    largest, where = -1, None
    for index, (one, other) in enumerate(zip(first, second)):
        if one is None or other is None:
            raise ValueError(f"sample {index} has no code")
        difference = abs(int(one) - int(other))
        if difference > largest:
            largest, where = difference, index
    return largest, where


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="spectrum", description="ENOB and SFDR of a model record.")
    parser.add_argument("record", type=Path)
    parser.add_argument("--cycles", type=int, required=True, help="input periods in the record")
    parser.add_argument("--samples", type=int, required=True, help="conversions the record must hold")
    options = parser.parse_args(arguments)
    try:
        codes, _ = read_record(options.record, expected=options.samples)
        figures = coherent_figures(codes, options.cycles)
    except (RecordError, ValueError) as error:
        print(f"spectrum: error: {error}", file=sys.stderr)
        return 1
    for name in ("enob_bits", "sfdr_db", "sinad_db"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
