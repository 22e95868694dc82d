#!/usr/bin/env python3
"""SHAPE's slower drain fall from the runs of benches/shape.sp (the bench's post script).

The deck runs PWM periods with SHAPE on and off, on two loads ('res', the specification's resistive
bench load; 'ind', a clamped inductive load) and several codes. It prints in run.log, for each drain
fall, a line
    shape_window LABEL LOAD CODE MODE T0 T1
LABEL a word, LOAD 'res' or 'ind', CODE 0..3, MODE 'shaped' or 'unshaped', T0 < T1 in s: T0 just before
the gate's rising edge (the drain still high), T1 the end of PWM's high phase (the drain settled low);
after the last of them 'shape_windows end'. The drain is in shape_drain.txt (wrdata with wr_singlescale
and wr_vecnames: a line of column names, time first, one of them v(drn); then rows of numbers).

In each window, with the drain linearly interpolated between samples:
    V_hi = v(drn) at T0, V_lo = v(drn) at T1, the swing V_hi - V_lo at least MIN_SWING_V
    t80, t20 = the first falling crossings after T0 of V_lo + 0.8 (V_hi - V_lo) and V_lo + 0.2 (V_hi - V_lo)
    fall = t20 - t80   (both crossings inside (T0, T1))
Each (LOAD, CODE) has one unshaped and one shaped window; for each, in the order of the shaped windows:
    drain_fall_unshaped_ns, drain_fall_shaped_ns, and dvdt_ratio = fall_unshaped / fall_shaped
(the figure judged: the shaped drain falls at most half as fast as the unshaped one).

A run fails (a message on stderr, no figure at all, exit status 1) when run.log or the drain file is
missing or empty; a window line or a row of the drain file is garbled (a field not a number, a wrong
count of fields, a load, code or mode not one of those above, T0 not below T1, time not increasing);
there is no 'shape_windows end', or a window line after it; there is no window; the drain file has no
v(drn) column, or two; a window is not within the drain's time span; a window's swing is under
MIN_SWING_V (no fall: a rising drain, a swapped edge, gives a negative swing) or its crossings are
missing or out of order; a (LOAD, CODE) lacks its shaped or its unshaped window, or has two of either.

Usage: python3 benches/shape.py [run.log [shape_drain.txt]]
       (defaults: $SIGNOFF_DIR/run.log and $SIGNOFF_DIR/shape_drain.txt)
"""
import bisect
import collections
import os
import re
import sys

MIN_SWING_V = 0.5
HIGH, LOW = 0.8, 0.2            # the fall's levels, as fractions of the swing above V_lo
LOADS = ("res", "ind")
CODES = (0, 1, 2, 3)
MODES = ("unshaped", "shaped")
DRAIN = "v(drn)"
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")

Window = collections.namedtuple("Window", "label load code mode t0 t1")


class ShapeError(Exception):
    pass


def number(field, where):
    """A float from a field of the deck's output; ShapeError for anything else (nan, inf, 1_0 too)."""
    if not NUMBER.match(field):
        raise ShapeError("%s: %r is not a number" % (where, field))
    return float(field)


def parse_windows(text):
    """[Window, ...] in the order of the 'shape_window' lines of run.log; ShapeError if they are
    garbled or unfinished."""
    windows, ended = [], False
    for raw in text.splitlines():
        fields = raw.split()
        if not fields or fields[0] not in ("shape_window", "shape_windows"):
            continue
        line = raw.strip()
        if ended:
            raise ShapeError("a line after 'shape_windows end': %r" % line)
        if fields[0] == "shape_windows":
            if fields[1:] != ["end"]:
                raise ShapeError("garbled line: %r" % line)
            ended = True
            continue
        if len(fields) != 7:
            raise ShapeError("window line with %d fields, not 6: %r" % (len(fields) - 1, line))
        label, load, code, mode = fields[1:5]
        if load not in LOADS:
            raise ShapeError("load %r is not one of %s: %r" % (load, ", ".join(LOADS), line))
        if code not in [str(c) for c in CODES]:
            raise ShapeError("code %r is not one of %s: %r" % (code, ", ".join(map(str, CODES)), line))
        if mode not in MODES:
            raise ShapeError("mode %r is not one of %s: %r" % (mode, ", ".join(MODES), line))
        t0, t1 = number(fields[5], line), number(fields[6], line)
        if not t0 < t1:
            raise ShapeError("window %s: T0 %g s is not before T1 %g s" % (label, t0, t1))
        windows.append(Window(label, load, int(code), mode, t0, t1))
    if not ended:
        raise ShapeError("no 'shape_windows end' line: the deck did not reach its end")
    if not windows:
        raise ShapeError("no 'shape_window' line")
    return windows


def parse_drain(text):
    """(times, volts) from the drain file: the first column and the column named v(drn)."""
    lines = [(k, line.split()) for k, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise ShapeError("the drain file is empty")
    header, rows = lines[0][1], lines[1:]
    found = [k for k, name in enumerate(header) if name.lower() == DRAIN]
    if len(found) != 1 or found[0] == 0:
        raise ShapeError("the drain file's columns (%s) hold %d %s after time, not one"
                         % (" ".join(header), len(found), DRAIN))
    col = found[0]
    times, volts = [], []
    for k, row in rows:
        where = "drain file line %d" % k
        if len(row) != len(header):
            raise ShapeError("%s: %d fields, %d columns" % (where, len(row), len(header)))
        values = [number(field, where) for field in row]
        t, v = values[0], values[col]
        if times and not t > times[-1]:
            raise ShapeError("%s: time %g s does not follow %g s" % (where, t, times[-1]))
        times.append(t)
        volts.append(v)
    if len(times) < 2:
        raise ShapeError("the drain file has %d row(s) of numbers, not two or more" % len(times))
    return times, volts


def value_at(times, volts, t):
    """The drain at t, linearly interpolated (t within the samples' span)."""
    k = bisect.bisect_right(times, t)
    if k == len(times):
        return volts[-1]
    if k == 0:
        return volts[0]
    ta, tb, va, vb = times[k - 1], times[k], volts[k - 1], volts[k]
    return va + (vb - va) * (t - ta) / (tb - ta)


def falling_crossing(times, volts, level, t0, t1):
    """The first time in (t0, t1] at which the drain, above level, reaches it (interpolated), or None."""
    k = bisect.bisect_right(times, t0)
    ta, va = t0, value_at(times, volts, t0)
    points = [(times[j], volts[j]) for j in range(k, len(times)) if times[j] < t1]
    for tb, vb in points + [(t1, value_at(times, volts, t1))]:
        if va > level >= vb:
            return ta + (tb - ta) * (va - level) / (va - vb)
        ta, va = tb, vb
    return None


def fall_time(times, volts, window):
    """(fall, t80, t20, v_hi, v_lo) of one window, times in s; ShapeError if it holds no clean fall."""
    w = window
    name = "window %s (%s code %d %s)" % (w.label, w.load, w.code, w.mode)
    if not times[0] <= w.t0 or not w.t1 <= times[-1]:
        raise ShapeError("%s: %g to %g s is not within the drain's %g to %g s"
                         % (name, w.t0, w.t1, times[0], times[-1]))
    v_hi, v_lo = value_at(times, volts, w.t0), value_at(times, volts, w.t1)
    swing = v_hi - v_lo
    if swing < MIN_SWING_V:
        raise ShapeError("%s: the drain goes from %.4g V to %.4g V, not a fall of %g V or more"
                         % (name, v_hi, v_lo, MIN_SWING_V))
    found = []
    for fraction in (HIGH, LOW):
        level = v_lo + fraction * swing
        t = falling_crossing(times, volts, level, w.t0, w.t1)
        if t is None or not w.t0 < t < w.t1:
            raise ShapeError("%s: no falling crossing of %.4g V (%d%%) inside the window"
                             % (name, level, round(100 * fraction)))
        found.append(t)
    t80, t20 = found
    if not t80 < t20:
        raise ShapeError("%s: the %d%% crossing at %g s is not before the %d%% one at %g s"
                         % (name, round(100 * HIGH), t80, round(100 * LOW), t20))
    return t20 - t80, t80, t20, v_hi, v_lo


def pairs(windows):
    """[(unshaped, shaped), ...]: one pair per (load, code), in the order of the shaped windows."""
    by_key = collections.OrderedDict()
    for w in windows:
        modes = by_key.setdefault((w.load, w.code), {})
        if w.mode in modes:
            raise ShapeError("%s code %d: two %s windows (%s and %s)"
                             % (w.load, w.code, w.mode, modes[w.mode].label, w.label))
        modes[w.mode] = w
    for (load, code), modes in by_key.items():
        for mode in MODES:
            if mode not in modes:
                raise ShapeError("%s code %d: no %s window" % (load, code, mode))
    shaped = [w for w in windows if w.mode == "shaped"]
    return [(by_key[(w.load, w.code)]["unshaped"], w) for w in shaped]


def measure(log_text, drain_text):
    """[(load, code, fall_unshaped, fall_shaped, ratio), ...], falls in s, from the deck's output."""
    windows = parse_windows(log_text)
    times, volts = parse_drain(drain_text)
    results = []
    for unshaped, shaped in pairs(windows):
        fall_u = fall_time(times, volts, unshaped)[0]
        fall_s = fall_time(times, volts, shaped)[0]
        results.append((shaped.load, shaped.code, fall_u, fall_s, fall_u / fall_s))
    return results


def read(path, what):
    with open(path) as f:
        text = f.read()
    if not text.strip():
        raise ShapeError("%s %s is empty" % (what, path))
    return text


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    paths = list(argv[1:3])
    for name in ("run.log", "shape_drain.txt")[len(paths):]:
        if not folder:
            sys.stderr.write("shape: no %s given and SIGNOFF_DIR unset\n" % name)
            return 1
        paths.append(os.path.join(folder, name))
    try:
        results = measure(read(paths[0], "run log"), read(paths[1], "drain file"))
    except (OSError, ShapeError) as e:
        sys.stderr.write("shape: %s\n" % e)
        return 1
    for load, code, fall_u, fall_s, ratio in results:
        print("shape: %s code %d: unshaped %.4f ns, shaped %.4f ns, ratio %.4f"
              % (load, code, fall_u * 1e9, fall_s * 1e9, ratio))
        print("drain_fall_unshaped_ns = %.4f" % (fall_u * 1e9))
        print("drain_fall_shaped_ns = %.4f" % (fall_s * 1e9))
        print("dvdt_ratio = %.4f" % ratio)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
