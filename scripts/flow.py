# ----------------------------------------------------------------------------
# flow.py    SAR logic through ORFS, routing and timing figures
# ----------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
PLATFORM = "ihp-sg13g2"
DESIGN = "sar"

# Each corner is timed with its own Liberty alone.
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------
def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error


def drc_violations(report, log):
    """Count the router's DRC markers, once the log shows the check ended."""
    if "final check complete" not in log:
        raise FlowError("the final check did not complete")
    lines = [line for line in report.splitlines() if line.strip()]
    if lines and not lines[0].startswith("violation type:"):
        raise FlowError("the DRC report does not start with a violation")
    return sum(line.startswith("violation type:") for line in lines)


def antenna_violations(log):
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log)
    if len(counts) != 1:
        raise FlowError(f"expected one antenna count in the log, found {len(counts)}")
    return int(counts[0])


def worst_slack(report):
    """Worst of the setup and the hold slack of one corner, in ns."""
    missing = re.findall(r"^drivers on a net without parasitics (\d+)\s*$", report, re.MULTILINE)
    if len(missing) != 1:
        raise FlowError("the report lacks the parasitics' coverage")
    if int(missing[0]):
        raise FlowError(f"{missing[0]} drivers on a net have no parasitics")
    partial = re.findall(r"^Found (\d+) partially unannotated drivers", report, re.MULTILINE)
    if partial != ["0"]:
        raise FlowError("some drivers have partial parasitics")
    slacks = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", report, re.MULTILINE):
        if kind in slacks:
            raise FlowError(f"two {kind} slacks in one report")
        try:
            slacks[kind] = float(value)
        except ValueError as error:
            raise FlowError(f"slack {value!r} is not a number") from error
    if set(slacks) != {"max", "min"}:
        raise FlowError("the report lacks the setup or the hold slack")
    if not all(math.isfinite(value) and abs(value) < 1e6 for value in slacks.values()):
        raise FlowError("a slack has no constrained path behind it")
    return min(slacks.values())


# ----------------------------------------------------------------------------
# Tool runs
# ----------------------------------------------------------------------------
def run(command, log, cwd, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def run_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return Path(signoff_dir) / "flow"
    return ROOT / "build" / "flow"


def environment(folder, results):
    env = dict(os.environ)
    # Yosys's abc can hang on a long TMPDIR.
    env["TMPDIR"] = "/tmp"
    env["FLOW_RESULTS"] = str(results)
    env["FLOW_CHECK"] = str(folder)
    env["FLOW_SDC"] = str(SDC)
    return env


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    cores = os.environ.get("NUM_CORES", "2")

    # Fresh run folder
    folder = run_folder()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    results = folder / "results" / PLATFORM / DESIGN / "base"
    env = environment(folder, results)

    # RTL to routed block
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={folder}", f"NUM_CORES={cores}"],
        folder / "flow.log", folder, env)

    # Routing and antennas on the final block
    run(["openroad", "-exit", "-no_init", "-threads", cores, str(FLOW / "final_check.tcl")],
        folder / "final_check.log", folder, env)
    check_log = read_report(folder / "final_check.log")
    violations = (drc_violations(read_report(folder / "final_drc.rpt"), check_log)
                  + antenna_violations(check_log))

    # Timing, one corner at a time
    slack = {}
    for corner, liberty in LIBERTY.items():
        env["FLOW_LIBERTY"] = f"{flow_home}/platforms/{PLATFORM}/lib/{liberty}"
        log = folder / f"sta_{corner}.log"
        run(["sta", "-exit", "-no_init", str(FLOW / "corner_sta.tcl")], log, folder, env)
        slack[corner] = worst_slack(read_report(log))

    print(f"violations = {violations}")
    print(f"slow_slack_ns = {slack['slow']:.3f}")
    print(f"fast_slack_ns = {slack['fast']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
