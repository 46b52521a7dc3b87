=====================================================
descentsar: 10-bit 2 MS/s differential SAR ADC macro
=====================================================

1. Description
==============

descentsar is a fully differential 10-bit successive-approximation ADC hard
macro for IHP SG13G2. It samples at 2 MS/s from a 32 MHz clock, takes 11
comparisons a sample by the generalized non-binary search on a redundant,
monotonically switched DAC of 512 cap_cmim units a side, and corrects
decision errors within the redundancy by summing fixed decision weights in
its logic. The input is sampled by one bootstrapped thick-oxide switch a
side. A PMOS-input dynamic latch with an SR latch compares the top plates,
and inverter drivers on the VREF rail switch the bottom plates.

2. Ports
========

The macro has the following ports.

============  ======  ===========================  ==============================================
Port          Dir     Level                        Function
============  ======  ===========================  ==============================================
VDDA          supply  1.14 to 1.26 V               switches, comparator and interface cells
VDDD          supply  1.14 to 1.26 V               conversion logic
VREF          supply  0.8 V                        upper rail of the DAC drivers
VSS           supply  0 V                          common ground
VINP, VINN    in      0 to 0.8 V, 0.4 V common     1.6 Vpp differential specified, section 4
CLK           in      VDDD                         32 MHz conversion clock
PD            in      VDDD, asynchronous           power-down when high, resets the logic at once
DOUT[9:0]     out     VDDD                         offset-binary code, 0 to 1023
VALID         out     VDDD                         one CLK cycle high in cycle 15 of each frame
============  ======  ===========================  ==============================================

3. Timing
=========

One conversion frame is 16 CLK cycles (500 ns), as the table below gives.

=========  ============  ==============================================================
Cycles     Phase         Action
=========  ============  ==============================================================
0 to 3.5   track         TRACK high, bottom plates at VREF, comparator in reset
3.5        hold          TRACK falls on the falling CLK edge
4 to 14    compare       CMPCLK high in the first half cycle, decision registered on
                         the falling edge, one bottom plate switched, half a cycle to
                         settle
15         output        DOUT updated and VALID high for one cycle
=========  ============  ==============================================================

PD resets every register of the logic asynchronously, holds TRACK, CMPCLK
and the bottom-plate controls low and stops the bootstrap charging. After
PD falls, two synchroniser cycles and one bootstrap cycle precede the first
frame, and the first code within 3 LSB of the settled code is valid 594 ns
after release at every corner (bench adc_wake, run of section 5).

4. Conversion technique
=======================

The DAC jumps are 209, 147, 76, 40, 20, 8, 6, 3, 1 and 1 units of about
2.2 fF with a unit dummy, so 1 + 511 units span the range and decision k
tolerates an error of 94, 9, 4, 0, 0, 4, 0, 0, 1 and 0 units. Decision 1 is
taken on the held input. Each following decision lowers the higher top
plate by the next jump, so the common mode of the top plates falls from
0.4 V to about 0 V over the frame. The code is the sum of 418, 294, 152,
80, 40, 16, 12, 6, 2, 2 and 1 over the high decisions. The top-plate
parasitic scales every step by alpha = Cs / (Cs + Cp), where Cs is the
switched capacitance of a side and Cp the load on its top plate that never
switches, and appears as an untrimmed gain error.

The table below gives the top-plate capacitance of one side at tt by
source. The array figures come from the extraction of the drawn cdac
(capacitance only, `signoff extract signoff/cdac.toml cdac`), the ring's
share as the difference to an extraction of the array drawn without it.
The switch and the comparator come from .ac runs of their extractions on
the kit's device models (bench top_load): the switch in hold with its input
and top plate at 0.4 V, gate and well at VSS, and the comparator in reset
with CLK low, both inputs at 0.4 V, the latch nodes at 0 V and the floating
tail at 0.52 V. The route to the comparator is the wire load that sar_core
estimates until it is drawn.

=============================================  ===========  ==================================
Source                                         Capacitance  From
=============================================  ===========  ==================================
512 units of 1.15 um, switched                 1110 fF      kit model, 2.168 fF a unit
unit wiring to the bottom plates, switched     125.1 fF     extraction
top-plate sheet to substrate, wiring to VREF   8.6 fF       extraction without the ring
dummy ring at 4.0 um pitch, to VSS             6.8 fF       extraction, 15.1 fF with the sheet
sampling switch in hold, with its wiring       7.6 fF       top_load (7.9 fF at 0 V)
comparator input in reset, with its wiring     39.2 fF      top_load (38.4 fF at 0 V)
route to the comparator, 150 um of Metal3      20 fF        estimate in sar_core
load that never switches, Cp                   82.1 fF      last five rows
=============================================  ===========  ==================================

With Cs of 1235 fF this gives alpha of 0.938, and the model's DAC steps on
sar_core give 0.939. At ss_cold and ff_hot the switch takes 7.6 and 7.5 fF
and the comparator 38.8 fF at both. The comparator's pair is the largest
part, and its size is set by the noise row (design notes 4.8 and 4.10). The
drawn switch and comparator add 3.1 and 6.1 fF of wiring to the figures of
their schematics (4.5 and 33.1 fF).

The search balances the input only within 2 alpha VREF, so codes 0 to 1023
span less than the specified 1.6 Vpp, and the span cannot reach it with
512 units and the 0.8 V reference (design note 1.10). The table below gives
the span that the line through the DC set's end codes maps onto the 1024
codes at each corner, centred on 0 V within the offset. An input beyond it,
up to the ends of the specified range, gives code 0 or 1023: -0.8 V and
+0.8 V convert to 0 and 1023 at every corner (bench adc_range).

=========  =================  =============  ==========================
Corner     Codes at +-0.72 V  Span           Input for codes 0 to 1023
=========  =================  =============  ==========================
tt         22 and 1001        1.506 Vpp      -0.753 to +0.753 V
ss_cold    25 and 998         1.516 Vpp      -0.758 to +0.758 V
ff_hot     18 and 1004        1.496 Vpp      -0.748 to +0.748 V
=========  =================  =============  ==========================

The span comes from adc_dc and the end codes at +-0.8 V from adc_range, in
the CI run of section 5, and the loads of the switch and the comparator
from top_load run at each corner with `signoff sim signoff/descentsar.toml
top_load --corner C` on the same blocks. The DC set's even levels end at
+-0.72 V, inside the span at every corner (design note 1.12). Three attempts to widen the span
by raising alpha are recorded in doc/attempts/input_range_vpp_1.rst to
_3.rst (design note 1.10).

The macro has no feedback amplifier and no self-biased block. The
comparator and the drivers are clocked or static CMOS, and the switch is
charged from VDDA in every frame, so no stability or start-up run applies.

5. Electrical characteristics
=============================

The table below gives the figures of the sign-off part of the clean-clone
CI run of commit c9a2488 (2026-12-26, `signoff run signoff/descentsar.toml
-j 8` inside `bash .ci/run`) unless a row names another run. Corners are tt
(1.2 V, 27 C), ss_cold (1.14 V, -40 C, wcs passives) and ff_hot (1.26 V,
85 C, bcs passives). Mismatch figures are the worst of fixed seeds.
"Extracted" means every block from its drawing: the cdac sides, their
drivers and the comparator from signoff's extraction (capacitance only),
the switch from Magic's extraction with its well junction (section 6), and
the kit's interface cells from their own layout.

================================  ==============  ===========================  ===========================
Parameter                         Value           Corner and seed              Source
================================  ==============  ===========================  ===========================
SNDR, -1 dBFS at 0.98 MHz         57.27 dB        tt                           model on extracted blocks
SNDR, worst                       56.21 dB        ff_hot, sample 1 of 10       model on extracted blocks
SFDR                              74.28 dB        tt (69.58 ff_hot)            model on extracted blocks
ENOB, (SNDR - 1.76) / 6.02        9.22 bit        tt (9.04 worst)              model on extracted blocks
DC set, largest code deviation    0.83 LSB        tt (1.00 ff_hot)             transistors, extracted
DC set, with mismatch             1.00 LSB        tt, sample 4 of 5            transistors, extracted
DNL, static                       -0.22 LSB       ff_hot (-0.20 tt)            model, noise off
INL, static                       -0.38 LSB       ff_hot (-0.32 tt)            model, noise off
Folds of the transfer, static     29 to 127, one  29 at tt and ss_cold, 127    model, noise off
                                  code each       at ff_hot, each over at
                                                  most 0.18 LSB of input
Offset, untrimmed                 0 LSB           every corner (-1 to +1.5     transistors, extracted
                                                  LSB over seeds)
Gain error, untrimmed             6.23 %          tt (5.58 to 6.99 %)          transistors, extracted
Input span onto codes 0 to 1023   1.506 Vpp       tt (1.496 ff_hot)            transistors, extracted
Codes at -0.8 V and +0.8 V        0 and 1023      every corner, section 4      transistors, extracted
Analog power, VDDA and VREF       26.1 uW         tt (31.7 uW ff_hot)          transistors, extracted
Logic power                       197 uW          fast corner, default          OpenROAD flow
                                                  activity
Figure of merit (Walden)          21.9 fJ/step    tt, analog power only        model and transistors
Power-down current                304 nA          ff_hot                       transistors, extracted
Wake time to a good code          594 ns          every corner                 transistors, extracted
Offset drift, 0.4 V to 0 V CM     0.988 mV        ff_hot, sample 8 of 20       extracted comparator
Comparator noise, estimate        0.582 mV rms    ff_hot (0.425 ss_cold)       extracted, weighted .noise
Comparator decision time          2.92 ns         ss_cold at 85 C              extracted comparator
Comparator energy a decision      1.03 pJ         tt (1.32 pJ ff_hot)          extracted comparator
Largest DAC jump settling         4.25 ns         ss_cold                      extracted
Every jump of the core settled    6.57 ns         ss_cold                      extracted
Switch overstress                 1.083 VDDA      ss_cold                      extracted, above 1 VDDA
Area of one drawn DAC side        6902 um2        drawn                        layout
Setup and hold slack, 32 MHz      6.81, 0.111 ns  slow and fast, 5 % derate    OpenROAD flow
================================  ==============  ===========================  ===========================

The figure of merit divides the analog power at tt by 2^ENOB times the
sample rate. DNL and INL are those of the model's static transfer (noise
off) from a ramp of 1024 points an LSB, endpoint method
(doc/model_records.rst, `make model-records` on the run folders of the same
run). The static transfer is not strictly monotonic: the code falls back
by one code at 29 places of the ramp at tt and at ss_cold and at 127 at
ff_hot, each over at most 0.18 LSB of input (0.170 at tt, 0.177 at
ss_cold, 0.180 at ff_hot), and no code is missing. The folds at ff_hot went
from 90 in the CI run of e1638c6 to 127 with the drawn blocks. The model
agrees with the transistors on the DC set within 1 LSB at every corner. It
takes the comparator's kick from a block run of its own: the kick lifts a
top plate less when more of its bottom plates are pulled to VSS, so near
full scale it adds 2.6 mV at tt to the comparator's input (2.5 mV at
ss_cold, 2.4 mV at ff_hot; design notes 4.9 and 6.4). The drawn blocks cost
the comparator's delay and noise most of their margin, and the analog power
rose from 18.4 to 26.1 uW at tt with the comparator's wiring (design note
5.7). switch_overstress is out of reach after three recorded attempts
(design note 3.8); raising PD during tracking, which the bench includes, is
mended (design note 3.10). The input span and the codes at -0.8 V and
+0.8 V come from the runs named in section 4, and the span is out of reach
of the specified 1.6 Vpp after three recorded attempts (design note 1.10).

6. Layout
=========

Every leaf block is drawn by a short gdstk script in layout/ from the kit's
PCells and extracted with capacitance only. The converter, block and model
runs simulate these extractions, and the kit's interface cells their own
extracted layout. The routes between the blocks (top plates to the
comparator, CMPCLK, TRACK and PD across the core) are not drawn yet and
keep their wire-load estimates in sar_core. The table below gives each
block's size and the wiring capacitance that its extraction adds on the
nets that set the converter's accuracy. The sizes are the bounding boxes
that `signoff run` reports (CELL.area_um2), and the capacitances the sums
of the wiring capacitors on each net in `signoff extract` of each block's
configuration.

================  ======================  ===========  ================================================
Block             Size                    Area         Extraction adds
================  ======================  ===========  ================================================
cdac, one side    see section 4           6902 um2     125.1 fF unit wiring to the bottom plates, 15.1 fF TOP to VSS
dac_driver        3.60 x 10.90 um         39.2 um2     1.3 fF on OUT, 0.9 fF on IN
comparator        22.30 x 44.90 um        1001 um2     11.0 fF on INP and on INN, 23.1 fF on SP, 22.9 fF on SN, 17.4 fF on the tail
bootstrap_switch  101.18 x 30.75 um       3111 um2     2.1 fF on VOUT, 14.2 fF on the boosted gate, 11.2 fF on the bottom plate
================  ======================  ===========  ================================================

The comparator's input pair is a two-row common centroid (ABBA BAAB over
BAAB ABBA) with dummies at the row ends, and its NMOS latch a cross-quad.
The clock, buffers, DONE logic and SR latch are mirrored about the axis,
and SP and SN, like INP and INN, run equal lengths on the same layers. Its
extraction without mismatch moves the offset by 0.0375 mV between 0.4 V
and 0 V common mode at every corner (row cmp_offset_cm_layout of
signoff/comparator.toml, at most 0.3 mV). SP and SN carry equal wiring
within 0.2 fF, because a clock coupling that reaches only one latch node
costs about 6 mV of offset per fF (design note 5.4).

The switch's boosted-gate NMOS devices sit in an isolated p-well on
nBuLay, ringed by NWell on VDDA. The thick-oxide sampling device has four
fingers with VOUT on the inner diffusions, and the 10 by 10 um boost
capacitor sits beside the well. The well's junction to the ring, about
100 fF, is the kit's isolbox, which Magic does not extract. layout/extract.py
adds it to Magic's extraction as a capacitor, and the converter runs
simulate that netlist (design note 5.6).

The plots are drawn by layout/plot.py from the GDS files in build/layout/.
`signoff run` passes DRC, LVS and the block's own row in signoff/cdac.toml
(cdac and dac_driver), signoff/comparator.toml and
signoff/bootstrap_switch.toml.

.. image:: cdac_layout.png

.. image:: comparator_layout.png

.. image:: bootstrap_switch_layout.png

.. image:: dac_driver_layout.png

7. Model plots
==============

The plots below are drawn by the scripts in doc/plots/ from the run folders
of the sign-off run named in section 5. The first is the model's output
spectrum at the corner and seed with the lowest SNDR.

.. image:: model_spectrum.png

DNL and INL of the model's static transfer at the three corners follow.

.. image:: model_linearity.png

The last plot compares the transistor codes of the DC set at tt with the
model's codes.

.. image:: model_agreement.png
