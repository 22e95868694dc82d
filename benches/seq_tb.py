#!/usr/bin/env python3
"""seq_tb: the sequencer's self-checking bench around the model, and its reset test, in Icarus.

Four runs, each compiled with iverilog -g2012 and run with vvp in the work folder ($SIGNOFF_DIR when
signoff runs it, else build/seq/tb/):

  bench_rtl   tb/seq_tb.sv around model/orislicedrive.sv with rtl/seq.sv         figure failures
  bench_gate  the same with build/seq/seq.v and the kit's cell models             figure failures
  reset_rtl   tb/seq_reset.sv with rtl/seq.sv                                    figure unknown_outputs
  reset_gate  tb/seq_reset.sv with build/seq/seq.v and the kit's cell models      figure unknown_outputs

Each run's log must hold exactly one line "NAME = N" of its figure (N a whole number). The script
prints the runs' FAIL and UNKNOWN lines (and the detail lines under a FAIL), one line a run with its
count and time, and then
"failures = N" and "unknown_outputs = N", the sums over the runs. A compile or run that fails, or a
figure line missing, repeated or garbled, stops it with a non-zero exit and no figure (the step's
error lines on stderr). Run from any folder after `make seq` (build/seq/seq.v). Standard library
only.
"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("failures", "unknown_outputs")


class BenchError(Exception):
    """A step that did not give its figure."""


def cell_models():
    """The kit's Verilog models of sg13g2_stdcell (cells and their UDPs)."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = pdk / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    return [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]


def runs():
    """(name, top module, sources, figure) of each run."""
    rtl = [ROOT / "rtl/seq.sv"]
    gate = [ROOT / "build/seq/seq.v"] + cell_models()
    bench = [ROOT / "tb/seq_tb.sv", ROOT / "model/orislicedrive.sv"]
    reset = [ROOT / "tb/seq_reset.sv"]
    return [
        ("bench_rtl", "seq_tb", bench + rtl, "failures"),
        ("bench_gate", "seq_tb", bench + gate, "failures"),
        ("reset_rtl", "seq_reset", reset + rtl, "unknown_outputs"),
        ("reset_gate", "seq_reset", reset + gate, "unknown_outputs"),
    ]


def read_figure(text, name):
    """N from the one line 'NAME = N' (a whole number) of a run's output."""
    lines = re.findall(rf"(?m)^{re.escape(name)}\s*=(.*)$", text)
    if len(lines) != 1:
        raise BenchError(f"expected one '{name} = ' line, found {len(lines)}")
    value = lines[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"{name} is not a whole number: {value!r}")
    return int(value)


def totals(results):
    """The sum of each figure over the runs, from (figure, value) pairs; every figure must have a run."""
    sums = {}
    for figure, value in results:
        if figure not in FIGURES:
            raise BenchError(f"unknown figure {figure!r}")
        sums[figure] = sums.get(figure, 0) + value
    missing = [f for f in FIGURES if f not in sums]
    if missing:
        raise BenchError(f"no run gave {', '.join(missing)}")
    return sums


def run_step(cmd, log):
    """Run cmd, its output into the file log; returns the output. A non-zero exit raises BenchError."""
    done = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    Path(log).write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{Path(cmd[0]).name} exited with {done.returncode} (log {log}):\n"
                         + "\n".join(telling_lines(done.stdout)))
    return done.stdout


def telling_lines(text, most=20):
    """The lines of a failed step's output that name an error (iverilog's are among many warnings
    about the cell models' timing checks), or else its last lines."""
    lines = text.splitlines()
    errors = [line for line in lines if re.search(r"error|fatal", line, re.IGNORECASE)]
    return errors[:most] if errors else lines[-most:]


def run_one(work, name, top, sources, figure):
    """Compile and run one bench; returns (its figure's value, its report lines, seconds)."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{name}: missing {source}")
    vvp = work / f"{name}.vvp"
    start = time.monotonic()
    run_step(["iverilog", "-g2012", "-o", str(vvp), "-s", top] + [str(s) for s in sources],
             work / f"{name}.iverilog.log")
    text = run_step(["vvp", "-n", str(vvp)], work / f"{name}.log")
    seconds = time.monotonic() - start
    try:
        value = read_figure(text, figure)
    except BenchError as e:
        raise BenchError(f"{name}: {e} (log {work / (name + '.log')})") from None
    report = [line for line in text.splitlines() if line.startswith(("FAIL", "UNKNOWN", "  ["))]
    return value, report, seconds


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/seq/tb")
    work.mkdir(parents=True, exist_ok=True)
    results = []
    try:
        for name, top, sources, figure in runs():
            value, report, seconds = run_one(work, name, top, sources, figure)
            for line in report:
                print(f"{name}: {line}")
            print(f"{name}: {value} {figure.replace('_', ' ')}, {seconds:.1f} s")
            results.append((figure, value))
        sums = totals(results)
    except BenchError as e:
        print(f"seq_tb: {e}", file=sys.stderr)
        return 1
    for figure in FIGURES:
        print(f"{figure} = {sums[figure]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
