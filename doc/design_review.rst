=====================================
descentsar design review record
=====================================

1. Findings
===========

The plan was reviewed before design work by reviewers who took no part in it
and worked concrete cases through it by reading. Each finding below names the
case that fails, its severity, the fix taken into the design, and the test or
run of this project that covers it. Findings DR-1 to DR-7 come from the
review of the architecture plan. R2-1 and R2-2 come from a second reading of
the plan against the specification, in which nothing was simulated. R3-1
comes from the review of the comparator as built, which leaves out the
cross-coupled PMOS stage of the StrongARM (design note 4.1); that review
worked its cases in ngspice on the comparator alone. R4-1 to R4-6 come from
the review of the first transistor-level converter, whose cases were run in
ngspice and in clones of the project. R5-1 to R5-6 come from the review of
the built specification, whose cases were read from the CI run of b4e5342
and run in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR-1
     - The PMOS StrongARM pulls both outputs low in reset. A NAND SR latch
       then drives both of its outputs high for the whole reset half, just
       when sar_ctrl registers the decision, so every frame gives one code.
     - high
     - A NOR SR latch follows the StrongARM. CMPCLK high means evaluate,
       through one inverter inside the comparator.
     - Bench cmp_clock prints reset_equal, the count of reset phases in
       which OUTP equals OUTN, held to 0 by row cmp_reset_equal at every
       corner. Row convert_tt on the whole converter.
   * - DR-2
     - sar_ctrl had no reset and PD stopped its clock. With PD high from time
       zero every register stayed unknown, the bridges put mid-rail levels on
       the drivers, and no frame started after release.
     - high
     - PD resets every register of sar_ctrl asynchronously and sets the
       release synchroniser. Benches start in power-down.
     - tests/test_cosim.py holds PD high from time zero and requires every
       output at 0 V, then the first VALID 550 to 700 ns after release.
       Bench adc_wake starts in power-down (rows pd_current, wake_time).
       The Icarus reset test of bench logic raises PD at 139 points of a
       frame and counts unknown outputs (row logic_reset, 0).
   * - DR-3
     - VALID rose only when DOUT changed, so a DC input lost every sample
       after the first, and the first code after wake-up could go unmarked.
     - medium
     - VALID is high for one cycle in cycle 15 of every frame.
     - tests/test_cosim.py counts one VALID per frame. The adc_dc post
       script fails unless it reads exactly one VALID pulse per frame of the
       DC set. adc_wake times the first VALID after release.
   * - DR-4
     - A jump's settling error lands in the next decision, and the 76 and 40
       jumps have no tolerance there. With the 209 jump settled only to
       8 LSB, the 76 jump is 2.9 LSB short and a level near 0.675 V converts
       up to 3 LSB wrong.
     - medium
     - Settling targets per jump (9 and 4 LSB for the first two, 0.25 LSB for
       the rest, VREF included). Drivers are sized for an equal time
       constant of about 0.1 ns at the typical corner.
     - Bench dac_settle times the 209-unit jump through its interface cell,
       with VREF's source, to 0.25 LSB (row dac_settle_time, at most one
       half cycle, at every corner): 1.18 ns at ss_cold, and 1.14 ns at the
       slow, 85 C, 1.14 V crossing in a run outside CI
       (`signoff sim signoff/descentsar.toml dac_settle --corner ss_cold
       --at temp=85`). adc_dc converts levels 4 LSB to either side of the
       decision-4 thresholds. Bench core_settle times every jump of
       sar_core in hold with the extracted array (row core_settle_time).
   * - DR-5
     - The model took alpha from cdac runs, which miss the switch junction,
       the comparator input and the wire loads on the top plate. An 11 fF
       gap moves the end codes by 5 LSB against a 2 LSB agreement limit.
     - medium
     - The model measures its steps and alpha on sar_core in hold with every
       top-plate load, and alpha must match within 0.4%.
     - Row model_agreement at every corner: 1 LSB at tt, ss_cold and ff_hot
       in the CI runs of 0f378f1 and dfb77ee, once the model also took the held gain of
       the sampler and the comparator's kick (design notes 6.3 and 6.4).
   * - DR-6
     - A 1.14 um square MIM unit has 1.2996 um2 and breaks MIM.f (1.30 um2
       at least), so every unit would fail DRC.
     - high
     - Units are 1.15 um square (1.3225 um2, about 2.2 fF).
     - blocks/cdac.py types out 1.15 um units, and layout/cdac.py draws
       them. The kit's DRC deck passes on the drawn array in
       `signoff run signoff/cdac.toml`.
   * - DR-7
     - A fault aimed at a sampled row reruns 30 model runs, and whole
       converter runs take minutes each, which puts CI past its aim of
       30 minutes.
     - medium
     - Faults aim at rows without samples. One adc_dc run is timed at
       ss_cold.
     - .ci/run prints the time of each configuration. The README records the
       adc_dc run time at ss_cold, 261 s alone with the DC set shortened
       (design notes 1.8 and 1.9). The clean-clone CI run of dfb77ee took
       30.6 minutes with eight jobs, just over the aim, and the one of
       0f378f1, with the longer DC set, 28.6 minutes.
   * - R2-1
     - The DC levels at 138 and 432 LSB are the decision-4 thresholds for
       alpha of 1. At alpha of 0.97 the thresholds move to 134 and 419 LSB,
       so the levels lie 4 and 13 LSB on the safe side, and a DAC settling
       with 5.7 ns in place of 2.5 ns passes every row with errors of up to
       4.8 LSB.
     - medium
     - The DC set places levels 4 LSB to either side of 138 and 432 times
       the alpha of sar_core at the typical corner (benches/dc_levels.py).
       Thresholds from each corner's own alpha need the model's measurement
       of alpha.
     - adc_dc at every corner and dac_settle_time. The gain errors of the
       adc_dc runs give alpha of 0.973 at ss_cold and 0.965 at ff_hot, which
       move the thresholds by at most 1.7 LSB, inside the 4 LSB placement.
       model_agree now checks each pair against the model's own threshold
       at every corner (row dc_levels_placed, 0), with the pairs placed at
       0.948 times 138 and 432 LSB.
   * - R2-2
     - The model samples the input ideally and the transistor benches
       convert DC levels only, so nothing exercises the bootstrapped switch
       on a moving input. A boost that sags by 30% at the signal peaks
       gives a third harmonic of 1.1 LSB at 0.98 MHz, twice the whole
       distortion allowance, and every row still passes.
     - medium
     - The model's sampler must take the held error of the switch pair,
       fitted against level and slope from a transistor run of the pair
       with its DAC load on a 0.98 MHz full-scale sine at each corner.
     - The model's sampler deck runs sar_core on a 0.98 MHz full-scale sine
       at the corner and seed of each model run and fits the held error of
       each side (design note 6.3). Bench switch_track holds the DC part of
       the held error (row switch_track_error).
   * - R3-1
     - After the tail is cut off at a late decision (common mode near 0 V),
       the winning latch node drains through the losing side's input device
       and settles near the switching point of its first buffer, so both
       buffers conduct for the rest of the evaluate half: 52 fJ of 421 fJ at
       tt and 112 fJ of 611 fJ at ff_hot. The held decision is not affected.
     - low
     - A weak long-channel PMOS keeper on each latch node, gated by the
       buffered node of its own side, so that it turns on only after that
       side has switched. Not applied yet.
     - Bench cmp_clock prints energy_pj. The comparator topology is on the
       pending list. The keeper was tried in design note 4.6: it raised
       energy and idle current, so it is not applied.
   * - R4-1
     - The comparator leaves out the cross-coupled PMOS stage of the
       specified StrongARM, and no run of the StrongARM with the equal
       buffers of note 4.2 was recorded. Its drift margin is thin (1.05 mV
       worst against 1.2 mV).
     - medium
     - The StrongARM was rebuilt with the equal buffers in three recorded
       sizings (design note 4.5). It drifted 7 to 18 mV, so the present
       latch stays and the topology stays listed.
     - Row cmp_offset_cm on 20 seeds at every corner, the stretch row
       cmp_offset_cm_3sigma, and pending item comparator_topology.
   * - R4-2
     - Nothing measured the comparator's noise, which the model needs.
     - medium
     - Bench cmp_noise estimates the input-referred noise from .noise at
       the metastable point of the integration phase (design note 4.7).
     - Row cmp_noise, at most 0.6 mV rms at every corner. The first
       estimate missed it at tt and ff_hot, and the latch was enlarged to
       meet it (design note 4.8).
   * - R4-3
     - The switch leaked up to 4.3 nA in hold at ff_hot (VIN 0.8 V, top
       plate 0 V), 0.8 LSB on one side over the hold, growing with the
       input.
     - medium
     - The sampling device is a thick-oxide NMOS of 10 um by 0.45 um
       (design note 3.5). It leaks 0.086 nA at ff_hot, and tracking slows
       from 0.6 to 1.2 ns at ss_cold.
     - Bench switch_hold, row switch_hold_leak at most 1 nA at every
       corner; row switch_track_error.
   * - R4-4
     - switch_overstress missed at 1.18 VDDA (delay2 against VSS, ss_cold),
       and the pending reason said the boosted pairs stayed below VDDA,
       which the bench's own figure contradicted.
     - medium
     - Each kicked net was mended at its cause (design notes 3.6 and 3.7):
       1.083 VDDA worst. The rest is spread Miller overshoot, and the bench's
       kit buffer alone reaches 1.037 VDDA, so the row is out of reach after
       three recorded attempts (design note 3.8) and its pending reason
       gives the latest figure.
     - Row switch_overstress with its three attempts in out_of_reach.
   * - R4-5
     - On a fresh machine `make test` failed, because only .ci/run
       installed pytest.
     - medium
     - The Makefile makes build/venv from requirements.txt for every target
       that runs Python, and .ci/run calls `make test`.
     - .ci/run on a clean clone with an empty HOME.
   * - R4-6
     - In a clone whose path holds a capital letter, ngspice lowercased the
       absolute path to sar_ctrl.vvp in d_cosim's sim_args, every logic
       output stayed at 0 and tests/test_cosim.py failed.
     - medium
     - The test deck links the logic into its run folder under a lowercase
       name from its control section, before d_cosim opens it (design note
       2.3). signoff already copies the logic into each run folder of the
       benches under a lowercase name.
     - tests/test_cosim.py runs the deck from a folder and a project path
       that both hold capitals.
   * - R5-1
     - The input is sampled on the top plates, so every DAC step is scaled
       by alpha (0.951 at tt on the extracted array), and codes 0 to 1023
       span only 1.51 to 1.53 Vpp against the 1.6 Vpp of the port table.
       No bench reached the ends of the range and no row held the span.
     - medium
     - The span is 2 alpha VREF with 512 units, and 1.6 Vpp needs at most
       about 4.6 fF of load on a top plate that never switches, against
       74 fF (design note 1.10). Three attempts to raise alpha each cost
       another row, so the span is out of reach and the datasheet states
       it at each corner with the top-plate load by source.
     - Row input_range_vpp from adc_dc's end codes at every corner, with
       its three attempts in out_of_reach. Bench adc_range converts -0.8 V
       and +0.8 V (row over_range_codes, 0 at every corner).
   * - R5-2
     - The noise estimate of cmp_noise held by less than its method's
       error. About 0.23 ns of T_int is the tail recharging, so the pair
       integrates less than gm times T_int and read about 1.26 times low
       in rms, while the latch NMOS carried 48 % of the .noise variance
       although it is off while the pair integrates: the figure could lie
       anywhere from 0.52 to 0.65 mV against 0.6 mV.
     - medium
     - cmp_noise weights each device's noise by the charge-injection
       response of the comparison at each instant and adds the reset
       switches' kT/C (design note 4.10). The weighted estimate was
       0.605 mV at ff_hot on the old sizing, so the input pair became
       eight 2.6 by 0.5 um devices a side.
     - Row cmp_noise at every corner: 0.471 mV at ff_hot, 0.407 mV at tt
       and 0.325 mV at ss_cold in the CI runs of 4235dae and e1638c6. The
       model takes the same estimate (design note 6.5).
   * - R5-3
     - switch_track never raised PD during tracking. With VIN at 0.8 V at
       ff_hot the boosted gate peaked at 2.04 V and XMCP saw 1.357 V
       (1.077 VDDA).
     - medium
     - switch_track raises PD halfway through the tracking of frame 10.
       It found PD lifting the bottom plate before hold had discharged
       the gate (1.239, 1.336 and 1.160 VDDA at tt, ss_cold and ff_hot).
       The bottom plate now follows pdlate, PD and delay3, so PD entry
       runs a normal hold first (design note 3.10).
     - Row switch_overstress, which covers the case: 1.085 VDDA at ff_hot,
       1.076 at tt and 1.074 at ss_cold in the CI runs of 4235dae and
       e1638c6. It stays
       listed for the Miller overshoot of note 3.8 and for two windows of
       PD within 0.45 ns of a TRACK edge that trial decks found (design
       note 3.10).
   * - R5-4
     - flow/constraint.sdc gave DP and DN 6.25 ns of output delay, while
       the core needs 6.45 ns of the half cycle to settle (core_settle at
       ss_cold) and a guard.
     - low
     - Output delays from the analog timing with a 1 ns guard: DP and DN
       7.45 ns before the rising edge (core_settle), TRACK 6.0 ns (the
       5 ns at which switch_track reads the held sample) and CMPCLK 4.0 ns
       before the falling edge (the 3 ns limit of cmp_delay), each with
       its reason in a comment.
     - Rows setup_slack and hold_slack of the flow: 6.81 ns at the slow
       corner (output dp[3]) and 0.111 ns at the fast corner in the CI runs
       of 4235dae and e1638c6, against 7.99 and 0.116 ns before.
   * - R5-5
     - The model's static transfer folds back (29 folds at tt and
       ss_cold, 119 to 177 at ff_hot, each one code over at most
       0.17 LSB of input), and the datasheet gave only DNL and INL.
     - low
     - model/records.py counts the folds and gives the largest drop and
       the widest input of a fold, and the datasheet states them. The
       7 um drivers that balance the kick, and so most folds, stopped as
       many stress runs as the 3 um ones, so the folds remain (design
       note 1.11): 29 at tt and ss_cold and 90 at ff_hot, each of one
       code over at most 0.17 LSB, on the CI run of e1638c6.
     - tests/test_records.py, `make model-records` (doc/model_records.rst).
   * - R5-6
     - `bash .ci/run` of b4e5342 took 167 core-minutes of CPU, about
       84 minutes of a 2-core machine, and the model bench was its largest
       share.
     - medium
     - The model's decks became plain decks in benches/ (sampler.sp,
       core_hold.sp, the benches' own cmp_offset.sp and cmp_noise.sp) and
       were cut as design note 6.5 gives, cmp_offset's clocked run moved to
       cmp_clock at the nominal corners, core_settle and adc_wake got step
       limits, and the flow runs once. Then the converter decks took back
       the trtol that ngspice cuts for XSPICE devices, with a finer charge
       floor (design note 1.11), the DAC-step runs a coarser charge floor
       with a stiffer VDDA, the kick run two evaluations in place of eight,
       and a deck whose text recurs, above all the noise deck at every
       sample of a corner, runs once (design note 6.5).
     - README section 4: the CI run of 4235dae took 141 core-minutes. The
       CI runs of e1638c6, 066573d and aa17abe did the same work in 105,
       108 and 114 core-minutes, so the aim of 110 is met on average but
       not in every run.
