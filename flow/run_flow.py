#!/usr/bin/env python3
"""Runs dac_cal through ORFS on ihp-sg13g2 and times the routed design at the slow and fast corners."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "dac_cal"
PLATFORM = "ihp-sg13g2"
CORES = 2
SUPPLY = {"slow": 1.08, "fast": 1.32}
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# The platform's tracks miss the cells' grid. Tracks on that grid, with 30% of each layer held back
# in global routing, routed in a third of the time.
MAKE_TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# Port delays count from the built tree, so the SDC is read again before timing repair
POST_CTS = """\
set ::clock_tree_built 1
source $::env(DAC_CAL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
"""

STA = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}
set_propagated_clock [all_clocks]
check_setup -verbose
report_checks -path_delay max -fields {{slew cap fanout}} -digits 3
report_checks -path_delay min -fields {{slew cap fanout}} -digits 3
puts "RESULT setup [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "RESULT hold [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
report_power -digits 9
"""

# Signal nets with two or more terminals and no routed wire
OPENS = """\
read_db {odb}
set open 0
foreach net [[ord::get_db_block] getNets] {{
  if {{[$net getSigType] in {{POWER GROUND}}}} continue
  if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} continue
  if {{[$net getWire] eq "NULL"}} {{
    puts "open [$net getName]"
    incr open
  }}
}}
puts "RESULT open $open"
puts "RESULT routed [design_is_routed -verbose]"
"""


class FlowError(Exception):
    pass


def tail(path, lines=30):
    text = Path(path).read_text(errors="replace").splitlines()
    return "\n".join(text[-lines:])


def run_logged(command, log, cwd=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[2]} exited with {result.returncode}, see {log}:\n{tail(log)}")


def load_metrics(log_dir, step):
    path = log_dir / f"{step}.json"
    if not path.is_file():
        raise FlowError(f"missing metrics {path}")
    return json.loads(path.read_text())


def metric(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"metric {key} missing from {source}")
    value = metrics[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"metric {key} in {source} is not a number: {value!r}")
    return value


def result(text, name, log):
    found = re.findall(rf"^RESULT {name} (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"no {name} result in {log}")
    return found[0]


def count_drc(report):
    if not report.is_file():
        raise FlowError(f"missing {report}")
    return len(re.findall(r"^\s*violation type:", report.read_text(errors="replace"), re.MULTILINE))


def count_opens(results, scratch):
    script = scratch / "opens.tcl"
    script.write_text(OPENS.format(odb=results / "6_final.odb"))
    log = scratch / "opens.log"
    run_logged(["nice", "-n10", "openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(script)],
               log, cwd=scratch)
    text = log.read_text(errors="replace")
    opens = int(result(text, "open", log))
    if result(text, "routed", log) != "1" and opens == 0:
        raise FlowError(f"design_is_routed fails but no open net was counted, see {log}")
    return opens


def total_power(text, log):
    """Total power in W from report_power's 'Total' row (internal, switching, leakage, total, percent)."""
    found = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%?$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"no Total row of report_power in {log}")
    return float(found[0][3])


def time_corner(corner, flow_home, results, scratch):
    script = scratch / f"sta_{corner}.tcl"
    script.write_text(STA.format(
        liberty=flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner],
        netlist=results / "6_final.v",
        design=DESIGN,
        spef=results / "6_final.spef",
        sdc=SDC,
    ))
    log = scratch / f"sta_{corner}.log"
    run_logged(["nice", "-n10", "sta", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(script)],
               log, cwd=scratch)
    text = log.read_text(errors="replace")
    if re.search(r"^Error", text, re.MULTILINE):
        raise FlowError(f"OpenSTA reported an error at {corner}, see {log}")
    if re.search(r"unconstrained endpoint|missing set_input_delay|unclocked", text):
        raise FlowError(f"check_setup finds paths left out at {corner}, see {log}")
    slacks = {"power": total_power(text, log)}
    for kind in ("setup", "hold"):
        value = float(result(text, kind, log))
        if abs(value) > 1e6:
            raise FlowError(f"{kind} slack at {corner} is unbounded ({value}): no constrained path, see {log}")
        slacks[kind] = value
    return slacks


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise FlowError("SIGNOFF_DIR is not set")
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    scratch = Path(os.environ["SIGNOFF_DIR"]).resolve()
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    build = ROOT / "build"
    inside_repository = scratch == ROOT or (ROOT in scratch.parents and build not in scratch.parents)
    if inside_repository or scratch == flow_home or flow_home in scratch.parents:
        raise FlowError(f"SIGNOFF_DIR {scratch} lies in FLOW_HOME or in the repository outside build/")

    # Run-time Tcl
    tcl_dir = scratch / "tcl"
    tcl_dir.mkdir(parents=True, exist_ok=True)
    (tcl_dir / "make_tracks.tcl").write_text(MAKE_TRACKS)
    (tcl_dir / "fastroute.tcl").write_text(FASTROUTE)
    (tcl_dir / "post_cts.tcl").write_text(POST_CTS)

    # ORFS
    work = scratch / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    start = time.monotonic()
    run_logged(["nice", "-n10", "make", "-C", str(flow_home),
                f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"FLOW_TCL_DIR={tcl_dir}",
                f"NUM_CORES={CORES}", "finish"],
               scratch / "orfs.log")
    flow_seconds = time.monotonic() - start

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    for name in ("6_final.v", "6_final.spef", "6_final.odb"):
        if not (results / name).is_file():
            raise FlowError(f"missing {results / name}")

    # Violations
    route = load_metrics(logs, "5_2_route")
    final = load_metrics(logs, "6_report")
    drc = max(int(metric(route, "detailedroute__route__drc_errors", "5_2_route.json")),
              count_drc(reports / "5_route_drc.rpt"))
    antenna = int(metric(route, "detailedroute__antenna__violating__nets", "5_2_route.json"))
    if not (reports / "drt_antennas.log").is_file():
        raise FlowError(f"missing {reports / 'drt_antennas.log'}")
    opens = count_opens(results, scratch)
    violations = drc + antenna + opens

    # Timing, one corner a session
    slacks = {corner: time_corner(corner, flow_home, results, scratch) for corner in LIBERTY}

    die_area = metric(final, "finish__design__die__area", "6_report.json")
    cell_area = metric(final, "finish__design__instance__area__stdcell", "6_report.json")
    cells = metric(final, "finish__design__instance__count__stdcell", "6_report.json")

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(s['setup'] for s in slacks.values()):.3f}")
    print(f"hold_slack_ns = {min(s['hold'] for s in slacks.values()):.3f}")
    print(f"# die area {die_area:.1f} um2, standard-cell area {cell_area:.1f} um2, {int(cells)} cells")
    print(f"# drc {drc}, antenna {antenna}, open nets {opens}")
    for corner, values in slacks.items():
        print(f"# {corner}: setup slack {values['setup']:.3f} ns, hold slack {values['hold']:.3f} ns, "
              f"power {values['power'] * 1e6:.3f} uW")
    # OpenSTA's default activity (inputs toggling in a tenth of the cycles), the clock at 5 MHz
    current = max(slacks[corner]["power"] / SUPPLY[corner] for corner in LIBERTY)
    print(f"vddd_ua = {current * 1e6:.4f}")
    print(f"# ORFS took {flow_seconds:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
