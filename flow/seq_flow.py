#!/usr/bin/env python3
"""seq_flow: the self-test sequencer (rtl/seq.sv) through the kit's stock OpenROAD flow, then timed.

Runs $FLOW_HOME's Makefile with flow/config.mk and flow/seq.sdc into a work folder outside the
sources ($SIGNOFF_DIR under signoff, else build/flow/), on 2 cores. Then it judges the routed design
itself, in openroad sessions of its own on the final database (6_final.odb):
- the layout: a fresh design-rule check of the whole layout with its fill cells (the detailed
  router's checker, drt::check_drc), and the antenna check;
- timing, one corner at a time (slow, then fast): that corner's Liberty alone, flow/seq.sdc, clocks
  propagated, the flow's extracted parasitics (6_final.spef), and a 5% derate (early 0.95, late 1.05).
It prints three figures, and informative lines under 'info:':
    route_violations = N   DRC violations plus antenna-violating nets. Each is the larger of what the
                           flow reports after detailed routing (the router's last iteration; its
                           antenna check) and what the fresh checks of the final layout find.
    setup_slack_ns = X     worst setup slack (recovery included) over slow and fast
    hold_slack_ns = Y      worst hold slack over slow and fast
It exits non-zero when a flow step fails or a figure can't be read.
"""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "seq.sdc"
NUM_CORES = 2
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {  # timed in this order
    "slow": KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_EARLY, DERATE_LATE = 0.95, 1.05
FLOW_FOLDERS = ("logs", "objects", "reports", "results")  # what the flow writes under WORK_HOME
FLOW_MINUTES = 30  # a flow that takes longer has gone wrong (it takes about 2 minutes)


class ReadError(Exception):
    """A report that is missing, garbled or says something other than expected."""


def last_int(text, pattern, what):
    """The integer of the last match of pattern (one group) in text."""
    found = re.findall(pattern, text)
    if not found:
        raise ReadError(f"no {what} in the report")
    return int(found[-1])


def router_violations(route_log):
    """DRC violations that the detailed router leaves: its last iteration's count (DRT-0199)."""
    return last_int(route_log, r"(?m)\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$",
                    "detailed-route violation count")


def antenna_nets(text):
    """Nets that break the antenna rule, from the last antenna check in text (ANT-0002)."""
    return last_int(text, r"(?m)\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$",
                    "antenna check")


def drc_report_violations(report):
    """Violations in a DRC report of the detailed router (one 'violation type:' entry each, followed
    by its sources and box); an empty report has none. Anything else is garbled."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not re.match(r"\s+(srcs:|bbox = )", line):
            raise ReadError(f"unread line in the DRC report: {line!r}")
    return count


def number(text, pattern, what):
    """The one finite number matched by pattern (one group) in text."""
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise ReadError(f"expected one {what}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ReadError(f"{what} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise ReadError(f"{what} is not finite: {found[0]!r} (no path timed?)")
    return value


def corner_slacks(sta_log):
    """(setup, hold) worst slack in ns of one corner's session, from OpenSTA's report_worst_slack.
    The session must also have found every driven net in the parasitics."""
    unannotated = number(sta_log, r"(?m)^unannotated driven nets: (\S+)\s*$", "unannotated count")
    if unannotated != 0:
        raise ReadError(f"{unannotated:g} driven nets have no parasitics")
    return (number(sta_log, r"(?m)^worst slack max (\S+)\s*$", "worst setup slack"),
            number(sta_log, r"(?m)^worst slack min (\S+)\s*$", "worst hold slack"))


def worst(by_corner):
    """(corner, slack) of the smallest slack in {corner: slack}."""
    if not by_corner:
        raise ReadError("no corner timed")
    corner = min(by_corner, key=lambda name: by_corner[name])
    return corner, by_corner[corner]


def route_violations(router_drc, final_drc, flow_antenna, final_antenna):
    """DRC violations (the larger of the router's last count and the final layout's check) plus
    antenna-violating nets (the larger of the flow's check after routing and the final one)."""
    return max(router_drc, final_drc) + max(flow_antenna, final_antenna)


def figure_lines(violations, setup, hold):
    """The bench's lines: which corner is worst, then the three figures, from the violation count
    and {corner: slack in ns} for setup and hold."""
    setup_corner, setup_worst = worst(setup)
    hold_corner, hold_worst = worst(hold)
    return [f"info: worst setup at {setup_corner}, worst hold at {hold_corner}",
            f"route_violations = {violations}",
            f"setup_slack_ns = {setup_worst:.4f}",
            f"hold_slack_ns = {hold_worst:.4f}"]


LAYOUT_TCL = """\
read_db {odb}
set block [ord::get_db_block]
set cells 0
set fill 0
foreach inst [$block getInsts] {{
  if {{[[$inst getMaster] getType] eq "CORE_SPACER"}} {{ incr fill }} else {{ incr cells }}
}}
puts "info: $cells cells and $fill fill cells"
report_design_area
check_antennas
drt::check_drc -output_file {drc}
"""

CORNER_TCL = """\
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early {early}
set_timing_derate -late {late}
# Drivers left out of the parasitics, less the cell pins with no net at all (the tree's dummy loads).
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set listed [sta::redirect_string_end]
set block [ord::get_db_block]
set unannotated 0
foreach line [split $listed "\\n"] {{
  if {{[regexp {{^\\s+(\\S+)$}} $line -> name]}} {{
    set iterm [$block findITerm $name]
    if {{$iterm eq "NULL" || [$iterm getNet] ne "NULL"}} {{ incr unannotated }}
  }}
}}
puts "unannotated driven nets: $unannotated"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
"""


def run(command, log, minutes, **kwargs):
    """Run command with its output in log; a failure or a time-out raises, with the log's tail."""
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                                    timeout=minutes * 60, **kwargs)
        except subprocess.TimeoutExpired:
            raise ReadError(f"{command[0]} took more than {minutes} minutes (log {log})") from None
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-30:])
        raise ReadError(f"{' '.join(map(str, command[:3]))} ... exited {result.returncode} "
                        f"(log {log}):\n{tail}")
    return Path(log).read_text(errors="replace")


def openroad(work, name, tcl):
    script = work / f"seq_{name}.tcl"
    script.write_text(tcl)
    return run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
               work / f"seq_{name}.log", 10)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise ReadError("FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder)")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:  # every run starts the flow afresh
        shutil.rmtree(work / folder, ignore_errors=True)

    env = dict(os.environ, TMPDIR="/tmp")  # Yosys's abc hangs with a long TMPDIR
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"NUM_CORES={NUM_CORES}"], work / "flow.log", FLOW_MINUTES, cwd=work, env=env)
    results = work / "results/ihp-sg13g2/seq/base"
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for needed in (odb, spef):
        if not needed.is_file():
            raise ReadError(f"the flow wrote no {needed}")

    route_log = (work / "logs/ihp-sg13g2/seq/base/5_2_route.log").read_text(errors="replace")
    drc_file = work / "seq_final_drc.rpt"
    drc_file.unlink(missing_ok=True)
    layout = openroad(work, "layout", LAYOUT_TCL.format(odb=odb, drc=drc_file))
    if not drc_file.is_file():
        raise ReadError("the final DRC check wrote no report")
    counts = (router_violations(route_log), drc_report_violations(drc_file.read_text()),
              antenna_nets(route_log), antenna_nets(layout))
    for line in layout.splitlines():
        if line.startswith("info:") or line.startswith("Design area"):
            print(f"info: {line.removeprefix('info: ')}")
    print("info: DRC violations: {} after the router's last iteration, {} in the final layout; "
          "antenna-violating nets: {} after routing, {} in the final layout".format(*counts))

    setup, hold = {}, {}
    for corner, lib in CORNERS.items():
        log = openroad(work, f"sta_{corner}", CORNER_TCL.format(
            lib=lib, odb=odb, sdc=SDC, spef=spef, early=DERATE_EARLY, late=DERATE_LATE))
        setup[corner], hold[corner] = corner_slacks(log)
        print(f"info: {corner}: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns "
              f"(5% derate, log seq_sta_{corner}.log)")
    print("\n".join(figure_lines(route_violations(*counts), setup, hold)))


if __name__ == "__main__":
    try:
        main()
    except (ReadError, OSError) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        sys.exit(1)
