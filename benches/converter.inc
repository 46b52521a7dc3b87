* ----------------------------------------------------------------------------
* converter.inc   sar_core, sar_ctrl and the bench pins around them
* ----------------------------------------------------------------------------
* The deck sets vref, vddd, ramp and release, and drives inp_source and
* inn_source.

.include ../blocks/sar_core.sp

* ------------------------------
* Supplies and pins
* ------------------------------
Vss    VSS          0   0
* Supplies ramp up from 0 V and the run starts from zero (uic), so no
* operating point of the floating top plates is needed.
Vvdda  vdda_source  VSS pwl(0 0 {ramp} {vdd})
Rvdda  vdda_source  VDDA 0.5
Vvref  vref_source  VSS pwl(0 0 {ramp} {vref})
Rvref  vref_source  VREF 10

* clock and power-down from 50 ohm sources with 100 ps edges
Vclk   clk_source   VSS pulse(0 {vddd} 15.625n 0.1n 0.1n 15.525n 31.25n)
Rclk   clk_source   clk_pin 50
Cclk   clk_pin      VSS 20f
Vpd    pd_source    VSS pwl(0 0 {ramp} {vddd} {release} {vddd} {release+0.1n} 0)
Rpd    pd_source    pd_pin 50
Cpd    pd_pin       VSS 20f

* inputs from 50 ohm sources
Rinp   inp_source   VINP 50
Rinn   inn_source   VINN 50

* ------------------------------
* Converter
* ------------------------------
Xcore VDDA VREF VSS VINP VINN track_a pd_pin cmpclk_a dp0_a dp1_a dp2_a dp3_a dp4_a dp5_a dp6_a dp7_a dp8_a dp9_a dn0_a dn1_a dn2_a dn3_a dn4_a dn5_a dn6_a dn7_a dn8_a dn9_a outp outn sar_core

Actrl_in [clk_pin pd_pin outp] [clk pd cmp_p] to_logic
Actrl [clk pd cmp_p]
+ [track cmpclk dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid] ctrl
Actrl_out [track cmpclk dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid]
+ [track_a cmpclk_a dp9_a dp8_a dp7_a dp6_a dp5_a dp4_a dp3_a dp2_a dp1_a dp0_a dn9_a dn8_a dn7_a dn6_a dn5_a dn4_a dn3_a dn2_a dn1_a dn0_a
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid] to_pins

.model ctrl     d_cosim    simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]
* The clock and the comparator reach the logic 0.1 ns after they cross half
* of VDDD, both alike, so the order of the logic's inputs is that of the pins.
* With the bridge's default of 1 ns, ngspice stopped on 'timestep too small'
* in some runs as the logic's outputs switched 2 ns after a clock edge
* (design note 1.9).
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n
.model to_pins  dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.1n t_fall=0.1n
