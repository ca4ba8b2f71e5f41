import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
FLOW = PROJECT / "flow"
LIBERTY_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": ("setup", "max", "sky130_fd_sc_hd__ss_n40C_1v28.lib"),
    "fast": ("hold", "min", "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
}
FLOW_MINUTES = 20
REPORT_MINUTES = 5
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def one(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} matches, one expected")
    return found[0]


# PARSERS
def timing_slack(text, corner):
    """Worst slack of a report written by final_report.tcl, checked against its own paths."""
    check, path_delay, liberty = CORNERS[corner]
    if one(r"^calflow (\S+) report$", text, "report title") != check:
        raise ReportError(f"not a {check} report")
    if one(r"^corner (\S+)$", text, "corner line") != corner:
        raise ReportError(f"not a report of the {corner} corner")
    if one(r"^liberty (\S+)$", text, "liberty line") != liberty:
        raise ReportError(f"the {corner} report was not timed with {liberty}")
    kind, worst = one(r"^worst slack (\S+) (\S+)$", text, "worst slack line")
    if kind != path_delay or not re.fullmatch(NUMBER, worst):
        raise ReportError(f"worst slack line reads '{kind} {worst}'")
    types = re.findall(r"^Path Type: (\S+)$", text, re.M)
    if not types or set(types) != {path_delay}:
        raise ReportError(f"path types {sorted(set(types))} in a {check} report")
    slacks = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", text, re.M)
    if len(slacks) != len(types) or not all(re.fullmatch(NUMBER, value) for value in slacks):
        raise ReportError(f"{len(types)} paths but path slacks {slacks}")
    worst = float(worst)
    if abs(min(float(value) for value in slacks) - worst) > 1e-3:
        raise ReportError(f"worst slack {worst} is not the least path slack")
    return worst


def violations(route_log, drc_report, routing_report):
    """Router DRC, antenna and unrouted nets after the flow."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", route_log, re.M)
    if not counts or not re.fullmatch(r"\d+", counts[-1]):
        raise ReportError(f"the route log ends with no violation count ({counts[-1:]})")
    drc = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != drc:
        raise ReportError(f"the router's log counts {drc} violations, its report lists {listed}")
    if one(r"^calflow (\S+) report$", routing_report, "routing report title") != "routing":
        raise ReportError("not a routing report")
    antenna = one(r"^antenna nets (\S+)$", routing_report, "antenna line")
    unrouted = one(r"^unrouted nets (\S+)$", routing_report, "unrouted line")
    if not (re.fullmatch(r"\d+", antenna) and re.fullmatch(r"\d+", unrouted)):
        raise ReportError(f"antenna '{antenna}' or unrouted '{unrouted}' is not a count")
    return drc + int(antenna) + int(unrouted)


# RUNS
def run(command, log, minutes, env):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=PROJECT, stdout=handle, stderr=subprocess.STDOUT,
                                    env=env, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            sys.exit(f"{command[0]} ran past {minutes} minutes; see {log}")
    if result.returncode != 0:
        sys.exit(f"{command[0]} failed with exit {result.returncode}; see {log}")


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            sys.exit(f"{name} is not set")
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or PROJECT / "build" / "calflow").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(run_dir / folder, ignore_errors=True)
    env = dict(os.environ)
    # Yosys's abc can hang under a long TMPDIR when TERM is unset or dumb, as it is in CI.
    if len(env.get("TMPDIR", "")) > 30:
        env["TMPDIR"] = "/tmp"

    # STOCK FLOW
    run(["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={run_dir}"], run_dir / "flow.log", FLOW_MINUTES, env)
    base = "sky130hd/calflow/base"
    results = run_dir / "results" / base

    # FINAL TIMING
    for corner, (check, _, liberty) in CORNERS.items():
        env_corner = dict(env, CAL_CORNER=corner, CAL_RESULTS=str(results),
                          CAL_REPORT=str(run_dir / f"{check}.rpt"),
                          CAL_ROUTING_REPORT=str(run_dir / "routing.rpt"),
                          CAL_LIBERTY=str(Path(env["PDK_ROOT"], LIBERTY_DIR, liberty)),
                          CAL_SDC_FILE=str(FLOW / "brodem_cal.sdc"))
        run(["openroad", "-no_init", "-exit", str(FLOW / "final_report.tcl")],
            run_dir / f"{check}.log", REPORT_MINUTES, env_corner)

    # FIGURES
    try:
        setup = timing_slack((run_dir / "setup.rpt").read_text(), "slow")
        hold = timing_slack((run_dir / "hold.rpt").read_text(), "fast")
        count = violations((run_dir / "logs" / base / "5_2_route.log").read_text(),
                           (run_dir / "reports" / base / "5_route_drc.rpt").read_text(),
                           (run_dir / "routing.rpt").read_text())
    except (OSError, ReportError) as error:
        sys.exit(f"calflow: {error}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {count}")


if __name__ == "__main__":
    main()
