import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from measure.reports import bench_failures, read_counts

TOP = "tbpf_counter_tb"
SOURCES = [ROOT / "rtl" / "bench" / "tbpf_counter_tb.sv", ROOT / "model" / "tbpf_model.sv",
           ROOT / "rtl" / "tbpf_counter.sv"]
# A sign-off run gives each bench its own folder.
WORK = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
MINUTES = 10


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log_name):
    # Verilator builds under make, so a time-out ends the whole process group.
    log_path = WORK / log_name
    name = Path(command[0]).name
    process = subprocess.Popen([str(part) for part in command], stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        output, errors = process.communicate(timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        fail(f"{name} ran over {MINUTES} minutes")
    log_path.write_text(output + errors)
    if process.returncode != 0:
        fail(f"{name} exited with {process.returncode}, see {log_path}")
    return output


# TOOLS
for tool in ("iverilog", "vvp", "verilator"):
    if shutil.which(tool) is None:
        fail(f"{tool} is not on the PATH")
for source in SOURCES:
    if not source.is_file():
        fail(f"{source.relative_to(ROOT)} is missing")
WORK.mkdir(parents=True, exist_ok=True)

# ICARUS
image = WORK / f"{TOP}.vvp"
run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", image, *SOURCES], "icarus_build.log")
icarus_log = run(["vvp", "-n", image], "icarus.log")
reset_log = run(["vvp", "-n", image, "+reset_test"], "icarus_reset.log")

# VERILATOR
# Lint warnings are kept in the build log and do not stop the bench.
build_dir = WORK / "verilator"
shutil.rmtree(build_dir, ignore_errors=True)
run(["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", TOP, "-Mdir", build_dir,
     "--build-jobs", "2", "-o", TOP, *SOURCES], "verilator_build.log")
verilator_log = run([build_dir / TOP], "verilator.log")

# FIGURES
try:
    failures = bench_failures(icarus_log) + bench_failures(verilator_log)
    reset = read_counts(reset_log, ("reset samples", "reset_unknowns"))
except ValueError as error:
    fail(str(error))
if reset["reset samples"] == 0:
    fail("reset test: no output was sampled")

print(f"failures = {failures}")
print(f"reset_unknowns = {reset['reset_unknowns']}")
