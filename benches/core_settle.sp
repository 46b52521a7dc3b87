core_settle: every DAC jump of sar_core in hold, timed to its target
* ----------------------------------------------------------------------------
* core_settle.sp   settling of each jump on the whole core
* ----------------------------------------------------------------------------

.param vref=0.8 vddd=1.2
.param period=31.25n ramp=10n
.csparam period={period} vsupply={vdd}

.include ../blocks/sar_core.sp

* ------------------------------
* Supplies
* ------------------------------
Vss    VSS          0   0
Vvdda  vdda_source  VSS pwl(0 0 {ramp} {vdd})
Rvdda  vdda_source  VDDA 0.5
Vvref  vref_source  VSS pwl(0 0 {ramp} {vref})
Rvref  vref_source  VREF 10

* ------------------------------
* Control pins, 50 ohm and 100 ps edges
* ------------------------------
* PD is released at 20 ns and TRACK runs from cycle 2 to the falling edge in
* cycle 5, as in a frame. CMPCLK then evaluates in the first half of every
* cycle from cycle 6 on, so the comparator is attached and clocked.
Vpd    pd_source    VSS pwl(0 0 {ramp} {vddd} 20n {vddd} 20.1n 0)
Rpd    pd_source    pd_pin 50
Vtrack track_source VSS pwl(0 0 62.5n 0 62.6n {vddd} 171.875n {vddd} 171.975n 0)
Rtrack track_source track_pin 50
Vclk   clk_source   VSS pulse(0 {vddd} 187.5n 0.1n 0.1n 15.525n 31.25n)
Rclk   clk_source   clk_pin 50

* Jump k is switched at the falling edge of cycle 4 + 2k, on P for odd k and
* on N for even k, which lowers the common mode as a conversion does. Each
* jump then has one whole cycle more to reach its final value.
Vdp1   dp1_source   VSS pwl(0 0 203.125n 0 203.225n {vddd})
Vdn2   dn2_source   VSS pwl(0 0 265.625n 0 265.725n {vddd})
Vdp3   dp3_source   VSS pwl(0 0 328.125n 0 328.225n {vddd})
Vdn4   dn4_source   VSS pwl(0 0 390.625n 0 390.725n {vddd})
Vdp5   dp5_source   VSS pwl(0 0 453.125n 0 453.225n {vddd})
Vdn6   dn6_source   VSS pwl(0 0 515.625n 0 515.725n {vddd})
Vdp7   dp7_source   VSS pwl(0 0 578.125n 0 578.225n {vddd})
Vdn8   dn8_source   VSS pwl(0 0 640.625n 0 640.725n {vddd})
Vdp9   dp9_source   VSS pwl(0 0 703.125n 0 703.225n {vddd})
Vdn10  dn10_source  VSS pwl(0 0 765.625n 0 765.725n {vddd})
Rdp1   dp1_source   dp1_pin  50
Rdn2   dn2_source   dn2_pin  50
Rdp3   dp3_source   dp3_pin  50
Rdn4   dn4_source   dn4_pin  50
Rdp5   dp5_source   dp5_pin  50
Rdn6   dn6_source   dn6_pin  50
Rdp7   dp7_source   dp7_pin  50
Rdn8   dn8_source   dn8_pin  50
Rdp9   dp9_source   dp9_pin  50
Rdn10  dn10_source  dn10_pin 50
Vlow   low_source   VSS 0
Rlow   low_source   low_pin  50

* ------------------------------
* Input, 0 V differential
* ------------------------------
Vinp   inp_source   VSS 0.4
Vinn   inn_source   VSS 0.4
Rinp   inp_source   VINP 50
Rinn   inn_source   VINN 50

* ------------------------------
* Core
* ------------------------------
Xcore VDDA VREF VSS VINP VINN track_pin pd_pin clk_pin
+ dp1_pin low_pin dp3_pin low_pin dp5_pin low_pin dp7_pin low_pin dp9_pin low_pin
+ low_pin dn2_pin low_pin dn4_pin low_pin dn6_pin low_pin dn8_pin low_pin dn10_pin
+ outp outn sar_core

* ------------------------------
* Run and figures
* ------------------------------
.control
set num_threads=1
save v(xcore.topp) v(xcore.topn)
* Steps are capped at 0.1 ns, so each settling time is read to about that:
* against the 0.02 ns cap that the print step used to set, no jump moved by
* more than 0.1 ns at tt, in a third of the run time (design note 6.5).
tran 0.02n 830n 0 0.1n uic

* Each jump's error is taken against its value one cycle later, at the same
* clock phase, and its settling time is the last instant in its half cycle at
* which the error exceeds the target. A jump still outside its target at the
* end of the half cycle reads as one whole period, which fails the row.
let diff    = v(xcore.topp) - v(xcore.topn)
let lsb     = 0.8 / 512
compose target values 9 4 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25
let settle  = vector(10)
let worst   = 0
let k = 0
while k lt 10
  let tswitch = (6.5 + 2 * k) * period
  let tdecide = tswitch + period / 2 - 0.2n
  let tfinal  = tdecide + period
  meas tran vfinal find diff at=$&tfinal
  meas tran vdecide find diff at=$&tdecide
  let error  = abs(diff - vfinal) / lsb
  let window = (time ge tswitch) * (time le tdecide)
  let outside = (error gt target[k]) * window
  let tlast  = vecmax(outside * time)
  let settle[k] = tlast - tswitch
  if tlast lt tswitch
    let settle[k] = 0
  end
  if abs(vdecide - vfinal) / lsb gt target[k]
    let settle[k] = period
  end
  let number = k + 1
  let ns     = settle[k] * 1e9
  let left   = abs(vdecide - vfinal) / lsb
  echo "* jump $&number settles in $&ns ns, $&left LSB left at the decision"
  if settle[k] gt worst
    let worst = settle[k]
  end
  let k = k + 1
end
let settle_ns = worst * 1e9
echo settle_ns = $&settle_ns
.endc

.end
