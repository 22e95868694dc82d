#!/usr/bin/env python3
"""model: the real-number model's rise time against the transistors', at one corner.

A command bench (signoff runs it once a corner, in $SIGNOFF_DIR). It simulates blocks of the IP at
the corner (decks in benches/model/, each with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the levels
above the cells), takes the model's parameters from them, runs the model (model/orislicedrive.sv,
with tb/model_codes.sv, in Icarus), simulates the transistors' gate edges at each code
(benches/model/ref.sp), and prints for each code

    trise_err_pct = abs(model - transistors) / transistors * 100

the worst over the code's enabled segments, with the model's fall and delay errors beside it
(tfall_err_pct, delay_err_pct; no row judges them).

Block runs and what the model takes from each:
    front.sp  the drive path with its gates held at VDDH/2: the device delays and gate-drive ramps
    iv.sp     a slice's output characteristic: I_pu(V), I_pd(V)
    zg.sp     a segment's gate resistance R_g
    qg.sp     gate charge of n = 1..4 segments switching together: Q_g(V_i) rising and falling
    sense.sp  the sense path at DC: the leak at which V(SNS) = V(REF) (the model's threshold)
Standard library only; it exits non-zero when any step fails.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

NK = 32                 # table steps over 0..VDDH (the model's NK)
QG_I0 = 15e-3           # A, the gate-charge test's current (benches/model/qg.sp)
FATAL = re.compile(r"(?im)^.*(timestep too small|simulation\(s\) aborted|^error\b.*)$")


class BenchError(Exception):
    """A step whose output can't give its figures."""


# ---------------- reading what the runs wrote ----------------

def read_figures(log, names):
    """{name: value} from the one line 'name = number' of each name in a run's output."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise BenchError(f"expected one '{name} = ' line, found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{name} is not a number: {found[0]!r}") from None
    return values


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames: {name: [floats]}."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    header, rows = lines[0], lines[1:]
    missing = [n for n in names if n not in header]
    if missing:
        raise BenchError(f"{path} has no column {missing[0]} (columns: {' '.join(header)})")
    columns = {n: [] for n in names}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise BenchError(f"{path} line {number}: {len(row)} fields, {len(header)} columns")
        try:
            for n in names:
                columns[n].append(float(row[header.index(n)]))
        except ValueError:
            raise BenchError(f"{path} line {number}: not a number") from None
    if not rows:
        raise BenchError(f"{path} has no rows")
    return columns


def require_done(log, name):
    """A deck that writes a table ends its log with 'model NAME: done' only when it wrote the table;
    without that line the table may be missing or left from another run."""
    if not re.search(rf"(?m)^model {re.escape(name)}: done\s*$", log):
        raise BenchError(f"{name}: the deck did not end with 'model {name}: done'")


def iv_tables(columns, vdd):
    """The pull-up's and pull-down's currents at V = k VDDH / NK, k = 0..NK, from iv.sp's sweep."""
    g, ipu, ipd = columns["g"], columns["ipu"], columns["ipd"]
    if len(g) != NK + 1:
        raise BenchError(f"iv: {len(g)} sweep points, expected {NK + 1}")
    for k, x in enumerate(g):
        if abs(x - k * vdd / NK) > 1e-6 * vdd:
            raise BenchError(f"iv: point {k} at {x} V, expected {k * vdd / NK} V")
    if not (ipu[0] > 0 and ipd[-1] > 0):
        raise BenchError(f"iv: no drive current (pull-up {ipu[0]} A at 0 V, pull-down {ipd[-1]} A at VDDH)")
    return ipu, ipd


def gate_charge(t, v, i, rg, vdd, rising):
    """Gate charge Q_g at V_i = k VDDH / NK (k = 0..NK) from a gate-charge test.

    t, v, i: time, gate voltage and current into the gate. The charge is the integral of i from the
    first sample; the gate behind the series resistance is V_i = v - i rg. Samples of the rising
    edge (rising: i > 0) or the falling one (i < 0), while |i| is above 2% of its largest value,
    give Q(V_i); the table is their linear interpolation at the grid, extended with the end slopes
    where the edge did not reach, and counted from the table's first point."""
    if not (len(t) == len(v) == len(i)) or len(t) < 3:
        raise BenchError("gate charge: unequal or too few samples")
    q = [0.0]
    for k in range(1, len(t)):
        q.append(q[-1] + 0.5 * (i[k] + i[k - 1]) * (t[k] - t[k - 1]))
    sign = 1.0 if rising else -1.0
    peak = max(sign * x for x in i)
    if peak <= 0:
        raise BenchError("gate charge: no current of the edge's sign")
    pts = [(v[k] - i[k] * rg, q[k]) for k in range(len(t)) if sign * i[k] > 0.02 * peak]
    if not rising:
        pts.reverse()
    if len(pts) < 4:
        raise BenchError("gate charge: too few samples on the edge")
    # V_i rises along the rising edge (and along the falling one read backwards); keep it monotonic
    xs, qs = [], []
    for x, qq in pts:
        if not xs or x > xs[-1]:
            xs.append(x)
            qs.append(qq)
    if len(xs) < 4 or xs[-1] - xs[0] < 0.5 * vdd:
        raise BenchError(f"gate charge: the edge spans {xs[0]:.3f} to {xs[-1]:.3f} V only")
    table = []
    for k in range(NK + 1):
        x = k * vdd / NK
        if x <= xs[0]:
            a, b = 0, 1
        elif x >= xs[-1]:
            a, b = len(xs) - 2, len(xs) - 1
        else:
            b = next(n for n in range(1, len(xs)) if xs[n] >= x)
            a = b - 1
        table.append(qs[a] + (qs[b] - qs[a]) * (x - xs[a]) / (xs[b] - xs[a]))
    return [qq - table[0] for qq in table]


def read_ref(log):
    """{(code, segment): (trise, tfall, delay_r, delay_f)} from ref.sp's 'ref c s ...' lines; every
    enabled segment of every code must be there, once."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] != ["ref"]:
            continue
        if len(words) != 7:
            raise BenchError(f"ref: unreadable line {line!r}")
        try:
            code, seg = int(float(words[1])), int(float(words[2]))
            values = tuple(float(w) for w in words[3:])
        except ValueError:
            raise BenchError(f"ref: unreadable line {line!r}") from None
        if (code, seg) in found:
            raise BenchError(f"ref: code {code} segment {seg} twice")
        found[(code, seg)] = values
    want = {(c, s) for c in range(4) for s in range(c + 1)}
    if set(found) != want:
        missing = sorted(want - set(found))
        raise BenchError(f"ref: no edges for (code, segment) {missing}" if missing else f"ref: extra {sorted(set(found) - want)}")
    return found


def read_model(out):
    """{(code, segment): (trise, tfall, delay_r, delay_f)} from the model run's output: the edges
    of each measured period (model_measure code=C t_pwm=T, then the rise and the fall that the
    period's PWM edges at T and T + 50 ns cause)."""
    measures = {}
    edges = []
    for line in out.splitlines():
        if line.startswith("model_measure"):
            m = re.fullmatch(r"model_measure code=(\d) t_pwm=(\S+)", line.strip())
            if not m:
                raise BenchError(f"model: unreadable line {line!r}")
            measures[int(m[1])] = float(m[2])
        elif line.startswith("model_edge"):
            m = re.fullmatch(r"model_edge seg=(\d) dir=(rise|fall) n=(\d) t_cmd=(\S+) delay_s=(\S+) t1090_s=(\S+)",
                             line.strip())
            if not m:
                raise BenchError(f"model: unreadable line {line!r}")
            edges.append((int(m[1]), m[2], float(m[4]), float(m[5]), float(m[6])))
    if sorted(measures) != [0, 1, 2, 3]:
        raise BenchError(f"model: measured codes {sorted(measures)}, expected 0..3")
    found = {}
    for code, t_pwm in measures.items():
        for seg in range(code + 1):
            rise = [e for e in edges if e[0] == seg and e[1] == "rise" and abs(e[2] - t_pwm) < 1e-12]
            fall = [e for e in edges if e[0] == seg and e[1] == "fall" and abs(e[2] - t_pwm - 50e-9) < 1e-12]
            if len(rise) != 1 or len(fall) != 1:
                raise BenchError(f"model: code {code} segment {seg}: {len(rise)} rises, {len(fall)} falls")
            found[(code, seg)] = (rise[0][4], fall[0][4], rise[0][3], fall[0][3])
    return found


def errors_pct(model, ref, which):
    """For each code, the worst over its enabled segments of abs(model - ref) / ref * 100, for the
    figure at index which (0 trise, 1 tfall, 2 delay_r, 3 delay_f)."""
    worst = []
    for code in range(4):
        errs = []
        for seg in range(code + 1):
            r, m = ref[(code, seg)][which], model[(code, seg)][which]
            if not r > 0:
                raise BenchError(f"transistors: code {code} segment {seg}: figure {which} is {r}")
            errs.append(abs(m - r) / r * 100)
        worst.append(max(errs))
    return worst


# ---------------- running ----------------

def deck_text(root, name, header, netlist, params=""):
    """A block deck: its title line, the corner's header and cells, the levels above them, then its
    body (benches/model/NAME.sp)."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    title, body = (root / "benches/model" / f"{name}.sp").read_text().split("\n", 1)
    return "\n".join([
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/benches/levels.spice"',
        f'.include "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"',
        params,
        body,
    ])


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited {done.returncode} on {name}; see {folder / (name + '.log')}")
    if bad := FATAL.search(log):
        raise BenchError(f"ngspice on {name}: {bad[0].strip()}")
    if m := re.search(r"Total analysis time \(seconds\) = (\S+)", log):
        print(f"model: {name} took {m[1]} s of analysis", flush=True)
    return log


def run_model(root, folder, params):
    vvp = folder / "model_codes.vvp"
    sources = [root / "tb/model_codes.sv", root / "model/orislicedrive.sv", root / "rtl/seq.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "model_codes"] + [str(s) for s in sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stdout}{done.stderr}")
    done = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={params}", "+model_report"],
                          cwd=folder, capture_output=True, text=True, timeout=1800)
    out = done.stdout + done.stderr
    (folder / "model_codes.log").write_text(out)
    if done.returncode != 0 or "FATAL" in out or "fatal" in out.lower():
        raise BenchError(f"the model run failed; see {folder / 'model_codes.log'}")
    return out


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    def deck(name, params=""):
        return run_ngspice(folder, name, deck_text(root, name, header, netlist, params))

    params = {"vddh": vdd, "vforce": vdd / 2}
    params.update(read_figures(deck("front"), ["td_pdoff_r", "td_puon_r", "tr_pu", "td_puoff_f", "td_pdon_f", "tr_pd"]))
    require_done(deck("iv"), "iv")
    ipu, ipd = iv_tables(read_columns(folder / "iv.txt", ["g", "ipu", "ipd"]), vdd)
    rg = read_figures(deck("zg"), ["rg"])["rg"]
    params["rg"] = rg
    params["ith_ua"] = read_figures(deck("sense"), ["ith_ua"])["ith_ua"]
    for k in range(NK + 1):
        params[f"ipu_{k}"] = ipu[k]
        params[f"ipd_{k}"] = ipd[k]
    for n in range(1, 5):
        # every n writes qg.txt afresh: the one of the n before must not stand in for it
        (folder / "qg.txt").unlink(missing_ok=True)
        require_done(run_ngspice(folder, f"qg{n}", deck_text(root, "qg", header, netlist, f".param n={n}")), "qg")
        (folder / f"qg{n}.txt").write_bytes((folder / "qg.txt").read_bytes())
        cols = read_columns(folder / f"qg{n}.txt", ["time", "g0", "iq"])
        for name, rising in (("qr", True), ("qf", False)):
            table = gate_charge(cols["time"], cols["g0"], cols["iq"], rg, vdd, rising)
            for k, q in enumerate(table):
                params[f"{name}{n}k{k}"] = q
    path = folder / "model.params"
    path.write_text("".join(f"{name} {value:.9e}\n" for name, value in params.items()))
    print(f"model: parameters in {path}: R_g {rg:.2f} ohm, threshold {params['ith_ua']:.3f} uA, "
          f"I_pu(0) {ipu[0] * 1e3:.2f} mA, I_pd(VDDH) {ipd[-1] * 1e3:.2f} mA", flush=True)

    model = read_model(run_model(root, folder, path))
    ref = read_ref(deck("ref"))
    for code in range(4):
        for seg in range(code + 1):
            m, r = model[(code, seg)], ref[(code, seg)]
            print(f"model: code {code} segment {seg}: rise {m[0] * 1e9:.3f} ns (transistors {r[0] * 1e9:.3f}), "
                  f"fall {m[1] * 1e9:.3f} ({r[1] * 1e9:.3f}), delays {m[2] * 1e9:.3f} / {m[3] * 1e9:.3f} ns "
                  f"({r[2] * 1e9:.3f} / {r[3] * 1e9:.3f})")
    for value in errors_pct(model, ref, 0):
        print(f"trise_err_pct = {value:.3f}")
    for value in errors_pct(model, ref, 1):
        print(f"tfall_err_pct = {value:.3f}")
    for which in (2, 3):
        for value in errors_pct(model, ref, which):
            print(f"delay_err_pct = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
