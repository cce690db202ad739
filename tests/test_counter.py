import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

REF_HZ = 16e6
SHORT_REF_HZ = 64e6                    # decks with a 4 us window
WINDOW_CYCLES = 256
TAPS = 5
RING_P_HZ = 16e6
RING_N_HZ = 12e6
TOLERANCE = 1


def expected_count(ring_hz, taps=TAPS, ref_hz=REF_HZ):
    return round(taps * ring_hz * WINDOW_CYCLES / ref_hz)


def read_result(log, name):
    matches = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if len(matches) != 1:
        raise AssertionError(f"expected one line '{name} = N' in the ngspice log, found {len(matches)}")
    return int(float(matches[0]))


def run_deck(name, run_dir):
    # ngspice lowers the case of sim_args, so the model is linked into the run folder
    # under a lower-case name rather than named by a path that may hold capitals.
    (run_dir / "counter.vvp").symlink_to(ROOT / "build" / "cosim" / "tbpf_counter.vvp")
    deck = (CASES / f"{name}.sp").read_text().replace("$ROOT/build/cosim/tbpf_counter.vvp", "./counter.vvp")
    if "$ROOT" in deck:
        raise AssertionError(f"{name}.sp names a file under $ROOT other than the counter model")
    (run_dir / f"{name}.sp").write_text(deck)
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, env=environment,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise AssertionError(f"ngspice exited with {result.returncode}\n{log[-3000:]}")
    return log


@pytest.fixture(scope="module")
def cosim_build():
    for tool in ("make", "iverilog", "ngspice"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on the PATH")

    subprocess.run(["make", "-C", str(ROOT), "-f", "mk/counter.mk", "cosim"],
                   check=True, capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="module")
def test_high_log(cosim_build, tmp_path_factory):
    return run_deck("counter_cosim", tmp_path_factory.mktemp("counter_cosim"))


@pytest.fixture(scope="module")
def test_low_log(cosim_build, tmp_path_factory):
    return run_deck("counter_cosim_test_low", tmp_path_factory.mktemp("counter_cosim_test_low"))


@pytest.fixture(scope="module")
def stopped_tap_log(cosim_build, tmp_path_factory):
    return run_deck("counter_cosim_stopped_tap", tmp_path_factory.mktemp("counter_cosim_stopped_tap"))


# LOG PARSING
@pytest.mark.parametrize("log", [
    "",
    "cnt_n = 960\n",
    "cnt_p = 1280\ncnt_p = 1280\n",
    "cnt_p = 12x0\n",
    "cnt_p = nan\n",
])
def test_missing_or_garbled_result_fails(log):
    with pytest.raises((AssertionError, ValueError)):
        read_result(log, "cnt_p")


# TEST HIGH
@pytest.mark.parametrize("name, ring_hz", [("cnt_p", RING_P_HZ), ("cnt_n", RING_N_HZ)])
def test_count_matches_ring_rate(test_high_log, name, ring_hz):
    assert abs(read_result(test_high_log, name) - expected_count(ring_hz)) <= TOLERANCE


def test_done_asserted(test_high_log):
    assert read_result(test_high_log, "done") == 1


# STOPPED TAP
# A stopped tap costs exactly its own share. Its window flag never rises, so it
# does not hold up the drain.
def test_stopped_tap_counts_four_taps(stopped_tap_log):
    assert abs(read_result(stopped_tap_log, "cnt_p")
               - expected_count(RING_P_HZ, taps=4, ref_hz=SHORT_REF_HZ)) <= TOLERANCE
    assert abs(read_result(stopped_tap_log, "cnt_n")
               - expected_count(RING_N_HZ, ref_hz=SHORT_REF_HZ)) <= TOLERANCE


def test_done_asserted_with_stopped_tap(stopped_tap_log):
    assert read_result(stopped_tap_log, "done") == 1


# TEST LOW
@pytest.mark.parametrize("name", ["cnt_p", "cnt_n"])
def test_count_stays_zero_when_gated(test_low_log, name):
    assert read_result(test_low_log, name) == 0


def test_done_asserted_when_gated(test_low_log):
    assert read_result(test_low_log, "done") == 1
