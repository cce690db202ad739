import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.reports import route_violations, worst_slack

DESIGN = "tbpf_counter"
PLATFORM = "ihp-sg13g2"
# A sign-off run gives each bench its own folder.
WORK = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
MAX_CORES = 4
FLOW_MINUTES = 20
STA_MINUTES = 5
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run_logged(command, log_path, minutes, environment=None):
    # The flow's steps run under make, so a time-out ends the whole process group.
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=environment,
                                   start_new_session=True)
        try:
            returncode = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            fail(f"{command[0]} ran over {minutes} minutes, see {log_path}")
    if returncode != 0:
        tail = log_path.read_text().splitlines()[-20:]
        fail(f"{command[0]} exited with {returncode}, see {log_path}\n" + "\n".join(tail))
    return log_path.read_text()


# TOOLS
flow_home = os.environ.get("FLOW_HOME", "")
if not flow_home or not (Path(flow_home) / "Makefile").is_file():
    fail("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
for tool in ("make", "yosys", "openroad", "klayout"):
    if shutil.which(tool) is None:
        fail(f"{tool} is not on the PATH")

# FRESH RUN
for folder in ("logs", "objects", "reports", "results"):
    shutil.rmtree(WORK / folder / PLATFORM / DESIGN, ignore_errors=True)
WORK.mkdir(parents=True, exist_ok=True)

cores = max(1, min(len(os.sched_getaffinity(0)), MAX_CORES))
started = time.monotonic()
run_logged(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={WORK}", f"NUM_CORES={cores}", "finish"],
           WORK / "flow.log", FLOW_MINUTES)
flow_seconds = time.monotonic() - started

results = WORK / "results" / PLATFORM / DESIGN / "base"
reports = WORK / "reports" / PLATFORM / DESIGN / "base"
logs = WORK / "logs" / PLATFORM / DESIGN / "base"

# ROUTING AND ANTENNA VIOLATIONS
try:
    violations = route_violations(reports / "5_route_drc.rpt", reports / "drt_antennas.log",
                                  logs / "5_2_route.json")
except (OSError, ValueError) as error:
    fail(str(error))

# SLACK, ONE CORNER A SESSION
platform_dir = Path(flow_home) / "platforms" / PLATFORM
slacks = {}
for corner, liberty in CORNER_LIBERTY.items():
    environment = dict(os.environ, COUNTER_RESULTS=str(results),
                       COUNTER_SDC=str(ROOT / "flow" / "tbpf_counter.sdc"),
                       COUNTER_LIBERTY=str(platform_dir / "lib" / liberty))
    log = run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                      str(ROOT / "flow" / "corner_slack.tcl")],
                     WORK / f"slack_{corner}.log", STA_MINUTES, environment)
    try:
        slacks[corner] = worst_slack(log)
    except ValueError as error:
        fail(f"{corner} corner: {error}")

print(f"flow: {flow_seconds / 60:.1f} minutes on {cores} cores", file=sys.stderr)
print(f"violations = {violations}")
print(f"slack_slow_ns = {slacks['slow']:.3f}")
print(f"slack_fast_ns = {slacks['fast']:.3f}")
