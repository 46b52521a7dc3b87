core_hold: sar_core in hold with its weights switched one at a time
* ----------------------------------------------------------------------------
* core_hold.sp   DAC steps and comparator kick of sar_core
* ----------------------------------------------------------------------------
* The model runs this deck at the corner and seed of its own run and sets
* the input, the length and the rise of each DAC line below through .param
* lines of its own.

.include ../blocks/sar_core.sp

.param ramp=10n period=31.25n
.param vinp=0.4 vinn=0.4 cycles=17
* Each DAC line rises at its time; a line left at 1 s stays low.
.param tdp1=1 tdp2=1 tdp3=1 tdp4=1 tdp5=1 tdp6=1 tdp7=1 tdp8=1 tdp9=1 tdp10=1
.param tdn1=1 tdn2=1 tdn3=1 tdn4=1 tdn5=1 tdn6=1 tdn7=1 tdn8=1 tdn9=1 tdn10=1
.csparam period={period} cycles={cycles} clk_half={vdd/2}
.csparam tstop={cycles*period + 1n}

* Charge tolerance of the truncation test, ngspice's default. Most of the
* run's time goes into the comparator's decisions, whose latch nodes hold
* less charge than this floor. The model's DAC-step runs take 1e-13 C, which
* halved their time at tt and moved no step by more than 3 uV; its kick run
* keeps the default, since 1e-13 C moved the kick of 506 units by 11 %
* (design note 6.5).
.param charge_tol=1e-14
.csparam charge_tol={charge_tol}

* Every cycle evaluates unless the run says otherwise (see Vclk below).
.param evaluations=1000 last_cycle=0
.param vdda_r=0.5 vdda_decap=0
.csparam evaluations={evaluations} last_cycle={last_cycle}

* ------------------------------
* Supplies and pins
* ------------------------------
* The top plates float in hold from a zero start (design note 1.7).
.options rshunt=1e12
Vss    VSS          0   0
Vvdda  vdda_source  VSS pwl(0 0 {ramp} {vdd})
* The pins' 0.5 ohm source and no decoupling by default, as in the converter
* decks; the model's DAC-step runs set both (model/blocks.py).
Rvdda  vdda_source  VDDA {vdda_r}
Cvdda  VDDA         VSS {vdda_decap}
Vvref  vref_source  VSS pwl(0 0 {ramp} {vref})
Rvref  vref_source  VREF 10
Vpd    pd_source    VSS pwl(0 0 {ramp} {vddd} 20n {vddd} 20.1n 0)
Rpd    pd_source    pd_pin 50

* TRACK from cycle 2 to the falling edge of cycle 5, then CMPCLK evaluates
* in the first half of each cycle from cycle 6 on, as in a frame, for
* `evaluations` cycles, and once more in cycle `last_cycle` when that is
* given (0: none).
Vtrack track_source VSS pwl(0 0 62.5n 0 62.6n {vddd} 171.875n {vddd} 171.975n 0)
Rtrack track_source track_pin 50
Vclk   clk_first    VSS pulse(0 {vddd} 187.5n 0.1n 0.1n 15.525n 31.25n {evaluations})
Vclk2  clk_source   clk_first pulse(0 {last_cycle > 0 ? vddd : 0} {max(last_cycle, 1)*period} 0.1n 0.1n 15.525n 31.25n 1)
Rclk   clk_source   clk_pin 50

Vdp1   dp1_source   VSS pwl(0 0 {tdp1} 0 {tdp1 + 0.1n} {vddd})
Vdp2   dp2_source   VSS pwl(0 0 {tdp2} 0 {tdp2 + 0.1n} {vddd})
Vdp3   dp3_source   VSS pwl(0 0 {tdp3} 0 {tdp3 + 0.1n} {vddd})
Vdp4   dp4_source   VSS pwl(0 0 {tdp4} 0 {tdp4 + 0.1n} {vddd})
Vdp5   dp5_source   VSS pwl(0 0 {tdp5} 0 {tdp5 + 0.1n} {vddd})
Vdp6   dp6_source   VSS pwl(0 0 {tdp6} 0 {tdp6 + 0.1n} {vddd})
Vdp7   dp7_source   VSS pwl(0 0 {tdp7} 0 {tdp7 + 0.1n} {vddd})
Vdp8   dp8_source   VSS pwl(0 0 {tdp8} 0 {tdp8 + 0.1n} {vddd})
Vdp9   dp9_source   VSS pwl(0 0 {tdp9} 0 {tdp9 + 0.1n} {vddd})
Vdp10  dp10_source  VSS pwl(0 0 {tdp10} 0 {tdp10 + 0.1n} {vddd})
Vdn1   dn1_source   VSS pwl(0 0 {tdn1} 0 {tdn1 + 0.1n} {vddd})
Vdn2   dn2_source   VSS pwl(0 0 {tdn2} 0 {tdn2 + 0.1n} {vddd})
Vdn3   dn3_source   VSS pwl(0 0 {tdn3} 0 {tdn3 + 0.1n} {vddd})
Vdn4   dn4_source   VSS pwl(0 0 {tdn4} 0 {tdn4 + 0.1n} {vddd})
Vdn5   dn5_source   VSS pwl(0 0 {tdn5} 0 {tdn5 + 0.1n} {vddd})
Vdn6   dn6_source   VSS pwl(0 0 {tdn6} 0 {tdn6 + 0.1n} {vddd})
Vdn7   dn7_source   VSS pwl(0 0 {tdn7} 0 {tdn7 + 0.1n} {vddd})
Vdn8   dn8_source   VSS pwl(0 0 {tdn8} 0 {tdn8 + 0.1n} {vddd})
Vdn9   dn9_source   VSS pwl(0 0 {tdn9} 0 {tdn9 + 0.1n} {vddd})
Vdn10  dn10_source  VSS pwl(0 0 {tdn10} 0 {tdn10 + 0.1n} {vddd})
Rdp1   dp1_source   dp1_pin 50
Rdp2   dp2_source   dp2_pin 50
Rdp3   dp3_source   dp3_pin 50
Rdp4   dp4_source   dp4_pin 50
Rdp5   dp5_source   dp5_pin 50
Rdp6   dp6_source   dp6_pin 50
Rdp7   dp7_source   dp7_pin 50
Rdp8   dp8_source   dp8_pin 50
Rdp9   dp9_source   dp9_pin 50
Rdp10  dp10_source  dp10_pin 50
Rdn1   dn1_source   dn1_pin 50
Rdn2   dn2_source   dn2_pin 50
Rdn3   dn3_source   dn3_pin 50
Rdn4   dn4_source   dn4_pin 50
Rdn5   dn5_source   dn5_pin 50
Rdn6   dn6_source   dn6_pin 50
Rdn7   dn7_source   dn7_pin 50
Rdn8   dn8_source   dn8_pin 50
Rdn9   dn9_source   dn9_pin 50
Rdn10  dn10_source  dn10_pin 50

Vinp   inp_source   VSS {vinp}
Vinn   inn_source   VSS {vinn}
Rinp   inp_source   VINP 50
Rinn   inn_source   VINN 50

Xcore VDDA VREF VSS VINP VINN track_pin pd_pin clk_pin
+ dp1_pin dp2_pin dp3_pin dp4_pin dp5_pin dp6_pin dp7_pin dp8_pin dp9_pin dp10_pin
+ dn1_pin dn2_pin dn3_pin dn4_pin dn5_pin dn6_pin dn7_pin dn8_pin dn9_pin dn10_pin
+ outp outn sar_core

* ------------------------------
* Plates and kick at each evaluation
* ------------------------------
* For each rising clock edge from cycle 6 on: both top plates 0.3 ns before
* it (vpN, vnN for the edge of cycle 6 + N), and, where the comparator
* evaluates, its kick, the mean of TOPP's rise less TOPN's over the first
* 0.5 ns after CMPCLK passes half of VDDA (kickN). The kick peaks about
* 0.2 ns into the evaluation and the drivers take most of it back by 0.5 ns,
* where the latch starts to regenerate (design note 6.4).
.control
set num_threads=1
option chgtol=$&charge_tol
save v(xcore.topp) v(xcore.topn) v(xcore.clk_a)
tran 0.1n $&tstop 0 1n uic
let n = 0
while 6 + n le cycles
  let edge = (6 + n) * period
  let before = edge - 0.3n
  let after = edge - 0.2n
  meas tran plate_p find v(xcore.topp) at=$&before
  meas tran plate_n find v(xcore.topn) at=$&before
  echo "result vp$&n $&plate_p"
  echo "result vn$&n $&plate_n"
  let clocked = (n lt evaluations) or (6 + n eq last_cycle)
  if edge + 0.7n le tstop and clocked
    meas tran start when v(xcore.clk_a)=$&clk_half rise=1 from=$&after
    let end = start + 0.5n
    meas tran mean_p avg v(xcore.topp) from=$&start to=$&end
    meas tran mean_n avg v(xcore.topn) from=$&start to=$&end
    let kick = (mean_p - plate_p) - (mean_n - plate_n)
    echo "result kick$&n $&kick"
  end
  let n = n + 1
end
.endc

.end
