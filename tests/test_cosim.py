# =============================================================================
# test_cosim.py  sar_ctrl frames in ngspice through d_cosim
# =============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_frame.sp"
VVP = ROOT / "build" / "rtl" / "sar_ctrl.vvp"

WEIGHTS = (418, 294, 152, 80, 40, 16, 12, 6, 2, 2, 1)
PATTERN = ("10110100110", "01100101101", "11111111111")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
DECK_ERRORS = ("error", "cannot open", "d_cosim failed", "mismatched")


def weighted_sum(decisions):
    return sum(w for w, d in zip(WEIGHTS, decisions) if d == "1")


def switch_word(decisions):
    return sum(1 << k for k, d in enumerate(decisions[:10]) if d == "1")


# -----------------------------------------------------------------------------
# Build and run
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    missing = [tool for tool in ("make", "iverilog", "vvp", "ngspice")
               if shutil.which(tool) is None]
    if missing:
        pytest.fail("missing tools on PATH: " + ", ".join(missing))

    build = subprocess.run(["make", "-f", "rtl/Makefile.inc", "rtl"],
                           cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0 or not VVP.is_file():
        pytest.fail("building sar_ctrl.vvp failed:\n"
                    + build.stdout + build.stderr)

    # The run folder and the project's path both hold capitals, because
    # ngspice lowercases the deck and a clone may sit under such a folder.
    # ngspice does not expand $ROOT itself.
    work = tmp_path_factory.mktemp("cosim") / "CosimRun"
    work.mkdir()
    clone = work.parent / "ProjectClone"
    clone.symlink_to(ROOT, target_is_directory=True)
    deck = work / DECK.name
    deck.write_text(DECK.read_text().replace("$ROOT", str(clone)))

    try:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=work,
                             capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired:
        pytest.fail("ngspice did not finish cosim_frame.sp within 60 s")
    log = run.stdout + run.stderr
    (work / "ngspice.log").write_text(log)

    problems = [line for line in log.splitlines()
                if any(word in line.lower() for word in DECK_ERRORS)]
    if run.returncode != 0 or problems:
        pytest.fail(f"cosim_frame.sp failed (exit {run.returncode}):\n"
                    + "\n".join(problems or log.splitlines()[-30:]))

    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if "dout_3" not in values:
        pytest.fail("cosim_frame.sp printed no figures:\n"
                    + "\n".join(log.splitlines()[-30:]))
    return values


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def test_outputs_low_in_power_down(figures):
    assert figures["pd_max_out"] == 0, \
        f"an output left 0 V while PD was high ({figures['pd_max_out']} V)"


def test_first_valid_after_release(figures):
    assert 550 <= figures["first_valid_ns"] <= 700, \
        f"first VALID {figures['first_valid_ns']} ns after release"


def test_track_phase(figures):
    assert figures["track_ns"] == pytest.approx(3.5 * 31.25, abs=1.0)


@pytest.mark.parametrize("frame", [1, 2, 3])
def test_one_frame(figures, frame):
    decisions = PATTERN[frame - 1]
    word = switch_word(decisions)

    assert figures[f"cmpclk_pulses_{frame}"] == 11
    assert figures[f"valid_pulses_{frame}"] == 1
    assert figures[f"track_word_{frame}"] == 0, "DP/DN not cleared for tracking"
    assert figures[f"fed_code_{frame}"] == weighted_sum(decisions), \
        "deck stimulus differs from PATTERN"
    assert figures[f"dp_word_{frame}"] == word
    assert figures[f"dn_word_{frame}"] == 1023 - word
    assert figures[f"dout_{frame}"] == weighted_sum(decisions)


def test_no_stray_pulses(figures):
    assert figures["cmpclk_pulses"] == 33
    assert figures["valid_pulses"] == 3
