"""Synthetic adc bench records with known answers, written the way the adc deck writes them."""

import math
from pathlib import Path

import numpy as np

PERIOD = 1 / 120e6
FIRST_EDGE = 2.2e-9
STEP = 0.05e-9
EDGE = 0.1e-9
APERTURE = 0.8e-9
LOGIC_DELAY = 0.4e-9
FIRE_DELAY = 3.3e-9
SAMPLE_EDGE = 5
FIN = 1.875e6
PHASE = 0.913  # every ideal position lies at least 0.25 LSB from a code boundary
RECORD = 16
VCM = 0.6
VCM_SLOPE = 2e5  # V/s, so the mean over a clock depends on where the clock lies
# Beyond full scale: samples 0 and 5 lie 5 and 9 LSB below the range, 8 and 13 lie 5 and 9 LSB above
OVER_FRACTION = 1.08
OVER_PHASE = 4.46


def ideal_positions(samples, vfs, fraction=0.87, phase=PHASE):
    amplitude = fraction * vfs / 4
    differential = 2 * amplitude * np.sin(2 * math.pi * FIN * np.asarray(samples) + phase)
    return 128 + 256 * differential / vfs


def _pulses(starts, width, high, grid):
    """A logic waveform that is high for width after each start, with EDGE ramps."""
    times, levels = [0.0], [0.0]
    for start in sorted(starts):
        times += [start, start + EDGE, start + width, start + width + EDGE]
        levels += [0.0, high, high, 0.0]
    times.append(grid[-1] + 1)
    levels.append(0.0)
    return np.interp(grid, times, levels)


def write_case(folder, vfs=0.9, code_errors=None, settle_errors=None, missing_eoc=(), inverted=False,
               stop=None, garble=False, drop_stimulus=None, vdd=1.2, vddh=3.3, lsb_first=False,
               record=RECORD, declared=None, fraction=0.87, phase=PHASE, clock_duty=0.5):
    """Write run.log and adc_waves.txt. code_errors and settle_errors map a conversion number to
    an error in LSB; conversions 0 to record - 1 are the record, the first of them right after
    reset, and one more conversion closes it. lsb_first sends each word on DOUT in reversed bit
    order. declared is the record length that the log states, record's own by default. Beyond
    full scale (fraction above 1) the ideal converter's codes clip at 0 and 255."""
    conversions = record + 1
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    code_errors = code_errors or {}
    settle_errors = settle_errors or {}
    lsb = vfs / 256
    edges = FIRST_EDGE + PERIOD * np.arange(SAMPLE_EDGE + 12 * conversions + 12)
    stop = stop or edges[SAMPLE_EDGE + 12 * (conversions - 1) + 18]
    grid = np.arange(0, stop, STEP)

    clock = _pulses(edges, clock_duty * PERIOD, vdd, grid)
    fire = _pulses(edges + FIRE_DELAY, PERIOD / 2, vdd, grid)

    sample_edges = edges[SAMPLE_EDGE::12][:conversions]
    samples = sample_edges + APERTURE
    positions = ideal_positions(samples, vfs, fraction, phase)
    codes = np.clip(np.floor(positions), 0, 255).astype(int)
    if inverted:
        codes = 255 - codes
    for number, error in code_errors.items():
        codes[number] = int(np.clip(codes[number] + error, 0, 255))

    # Tracking: high from the edge before state 11 until the sampling edge
    track_starts = [0.0] + list(sample_edges[:-1] + 8 * PERIOD + APERTURE)
    track_ends = list(sample_edges + APERTURE)
    track = np.interp(grid, *_track_points(track_starts, track_ends, vddh, grid[-1]))

    eoc_starts, bit_times, bit_values = [], [], []
    for number, edge in enumerate(sample_edges):
        eoc_edge = edge + 8 * PERIOD
        if number not in missing_eoc:
            eoc_starts.append(eoc_edge + LOGIC_DELAY)
        for place in range(8):
            bit_times.append(eoc_edge + (place + 1) * PERIOD + LOGIC_DELAY)
            shift = place if lsb_first else 7 - place
            bit_values.append((codes[number] >> shift) & 1)
    eoc = _pulses(eoc_starts, PERIOD, vdd, grid)
    dout = _bits(bit_times, bit_values, vdd, grid)

    # Reference: disturbed from each DAC step until after the decision that follows it
    reference = np.full_like(grid, vfs / 2)
    for number, edge in enumerate(sample_edges):
        error = settle_errors.get(number, 0.0) * lsb
        for step in range(1, 8):
            start = edge + step * PERIOD + 1e-9
            reference[(grid >= start) & (grid <= start + 3e-9)] += error
    vrefp = 0.6 + reference / 2
    vrefn = 0.6 - reference / 2

    vcm = VCM + VCM_SLOPE * grid

    columns = [grid, clock, eoc, dout, track, fire, vrefp, vrefn, vcm, np.full_like(grid, -1e-3),
               np.full_like(grid, -0.5e-3)]
    names = ("time v(clk) v(eoc) v(dout) v(xadc.xnet.trkth) v(xadc.clkc) v(xadc.vrefp) v(xadc.vrefn) v(xadc.vcm) "
             "vvdd#branch vvddh#branch")
    lines = [names] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (folder / "adc_waves.txt").write_text("\n".join(lines) + "\n")

    stimulus = {"stim_fin_hz": FIN, "stim_amplitude_v": fraction * vfs / 4, "stim_phase_rad": phase,
                "stim_vfs_v": vfs, "stim_vdd_v": vdd, "stim_vddh_v": vddh,
                "stim_conversions": record if declared is None else declared}
    log = [f"{name} = {value:.6e}" for name, value in stimulus.items() if name != drop_stimulus]
    (folder / "run.log").write_text("\n".join(["No. of Data Rows : 1"] + log) + "\n")
    return {"samples": samples, "codes": codes, "positions": positions}


def _track_points(starts, ends, high, last):
    times, levels = [], []
    for start, end in zip(starts, ends):
        times += [start, start + EDGE, end, end + EDGE]
        levels += [0.0, high, high, 0.0]
    return times + [last + 1], levels + [0.0]


def _bits(times, values, high, grid):
    points_t, points_v, level = [0.0], [0.0], 0.0
    for time, value in zip(times, values):
        target = high * value
        points_t += [time, time + EDGE]
        points_v += [level, target]
        level = target
    return np.interp(grid, points_t + [grid[-1] + 1], points_v + [level])
