"""Flow bench: slack of the routed coder at four libraries, and its route and antenna violations."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "rsd_coder" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "rsd_coder" / "base"
LOGS = WORK / "logs" / "sky130hd" / "rsd_coder" / "base"
SDC = ROOT / "flow" / "constraint.sdc"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

# the flow's slow and fast corners (flow/config.mk), then the hot libraries at the same supplies
LIBRARIES = ("ss_n40C_1v60", "ff_n40C_1v95", "ss_100C_1v60", "ff_100C_1v95")


class FlowError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def library_slacks(name, folder):
    """Worst setup and hold slack, each with its path, by OpenSTA on the routed netlist and its parasitics."""
    script = folder / f"flow_sta_{name}.tcl"
    log = folder / f"flow_sta_{name}.log"
    script.write_text(
        f"read_liberty {need(LIB_DIR / f'sky130_fd_sc_hd__{name}.lib')}\n"
        f"read_verilog {need(RESULTS / '6_final.v')}\n"
        "link_design rsd_coder\n"
        f"read_spef {need(RESULTS / '6_final.spef')}\n"
        "set ::clock_tree_built 1\n"
        f"read_sdc {need(SDC)}\n"
        "report_checks -path_delay min_max -format full_clock_expanded -digits 4\n"
        "report_worst_slack -max -digits 4\n"
        "report_worst_slack -min -digits 4\n"
        "foreach kind {max min} {\n"
        "  set path [lindex [find_timing_paths -path_delay $kind -sort_by_slack] 0]\n"
        "  puts \"worst path $kind [get_property $path slack]"
        " [get_full_name [get_property $path startpoint]] [get_full_name [get_property $path endpoint]]\"\n"
        "}\n"
    )
    try:
        result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    except OSError as error:
        raise FlowError(f"cannot run OpenSTA: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise FlowError(f"OpenSTA failed at {name}, see {log}")

    worst = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (-?\d+\.\d+)\s*$", result.stdout, re.M)
        paths = re.findall(rf"^worst path {kind} (-?\d+\.\d+(?:e-?\d+)?) (\S+) (\S+)\s*$", result.stdout, re.M)
        if len(found) != 1 or len(paths) != 1:
            raise FlowError(f"no worst {kind} slack or path at {name} in {log}")
        slack, (path_slack, start, end) = float(found[0]), paths[0]

        # the path must be the one that sets the slack
        if abs(float(path_slack) - slack) > 1e-4:
            raise FlowError(f"worst {kind} path at {name} has {path_slack} ns against {slack} ns, see {log}")
        worst[kind] = (slack, start, end)
    return worst["max"], worst["min"]


def route_violations():
    """Violations in the detailed route's report, checked against the count in its log."""
    report = need(REPORTS / "5_route_drc.rpt").read_text()
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if report.strip() and listed == 0:
        raise FlowError("5_route_drc.rpt is not empty but lists no violation")

    log = need(LOGS / "5_2_route.log").read_text()
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("no violation count from the detailed route in 5_2_route.log")
    if int(counts[-1]) != listed:
        raise FlowError(f"the route log counts {counts[-1]} violations and its report lists {listed}")
    return listed


def antenna_violations():
    """Nets and pins that break the antenna rule in the final check after the detailed route."""
    need(REPORTS / "drt_antennas.log")
    log = need(LOGS / "5_2_route.log").read_text()
    # check_antennas reports nets, then pins, and the last pair is the final check
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        raise FlowError("no antenna check in 5_2_route.log")
    return int(nets[-1]) + int(pins[-1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", WORK))
    try:
        slacks = {name: library_slacks(name, folder) for name in LIBRARIES}
        violations = route_violations() + antenna_violations()
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    for name, ((setup, setup_start, setup_end), (hold, hold_start, hold_end)) in slacks.items():
        print(f"{name}: setup slack {setup:.4f} ns from {setup_start} to {setup_end}, "
              f"hold slack {hold:.4f} ns from {hold_start} to {hold_end}")
    print(f"setup_slack_ns = {min(setup[0] for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(hold[0] for _, hold in slacks.values()):.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
