=====================================
descentsar design notes
=====================================

Each note records a failure met while the first transistor-level converter
was built, with its cause and the fix now in the design.

1. Converter
============

1.1 Every code was 1023
-----------------------

The first run of adc_dc gave code 1023 for every level, with both top plates
fixed at 0.32 V. The interface buffers of sar_core were wired with input and
output exchanged, because the kit buffers list their output (X) before their
input (A). The analog blocks then saw undriven nodes. The buffer instances
now follow the kit's port order.

1.2 The operating point of the whole converter failed
-----------------------------------------------------

With PD high the top plates float, connected only to capacitors and to
switches that are off, and every gmin and source stepping method of the
operating point failed. The converter benches now ramp every supply from 0 V
in 10 ns and start the transient from zero (uic), which is also the real
power-up sequence. PD follows its supply up, so the logic is reset before
the first clock edge.

1.3 Power figures were lost after the record was written
--------------------------------------------------------

ngspice evaluates the deck's measures again at the end of the control
section, in the plot that is current then. After linearize made a new plot,
the supply currents could not be found and the run was void. The control
section returns to the transient plot (setplot tran1) before it ends.

1.4 One adc_dc run took 8 minutes
---------------------------------

One adc_dc run at ss_cold took 482 s alone, against a budget of 5 minutes.
A profile of a four-frame run showed 75% of the time in the evaluation of
the PSP transistor model, so the cost follows the Newton iterations. On the
four-frame run at ss_cold (beside other simulations), against 152 s with the
configuration's options:

.. list-table::
   :header-rows: 1

   * - Change
     - Wall time
     - Iterations
     - Result
   * - KLU solver
     - 314 s
     - 177,871
     - twice the iterations of Sparse (81,815); not used
   * - largest step 2 ns
     - 147 s
     - 77,179
     - 4% gained; not used
   * - trapezoidal integration
     - 133 s
     - 65,493
     - stopped with 'timestep too small' once reltol was eased; not used
   * - reltol 1e-3 in the deck
     - 84 s
     - 45,332
     - used

The whole DC set at ss_cold with reltol 1e-3 gave the same codes as a run
with reltol 3e-4, and both differ from the 1e-4 run only at 0 V, where the
code sits on the 511 to 512 transition. adc_dc now sets reltol 1e-3 in its
own deck. Only the figures and the supply currents were saved already, so
the saved nodes offered nothing more.


1.5 The DC set reached the end of the DAC's range at ff_hot
----------------------------------------------------------

With the drawn array, the thick-oxide switch and the larger comparator, the
gain error of the end-code line rose to 5.73% at tt and 6.56% at ff_hot
(alpha 0.946 and 0.938), and at ff_hot the end levels of +-0.75 V gave codes
0 and 1023, which is the edge of the range and hides any further clipping.
The top plate carried 21.9 fF of ring capacitance, the comparator's doubled
pair about 12 fF more, and the estimated 20 fF of wire to the comparator.
The ring moved from 3.0 to 4.0 um pitch (note 5.3), which gave 5.10% at tt
and 5.94% at ff_hot, with end codes 7 and 1016 at tt and 3 and 1020 at
ff_hot (adc_dc runs at tt and ff_hot on the extracted array). The DC levels
beside the decision-4 thresholds were placed again for alpha 0.951.

1.6 One adc_dc run took 10 minutes on the extracted array
---------------------------------------------------------

With the drawn array in every converter run, one adc_dc run at ss_cold took
601 s (`signoff sim signoff/descentsar.toml adc_dc --corner ss_cold`, beside
other runs). The extraction splits every driver finger into a device of
its own, 112 driver devices in place of 40, and the array adds 128 wiring
capacitors. A profile (perf) of a four-frame run put 54% of the time in the
PSP evaluation and 13% more in its calls to the maths library, so the cost
follows the Newton iterations times the number of transistors. Changes were
tried on a four-frame copy of the ss_cold deck, run three or four at a time,
so the wall times carry some noise and the iteration counts are the firmer
measure:

.. list-table::
   :header-rows: 1

   * - Change (each on the row named)
     - Wall time
     - Iterations
     - Steps
     - Result
   * - deck as it was: gear, reltol 1e-3
     - 104 s
     - 47,765
     - 12,152
     - reference
   * - largest step 5 ns, not the 0.5 ns print step
     - 92 s
     - 43,025
     - 9,800
     - used
   * - largest step 15 ns
     - 94 s
     - 43,015
     - 9,805
     - no more than 5 ns
   * - logic output edges of 0.3 ns, not 0.1 ns
     - 111 s
     - 48,738
     - 12,172
     - nothing gained; not used
   * - reltol 2e-3, step 5 ns
     - 75 s
     - 35,069
     - 7,800
     - used
   * - trapezoidal rule, step 5 ns
     - 74 s
     - 34,053
     - 7,690
     - not kept (below)
   * - trapezoidal rule, reltol 2e-3, step 5 ns
     - 59 s
     - 27,911
     - 6,389
     - not kept (below); the rows after it start from it
   * - the same, chgtol 1e-13
     - 53 s
     - 24,103
     - 3,855
     - the logic co-simulation reported time reversal; not used
   * - the same, trtol 10
     - 56 s
     - 27,870
     - 6,401
     - no change; not used
   * - the same, reltol 3e-3 and 5e-3
     - 63 s, 56 s
     - 26,564, 23,331
     - 5,761, 4,974
     - 5% and 16% fewer iterations; at 5e-3 three of four codes moved by 1 to 3; not used
   * - the same, driver fingers twice as wide (72 driver devices in place of 112)
     - 57 s
     - 27,870
     - 6,401
     - used, with gear (below)
   * - the same, comparator pair and latch as four fingered devices in place of 24
     - 58 s
     - 29,060
     - 6,758
     - more steps ate the gain; not used
   * - the same, clock edges of 0.5 ns or a 200 fF clock pin
     - 58 s
     - 28,452
     - 6,701
     - nothing gained; not used
   * - gear, reltol 1e-3, schematic cdac (for comparison)
     - 80 s
     - not counted
     - not counted
     - the cost of the drawn array on the old options

The KLU solver was measured on this deck before (note 1.4) and took twice
the iterations of Sparse. Only the figures and the supply currents are
saved, so the saved nodes offer nothing more. The DAC drivers now use 1 um
NMOS and 3 um PMOS fingers on up to 48 units a finger (blocks/dac_driver.sp,
layout/cdac.py), the same drive a unit as before, which leaves 36 devices a
side in the extraction; the drawn array grows from 6694 to 6902 um2 and the
largest jump settles in 4.25 ns at ss_cold (signoff run signoff/cdac.toml).

With the trapezoidal rule, reltol 2e-3 and the 5 ns step, one run at ss_cold
took 372 s alone (signoff sim, nothing else running), but the whole sign-off
run then stopped on three of the five mismatch samples at tt with 'timestep
too small' (at 0.64, 2.14 and 10.36 us). On shortened copies of those
decks, xmu 0.45 (a little backward Euler mixed in) carried two samples
through but stopped the ss_cold run at 1.55 us, and an iteration limit of 40
a step (itl4) changed neither failure: each stopped at the same instant as
before. The gear rule of the configuration passed all of them, so adc_dc
keeps gear with reltol 2e-3 and the 5 ns step limit, and the wider driver
fingers. One run at ss_cold now takes 433 s alone (signoff sim, nothing
else running), 44% over the 5-minute budget, and its codes are those of the
earlier gear run at reltol 1e-3 but at 0 V, which sits on the 511 to 512
transition (512 there, 511 here).

What is left is the circuit's own steps: most fall in the 4 ns after each
clock edge, where the comparator regenerates, the logic's outputs pass the
kit buffers and the drivers switch the plates, and the 318 transistors are
evaluated at every one of them. The budget stays open on the pending list
(adc_dc_run_time) with this figure, until the DC set was shortened (note
1.8).

1.7 Timestep too small after the wider drivers
----------------------------------------------

With the 7 um PMOS fingers of note 4.9, sign-off runs stopped on 'timestep
too small': adc_dc at ff_hot at 596 ns, and the DAC-step deck of the model
at ss_cold, sample 3, at 221 ns ("trouble with node vdda"). Both stopped at
the same time again on copies of their folders.

The model's decks start from zero (uic) with the top plates floating in
hold. With rshunt=1e12 (1e12 ohm from every node to ground) the model deck
ran through, and on a deck that ran either way it moved the held plates by
7 to 30 uV. gmin=1e-14 and maxord=2 did not help, and trtol=1 ran through
on smaller steps everywhere. The model's decks now set rshunt themselves.

In the configuration's options, rshunt let adc_dc at ff_hot run on to
7.06 us before it stopped the same way, and it raised the overstress of
switch_track at ss_cold from 1.076 to 1.154 VDDA. That bench starts from an
operating point in power-down, and the shunts pull the floating nodes of
the switch to ground there, which no real leakage does, so the first
tracking edge kicked early1 below ground. rshunt is therefore not in the
configuration. With reltol 1e-3 in adc_dc, the runs at ss_cold and at tt
sample 3 stopped instead (clean-clone CI run, stopped by hand once they
had failed). On copies, no setting tried was shown to run every case
through. With 0.3 ns logic edges, ff_hot ran through at reltol 2e-3 and
ss_cold at 1e-3, but tt sample 3 stopped at 2e-3. The 7 um drivers were
taken out (note 4.9) and adc_dc keeps reltol 2e-3.

A second try followed on a copy of the tt sample 3 run that stopped at
2.93971 us. Every rerun stopped at that same time, 2.2 ns after a falling
clock edge, while DP2 and CMPCLK ramped, with the step cut to 6.25e-21 s
and no node or device named. The plates and supplies were at their rails
there. A larger Newton limit (itl4=40), the KLU solver and pivrel=0.1 each
stopped at the same time. cshunt=1e-16, 0.1 fF from every node to ground
and no leak, carried that run and the two other stopped cases (adc_dc at
ff_hot, the model's DAC-step deck at ss_cold) to their ends, while 1e-17
moved the ff_hot stop to 2.06 us. With cshunt=1e-16 in converter.inc the
next sign-off run then stopped adc_dc at tt at 5.3625 us and at ss_cold at
6.50208 us, again just after clock edges. That run was stopped, the 7 um
drivers and cshunt were taken out again, and the model takes the kick of
the 3 um drivers from a block run of its own instead (note 6.4).

1.8 The DC set was shortened to meet the run-time budget
--------------------------------------------------------

The plan asks for one adc_dc run at ss_cold in under 5 minutes, and for the
DC set to be shortened or split if it takes longer. The deck of note 1.6
with the 3 um drivers and the 23 levels of the DC set took 332 s alone
(`signoff sim signoff/descentsar.toml adc_dc --corner ss_cold --samples 0`
in the clean clone of 0f378f1, nothing else running), still over the
budget. The 433 s of note 1.6 was timed on an earlier state of the deck and
blocks.

The 0.125 V levels between the quarter-volt ones were taken out:
benches/dc_levels.py now places seven even levels from -0.75 to +0.75 V,
the pair at +-1.5 LSB around mid-scale and the four pairs around the
decision-4 thresholds, 17 levels after the warm-up frame. The ends of the
line, the thresholds without tolerance and the mid-scale transition are all
still converted, and the full-code linearity is the model's ramp in
doc/model_records.rst. One run at ss_cold of that deck (08a4a4a) took
253 s alone, measured the same way, and gave 0.5 LSB and 16.0 uW there as
before.

1.9 Timestep too small with the shorter DC set
----------------------------------------------

The clean-clone CI run of 08a4a4a, with the DC set of note 1.8, stopped the
DC-set run of model_agree at ff_hot on 'timestep too small' at 2.84583 us,
with the 3 um drivers. The logic's events showed TRACK falling there, 2 ns
after the falling clock edge: 1 ns in the input bridge and 1 ns in d_cosim.
Like the stops of note 1.7 it came just as the logic's outputs switched,
with the step cut to 6.25e-21 s and no node or device named. On copies of
that run, 0.2 ns logic edges and cshunt=1e-16 each moved the stop to a later
clock edge (8.19 us and 5.85 us), while three changes ran it to its end: an
input-bridge delay of 0.1 ns in place of 1 ns, a d_cosim delay of 0.2 ns,
and a 0.2 V band between the input bridge's thresholds. The first two also
ran through both stopped runs of note 1.7 with the 7 um drivers, tt sample 3
and ff_hot. cshunt=1e-16 had done that too and then stopped two other runs
of a whole sign-off run, so these copies show no more than that the cases
seen so far run through.

converter.inc now gives the input bridge 0.1 ns delays. The clock and the
comparator's output are delayed alike, so the logic sees its inputs in the
same order, and the outputs still switch within the reset half of the
comparator, about 1.1 ns after the clock edge. Why the longer delay stops
Newton's iterations was not found. The clean-clone CI run of dfb77ee ran
all eleven DC-set runs through, and one adc_dc run at ss_cold takes 261 s
alone with the new bridge.

1.10 The input range is short of 1.6 Vpp
----------------------------------------

The port table gives 1.6 Vpp of differential full scale, but the line
through the DC set's end codes maps only 1.522 Vpp onto the 1024 codes at
tt, 1.528 Vpp at ss_cold and 1.510 Vpp at ff_hot (row input_range_vpp,
`signoff sim signoff/descentsar.toml adc_dc --corner C --samples 0` on
7898366). Inputs beyond that span give code 0 or 1023 (row
over_range_codes). The cause is the sampling on the top plates, and the row
is out of reach with 512 units and the 0.8 V reference.

Each side holds its input on the top plate, which carries the 512 units
with their wiring to the bottom plates (Cs, 1235 fF at tt) and a load Cp
that never switches. Switching n units of one side from VREF to VSS lowers
that plate by n alpha VREF / 512, where alpha = Cs / (Cs + Cp). The search
can lower either plate by up to 511 units, one code a unit of difference,
so the 1024 codes span::

    Vspan = 1024 x alpha x VREF / 512 = 2 alpha VREF = alpha x 1.6 Vpp

The sampler holds slightly less than its input (held gain g of 0.996 at tt,
the linear term of the model's sampler fit, note 6.3), which widens the
span to alpha 1.6 Vpp / g. It reaches 1.6 Vpp only for alpha of at least g,
that is for Cp of at most (1/g - 1) Cs, about 4.6 fF. The sampling switch
alone puts 4.5 fF on the plate, and the top-plate sheet couples 8.3 fF to
the substrate in an extraction of the array drawn without its ring, so no
sizing of the present blocks reaches the row. What would reach it changes a
figure of the specification (a higher reference, or more units than 512) or
samples on the bottom plates, which monotonic switching does not allow.

The load Cp at tt is 73.9 fF (datasheet, section 4), which gives alpha of
0.944 against 0.9447 from the model's DAC steps, and a span of 1.517 Vpp
with g. The end codes give 0.4% more, about the two codes at each end that
the comparator's kick moves near full scale (3.4 mV at tt, note 4.9).
Three attempts to raise alpha are recorded on the row
(doc/attempts/input_range_vpp_1.rst to _3.rst), each with adc_dc at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Span at tt
     - Cost
   * - 1
     - dummy ring at 6.0 um pitch in place of 4.0 um
     - 1.528 Vpp
     - one cdac side 10 % larger (7599 um2)
   * - 2
     - comparator pair 0.5 um long in place of 0.8 um
     - 1.528 Vpp
     - cmp_noise 0.631 mV at ff_hot, over its 0.6 mV limit
   * - 3
     - ring at 8.0 um, 0.5 um pair and a 6 um sampling device together
     - 1.538 Vpp
     - cmp_noise as attempt 2, 21 % more area, switch_overstress 1.149 VDDA at ss_cold

None of them reached 1.6 Vpp and each cost another row, so the design
keeps the ring at 4.0 um, the 0.8 um pair and the 10 um switch. The ring
holds only 6.8 fF of the plate's 15.1 fF to VSS, because an array drawn
without it still couples 8.3 fF from the sheet's edge to the substrate,
and every 1 um of ring pitch adds about 340 um2 to a side.

1.11 Timestep too small on inputs outside the DC set
----------------------------------------------------

A review ran the adc_dc deck on 48 sets of nine levels other than the DC
set's, 16 at each corner, with the 5 ns step limit of that time, and two
runs stopped on 'timestep too small', each at the same time again on a
rerun. The stress set in tests/cases/stress_levels.txt repeats that test
(levels drawn evenly over the specified range of +-0.8 V with a fixed seed
by tests/cases/stress_levels.py), and `make stress` runs the adc_dc deck on
the levels of each run through `signoff sim`, four at a time, and prints the
state, wall and CPU time and codes of every run and the count that stopped.
The set now holds 96 runs: the 48 of the first trials, and 48 more from the
next seed, so that a rate of one stop in 50 would show with a fair chance.

With a 1 ns limit the review's 48 runs went through, and every converter
deck takes it (adc_dc, adc_wake, adc_range, and model_agree's DC-set run
through adc_dc's control section). It does not remove the stops. The stress
set was run on several states of the design and settings, each 48 runs:

.. list-table::
   :header-rows: 1

   * - Setting and blocks
     - Stopped
     - CPU a run (median)
   * - 1 ns, 7 um driver PMOS of note 4.9
     - 1 (ss_cold_00 at 1.86229 us)
     - 124 s
   * - 1 ns, 3 um drivers, the switch of note 3.10 merged while it ran
     - 1 (ff_hot_04 at 4.46992 us)
     - 130 s
   * - 1 ns, interface delays off every grid (below), 3 um drivers
     - 2 (ss_cold_00 at 2.64252 us, ff_hot_00 at 1.67386 us)
     - 131 s
   * - the same with 7 um drivers
     - 2 (ss_cold_12 at 4.61154 us, ff_hot_15)
     - 129 s
   * - 0.5 ns, 3 um drivers
     - 1 (ss_cold_05 at 10.58 ns)
     - 141 s
   * - 0.5 ns, 7 um drivers, stopped after 33 runs
     - 1 (ss_cold_00 at 1.17379 us)
     - 144 s
   * - 1 ns, 3 um drivers, the blocks of 4235dae
     - 1 (ss_cold_06 at 642.537 ns)
     - 138 s
   * - 1 ns, xtrtol 7 and chgtol 1e-15 (below), 3 um drivers, 96 runs
     - 2 (ff_hot_13 at 2.11131 us, ff_hot_22 at 2.58011 us)
     - 126 s

The rows with 7 um, the 0.5 ns rows and the last two rows used the
comparator of note 4.10 and the switch of note 3.10; the first row used the
blocks before them. The last two rows ran eight runs at a time, the others
four. At 0.5 ns, adc_dc at tt also stopped mismatch sample 4 of the DC set
at 4.64258 us.

Every stop repeated on a rerun, with the step cut to an eighth of the least
step that the limit allows (1.25e-21 s at 1 ns, 6.25e-22 s at 0.5 ns) and
no node named, so the last Newton attempt at that least step failed. Most
fell 0.6 to 2.9 ns after a rising clock edge, while the comparator decides.
One (ff_hot_04) fell exactly 1 ns after the logic saw its clock input,
where d_cosim posts the logic's answer: d_cosim schedules it at its delay
of 1 ns less the part of the step that followed the input, so a step as
long as the delay leaves almost nothing, and moving the delay by 1e-16 s
ran that run through. A 0.5 ns limit closes that path and still left a
stop in power-up (ss_cold_05 at 10.58 ns, with the logic static). On a copy
of that run, tying the comparator's input bridge to ground stopped at the
same instant, while the 1 ns limit, reltol 1e-3, or replacing the logic
and its bridges by sources each ran it through, as any change of the step
sequence does. Delays off the 1 ps grid of the logic's time and the 25 ps
grid of the sources' corners (a logic delay of 0.98765432 ns, input
bridges of 0.0971428 ns and output ramps of 0.1034567 ns) ran the first
two stopped runs through and stopped others, so the round delays stay.
ngspice also sets trtol to 1 in a circuit with XSPICE devices; `set
xtrtol=7` took a five-frame copy from 69.8 to 45.0 s but stopped the full
DC set at 3.17 us.

The trtol was tried again on the whole DC set at each corner, copies of the
runs of a CI run of 71c8740, three at a time or more (CPU of the tt run):

.. list-table::
   :header-rows: 1

   * - Setting
     - Stopped of the three
     - CPU at tt
     - Codes against the deck's own
   * - trtol 1 (the deck before)
     - 0
     - 281 s
     - (reference)
   * - xtrtol 7
     - 2 (ff_hot at 986.3 ns, ss_cold at 8.11167 us)
     - 175 s
     - tt: 8 of 18 codes moved by one
   * - xtrtol 3
     - 1 (ss_cold at 4.61115 us)
     - 226 s
     - tt: the warm-up frame moved by one
   * - xtrtol 2
     - 0
     - 273 s
     - only codes at 0 V moved by one
   * - chgtol 1e-16, trtol 1
     - 0
     - 621 s
     - only codes at 0 V moved by one (ff_hot)
   * - xtrtol 7, chgtol 1e-16
     - 0
     - 359 s
     - only codes at 0 V moved by one
   * - xtrtol 7, chgtol 3e-16
     - 0
     - 267 s
     - only codes at 0 V moved by one
   * - xtrtol 7, chgtol 1e-15
     - 0
     - 233 s
     - only codes at 0 V moved by one

Codes at 0 V are those of the warm-up frame and frame 9, on the mid-scale
transition, where 511 and 512 trade places with any change of the steps.
Every setting without a stop gave the same max_dev_lsb as the deck's own at
each corner.

In the stopped xtrtol 7 run at ff_hot, the tail cut-off latch of the
comparator had flipped within one accepted step (a node from 0.07 to
1.14 V in 0.11 ns). The truncation test weighs a node's charge error against
reltol times the larger of its charge and chgtol, and the default chgtol of
1e-14 C is more than those nodes hold, so nothing shortened that step. With
chgtol at 1e-15 C, xtrtol 7 ran all three runs through in about a fifth
less time than trtol 1, and the converter decks now take that setting. It
did not end the stops, though: the 96 runs of the stress set stopped twice,
the rate of every setting before, and 4 of the 417 codes that both sets of
the first 48 runs gave moved by one. In the stop of ff_hot_13 the steps
before it were 40 to 110 ps and the latch nodes were only starting to part
(26 mV), so these stops do not come from a flip within one step.

Three more probes on that run: pivtol 1e-20 and pivrel 1e-6 stopped at the
same instant, so the step sequence was unchanged and no pivot threshold is
involved; KLU in place of Sparse ran it through, but with a step sequence
that parted from Sparse's within the first nanosecond. The logic replaced
by a d_source that plays back its own events ran the run through as well,
but with steps that parted from the stopped run's at 7 ns, after the first
events of the logic, so that too shows nothing. A deck that reruns
itself with another step limit after a stop is no remedy either: a second
`tran` in the same ngspice process, after `destroy` or after `reset`, finds
the co-simulated logic with no ports (d_cosim warned of 0 of 3 inputs), so
the logic cannot be started again in one run.

No setting tried brought the rate below about one run in 50, and no block,
input or option was found that the stops follow, so their cause in the
simulator's handling of the logic was not found. The decks keep the 1 ns
limit with xtrtol 7 and chgtol 1e-15. The limit alone costs about 9 % of the Newton iterations against 5 ns on a
five-frame copy (45,348 against 42,413) and gave the same 17 DC-set codes
at tt. The 7 um drivers stopped as often, so the 3 um drivers stay and the
model keeps taking the kick from its kick deck (note 6.4). Every converter
run of the CI run of e1638c6 went through, and a CI run repeats those decks
exactly, but a later change of any block or deck can move a stop into one
of them.

1.12 The DC set's ends clipped with every block drawn
-----------------------------------------------------

The extractions of the switch and the comparator add 3.1 and 6.1 fF of
wiring to the load on each top plate that never switches, which lowers
alpha to 0.939 at tt and 0.934 at ff_hot (model_agree in the CI run of
cf1c9ef). The span of codes 0 to 1023 shrank to about 1.50 Vpp at ff_hot,
so the DC set's ends at -0.75 and +0.75 V converted to codes 0 and 1023.
The line through the end codes then bent, and max_dev_lsb at ff_hot rose
from 0.50 to 2.28 LSB, against a limit of 3, with no change in the
converter's linearity. The seven even levels now run from -0.72 to +0.72 V
in steps of 0.24 V, about 20 codes inside the span at every corner. The
lower alpha had also moved the model's decision-4 thresholds at ff_hot to
404.0 LSB, outside the pair placed for 0.948 (row dc_levels_placed gave 2 in
the sign-off run of ed6c377), so the pairs are placed for 0.9405 now
(benches/dc_levels.py). The span figure comes from the same end codes, so it
no longer counts clipped codes either.

2. Conversion logic
===================

2.1 Co-simulation hung on a wide port
-------------------------------------

The Icarus link of d_cosim hangs on a port wider than 32 bits, and sar_ctrl
has 33 outputs. The co-simulation wrapper rtl/sar_ctrl_cosim.sv therefore
splits them over two output vectors, which d_cosim joins into one list.

2.2 A missing vvp file is only a warning
----------------------------------------

When the compiled logic is not found, d_cosim warns of mismatched port counts
and the simulation runs on with every logic output at 0. The converter decks
do not depend on the warning: the post scripts fail when the VALID pulses do
not match the frames of the run.

2.3 The logic was not found under a path with capitals
------------------------------------------------------

ngspice lowercases the deck, so an absolute path to sar_ctrl.vvp in the
sim_args of d_cosim no longer named the file when the project's path held a
capital letter, and the co-simulation test hung. The test deck now names a
lowercase link, sar_ctrl.vvp, which its control section makes in the run
folder before the analysis, when d_cosim opens the file. The test runs from
a folder and a project path that both hold capitals. The sign-off benches
are not affected, because signoff copies the logic into each run folder
under a lowercase name.

2.4 The comparator's second output was read by nothing
------------------------------------------------------

Verilator's lint (-Wall) flagged cmp_n as unused, because every decision is
taken from cmp_p and DN is its complement. The NOR SR latch gives
complementary outputs, and taking DN from the same bit switches exactly one
side even on a latch left undecided, so cmp_n was removed from sar_ctrl, its
co-simulation wrapper and the d_cosim port lists. OUTN is still buffered
inside sar_core, so the comparator's load is unchanged, and adc_wake at tt
gave the same 595 ns and settled code as before the change.

2.5 Lint warned on the clock-gate latch
---------------------------------------

Verilator treats a latch as combinational logic and warned on the
non-blocking assignments in the comparator clock gate. They are blocking
assignments now, with the same behaviour in Icarus and the co-simulation.
The kit has no latch with a reset, so synthesis builds gate_enable from
sg13g2_dlhq_1 with PD in its gate. Raising PD while CLK is high therefore
cuts that CMPCLK pulse short, which is harmless in power-down.

2.6 Testbench traps
-------------------

In Icarus 13, $isunknown() on the result of a function call returned 1 even
for a known value, so the reset test checks a wire. Checks made in the same
time step as a PD or clock edge read the values from before the edge, so
the bench samples 1 ps later.

2.7 The flow's density rules
----------------------------

The kit's maximal KLayout deck reported 15 density violations on the routed
sar_ctrl (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, global
and 800 um window). These rules hold for a finished chip, which a 147 um
block without fill cannot meet. flow/run_flow.py runs the deck with
densityRules=false, a waiver recorded here, and every other rule of the deck
is checked and clean. The locked row logic_power names no corners, so the
flow bench runs once at each of the three corners of a sign-off run, three
identical flows of about 3 minutes.

2.8 The hold check of CMPCLK was lost
-------------------------------------

CMPCLK's output delay is referenced to the falling edge of clk, because the
comparator's decision is registered there. Set without -add_delay, that
delay removed the port's delays on the rising edge, and with them its hold
bound of 0 ns, so the timer reported no hold path to CMPCLK. The hold bound
is now added back with -add_delay, and the hold slack of CMPCLK is 0.222 ns
at the fast corner (`make flow` on the commit that set the delay).


3. Bootstrapped switch
======================

3.1 Internal net shorted to a port
----------------------------------

An internal net named track was the TRACK port, since SPICE names ignore
case. It is now named tracking.

3.2 Gate boosted above VDDA at the start of tracking
----------------------------------------------------

The bottom plate of the boost capacitor reached VIN long before the 1.2 pF
top plate followed, so the gate stood 1.24 VDDA above VOUT. A weak input
device (0.15 um by 1.5 um) now lifts the bottom plate, and the isolated
p-well follows the bottom plate rather than VIN, since the well junctions had
pulled the bottom plate up.

3.3 Bottom plate driven below ground
------------------------------------

The bottom plate dipped to -0.3 V at the start of tracking and of hold while
it floated. Its pull-down is now released late, after the gate is up, and
set again early, together with the gate discharge.

3.4 Inner node of a NAND below ground, weak nodes kicked
--------------------------------------------------------

The later input of the hold NAND now drives the top device, so the inner node
is never left low. The weak delay node is loaded with a 2 um by 2 um PMOS
gate capacitor, so its load can no longer kick it. An NMOS capacitor there
had cost 5 nA in power-down.

3.5 The sampling switch leaked 4.3 nA in hold
---------------------------------------------

At ff_hot, with VIN at 0.8 V and the top plate at 0 V, the 3 um thin-oxide
sampling device leaked 4.3 nA through its channel, which moves one side by
up to 1.3 mV over the 344 ns of hold. A longer thin-oxide channel leaks more
(31 nA at 0.5 um, from the halo implant), and a stack of three thin-oxide
devices still leaked 0.66 nA. The sampling device is now a thick-oxide NMOS,
10 um by 0.45 um in four fingers, which leaks 0.086 nA at ff_hot and tracks
with a time constant of 1.2 ns at ss_cold. Its larger gate charge raises the
held error at ff_hot from 0.06 to 0.40 mV, within the 0.8 mV row.

3.6 delay2 kicked above VDDA
----------------------------

As hold rose, delay1 rose within about 80 ps, and together they kicked
delay2 to 1.18 VDDA through its own inverter and the hold NAND. delay1 now
carries a 1 um by 1 um PMOS gate capacitor, delay2 has a 2 um pull-up and the
NAND pull-down is 1 um.

3.7 The well floated at the start of tracking
---------------------------------------------

Between the fall of hold and the rise of the gate neither well device
conducted, and the fall of hold kicked the well below VSS just as the edge
of tracking kicked pgate above VDDA. A second pull-down now holds the well at
VSS until the bottom plate is released. XMZP and XMZ1 are 0.3 um, and hold
and tracking are driven by smaller devices. A weaker boost device (XMS at
1 um) was also tried, but the gate then lagged the bottom plate at the start
of hold by 1.25 V, so XMS stays at 2 um.

3.8 The last overshoots are out of reach
----------------------------------------

After notes 3.6 and 3.7 the worst voltage across two terminals is 1.083 VDDA
(ff_hot), down from 1.18. What remains is 0.04 to 0.08 VDDA of Miller
overshoot spread over about twenty CMOS nets, and several analog pairs sit
at exactly VDDA in steady state (gate against top in hold), so any kick of a
few mV counts. The kit buffer that drives TRACK in the bench reaches
1.037 VDDA by itself at ss_cold. The three attempts are recorded on the row
switch_overstress, which stays unmet and listed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst ratio
     - Worst pair
   * - 1
     - hold NAND pull-down 1 um, delay2 pull-up 2 um
     - 1.162 (ss_cold)
     - delay2 against VSS
   * - 2
     - PMOS gate capacitor on delay1
     - 1.097 (ss_cold)
     - well against pgate
   * - 3
     - slower hold and tracking, second well pull-down, 0.3 um pgate devices
     - 1.083 (ff_hot)
     - bottom against VDDA

3.9 A fault that deletes a probed net is no catch
-------------------------------------------------

The first power-down fault removed the net charge1, and switch_track then
stopped on its stress list, which is a crash and not a catch. The patch now
keeps every net that the bench probes.

With the switch drawn, the converter's configuration simulates its
extraction, so a patch of the schematic no longer reaches any run, and
pd_slip left switch_pd_current passing. It now patches the nets that
layout/bootstrap_switch.py draws and rebuilds the layout. Its first version
put XPC1's drain on VDDA, which again removed charge1, and switch_track
failed on the probe of that net in the CI run of cf1c9ef. XPC1's gate now
goes to early and XNC3's drain to VSS, which keeps every probed net and
gives 38635 nA in power-down at tt (`signoff sim` of switch_track on a
patched copy).

3.10 Power-down entry during tracking overstresses the gate discharge
---------------------------------------------------------------------

switch_track now raises PD halfway through the tracking of frame 10, with
VINP at 0.8 V and VINN at 0 V, as happens when PD is asserted during a track
phase. PD turns the bottom-plate pull-up XMBP on through the single inverter
of pdb, about 0.1 ns before hold rises. The bottom plate is then lifted
while the boost capacitor still drives the gate, and the cascode node under
XMD1 falls before the gate does. The gate of the 0.8 V side peaks at 1.98 V
(tt) and 2.02 V (ff_hot), and the top plate at 2.05 V (ff_hot), where XMCP
then sees 1.355 V (1.075 VDDA) from top to gate. The case raises the stress
figure well beyond the overshoot of note 3.8, as the table below shows for
`signoff sim signoff/descentsar.toml switch_track --corner C --samples 0`.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst ratio before
     - Worst ratio with the case
     - Worst pair with the case, 0.3 to 0.5 ns after the PD edge
   * - tt
     - 1.073
     - 1.239
     - gate against cascode, 0.8 V side (XMD1, drain to source)
   * - ss_cold
     - 1.076
     - 1.336
     - gate against cascode, 0.8 V side (XMD1, drain to source)
   * - ff_hot
     - 1.083
     - 1.160
     - gate against VIN, 0 V side (XM1 and XMIN, gate to source)

PD now reaches the bottom plate only through pdlate, which is PD and
delay3. A power-down that comes while tracking therefore starts as a normal
hold: early falls, hold discharges the gate through XMD1 and XMD2 while
charge pulls the bottom plate to VSS, and only when delay3 rises does pdb
lift the bottom plate and pdlate stop the charging. That is 0.64 ns (tt),
0.95 ns (ss_cold) and 0.43 ns (ff_hot) after the gate is below 0.1 V. In
hold delay3 is already high, so PD acts at once as before. XMBP is now
0.3 um by 0.5 um, and the top plate stays within 0.02 V of VDDA while the
bottom plate rises, where the 0.5 um by 0.13 um device had pushed it 0.09 V
above. Once PD has turned XPE2 off, the fall of TRACK kicked the floating
early1 to 1.21 VDDA (ss_cold) through XPE1. A PMOS gate capacitor (XCE1)
from early1 to early, inverted only while early is low and early1 high,
holds it to 1.06 VDDA. The new nets pdb1 and pdlate are on the bench's
stress list.

The final circuit gives the figures below, from
`signoff sim signoff/descentsar.toml switch_track --corner C --samples 0`
(runs /work/runs/h4_final_track_C). The figures in parentheses are those
before the change (/work/runs/h2_track_after_tt, _ss and _ff). The worst
pair at every corner is a start-of-tracking overshoot of note 3.8. At
ff_hot it is the one of frame 10 (0 V on the N side), which the former
circuit reaches there as well (1.085, trial deck v0_ff in
/work/runs/h4_trial).

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst ratio
     - Worst pair
     - track_error_mv
     - tau_ns
     - pair_pd_na
   * - tt
     - 1.076 (1.239 before)
     - bottom against VDDA, 0 V side
     - 0.148 (0.148)
     - 1.239 (1.236)
     - 1.40 (1.34)
   * - ss_cold
     - 1.074 (1.336)
     - tracking against VDDA
     - 0.117 (0.118)
     - 1.305 (1.305)
     - 0.069 (0.061)
   * - ff_hot
     - 1.085 (1.160)
     - bottom against VDDA, 0 V side
     - 0.371 (0.373)
     - 1.303 (1.299)
     - 85.3 (85.3)

boost_wake_ratio stays 1 at every corner. switch_hold gives hold_leak_na of
0.086 at ff_hot (/work/runs/h4_final_hold_ff_hot), and adc_wake a wake_ns
of 594 at ss_cold (/work/runs/h4_wake_ss_cold), both as before. The fault
pd_slip still gives pair_pd_na of 38635 nA at tt and 34102 nA at ss_cold
(/work/runs/h4_final_fault_pd_slip_C).

The attempts were run as ngspice on the deck that
`signoff sim signoff/descentsar.toml switch_track --corner C` writes, with
the bootstrap_switch subcircuit replaced (/work/runs/h4_trial). Attempt 1
is the earlier trial on a copy of the tt run (/work/runs/h2_trial/nandfix_tt).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst ratio
     - Against it
   * - 1
     - pdb from a NAND of PD and hold
     - 1.191 (tt)
     - charge2 kicked, track_error 0.137 mV
   * - 2
     - pdlate = PD and delay1 and delay3 on the charge gate and on pdb,
       PD moved to the top of the early stack
     - 1.097 (ss_cold)
     - early kicked above VDDA through XPE2 at every fall of TRACK
   * - 3
     - as 2 with the stack order kept and a PMOS holding early1 at VDDA in
       power-down, then XMBP 0.3 um by 0.5 um
     - 1.078, then 1.076 (tt)
     - pair_pd_na 106.1 nA at ff_hot, because XPE2 then leaks with its
       full drain voltage
   * - 4
     - as 3 with a gate capacitor on early1 in place of the PMOS, NMOS or
       PMOS to early
     - 1.075 or 1.070 (ss_cold), 1.085 or 1.086 (ff_hot)
     - pair_pd_na 92.4 or 91.2 nA at ff_hot, from the three PMOS of the
       NAND
   * - 5
     - as 4 with the PMOS capacitor, a NAND of PD and delay3 only, XPP2
       0.5 um long
     - 1.076, 1.074, 1.085
     - none, this is the design

The bench raises PD only halfway through tracking. Trial decks therefore
moved the PD edge over frame 10 at every corner, in steps down to 0.025 ns
near the edges of TRACK, from the rise of TRACK to 60 ns into hold, and
took the stress over every terminal pair of every device and every logic
net against both rails. After the PD edge the worst ratio stays at 1.082
(tt), 1.079 (ss_cold) and 1.087 (ff_hot) or below, except in two narrow
windows, which remain open.

- PD 0.1 to 0.45 ns after TRACK starts to rise, a window about 0.2 ns wide
  at each corner. early then pulses for less than the delay chain, and its
  fall kicks charge2 below VSS while both inputs of the charge NAND are low:
  1.153 (tt), 1.200 (ss_cold) and 1.125 (ff_hot). At ss_cold the hold
  NAND's inner node hold1 is kicked the same way (1.143). The former
  circuit, run at some of the same PD times, reaches 1.157, 1.185 and 1.129
  on charge2. A PMOS from charge2 to charge gated by early (attempt 6)
  mended the race at tt but lifted charge2 to 1.096 VDDA at every start of
  tracking (ss_cold), so it was not kept.
- PD 0 to 0.2 ns after TRACK starts to fall. XPE1 and XPE2 then turn off
  together and early1 is kicked before early has fallen, while XCE1 is not
  yet inverted: up to 1.125 (tt), 1.179 (ss_cold) and 1.089 (ff_hot). The
  former circuit puts 1.255 on early1 and 1.305 across XMD1 at ss_cold
  there. A capacitor on early1 switched by an inverter of PD (attempt 7)
  let the inverter's output be kicked to 1.18 VDDA at wake-up (tt), and an
  NMOS capacitor from early1 to VSS (attempt 8) still gave 1.132 at ss_cold
  in the window, so neither was kept.

sar_ctrl clears TRACK through its asynchronous reset, so in the converter
TRACK falls some gate delays after PD, ahead of the second window. With PD
0.2 ns ahead of TRACK the worst ratio after the edge was 1.050 (tt), 1.065
(ss_cold) and 1.044 (ff_hot). The converter's own delay from PD to TRACK
was not simulated.

4. Comparator
=============

4.1 The full StrongARM drifted by 8 to 16 mV with common mode
-------------------------------------------------------------

In the first cut, a PMOS-input StrongARM with both cross-coupled pairs, the
offset moved by 8 to 16 mV between 0.4 V and 0 V common mode (up to 23 mV of
offset at 0 V). The cross-coupled PMOS stage turns on only when the pair
drains pass about 0.5 V, and at 0 V common mode the input pair is already in
triode there, so the latch mismatch reached the input almost unattenuated.
The pair drains now go straight onto an NMOS cross-coupled latch that is
reset low, with a longer pair (0.8 um), larger latch devices and a narrow
tail. The cross-coupled PMOS stage of the StrongARM is left out, which is a
departure from the specified topology and is on the pending list.

4.2 The SR latch load followed the last decision
------------------------------------------------

NOR gates placed directly on the latch nodes loaded them with a charge that
depended on the state of the SR latch, which gave up to 22 mV of offset that
followed the previous decision. Two equal inverters a side now buffer the
latch nodes.

4.3 Tail current flowed through the whole evaluate phase
--------------------------------------------------------

Without the cross PMOS stage the tail current ran through the losing side for
the whole evaluate half (1.6 to 3.2 pJ a decision). A cut-off taken straight
from the buffers hovered and oscillated, and keepers made a static path
through the pair. A small set/reset latch (DONE) now turns the tail off once
either side has decided, until the next reset.

4.4 Bench traps
---------------

Gear integration stopped with 'timestep too small' at a clock edge until the
step was capped at 50 ps. The first operating point leaves the NOR latch
halfway (20 uA through it), so the bench takes leakage from a transient.

From that halfway start, with both outputs near 0.65 V, one transient did not
recover: trial 7 of note 4.10 stopped cmp_offset at ff_hot on seed 18 with
'timestep too small' at 0.29 ns. benches/cmp_offset.sp and
benches/cmp_clock.sp now start the latch decided (.nodeset of 1 V on outp
and 0 V on outn, since 4bf41c2), and every cmp_offset and cmp_clock run of
the CI run of 4235dae went through. The 2.5 um pair of trial 7 was not run
again with the nodeset.

4.5 The full StrongARM still drifts with the equal buffers
----------------------------------------------------------

Note 4.1 was written before the fix of note 4.2, so the full PMOS-input
StrongARM was rebuilt with the equal buffers and the NOR SR latch: a
4 x 2/0.8 um pair a side, NMOS reset on the latch nodes and on the pair
drains, and a tail driven by CLKB with no DONE cut-off. Three sizings were
run through cmp_offset with 20 seeds at each corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sizes
     - dvos_mv, worst seed (tt, ss_cold, ff_hot)
     - delay_ns (tt, ss_cold, ff_hot)
   * - 1
     - tail 2/0.13, cross PMOS 2 x 2/0.5 a side with bulk at VDDA, NMOS latch 2 x 3/0.5 a side
     - 8.18, 7.28, 11.58
     - 2.42, 3.09, 2.06
   * - 2
     - tail 1/0.13, cross PMOS 2 x 4/0.13 a side with bulk at its source
     - 7.53, 18.1, 7.85
     - 2.32, 3.07, 1.97
   * - 3
     - tail 2/0.13, cross PMOS 4 x 4/0.5 a side with bulk at source, NMOS latch 4 x 3/0.5 a side
     - never decides (search stuck at 51.2 mV)
     - not measured

The pair drains pass 0.75 V within 0.4 ns of the clock edge, because the
cross PMOS conducts only a PMOS threshold above the latch nodes and the NMOS
latch only once those nodes pass an NMOS threshold. With its gate at 0 to
0.4 V the pair is then in triode and gives the latch almost no gain. A 2 mV
step on the gates of the cross PMOS moved the offset by 0.51 mV at 0.4 V and
by 2.16 mV at 0 V common mode, so its mismatch reaches the input almost
unattenuated at the low end. Bringing its share under 0.4 mV would take
about 60 um2 of cross PMOS a side. The latch without the cross PMOS stage
(1.05 mV worst) is kept, and the topology stays on the pending list.

A fourth attempt (doc/attempts/comparator_topology_4.rst, netlist
comparator_topology_4.sp beside it) kept the present pair, NMOS latch,
tail, DONE cut-off, buffers and SR latch, and added the cross PMOS at the
size that the estimate above asks, eight 15 by 0.5 um devices a side
(60 um2, wells at VDDA), with resets on the pair drains. Over 20 seeds the
offset change reached 11.8, 11.2 and 16.0 mV (tt, ss_cold, ff_hot), the
decisions took 4.3 to 6.6 ns or did not complete, the noise bench gave no
figure (1.9 to 2.2 mV at 0 V common mode in its partial runs), and a
decision cost 1.71 pJ at tt against 0.67 pJ, about 23 uW more in the
converter. A 2 mV step on one side's gates moved the offset by 0.53 and
3.25 mV at 0.4 and 0 V common mode for the cross PMOS, and by 1.55 and
4.94 mV for the NMOS latch, against 0.68 and 0.85 mV for the latch of the
present comparator. While the latch regenerates, SP and SN sit at about
0.43 V and the cross PMOS need 0.5 V more, so at 0 V common mode the pair
drains stand at 0.93 V under a 0.99 V tail and the pair is deep in triode.
The NMOS latch's mismatch then reaches the input as directly as that of
the cross PMOS, so a larger cross PMOS alone cannot remove the drift. Cross
PMOS of 4 to 60 um2 a side left the move at 0 V at 3.2 mV or more, and
1 um long devices reversed its sign and took 5.4 to 7.7 ns. The estimate
above counted only the cross PMOS, which is why it promised too much.

4.6 A keeper on the latch nodes cost energy
-------------------------------------------

The keeper of review case R3-1 (a 0.15/1 um PMOS on each latch node, gated by
the first buffer of its own side) was tried on the present latch. Once the
tail is cut off it feeds the losing node through both halves of the pair,
which is the static path of note 4.3: energy rose from 0.372 to 0.399 pJ at
tt and from 0.539 to 0.563 pJ at ff_hot, and idle current from 24 to 30 nA
and from 52 to 59 nA. It is not applied.

4.7 Noise estimate of the latch
-------------------------------

ngspice has no periodic noise analysis, so cmp_noise takes .noise at the
metastable operating point with CLK held high and equal inputs, refers the
output noise to the comparator pins and integrates it from 488 Hz to
1/(2 T_int), where T_int is the time from the clock edge until the mean of
the latch nodes reaches the threshold of the latch NMOS in a transient. Two
traps were met. Without node sets, ss_cold converged with DONE at 0.586 V and
the latch nodes at 20 mV (tail starved), which read 3.6 mV, so the bench
prints no figure unless the latch nodes are within 10 mV of each other,
their mean is above 0.2 V and DONE is low. ngspice also refers the noise to
the source ahead of the 1 k and DAC pole, which read 2.7 mV at tt until the
spectrum was scaled by the gain from that source to the pins. This
estimate weighted every device as if it sat at the metastable point for the
whole of T_int. Note 4.10 replaces that weighting.

4.8 Input noise above its budget and a slow decision when hot
-------------------------------------------------------------

The latch of note 4.1 gave 0.665 mV rms of input noise at tt and 0.790 mV
at ff_hot against the 0.6 mV budget, and decided a 0.16 mV input in 3.009 ns
at ss, 85 C and 1.14 V against 3 ns. At the metastable point the NMOS latch
contributed about two thirds of the white noise. The noise falls as the
charge that the pair integrates on the latch nodes grows, and the gates of
the latch hold most of it, while the decision time follows that capacitance
over the tail current. The decision is slowest at 0.4 V common mode, where
the tail has only 0.12 V across it.

The pair and the latch were doubled (eight 2 by 0.8 um devices and four
3 by 0.5 um devices a side) and the tail widened from 1 um to 2.5 um. A 2 um
tail left the decision at 3.013 ns, and a 0.3 um latch of equal area was
slower (3.054 ns). This gave 0.469 mV at tt, 0.370 mV at ss_cold and
0.567 mV at ff_hot with the estimate of note 4.7, the decision 2.455 ns at ss_cold and 2.806 ns at ss and
85 C, and the largest offset change over 20 seeds 0.825 mV (ff_hot). The
cost is energy, 0.66 pJ a decision at tt and 0.92 pJ at ff_hot against a
0.45 pJ target, and 77.5 nA of idle current at ff_hot.

4.9 The comparator's kick turned late decisions near full scale
---------------------------------------------------------------

Found by model_agree at tt: with the input at +0.75 V the transistors gave
code 1016 and the model 1021. A three-frame run of the DC set with the top
plates saved showed decision 8 taken against a 2.57 mV input at about 22 mV
common mode. As the tail turns on, the pair's channel charge lifts both top
plates by 18 to 44 mV within 200 ps, and the two plates did not rise alike.
The P plate had its weights 1 to 7 pulled to VSS through the NMOS of their
drivers and the N plate all its weights held at VREF through the PMOS, which
with 0.8 V of gate drive had the higher on-resistance. The bottom plates on
the PMOS rose further with the kick, so the N plate rose 5.5 mV more than
the P plate and the decision flipped. An ideal VREF source left 4.3 mV of
it, so the reference was not the cause.

The differential part of the kick at full imbalance, late in a +0.75 V
conversion, was measured for PMOS fingers of 3 to 9 um against the 1 um NMOS
finger:

.. list-table::
   :header-rows: 1

   * - PMOS finger
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
   * - 3 um
     - -4.5
     - -6.9
     - -3.4
   * - 5 um
     - -1.7
     - -2.7
     - -0.1
   * - 7 um
     - -0.2
     - -0.9
     - +1.2
   * - 9 um
     - +0.8
     - +0.2
     - +1.9

With 7 um PMOS fingers in blocks/dac_driver.sp and layout/cdac.py, the worst
corner stayed near 1 mV. The drawn array grew from 6902 to 7318 um2 and the
cdac configuration still passed DRC, LVS and cdac_settle, and model_agree
gave 1 LSB at every corner with the sampler of note 6.3. These widths
were measured on the extracted netlist of the model_agree runs with the
PMOS widths edited, and the 7 um row was then drawn and extracted.

The 7 um drivers were taken out again, because the converter runs did not
finish on them (note 1.7). ngspice stopped on 'timestep too small' in one
or two of the eleven DC-set runs of each sign-off run, always about 2 ns
after a falling clock edge, where a DP or DN line switches a weight. The
run that stopped moved with every setting tried (reltol 1e-3 or 2e-3,
rshunt, a 2 ns step limit, trtol, gmin, xmu, minbreak, 0.3 ns edges on the
logic outputs), and with the 3 um PMOS no such stop had been seen. The
drivers are back at 3 um (a stop with them came later, note 1.9). A second
try with 0.1 fF from every node to ground also stopped two runs of the next
sign-off run (note 1.7).

The kick therefore stays in the circuit. What it does is bounded: it acts
on decisions whose held difference is within a few millivolts, those
decisions are covered by the redundancy up to decision 7, and it grows with
the units that one side has pulled down beyond the other, that is with the
input. Its effect on the codes is mostly a gain error, and the DC set stays
within 0.59 LSB of its straight line at every corner (CI run of 0f378f1;
0.50 LSB on the shorter DC set in the CI run of dfb77ee). The model takes the
kick from a block run of its own (note 6.4).

A third try ran the 7 um drivers through the converter stress set of note
1.11 with the 1 ns step limit, with the interface delays off every grid and
with a 0.5 ns limit: they stopped one or two runs in 48 each time, as the
3 um drivers did, so no converter run shows that they are safe and the
3 um drivers stay.

4.10 The noise estimate weighted over the comparison
----------------------------------------------------

Review finding R5-2 found that the estimate of note 4.7 held by less than
its own error. The tail node recharges for about 0.23 ns of T_int, so the
pair integrates less than its gm times T_int, while the latch NMOS, which
carried about half of the .noise variance, is off while the pair
integrates. The reset switches, which are off at the metastable point, also
leave kT/C on the latch nodes when they open, and .noise cannot see it.

cmp_noise now weights every instant of the comparison by charge injection.
On the balanced transient of the T_int run, a 0.15 aC pulse is put on SP
at each instant of a 20 ps grid from 0.4 ns ahead of the clock edge, and
the differential it leaves is compared with that of a 1 uV input, both read
where the input's response has grown to 10 mV. The ratio w(t) is the input
voltage that a charge injected at t is worth. It rises as the reset lets go
(the 0.5 um reset switch has about 1.4 kOhm), is flat at about 5.9e12 V/C
while the pair integrates and falls after T_int with the regeneration time
constant (about 0.12 ns at tt on the sizing of note 4.8). The channel noise of every device on the
latch nodes (pair, latch NMOS and reset switches) is taken from the model's
own density along the balanced run (the PSP operating-point value sid), and
the sum over devices of the integral of sid(t) w(t)^2 / 2 gives its input
variance. The pair's and the latch's other noise at the metastable point,
mostly induced gate noise, is scaled by the same weight, and the rest of
the circuit keeps its .noise figure. ngspice's devices are silent in
transient, so the figure stays an estimate.

The injection itself moves the figure by less than 0.5 % when the grid is
halved to 10 ps, the pulse taken at 5 or 20 nA, the input at 3 uV or the
reading at 3 mV (tt, sizing of note 4.8). The remaining error is the weighting
of the other noise, 13 to 20 % of the variance on the kept sizing, which
follows the channel noise here. Weighting it by zero or by twice the channel weight would move
the figure by about 10 % (rms). The figure assumes that each device's
density follows its bias instantly, and it is taken on nominal devices.

On the sizing of note 4.8 the weighted estimate read higher than the old
one at every corner (cmp_noise runs at each corner, `signoff sim
signoff/descentsar.toml cmp_noise`). The worst common mode is 0 V
everywhere:

.. list-table::
   :header-rows: 1

   * - Corner
     - Note 4.7 (mV)
     - Weighted (mV)
     - Pair weight
     - Latch weight
     - Reset kT/C (mV)
   * - tt
     - 0.469
     - 0.511
     - 1.93
     - 0.32
     - 0.143
   * - ss_cold
     - 0.370
     - 0.400
     - 2.00
     - 0.27
     - 0.105
   * - ff_hot
     - 0.567
     - 0.605
     - 1.75
     - 0.36
     - 0.171

The pair weight is its weighted channel variance over its channel variance
at the metastable point. It also carries the regeneration after T_int and
whatever else .noise misses, so it differs from the 1.58 that the tail
recharge alone gives over T_int (tt, 0.4 V). At ff_hot the pair held 76 % of the variance,
the latch 16 % and the reset 8 %, so the comparator was resized.

Each sizing below was run on the flattened cmp_noise and cmp_offset decks
of those runs with the comparator edited, nominal devices only. The noise
is the worst common mode at ff_hot, delay and energy are those of cmp_offset
at ss and 85 C (its slowest crossing), and the input capacitance is that of
one pin in reset at tt and 0.4 V, from an AC run at 1 MHz. The latch is
four 3 by 0.5 um devices a side and the tail 2.5 um unless listed.

.. list-table::
   :header-rows: 1

   * - Trial
     - Pair a side
     - Other change
     - Noise (mV)
     - Delay (ns)
     - Energy (pJ)
     - Input (fF)
   * - 0
     - 8 x 2/0.8 um
     - none (note 4.8)
     - 0.605
     - 2.806
     - 0.579
     - 34.0
   * - 1
     - 8 x 2.5/0.8 um
     - latch 3.75 um, tail 3.1 um
     - 0.553
     - 2.842
     - 0.698
     - 42.6
   * - 2
     - 8 x 2.5/0.64 um
     -
     - 0.518
     - 2.522
     - 0.602
     - 36.8
   * - 3
     - 8 x 2.5/0.8 um
     -
     - 0.550
     - 2.748
     - 0.622
     - 42.5
   * - 4
     - 8 x 3.2/0.5 um
     -
     - 0.432
     - 2.322
     - 0.640
     - 40.7
   * - 5
     - 8 x 2/0.8 um
     - latch 3.75 um, tail 3.1 um
     - 0.606
     - 2.935
     - 0.656
     - 34.0
   * - 6
     - 8 x 2/0.8 um
     - latch 4.5 um, tail 3.75 um
     - 0.606
     - 3.063
     - 0.732
     - 34.1
   * - 7
     - 8 x 2.5/0.5 um
     -
     - 0.481
     - 2.333
     - 0.590
     - 31.8
   * - 8
     - 8 x 2/0.64 um
     -
     - 0.568
     - 2.570
     - 0.565
     - 29.5
   * - 9
     - 8 x 2/0.5 um
     -
     - 0.526
     - 2.370
     - 0.554
     - 25.5
   * - 10
     - 8 x 2.6/0.5 um
     -
     - 0.471
     - 2.327
     - 0.598
     - 33.1

A larger latch and tail (trials 5 and 6) buy nothing, because the extra
tail current lowers the pair's gm/ID as much as the extra charge helps, and
they are slower. A wider pair (trials 1 and 3) loads the top plates. A
shorter pair raises gm/ID and the pair's current at once, which lowers the
noise and the decision time together. Trial 4 was taken through every
corner first: 0.372, 0.298 and 0.432 mV, and 0.600, 0.525 and 0.875 mV of
largest offset change over 20 seeds at tt, ss_cold and ff_hot. In adc_dc at
ff_hot, however, its gain error rose from 5.94 to 6.56 % and the +-0.75 V
levels gave codes 0 and 1023 in place of 3 and 1020 (note 1.5), so it was
dropped. Trial 7 stopped cmp_offset at ff_hot on seed 18 with 'timestep too
small' at 0.29 ns, after the first operating point left the NOR latch
halfway (outputs at 0.65 V, note 4.4). Pairs of 2.4 and 2.6 um ran that seed
through, so the stop is numerical, and it is the reason the kept width is
2.6 um rather than 2.5 um.

The pair is now eight 2.6 by 0.5 um devices a side (trial 10), with 19 % less
gate area than before. The weighted noise is 0.407 mV at tt, 0.325 mV at
ss_cold and 0.471 mV at ff_hot, so the 0.6 mV limit holds with its 10 %
error at every corner. cmp_offset with 20 seeds gave a largest offset change
of 0.650, 0.575 and 0.900 mV at tt, ss_cold and ff_hot (0.825 mV at ff_hot
before, same seeds) and no equal reset phase. The slowest decision is
2.327 ns at ss and 85 C (2.806 ns before). Energy is 0.668, 0.545 and
0.936 pJ a decision (0.662, 0.523 and 0.920 pJ before), and idle current
46 nA at tt and 78 nA at ff_hot. The pair runs at a gm/ID of 7.8 at tt and
0.4 V common mode, against 6.4 before.

The top plates see no more of the comparator than before. adc_dc gave
18.81 uW, 0.58 LSB, a gain error of 5.31 % and end codes 6 and 1017 at tt
(18.62 uW, 0.50 LSB, 5.10 %, 7 and 1016 before), and 24.00 uW, 0.50 LSB,
5.94 % and end codes 3 and 1020 at ff_hot (24.42 uW before, the rest
unchanged). The first evaluation
lifts a floating 1.15 pF top plate by 12.2 mV at 0.4 V and 27.3 mV at 0 V
common mode (tt), against 17.4 and 36.7 mV with the longer pair, so the
kick of note 4.9 is smaller as well.

Three traps of ngspice's control language were met on the way. repeat
takes its count when the control section is read, so it cannot take a
count from a vector. linearize of a plot that holds measured scalars warns
on each of them, so only the vectors needed are linearized. The plots made
by linearize shift the numbering, so the .noise spectrum is no longer
noise(2 icm + 1), and the bench steps back to it from the total plot with
setplot previous.

4.11 The drawn comparator's own offset voided the noise estimate
-----------------------------------------------------------------

The extraction of the drawn comparator has an offset of its own, 0.17 to
0.22 mV at the three corners. With equal inputs cmp_noise's balanced run
regenerated by itself, the 1 uV run of the weighting never reached 10 mV,
and the .noise operating point was not metastable, so the deck gave no
figure. The deck now nulls that offset at each common mode by secant steps
on six transients of 3.5 ns from reset and holds the noise input at the null
(within about 0.015 uV at tt) in the integration-time, weighting and
operating-point runs. It counts a failure if the balanced run sits more than
0.05 uV from the null where it is read. On the schematic the figure is
unchanged (0.40695 mV at tt). On the extraction it is 0.508, 0.425 and
0.582 mV at tt, ss_cold and ff_hot (`signoff sim signoff/descentsar.toml
cmp_noise --corner C`), higher than the schematic's because the wiring on
SP and SN (23 fF each) lengthens the integration (0.41 against 0.34 ns at
tt and 0.4 V) and raises the reset's kT/C share from 0.11 to 0.24 to
0.29 mV. The devices are found by their nets in the run's netlist
(model/blocks.py), because an extraction numbers them.

5. Layout
=========

5.1 The driver row failed DRC
-----------------------------

The first run of the kit's deck on the drawn cdac found four rules broken in
the driver row. The gate-contact Metal1 pad was 0.29 by 0.29 um, under the
0.09 um2 of M1.d, and is now 0.29 by 0.35 um. The output bar of the one- and
two-finger drivers covered a single drain, under the 0.144 um2 of M2.d, and
is now at least 0.6 um long. The Via1 and Via2 pairs of the VSS drops were
0.11 um apart (V1.b, V2.b) and are now 0.22 um apart.

The one-finger driver drawn on its own (layout/dac_driver.py, with the
same driver function) ends its output stub on a Metal2 pad above the VREF
rail, where the array has its channel line. A pad of 0.3 by 0.4 um broke
M2.d (0.144 um2) in signoff/cdac.toml's DRC, and it is now 0.3 by 0.5 um.

5.2 The weights saw unequal top-plate coupling
----------------------------------------------

The first extraction gave a wiring capacitance from TOP to each bottom plate
of 0.227 fF a unit on weight 2 up to 0.319 fF a unit on weights 9 and 10.
The bottom-plate tracks ran on Metal4, where the TopMetal1 sheet saw them
through the 0.25 um gaps between the plates, so every weight routed in all
32 half-rows gained about 1.5 fF whatever its size. Every unit now drops
onto a Metal4 skirt of its own, placed to cover the plate gaps beside it,
and the tracks moved to Metal3 with the side buses on Metal4. The coupling
is now 0.242 to 0.256 fF a unit, under 0.1 unit of error on any weight.

5.3 The array lowers alpha
--------------------------

The drawn array first added 21.9 fF from TOP to VSS, mostly from the dummy
ring at 3.0 um pitch, which is 1.8% of the 1235 fF that switches. Bottom
plates also couple to each other (606 fF between weights 1 and 2), which
slows the largest jump from 1.18 ns on the schematic to 4.88 ns at ss_cold,
still within its half cycle, and raises the charge drawn from VREF. The ring
now sits at 4.0 um pitch, which leaves 15.1 fF to VSS for 6694 um2 in place
of 6361 um2 (note 1.5); the wider driver fingers of note 1.6 later made it
6902 um2.

5.4 The comparator's wiring added offset drift
----------------------------------------------

The first extraction of the drawn comparator gave 0.49 mV of offset change
between 0.4 V and 0 V common mode without mismatch (row
cmp_offset_cm_layout, at most 0.3 mV) and 4.5 mV of offset. Long Metal3
columns at 0.5 um pitch were bunched near the axis, which put 4.4 fF from
SP to the tail gate and 1.42 fF of CLKB on SP against 0.46 fF on SN.
Simulations of the extraction with one net's capacitances made equal at a
time showed that a CLKB or tail-gate coupling that reaches only one latch
node costs about 6 mV of offset per fF. The fixes, each run through
cmp_offset on the extraction:

- the columns mirrored about the axis, with 1 um clear around SP, SN, INP
  and INN (0.11 mV)
- the CLKB track placed between SP and SN at the latch gates, where it had
  run beside SP alone (from 0.29 mV with 3 mV of offset)
- the CLKB and tail-gate columns moved outside every SP and SN track, the
  logic slots mirrored in width, and CLKB split in two at the resets (0.04
  mV, 0.71 mV of offset)
- a supply track first in each channel, where an SN track had run 0.7 um
  from a CLKB track of the next channel
- the DONE clear device (XMDR) moved onto the axis, away from the buffer
  whose input is SP

The drawn comparator gives 0.0375 mV of drift and 0.19 to 0.23 mV of
offset at every corner. Separate PMOS PCells 0.4 um apart had also left
pSD gaps of 0.04 um (pSD.b, 0.31 um), so one pSD and one NWell cover each
PMOS row.

5.5 Coupling in the switch raised its stress
--------------------------------------------

The first routing of the drawn switch packed its tracks 0.46 um apart
without regard to their neighbours, so pdb ran beside hold and charge,
the bottom plate beside tracking, and pgate beside tracking. On the
extraction the largest stress at tt rose from 1.076 to 1.204 VDDA: pdb was
kicked to 1.39 V at power-down entry and the bottom plate to -0.07 V. The
tracks are now 0.8 um apart, the tracking inverter sits beside its loads,
and weak or boosted nets are kept off switching ones, which gives 1.060
VDDA at tt. DRC on the first drawing also found a tap pSD per tile
(pSD.b), Via pads under 0.09 um2 (M1.d), well taps 1.24 um inside the
nBuLay edge (nmosi.b, now 1.45 um), ring contacts crowded at the corners
(Cnt.b), Via4 pairs too close (V4.b) and a Via1 at the end of the well rail
(V1.c1).

5.6 The isolated well has no device in the extraction
-----------------------------------------------------

The switch's well is drawn as the kit draws its isolbox: nBuLay under the
well, reaching 0.65 um into an NWell ring 1.05 um wide, tied by N+ and
Metal1 to VDDA. Magic's extraction joins the nBuLay to the VDDA net and the
well to its own net, with no device between them and none of the junction
capacitance, which the kit's Magic rules leave open. The sign-off command
refuses an isolbox in the schematic (it is "neither a defined subcircuit
nor a device of the kit" to its reader), so the schematic cannot carry it
either. An .ac run of the kit's isolbox at the drawn size (l = 19.03 um,
w = 8.8 um) gives 92.6, 100.2 and 111.1 fF with the well at 0, 0.4 and
0.8 V under a ring at 1.2 V, which the bottom plate drives while tracking.

layout/extract.py first added that isolbox to Magic's flat extraction.
Its junction diode then stopped two of the 33 model runs of a sign-off run
(ed6c377) on 'timestep too small', a DAC-step deck at tt sample 3 and the
sampler deck at tt sample 6. It now adds the junction as one 100.2 fF
capacitor from the well to the ring, the middle of the range above, and both
decks run through. The converter's configuration simulates that netlist for
the switch. switch_track on the isolbox version gave 0.213 mV of held error
at tt (`signoff sim signoff/descentsar.toml switch_track --corner tt` on
ed6c377), against 0.125 mV on Magic's extraction alone through
signoff/bootstrap_switch.toml, within its 0.8 mV. signoff/pending keeps the
item with a reason that starts with 'tool:'.

5.7 The drawn comparator's latch nodes cost delay and noise margin
------------------------------------------------------------------

The extraction of the drawn comparator adds 23.1 fF of wiring on SP,
22.9 fF on SN and 17.4 fF on the tail. Against its schematic, cmp_delay
rose from 2.33 to 2.918 ns at ss_cold and 85 C (at most 3 ns) and cmp_noise
from 0.471 to 0.582 mV at ff_hot (at most 0.6 mV), in the CI run of
cf1c9ef. Runs of the extraction with chosen wiring capacitors removed put
2.395 ns on the delay with no SP and SN wiring and 1.964 ns with no wiring
at all. SP to SN coupling costs about 0.040 ns per fF, since it counts
twice while the latch regenerates, and capacitance from one latch node to a
supply or the tail about 0.021 ns per fF.

Seven routings were tried, each through cmp_clock at ss_cold, cmp_noise at
ff_hot and the drift row of signoff/comparator.toml:

.. list-table::
   :header-rows: 1

   * - Change
     - SP, SN, tail (fF)
     - Delay (ns)
     - Noise (mV)
     - Drift (mV)
   * - present drawing
     - 23.1, 22.9, 17.4
     - 2.918
     - 0.582
     - 0.0375
   * - supply strips of the pair rows into the gate channels
     - 22.3, 22.1, 16.5
     - 2.899
     - 0.611
     - 0.0625
   * - and a 0.8 um pitch in the pair drain channels
     - 21.0, 20.7, 13.8
     - 2.877
     - 0.612
     - 0.0875
   * - and the latch-node columns near the axis, stepping out to the buffers
     - 19.5, 19.5, 14.2
     - 2.871
     - 0.624
     - 0.0375
   * - the step at 2 um, wider latch-gate pitch and drain-channel gap
     - 19.9, 19.8, 14.4
     - 2.890
     - 0.608
     - 0.0125
   * - and the supply columns moved, pair pitch 1.0 um
     - 19.0, 18.8, 13.3
     - 2.934
     - 0.721
     - 0.0125
   * - the step at 2 um with pair pitch 1.0 um alone
     - 19.8, 19.7, 14.1
     - 2.875
     - 0.602
     - 0.0125
   * - the 0.8 um pitch without the step, wider margins to the supplies
     - 20.3, 20.1, 13.9
     - 2.878
     - 0.586
     - 0.0375

Every routing cut the delay by 0.02 to 0.05 ns and raised the noise
estimate. The estimate is taken at the comparator's own offset, which
moved by about 0.25 mV for 0.1 fF of imbalance between SP and SN, and its
pair and latch weights follow that offset, so it does not fall steadily as
wiring is removed: on one routing, removing only the tail-gate wiring from
its extraction raised it from 0.721 to 0.779 mV. The drawing was kept as it
was, with both rows met, each within 3 % of its limit. A larger cut of the delay
needs the latch-node capacitance of the devices themselves, which is a
change of the comparator's sizing.

5.8 What the drawings add
-------------------------

The blocks' areas and the wiring capacitance that each extraction adds on
the top plates and the latch nodes, with their effect on the top-plate
load that never switches (Cp, datasheet section 4), are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Extraction adds
     - Top-plate load, schematic to drawn
   * - cdac, one side
     - 6902 um2
     - 125.1 fF unit wiring (switched), 15.1 fF TOP to VSS
     - 15.1 fF (sheet and ring)
   * - dac_driver, one finger
     - 39.2 um2
     - 1.3 fF on OUT
     - none
   * - comparator
     - 1001 um2
     - 11.0 fF on INP and INN, 23.1 and 22.9 fF on SP and SN, 17.4 fF on the tail
     - 33.1 to 39.2 fF
   * - bootstrap_switch
     - 3111 um2
     - 2.1 fF on VOUT, 14.2 fF on the boosted gate, 11.2 fF on the bottom plate, 100.2 fF well junction
     - 4.5 to 7.6 fF

Cp rose from 73.0 to 82.1 fF and alpha from 0.945 to 0.939 at tt, which
narrowed the span of codes 0 to 1023 by about 0.013 Vpp (note 1.12).

6. Model
========

6.1 The noise deck failed on a mismatch sample
----------------------------------------------

The model takes the comparator's noise from the deck of cmp_noise, which
needs a balanced latch at equal inputs. A mismatch sample leaves the latch
decided there, so its operating-point check failed and stopped the second
sample. The model's noise deck uses the run's header with the mismatch
library sections replaced by the plain ones, so the noise is that of the
nominal devices at the corner of the run.

6.2 The model's gain is 0.6% high
---------------------------------

On the DC set at tt, model_agree differed from the transistors by up to 5
codes, growing linearly from 0 at mid-scale to 5 at +-0.75 V. The model's
alpha is 0.9447 from the steps of each weight switched alone on a mid-scale
search path, against about 0.951 from the transistors' end codes. At full
scale the top plates sit elsewhere on the nonlinear junction and gate
capacitance of the switch and the comparator, and the sampler's held gain
is not modelled. model_agreement stays open until the model takes the held
transfer of the switch pair (model_sampler_sine) or steps measured on the
end paths.

6.3 The sampler's held gain
---------------------------

With the kick of note 4.9 removed, the codes still differed by up to 2 at
the ends of the DC set. The held top plate of sar_core on DC inputs from
0.025 to 0.775 V fell from 4.24 to 6.88 mV below the input at tt, a held
gain of 0.9965, while the model took the 5.6 mV pedestal at 0.4 V for every
level. With the held values of those runs, the model gave the transistors'
codes exactly at +-0.75 V (1019 and 4).

The model now takes the held error of each side from a run of sar_core on a
0.98 MHz full-scale sine (24 frames, comparator in reset), fitted against
level to third order and slope to first order with their two cross terms.
The fit leaves 2.4 to 4.1 uV rms. The pedestal at 0.4 V still comes from the
DAC-step run, because it holds the kick of the first evaluation. The slope
term is -0.51 mV per V/us at tt, about 1.25 mV at the sine's steepest point.
With the 7 um drivers, model_agree gave 1 LSB at every corner in the
sign-off run of 09:17 (SIGNOFF FAIL on an adc_dc timestep stop and the
overstress row, note 1.7), and sndr_model_nominal 57.53 dB at tt against
57.65 dB with the ideal sampler. With the 3 um drivers the kick of note 4.9
is back, and the end codes differ again.

6.4 The comparator's kick in the model
--------------------------------------

With the 3 um drivers kept (notes 4.9 and 1.7), the model takes the kick as
a difference on the comparator's input that grows with the units that the P
side has pulled to VSS beyond the N side. On the three-frame runs of
note 4.9 the difference peaked about 0.2 ns into the evaluation and fell to
1 or 2 mV by 0.5 ns, before the latch regenerated. With the values at
0.25 ns of the table in note 4.9 (-4.5, -6.9 and -3.4 mV for the whole
imbalance) put into the model by hand, the DC-set codes came within 0, 2
and 1 LSB at tt, ss_cold and ff_hot, the ss_cold codes now off the other
way. Scaling those values showed that about 0.7 of the peak fits ss_cold,
so the model takes the mean over the first 0.5 ns of the evaluation, which
keeps less of the peak where the drivers are slow.

A block run of its own, the kick deck, samples the DC set's +0.75 V level,
pulls P weights 1 to 7 (506 units) one a cycle as the search does, and
reads three evaluations after that at about 25 mV of common mode. The
first evaluation of the DAC-step runs, with both sides alike, gives the
part at balance, which is zero without mismatch. Run on the extracted
netlists of the model_agree runs of the stopped CI run of 4baa172, the kick
deck gave -3.45 mV at tt, -3.75 mV at ss_cold and -2.73 mV at ff_hot for
the 506 units, and the model then gave the transistors' DC-set codes within
1 LSB at the three corners, against 3, 3 and 2 LSB without it.

6.5 The model's block runs took most of the CI time
---------------------------------------------------

The clean-clone CI run of b4e5342 took 167 core-minutes of CPU, and the
model bench was its largest share: 33 runs, and three more for the
cdac_weight fault, each of about 120 s of CPU, beside three model_agree runs
that repeat the same block decks. Timed alone at tt on the decks of one
model run (ngspice's own elapsed time), the sampler deck took 48.8 s, the
two DAC-step decks 15.9 s and 15.5 s, the kick deck 14.0 s and the offset
deck 23.0 s. A profile of a converter run put 73 % of the time in the PSP
evaluation and its calls to the maths library, so a deck costs its
transistors times its Newton iterations, and most steps fall at edges.

Each deck was rewritten as a plain deck in benches/ that the model fills
through .param values (model/blocks.py, bench_deck):

- benches/sampler.sp holds the switch pair, both extracted arrays, the
  comparator in reset and sar_core's decoupling and wire loads, with the
  interface cells of TRACK, PD and CMPCLK and one held-low cell a side for
  the DAC inputs, which never switch there. With the same 24 frames it
  moved no held value by more than 6 uV against the sar_core deck, with a
  20 ns step limit in hold. Leaving the comparator out as well saved a
  further quarter but moved the fitted level and slope terms by 3 %, so it
  stays. The frames are now 7/12 of the sine's period (595 ns), so that
  12 of them sample the 0.98 MHz sine every 30 degrees. Against the 24
  frames of the old deck, the fitted held error moved by at most 62 uV
  over the full-scale ellipse of level and slope, and the fit residual
  rose from 2.9 to 9.6 uV rms, because evenly spread phases show the limit
  of the seven terms that the 24 clustered ones hid. reltol 1e-3 halved the
  run again but moved the cubic term by 20 %, so the deck keeps the
  configuration's 1e-4. It takes 14.8 s.
- benches/core_hold.sp is the DAC-step and kick deck, sar_core in hold
  with each DAC line raised at a given time. It prints both plates before
  every clock edge and the kick after it, so one deck serves all three
  runs. At reltol 1e-3 the steps moved by at most 40 uV (0.02 %) and the
  kick of the 506 units by 3 % (-3.554 against -3.445 mV at tt), and the
  three runs took 8.9, 8.5 and 6.3 s, but that tolerance did not last (see
  below). The kick run now stops after its first evaluation, since the next
  two gave the same value within 1 uV.
- The offset deck is benches/cmp_offset.sp itself. Its search reads the
  latch 7 ns after the clock edge, not 15 ns, and starts each common mode
  after the first from the offset before it, with eight halving steps over
  +-3.2 mV and the whole search again if it ends at that window's edge. At
  the five common modes of the old deck it took 12.0 s; the model now takes
  three (0.4, 0.2 and 0 V) and interpolates between them.
- The comparator noise bench of note 4.10 weights each instant of the
  comparison by charge-injection runs, about 23 s a run against 2 s for the
  old estimate. Injection runs 40 ps apart in place of 20 ps moved the
  estimate by 0.5 % at tt (0.4047 against 0.4069 mV at 0 V) in about half
  the time, but did not last either (see below). model_agree, which judges
  the agreement with the noise off, leaves the noise deck out.

One model run at tt then took 53 s of CPU in place of 123 s
(`signoff sim signoff/descentsar.toml model --corner tt`), with SNDR 57.64
against 57.71 dB and SFDR 72.76 against 72.90 dB. Swapping the new
parameters one group at a time into the old set moved the SFDR by +0.21 dB
for the sampler, +0.11 dB for the steps and +0.12 dB for the kick, each
within the spread that the step limit alone gave. model_agree still gave
1 LSB at tt.

The comparator bench was split the same way. cmp_offset ran its clocked
run for every one of its 60 mismatch samples, whose delay, energy and
reset figures no row judges, so that run moved into benches/cmp_clock.sp,
which runs at the nominal corners only (rows cmp_delay and
cmp_reset_equal). A sample then takes 6.4 s of CPU in place of about 19 s,
and the 20 offset changes at tt each moved by exactly one step of the
search (12.5 uV), 0.6875 mV worst against 0.675 mV. core_settle took
176 s because the 0.02 ns print step capped its steps: with a 0.1 ns cap it
takes 56 s at ss_cold and gives 6.38 ns against 6.45 ns, and no jump
moved by more than 0.1 ns at tt.

Two of these cuts did not last. In the CI run of 4bf8560 the DAC-step decks
at reltol 1e-3 stopped 15 of the 30 mismatch samples of the model on
'timestep too small' (trouble with node vdda, at about 313 ns), and the
noise deck at 40 ps voided its estimate at ss_cold, because the weight had
not fallen within its grid. The DAC-step decks went back to the
configuration's reltol of 1e-4 and the noise deck to the bench's 20 ps,
and all 33 model runs then went through at their corners (`signoff sim
signoff/descentsar.toml model --corner C --samples 10`). In the CI run of
4235dae the decks of one model run took 129 to 199 s of wall time between
them, with eight jobs sharing the machine, and the whole CI run took 141
core-minutes against the 167 of b4e5342 (README, section 4).

A second round of cuts followed, each measured on copies of the decks of
one model run (tt sample 1 of a CI run of 71c8740; ngspice's user time,
with other runs sharing the machine) and then in `signoff sim
signoff/descentsar.toml model --corner tt`:

- A decision of the comparator costs about 1.3 s of a hold deck, and most
  of its steps fall on the latch nodes, which hold less charge than the
  floor of the truncation test (chgtol, 1e-14 C by default). A floor of
  1e-13 C took each DAC-step run from 21 to 11.6 s and moved no step by
  more than 2.8 uV (0.2 % of the smallest) and the kick at balance by 1 %.
  In the model run at tt the largest step moved by 41 uV of 310 mV, and
  SNDR and SFDR stayed at 58.184 and 72.470 dB, so core_hold.sp takes the
  floor as a parameter and the DAC-step runs set it to 1e-13 C. The same
  floor moved the kick of the 506 units by 11 % and the sampler's held
  values by up to 67 uV, so the kick and sampler decks keep the default;
  1e-15 C moved those by 1 % and 8 uV against the default, and 3e-14 C by
  5 % and 14 uV. In the CI run of 52323b2 two of the 66 DAC-step runs then
  stopped on 'timestep too small' with trouble at node vdda (tt sample 4 at
  7.1 ns in the supply ramp, ss_cold sample 8 at 251 ns, just after a clock
  edge). VDDA reaches the core through the pins' 0.5 ohm source, and
  100 pF from VDDA to VSS ran those two through, but in the CI run of
  7457fd7 ss_cold sample 3 stopped the same way at 469 ns. On copies of the
  66 DAC-step decks of that run, a floor of 3e-14 C with the 100 pF stopped
  two (tt sample 2, both at 6.9 ns) at 13.9 s a run, while 1e-13 C with the
  100 pF and a 1 mohm source stopped none, at 11.0 s a run. The DAC-step
  runs take that supply through parameters of core_hold.sp, which keeps the
  0.5 ohm source without decoupling for the kick run and by default, as in
  the converter decks. In the model run at tt the supply moved no step by
  more than 2 uV (SNDR 58.122 against 58.118 dB, SFDR 72.424 against
  72.450 dB).
- The kick deck clocks the comparator in cycle 6 and in the cycle whose
  kick it reads, not in the six cycles between. That took it from about 15
  to about 6 s and moved the kick by 3.5 % (-2.754 against -2.661 mV at
  tt), the nominal SNDR at tt by 0.07 dB (58.118 dB) and the SFDR by
  0.02 dB (72.450 dB). The DAC-step decks keep every evaluation: without
  them the plates moved by up to 0.7 mV and the steps by up to 30 uV.
- The noise deck clocks the comparator 0.6 ns into each run, not 2 ns, and
  gave the same figures to 1 uV in 17.3 in place of 22.6 s. Injection runs
  with a 40 ps step limit in place of 20 ps read 0.568 against 0.407 mV,
  and starting the injections 0.1 ns rather than 0.4 ns ahead of the edge
  lost part of the reset kT/C (0.103 against 0.106 mV at 0.4 V), so
  neither was taken.
- The noise deck runs without mismatch, so its text was the same in the
  eleven runs of a corner, and model_agree's decks are those of the
  model's nominal run of the same corner. model/blocks.py now keeps the
  results of each deck that goes through under a hash of its text and of
  the files that it includes, and a run of the same text takes them, with
  a log that names the run that made them; a lock on the hash makes the
  second run wait for the first, and a deck that fails is not kept.
  Comment lines of the included files do not count, since signoff names
  the bench in the first line of each run's netlist. The
  nominal header sets the seed to 1, which draws nothing without the
  mismatch sections, and drops its title comment, so that every sample of
  a corner writes the same header. In `signoff sim
  signoff/descentsar.toml model --corner tt --samples 2` the nominal run
  and sample 2 took the noise results of sample 1.
- Not taken: KLU in place of Sparse (26.3 against 24.1 s on a DAC-step
  deck), the first evaluation alone in the DAC-step decks (above), a
  clock edge at 0.6 ns in cmp_offset (7 % less time), and a floor of
  1e-13 C with reltol 1e-3 in the DAC-step decks (20.5 s, no faster than
  the floor alone).

In the CI run of e1638c6 the 33 model runs took about 55 s of wall time
each, two decks at a time beside the other runs, the noise deck ran once
at each corner, model_agree and the model's nominal runs ran their 18
common decks once between them, and the whole CI run took 105
core-minutes against the 134 of b6d864f. The same work took 108 and 114
core-minutes in the CI runs of 066573d and aa17abe, every bench a few
per cent slower, so the 110 of the aim holds on average but not in every
run (README, section 4).
