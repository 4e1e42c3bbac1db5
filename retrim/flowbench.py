"""The ready logic through the stock ORFS flow: setup slack at the slow Liberty, hold slack at the fast one, and the
routed layout's DRC and antenna violations.

    python3 -m retrim.flowbench

make brings the flow's results up to date first (flow/run.sh reruns the whole flow only when the RTL, constraints
or configuration are newer). Slack comes from OpenROAD on the routed database and its extracted parasitics, one
Liberty at a time, with the flow's own final constraints (5 % derate included).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "flow" / "results" / "sky130hd" / "ready_logic" / "base"
REPORTS = ROOT / "build" / "flow" / "reports" / "sky130hd" / "ready_logic" / "base"
LIBERTY = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
FIGURES = ("setup_slack_ns", "hold_slack_ns", "antenna_violations")


class FlowError(RuntimeError):
    pass


def route_violations(text):
    """Violations listed in a detailed router's DRC report (an empty report has none)."""
    return len(re.findall(r"^\s*violation type:", text, flags=re.M))


def read_report(text):
    """The figures that flow/report.tcl prints; each must be there exactly once and be a number."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} (\S+)\s*$", text, flags=re.M)
        if len(values) != 1:
            raise FlowError(f"report: {len(values)} lines of {name}, expected one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise FlowError(f"report: {name} is {values[0]!r}, not a number") from None
    return found


def sta(corner, folder):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / LIBERTY[corner]
    environment = os.environ | {"FLOW_RESULTS": str(RESULTS), "REPORT_LIB": str(library)}
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "report.tcl")],
                          capture_output=True, text=True, env=environment, timeout=600)
    (folder / f"sta_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"openroad exited with {done.returncode} at the {corner} corner (see sta_{corner}.log)")
    return read_report(done.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        with open(folder / "make.log", "w") as log:
            done = subprocess.run(["make", "--no-print-directory", "flow_results"], cwd=ROOT, stdout=log,
                                  stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise FlowError("make flow_results failed (see make.log)")
        drc = REPORTS / "5_route_drc.rpt"
        if not drc.is_file():
            raise FlowError(f"no detailed-route DRC report at {drc}")
        slow, fast = sta("slow", folder), sta("fast", folder)
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    routing = route_violations(drc.read_text())
    antenna = int(max(slow["antenna_violations"], fast["antenna_violations"]))
    print(f"setup_slack_ns = {slow['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {fast['hold_slack_ns']:.4f}")
    print(f"setup_slack_fast_ns = {fast['setup_slack_ns']:.4f}")
    print(f"hold_slack_slow_ns = {slow['hold_slack_ns']:.4f}")
    print(f"route_drc = {routing}")
    print(f"antenna = {antenna}")
    print(f"violations = {routing + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
