# ============================================================================
# run.py  stock ORFS flow of fcount with routed slack
# ============================================================================

import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
SOURCE    = ROOT / "flow"
WORK      = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM  = "ihp-sg13g2"
DESIGN    = "fcount"
CORES     = "2"
FLOW_TIME = 1800
STA_TIME  = 300

LIBERTY = {
    "slow": FLOW_HOME / "platforms" / PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": FLOW_HOME / "platforms" / PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# IHP's extraction rules are nominal only. Capacitance is spread by the
# kit's other rule sets, as sign-off does: up at the slow corner, down at
# the fast one.
CAPACITANCE = {"slow": 1.12, "fast": 0.88}

RUN_FILES = ["config.mk", "constraint.sdc", "make_tracks.tcl", "fastroute.tcl", "sta.tcl"]


class FlowError(Exception):
    pass


def run(command, log, timeout, env=None, cwd=None):
    # Each command runs in a session of its own, so that a time-out stops
    # the tools that make started as well.
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT,
                                   env=env, cwd=cwd, start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}")
    if code != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"{command[0]} exited with {code}, see {log}\n{tail}")


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"missing or empty: {path}")
    return path


# ---------------------------------------------------------------- run folder
def prepare():
    if WORK.exists():
        shutil.rmtree(WORK)
    source = WORK / "source"
    source.mkdir(parents=True)
    for name in RUN_FILES:
        shutil.copy2(need(SOURCE / name), source)
    shutil.copy2(need(ROOT / "rtl" / "fcount.sv"), source)
    return source


# ---------------------------------------------------------------- flow
def flow(source):
    if not (FLOW_HOME / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile under {FLOW_HOME}")
    # Under make -j (make check) the parent's jobserver flags would reach the
    # flow's own make, whose rules then race. The flow runs as if started alone.
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.update(FLOW_HOME=str(FLOW_HOME), NUM_CORES=CORES)
    command = ["make", "-f", str(FLOW_HOME / "Makefile"),
               f"DESIGN_CONFIG={source / 'config.mk'}",
               f"WORK_HOME={WORK}", f"FLOW_HOME={FLOW_HOME}",
               f"NUM_CORES={CORES}", "finish"]
    run(command, WORK / "flow.log", FLOW_TIME, env=env, cwd=WORK)


def stage_dir(kind):
    return WORK / kind / PLATFORM / DESIGN / "base"


# ---------------------------------------------------------------- route violations
def route_violations():
    report = stage_dir("reports") / "5_route_drc.rpt"
    log = need(stage_dir("logs") / "5_2_route.log")
    counts = re.findall(r"\[INFO DRT-0199\] +Number of violations = (\d+)\.", log.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"no violation count in {log}")
    if not report.is_file():
        raise FlowError(f"missing detailed route report: {report}")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(errors="replace"), re.M))
    if listed != int(counts[-1]):
        raise FlowError(f"{report} lists {listed} violations, {log} counts {counts[-1]}")
    return listed


# ---------------------------------------------------------------- routed timing
def scaled_spef(corner):
    text = need(stage_dir("results") / "6_final.spef").read_text()
    unit = f"*C_UNIT {CAPACITANCE[corner]} PF"
    text, found = re.subn(r"^\*C_UNIT 1 PF$", unit, text, count=1, flags=re.M)
    if found != 1:
        raise FlowError("6_final.spef has no '*C_UNIT 1 PF' line")
    path = WORK / f"sta_{corner}.spef"
    path.write_text(text)
    return path


def section(text, name, log):
    match = re.search(rf"^== {name}\n(.*?)^== end {name}\n", text, re.M | re.S)
    if not match:
        raise FlowError(f"no {name} section in {log}")
    return match[1]


def slack(corner, source):
    env = dict(os.environ,
               FLOW_LIBERTY=str(need(LIBERTY[corner])),
               FLOW_NETLIST=str(need(stage_dir("results") / "6_final.v")),
               FLOW_SDC=str(source / "constraint.sdc"),
               FLOW_SPEF=str(scaled_spef(corner)))
    log = WORK / f"sta_{corner}.log"
    run(["sta", "-no_init", "-no_splash", "-exit", str(source / "sta.tcl")], log, STA_TIME, env=env)
    text = log.read_text(errors="replace")
    if re.search(r"^(Error|Warning)", text, re.M):
        raise FlowError(f"errors or warnings in {log}")

    if section(text, "check_setup", log).strip():
        raise FlowError(f"check_setup is not clean in {log}")

    # The dummy loads that the tree builder adds (clkload*) drive no net,
    # so they are the only drivers allowed to go without parasitics.
    annotation = section(text, "annotation", log)
    counts = re.findall(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$", annotation, re.M)
    if [kind for _, kind in counts] != ["unannotated", "partially unannotated"]:
        raise FlowError(f"unreadable parasitic annotation in {log}")
    drivers = re.findall(r"^ (\S+)$", annotation, re.M)
    if int(counts[1][0]) or len(drivers) != int(counts[0][0]) \
            or any(not driver.startswith("clkload") for driver in drivers):
        raise FlowError(f"routed nets without parasitics in {log}")

    found = {"electrical": section(text, "electrical", log).count("(VIOLATED)")}
    for side in ("setup", "hold"):
        match = re.findall(rf"^slack {side} (-?\d+\.\d+)$", text, re.M)
        if len(match) != 1:
            raise FlowError(f"no {side} slack in {log}")
        value = float(match[0])
        if abs(value) > 1e6:
            raise FlowError(f"no constrained {side} path in {log}")
        found[side] = value
    return found


def main():
    start = time.monotonic()
    try:
        source = prepare()
        flow(source)
        violations = route_violations()
        corners = {corner: slack(corner, source) for corner in LIBERTY}
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, found in corners.items():
        print(f"# {corner}: setup {found['setup']:.4f} ns, hold {found['hold']:.4f} ns, "
              f"{found['electrical']} slew, capacitance or fanout violations", file=sys.stderr)
    print(f"# run time {time.monotonic() - start:.0f} s", file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(found['setup'] for found in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(found['hold'] for found in corners.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
