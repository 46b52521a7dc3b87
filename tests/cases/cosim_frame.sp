* cosim_frame.sp  sar_ctrl frames through d_cosim

* =============================================================================
* Stimulus
* =============================================================================

vclk  clk_a  0 pulse(0 1.2 15.625n 0.1n 0.1n 15.525n 31.25n)
vpd   pd_a   0 pwl(0 1.2 110n 1.2 110.1n 0)

* Decisions 10110100110, 01100101101 and 11111111111, each set 5 ns into
* its evaluate half
vcmp  cmpp_a 0 pwl(0 0
* frame 1
+ 364.275n 0 364.375n 1.2  395.525n 1.2 395.625n 0
+ 426.775n 0 426.875n 1.2  489.275n 1.2 489.375n 0
+ 520.525n 0 520.625n 1.2  551.775n 1.2 551.875n 0
+ 614.275n 0 614.375n 1.2  676.775n 1.2 676.875n 0
* frame 2
+ 895.525n 0 895.625n 1.2  958.025n 1.2 958.125n 0
+ 1020.525n 0 1020.625n 1.2  1051.775n 1.2 1051.875n 0
+ 1083.025n 0 1083.125n 1.2  1145.525n 1.2 1145.625n 0
+ 1176.775n 0 1176.875n 1.2)

* =============================================================================
* Logic
* =============================================================================

ain [clk_a pd_a cmpp_a] [clk pd cmp_p] to_digital

actrl [clk pd cmp_p]
+ [track cmpclk
+  dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+  dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+  valid] ctrl

aout [track cmpclk
+  dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+  dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+  valid]
+ [track_a cmpclk_a
+  dp9_a dp8_a dp7_a dp6_a dp5_a dp4_a dp3_a dp2_a dp1_a dp0_a
+  dn9_a dn8_a dn7_a dn6_a dn5_a dn4_a dn3_a dn2_a dn1_a dn0_a
+  dout9_a dout8_a dout7_a dout6_a dout5_a dout4_a dout3_a dout2_a dout1_a dout0_a
+  valid_a] to_analog

* ngspice lowercases the deck, so an absolute path with capitals in it
* would no longer name the file. The logic is linked into the run folder
* under a lowercase name before the analysis, when d_cosim opens it.
.model ctrl       d_cosim     simulation="ivlng" sim_args=["sar_ctrl.vvp"]
.model to_digital adc_bridge  in_low=0.6 in_high=0.6
.model to_analog  dac_bridge  out_low=0 out_high=1.2 out_undef=0.6 t_rise=0.1n t_fall=0.1n

.options noinit

* =============================================================================
* Analysis and figures
* =============================================================================

.control
set num_threads=1
shell ln -sf "$ROOT/build/rtl/sar_ctrl.vvp" sar_ctrl.vvp
tran 0.1n 1750n

let period  = 31.25e-9
let release = 110e-9
let start   = 234.375e-9

* Outputs in power-down, where an unknown shows as 0.6 V
let pdwindow = time lt (release - 1e-9)
let pd_max_out = 0
foreach name track cmpclk dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid
  let level = vecmax(v({$name}_a) * pdwindow)
  if level gt pd_max_out
    let pd_max_out = level
  end
end
echo pd_max_out = $&pd_max_out

* First VALID after release
meas tran valid_rise when v(valid_a)=0.6 rise=1
let first_valid_ns = (valid_rise - release) * 1e9
echo first_valid_ns = $&first_valid_ns

* First track phase
meas tran track_rise when v(track_a)=0.6 rise=1
meas tran track_fall when v(track_a)=0.6 fall=1
let track_ns = (track_fall - track_rise) * 1e9
echo track_ns = $&track_ns

* Rising edges
let points = length(time)
let later  = time[1,points-1]
let valid_edges  = (v(valid_a)[1,points-1] gt 0.6) * (v(valid_a)[0,points-2] le 0.6)
let cmpclk_edges = (v(cmpclk_a)[1,points-1] gt 0.6) * (v(cmpclk_a)[0,points-2] le 0.6)
let valid_pulses  = mean(valid_edges) * length(valid_edges)
let cmpclk_pulses = mean(cmpclk_edges) * length(cmpclk_edges)
echo valid_pulses = $&valid_pulses
echo cmpclk_pulses = $&cmpclk_pulses

* Frames
compose weight values 418 294 152 80 40 16 12 6 2 2 1
let frame = 0
while frame lt 3
  let frame_start = start + 16 * frame * period
  let inside = (later gt frame_start) * (later lt (frame_start + 16 * period))
  let frame_cmpclk = mean(cmpclk_edges * inside) * length(inside)
  let frame_valid  = mean(valid_edges * inside) * length(inside)

  let fed = 0
  let k = 0
  while k lt 11
    let tdecision = frame_start + (4.5 + k) * period - 1e-9
    meas tran decision find v(cmpp_a) at=$&tdecision
    let fed = fed + weight[k] * (decision gt 0.6)
    let k = k + 1
  end

  let ttrack  = frame_start + 2 * period
  let tswitch = frame_start + 14.75 * period
  let tcode   = frame_start + 15.5 * period
  let track_word = 0
  let dp_word = 0
  let dn_word = 0
  let code    = 0
  let bit = 0
  while bit lt 10
    meas tran level find v(dp{$&bit}_a) at=$&ttrack
    let track_word = track_word + (2 ^ bit) * (level gt 0.6)
    meas tran level find v(dn{$&bit}_a) at=$&ttrack
    let track_word = track_word + (2 ^ (bit + 10)) * (level gt 0.6)
    meas tran level find v(dp{$&bit}_a) at=$&tswitch
    let dp_word = dp_word + (2 ^ bit) * (level gt 0.6)
    meas tran level find v(dn{$&bit}_a) at=$&tswitch
    let dn_word = dn_word + (2 ^ bit) * (level gt 0.6)
    meas tran level find v(dout{$&bit}_a) at=$&tcode
    let code = code + (2 ^ bit) * (level gt 0.6)
    let bit = bit + 1
  end

  let number = frame + 1
  echo cmpclk_pulses_$&number = $&frame_cmpclk
  echo valid_pulses_$&number = $&frame_valid
  echo fed_code_$&number = $&fed
  echo track_word_$&number = $&track_word
  echo dp_word_$&number = $&dp_word
  echo dn_word_$&number = $&dn_word
  echo dout_$&number = $&code
  let frame = frame + 1
end
.endc

.end
