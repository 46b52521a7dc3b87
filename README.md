# descentsar

descentsar is a fully differential 10-bit, 2 MS/s successive-approximation ADC
hard macro on IHP SG13G2. Each sample is resolved in 11 comparisons by the
generalized non-binary search on a redundant capacitor DAC under monotonic
switching, and the conversion logic sums the 11 decisions with fixed weights
into the 10-bit code, which corrects the decision errors that the redundancy
covers. It runs from a 32 MHz clock and a 0.8 V reference on 1.14 to 1.26 V,
from -40 to 85 C. Full scale is 1.6 Vpp differential at 0.4 V common mode
(1 LSB = 1.5625 mV).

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
| bootstrap_switch | blocks/bootstrap_switch.sp | thick-oxide NMOS sampling switch with its gate boosted by VDDA, charging stopped in power-down |
| cdac | blocks/cdac.sp (typed out by blocks/cdac.py), layout/cdac.py | one DAC side of 1.15 um square cap_cmim units with its drivers, drawn as a 32 by 16 common-centroid array with a dummy ring |
| dac_driver | blocks/dac_driver.sp | bottom-plate inverter on the VREF rail, sized with its weight |
| comparator | blocks/comparator.sp | PMOS-input dynamic latch, evaluating while CLK is high, with a NOR SR latch |
| sar_core | blocks/sar_core.sp | both sides, the comparator, kit interface cells and the wire loads that are not drawn |
| sar_ctrl | rtl/sar_ctrl.sv | 16-cycle frame, monotonic switching, weighted sum, power-down |

The comparator leaves out the cross-coupled PMOS stage of the StrongARM,
because the full StrongARM drifted by 7 to 18 mV with common mode in three
recorded sizings (doc/design_notes.rst, note 4.5). The sizes of the
comparator come from the gm/ID and latch tables in sizing/gmid_lv.txt, which
sizing/gmid.py makes from the kit models.

## 2. Results

The table gives the figures of the whole converter on transistors (schematic,
with estimated wire loads) and of the block benches. Every figure comes from
the whole `signoff run signoff/descentsar.toml` that `.ci/run` makes in a
clean clone, at the three locked corners (tt: 1.2 V, 27 C; ss_cold: 1.14 V,
-40 C; ff_hot: 1.26 V, 85 C), with five fixed-seed mismatch samples of the DC
set and twenty of the comparator.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| convert_tt, DC set at typical (adc_dc.max_dev_lsb) | at most 3 LSB | 0.75 LSB | tt | met |
| dc_linearity, DC set at every corner | at most 3 LSB | 0.75 LSB | tt (ss_cold 0.50, ff_hot 0.52) | met on the schematic; the DAC array is not drawn yet |
| dc_linearity_mismatch, five seeds | at most 3 LSB | 1.03 LSB | tt seed 1 | met |
| power, VDDA and VREF at 2 MS/s (adc_dc.power_uw) | at most 40 uW | 10.2 uW | tt | met |
| pd_current, VDDA and VREF in power-down (adc_wake.ipd_na) | at most 500 nA | 291 nA | ff_hot | met |
| wake_time, release to the first code within 3 LSB (adc_wake.wake_ns) | at most 1000 ns | 595 ns | every corner | met |
| wake_one_period (stretch) | at most 500 ns | 595 ns | every corner | missed |
| cmp_offset_cm, offset change from 0.4 V to 0 V common mode | at most 1.2 mV | 1.05 mV | ff_hot seed 19 | met |
| cmp_reset_equal, reset phases with OUTP equal to OUTN | 0 | 0 | every corner | met |
| dac_settle_time, largest jump to 0.25 LSB, VREF included | at most 15.6 ns | 1.18 ns | ss_cold | met |
| switch_track_error, held differential error of the switch pair | at most 0.8 mV | 0.06 mV | ff_hot | met |
| switch_overstress, largest voltage across two device terminals | at most 1 VDDA | 1.18 VDDA | ss_cold | missed, pending |
| offset (untrimmed, reported) | none | 0 LSB | tt (-1.5 to 3.5 LSB over seeds) | reported |
| gain_error (untrimmed, reported) | none | 3.2 % | tt (2.8 % at ss_cold, 3.6 % at ff_hot) | reported |

The gain error is the top-plate attenuation alpha (about 0.969 at tt), which
is untrimmed. The model, the drawn DAC array, the logic bench and the flow do
not exist yet, so their rows are not measured. Every row not met and every
part not built yet is listed in signoff/pending, which CI prints.

## 3. Set-up

The project needs ngspice 45 with d_cosim for Icarus, Icarus Verilog 13,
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
import (requirements.txt: pytest and gdstk, which brings NumPy). `make`
also draws the DAC array into build/layout/cdac.gds. `make signoff` runs
every bench at every corner, `make crossings` runs the block benches at the
crossings of doc/crossings.rst, and `bash .ci/run` does all of it from a
clean clone as CI does.

