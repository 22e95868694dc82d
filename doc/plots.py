#!/usr/bin/env python3
"""The datasheet's curves (doc/*.png) from signoff's run folders; it draws and computes no figure.

    python3 doc/plots.py [FOLDER ...] [--out doc]      (`make plots` runs it in build/plots-venv)

Each FOLDER is what `signoff run` or `signoff sim` leaves (default build/signoff/orislicedrive):
FOLDER/spec/values.csv, and each run's folder FOLDER/spec/BENCH/CORNER[_sample_N]/. A plot takes its
data from the first FOLDER that holds its bench: the waveforms that benches/edges.sp, benches/shape.sp
and benches/loop.sp write with wrdata, the figures in values.csv (threshold samples, phase margins,
the offset's mean -/+ 3 sigma) and the offset samples' printed vos_mv (values.csv holds only their
statistic), each drawn as printed. Anything missing or garbled stops the script with an error.
"""
import argparse
import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import thr  # noqa: E402  (its reader of 'NAME = number' lines)

CORNERS = ["typ", "slow", "slow_cold", "fast"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# The PWM periods in which benches/edges.sp measures CODE 0..3: rise at TP, fall at TP + 50 ns.
EDGES_TP_US = [1.1, 1.3, 1.5, 1.7]
# The PWM periods of benches/shape.sp's schedule (its header: PWM rises at t_k = 1.0 us + k x 100 ns)
# that the shape curve draws, all at code 0: per load, the unshaped and the shaped period as
# (k, t_k in us).
SHAPE_PERIODS = {"bench": {"unshaped": (0, 1.0), "shaped": (1, 1.1)},
                 "inductive": {"unshaped": (3, 1.3), "shaped": (2, 1.2)}}
# Drawn around each rise: the pull-down's turn-off (about 3 ns after it at typ, behind the level
# shifter), the dead time, and the gate's and the drain's edges (shaped, G0 at 90% by about 7 ns).
SHAPE_WINDOW_NS = (2.0, 9.0)
# The phases and leaks of benches/loop.sp, in the order it runs them (its two foreach loops, SENSE
# first), the names of its files (loop_PHASE_ileak_LEAK.txt) and the line style of each phase.
LOOP_PHASES = [("sense", "SENSE", "-"), ("charge", "CHARGE", "--")]
LOOP_LEAKS = [("1e-9", "no leak (1 nA)"), ("10e-6", "10 uA"), ("20e-6", "20 uA")]
# The specification's limits (signoff/orislicedrive.limits.toml), drawn as lines.
THRESHOLD_LIMITS_UA = (8.0, 12.0)
OFFSET_LIMIT_MV = 6.0
OFFSET_STRETCH_MV = 3.0
PHASE_MARGIN_MIN_DEG = 55.0
ON_LEVEL_V = 0.3  # a device counts as on when |Vgs| > 0.3 V (doc/blocks.md)
EDGE_WINDOW_S = 9e-9  # drawn after each PWM edge: the level shifter, dead time and the gate's edge


class PlotDataError(Exception):
    """A run folder, file or line that the plots need is missing or unreadable."""


def read_values(path):
    """The rows of signoff's spec/values.csv as (row, where, value) with value a float."""
    path = Path(path)
    if not path.is_file():
        raise PlotDataError(f"{path}: no such file")
    with path.open(newline="") as f:
        lines = list(csv.reader(f))
    if not lines or lines[0] != VALUES_HEADER:
        raise PlotDataError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise PlotDataError(f"{path}:{number}: {len(line)} fields, expected {len(VALUES_HEADER)}")
        try:
            value = float(line[2])
        except ValueError:
            raise PlotDataError(f"{path}:{number}: the value {line[2]!r} is not a number") from None
        rows.append((line[0], line[1], value))
    return rows


def values_at(rows, row, where):
    """The values of ROW at WHERE (a corner, or a corner and sample as signoff names it), in file order."""
    found = [value for name, place, value in rows if name == row and place == where]
    if not found:
        raise PlotDataError(f"values.csv has no value of row {row} at {where}")
    return found


def sample_values(rows, row, corner):
    """The values of ROW over the mismatch samples at CORNER (places 'CORNER sample N'), in file order."""
    pattern = re.compile(rf"{re.escape(corner)} sample \d+")
    found = [value for name, place, value in rows if name == row and pattern.fullmatch(place)]
    if not found:
        raise PlotDataError(f"values.csv has no sample of row {row} at {corner}")
    return found


def statistic_bounds(rows, row, corner):
    """A 3-sigma row's two values at CORNER (place 'CORNER, 3sigma of N samples'): mean - 3 sigma and
    mean + 3 sigma, as signoff wrote them."""
    pattern = re.compile(rf"{re.escape(corner)}, 3sigma of \d+ samples")
    found = [value for name, place, value in rows if name == row and pattern.fullmatch(place)]
    if len(found) != 2:
        raise PlotDataError(f"values.csv has {len(found)} values of row {row}'s 3-sigma bounds at {corner}")
    return found


def printed_value(path, name):
    """The number on the one line 'NAME = number' of a run's log (read as thr's steps are read)."""
    path = Path(path)
    if not path.is_file():
        raise PlotDataError(f"{path}: no such file")
    try:
        return thr.read_value(path.read_text(), name)
    except thr.StepFailed as error:
        raise PlotDataError(f"{path}: {error}") from None


def sample_runs(folder, bench, corner):
    """The run folders of BENCH's mismatch samples at CORNER (CORNER_sample_N), in sample order."""
    runs = {}
    for run in (Path(folder) / "spec" / bench).glob(f"{corner}_sample_*"):
        number = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", run.name)
        if number:
            runs[int(number.group(1))] = run
    if not runs:
        raise PlotDataError(f"{folder}/spec/{bench}/ has no run {corner}_sample_N")
    if sorted(runs) != list(range(1, len(runs) + 1)):
        raise PlotDataError(f"{folder}/spec/{bench}/: samples {sorted(runs)} are not 1..{len(runs)}")
    return [runs[n] for n in sorted(runs)]


def read_wrdata(path):
    """The columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames: {name: list}."""
    path = Path(path)
    if not path.is_file():
        raise PlotDataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise PlotDataError(f"{path}: fewer than two data lines")
    names = lines[0]
    if len(set(names)) != len(names):
        raise PlotDataError(f"{path}: repeated column names {names}")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise PlotDataError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise PlotDataError(f"{path}:{number}: a field is not a number") from None
        for name, value in zip(names, numbers):
            columns[name].append(value)
    scale = columns[names[0]]
    if any(b < a for a, b in zip(scale, scale[1:])):
        raise PlotDataError(f"{path}: the scale {names[0]} falls")
    return columns


def column(columns, name, path):
    if name not in columns:
        raise PlotDataError(f"{path}: no column {name}")
    return columns[name]


def bench_folder(folders, bench):
    """The first folder whose spec/ holds runs of BENCH."""
    for folder in folders:
        if (Path(folder) / "spec" / bench).is_dir():
            return Path(folder)
    raise PlotDataError(f"no folder of {', '.join(map(str, folders))} holds spec/{bench}/")


def window(time, values, start, stop, origin=None, bracket=False):
    """The points of (time, values) from START to STOP (seconds), time in ns from ORIGIN (default START).
    With BRACKET also the point just before START and the one just after STOP, so that the line
    through the points spans the window where the simulator's steps are long (the plot clips it)."""
    origin = start if origin is None else origin
    inside = [i for i, t in enumerate(time) if start <= t <= stop]
    if len(inside) < 2:
        raise PlotDataError(f"fewer than two points between {start} and {stop} s")
    first, last = inside[0], inside[-1]
    if bracket:
        first, last = max(first - 1, 0), min(last + 1, len(time) - 1)
    return [(t - origin) * 1e9 for t in time[first:last + 1]], list(values[first:last + 1])


def pullup_drive(vddh, gp, gb):
    """The pull-up's |Vgs| as the edges deck defines it: the larger of its two parts' VDDH - V(GP)
    (weak) and VDDH - V(GB) (boost); the pull-up is on while either part is."""
    return [max(h - p, h - b) for h, p, b in zip(vddh, gp, gb)]


def shape_windows(path):
    """G0 and the drain of the shape bench's drain file around each period's rise (SHAPE_PERIODS):
    {load: {mode: {"gate": (t, v), "drain": (t, v)}}}, t in ns from the period's PWM rise."""
    data = read_wrdata(path)
    time = column(data, "time", path)
    waves = {"gate": column(data, "v(G0)", path), "drain": column(data, "v(DRN)", path)}
    windows = {}
    for load, periods in SHAPE_PERIODS.items():
        windows[load] = {}
        for mode, (k, tp) in periods.items():
            rise = tp * 1e-6
            start, stop = (rise + ns * 1e-9 for ns in SHAPE_WINDOW_NS)
            if not time[0] <= start or not stop <= time[-1]:
                raise PlotDataError(f"{path}: the run from {time[0] * 1e6:.4f} to {time[-1] * 1e6:.4f} us "
                                    f"does not hold the {load} load's {mode} period k = {k} "
                                    f"({start * 1e6:.4f} to {stop * 1e6:.4f} us)")
            try:
                windows[load][mode] = {name: window(time, v, start, stop, origin=rise, bracket=True)
                                       for name, v in waves.items()}
            except PlotDataError as error:
                raise PlotDataError(f"{path}: {load} load, {mode} period k = {k}: {error}") from None
    return windows


def plot_edges(plt, folders, out, run):
    """Gates of the enabled segments at each code (typ), and G0 at code 3 at each corner."""
    folder = bench_folder(folders, "edges")
    waves = {}
    for corner in CORNERS:
        path = folder / "spec" / "edges" / corner / "edges_wave.txt"
        waves[corner] = (path, read_wrdata(path))
    fig, axes = plt.subplots(2, 2, figsize=(7.2, 5.2), sharey="row")
    # wide to narrow, so that the codes' curves, which coincide, stay apart to the eye
    codes = [("#9ecae1", "-"), ("#fd8d3c", "--"), ("#31a354", "-."), ("k", ":")]
    path, data = waves["typ"]
    time = column(data, "time", path)
    for code, tp in enumerate(EDGES_TP_US):
        for seg in range(code + 1):
            g = column(data, f"v(G{seg})", path)
            for ax, start in ((axes[0][0], tp * 1e-6), (axes[0][1], tp * 1e-6 + 50e-9)):
                t, v = window(time, g, start, start + EDGE_WINDOW_S)
                ax.plot(t, v, color=codes[code][0], ls=codes[code][1], lw=3.2 - 0.7 * code,
                        label=f"code {code}" if seg == 0 else None)
    styles = {"typ": "k-", "slow": "b--", "slow_cold": "c-.", "fast": "r:"}
    for corner in CORNERS:
        path, data = waves[corner]
        time = column(data, "time", path)
        g = column(data, "v(G0)", path)
        for ax, start in ((axes[1][0], EDGES_TP_US[3] * 1e-6), (axes[1][1], EDGES_TP_US[3] * 1e-6 + 50e-9)):
            t, v = window(time, g, start, start + EDGE_WINDOW_S)
            ax.plot(t, v, styles[corner], lw=1.2, label=corner)
    axes[0][0].set_title("rise, typ: the enabled gates at each code", fontsize=9)
    axes[0][1].set_title("fall, typ", fontsize=9)
    axes[1][0].set_title("rise, G0 at code 3, each corner", fontsize=9)
    axes[1][1].set_title("fall, G0 at code 3", fontsize=9)
    for row in axes:
        row[0].set_ylabel("V(G) [V]")
    for ax in axes[1]:
        ax.set_xlabel("ns after the PWM period's edge")
    axes[0][0].legend(fontsize=7, loc="lower right")
    axes[1][0].legend(fontsize=7, loc="lower right")
    return finish(plt, fig, [*axes[0], *axes[1]], "Gate edges (edges bench)", run, out / "curve_edges.png")


def plot_deadtime(plt, folders, out, run):
    """Slice 0's output devices' gate drives around both edges of code 0's period, each corner."""
    folder = bench_folder(folders, "edges")
    fig, axes = plt.subplots(1, 2, figsize=(7.2, 3.8), sharey=True)
    colors = {"typ": "k", "slow": "tab:blue", "slow_cold": "tab:cyan", "fast": "tab:red"}
    for corner in CORNERS:
        path = folder / "spec" / "edges" / corner / "edges_wave.txt"
        data = read_wrdata(path)
        time = column(data, "time", path)
        vddh = column(data, "v(VDDH)", path)
        gp = column(data, "v(xc.xs0.gp)", path)
        gb = column(data, "v(xc.xs0.gb)", path)
        vsg = pullup_drive(vddh, gp, gb)
        vsw = [h - p for h, p in zip(vddh, gp)]
        vsb = [h - b for h, b in zip(vddh, gb)]
        vgs = column(data, "v(xc.xs0.gn)", path)
        tp = EDGES_TP_US[0] * 1e-6
        for ax, start in ((axes[0], tp), (axes[1], tp + 50e-9)):
            for part in (vsw, vsb):
                t, v = window(time, part, start, start + 8e-9)
                ax.plot(t, v, color=colors[corner], lw=0.5, alpha=0.6)
            t, pu = window(time, vsg, start, start + 8e-9)
            ax.plot(t, pu, color=colors[corner], lw=1.2, label=f"{corner}")
            t, pd = window(time, vgs, start, start + 8e-9)
            ax.plot(t, pd, color=colors[corner], lw=1.2, ls="--")
    for ax, title in zip(axes, ["PWM rise: pull-down off, then pull-up on",
                                "PWM fall: pull-up off, then pull-down on"]):
        ax.axhline(ON_LEVEL_V, color="gray", lw=0.8)
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("ns after the PWM edge (slice 0, code 0)", fontsize=8)
        ax.set_ylim(-0.2, 4.9)  # the legends above the curves
    axes[0].set_ylabel("|Vgs| of the output device [V]", fontsize=8)
    axes[0].legend(fontsize=7, loc="upper left", ncol=4, columnspacing=1.0, handlelength=1.5)
    key = [plt.Line2D([], [], color="k", lw=1.2, label="pull-up: the larger of its two parts"),
           plt.Line2D([], [], color="k", lw=0.5, alpha=0.6,
                      label="each part: VDDH - V(GP) weak, VDDH - V(GB) boost"),
           plt.Line2D([], [], color="k", lw=1.2, ls="--", label="pull-down: V(GN)")]
    axes[1].legend(handles=key, fontsize=6, loc="upper right")
    axes[0].text(0.2, ON_LEVEL_V + 0.05, "on above 0.3 V", fontsize=7, color="gray")
    return finish(plt, fig, axes, "Dead time (edges bench)", run, out / "curve_deadtime.png")


def plot_shape(plt, folders, out, run):
    """G0 and the drain at code 0 (typ), shaped and unshaped, on the bench load and on the clamped
    inductive load, each from its period's PWM rise."""
    path = bench_folder(folders, "shape") / "spec" / "shape" / "typ" / "shape_drain.txt"
    windows = shape_windows(path)
    fig, axes = plt.subplots(2, 1, figsize=(7.2, 5.6), sharex=True, sharey=True)
    colors = {"gate": "tab:blue", "drain": "tab:red"}
    names = {"gate": "G0", "drain": "drain"}
    titles = {"bench": "bench load (500 ohm to VDRN = 3.3 V), code 0",
              "inductive": "clamped inductive load (20 mA, freewheel diode to VDRN = 3.3 V), code 0"}
    for ax, load in zip(axes, SHAPE_PERIODS):
        for mode, style in (("shaped", "-"), ("unshaped", "--")):
            k = SHAPE_PERIODS[load][mode][0]
            for wave in ("gate", "drain"):
                t, v = windows[load][mode][wave]
                ax.plot(t, v, color=colors[wave], ls=style, lw=1.2,
                        label=f"{names[wave]}, {mode} (k = {k})")
        ax.set_title(titles[load], fontsize=9)
        ax.set_ylabel("V [V]")
        ax.legend(fontsize=7, loc="center left")
    axes[1].set_xlim(*SHAPE_WINDOW_NS)
    axes[1].set_xlabel("ns after the period's PWM rise (t_k, the PWM source's edge)")
    return finish(plt, fig, axes, "Miller-plateau shaping (SHAPE) at typ: G0 and the drain (shape bench, "
                  "schematic drive path)", run, out / "curve_shape.png")


def plot_threshold(plt, folders, out, run):
    """The trip currents of every sample at each corner against the limits."""
    rows = read_values(bench_folder(folders, "thr") / "spec" / "values.csv")
    fig, ax = plt.subplots(figsize=(5.6, 3.4))
    for x, corner in enumerate(CORNERS):
        trips = sample_values(rows, "threshold", corner)
        offsets = [x + (i - (len(trips) - 1) / 2) * 0.04 for i in range(len(trips))]
        ax.plot(offsets, trips, "o", ms=4, mfc="none", color="tab:blue")
        ax.text(x, THRESHOLD_LIMITS_UA[0] + 0.3, f"{len(trips)} values", ha="center", fontsize=7)
    ax.set_xticks(range(len(CORNERS)), CORNERS)
    ax.axhline(THRESHOLD_LIMITS_UA[0], color="tab:red", lw=1, ls="--")
    ax.axhline(THRESHOLD_LIMITS_UA[1], color="tab:red", lw=1, ls="--")
    ax.set_ylim(THRESHOLD_LIMITS_UA[0] - 0.5, THRESHOLD_LIMITS_UA[1] + 0.5)
    ax.set_ylabel("trip current [uA]")
    return finish(plt, fig, [ax], "Leak threshold, each mismatch sample (thr bench; limits 8-12 uA)", run,
                  out / "curve_threshold.png")


def plot_offset(plt, folders, out, run):
    """The force loop's offset of each mismatch sample at typ (each run's printed vos_mv), with the
    row's mean -/+ 3 sigma from values.csv and the limits. values.csv holds only the row's statistic,
    so the samples come from the runs' logs."""
    folder = bench_folder(folders, "offset")
    bounds = statistic_bounds(read_values(folder / "spec" / "values.csv"), "offset", "typ")
    vos = [printed_value(r / "run.log", "vos_mv") for r in sample_runs(folder, "offset", "typ")]
    fig, ax = plt.subplots(figsize=(5.6, 3.0))
    ax.hist(vos, bins=[x * 0.25 for x in range(-16, 17)], color="tab:blue", alpha=0.8)
    for limit, style in ((OFFSET_LIMIT_MV, "--"), (OFFSET_STRETCH_MV, ":")):
        ax.axvline(limit, color="tab:red", lw=1, ls=style)
        ax.axvline(-limit, color="tab:red", lw=1, ls=style)
    for bound in bounds:
        ax.axvline(bound, color="k", lw=1.2)
    ax.set_xlim(-OFFSET_LIMIT_MV - 1, OFFSET_LIMIT_MV + 1)
    ax.set_xlabel("V_os [mV]; black: mean -/+ 3 sigma (values.csv); red: limit 6 mV (dashed), stretch 3 mV "
                  "(dotted)", fontsize=7)
    ax.set_ylabel("samples")
    return finish(plt, fig, [ax], f"Force-loop offset, {len(vos)} samples at typ (offset bench)", run,
                  out / "curve_offset.png")


def plot_loop(plt, folders, out, run):
    """The force loop's loop gain and phase at each corner, phase and leak, with the printed phase
    margins (SENSE solid, CHARGE dashed)."""
    folder = bench_folder(folders, "loop")
    rows = read_values(folder / "spec" / "values.csv")
    fig, axes = plt.subplots(2, 4, figsize=(9.6, 5.2), sharex=True, sharey="row")
    colors = ["tab:blue", "tab:orange", "tab:green"]
    cases = [(phase, name, style, leak, label, color) for phase, name, style in LOOP_PHASES
             for (leak, label), color in zip(LOOP_LEAKS, colors)]
    for c, corner in enumerate(CORNERS):
        margins = values_at(rows, "phase_margin", corner)
        if len(margins) != len(cases):
            raise PlotDataError(f"values.csv: {len(margins)} phase margins at {corner}, expected "
                                f"{len(cases)} (one a phase and leak)")
        for (phase, name, style, leak, label, color), margin in zip(cases, margins):
            path = folder / "spec" / "loop" / corner / f"loop_{phase}_ileak_{leak}.txt"
            data = read_wrdata(path)
            f = column(data, "frequency", path)
            axes[0][c].semilogx(f, column(data, "tdb", path), color=color, lw=1.1, ls=style,
                                label=f"{name}, {label}: {margin:.1f} deg")
            axes[1][c].semilogx(f, column(data, "tph", path), color=color, lw=1.1, ls=style)
        axes[0][c].axhline(0, color="gray", lw=0.8)
        axes[1][c].axhline(PHASE_MARGIN_MIN_DEG - 180, color="tab:red", lw=0.8, ls=":")
        axes[0][c].set_title(corner, fontsize=9)
        axes[0][c].legend(fontsize=5, loc="lower left")
        axes[1][c].set_xlabel("Hz")
    axes[0][0].set_ylabel("|T| [dB]")
    axes[1][0].set_ylabel("phase of T [deg]")
    axes[1][0].text(2e2, PHASE_MARGIN_MIN_DEG - 180 + 8, "PM 55 deg", fontsize=7, color="tab:red")
    return finish(plt, fig, [*axes[0], *axes[1]],
                  "Force-loop gain, SENSE solid, CHARGE dashed (loop bench, Tian's probe at fa's input; "
                  "PM from values.csv)", run, out / "curve_loop.png", labelsize=7)


def finish(plt, fig, axes, title, run, path, labelsize=8):
    """Grid, tick labels, and the title over the run's name, on every plot alike; then the PNG."""
    for ax in axes:
        ax.grid(alpha=0.3)
        ax.tick_params(labelsize=labelsize)
    fig.suptitle(f"{title}\n{run}", fontsize=8)
    fig.tight_layout()
    return save(fig, path, plt)


def save(fig, path, plt):
    """Writes the PNG in 128 colours (a few tens of kB); its text chunks say that doc/plots.py made it."""
    import io
    from PIL import Image, PngImagePlugin
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=110)
    plt.close(fig)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=128)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "doc/plots.py (make plots)")
    info.add_text("Description", "Generated by doc/plots.py from signoff run folders; do not edit.")
    image.save(path, optimize=True, pnginfo=info)
    return path


PLOTS = {"edges": plot_edges, "deadtime": plot_deadtime, "shape": plot_shape,
         "threshold": plot_threshold, "offset": plot_offset, "loop": plot_loop}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="*", default=["build/signoff/orislicedrive"],
                        help="signoff run folders (default build/signoff/orislicedrive)")
    parser.add_argument("--out", default="doc", help="folder for the PNGs (default doc)")
    parser.add_argument("--run", default="", help="words naming the run, printed on each plot")
    parser.add_argument("--only", nargs="*", choices=sorted(PLOTS), help="these plots only")
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    run = args.run or "from " + ", ".join(args.folders)
    out = Path(args.out)
    try:
        for name in args.only or PLOTS:
            print(f"plots: {PLOTS[name](plt, args.folders, out, run)}")
    except PlotDataError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
