#!/usr/bin/env python3
"""SHAPE's weak width: the sweep that sizes the slice's weak pull-up part (MPUW), run outside CI.

The edges bench (benches/edges.sp: the drive path at every code, measured in the second PWM period of
each code) runs at typ, slow and fast on two loads: 'res', the specification's bench load
(benches/bench_load.spice), and 'ind', a clamped inductive load (the same four segments, a constant
20 mA per enabled segment into the shared drain, the external freewheel diode to VDRN, as
benches/shape.sp has them). On each load and corner it runs
    full   the deck as it is: SHAPE low, the whole pull-up (weak and boost parts together), unshaped;
    wNN    the weak part alone at one width of WEAK: a copy of osd_core whose slices get BST tied to VSS
           (the boost part held off; SHAPE stays low as the deck ties it) and a copy of the slice
           netlist with MPUW at that width (the boost part MPUB stays 76u ng=8, off).
Each run has its folder build/shape_sweep/LOAD.CORNER.VARIANT/: the deck (run.sp, the edges bench with
its includes written inline, after the corner's model header from scripts/crossings.py and the
[spice] options that signoff gives every bench, read from signoff/orislicedrive.toml), the log
(run.log), the saved gate G0, drain, and slice 0's GP and ARM (sweep_wave.txt) and a copy of the
kit's .spiceinit. At most --jobs ngspice at once, one thread each.

At codes 0 and 3 (PWM periods from 1.1 us and 1.7 us), in the window from PWM's rise to 45 ns later
(the drain high at its start, settled low at its end), with the saved waveforms linearly interpolated:
    fall     the drain's 80-20% fall time (benches/shape.py's fall_time; its levels from the window ends)
    ratio    fall of the 'full' run at the same load, corner and code over this run's fall
             (t_unshaped / t_shaped; the mode's row asks for <= 0.5 with the boost)
    rise     G0's 10-90% rise (levels 0.1 and 0.9 of the corner's VDDH, as edges.sp measures it)
    on_d20   from the weak part turning on (VDDH - V(GP) rising through 0.3 V, on slice 0) to the
    on_d5    drain's 20% and 5% points (the 5% level as the 20% one: V_lo + 0.05 (V_hi - V_lo))
    on_g90   from the same reference to G0's 90% point
    arm_on   from slice 0's ARM (mpd's time-out starts there) rising through VDDH/2 to that reference
    g10_d95  from G0's 10% point to the drain's 95% and 80% points (the plateau's start: how long a
    g10_d80  detector of the gate's level would have to stop the pull-up before the drain moves)
Every crossing is benches/shape.py's falling_crossing (a rising signal is read negated).

One line per run and code; then the table of every run (also in build/shape_sweep/results.txt). A run
FAILS when ngspice exits non-zero or prints an error, the transient stops early, the waveform file is
missing or garbled, or a figure cannot be taken; it is reported with its reason and the script exits
with status 1 (a weak run whose 'full' partner failed has no ratio, and fails too).

With --max-step the deck's transient takes at most that step (2 ns in edges.sp, where ngspice's own
step control sets the grid): a check of how far the figures move with the time grid, some 50 times
slower (about 45 min of CPU a run).

Usage: python3 scripts/shape_sweep.py [--jobs N] [--at CORNER ...] [--load res|ind ...]
                                      [--variant full|wNN ...] [--max-step STEP] [--list]
"""
import argparse
import collections
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crossings  # noqa: E402  (the corners' model header)
import shape  # noqa: E402  (the drain's 80-20 fall time and its interpolated crossings)

CORNERS = ("typ", "slow", "fast")
LOADS = ("res", "ind")
# Weak widths (um, fingers): about 1/3, 1/4, 1/5, 1/6 and 1/10 of the 100u pull-up, in fingers of
# 5-6 um (each at most 10 um and a multiple of 10 nm); 24u ng=4 is the one drawn in the slice.
WEAK = collections.OrderedDict([
    ("w33", (33.0, 6)), ("w24", (24.0, 4)), ("w20", (20.0, 4)), ("w16", (16.5, 3)), ("w10", (10.0, 2))])
PULLUP_UM = 100.0
CODES = {0: 1.1e-6, 3: 1.7e-6}          # code: start of its measured PWM period (edges.sp's tp)
WINDOW_S = 45e-9                        # to the end of PWM's high phase, before the gate's fall
T_END = 1.79e-6                         # edges.sp prints its figures only when the run got this far
TON_V = 0.3                             # a device is on when |Vgs| > 0.3 V (doc/blocks.md)
WAVE = "sweep_wave.txt"
COLUMNS = ("v(drn)", "v(g0)", "v(xc.xs0.gp)", "v(xc.arm0)", "v(vddh)")

DECK = os.path.join(ROOT, "benches", "edges.sp")
SLICE = os.path.join(ROOT, "build", "xschem", "slice.spice")
CORE = os.path.join(ROOT, "spice", "orislicedrive.spice")
CONFIG = os.path.join(ROOT, "signoff", "orislicedrive.toml")
INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+([\"']?)([^\s\"']+)\1\s*$", re.I)
MPUW = re.compile(r"^(XMPUW\s+G\s+GP\s+VDDH\s+VDDH\s+sg13_hv_pmos\s+)w=\S+(\s+l=0\.5u\s+)ng=\d+(.*)$",
                  re.I | re.M)
SLICE_BST = re.compile(r"^(xs(\d)\s+.*\s+GS\2\s+)BST\2(\s+ARM\2\s+VDDH\s+VSS\s+slice\s*)$", re.M)
LOAD_LINE = re.compile(r"^xload G0 G1 G2 G3 DRN VDRN 0 bench_load\s*$", re.M)
VDDL_PARAM = re.compile(r"^\.param vddl=\S+\s*$", re.M)
SAVE_LINE = re.compile(r"^(save v\(G0\) .*)$", re.M)
ENDC = re.compile(r"^\.endc\s*$", re.M)
TRAN = re.compile(r"^(tran 0\.02n 1\.8u 0 )\S+\s*$", re.M)

# The clamped inductive load, as benches/shape.sp has it: the bench load's four segments, a constant
# 20 mA per enabled segment into the shared drain (here stepped at edges.sp's EN edges, while PWM is
# low), and the external freewheel diode from the drain to VDRN, shape.sp's plain ngspice diode (a
# Schottky of the load's size: 0.47 V at 20 mA, 25 C; no stored charge; 0.1 pF of junction).
IND_LOAD = """* clamped inductive load (written by scripts/shape_sweep.py)
.subckt ind_load G0 G1 G2 G3 D VDRN VSS
xm0 D G0 VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100 m=1
xm1 D G1 VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100 m=1
xm2 D G2 VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100 m=1
xm3 D G3 VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100 m=1
dfw D VDRN dfree
.model dfree d(is=1n n=1.05 rs=1 cjo=0.1p vj=0.5 m=0.5 tt=0 eg=0.69 xti=2 bv=20)
.ends ind_load
xload G0 G1 G2 G3 DRN VDRN 0 ind_load
iind VDRN DRN pwl(0 0 0.8u 0 0.801u 20m 1.175u 20m 1.176u 40m 1.375u 40m 1.376u 60m 1.575u 60m
+ 1.576u 80m)
"""

WAVE_LINES = """* shape_sweep: the drain, gate G0, slice 0's GP and ARM for scripts/shape_sweep.py
set wr_singlescale
set wr_vecnames
wrdata %s %s
""" % (WAVE, " ".join(COLUMNS))


class SweepError(Exception):
    pass


def check_widths(weak=WEAK):
    """Every weak width's fingers within 10 um and a multiple of 10 nm, and 24u ng=4 among them."""
    for name, (w, ng) in weak.items():
        finger_10nm = w / ng * 100
        if w / ng > 10 or abs(finger_10nm - round(finger_10nm)) > 1e-6:
            raise SweepError("%s: %gu in %d fingers of %gu" % (name, w, ng, w / ng))
    if (24.0, 4) not in weak.values():
        raise SweepError("the drawn weak part, 24u ng=4, is not swept")


def sub_once(pattern, repl, text, what, count=1):
    """text with pattern replaced; SweepError unless it matched exactly count times."""
    out, n = pattern.subn(repl, text)
    if n != count:
        raise SweepError("%s: %d matches, not %d" % (what, n, count))
    return out


def weak_slice(text, w, ng):
    """The slice netlist with MPUW at w um in ng fingers."""
    return sub_once(MPUW, lambda m: "%sw=%gu%sng=%d%s" % (m.group(1), w, m.group(2), ng, m.group(3)),
                    text, "MPUW in the slice netlist")


def boost_off(text):
    """The levels above with every slice's BST tied to VSS in osd_core (mpd's BST left to its wire)."""
    return sub_once(SLICE_BST, lambda m: "%sVSS%s" % (m.group(1), m.group(3)), text,
                    "slice instances in osd_core", count=4)


def inline(path, subst, seen=()):
    """The file's text with its .include lines that name a file beside it written inline (recursively),
    each file's text first passed through subst[its absolute path] when there is one. Bare names not
    beside the file (the kit's standard cells) stay includes, for the kit's sourcepath."""
    path = os.path.normpath(os.path.abspath(path))
    if path in seen:
        raise SweepError("%s includes itself" % path)
    with open(path) as f:
        text = f.read()
    if path in subst:
        text = subst[path](text)
    out = []
    for line in text.splitlines():
        m = INCLUDE.match(line)
        target = m and os.path.normpath(os.path.join(os.path.dirname(path), m.group(2)))
        if m and os.path.exists(target):
            out.append("* ---- %s" % os.path.relpath(target, ROOT))
            out.append(inline(target, subst, seen + (path,)).rstrip("\n"))
            out.append("* ---- end of %s" % os.path.relpath(target, ROOT))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def edges_run(text, load, max_step=None):
    """edges.sp for the sweep: the corner's vddl from the header, the drain and ARM0 saved and written
    with G0 and GP after the run, the load swapped for the clamped inductive one when load is 'ind',
    and the transient's maximum step (2 ns in the deck) set to max_step when one is given."""
    text = sub_once(VDDL_PARAM, "* .param vddl: from the corner's header", text, ".param vddl")
    text = sub_once(SAVE_LINE, lambda m: m.group(1) + "\nsave v(DRN) v(xc.arm0)", text,
                    "the deck's first save")
    text = sub_once(ENDC, lambda m: WAVE_LINES + m.group(0), text, ".endc")
    if load == "ind":
        text = sub_once(LOAD_LINE, lambda m: IND_LOAD.rstrip("\n"), text, "the bench load's line")
    elif load != "res":
        raise SweepError("unknown load %r" % load)
    if max_step:
        text = sub_once(TRAN, lambda m: m.group(1) + max_step, text, "the deck's tran line")
    return text


def deck(corner, load, variant, max_step=None):
    """The whole deck of one run: the corner's header, then edges.sp with its includes inline."""
    subst = {DECK: lambda t: edges_run(t, load, max_step)}
    if variant != "full":
        w, ng = WEAK[variant]
        subst[SLICE] = lambda t: weak_slice(t, w, ng)
        subst[CORE] = boost_off
    title = "* shape_sweep %s %s %s (%s), written by scripts/shape_sweep.py\n" % (
        load, corner, variant, describe(variant))
    models = crossings.header(corner, spice_options()).split("\n", 1)[1]
    return title + models + inline(DECK, subst)


def spice_options():
    """The options line that signoff puts in every bench of the IP ([spice] options of its config)."""
    with open(CONFIG, "rb") as f:
        return tomllib.load(f)["spice"]["options"]


def pullup(variant):
    """The pull-up of a run in short: '100u' (both parts) or the weak part's width and fingers."""
    return "100u" if variant == "full" else "%gu ng=%d" % WEAK[variant]


def describe(variant):
    if variant == "full":
        return "whole pull-up, unshaped"
    w, ng = WEAK[variant]
    return "weak part alone, %gu ng=%d, 1/%.1f" % (w, ng, PULLUP_UM / w)


def read_wave(text):
    """{column: [values]} with 'time' from the wrdata file; SweepError if garbled."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise SweepError("%s holds %d lines" % (WAVE, len(lines)))
    head = [h.lower() for h in lines[0]]
    if head != ["time"] + list(COLUMNS):
        raise SweepError("%s: columns %s" % (WAVE, " ".join(lines[0])))
    cols = {h: [] for h in head}
    for k, row in enumerate(lines[1:], start=2):
        if len(row) != len(head):
            raise SweepError("%s line %d: %d fields" % (WAVE, k, len(row)))
        for h, field in zip(head, row):
            cols[h].append(shape.number(field, "%s line %d" % (WAVE, k)))
    t = cols["time"]
    if any(not b > a for a, b in zip(t, t[1:])):
        raise SweepError("%s: time does not increase" % WAVE)
    return cols


def crossing(times, values, level, t0, t1, rising, what):
    if rising:
        values, level = [-v for v in values], -level
    t = shape.falling_crossing(times, values, level, t0, t1)
    if t is None:
        raise SweepError("%s: no crossing of %.4g V in %.4g-%.4g us" % (what, abs(level), t0 * 1e6,
                                                                            t1 * 1e6))
    return t


Figures = collections.namedtuple("Figures", "fall rise on_d20 on_d5 on_g90 arm_on g10_d95 g10_d80")


def figures(cols, vdd, code, load="res", mode="shaped"):
    """Figures of one code's period, in s."""
    t0 = CODES[code]
    t1 = t0 + WINDOW_S
    times = cols["time"]
    where = "code %d" % code
    drain = cols["v(drn)"]
    fall, t80, t20, v_hi, v_lo = shape.fall_time(times, drain,
                                               shape.Window(where, load, code, mode, t0, t1))
    t5 = crossing(times, drain, v_lo + 0.05 * (v_hi - v_lo), t0, t1, False, where + " drain 5%")
    vsg = [h - g for h, g in zip(cols["v(vddh)"], cols["v(xc.xs0.gp)"])]
    t_on = crossing(times, vsg, TON_V, t0, t1, True, where + " VDDH - V(GP)")
    g10 = crossing(times, cols["v(g0)"], 0.1 * vdd, t0, t1, True, where + " G0 10%")
    g90 = crossing(times, cols["v(g0)"], 0.9 * vdd, t0, t1, True, where + " G0 90%")
    t_arm = crossing(times, cols["v(xc.arm0)"], 0.5 * vdd, t0, t1, True, where + " ARM0 50%")
    t95 = crossing(times, drain, v_lo + 0.95 * (v_hi - v_lo), t0, t1, False, where + " drain 95%")
    return Figures(fall, g90 - g10, t20 - t_on, t5 - t_on, g90 - t_on, t_on - t_arm, t95 - g10,
                   t80 - g10)


SIM_ERRORS = crossings.SIM_ERRORS        # texts in run.log that mark a failed ngspice run


def run_one(corner, load, variant, outdir, timeout, max_step=None):
    """({code: Figures}, CPU seconds, None) of one run, or (None, CPU seconds, the reason it failed)."""
    rundir = os.path.join(outdir, "%s.%s.%s%s" % (load, corner, variant,
                                                   ".step" + max_step if max_step else ""))
    shutil.rmtree(rundir, ignore_errors=True)
    os.makedirs(rundir)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(os.path.join(pdk_root, crossings.PDK, "libs.tech/ngspice/.spiceinit"), rundir)
    with open(os.path.join(rundir, "run.sp"), "w") as f:
        f.write(deck(corner, load, variant, max_step))
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK=crossings.PDK, OMP_NUM_THREADS="1")
    start = time.time()
    with open(os.path.join(rundir, "run.log"), "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=rundir, stdout=log,
                                stderr=subprocess.STDOUT, env=env)
        timer = threading.Timer(timeout, proc.kill)
        timer.start()
        _, status, usage = os.wait4(proc.pid, 0)
        timer.cancel()
    cpu = usage.ru_utime + usage.ru_stime
    try:
        return judge_run(rundir, corner, load, os.waitstatus_to_exitcode(status),
                         time.time() - start >= timeout, timeout), cpu, None
    except SweepError as e:
        return None, cpu, str(e)


def judge_run(rundir, corner, load, rc, killed, timeout):
    """{code: Figures} from a finished run's folder; SweepError with the reason if the run failed."""
    with open(os.path.join(rundir, "run.log"), errors="replace") as f:
        text = f.read()
    if killed:
        raise SweepError("killed after %d s" % timeout)
    errors = [e for e in SIM_ERRORS if e in text.lower()]
    if rc != 0 or errors:
        first = [l.strip() for l in text.splitlines() if any(e in l.lower() for e in errors)][:1]
        raise SweepError("ngspice exit %d %s" % (rc, "; ".join(first)))
    stopped = [l.strip() for l in text.splitlines() if "transient stopped" in l]
    if stopped:
        raise SweepError(stopped[0])
    try:
        with open(os.path.join(rundir, WAVE)) as f:
            cols = read_wave(f.read())
    except OSError as e:
        raise SweepError("no waveform file: %s" % e)
    if cols["time"][-1] < T_END:
        raise SweepError("the waveform ends at %.4g us" % (cols["time"][-1] * 1e6))
    vdd = crossings.CORNERS[corner][1]
    try:
        return {code: figures(cols, vdd, code, load) for code in CODES}
    except shape.ShapeError as e:
        raise SweepError(str(e))


Result = collections.namedtuple("Result", "load corner variant figs cpu error")


def table(results):
    """The lines of the table (one per run and code, times in ns, the ratio to the 'full' run at the
    same load, corner and code) and the count of failed runs."""
    full = {(r.load, r.corner): r for r in results if r.variant == "full"}
    lines = ["%-4s %-5s %-6s %-11s %4s %7s %6s %7s %7s %7s %7s %7s %7s %7s" % (
        "load", "corn", "run", "pull-up", "code", "fall", "ratio", "rise", "on_d20", "on_d5",
        "on_g90", "arm_on", "g10_d95", "g10_d80")]
    failed = 0
    for r in results:
        ref = full.get((r.load, r.corner))
        if not r.error and (ref is None or ref.error):
            r = r._replace(error="no unshaped run to compare with")
        if r.error:
            failed += 1
            lines.append("%-4s %-5s %-6s FAILED: %s" % (r.load, r.corner, r.variant, r.error))
            continue
        for code in CODES:
            f = r.figs[code]
            lines.append("%-4s %-5s %-6s %-11s %4d %7.4f %6.3f" % (
                r.load, r.corner, r.variant, pullup(r.variant), code, f.fall * 1e9,
                ref.figs[code].fall / f.fall) + "".join(" %7.4f" % (x * 1e9) for x in f[1:]))
    return lines, failed


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=4, help="ngspice runs at once (at most 4)")
    ap.add_argument("--at", action="append", choices=CORNERS, help="this corner only (repeatable)")
    ap.add_argument("--load", action="append", choices=LOADS, help="this load only (repeatable)")
    ap.add_argument("--variant", action="append", choices=["full"] + list(WEAK),
                    help="this run only (repeatable; 'full' is added, each weak run needs it)")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "shape_sweep"))
    ap.add_argument("--timeout", type=float,
                    help="wall seconds a run (default 1800, with --max-step 14400)")
    ap.add_argument("--max-step", help="the transient's maximum step (a check of the time grid, e.g."
                    " 5p; its runs go to LOAD.CORNER.VARIANT.stepSTEP/ and results-stepSTEP.txt)")
    ap.add_argument("--list", action="store_true", help="list the runs and stop")
    args = ap.parse_args(argv)
    if not 1 <= args.jobs <= 4:
        ap.error("--jobs must be 1 to 4")
    if args.max_step and not re.match(r"^\d+(\.\d+)?[pn]$", args.max_step):
        ap.error("--max-step: a time in ps or ns, such as 5p")
    args.timeout = args.timeout or (14400 if args.max_step else 1800)
    check_widths()
    variants = ["full"] + [v for v in WEAK if not args.variant or v in args.variant]
    runs = [(c, l, v) for l in (args.load or LOADS) for c in (args.at or CORNERS) for v in variants]
    if args.list:
        for c, l, v in runs:
            print("%-4s %-5s %-6s %s" % (l, c, v, describe(v)))
        return 0
    for path in (DECK, SLICE, CORE, CONFIG):
        if not os.path.exists(path):
            sys.stderr.write("shape_sweep: %s is missing (make netlists first)\n" % path)
            return 1
    os.makedirs(args.out, exist_ok=True)
    lock = threading.Lock()
    results = []
    start = time.time()

    def task(run):
        corner, load, variant = run
        try:
            res = Result(load, corner, variant,
                         *run_one(corner, load, variant, args.out, args.timeout, args.max_step))
        except (OSError, subprocess.SubprocessError, SweepError) as e:
            res = Result(load, corner, variant, None, 0.0, "could not run: %s" % e)
        with lock:
            print("%-4s %-5s %-6s %s  cpu %.1f s" % (
                load, corner, variant, "FAILED: " + res.error if res.error else "done", res.cpu),
                flush=True)
            results.append(res)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(task, runs))
    order = {run: k for k, run in enumerate(runs)}
    results.sort(key=lambda r: order[(r.corner, r.load, r.variant)])
    lines, failed = table(results)
    cpu = sum(r.cpu for r in results)
    summary = "shape_sweep: %d runs, %d failed, ngspice CPU %.1f s, wall %.1f s" % (
        len(results), failed, cpu, time.time() - start)
    name = "results-step%s.txt" % args.max_step if args.max_step else "results.txt"
    with open(os.path.join(args.out, name), "w") as f:
        f.write("\n".join(lines + [summary]) + "\n")
    print("\n".join(lines))
    print(summary)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
