#!/usr/bin/env python3
# =============================================================================
# stress.py   converter stress set, run outside CI
# =============================================================================
"""Runs the adc_dc deck on the seeded levels of tests/cases/stress_levels.txt,
one nine-frame run a line at its corner, and prints whether each run went
through, its time and its codes."""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import adc_dc_post  # noqa: E402
import dc_levels  # noqa: E402

LEVELS = ROOT / "tests/cases/stress_levels.txt"
DECK = ROOT / "benches/adc_dc.sp"
STOP = re.compile(r"timestep too small", re.IGNORECASE)


class StressError(Exception):
    pass


def read_runs(path=LEVELS):
    """[(name, corner, [level, ...]), ...] from the stress set's file."""
    runs = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) < 3:
            raise StressError(f"{path}:{number}: needs a name, a corner and levels")
        try:
            levels = [float(word) for word in text[2:]]
        except ValueError:
            raise StressError(f"{path}:{number}: not a level in {line!r}") from None
        runs.append((text[0], text[1], levels))
    if not runs:
        raise StressError(f"{path}: no runs")
    return runs


# -----------------------------------------------------------------------------
# Decks and configuration
# -----------------------------------------------------------------------------
def stress_deck(levels):
    """benches/adc_dc.sp with the run's levels in place of the DC set."""
    text = DECK.read_text()
    sources = "\n".join([
        f".param frames={len(levels)} first_frame={dc_levels.FIRST_FRAME_NS}n",
        f"Vinp inp_source VSS PWL({dc_levels.pwl(levels, 1)})",
        f"Vinn inn_source VSS PWL({dc_levels.pwl(levels, -1)})",
    ])
    for include, replacement in ((".include adc_dc_input.inc", sources),
                                 (".include converter.inc", f".include {ROOT}/benches/converter.inc")):
        if include not in text:
            raise StressError(f"{DECK}: no line {include!r}")
        text = text.replace(include, replacement)
    return text


def write_configuration(folder, runs):
    decks = folder / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    lines = ['include = "signoff/descentsar.toml"', ""]
    for name, _, levels in runs:
        (decks / f"{name}.sp").write_text(stress_deck(levels))
        lines += ["[[bench]]", f'name    = "stress_{name}"',
                  f'deck    = "{decks / f"{name}.sp"}"', "minutes = 30", ""]
    configuration = folder / "stress.toml"
    configuration.write_text("\n".join(lines))
    return configuration


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def outcome(run_log, record):
    """'ran', 'stopped' (timestep too small) or 'failed'."""
    text = run_log.read_text(errors="replace") if run_log.is_file() else ""
    if STOP.search(text):
        return "stopped"
    if not record.is_file():
        return "failed"
    return "ran"


def run_one(configuration, folder, name, corner):
    out = folder / "runs" / name
    log = folder / "runs" / f"{name}.log"
    out.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(log, "w") as output:
        process = subprocess.Popen(["signoff", "sim", str(configuration), f"stress_{name}", "--corner", corner,
                                    "--samples", "0", "--out", str(out)], cwd=ROOT, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    bench = out / "spec" / f"stress_{name}" / corner
    state = outcome(bench / "run.log", bench / adc_dc_post.RECORD_NAME)
    codes = []
    if state == "ran":
        try:
            codes = [code for _, code in adc_dc_post.frame_codes(adc_dc_post.read_record(bench / adc_dc_post.RECORD_NAME))]
        except adc_dc_post.RecordError:
            state = "failed"
    return {"name": name, "corner": corner, "state": state, "wall": wall,
            "cpu": usage.ru_utime + usage.ru_stime, "codes": codes}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=ROOT / "build/stress")
    parser.add_argument("--only", nargs="*", help="run names to run, all when left out")
    arguments = parser.parse_args()
    try:
        runs = read_runs()
    except StressError as error:
        print(f"Error: stress: {error}", file=sys.stderr)
        return 1
    if arguments.only:
        runs = [run for run in runs if run[0] in arguments.only]
    folder = arguments.out.resolve()
    configuration = write_configuration(folder, runs)

    print(f"{'run':12s} {'corner':8s} {'state':8s} {'wall s':>7s} {'cpu s':>7s}  codes", flush=True)
    results = []
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(run_one, configuration, folder, name, corner) for name, corner, _ in runs]
        for future in as_completed(futures):
            result = future.result()
            results.append(result)
            codes = " ".join(f"{code:4d}" for code in result["codes"])
            print(f"{result['name']:12s} {result['corner']:8s} {result['state']:8s} {result['wall']:7.0f} "
                  f"{result['cpu']:7.0f}  {codes}", flush=True)

    stopped = sum(result["state"] == "stopped" for result in results)
    failed = sum(result["state"] == "failed" for result in results)
    print(f"runs {len(results)}, stopped {stopped}, failed otherwise {failed}, "
          f"cpu {sum(result['cpu'] for result in results):.0f} s")
    return 0 if stopped == failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
