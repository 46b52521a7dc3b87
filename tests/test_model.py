# ----------------------------------------------------------------------------
# test_model.py   known answers for the converter model and its FFT
# ----------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import converter  # noqa: E402
import search  # noqa: E402
from spectrum import CYCLES, RECORD, SpectrumError, coherent_sine, sndr_sfdr  # noqa: E402

LSB = 0.8 / 512


def ideal_parameters(alpha=1.0, offset=0.0, noise=0.0):
    steps = search.ideal_steps(0.8, alpha)
    zeros = np.zeros(len(search.JUMPS))
    return blocks.Parameters(
        steps_p=steps, steps_n=steps.copy(), cross_p=zeros, cross_n=zeros.copy(),
        held_p=0.4, held_n=0.4,
        offset_cm=np.array([0.0, 0.4]), offset=np.array([offset, offset]),
        noise_cm=np.array([0.0, 0.4]), noise_rms=np.array([noise, noise]),
        ctop_p=1.2e-12, ctop_n=1.2e-12, temp_k=300.0, vref=0.8,
        sampler_p=np.zeros(len(blocks.SAMPLER_TERMS)), sampler_n=np.zeros(len(blocks.SAMPLER_TERMS)),
    )


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
def test_harmonic_sets_sfdr_and_sndr():
    record = coherent_sine(1.0) + 1e-3 * coherent_sine(1.0, cycles=3 * CYCLES % RECORD)
    sndr, sfdr = sndr_sfdr(record)
    assert sfdr == pytest.approx(60.0, abs=0.01)
    assert sndr == pytest.approx(60.0, abs=0.01)


def test_white_noise_sets_sndr():
    rng = np.random.default_rng(7)
    record = coherent_sine(1.0) + rng.normal(0, 1e-3, RECORD)
    sndr, _ = sndr_sfdr(record)
    expected = 10 * np.log10(0.5 / 1e-6)
    assert sndr == pytest.approx(expected, abs=0.3)


def test_dc_is_not_noise():
    plain = sndr_sfdr(coherent_sine(1.0) + 1e-3 * coherent_sine(1.0, cycles=11))
    shifted = sndr_sfdr(coherent_sine(1.0) + 1e-3 * coherent_sine(1.0, cycles=11) + 0.7)
    assert shifted == pytest.approx(plain, abs=1e-6)


def test_wrong_bin_and_garbled_records_fail():
    with pytest.raises(SpectrumError):
        sndr_sfdr(coherent_sine(1.0), cycles=CYCLES + 1)
    broken = coherent_sine(1.0)
    broken[100] = np.nan
    with pytest.raises(SpectrumError):
        sndr_sfdr(broken)
    with pytest.raises(SpectrumError):
        sndr_sfdr(coherent_sine(1.0)[:-1])
    with pytest.raises(SpectrumError):
        sndr_sfdr(coherent_sine(1.0), cycles=RECORD // 2)


# ----------------------------------------------------------------------------
# Converter
# ----------------------------------------------------------------------------
def test_ideal_converter_reaches_ten_bits():
    sndr, sfdr, codes = converter.sine_test(ideal_parameters(), noise=False)
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.5)
    assert sfdr > 70
    assert codes.min() >= 0 and codes.max() <= 1023


def test_comparator_noise_costs_what_it_adds():
    quiet, _, _ = converter.sine_test(ideal_parameters(), noise=False)
    noisy, _, _ = converter.sine_test(ideal_parameters(noise=0.6e-3))
    signal = (0.8 * 10 ** (-1 / 20) / LSB) ** 2 / 2
    expected = 10 * np.log10(signal / (signal / 10 ** (quiet / 10) + (0.6e-3 / LSB) ** 2))
    assert noisy == pytest.approx(expected, abs=0.4)


def test_offset_sign_and_gain_from_alpha():
    mid = converter.convert([0.4], [0.4], ideal_parameters(), noise=False)[0]
    raised = converter.convert([0.4], [0.4], ideal_parameters(offset=10 * LSB), noise=False)[0]
    assert mid - raised == pytest.approx(10, abs=1)
    span = converter.convert([0.775, 0.025], [0.025, 0.775], ideal_parameters(alpha=0.95), noise=False)
    assert (span[0] - span[1]) * LSB / 1.5 == pytest.approx(1 / 0.95, abs=0.003)


def test_sides_agree_with_differential_search():
    levels = np.random.default_rng(3).uniform(-0.78, 0.78, 4001)
    steps = search.ideal_steps(0.8, 0.96)
    _, expected = search.convert(levels, steps, steps)
    _, codes = search.convert_sides(0.4 + levels / 2, 0.4 - levels / 2, steps, steps)
    assert np.array_equal(codes, expected)


def test_cross_pull_lowers_the_other_plate():
    steps = search.ideal_steps(0.8, 1.0)
    pull = np.full(len(search.JUMPS), 0.5 * LSB)
    _, plain = search.convert_sides([0.45], [0.35], steps, steps)
    _, pulled = search.convert_sides([0.45], [0.35], steps, steps, cross_p=pull)
    assert pulled[0] > plain[0]


def test_kick_follows_the_units_pulled_down():
    # With the kick at 1 LSB for every 100 units that P has pulled down beyond
    # N, an input just under the first jump sends decision 2 to the N side:
    # after decision 1 P has 209 units down, and the kick lifts the 0.5 LSB
    # left on TOPP less TOPN above zero no longer.
    steps = search.ideal_steps(0.8, 1.0)
    level = steps[0] + 0.5 * LSB
    plain, _ = search.convert_sides([0.4 + level / 2], [0.4 - level / 2], steps, steps)
    kicked, _ = search.convert_sides([0.4 + level / 2], [0.4 - level / 2], steps, steps, kick=(0.0, -LSB / 100))
    assert plain[0, 0] and kicked[0, 0]
    assert plain[1, 0] and not kicked[1, 0]


def test_kick_at_balance_acts_as_an_offset():
    levels = np.random.default_rng(5).uniform(-0.7, 0.7, 2001)
    steps = search.ideal_steps(0.8, 0.95)
    _, shifted = search.convert_sides(0.4 + levels / 2, 0.4 - levels / 2, steps, steps, kick=(2 * LSB, 0.0))
    _, expected = search.convert_sides(0.4 + (levels + 2 * LSB) / 2, 0.4 - (levels + 2 * LSB) / 2, steps, steps)
    assert np.array_equal(shifted, expected)


def test_kick_comes_from_the_step_and_kick_runs():
    # the kick run's evaluation after weight 7 is that of cycle 13, kick7
    at_balance, per_unit = blocks.kick_from({"kick0": 0.2e-3}, {"kick0": 0.4e-3},
                                            {"kick6": 9.9, "kick7": -4.3e-3, "kick8": 9.9})
    assert at_balance == pytest.approx(0.3e-3)
    assert per_unit * sum(search.JUMPS[:blocks.KICK_WEIGHTS]) == pytest.approx(-4.6e-3)
    with pytest.raises(blocks.BlockError, match="kick"):
        blocks.kick_from({"kick0": 0.0}, {"kick0": 0.0}, {"kick0": 0.0})


# ----------------------------------------------------------------------------
# Block results
# ----------------------------------------------------------------------------
def pattern_results(steps_p, steps_n, pull=0.0):
    results = {}
    for first_side in ("p", "n"):
        vp, vn = [0.4], [0.4]
        for k, side in enumerate(blocks.search_path(first_side)):
            if side == "p":
                vp.append(vp[-1] - steps_p[k])
                vn.append(vn[-1] - pull)
            else:
                vn.append(vn[-1] - steps_n[k])
                vp.append(vp[-1])
        # the held plates are read before the edge of cycle 7, result vp1
        results[first_side] = {**{f"vp{n + 1}": value for n, value in enumerate(vp)},
                               **{f"vn{n + 1}": value for n, value in enumerate(vn)}}
    return results


def test_steps_come_back_per_side():
    steps_p = search.ideal_steps(0.8, 0.95) * 1.01
    steps_n = search.ideal_steps(0.8, 0.94)
    results = pattern_results(steps_p, steps_n, pull=1e-3)
    found_p, found_n, cross_p, cross_n, held_p, _ = blocks.steps_from_patterns(results["p"], results["n"])
    assert np.allclose(found_p, steps_p) and np.allclose(found_n, steps_n)
    assert np.allclose(cross_p, 1e-3) and np.allclose(cross_n, 0)
    assert held_p == pytest.approx(0.4)


def test_missing_step_fails():
    results = pattern_results(search.ideal_steps(), search.ideal_steps())
    del results["n"]["vp4"]
    with pytest.raises(blocks.BlockError):
        blocks.steps_from_patterns(results["p"], results["n"])


def test_run_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(blocks.BlockError):
        blocks.Run.from_environment()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("fault", ["print v(nonexistent)", "echo result value nan"])
def test_failed_deck_fails(tmp_path, fault):
    deck = f"model: broken deck\nR1 a 0 1k\nV1 a 0 dc 1\n.control\nset num_threads=1\nop\n{fault}\n.endc\n.end\n"
    with pytest.raises(blocks.BlockError):
        blocks.run_deck(tmp_path, "broken", deck)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_unknown_subcircuit_fails(tmp_path):
    deck = "model: broken deck\nX1 a 0 nosuchcell\nV1 a 0 dc 1\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(blocks.BlockError):
        blocks.run_deck(tmp_path, "broken", deck)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_same_deck_is_run_once(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "DECK_RESULTS", tmp_path / "kept")
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    for folder in (first, second):
        (folder / "load.spice").write_text(f"* the load of {folder.name}\nR2 a 0 3k\n")
    deck = ("model: divider\nR1 b a 1k\nV1 b 0 dc 1\n.include {folder}/load.spice\n"
            ".control\nset num_threads=1\nop\necho result va $&v(a)\n.endc\n.end\n")
    once = blocks.run_deck(first, "divider", deck.format(folder=first))
    again = blocks.run_deck(second, "divider", deck.format(folder=second))
    assert once == again and abs(once["va"] - 0.75) < 1e-9
    assert "results of the same deck, run as" in (second / "divider.log").read_text()
    # another load is another deck
    (second / "load.spice").write_text("R2 a 0 1k\n")
    other = blocks.run_deck(second, "divider", deck.format(folder=second))
    assert abs(other["va"] - 0.5) < 1e-9


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_failed_deck_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "DECK_RESULTS", tmp_path / "kept")
    deck = "model: broken deck\nX1 a 0 nosuchcell\nV1 a 0 dc 1\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    for _ in range(2):
        with pytest.raises(blocks.BlockError):
            blocks.run_deck(tmp_path, "broken", deck)
    assert not list((tmp_path / "kept").glob("*.json"))


def test_nominal_header_is_the_same_for_every_sample(tmp_path):
    headers = []
    for sample in (1, 2):
        folder = tmp_path / f"s{sample}"
        folder.mkdir()
        header = folder / "header.spice"
        header.write_text(f"* tt sample {sample}\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n"
                          f".option seed={sample} reltol=1e-4 method=gear\n.temp 27\n")
        run = blocks.Run(folder=folder, header=header, netlist=header, temp=27, vref=0.8, vddd=1.2)
        headers.append(run.nominal_header().read_text())
    assert headers[0] == headers[1]
    assert "mos_tt\n" in headers[0] and "seed=1 reltol=1e-4" in headers[0]


# ----------------------------------------------------------------------------
# Sampler fit
# ----------------------------------------------------------------------------
def test_sampler_fit_recovers_its_terms():
    truth_p = np.array([-6e-3, -3.7e-3, 0.2e-3, 0.9e-3, -0.5e-3, -0.15e-3, 0.2e-3])
    truth_n = truth_p * 1.1
    (level_p, slope_p), (level_n, slope_n) = blocks.sampler_inputs(blocks.sampler_times())
    held_p = level_p + blocks.sampler_terms(level_p, slope_p) @ truth_p
    held_n = level_n + blocks.sampler_terms(level_n, slope_n) @ truth_n
    results = {**{f"hp{k}": value for k, value in enumerate(held_p)},
               **{f"hn{k}": value for k, value in enumerate(held_n)}}
    (found_p, rms_p), (found_n, rms_n) = blocks.sampler_from(results)
    assert np.allclose(found_p, truth_p, atol=1e-9) and np.allclose(found_n, truth_n, atol=1e-9)
    assert rms_p < 1e-9 and rms_n < 1e-9


def test_sampler_samples_spread_over_level_and_slope():
    (level, slope), _ = blocks.sampler_inputs(blocks.sampler_times()[1:])
    terms = blocks.sampler_terms(level, slope)
    assert np.linalg.cond(terms / np.abs(terms).max(axis=0)) < 40
    assert level.min() < 0.02 and level.max() > 0.78


def test_held_takes_the_pedestal_of_the_step_run():
    parameters = ideal_parameters()
    parameters.held_p = 0.395
    parameters.sampler_p = np.array([-6e-3, -4e-3, 0, 0, 0, 0, 0])
    held = parameters.held(np.array([0.4, 0.8]), np.zeros(2), "p")
    assert held == pytest.approx([0.395, 0.795 - 1.6e-3])


def test_missing_sampler_result_is_an_error():
    with pytest.raises(blocks.BlockError, match="sampler"):
        blocks.sampler_from({"hp1": 0.4})
