#!/usr/bin/env python3
"""Crossings: each block's shortest bench at the corners that the specification's ranges allow beyond
the four locked ones, and the new block benches at the locked corners too, for comparison.

The locked corners are run by signoff, which cannot place a deck elsewhere, so this runner writes plain
ngspice decks with their own model header (the kit's corner libraries in signoff's order, .temp,
.param vdd and vddl), one run folder a run under build/crossings/, with a copy of the kit's .spiceinit.
It runs ngspice (one thread a run, at most --jobs runs at once), reads the `name = value` figures the
bench prints and compares them with the block's targets. It measures nothing itself: every figure is
an ngspice .meas result printed by the bench.

One line a run: block, crossing, verdict, figures (a '!' marks a figure off its target), CPU seconds.
Verdicts: PASS, FAIL (a figure off its target), INCOMPLETE (ngspice failed, the transient ended early,
or a figure is missing or garbled). Exit status 1 when any run is INCOMPLETE, else 0.

Usage: python3 scripts/crossings.py [--jobs N] [--block NAME ...] [--at CROSSING ...] [--list]
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = "ihp-sg13g2"

# name: (transistors, VDDH, VDDL, temperature C, passives (res, cap, hbt)), as the locked limits name them
CORNERS = {
    "typ": ("tt", 3.3, 1.2, 25, "typ"),
    "slow": ("ss", 3.0, 1.08, 125, "wcs"),
    "slow_cold": ("ss", 3.0, 1.08, -40, "wcs"),
    "fast": ("ff", 3.6, 1.32, -40, "bcs"),
    # Crossings (outside CI). ss, -40 C, 3.0 / 1.08 V, wcs is slow_cold itself, so it is not repeated.
    "ff_hot_low": ("ff", 3.0, 1.08, 125, "bcs"),
    # The force loop's lowest margins lie at ff and 125 C: at the high supplies too (its benches only).
    "ff_hot_high": ("ff", 3.6, 1.32, 125, "bcs"),
    "tt_bcs": ("tt", 3.3, 1.2, 25, "bcs"),
    "tt_wcs": ("tt", 3.3, 1.2, 25, "wcs"),
    # ls_up's headroom crossing (design review S1): strong latch PMOS against weak pull-downs.
    "ss_cold_hvddh": ("ss", 3.6, 1.08, -40, "wcs"),
}
LOCKED = ["typ", "slow", "slow_cold", "fast"]
CROSSINGS = ["ff_hot_low", "tt_bcs", "tt_wcs"]
LOOP_CROSSINGS = CROSSINGS + ["ff_hot_high"]


class Bench:
    """A deck, the corners it runs at, and its targets: figure -> (min, max, number of values)."""

    def __init__(self, block, deck, at, targets, options="", label=""):
        self.block, self.deck, self.at = block, deck, at
        self.targets, self.options, self.label = targets, options, label


BENCHES = [
    Bench("ls_up", "benches/blocks/ls_up.sp", LOCKED + CROSSINGS + ["ss_cold_hvddh"], {
        "delay_r_ns": (0, 2.0, 1), "delay_f_ns": (0, 2.0, 1), "dist_ns": (-0.3, 0.3, 1),
        "hold_out_v": (None, 0.3, 1)}),
    Bench("lvok", "benches/blocks/lvok.sp", LOCKED + CROSSINGS, {
        "hold_low_frac": (0.9, None, 1), "release_v": (0.73, 0.95, 1), "hold_end_v": (None, 0.3, 1)}),
    Bench("lvok_ramp", "benches/blocks/lvok_ramp.sp", LOCKED + CROSSINGS, {"hold_ramp_frac": (0.9, None, 1)}),
    Bench("lvok_ramp05", "benches/blocks/lvok_ramp05.sp", LOCKED + CROSSINGS,
          {"hold_at_1v1": (1.0, None, 1), "grip_v": (None, 1.2, 1)}),
    Bench("deadtime", "benches/blocks/deadtime.sp", LOCKED + CROSSINGS, {
        "dead_r_ns": (0.5, 5.0, 1), "dead_f_ns": (0.5, 5.0, 1), "overlap_ns": (None, 0.0, 1)}),
    Bench("slice", "benches/blocks/slice.sp", LOCKED + CROSSINGS, {
        "trise_ns": (None, 3.0, 1), "tfall_ns": (None, 3.0, 1), "dead_r_ns": (0.5, 5.0, 1),
        "dead_f_ns": (0.5, 5.0, 1), "overlap_ns": (None, 0.0, 1), "test_ron_ohm": (0, 1000, 1),
        "test_pu_vsg_v": (None, 0.3, 1), "test_pd_vgs_v": (None, 0.3, 1)}),
    Bench("cmp", "benches/blocks/cmp.sp", LOCKED + CROSSINGS, {
        # two transients (maximum step 2 ns and 0.2 ns), each with its own figures
        "out_p1mv": (None, 0.1, 4), "out_m1mv": (0.9, None, 2), "out_sns0": (0.9, None, 2),
        "dec_ns": (0, 80, 2), "dec0_ns": (0, 80, 2)}),
    # The force loop (fa, bias, rsense): its benches at the crossings, with signoff's [spice] options.
    # loop prints six margins: SENSE and CHARGE (bypass on), each at leaks 0, 10 and 20 uA.
    Bench("loop", "benches/loop.sp", LOOP_CROSSINGS, {"pm_deg": (55, None, 6)},
          options="method=gear abstol=1e-10"),
    Bench("offset", "benches/offset.sp", LOOP_CROSSINGS,
          {"vos_mv": (-1.0, 1.0, 1), "ib2_diff_ua": (-0.1, 0.1, 1)},
          options="method=gear abstol=1e-10", label="no mismatch: systematic offset"),
    Bench("settle", "benches/settle.sp", LOOP_CROSSINGS, {"settle_mv": (None, 2.0, 1), "slew_vus": (6, None, 1)},
          options="method=gear abstol=1e-10"),
]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)([\"']?)([^\s\"']+)([\"']?)(.*)$", re.I)
SIM_ERRORS = ("timestep too small", "simulation(s) aborted", "no simulations run",
              "could not find", "error: no such", "fatal")


def parse_figures(text, names):
    """Values printed as `name = value` for each wanted name, in order. A wanted name with a value that
    is not a number raises ValueError (a garbled figure is not silently dropped)."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m or m.group(1) not in found:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            raise ValueError("garbled figure: %r" % line.strip())
        if value != value or value in (float("inf"), float("-inf")):
            raise ValueError("garbled figure: %r" % line.strip())
        found[m.group(1)].append(value)
    return found


def judge(found, targets):
    """(verdict, list of (name, value, ok)) against targets name -> (min, max, count). A figure missing
    or printed a different number of times than expected makes the run INCOMPLETE."""
    verdict, shown = "PASS", []
    for name, (lo, hi, count) in targets.items():
        values = found.get(name, [])
        if len(values) != count:
            verdict = "INCOMPLETE"
            shown.append((name, None, False))
            continue
        for v in values:
            ok = (lo is None or v >= lo) and (hi is None or v <= hi)
            if not ok and verdict == "PASS":
                verdict = "FAIL"
            shown.append((name, v, ok))
    return verdict, shown


def header(corner, options=""):
    mos, vdd, vddl, temp, pas = CORNERS[corner]
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), PDK, "libs.tech/ngspice/models")
    lines = [
        "* crossing %s: %s, VDDH %g V, VDDL %g V, %g C, res/cap/hbt %s (written by scripts/crossings.py)"
        % (corner, mos, vdd, vddl, temp, pas),
        ".lib %s/cornerMOSlv.lib mos_%s" % (models, mos),
        ".lib %s/cornerMOShv.lib mos_%s" % (models, mos),
        ".lib %s/cornerRES.lib res_%s" % (models, pas),
        ".lib %s/cornerCAP.lib cap_%s" % (models, pas),
        ".lib %s/cornerHBT.lib hbt_%s" % (models, pas),
        ".lib %s/cornerDIO.lib dio_%s" % (models, mos),
        ".include %s/sg13g2_bondpad.lib" % models,
    ]
    if options:
        lines.append(".option %s" % options)
    lines += [".temp %g" % temp, ".param vdd=%g" % vdd, ".param vddl=%g" % vddl]
    return "\n".join(lines) + "\n"


def deck_text(bench_path, corner, options=""):
    """The bench after a model header, its relative includes made absolute (bare names that are not
    beside the bench, such as the standard cells, are left to the kit's sourcepath)."""
    base = os.path.dirname(os.path.abspath(bench_path))
    out = []
    with open(bench_path) as f:
        body = f.read().splitlines()
    for line in body:
        m = INCLUDE.match(line)
        if m and not os.path.isabs(m.group(3)):
            path = os.path.normpath(os.path.join(base, m.group(3)))
            if "/" in m.group(3) or os.path.exists(path):
                line = "%s%s%s%s%s" % (m.group(1), m.group(2), path, m.group(4), m.group(5))
        out.append(line)
    return header(corner, options) + "\n".join(out) + "\n"


def run_one(bench, corner, outdir, timeout):
    rundir = os.path.join(outdir, "%s.%s" % (bench.block, corner))
    shutil.rmtree(rundir, ignore_errors=True)
    os.makedirs(rundir)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(os.path.join(pdk_root, PDK, "libs.tech/ngspice/.spiceinit"), rundir)
    with open(os.path.join(rundir, "run.sp"), "w") as f:
        f.write(deck_text(os.path.join(ROOT, bench.deck), corner, bench.options))
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK=PDK, OMP_NUM_THREADS="1")
    log_path = os.path.join(rundir, "run.log")
    start, cpu, note = time.time(), 0.0, ""
    with open(log_path, "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=rundir, stdout=log,
                                stderr=subprocess.STDOUT, env=env)
        timer = threading.Timer(timeout, proc.kill)
        timer.start()
        _, status, usage = os.wait4(proc.pid, 0)
        timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
    if time.time() - start >= timeout:
        note = "killed after %d s" % timeout
    with open(log_path, errors="replace") as f:
        text = f.read()
    try:
        verdict, shown = judge(parse_figures(text, bench.targets), bench.targets)
    except ValueError as e:
        verdict, shown, note = "INCOMPLETE", [], str(e)
    lowered = text.lower()
    errors = [e for e in SIM_ERRORS if e in lowered]
    if proc.returncode != 0 or errors:
        verdict = "INCOMPLETE"
        note = note or "ngspice exit %d %s" % (proc.returncode, ", ".join(errors))
    return verdict, shown, cpu, note, rundir


def run_safe(bench, corner, outdir, timeout):
    """run_one, with any failure to set up or run the deck reported as INCOMPLETE."""
    try:
        return run_one(bench, corner, outdir, timeout)
    except (OSError, subprocess.SubprocessError) as e:
        return "INCOMPLETE", [], 0.0, "could not run: %s" % e, ""


def format_line(bench, corner, verdict, shown, cpu, note):
    figs = " ".join("%s=%s%s" % (n, "missing" if v is None else "%.4g" % v, "" if ok else "!")
                    for n, v, ok in shown)
    label = " [%s]" % bench.label if bench.label else ""
    extra = " (%s)" % note if note else ""
    return "%-8s %-13s %-10s %s  cpu %.1f s%s%s" % (bench.block, corner, verdict, figs, cpu, label,
                                                   extra)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=3, help="ngspice runs at once (default 3)")
    ap.add_argument("--block", action="append", help="run only this block (repeatable)")
    ap.add_argument("--at", action="append", help="run only at this corner (repeatable)")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "crossings"))
    ap.add_argument("--timeout", type=float, default=900, help="wall seconds a run")
    ap.add_argument("--list", action="store_true", help="list the runs and stop")
    args = ap.parse_args(argv)
    known = {b.block for b in BENCHES}
    for name in args.block or []:
        if name not in known:
            ap.error("unknown block %s (known: %s)" % (name, ", ".join(sorted(known))))
    for name in args.at or []:
        if name not in CORNERS:
            ap.error("unknown corner %s (known: %s)" % (name, ", ".join(CORNERS)))
    runs = [(b, c) for b in BENCHES if not args.block or b.block in args.block
            for c in b.at if not args.at or c in args.at]
    if args.list:
        for b, c in runs:
            print("%-8s %-13s %s" % (b.block, c, b.deck))
        return 0
    if not runs:
        ap.error("no run selected")
    os.makedirs(args.out, exist_ok=True)
    lock = threading.Lock()
    results = []

    def task(item):
        b, c = item
        verdict, shown, cpu, note, _ = run_safe(b, c, args.out, args.timeout)
        line = format_line(b, c, verdict, shown, cpu, note)
        with lock:
            print(line, flush=True)
            results.append((b.block, c, verdict, cpu, line))

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        list(pool.map(task, runs))
    order = {(b.block, c): i for i, (b, c) in enumerate(runs)}
    results.sort(key=lambda r: order[(r[0], r[1])])
    total = sum(r[3] for r in results)
    counts = {v: sum(1 for r in results if r[2] == v) for v in ("PASS", "FAIL", "INCOMPLETE")}
    summary = "crossings: %d runs, %d PASS, %d FAIL, %d INCOMPLETE, ngspice CPU %.1f s" % (
        len(results), counts["PASS"], counts["FAIL"], counts["INCOMPLETE"], total)
    with open(os.path.join(args.out, "results.txt"), "w") as f:
        f.write("\n".join(r[4] for r in results) + "\n" + summary + "\n")
    print(summary)
    return 1 if counts["INCOMPLETE"] else 0


if __name__ == "__main__":
    sys.exit(main())
