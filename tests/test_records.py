# ----------------------------------------------------------------------------
# test_records.py   known answers for the model's ramp and sweep records
# ----------------------------------------------------------------------------
import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import converter  # noqa: E402
import search  # noqa: E402
import spectrum  # noqa: E402

# tests/records.py already holds the name records, so the model's is loaded by path
_spec = importlib.util.spec_from_file_location("model_records", ROOT / "model" / "records.py")
records = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(records)

LSB = 0.8 / 512


def ideal_parameters():
    steps = search.ideal_steps(0.8, 1.0)
    zeros = np.zeros(len(search.JUMPS))
    return blocks.Parameters(
        steps_p=steps, steps_n=steps.copy(), cross_p=zeros, cross_n=zeros.copy(),
        held_p=0.4, held_n=0.4,
        offset_cm=np.array([0.0, 0.4]), offset=np.array([0.0, 0.0]),
        noise_cm=np.array([0.0, 0.4]), noise_rms=np.array([0.0, 0.0]),
        ctop_p=1.2e-12, ctop_n=1.2e-12, temp_k=300.0, vref=0.8,
        sampler_p=np.zeros(len(blocks.SAMPLER_TERMS)), sampler_n=np.zeros(len(blocks.SAMPLER_TERMS)),
    )


def saved_record(parameters):
    return {key: (value.tolist() if isinstance(value, np.ndarray) else value) for key, value in vars(parameters).items()}


def write_run(folder, text_of=None, corners=("tt",)):
    for corner in corners:
        path = records.parameter_file(folder, corner)
        path.parent.mkdir(parents=True)
        text = json.dumps(saved_record(ideal_parameters()), indent=1)
        path.write_text(text if text_of is None else text_of(text))
    return folder


# ----------------------------------------------------------------------------
# Ramp
# ----------------------------------------------------------------------------
def test_ideal_ramp_is_linear():
    linearity = records.ramp(ideal_parameters())
    assert linearity.missing.size == 0
    assert linearity.codes[0] == 1 and linearity.codes[-1] == 1022
    assert np.abs(linearity.dnl).max() < 0.01
    assert np.abs(linearity.inl).max() < 0.01
    assert linearity.width_v == pytest.approx(LSB, rel=1e-3)


# A first step 1 LSB too large on the P side lowers every code above
# mid-scale by one, so code 511 spans 2 LSB; on the N side code 512 does.
@pytest.mark.parametrize("side, wide", [("p", 511), ("n", 512)])
def test_wide_first_step_widens_one_code(side, wide):
    parameters = ideal_parameters()
    getattr(parameters, f"steps_{side}")[0] += LSB
    linearity = records.ramp(parameters, points_per_lsb=256)
    index = int(np.argmax(np.abs(linearity.dnl)))
    assert linearity.codes[index] == wide
    assert linearity.dnl[index] == pytest.approx(1.0, abs=0.02)
    assert np.abs(np.delete(linearity.dnl, index)).max() < 0.02
    assert linearity.missing.size == 0


def test_folds_give_count_drop_and_width():
    # falls at 2 -> 1 (one point below 2) and 5 -> 3 (two points below 5)
    codes = [0, 1, 2, 1, 2, 3, 5, 3, 4, 5, 6]
    assert records.folds_of(codes, 0.1 * LSB) == (2, 2, pytest.approx(0.2 * LSB))
    # reversed order: a falling ramp folds at every step
    assert records.folds_of(codes[::-1], 0.1 * LSB)[0] == 8
    assert records.folds_of(np.arange(10), LSB) == (0, 0, 0)


def test_ideal_ramp_has_no_folds():
    linearity = records.ramp(ideal_parameters(), points_per_lsb=64)
    assert (linearity.folds, linearity.drop, linearity.fold_v) == (0, 0, 0)


def test_missing_codes_are_counted_and_fail():
    parameters = ideal_parameters()
    parameters.steps_p[4] += LSB
    linearity = records.ramp(parameters, points_per_lsb=256)
    assert linearity.missing.size > 0
    assert np.all(linearity.dnl[linearity.missing - 1] == -1)
    row = records.ramp_rows({"tt": linearity})[0]
    assert row[1] == str(linearity.missing.size) and row[-1].startswith("FAIL")


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------
def test_saved_parameters_come_back(tmp_path):
    run = write_run(tmp_path / "run")
    loaded = records.load_corners(run, ["tt"])["tt"]
    assert isinstance(loaded.steps_p, np.ndarray) and isinstance(loaded.sampler_rms, tuple)
    assert np.array_equal(loaded.steps_n, ideal_parameters().steps_n)


def drop_key(text):
    record = json.loads(text)
    del record["sampler_p"]
    return json.dumps(record)


def short_steps(text):
    record = json.loads(text)
    record["steps_p"] = record["steps_p"][:-1]
    return json.dumps(record)


def not_finite(text):
    record = json.loads(text)
    record["offset"][1] = float("nan")
    return json.dumps(record)


def text_in_list(text):
    record = json.loads(text)
    record["cross_n"][2] = "0.0"
    return json.dumps(record)


@pytest.mark.parametrize("garble, reason", [
    (lambda text: text[: len(text) // 2], "not valid JSON"),
    (lambda text: text.replace(":", "=", 3), "not valid JSON"),
    (lambda text: "", "not valid JSON"),
    (drop_key, "missing key sampler_p"),
    (short_steps, "steps_p has 9 entries, 10 expected"),
    (not_finite, "non-finite value NaN"),
    (text_in_list, "cross_n holds an entry that is not a number"),
])
def test_garbled_parameter_file_fails(tmp_path, garble, reason):
    run = write_run(tmp_path / "run", garble)
    with pytest.raises(records.RecordError, match=reason) as caught:
        records.load_corners(run, ["tt"])
    assert str(records.parameter_file(run, "tt")) in str(caught.value)


def test_missing_corner_and_run_fail(tmp_path):
    run = write_run(tmp_path / "run")
    with pytest.raises(records.RecordError, match="ss_cold/model_parameters.json is missing"):
        records.load_corners(run, ["tt", "ss_cold"])
    with pytest.raises(records.RecordError, match="run folder .* is missing"):
        records.load_corners(tmp_path / "nothing", ["tt"])


def test_command_reports_a_truncated_file(tmp_path):
    run = write_run(tmp_path / "run", lambda text: text[:200])
    result = subprocess.run([sys.executable, str(ROOT / "model" / "records.py"), "ramp", "--run", str(run),
                             "--corners", "tt", "--out", str(tmp_path / "ramp.rst")], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("Error: records.py ramp: ")
    assert str(records.parameter_file(run, "tt")) in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "ramp.rst").exists()


# ----------------------------------------------------------------------------
# Frequency sweep
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cycles", records.CYCLE_COUNTS)
def test_sweep_record_puts_the_signal_in_its_bin(cycles):
    codes = records.sine_codes(ideal_parameters(), cycles, noise=False)
    power = spectrum.power_spectrum(codes)
    assert int(np.argmax(power[1:])) + 1 == cycles
    assert records.input_frequency(cycles) == pytest.approx(cycles * 2e6 / 4096)


def test_sweep_matches_the_sine_test():
    parameters = ideal_parameters()
    parameters.noise_rms = np.array([0.4e-3, 0.4e-3])
    sndr, sfdr, codes = converter.sine_test(parameters)
    assert np.array_equal(records.sine_codes(parameters, spectrum.CYCLES), codes)
    assert records.sweep(parameters, [spectrum.CYCLES])[spectrum.CYCLES] == pytest.approx((sndr, sfdr))


@pytest.mark.parametrize("cycles", [0, 2, 2048, 4095])
def test_sweep_takes_odd_counts_below_nyquist(cycles):
    with pytest.raises(records.RecordError):
        records.sine_codes(ideal_parameters(), cycles)


def test_low_sndr_is_listed():
    results = {"tt": {1: (57.0, 70.0), 21: (54.2, 66.0)}, "ff_hot": {1: (56.0, 71.0), 21: (55.5, 69.0)}}
    lines = records.sweep_fragment(Path("run"), results, 55.0)
    rows = [line.split() for line in lines if line[:2] in ("1 ", "21")]
    assert rows[0][-1] == "none" and rows[1][-1] == "tt"


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------
def test_document_takes_tables_of_its_own_run(tmp_path):
    ramp_table = tmp_path / "ramp.rst"
    sweep_table = tmp_path / "sweep.rst"
    ramp_table.write_text("\n".join(records.generated_note("ramp", Path("run")) + ["ramp table"]) + "\n")
    sweep_table.write_text("\n".join(records.generated_note("sweep", Path("other")) + ["sweep table"]) + "\n")
    with pytest.raises(records.RecordError, match="sweep"):
        records.document(Path("run"), ["tt"], ramp_table, sweep_table)
    sweep_table.write_text("\n".join(records.generated_note("sweep", Path("run")) + ["sweep table"]) + "\n")
    text = "\n".join(records.document(Path("run"), ["tt"], ramp_table, sweep_table))
    assert text.startswith(".. Generated by model/records.py document")
    assert "ramp table" in text and "sweep table" in text
