# =============================================================================
# blocks.py   block runs that set the model's parameters
# =============================================================================

import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from search import JUMPS, UNITS, convert, ideal_steps

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
PERIOD = 31.25e-9
OFFSET_COMMON_MODES = (0.4, 0.2, 0.0)   # evenly spaced, highest first
RESULT = re.compile(r"^result\s+(\w+)\s+(\S+)\s*$")
NOISE_NOT_RUN = "comparator noise not run"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
# Results of decks that went through, under a hash of the deck with the
# contents of its includes (see deck_key).
DECK_RESULTS = ROOT / "build/model/deck_results"


class BlockError(Exception):
    pass


# -----------------------------------------------------------------------------
# Run environment
# -----------------------------------------------------------------------------
@dataclass
class Run:
    """Where the decks of one corner and sample are written and what they include."""

    folder: Path
    header: Path
    netlist: Path
    temp: float
    vref: float
    vddd: float

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VREF", "SIGNOFF_VDDD"]
        if missing := [name for name in names if not os.environ.get(name)]:
            raise BlockError(f"not set: {', '.join(missing)}; run the bench through signoff")
        run = cls(
            folder=Path(os.environ["SIGNOFF_DIR"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            vref=float(os.environ["SIGNOFF_VREF"]),
            vddd=float(os.environ["SIGNOFF_VDDD"]),
        )
        for path in (run.header, run.netlist):
            if not path.is_file():
                raise BlockError(f"{path}: no such file")
        return run

    def nominal_header(self):
        """The run's header with the mismatch sections of the kit's libraries
        swapped for plain ones. Without them the seed draws nothing, so it is
        set to 1 and the title comment dropped: every sample of a corner then
        writes the same header, and runs its nominal decks from the same text."""
        lines = []
        for line in self.header.read_text().splitlines():
            if line.startswith("*"):
                continue
            if line.lower().startswith(".lib") and line.endswith("_mismatch"):
                line = line.removesuffix("_mismatch")
            if line.lower().startswith(".option"):
                line = re.sub(r"\bseed=\S+", "seed=1", line)
            lines.append(line)
        path = self.folder / "header_nominal.spice"
        path.write_text("\n".join(lines) + "\n")
        return path

    def preamble(self, title, header=None):
        stdcells = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        return "\n".join([
            title,
            f".include {header or self.header}",
            f".include {self.netlist}",
            f".include {stdcells}",
            "",
        ])


def deck_body(path):
    """A bench deck without its title line, the lines up to its .control section."""
    lines = Path(path).read_text().splitlines()[1:]
    if not any(line.strip().lower() == ".control" for line in lines):
        raise BlockError(f"{path}: no .control section")
    body = []
    for line in lines:
        if line.strip().lower() == ".control":
            break
        if line.strip().lower().startswith(".include"):
            continue
        body.append(line)
    return "\n".join(body)


def control_section(path):
    """The .control section of a bench deck, both markers included."""
    text = Path(path).read_text()
    match = re.search(r"^\.control\s*$.*?^\.endc\s*$", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BlockError(f"{path}: no .control section")
    return match.group(0)


def sar_core_definition():
    """blocks/sar_core.sp without its includes, since the run's netlist holds the blocks."""
    lines = (ROOT / "blocks/sar_core.sp").read_text().splitlines()
    return "\n".join(line for line in lines if not line.strip().lower().startswith(".include"))


# -----------------------------------------------------------------------------
# Running ngspice
# -----------------------------------------------------------------------------
def deck_key(text):
    """A hash of the deck's text with each included file replaced by a hash of
    its contents without comment lines, so that a deck that includes the same
    netlist from another run's folder, under another bench's title comment,
    has the same key."""
    digest = hashlib.sha256()
    for line in text.splitlines():
        match = INCLUDE.match(line.strip())
        if match and Path(match.group(1)).is_file():
            included = Path(match.group(1)).read_text(errors="replace").splitlines()
            body = "\n".join(entry for entry in included if not entry.lstrip().startswith("*"))
            line = ".include sha256:" + hashlib.sha256(body.encode()).hexdigest()
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def run_deck(folder, name, text):
    """Runs one deck and returns its 'result NAME VALUE' lines as a dict.

    ngspice gives the same results for the same deck, and signoff runs the
    model once for each corner and sample: the nominal decks (the noise deck
    at every sample of a corner, and every deck of model_agree against the
    nominal run of the model) come out the same many times over. So the
    results of a deck that went through are kept under its key, and a run
    with the same key, here or in another bench's folder, takes them and says
    where they came from. A lock on the key makes a second run wait for the
    first. A deck that fails is not kept, so every run that has it fails."""
    DECK_RESULTS.mkdir(parents=True, exist_ok=True)
    key = deck_key(text)
    kept = DECK_RESULTS / f"{key}.json"
    with open(DECK_RESULTS / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept.is_file():
            record = json.loads(kept.read_text())
            (folder / f"{name}.sp").write_text(text)
            (folder / f"{name}.log").write_text(f"results of the same deck, run as {record['log']}\n"
                                                 + "".join(f"result {k} {v!r}\n" for k, v in record["results"].items()))
            return record["results"]
        results = run_deck_once(folder, name, text)
        kept.write_text(json.dumps({"log": str(folder / f"{name}.log"), "results": results}))
        return results


def run_deck_once(folder, name, text):
    """Runs one deck in ngspice and returns its 'result NAME VALUE' lines."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    lines = log.read_text(errors="replace").splitlines()
    problems = [line for line in lines if re.search(r"\berror\b|interrupted|singular|timestep too small|not available", line, re.IGNORECASE)]
    if process.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit status {process.returncode}"
        raise BlockError(f"{log}: {detail}")
    results = {}
    for line in lines:
        if match := RESULT.match(line.strip()):
            value = float(match.group(2))
            if not math.isfinite(value):
                raise BlockError(f"{log}: {match.group(1)} is {match.group(2)}")
            results[match.group(1)] = value
    return results


def run_decks(folder, decks, jobs=2):
    """Runs {name: text} decks, at most `jobs` at a time."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_deck, folder, name, text) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def expect(results, name, keys):
    if missing := [key for key in keys if key not in results]:
        raise BlockError(f"deck {name} printed no {', '.join(missing)}")
    return np.array([results[key] for key in keys])


# -----------------------------------------------------------------------------
# Plain decks of benches/ filled through .param values
# -----------------------------------------------------------------------------
def bench_deck(run, path, title, values, header=None, definitions="", control=None):
    """A deck of benches/ with the run's includes ahead of it and the given
    .param values after its own, which they override; control, if given,
    stands for the deck's own .control section."""
    settings = "\n".join(f".param {name}={value}" for name, value in values.items())
    return run.preamble(title, header) + f"""
{definitions}

{deck_body(path)}

{settings}

{control or control_section(path)}
.end
"""


# -----------------------------------------------------------------------------
# DAC steps on sar_core in hold
# -----------------------------------------------------------------------------
# benches/core_hold.sp tracks its input until TRACK falls in cycle 5, then
# clocks the comparator from cycle 6 on and raises each DAC line at the time
# it is given. For the rising clock edge of cycle 6 + n it prints both top
# plates 0.3 ns before the edge (vpn, vnn) and the comparator's kick after it
# (kickn).
#
# The comparator's first evaluation after hold moves both top plates by about
# a millivolt, and the ones after it by microvolts, so the held values are
# taken after that evaluation and the first weight is switched a cycle later.
# As in a conversion, weight k is switched at the falling clock edge of
# cycle 5 + k and read just before the next rising edge, on the side that
# the search picks for a differential input just above zero, so
# every step is taken at about the top-plate voltages where a conversion near
# mid-scale uses it. The second run takes the mirror path, so the two runs
# give every weight of both sides. The first evaluation, on equal top plates
# with every weight at VREF, also gives the comparator's kick with both
# sides alike (see the kick deck below).
CORE_HOLD = ROOT / "benches/core_hold.sp"
FIRST_EDGE = 6


def search_path(first_side):
    """Side switched by each decision on the path of a mid-scale input."""
    decisions, _ = convert(1e-4 if first_side == "p" else -1e-4, ideal_steps(alpha=0.95), ideal_steps(alpha=0.95))
    return ["p" if high else "n" for high in decisions[:-1, 0]]


def hold_deck(run, title, raised, vinp, vinn, cycles, **settings):
    """benches/core_hold.sp with each DAC line of raised ({"dp3": time, ...})
    rising at its time, run to the rising clock edge of cycle `cycles`, with
    the deck's own .param values unless settings give others
    (charge_tol=1e-13, evaluations=1, ...)."""
    values = {"vinp": f"{vinp:.6g}", "vinn": f"{vinn:.6g}", "cycles": cycles}
    values.update({name: f"{value:g}" for name, value in settings.items()})
    values.update({f"t{name}": f"{edge * 1e9:.4f}n" for name, edge in raised.items()})
    return bench_deck(run, CORE_HOLD, title, values, definitions=sar_core_definition())


# The plates that the steps come from are large nodes, and a charge
# tolerance of 1e-13 C in place of 1e-14 C moved no step by more than 3 uV
# and the kick at balance by 1 % at tt, in half the time. With it, one or
# two of the 66 DAC-step runs of a sign-off stopped on 'timestep too small'
# with trouble at node vdda, fed through the pins' 0.5 ohm source, with or
# without 100 pF there. With 1 mohm and 100 pF none of the 66 stopped, and
# the steps moved by at most 1 uV at tt (design note 6.5).
CORE_CHARGE_TOL = 1e-13
CORE_VDDA_R = 1e-3
CORE_VDDA_DECAP = 100e-12


def core_deck(run, first_side):
    weights = len(JUMPS)
    path = search_path(first_side)
    raised = {f"d{path[k]}{k + 1}": (FIRST_EDGE + 1.5 + k) * PERIOD for k in range(weights)}
    return hold_deck(run, f"model: DAC steps of sar_core in hold, pattern {first_side}", raised, 0.4, 0.4,
                     FIRST_EDGE + 1 + weights, charge_tol=CORE_CHARGE_TOL, vdda_r=CORE_VDDA_R,
                     vdda_decap=CORE_VDDA_DECAP)


def steps_from_patterns(results_p, results_n):
    """Per-side steps, their pull on the other plate (volts) and held top plates.
    The plates before the edge of cycle 7 are the held ones, and weight k is
    read before the edge of cycle 8 + k."""
    weights = len(JUMPS)
    steps = {"p": np.zeros(weights), "n": np.zeros(weights)}
    cross = {"p": np.zeros(weights), "n": np.zeros(weights)}
    for first_side, results in (("p", results_p), ("n", results_n)):
        path = search_path(first_side)
        vp = expect(results, f"core_{first_side}", [f"vp{n + 1}" for n in range(weights + 1)])
        vn = expect(results, f"core_{first_side}", [f"vn{n + 1}" for n in range(weights + 1)])
        for k in range(weights):
            side = path[k]
            own, other = (vp, vn) if side == "p" else (vn, vp)
            steps[side][k] = own[k] - own[k + 1]
            cross[side][k] = other[k] - other[k + 1]
    held_p = (results_p["vp1"] + results_n["vp1"]) / 2
    held_n = (results_p["vn1"] + results_n["vn1"]) / 2
    return steps["p"], steps["n"], cross["p"], cross["n"], held_p, held_n


# -----------------------------------------------------------------------------
# The comparator's kick against the bottom-plate states
# -----------------------------------------------------------------------------
# As the comparator's tail turns on, the pair's channel charge lifts both top
# plates by 18 to 44 mV. A bottom plate held at VREF through its driver PMOS
# (0.8 V of gate drive) gives way to it more than one pulled to VSS through
# the NMOS, so a side with more units pulled down rises less, and the
# difference reaches the comparator with the held one (design note 4.9). It
# peaks about 0.2 ns into the evaluation and the drivers take most of it
# back by 0.5 ns, where the latch starts to regenerate on a few millivolts,
# so core_hold.sp takes its mean over those first 0.5 ns of each evaluation.
#
# The kick deck samples +0.75 V, near the top of the span, and takes the
# search as far as it goes on the P side: weights 1 to 7, 506 units, fall
# one a cycle and bring the plates back within a few millivolts, at about
# 25 mV of common mode. The evaluation after that gives the kick at that
# imbalance; the next ones gave the same to within 1 uV, so the deck stops
# there.
KICK_LEVEL = 0.75
KICK_WEIGHTS = 7
# The comparator evaluates in cycle 6, which settles the held plates, and
# then only in the cycle whose kick is read. The six decisions between them
# took most of the run's time; leaving them out moved that kick by 3.5 % at
# tt (-2.754 against -2.661 mV) and the nominal SNDR by 0.07 dB (design
# note 6.5).
KICK_EVALUATIONS = 1
KICK_UNITS = sum(JUMPS[:KICK_WEIGHTS])


def kick_deck(run):
    raised = {f"dp{k + 1}": (FIRST_EDGE + 0.5 + k) * PERIOD for k in range(KICK_WEIGHTS)}
    return hold_deck(run, "model: the comparator's kick with the P side pulled down", raised,
                     0.4 + KICK_LEVEL / 2, 0.4 - KICK_LEVEL / 2, FIRST_EDGE + KICK_WEIGHTS,
                     evaluations=KICK_EVALUATIONS, last_cycle=FIRST_EDGE + KICK_WEIGHTS)


def kick_from(results_p, results_n, results_kick):
    """Differential kick (V) with both sides alike, and its change for each
    unit that the P side has pulled to VSS beyond the N side."""
    at_balance = (expect(results_p, "core_p", ["kick0"])[0] + expect(results_n, "core_n", ["kick0"])[0]) / 2
    pulled = expect(results_kick, "kick", [f"kick{KICK_WEIGHTS}"])[0]
    return at_balance, (pulled - at_balance) / KICK_UNITS


# -----------------------------------------------------------------------------
# Sampler on a full-scale sine (R2-2)
# -----------------------------------------------------------------------------
# benches/sampler.sp tracks a 0.98 MHz full-scale differential sine with
# TRACK high for 109.375 ns as in sar_ctrl, with the comparator held in reset
# and every weight at VREF, so the top plates see the converter's whole load.
# Each held top plate is read 15 ns after TRACK falls, where the first
# decision starts, and its error against the source at the falling edge is
# fitted per side against level and slope. A frame is 7/12 of the sine's
# period (595 ns, against 500 ns in a conversion), so frames 1 to 12 sample
# it every 30 degrees: the seven terms of SAMPLER_TERMS are fitted over the
# whole ellipse of level and slope that the model uses. Frame 0 starts from
# rest and is left out (design note 6.5).
SAMPLER = ROOT / "benches/sampler.sp"
SAMPLER_FREQUENCY = 2007 / 4096 * 2e6
SAMPLER_AMPLITUDE = 0.4
SAMPLER_FRAMES = 12
SAMPLER_FRAME = 7 / 12 / SAMPLER_FREQUENCY
SAMPLER_TRACK = 109.375e-9
SAMPLER_FIRST_RISE = 100e-9
SAMPLER_FIRST_FALL = SAMPLER_FIRST_RISE + SAMPLER_TRACK
SAMPLER_READ = 15e-9


def sampler_times():
    """Falling TRACK edges of frames 0 to SAMPLER_FRAMES."""
    return SAMPLER_FIRST_FALL + SAMPLER_FRAME * np.arange(SAMPLER_FRAMES + 1)


def sampler_inputs(times):
    """Source levels (V) and slopes (V/us) of each side at the given times."""
    phase = 2 * np.pi * SAMPLER_FREQUENCY * (times - sampler_times()[1])
    level = SAMPLER_AMPLITUDE * np.sin(phase)
    slope = SAMPLER_AMPLITUDE * 2 * np.pi * SAMPLER_FREQUENCY * np.cos(phase) * 1e-6
    return (0.4 + level, slope), (0.4 - level, -slope)


def sampler_terms(level, slope):
    """The fitted terms of one side: x is the level from 0.4 V, s the slope in V/us."""
    x = np.asarray(level, dtype=float) - 0.4
    s = np.asarray(slope, dtype=float)
    return np.stack([np.ones_like(x), x, x**2, x**3, s, s * x, s * x**2], axis=-1)


SAMPLER_TERMS = ("1", "x", "x^2", "x^3", "s", "s x", "s x^2")


def sampler_deck(run):
    values = {
        "frames": SAMPLER_FRAMES,
        "frame": f"{SAMPLER_FRAME * 1e9:.6f}n",
        "track": f"{SAMPLER_TRACK * 1e9:.4f}n",
        "first_rise": f"{SAMPLER_FIRST_RISE * 1e9:.4f}n",
        "read": f"{SAMPLER_READ * 1e9:.4f}n",
        "frequency": f"{SAMPLER_FREQUENCY:.10g}",
        "amplitude": SAMPLER_AMPLITUDE,
    }
    return bench_deck(run, SAMPLER, "model: sampler of the switch pair on a 0.98 MHz full-scale sine", values)


def sampler_from(results):
    """Fitted held error (V) of each side, coefficients of SAMPLER_TERMS, and the fit's rms residual."""
    falls = sampler_times()[1:]
    frames = range(1, SAMPLER_FRAMES + 1)
    held_p = expect(results, "sampler", [f"hp{k}" for k in frames])
    held_n = expect(results, "sampler", [f"hn{k}" for k in frames])
    (level_p, slope_p), (level_n, slope_n) = sampler_inputs(falls)
    fits = []
    for held, level, slope in ((held_p, level_p, slope_p), (held_n, level_n, slope_n)):
        terms = sampler_terms(level, slope)
        coefficients, *_ = np.linalg.lstsq(terms, held - level, rcond=None)
        residual = held - level - terms @ coefficients
        fits.append((coefficients, float(np.sqrt(np.mean(residual**2)))))
    return fits


# -----------------------------------------------------------------------------
# Unit capacitor of the kit
# -----------------------------------------------------------------------------
# 512 units in parallel average the mismatch draw of the run.
def unit_deck(run, units=UNITS):
    lines = [f"XCu{index} top 0 cap_cmim w=1.15u l=1.15u" for index in range(units)]
    return run.preamble("model: mean cap_cmim unit of 1.15 um") + f"""
Vtest top 0 dc 0 ac 1
{chr(10).join(lines)}

.control
set num_threads=1
ac lin 1 1meg 1meg
let unit = -imag(i(vtest)) / (2 * pi * 1e6) / {units}
echo "result unit_f $&unit"
.endc
.end
"""


# -----------------------------------------------------------------------------
# Comparator offset against common mode
# -----------------------------------------------------------------------------
# benches/cmp_offset.sp at three common modes, from 0.4 V down to 0 V.
def offset_deck(run, common_modes=OFFSET_COMMON_MODES):
    values = {"cm_high": common_modes[0], "cm_low": common_modes[-1], "cm_points": len(common_modes)}
    return bench_deck(run, ROOT / "benches/cmp_offset.sp", "model: comparator offset against common mode", values)


# -----------------------------------------------------------------------------
# Comparator noise, an estimate from .noise
# -----------------------------------------------------------------------------
# benches/cmp_noise.sp, which prints its noise at 0.4 V and 0 V. It runs
# without mismatch, because its operating point needs a balanced latch and a
# mismatch sample leaves the latch decided at equal inputs.
COMPARATOR_GROUPS = {
    "pairs":   ("sg13_lv_pmos", {"inp", "inn"}, 16),
    "latches": ("sg13_lv_nmos", {"sp", "sn"}, 8),
    "resets":  ("sg13_lv_nmos", {"clkb"}, 2),
}


def comparator_devices(netlist):
    """Instance names of the comparator's input pair, latch and resets in a
    netlist, by model, gate and a drain or source on SP or SN. An extracted
    comparator names its devices by number, so the noise deck finds them here."""
    lines = []
    included = re.findall(r"^\.include\s+\"?([^\"\s]+)", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE)
    for path in [Path(netlist)] + [Path(name) for name in included]:
        text = path.read_text() if path.is_file() else ""
        match = re.search(r"^\.subckt\s+comparator\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if match:
            lines = match.group(0).splitlines()
            break
    if not lines:
        raise BlockError(f"{netlist}: no comparator subcircuit")
    found = {group: [] for group in COMPARATOR_GROUPS}
    for line in lines:
        words = [word for word in line.split("$")[0].lower().split() if "=" not in word]
        if len(words) < 6 or not words[0].startswith("x"):
            continue
        name, drain, gate, source, model = words[0], words[1], words[2], words[3], words[-1]
        for group, (wanted, gates, _) in COMPARATOR_GROUPS.items():
            if model == wanted and gate in gates and {drain, source} & {"sp", "sn"}:
                found[group].append(name)
    for group, (_, _, count) in COMPARATOR_GROUPS.items():
        if len(found[group]) != count:
            raise BlockError(f"{netlist}: {len(found[group])} comparator {group}, {count} expected")
    return found


def named_control(control, devices):
    """The noise deck's control section with the device lists of the netlist."""
    for group, names in devices.items():
        control, count = re.subn(rf"^set {group}\s*=.*$", f"set {group} = ( {' '.join(names)} )",
                                 control, flags=re.MULTILINE)
        if count != 1:
            raise BlockError(f"benches/cmp_noise.sp no longer sets {group}")
    control, count = re.subn(r"@n\.xdut\.xmln1\.", f"@n.xdut.{devices['latches'][0]}.", control)
    if count != 1:
        raise BlockError("benches/cmp_noise.sp no longer reads the latch threshold from xmln1")
    return control


NOISE = ROOT / "benches/cmp_noise.sp"


def noise_control(run):
    """The noise deck's control section with the devices of this run's
    netlist, and those devices by group."""
    devices = comparator_devices(run.netlist)
    return named_control(control_section(NOISE), devices), devices


def noise_deck(run):
    control, _ = noise_control(run)
    control = control.replace('echo "noise_cm04_mv = $&noise04_mv"', 'echo "result noise_cm04_mv $&noise04_mv"')
    control = control.replace('echo "noise_cm0_mv = $&noise0_mv"', 'echo "result noise_cm0_mv $&noise0_mv"')
    control = control.replace('echo "op_failures = $&bad"', 'echo "result op_failures $&bad"')
    if control.count("echo \"result ") != 3:
        raise BlockError("benches/cmp_noise.sp no longer prints noise_cm04_mv, noise_cm0_mv and op_failures")
    return bench_deck(run, NOISE, "model: comparator noise from .noise", {},
                      header=run.nominal_header(), control=control)


# -----------------------------------------------------------------------------
# All parameters of one corner and sample
# -----------------------------------------------------------------------------
@dataclass
class Parameters:
    """What the model takes from the blocks, in volts, farads and kelvin."""

    steps_p: np.ndarray
    steps_n: np.ndarray
    cross_p: np.ndarray
    cross_n: np.ndarray
    held_p: float
    held_n: float
    offset_cm: np.ndarray
    offset: np.ndarray
    noise_cm: np.ndarray
    noise_rms: np.ndarray
    ctop_p: float
    ctop_n: float
    temp_k: float
    vref: float
    sampler_p: np.ndarray
    sampler_n: np.ndarray
    sampler_rms: tuple = (0.0, 0.0)
    unit_f: float = 0.0
    kick_at_balance: float = 0.0
    kick_per_unit: float = 0.0
    notes: list = field(default_factory=list)

    def alpha(self, steps):
        return steps.sum() / (self.vref * (UNITS - 1) / UNITS)

    def ktc_rms(self, ctop):
        return math.sqrt(BOLTZMANN * self.temp_k / ctop)

    def held(self, level, slope, side):
        """Held top plate of one side (V) for a source level (V) and slope (V/us).

        The sampler run gives the shape of the held error against level and
        slope, and the DAC-step run the pedestal at 0.4 V, which holds the
        first comparator evaluation's kick as well; the constant term of the
        fit gives way to that pedestal.
        """
        coefficients, pedestal = (self.sampler_p, self.held_p) if side == "p" else (self.sampler_n, self.held_n)
        error = sampler_terms(level, slope) @ np.asarray(coefficients, dtype=float)
        return np.asarray(level, dtype=float) + error - coefficients[0] + pedestal - 0.4


def block_decks(run, noise=True):
    """The block decks of one run, longest first, so that two at a time finish
    together. The agreement with the transistors is taken without noise, so
    model_agree leaves the noise deck out (noise=False)."""
    decks = {"sampler": sampler_deck(run)}
    if noise:
        decks["noise"] = noise_deck(run)
    decks.update({
        "offset": offset_deck(run),
        "core_p": core_deck(run, "p"),
        "core_n": core_deck(run, "n"),
        "kick": kick_deck(run),
        "unit": unit_deck(run),
    })
    return decks


def measure(run, jobs=2):
    return parameters_from(run, run_decks(run.folder, block_decks(run), jobs=jobs))


def parameters_from(run, results):
    steps_p, steps_n, cross_p, cross_n, held_p, held_n = steps_from_patterns(results["core_p"], results["core_n"])
    if np.any(steps_p <= 0) or np.any(steps_n <= 0):
        raise BlockError(f"a DAC step is not positive: P {steps_p}, N {steps_n}")

    offsets = expect(results["offset"], "offset", [f"vos{index}" for index in range(len(OFFSET_COMMON_MODES))])
    order = np.argsort(OFFSET_COMMON_MODES)

    notes = []
    if "noise" in results:
        noise = results["noise"]
        if expect(noise, "noise", ["op_failures"])[0] != 0:
            raise BlockError("cmp_noise: the metastable operating point failed, so no noise estimate")
        noise_mv = expect(noise, "noise", ["noise_cm0_mv", "noise_cm04_mv"])
    else:
        noise_mv = np.zeros(2)
        notes.append(NOISE_NOT_RUN)

    unit_f = expect(results["unit"], "unit", ["unit_f"])[0]
    switched = (UNITS - 1) * unit_f
    (sampler_p, rms_p), (sampler_n, rms_n) = sampler_from(results["sampler"])
    kick_at_balance, kick_per_unit = kick_from(results["core_p"], results["core_n"], results["kick"])
    return Parameters(
        steps_p=steps_p,
        steps_n=steps_n,
        cross_p=cross_p,
        cross_n=cross_n,
        held_p=held_p,
        held_n=held_n,
        offset_cm=np.array(OFFSET_COMMON_MODES)[order],
        offset=offsets[order],
        noise_cm=np.array([0.0, 0.4]),
        noise_rms=noise_mv * 1e-3,
        ctop_p=run.vref * switched / steps_p.sum(),
        ctop_n=run.vref * switched / steps_n.sum(),
        temp_k=run.temp + 273.15,
        vref=run.vref,
        sampler_p=sampler_p,
        sampler_n=sampler_n,
        sampler_rms=(rms_p, rms_n),
        unit_f=unit_f,
        kick_at_balance=kick_at_balance,
        kick_per_unit=kick_per_unit,
        notes=notes,
    )


# -----------------------------------------------------------------------------
# DC set on transistors
# -----------------------------------------------------------------------------
# benches/adc_dc.sp with its includes spliced in, and the logic's compiled
# model linked into the run folder under a lower-case name, because ngspice
# lowers the case of the deck's paths.
def dc_set_deck(run):
    logic = ROOT / "build/rtl/sar_ctrl.vvp"
    if not logic.is_file():
        raise BlockError(f"{logic}: no compiled logic; run make rtl")
    link = run.folder / "sar_ctrl.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(logic)

    converter_text = (ROOT / "benches/converter.inc").read_text()
    if "$ROOT/build/rtl/sar_ctrl.vvp" not in converter_text:
        raise BlockError("benches/converter.inc no longer loads $ROOT/build/rtl/sar_ctrl.vvp")
    converter_text = converter_text.replace("$ROOT/build/rtl/sar_ctrl.vvp", "./sar_ctrl.vvp")
    converter_text = "\n".join(line for line in converter_text.splitlines() if not line.strip().lower().startswith(".include"))

    return run.preamble("model: the DC set of adc_dc on transistors") + f"""
{sar_core_definition()}

{(ROOT / "benches/adc_dc_input.inc").read_text()}

{deck_body(ROOT / "benches/adc_dc.sp")}

{converter_text}

{control_section(ROOT / "benches/adc_dc.sp")}
.end
"""
