#!/usr/bin/env python3
"""VFS trim of the reference system, one corner and mismatch sample."""

import os
import re
import subprocess
import sys

NOMINAL_TEMP = 27.0
NOMINAL_VDD = 1.2
NOMINAL_VDDH = 3.3
VREF = 1.2
CODES = range(-8, 8)


def gray(step):
    return step ^ (step >> 1)


def signed(word):
    return word - 16 if word >= 8 else word


# The search steps through the codes in Gray order, so that one trim bit flips
# between steps. Stepped in numeric order, Newton started from the last code's
# solution reached NaN at VREF at about every second code and each of those
# points fell into gmin stepping, three times the CPU for the same values.
ORDER = [signed(gray(step)) for step in range(16)]


def fail(message):
    print(f"trim: {message}", file=sys.stderr)
    sys.exit(1)


def setting(name):
    value = os.environ.get(name)
    if value is None or value == "":
        fail(f"{name} is not set")
    return value


def deck(header, netlist, range_high, temp, vdd, vddh):
    target = 0.9 if range_high else 0.45
    active = ["T3", "T2", "T1", "T0"]
    idle = ["IDLE"] * 4
    high_word, low_word = (active, idle) if range_high else (idle, active)
    lines = [
        "arorangesar VFS trim search",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies, reference and bias from off chip",
        f"VVDD VDD 0 {NOMINAL_VDD}",
        f"VVDDH VDDH 0 {NOMINAL_VDDH}",
        f"VVREF VREF_SRC 0 {VREF}",
        "RVREF VREF_SRC VREF 200",
        "IIBIAS VDDH IBIAS 10u",
        "",
        "* range and trim pins, the active word driven as a tester would from one code;",
        "* step n of the search applies the Gray code of n, bit k = floor((n + 2^k)/2^(k+1)) mod 2",
        f"VRANGE RANGE 0 {NOMINAL_VDD * range_high}",
        "VSTEP STEP 0 0",
    ] + [
        f"BT{k} T{k} 0 V = v(VDD)*(floor((v(STEP) + {2**k})/{2**(k + 1)} + 0.01)"
        f" - 2*floor((v(STEP) + {2**k})/{2**(k + 2)} + 0.01))"
        for k in (3, 2, 1, 0)
    ] + [
        "VIDLE IDLE 0 0",
        "",
        "XBIAS IBIAS IBN0 IBN1 IBN2 IBN3 VDDH 0 ref_bias",
        "XLADDER VREF RANGE " + " ".join(high_word + low_word) + " VSETP VSETN VSETCM VDD 0 ref_ladder",
        "XREFP VSETP VREFP IBN0 VDDH 0 ref_follower",
        "XREFN VSETN VREFN IBN1 VDDH 0 ref_follower",
        "XREFCM VSETCM VCM IBN2 VDDH 0 ref_follower",
        "",
        "* delay chain input, a diode as in sar_delay",
        "XMDELAY IBN3 IBN3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "",
        ".control",
        f"option temp={NOMINAL_TEMP}",
        "",
        "* Search at 27 C and nominal supplies. A sweep starts each code from the",
        "* last solution, which is far quicker than a fresh operating point.",
        f"dc vstep 0 {len(ORDER) - 1} 1",
        "let vfs = 2*(v(vrefp) - v(vrefn))",
        f"let error = abs(vfs/{target} - 1)",
        "set best_error = 1e9",
    ]

    # strict < keeps the first of equal codes in the search order
    for step, code in enumerate(ORDER):
        lines += [
            f"let point = vfs[{step}]",
            f"let point_error = error[{step}]",
            f"echo \"search {code} $&point\"",
            "if point_error < $best_error",
            "  set best_error = \"$&point_error\"",
            f"  set best_step = {step}",
            "end",
        ]

    # Hold the code and move to the corner in the same session, because a new
    # ngspice run would draw new mismatch.
    lines += [
        "",
        "echo \"chosen $best_step\"",
        "alter vstep dc=$best_step",
        f"option temp={temp}",
        f"alter vvdd dc={vdd}",
        f"alter vvddh dc={vddh}",
        f"alter vrange dc={vdd * range_high}",
        "op",
        "let vfs = 2*(v(vrefp) - v(vrefn))",
        "let vref_current = -i(vvref)",
        "echo \"corner $&vfs $&vref_current\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", target


def number(text):
    try:
        return float(text)
    except ValueError:
        fail(f"garbled number {text!r} in the ngspice log")


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = setting("SIGNOFF_DIR")
    range_high = int(round(number(setting("SIGNOFF_RANGE_HIGH"))))
    temp = number(setting("SIGNOFF_TEMP"))
    vdd = number(setting("SIGNOFF_VDD"))
    vddh = number(setting("SIGNOFF_VDDH"))
    if range_high not in (0, 1):
        fail(f"SIGNOFF_RANGE_HIGH must be 0 or 1, not {range_high}")

    text, target = deck(header, netlist, range_high, temp, vdd, vddh)
    deck_path = os.path.join(folder, "trim.sp")
    log_path = os.path.join(folder, "trim.log")
    with open(deck_path, "w") as handle:
        handle.write(text)

    # Keep stderr apart, because its notes (gmin stepping) can land in the
    # middle of a buffered stdout line and garble the search.
    run = subprocess.run(["ngspice", "-b", deck_path], cwd=folder,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    with open(log_path, "w") as handle:
        handle.write(run.stdout)
        handle.write(run.stderr)
    if run.returncode != 0:
        fail(f"ngspice exited with {run.returncode}, see {log_path}")
    if re.search(r"^\s*error", run.stdout + run.stderr, re.IGNORECASE | re.MULTILINE):
        fail(f"ngspice reported an error, see {log_path}")

    # read back the search, the choice and the corner point
    search = {}
    chosen = None
    corner = None
    for line in run.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "search":
            search[int(fields[1])] = number(fields[2])
        elif len(fields) == 2 and fields[0] == "chosen":
            step = int(number(fields[1]))
            if not 0 <= step < len(ORDER):
                fail(f"ngspice chose search step {step}, outside the search, see {log_path}")
            chosen = ORDER[step]
        elif len(fields) == 3 and fields[0] == "corner":
            corner = (number(fields[1]), number(fields[2]))
    if sorted(search) != list(CODES):
        fail(f"the search printed codes {sorted(search)}, see {log_path}")
    if chosen is None or corner is None:
        fail(f"the chosen code or the corner point is missing, see {log_path}")

    # ngspice picked the code, so check it against the printed search.
    # The untrimmed error is code 0 at 27 C and nominal supplies, as the tester sees it.
    errors = {code: abs(vfs / target - 1) for code, vfs in search.items()}
    if errors[chosen] > min(errors.values()) + 1e-9:
        fail(f"ngspice chose code {chosen} but another code is closer to target")

    vfs, vref_current = corner
    print(f"vfs_error_pct = {abs(vfs / target - 1) * 100:.4f}")
    print(f"trim_code = {chosen}")
    print(f"vfs_error_untrimmed_pct = {errors[0] * 100:.4f}")
    print(f"vref_ua = {vref_current * 1e6:.4f}")


if __name__ == "__main__":
    main()
