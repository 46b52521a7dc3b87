# descentsar

descentsar is a fully differential 10-bit, 2 MS/s successive-approximation ADC
hard macro on IHP SG13G2. Each sample is resolved in 11 comparisons by the
generalized non-binary search on a redundant capacitor DAC under monotonic
switching, and the conversion logic sums the 11 decisions with fixed weights
into the 10-bit code, which corrects the decision errors that the redundancy
covers. It runs from a 32 MHz clock and a 0.8 V reference on 1.14 to 1.26 V,
from -40 to 85 C. Full scale is 1.6 Vpp differential at 0.4 V common mode
(1 LSB = 1.5625 mV); the span that maps onto codes 0 to 1023 is about
1.51 Vpp, and inputs beyond it give code 0 or 1023 (doc/datasheet.rst,
section 4).

## 1. Block diagram

```
   VINP --[bootstrap_switch]--+-- TOPP --------------+
                              |                      |   +-------------+
                       [cdac P: 10 weights + dummy]  +-->| comparator  |--> OUTP/OUTN
                        bottom plates <- dac_driver  |   | PMOS pair,  |        |
   VINN --[bootstrap_switch]--+-- TOPN --------------+   | NOR latch   |        |
                              |                          +------^------+        |
                       [cdac N: 10 weights + dummy]             | CMPCLK        |
                        bottom plates <- dac_driver             |               v
   CLK, PD ----------> sar_ctrl (SystemVerilog): frame, TRACK, CMPCLK, DP/DN, weighted sum --> DOUT[9:0], VALID
```

The jumps are 209, 147, 76, 40, 20, 8, 6, 3, 1 and 1 units of 2.2 fF with a
unit dummy, 512 units a side, and the decision weights are 418, 294, 152, 80,
40, 16, 12, 6, 2, 2 and 1.

| Block | File | Function |
|---|---|---|
| bootstrap_switch | blocks/bootstrap_switch.sp, layout/bootstrap_switch.py | thick-oxide NMOS sampling switch with its gate boosted by VDDA, charging stopped in power-down, drawn with its boosted-gate devices in an isolated p-well |
| cdac | blocks/cdac.sp (typed out by blocks/cdac.py), layout/cdac.py | one DAC side of 1.15 um square cap_cmim units with its drivers, drawn as a 32 by 16 common-centroid array with a dummy ring |
| dac_driver | blocks/dac_driver.sp, layout/dac_driver.py | bottom-plate inverter on the VREF rail, sized with its weight, drawn as one finger by the cdac script's driver function |
| comparator | blocks/comparator.sp, layout/comparator.py | PMOS-input dynamic latch, evaluating while CLK is high, with a NOR SR latch, drawn with a common-centroid pair and a cross-quad latch |
| sar_core | blocks/sar_core.sp | both sides, the comparator, kit interface cells and the wire loads that are not drawn |
| sar_ctrl | rtl/sar_ctrl.sv | 16-cycle frame, monotonic switching, weighted sum, power-down |
| model | model/ | Python model of errors and noise, with its parameters from block runs at the corner and seed of its run |

The logic has a self-checking Icarus testbench (benches/logic/) that checks
every frame against the model's search, a reset test, and a Verilator lint
in the tests. flow/ takes sar_ctrl through the stock OpenROAD flow for
ihp-sg13g2 at the slow and fast corners with a 5 % derate and 32 MHz.

The comparator leaves out the cross-coupled PMOS stage of the StrongARM,
because the full StrongARM drifted by 7 to 18 mV with common mode in three
recorded sizings, and by 11 to 16 mV in a fourth with 60 um2 of cross PMOS
a side (doc/design_notes.rst, note 4.5). The sizes of the
comparator come from the gm/ID and latch tables in sizing/gmid_lv.txt, which
sizing/gmid.py makes from the kit models, and its input pair of eight 2.6 by
0.5 um devices a side from the noise estimate of note 4.10, which weights
each device's noise by the time that it acts on the decision.

## 2. Results

Every figure below comes from the sign-off part of one clean-clone CI run
(`bash .ci/run`, which calls `signoff run signoff/descentsar.toml -j 8`) of
commit c9a2488 (2026-12-26), at the three locked corners (tt: 1.2 V, 27 C;
ss_cold: 1.14 V, -40 C; ff_hot: 1.26 V, 85 C), with five fixed-seed
mismatch samples of the DC set at tt, twenty of the comparator and ten of
the model at each corner. Every transistor row simulates the drawn blocks:
the cdac sides, their drivers and the comparator from signoff's extraction
(capacitance only), the switch from Magic's extraction with its isolated
well's junction added (layout/extract.py, design note 5.6), and the kit's
interface cells from the kit's own layout, extracted. Only the routes
between the blocks keep their wire-load estimates in sar_core, because the
core is not drawn as one piece yet. signoff therefore prints "met" without
"on the schematic" for these rows.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| convert_tt, DC set at typical (adc_dc.max_dev_lsb) | at most 3 LSB | 0.83 LSB | tt | every block extracted | met |
| dc_linearity, DC set at every corner | at most 3 LSB | 1.00 LSB | ff_hot (0.83 tt, 0.77 ss_cold) | every block extracted | met |
| dc_linearity_mismatch, five seeds | at most 3 LSB | 1.00 LSB | tt sample 4 | every block extracted | met |
| power, VDDA and VREF at 2 MS/s (adc_dc.power_uw) | at most 40 uW | 26.1 uW | tt (23.7 ss_cold, 31.7 ff_hot) | every block extracted | met |
| pd_current, VDDA and VREF in power-down (adc_wake.ipd_na) | at most 500 nA | 304 nA | ff_hot | every block extracted | met |
| wake_time, release to the first code within 3 LSB | at most 1000 ns | 594 ns | every corner | every block extracted | met |
| wake_one_period (stretch) | at most 500 ns | 594 ns | every corner | every block extracted | missed, gates nothing |
| input_range_vpp, span of codes 0 to 1023 from the DC set's end codes | at least 1.6 Vpp | 1.496 Vpp | ff_hot (1.506 tt, 1.516 ss_cold) | every block extracted | missed, out of reach after three recorded attempts |
| over_range_codes, frames at -0.8 V and +0.8 V not at code 0 and 1023 | 0 | 0 | every corner | every block extracted | met |
| cmp_offset_cm, offset change from 0.4 V to 0 V common mode, 20 seeds | at most 1.2 mV | 0.988 mV | ff_hot sample 8 | extracted comparator | met |
| cmp_offset_cm_3sigma (stretch) | at most 1.2 mV | 0.754 mV | tt | extracted comparator | met |
| cmp_reset_equal, reset phases with OUTP equal to OUTN | 0 | 0 | every corner | extracted comparator | met |
| cmp_noise, input-referred noise, weighted estimate from .noise at the comparator's own offset | at most 0.6 mV rms | 0.582 mV | ff_hot (0.508 tt, 0.425 ss_cold) | extracted comparator | met, 3 % under the limit (design note 5.7) |
| cmp_delay, 0.16 mV input, -40 C and 85 C | at most 3 ns | 2.92 ns | ss_cold at 85 C | extracted comparator | met, 3 % under the limit (design note 5.7) |
| dac_settle_time, largest jump to 0.25 LSB, VREF included | at most 15.6 ns | 4.25 ns | ss_cold | extracted array | met |
| core_settle_time, every jump of sar_core in hold | at most 15.6 ns | 6.57 ns | ss_cold | every block extracted | met |
| switch_track_error, held differential error of the switch pair | at most 0.8 mV | 0.404 mV | ff_hot | drawn switches with their well junction | met |
| switch_hold_leak, VIN 0.8 V, top plate 0 V | at most 1 nA | 0.086 nA | ff_hot | drawn switch with its well junction | met |
| switch_pd_current, the pair in power-down | at most 120 nA | 85.3 nA | ff_hot | drawn switches with their well junction | met |
| switch_overstress, largest voltage across two device terminals, PD raised in tracking included | at most 1 VDDA | 1.083 VDDA | ss_cold (1.066 tt, 1.059 ff_hot) | drawn switches with their well junction | missed, out of reach after three recorded attempts |
| offset (untrimmed, reported) | none | 0 LSB | every corner (-1 to +1.5 LSB over the seeds) | every block extracted | reported |
| gain_error (untrimmed, reported) | none | 6.23 % | tt (5.58 % ss_cold, 6.99 % ff_hot) | every block extracted | reported |
| dac_area, one drawn cdac side (reported) | none | 6902 um2 | bounding box | drawn array | reported |
| sndr_model, -1 dBFS at 0.98 MHz, ten seeds | at least 55 dB | 56.21 dB | ff_hot sample 1 (58.32 best) | model on the extracted blocks | met |
| sndr_model_nominal, no samples | at least 55 dB | 56.59 dB | ff_hot (57.27 tt, 57.92 ss_cold) | model on the extracted blocks | met |
| sfdr_model (stretch) | at least 70 dB | 69.58 dB | ff_hot (74.28 tt, 71.91 ss_cold) | model on the extracted blocks | missed at ff_hot, gates nothing |
| model_agreement, DC set codes against transistors | at most 2 LSB | 1 LSB | every corner | model against the extracted blocks | met |
| dc_levels_placed, DC-set pairs that miss the model's decision-4 threshold | 0 | 0 | every corner | model | met |
| logic_bench, failed checks of the self-checking testbench | 0 | 0 | 2593 frames | RTL in Icarus | met |
| logic_reset, unknown outputs around 139 power-down points | 0 | 0 | | RTL in Icarus | met |
| flow_violations, routing, antenna and DRC | 0 | 0 | routed sar_ctrl | OpenROAD flow | met |
| setup_slack, slow and fast corners, 5 % derate, 32 MHz | at least 0 ns | 6.81 ns | slow corner, output dp[3] | OpenROAD flow | met |
| hold_slack | at least 0 ns | 0.111 ns | fast corner | OpenROAD flow | met |
| logic_power (reported) | none | 197 uW | fast corner, default activity (130 uW slow) | OpenROAD flow | reported |

The drawn blocks cost margin on several rows against their schematics (CI
run of e1638c6): analog power rose from 18.4 to 26.1 uW at tt, mostly from
the comparator's wiring, which raised its energy a decision from 0.67 to
1.03 pJ; cmp_delay rose from 2.33 to 2.92 ns and cmp_noise from 0.471 to
0.582 mV, and seven routings of the comparator that were tried to win them
back are recorded in design note 5.7; the worst SNDR fell from 57.0 to
56.2 dB and SFDR at ff_hot from 71.2 to 69.6 dB, below the stretch row's
70 dB. switch_overstress improved from 1.085 to 1.083 VDDA.

The gain error is the top-plate attenuation alpha, 0.939 at tt from the
model's DAC steps. The top plate carries 1235 fF that switches and about
82 fF that does not: the comparator's input pair with its wiring (39.2 fF),
the route to it (an estimate of 20 fF), the array's sheet and dummy ring
(15.1 fF) and the switch with its wiring (7.6 fF). The datasheet gives that
table (section 4). With 512 units and the 0.8 V reference the codes span
2 alpha VREF, about 1.50 to 1.52 Vpp, short of the 1.6 Vpp of full scale,
and 1.6 Vpp would need under 5 fF of load that never switches (design note
1.10). Inputs beyond the span convert to 0 or 1023, as adc_range shows at
-0.8 V and +0.8 V.

Every leaf block is drawn by a short gdstk script in layout/ from the kit's
PCells, and its own configuration checks DRC, LVS and one row on the block
alone. The table below gives each block's size, the wiring capacitance that
its extraction adds on the nets that set accuracy and speed, and the verdict
of its configuration in the CI run named above.

| Block | Size | Area | Extraction adds | Configuration and row | Verdict |
|---|---|---|---|---|---|
| cdac, one side | 32 by 16 units with a dummy ring, bus channels and driver row | 6902 um2 | 125.1 fF unit wiring to the bottom plates, 15.1 fF TOP to VSS | signoff/cdac.toml, cdac_settle_time | SIGNOFF PASS |
| dac_driver, one finger | 3.60 x 10.90 um | 39.2 um2 | 1.3 fF on OUT | signoff/cdac.toml | SIGNOFF PASS |
| comparator | 22.30 x 44.90 um | 1001 um2 | 11.0 fF on INP and INN, 23.1 and 22.9 fF on SP and SN, 17.4 fF on the tail | signoff/comparator.toml, cmp_offset_cm_layout (0.0375 mV, at most 0.3) | SIGNOFF PASS |
| bootstrap_switch | 101.18 x 30.75 um | 3111 um2 | 2.1 fF on VOUT, 14.2 fF on the boosted gate, 11.2 fF on the bottom plate, and the isolated well's 100.2 fF junction | signoff/bootstrap_switch.toml, switch_track_error (0.374 mV, at most 0.8) | SIGNOFF PASS |

The drawn cdac side's 512 units take 3461 um2 at their 2.6 um pitch, of
which 677 um2 is MIM. The switch's isolated well needs a device that the
sign-off command's LVS refuses and Magic does not extract, so the switch's
schematic leaves it out and the converter runs take Magic's extraction with
the well's junction added (layout/extract.py, design note 5.6); the item
stays in signoff/pending with a reason that starts with 'tool:'.

The blocks were run at the crossings of the specified ranges (fast and slow
devices at 85 C and 1.14 V, fast at -40 C and 1.26 V, and devices against
passives) on an earlier state of the comparator and switch, from their
schematics, before they were drawn; doc/crossings.rst holds that table and
says what has changed since. It was not run again on the drawn blocks.

The model takes the per-side steps and alpha, the comparator's offset
against common mode and its noise (the weighted estimate of cmp_noise), the
kT/C of each side, the held error of each side fitted against level and
slope on a 0.98 MHz full-scale sine, and the comparator's differential kick
against the units that one side has pulled down beyond the other, all from
block runs at the corner and seed of its own run. Its decks are plain decks
in benches/ that it fills through .param values (sampler.sp, core_hold.sp,
cmp_offset.sp and cmp_noise.sp; design note 6.5). A deck whose text comes
out the same in another run, such as the noise deck, which runs without
mismatch at every sample of a corner, is run once and its results taken
from there (design note 6.5). The kick is a property
of the circuit that model_agree found: it meets a higher bottom-plate
impedance on plates held at VREF through the driver PMOS than on plates
pulled to VSS. 7 um PMOS fingers balance it, but with them the converter
stress set stopped as often as with 3 um (section 4), so the drivers stay
at 3 um and the model takes the kick from a run of its own (design notes
4.9, 1.11 and 6.4). `make model-records` writes the model's full-code ramp
(DNL, INL and the folds of the transfer) and SNDR against input frequency
at each corner into doc/model_records.rst with its plots, from the run
folders of a sign-off run; the committed records and plots were made from
the folders of the CI run named above (`make model-records
MODEL_RUN=/tmp/ci/main/build/signoff/descentsar`). Every row not met and
every part not built yet is listed in signoff/pending, which CI prints:
switch_overstress and input_range_vpp (both out of reach), the comparator
topology (the full StrongARM drifted 7 to 18 mV in three recorded sizings
and 11 to 16 mV in a fourth, design note 4.5, out of reach), and the
switch's isolation device, which the sign-off command cannot take (a
'tool:' row, design note 5.6).

doc/datasheet.rst is the macro's datasheet, doc/design_notes.rst keeps each
design failure with its cause and fix, and doc/design_review.rst the review
findings.

## 3. Set-up

The project needs ngspice 45 with d_cosim for Icarus, Icarus Verilog 13,
Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`,
KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with venv, and `signoff`, the project's sign-off command. `signoff` judges
every bench figure against the locked limits in
signoff/descentsar.limits.toml and the project's own rows. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failure is on the pending list.

Convert the DC set at the typical corner:

    make dc

Run the tests:

    make test

Both make build/venv first and install into it what the scripts and tests
import (requirements.txt: NumPy, pytest, gdstk and matplotlib). `make`
also draws every leaf block into build/layout/ (cdac, dac_driver,
comparator and bootstrap_switch), and writes the switch's netlist from
Magic's extraction with its isolated well (layout/extract.py). `make signoff` runs
every bench at every corner, `make flow` takes sar_ctrl through the
OpenROAD flow into build/flow (about 3 minutes on two threads),
`make -j3 crossings` runs the block benches at
the crossings of doc/crossings.rst, `make stress` runs the converter stress
set of section 4 (about 30 minutes with `make stress STRESS_JOBS=8` on eight
cores, about an hour at the default four), and `bash .ci/run` does
all of it but the crossings and the stress set from a clean clone as CI
does.

## 4. Benchmark

### 4.1 CI run time

Clean-clone CI runs (`bash .ci/run` under `/usr/bin/time`, empty HOME,
../shared beside the clone, 8 cores) took the times below. The run of
b4e5342 is the one before this work. Block runs for design note 6.5 shared
the machine during the run of 3a73dda; the later runs had it alone.

| Run | User and system CPU | Wall time | Signoff of descentsar |
|---|---|---|---|
| b4e5342 | 9940 + 88 s (167 core-minutes) | 24.6 min | SIGNOFF OPEN |
| 4235dae | 8398 + 61 s (141 core-minutes) | 19.9 min (signoff of descentsar 18.8 min) | SIGNOFF OPEN; cdac SIGNOFF PASS |
| b6d864f (a refactor of the model's bench after 4235dae; same figures) | 7972 + 57 s (134 core-minutes) | 18.9 min | SIGNOFF OPEN; cdac SIGNOFF PASS |
| 3a73dda (converter decks at xtrtol 7 and chgtol 1e-15, noise deck's edge at 0.6 ns) | 7759 + 60 s (130 core-minutes) | 18.5 min | SIGNOFF OPEN; cdac SIGNOFF PASS |
| 52323b2 (DAC-step runs at a charge floor of 1e-13 C, kick run clocked twice, identical decks run once) | 6526 + 54 s (110 core-minutes) | 15.5 min | SIGNOFF FAIL: 2 of 33 model runs stopped at node vdda |
| 7457fd7 (100 pF on VDDA in the DAC-step runs) | 6343 + 54 s (107 core-minutes) | 15.3 min | SIGNOFF FAIL: 1 of 33 model runs stopped at node vdda |
| e1638c6 (VDDA through 1 mohm with 100 pF in the DAC-step runs) | 6236 + 53 s (105 core-minutes) | 15.2 min (signoff of descentsar 14.0 min) | SIGNOFF OPEN; cdac SIGNOFF PASS |
| 066573d (documents only after e1638c6) | 6455 + 54 s (108 core-minutes) | 15.6 min (signoff of descentsar 14.4 min) | SIGNOFF OPEN; cdac SIGNOFF PASS |
| aa17abe (a refactor of hold_deck after 066573d; same decks) | 6781 + 59 s (114 core-minutes) | 16.6 min (signoff of descentsar 15.4 min) | SIGNOFF OPEN; cdac SIGNOFF PASS |
| cf1c9ef (every block drawn and extracted; comparator and switch configurations added) | 6523 + 73 s (110 core-minutes) | 17.4 min | SIGNOFF FAIL: fault pd_slip removed a probed net; cdac, comparator and bootstrap_switch SIGNOFF PASS |
| c9a2488 (pd_slip mended, sampler deck at a 3e-14 C charge floor, DC set inside the span) | 6238 + 71 s (105 core-minutes) | 16.6 min (signoff of descentsar 13.7 min) | SIGNOFF OPEN; cdac, comparator and bootstrap_switch SIGNOFF PASS |
| 623bdf6 (shared layout helpers, same geometry; comments and pending only otherwise) | 6426 + 71 s (108 core-minutes) | 17.2 min | SIGNOFF OPEN; cdac, comparator and bootstrap_switch SIGNOFF PASS; switch_overstress 1.084 against 1.083 VDDA, the switch's capacitors written in another order by Magic |

The runs of e1638c6, 066573d and aa17abe did the same work, the same decks
and the same 48 reused deck results, and took 105, 108 and 114
core-minutes, each bench about 5 % slower in the last. The extracted blocks
made each converter run about 12 % slower (one adc_dc run at tt took 212 s
of CPU against 189 s with the schematics of the switch and the comparator),
and the comparator's and the switch's configurations added about
1.5 core-minutes. The comparator offset deck's earlier clock edge (15 % less
a search step, the same offsets on the 20 seeds at tt) and the sampler deck's
charge floor (a sixth less a run) brought the run of c9a2488 to 105
core-minutes, and the run of 623bdf6 took 108. The aim of at most 110
core-minutes, which fits CI's 120 minutes on a 2-core machine, is met in
both, with the same spread of a few per cent between runs of the same work. Of the CPU, the eleven runs of the
DC set (adc_dc at three corners and five seeds, and model_agree at three
corners) take about 240 s each, and the 33 runs of the model about 55 s of
wall time each with their two decks at a time; the noise deck ran once a
corner, and model_agree and the model's nominal runs ran their 18 common
block decks once between them. Design note 6.5 gives what each
change of the model's decks saved, and design note 1.11 the converter
decks' tolerances.

### 4.2 Converter stress set

`make stress` runs the adc_dc deck on the 96 nine-frame runs of
tests/cases/stress_levels.txt, 32 at each corner at seeded levels over
+-0.8 V, and prints the state and the wall and CPU time of each run and the
count that stopped on 'timestep too small'. The first six sets below are
the first 48 runs alone; each set took 20 to 40 minutes with four or eight
runs sharing the machine, on the blocks named in design note 1.11:

| Setting (step limit, interface delays, driver PMOS, tolerances) | Stopped | CPU a run, median |
|---|---|---|
| 1 ns, round, 7 um | 1 of 48 | 124 s |
| 1 ns, round, 3 um (the blocks of 4235dae; eight runs at a time) | 1 of 48 | 138 s |
| 1 ns, off every grid, 3 um | 2 of 48 | 131 s |
| 1 ns, off every grid, 7 um | 2 of 48 | 129 s |
| 0.5 ns, round, 3 um | 1 of 48 | 141 s |
| 0.5 ns, round, 7 um (stopped after 33 runs) | 1 of 33 | 144 s |
| 1 ns, round, 3 um, xtrtol 7 and chgtol 1e-15 (3a73dda; eight runs at a time) | 2 of 96 (ff_hot_13, ff_hot_22) | 126 s |

No setting tried ran every run through, so the count is not 0: the rate
stays at about two runs in a hundred. The decks keep the 1 ns limit with the
round delays, and take xtrtol 7 with chgtol 1e-15, which cut the CPU of a
run by about a tenth on the stress set and a fifth on a DC-set run, with
the same max_dev_lsb at each corner (design note 1.11). 4 of the 417 codes
that the first 48 runs gave under both of the last two settings moved by
one. A run that stops fails its bench, so a change of any block or deck can
still stop a run of the sign-off; every converter run of the CI run of
section 4.1 went through.

### 4.3 One DC-set run

One adc_dc run at ss_cold (`signoff sim signoff/descentsar.toml adc_dc
--corner ss_cold --samples 0`), the whole DC set after its warm-up frame,
against the plan's budget of 5 minutes:

| Deck and blocks | Wall time | How it was run |
|---|---|---|
| schematic array, configuration's gear at reltol 1e-4 | 482 s | alone |
| schematic array, reltol 1e-3 in the deck | 457 s | beside other runs |
| extracted array (112 driver devices for both sides), reltol 1e-3 | 601 s | beside other runs |
| extracted array, trapezoidal rule, reltol 2e-3, 5 ns step limit | 369 s | ngspice on a copy of the run folder, beside other runs |
| the same with wide driver fingers (72 driver devices) | 372 s | alone; the rule stopped three mismatch samples of the whole run, so it was not kept |
| wide driver fingers, gear, reltol 2e-3, 5 ns step limit | 433 s | alone, on an earlier state of the blocks |
| the same deck in the clean clone of 0f378f1 | 332 s | alone |
| the same deck with the DC set shortened to 17 levels (08a4a4a) | 253 s | alone |
| the same with the input bridge at 0.1 ns (design note 1.9) | 261 s | alone |
| the present deck, 1 ns step limit, at tt (design note 1.11) | 243 s | beside other runs; 251 s with 5 ns, beside other runs |

The budget is met with the shorter DC set (design note 1.8): seven even
levels from -0.75 to +0.75 V, the pair around mid-scale and the four pairs
around the decision-4 thresholds. Design note 1.6 gives the four-frame
trials behind the earlier changes (step limit, tolerance, integration rule,
KLU, the logic's edges, the clock pin, fingered devices) with their
iterations and steps, and what each gave.
