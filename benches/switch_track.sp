switch_track: bootstrapped switches tracking into the DAC top plates
* ----------------------------------------------------------------------------
* switch_track.sp   held error and device stress of the switch pair
* ----------------------------------------------------------------------------

.include sg13g2_stdcell.spice

* ---------------------------------------------------------------- supplies ----
Vss     vss     0    0
Vsw     vdda    vss  {vdd}
Vcell   vcell   vss  {vdd}
Vref    vrefsrc vss  {vref}
Rref    vrefsrc vref 1
Cref    vref    vss  100p

* ----------------------------------------------------------------- control ----
* PD is released at 100 ns and the first frame tracks one clock cycle later.
* PD rises again halfway through the tracking of frame 10 (5131 to 5240 ns),
* with VINP at 0.8 V and VINN at 0 V, for the stress of power-down entry.
Vpd    pdsrc  vss  pwl(0 {vdd} 100n {vdd} 100.1n 0 5185n 0 5185.1n {vdd})
Rpd    pdsrc  pda  100
Xpd    pd     pda  vcell vss sg13g2_buf_2

Vtrack tracksrc vss pulse(0 {vdd} 131n 0.1n 0.1n 109n 500n)
Rtrack tracksrc tracka 100
Xtrack track  tracka vcell vss sg13g2_buf_2
Cwiretrack track vss 20f
Cwirepd    pd    vss 20f

* ------------------------------------------------------------------- input ----
* frame 0 sets up a full-scale step, frames 1 to 9 run from -0.8 V to +0.8 V,
* and frame 10 holds +0.8 V
Vinp insrcp vss pwl(0 0.8 440n 0.8 445n 0.0 940n 0.0 945n 0.1 1440n 0.1 1445n 0.2
+ 1940n 0.2 1945n 0.3 2440n 0.3 2445n 0.4 2940n 0.4 2945n 0.5 3440n 0.5 3445n 0.6
+ 3940n 0.6 3945n 0.7 4440n 0.7 4445n 0.8)
Vinn insrcn vss pwl(0 0.0 440n 0.0 445n 0.8 940n 0.8 945n 0.7 1440n 0.7 1445n 0.6
+ 1940n 0.6 1945n 0.5 2440n 0.5 2445n 0.4 2940n 0.4 2945n 0.3 3440n 0.3 3445n 0.2
+ 3940n 0.2 3945n 0.1 4440n 0.1 4445n 0.0)
Rinp insrcp inp 50
Rinn insrcn inn 50

* -------------------------------------------------------------- switches ----
Xsp vdda vss track pd inp topp bootstrap_switch
Xsn vdda vss track pd inn topn bootstrap_switch

* ------------------------------------------------------------------- loads ----
* bottom plates held at VREF for the whole run
Xdacp vref vss topp vss vss vss vss vss vss vss vss vss vss cdac
Xdacn vref vss topn vss vss vss vss vss vss vss vss vss vss cdac
Cwirep topp vss 20f
Cwiren topn vss 20f

* the top plates float in power-down, so give the operating point a start
.ic v(topp)=0.4 v(topn)=0.4

.control
set num_threads=1
save all
tran 0.05n 5300n 0 0.5n

* ----------------------------------------------------------- held values ----
* held 5 ns after TRACK falls in frames 1 to 9
let held = vector(9)
let level = vector(9)*0.2 - 0.8
let diff = v(topp) - v(topn)
let k = 0
repeat 9
  let k = k + 1
  let when = 240e-9 + k*500e-9 + 5e-9
  meas tran sample find diff at=$&when
  let held[k-1] = sample
end

let slope = (held[8] - held[0]) / (level[8] - level[0])
let deviation = held - (held[0] + slope*(level - level[0]))
let track_error_mv = 1000*vecmax(abs(deviation))
print track_error_mv

* ---------------------------------------------------------- time constant ----
* frame 1 steps the P side from 0.8 V to 0 V and the N side from 0 V to 0.8 V;
* tau follows from the times at which each side is 10 % and 1 % from its end
meas tran endp find v(topp) at=745n
meas tran endn find v(topn) at=745n
let upper = endp + 0.08
let lower = endp + 0.008
meas tran tp10 when v(topp)=$&upper fall=1 from=631n
meas tran tp1  when v(topp)=$&lower fall=1 from=631n
let upper = endn - 0.08
let lower = endn - 0.008
meas tran tn10 when v(topn)=$&upper rise=1 from=631n
meas tran tn1  when v(topn)=$&lower rise=1 from=631n
let taup = (tp1 - tp10) / ln(10)
let taun = (tn1 - tn10) / ln(10)
let tau_ns = 1e9*taup
if taun > taup
  let tau_ns = 1e9*taun
end
print tau_ns

* ------------------------------------------------------------------ stress ----
* every terminal pair of the analog devices, and every logic net against both rails
let worst = 0
let worstanalog = 0
foreach side p n
  set first  = ( xs{$side}.gate xs{$side}.gate xs{$side}.gate xs{$side}.gate xs{$side}.gate xs{$side}.gate )
  set second = ( in{$side}      top{$side}     xs{$side}.top  xs{$side}.bottom xs{$side}.well xs{$side}.pgate )
  set first  = ( $first  xs{$side}.gate xs{$side}.gate xs{$side}.top  xs{$side}.top    xs{$side}.top   xs{$side}.bottom )
  set second = ( $second xs{$side}.cascode vdda        xs{$side}.bottom xs{$side}.pgate vdda           in{$side} )
  set first  = ( $first  xs{$side}.bottom xs{$side}.bottom xs{$side}.bottom xs{$side}.bottom xs{$side}.bottom xs{$side}.bottom )
  set second = ( $second xs{$side}.well   xs{$side}.pgate  xs{$side}.tracking  xs{$side}.charge xs{$side}.pdb    vdda )
  set first  = ( $first  xs{$side}.bottom xs{$side}.well xs{$side}.well xs{$side}.well   xs{$side}.well xs{$side}.well )
  set second = ( $second vss              in{$side}      top{$side}     xs{$side}.pgate  xs{$side}.tracking xs{$side}.cascode )
  set first  = ( $first  xs{$side}.well xs{$side}.well xs{$side}.well in{$side} xs{$side}.pgate xs{$side}.pgate )
  set second = ( $second xs{$side}.hold vdda           vss            top{$side} xs{$side}.tracking vdda )
  set first  = ( $first  xs{$side}.cascode xs{$side}.cascode xs{$side}.cascode )
  set second = ( $second xs{$side}.hold    vdda              vss )
  let analog = 0
  foreach one $first
    let analog = analog + 1
  end
  foreach net trackb early early1 delay1 delay2 delay3 late hold hold1 tracking charge charge1 charge2 pdb pdb1 pdlate
    set first  = ( $first  xs{$side}.$net xs{$side}.$net )
    set second = ( $second vdda           vss )
  end
  set first  = ( $first  track pd   track pd )
  set second = ( $second vdda  vdda vss   vss )

  let total = 0
  foreach one $first
    let total = total + 1
  end
  let k = 0
  dowhile k < total
    let k = k + 1
    set one = $first[$&k]
    set two = $second[$&k]
    let pair = vecmax(abs(v($one) - v($two)))
    if pair > worst
      let worst = pair
      set worstpair = "$one $two"
      set worstone = $one
      set worsttwo = $two
    end
    if k <= analog
      if pair > worstanalog
        let worstanalog = pair
        set worstanalogpair = "$one $two"
      end
    end
  end
end
let across = abs(v($worstone) - v($worsttwo))
let peak = across ge (worst - 1e-6)
let worsttime = 1e9*vecmin(time + 1 - peak)
echo "worst pair: $worstpair at $&worsttime ns"
echo "worst pair off the logic: $worstanalogpair"
let max_stress_ratio = worst / v(vdda)[0]
let analog_stress_ratio = worstanalog / v(vdda)[0]
print max_stress_ratio analog_stress_ratio

* ------------------------------------------------------------------- power ----
* Vsw feeds both switches. Power-down current is taken late in the first
* 100 ns, after the operating point, and converting power over frame 5.
meas tran ipd avg i(Vsw) from=50n to=95n
meas tran iframe avg i(Vsw) from=2631n to=3131n
let pair_pd_na = 1e9*abs(ipd)
let switch_pd_na = pair_pd_na/2
let switch_power_uw = -1e6*iframe*v(vdda)[0]/2
print pair_pd_na switch_pd_na switch_power_uw

* boost voltage just before the first track, against a settled hold
let boost = v(xsp.top) - v(xsp.bottom)
meas tran boostwake find boost at=130n
meas tran boostset find boost at=2630n
let boost_wake_ratio = boostwake / boostset
print boost_wake_ratio
.endc

.end
