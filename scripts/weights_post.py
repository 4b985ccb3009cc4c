#!/usr/bin/env python3
"""Top-plate parasitics and DNL of the capacitor array from a weights bench run."""

import math
import os
import re
import sys
from pathlib import Path

BITS = ("6", "5", "4", "3", "2", "1", "0", "d")
MOVED = ("6", "5", "4", "3", "2", "1", "0")
CODES = 256
ROUNDING = 1e-6


class MeasurementError(Exception):
    pass


def read_figures(text):
    """The cp*, cn*, xp*, xn* and ctot_* values (fF) that the deck printed."""
    wanted = ([f"{kind}{name}{bit}_ff" for kind in "cx" for name in "pn" for bit in BITS]
              + ["ctot_p_ff", "ctot_n_ff"])
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([cx][pn][0-6d]_ff|ctot_[pn]_ff)\s*=\s*(.*?)\s*$", line, re.I)
        if not match:
            continue
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            raise MeasurementError(f"unreadable value in '{line.strip()}'") from None
        # A cross term can come out as a rounding error around zero where the extraction
        # finds no coupling, so only a clearly negative one is refused.
        floor = -ROUNDING if name.startswith("x") else 0
        if not math.isfinite(value) or value <= floor:
            raise MeasurementError(f"{name} = {match[2]} is no capacitance")
        if name in found and found[name] != value:
            raise MeasurementError(f"{name} is printed twice with different values")
        found[name] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise MeasurementError(f"the log lacks {', '.join(missing)}")
    return found


def side(figures, name):
    """Side 'p' or 'n' as ({bit: C to its own top plate}, {bit: C to the other top plate},
    total C of its own top plate), all in fF."""
    own = {bit: figures[f"c{name}{bit}_ff"] for bit in BITS}
    cross = {bit: figures[f"x{name}{bit}_ff"] for bit in BITS}
    return own, cross, figures[f"ctot_{name}_ff"]


def parasitic(weights, total):
    """Top-plate capacitance to everything but the side's own units."""
    extra = total - sum(weights.values())
    if extra < 0:
        raise MeasurementError(f"the top plate's total of {total:.4g} fF is below the sum of its bits")
    return extra


def steps(p_side, n_side, cross=True):
    """Differential step of each moving bit, in units of the reference step.

    Moving bit k raises TOPP through C(BPk, TOPP) and lowers it through C(BNk, TOPP), since
    the N capacitor moves the other way, and the reverse on TOPN. Without cross, the
    step is that of the own weights alone.
    """
    (p_own, p_cross, p_total), (n_own, n_cross, n_total) = p_side, n_side
    if not cross:
        p_cross = n_cross = dict.fromkeys(BITS, 0.0)
    return {int(bit): (p_own[bit] - n_cross[bit]) / p_total + (n_own[bit] - p_cross[bit]) / n_total for bit in MOVED}


def cross_share(p_side, n_side):
    """Part of each moving bit's own step that the cross terms take away, in %."""
    own, net = steps(p_side, n_side, cross=False), steps(p_side, n_side)
    return {bit: 100 * (own[bit] - net[bit]) / own[bit] for bit in own}


def transitions(step):
    """Input level of each code transition, T[d] between codes d - 1 and d, for d = 1 .. 255.

    The MSB decision needs no DAC step. Every later decision moves one capacitor pair up or
    down by the sign of the decision before it, so the threshold of decision p is the sum of
    those moves from the MSB pair down to pair p.
    """
    levels = {}
    for code in range(1, CODES):
        lowest = (code & -code).bit_length() - 1
        level = 0.0
        for bit in range(lowest, 7):
            level += step[bit] if code >> (bit + 1) & 1 else -step[bit]
        levels[code] = level
    return levels


def dnl(step):
    """DNL of codes 1 .. 254 in LSB, the LSB being the mean code width."""
    levels = transitions(step)
    lsb = (levels[CODES - 1] - levels[1]) / (CODES - 2)
    if lsb <= 0:
        raise MeasurementError("the transfer is not increasing")
    return [(levels[code + 1] - levels[code]) / lsb - 1 for code in range(1, CODES - 1)]


def worst(values):
    return max(abs(value) for value in values)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasurementError(f"no log at {log}")
    figures = read_figures(log.read_text(errors="replace"))

    p_side, n_side = side(figures, "p"), side(figures, "n")
    p_extra, n_extra = parasitic(p_side[0], p_side[2]), parasitic(n_side[0], n_side[2])
    print(f"cpar_p_ff = {p_extra:.4f}")
    print(f"cpar_n_ff = {n_extra:.4f}")
    print(f"cpar_diff_pct = {200 * abs(p_extra - n_extra) / (p_extra + n_extra):.4f}")
    for bit, share in cross_share(p_side, n_side).items():
        print(f"cross{bit}_pct = {share:.4f}")
    print(f"dnl_own_lsb = {worst(dnl(steps(p_side, n_side, cross=False))):.5f}")
    print(f"dnl_lsb = {worst(dnl(steps(p_side, n_side))):.5f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"weights_post: {error}", file=sys.stderr)
        sys.exit(1)
