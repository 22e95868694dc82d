#!/usr/bin/env python3
"""thr: the leakage trip current of segment 0 with the sequencer acting; one ngspice run a probe."""
import os
import re
import subprocess
import sys
from pathlib import Path

LOW_UA, HIGH_UA, RESOLUTION_UA = 5.0, 20.0, 0.1
# Steps of one resolution from the first search test before the step doubles. The trip lay within
# 0.2 uA of the margin's zero in each of the 32 samples at the four corners (the comparator's offset,
# some 0.1 uA rms); four unit steps cover 0.4 uA, and the doubling after them bounds a far trip's cost.
UNIT_STEPS = 4


class StepFailed(Exception):
    """A simulation step that did not give a clean MASK0."""


def read_value(log, name):
    """The number on the one line 'NAME = number' of a step's ngspice output."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise StepFailed(f"expected one '{name} = ' line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise StepFailed(f"{name} is not a number: {found[0]!r}") from None


def read_step(log):
    """(MASK0, margin in mV) from a step's ngspice output."""
    mask = read_value(log, "mask0")
    if mask not in (0.0, 1.0):
        raise StepFailed(f"mask0 is neither 0 nor 1: {mask}")
    return int(mask), read_value(log, "margin_mv")


def search(test, low=LOW_UA, high=HIGH_UA, resolution=RESOLUTION_UA, unit_steps=UNIT_STEPS):
    """The figures from test(ileak_ua) -> (MASK0, margin_mv), one self-test at that leak.

    Returns (flag_high, flag_low, trip_ua or None), trip_ua the middle of the two tests at most the
    resolution apart between which MASK0 flips. The first search test sits at the zero of the line
    through the two end tests' sense margins (V(REF) - V(SNS), linear in the leak to about 0.02 uA).
    The trip is off that zero by the comparator's offset, which no margin shows, so each next test
    steps by the resolution from the last, on the side MASK0 points to (unit_steps times, then
    doubling), and bisection closes a wider bracket."""
    flag_high, margin_high = test(high)
    flag_low, margin_low = test(low)
    if not (flag_high == 1 and flag_low == 0):
        return flag_high, flag_low, None
    lo, hi = low, high          # the highest leak not flagged, the lowest flagged
    probe = (lo + hi) / 2
    if margin_high > margin_low:
        probe = low + (high - low) * (0 - margin_low) / (margin_high - margin_low)
    steps = 0
    while lo < probe < hi and hi - lo > resolution + 1e-9:
        flagged = test(probe)[0]
        if flagged:
            hi = probe
        else:
            lo = probe
        if lo > low and hi < high:
            break               # MASK0 has flipped between two search tests
        step = resolution * 2 ** max(0, steps + 1 - unit_steps)
        probe = probe - step if flagged else probe + step
        steps += 1
    while hi - lo > resolution + 1e-9:
        middle = (lo + hi) / 2
        if test(middle)[0]:
            hi = middle
        else:
            lo = middle
    return flag_high, flag_low, (lo + hi) / 2


def step_deck(root, header, netlist, folder, ileak_ua):
    """The text of one step's deck."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    cosim = (root / "build/seq/seq_cosim.spice").read_text()
    # ngspice lowers the case of sim_args paths: reach the compiled sequencer through a link here.
    link = folder / "seq_cosim.vvp"
    if not link.exists():
        link.symlink_to(root / "build/seq/seq_cosim.vvp")
    cosim = cosim.replace("$ROOT/build/seq/seq_cosim.vvp", "./seq_cosim.vvp")
    if "./seq_cosim.vvp" not in cosim:
        raise StepFailed("build/seq/seq_cosim.spice does not name $ROOT/build/seq/seq_cosim.vvp")
    body = (root / "benches/thr_step.sp").read_text().split("\n", 1)[1]
    return "\n".join([
        f"* thr step, ileak = {ileak_ua:.4f} uA",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/benches/levels.spice"',
        f'.include "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"',
        cosim,
        f".param ileak={ileak_ua:.6f}u",
        body,
    ])


def run_step(root, header, netlist, folder, ileak_ua, index):
    deck = folder / f"step{index:02d}.sp"
    deck.write_text(step_deck(root, header, netlist, folder, ileak_ua))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"step{index:02d}.log").write_text(log)
    if done.returncode != 0:
        raise StepFailed(f"ngspice exited {done.returncode} at {ileak_ua:.4f} uA; see {deck.with_suffix('.log')}")
    if bad := re.search(r"(?im)^.*(timestep too small|simulation\(s\) aborted|^error\b.*)$", log):
        raise StepFailed(f"ngspice at {ileak_ua:.4f} uA: {bad[0].strip()}")
    return read_step(log)


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    count = iter(range(100))

    def test(ileak_ua):
        bit, margin = run_step(root, header, netlist, folder, ileak_ua, next(count))
        print(f"thr: a test at {ileak_ua:.4f} uA gives MASK0 {bit}, margin {margin:.3f} mV", flush=True)
        return bit, margin

    flag20, flag5, trip = search(test)
    print(f"thr: {next(count)} tests", flush=True)
    print(f"flag20 = {flag20}")
    print(f"flag5 = {flag5}")
    if trip is None:
        print(f"thr: no trip point between {LOW_UA} and {HIGH_UA} uA to search for")
    else:
        print(f"ileak_ua = {trip:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (StepFailed, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"thr: failed: {error}", file=sys.stderr)
        sys.exit(1)
