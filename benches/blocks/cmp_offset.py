#!/usr/bin/env python3
"""cmp's offset from the decisions of benches/blocks/cmp_offset.sp (the bench's post script).

The deck prints, for each decision of its search, a line 'sar: K D C': K the decision's number (0, 1,
...), D = V(SNS) - V(REF) in mV just before the clock, C = V(CMPL) in V at the sequencer's read; before
them 'sar: vddl V' and after them 'sar: end'. CMPL = 1 (SNS below REF plus the offset) flags a leak.

The offset lies between the highest D decided 1 (lo) and the lowest D decided 0 (hi); the figure is the
middle of that bracket:
    vos_mv = (lo + hi) / 2, in mV
Within some 30 uV of the offset the decisions need not be monotonic in D: the comparator may decide 1 at
a D above one it decided 0 (runs of the extracted cmp under mismatch, 30 samples at each of slow and
fast: inversions of 7.5, 20 and 26 uV; in two the decision repeated the one before, in one it followed
the search's first step of 16 mV). Such an inversion (lo above hi) is taken up to MAX_INVERSION_MV, far
below the offset's sigma of about 2 mV, and the figure is then the middle of the disputed span.
A run fails (a message on stderr, no figure, exit status 1) when the lines are missing, garbled, out of
order or unfinished, a decision is not within 10% of VDDL of a rail, no decision fell on one side, an
inversion exceeds MAX_INVERSION_MV, or the bracket is wider than MAX_BRACKET_MV.

Usage: python3 benches/blocks/cmp_offset.py [run.log]   (default: $SIGNOFF_DIR/run.log)
"""
import os
import re
import sys

MAX_BRACKET_MV = 1.0
MAX_INVERSION_MV = 0.1
LINE = re.compile(r"^sar:\s+(.*?)\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT = re.compile(r"^(\d+)\s+(%s)\s+(%s)$" % (NUMBER, NUMBER))
VDDL = re.compile(r"^vddl\s+(%s)$" % NUMBER)


class SearchError(Exception):
    pass


def parse(text):
    """(vddl, [(d_mv, cmpl_v), ...]) from the deck's 'sar:' lines; SearchError if they are incomplete."""
    vddl, points, ended = None, [], False
    for raw in text.splitlines():
        m = LINE.match(raw.strip())
        if not m:
            continue
        body = m.group(1)
        if ended:
            raise SearchError("a line after 'sar: end': %r" % raw.strip())
        if body == "end":
            ended = True
            continue
        mv = VDDL.match(body)
        if mv:
            if vddl is not None or points:
                raise SearchError("'sar: vddl' out of place: %r" % raw.strip())
            vddl = float(mv.group(1))
            continue
        mp = POINT.match(body)
        if not mp:
            raise SearchError("garbled line: %r" % raw.strip())
        if vddl is None:
            raise SearchError("a decision before 'sar: vddl'")
        if int(mp.group(1)) != len(points):
            raise SearchError("decision %s out of order (expected %d)" % (mp.group(1), len(points)))
        points.append((float(mp.group(2)), float(mp.group(3))))
    if vddl is None:
        raise SearchError("no 'sar: vddl' line: the deck did not reach its end or a measure failed")
    if not ended:
        raise SearchError("no 'sar: end' line")
    if vddl <= 0:
        raise SearchError("VDDL %g V" % vddl)
    if not points:
        raise SearchError("no decisions")
    return vddl, points


def bracket(vddl, points):
    """(lo, hi): the highest D decided 1 and the lowest D decided 0, in mV (lo > hi for an inversion)."""
    ones, zeros = [], []
    for k, (d, c) in enumerate(points):
        if c >= 0.9 * vddl:
            ones.append(d)
        elif c <= 0.1 * vddl:
            zeros.append(d)
        else:
            raise SearchError("decision %d: CMPL %g V is not within 10%% of a rail (VDDL %g V)" % (k, c, vddl))
    if not ones or not zeros:
        raise SearchError("every decision was %d: the search did not reach the offset" % (1 if ones else 0))
    lo, hi = max(ones), min(zeros)
    if lo - hi > MAX_INVERSION_MV:
        raise SearchError("not monotonic: %g mV decided 1, %g mV decided 0 (more than %g mV apart)"
                          % (lo, hi, MAX_INVERSION_MV))
    if hi - lo > MAX_BRACKET_MV:
        raise SearchError("bracket %g to %g mV is wider than %g mV" % (lo, hi, MAX_BRACKET_MV))
    return lo, hi


def offset(text):
    """(vos_mv, lo, hi) from the deck's output."""
    lo, hi = bracket(*parse(text))
    return 0.5 * (lo + hi), lo, hi


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    else:
        sys.stderr.write("cmp_offset: no run.log given and SIGNOFF_DIR unset\n")
        return 1
    try:
        with open(path) as f:
            text = f.read()
        vos, lo, hi = offset(text)
    except (OSError, SearchError) as e:
        sys.stderr.write("cmp_offset: %s\n" % e)
        return 1
    if lo > hi:
        print("info: decisions inverted over %.4f mV: %.4f mV decided 1, %.4f mV decided 0" % (lo - hi, lo, hi))
    else:
        print("info: offset between %.4f and %.4f mV" % (lo, hi))
    print("vos_mv = %.4f" % vos)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
