cmp_noise comparator input noise estimate from .noise and charge injection
* ----------------------------------------------------------------------------
* cmp_noise.sp   comparator input noise, .noise weighted by charge injection
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Spacing of the injection runs that weigh each instant of the comparison
.param weight_step=20p
.csparam weight_step={weight_step}

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
* Every run starts from the reset operating point, so the clock edge comes
* 0.6 ns in, which leaves room for the first injection 0.4 ns ahead of it.
* An edge at 2 ns gave the same figures to 1 uV in 30 % more time (design
* note 6.5).
VDDA  vdda  0 {vdd}
VDDC  vddc  0 {vdd}
VCK   ckraw 0 pulse(0 {vdd} 0.6n 100p 100p 15.5n 31.25n)
RCK   ckraw ckin 200
XCKB  cmpclk ckin vddc 0 sg13g2_buf_2
CCKW  cmpclk 0 5f

* ----------------------------------------------------------------------------
* Inputs with the DAC load
* ----------------------------------------------------------------------------
* The source resistors are noiseless, because the DAC's sampled kT/C noise
* is budgeted apart from the comparator. VDP is the noise input, and its DC
* holds the comparator at its offset null.
VCMP  cmp    0    0.4
VDP   inpsrc cmp  0 ac 1
RINP  inpsrc inp  1k noisy=0
XCIP  inp 0 cap_cmim w=27.7u l=27.7u

VCMN  cmn    0    0.4
RINN  cmn    inn  1k noisy=0
XCIN  inn 0 cap_cmim w=27.7u l=27.7u

* Test charge on the latch node SP. It is zero except in the injection runs,
* which weigh each instant of the comparison.
IINJ  0 xdut.sp pulse(0 0 0 5p 5p 10p 100n)

* ----------------------------------------------------------------------------
* Comparator and its loads
* ----------------------------------------------------------------------------
XDUT  vdda 0 cmpclk inp inn outp outn comparator
XLDP  loadp outp vddc 0 sg13g2_buf_1
XLDN  loadn outn vddc 0 sg13g2_buf_1

* The tail cut-off latch, the SR latch and the comparator latch each have more
* than one operating point. Start them where they sit while the pair integrates,
* or at ss_cold DONE settles halfway and starves the tail.
.nodeset v(xdut.done)=0 v(xdut.doneb)=1 v(xdut.tg)=0 v(xdut.sp)=0.4 v(xdut.sn)=0.4
.nodeset v(outp)=1 v(outn)=0

.control
set num_threads=1

* Devices that drive the latch nodes
set pairs   = ( xmip1 xmip2 xmip3 xmip4 xmip5 xmip6 xmip7 xmip8 xmin1 xmin2 xmin3 xmin4 xmin5 xmin6 xmin7 xmin8 )
set latches = ( xmln1 xmln2 xmln3 xmln4 xmln5 xmln6 xmln7 xmln8 )
set resets  = ( xmrsp xmrsn )
save all
foreach dev $pairs
  save @n.xdut.{$dev}.nsg13_lv_pmos[sid]
end
foreach dev $latches $resets
  save @n.xdut.{$dev}.nsg13_lv_nmos[sid]
end

let cmlist    = vector(2)
let cmlist[0] = 0.4
let cmlist[1] = 0
let tint      = vector(2)
let rms       = vector(2)
let oprms     = vector(2)
let wpair     = vector(2)
let wlatch    = vector(2)
let resetrms  = vector(2)
let pairrms   = vector(2)
let latchrms  = vector(2)
let split     = vector(2)
let nulls     = vector(2)
let worst     = 0
let bad       = 0

* Noise below the bin of a 4096-point record at 2 MS/s reads as offset.
let flow = 2e6 / 4096

* Injection runs: a 10 nA pulse of 15 ps (0.15 aC) at each instant of a 20 ps
* grid, compared with a 1 uV input. Every run is read at the instant where the
* input's response reaches 10 mV, which is still linear, and the balanced
* run's own imbalance is subtracted from each reading.
let grid     = 10e-12
let hstep    = weight_step
let early    = 0.4e-9
let dv       = 1e-6
let level    = 10e-3
let inject   = 10e-9
let charge   = inject * 15e-12
let instants = vector(150)
let weights  = vector(150)

let icm = 0
repeat 2
  let cm = cmlist[icm]
  alter vcmp dc = $&cm
  alter vcmn dc = $&cm

* Supply and latch threshold in reset
  alter @vck[pulse] = [ 0 0 0.6n 100p 100p 15.5n 31.25n ]
  alter vdp dc = 0
  op
  set run = $curplot
  let vsup = v(vdda)
  let vtn  = @n.xdut.xmln1.nsg13_lv_nmos[vth]
  setplot const
  let vsup = {$run}.vsup
  let vtn  = {$run}.vtn
  let half = vsup / 2
  destroy $run
  alter @vck[pulse] = [ 0 $&vsup 0.6n 100p 100p 15.5n 31.25n ]

* ----------------------------------------------------------------------------
* Offset null
* ----------------------------------------------------------------------------
* The drawn comparator has an offset of its own (about 0.2 mV), so with equal
* inputs it regenerates by itself and a 1 uV input never turns it. VDP is
* held at the input that balances the latch in every later run, so that the
* method follows the metastable trajectory on which the decision is noisy.
*
* The null is found by secant steps on pairs of short runs: 0 V and 0.5 mV
* towards the null, then the estimate and the estimate plus 1 uV, twice.
* Each pair is read where the first of its two runs reaches 10 mV, which is
* still linear. A pair read early in the regeneration misses the decision
* threshold by about 1.4 % of its farther run's distance from it (tt), so the
* last pair, read where 1 uV reaches 10 mV as the injection runs are, leaves
* about 0.015 uV. The runs stop at 3.5 ns, after the last reading at every
* corner (2.6 ns at ss_cold), and a pair that never reaches 10 mV is read at
* the end.
  let tnull     = 3.5n
  let trials    = vector(6)
  let trials[0] = 0
  let k = 0
  repeat 6
    setplot const
    let trial = trials[k]
    alter vdp dc = $&trial
    tran 10p $&tnull 0 20p
    set run = $curplot
    let vd = v(xdut.sp) - v(xdut.sn)
    linearize vd
    set lin = $curplot
    setplot const
    let vdnew = {$lin}.vd
    destroy $run
    destroy $lin
    if k = 0
      let last = length(vdnew) - 1
      if vdnew[last] > 0
        let trials[1] = -0.5m
      else
        let trials[1] = 0.5m
      end
    end
    if k % 2 = 1
      let reached  = (abs(vdnew) ge level) | (abs(vdold) ge level)
      let reading  = floor(length(reached) * (1 - mean(reached)) + 0.5)
      if reading > length(reached) - 1
        let reading = length(reached) - 1
      end
      let balance  = trials[k] - vdnew[reading] * (trials[k] - trials[k-1]) / (vdnew[reading] - vdold[reading])
      if k < 5
        let trials[k+1] = balance
      end
    end
    if k % 2 = 0 and k > 0
      let trials[k+1] = trials[k] + dv
    end
    let vdold = vdnew
    let k = k + 1
  end
  let nulls[icm] = balance

* ----------------------------------------------------------------------------
* Integration time
* ----------------------------------------------------------------------------
* The pair integrates its current on the latch nodes until they reach the
* threshold of the NMOS latch, where regeneration takes over. T_int runs from
* the clock edge to that point, with the latch balanced. This balanced run is
* also the trajectory that the injection runs perturb, and it gives the noise
* density of every device along it.
  alter vdp dc = $&balance
  tran 10p 8n 0 20p
  set run = $curplot
  let common = (v(xdut.sp) + v(xdut.sn)) / 2
  meas tran tclk when v(cmpclk)=$&half rise=1
  meas tran tlatch when common=$&vtn rise=1
  setplot const
  let tclk    = {$run}.tclk
  let tlatch  = {$run}.tlatch
  let tint[icm] = tlatch - tclk
  setplot $run
  let vd       = v(xdut.sp) - v(xdut.sn)
  let sidpair  = 0 * time
  let sidlatch = 0 * time
  let sidreset = 0 * time
  foreach dev $pairs
    let sidpair = sidpair + @n.xdut.{$dev}.nsg13_lv_pmos[sid]
  end
  foreach dev $latches
    let sidlatch = sidlatch + @n.xdut.{$dev}.nsg13_lv_nmos[sid]
  end
  foreach dev $resets
    let sidreset = sidreset + @n.xdut.{$dev}.nsg13_lv_nmos[sid]
  end
  linearize vd sidpair sidlatch sidreset
  set base = $curplot
  destroy $run

* ----------------------------------------------------------------------------
* Weight of each instant
* ----------------------------------------------------------------------------
* A charge q put on SP at instant t moves the differential that the latch
* resolves as much as an input of weight(t) q at the pins does. The weight
* rises from zero as the reset lets go of the latch nodes, stays flat while
* the pair integrates and falls with the regeneration time constant after
* T_int. Grid instants are taken from 0.4 ns ahead of the clock edge until
* the weight squared falls under 1e-4 of its peak.
  let signal = balance + dv
  alter vdp dc = $&signal
  tran 10p 8n 0 20p
  set run = $curplot
  let vd = v(xdut.sp) - v(xdut.sn)
  meas tran tsignal when vd=$&level rise=1
  linearize vd
  set lin = $curplot
  setplot const
  let iobs    = ceil({$run}.tsignal / grid)
  let tobs    = iobs * grid
  let gain    = ({$lin}.vd[iobs] - {$base}.vd[iobs]) / dv
  let tstop   = tobs + 2 * grid
  let tstart  = grid * floor((tclk - early) / grid)
  destroy $run
  destroy $lin
  alter vdp dc = $&balance

* The balanced run must sit within 0.05 uV of the null where it is read, or
* the figure is voided.
  let residual = abs({$base}.vd[iobs] / gain)
  if residual > 0.05 * dv
    let bad = bad + 1
  end

  let count = 0
  let peak  = 0
  repeat 150
    setplot const
    let tinj  = tstart + count * hstep
    let delay = tinj - 10p
    alter @iinj[pulse] = [ 0 $&inject $&delay 5p 5p 10p 100n ]
    tran 10p $&tstop 0 20p
    set run = $curplot
    let vd = v(xdut.sp) - v(xdut.sn)
    linearize vd
    set lin = $curplot
    setplot const
    let instants[count] = tinj
    let weights[count]  = ({$lin}.vd[iobs] - {$base}.vd[iobs]) / charge / gain
    destroy $run
    destroy $lin
    let square = weights[count] * weights[count]
    if square > peak
      let peak = square
    end
    let count = count + 1
    if tinj > tlatch and square < 1e-4 * peak
      break
    end
  end
  alter @iinj[pulse] = [ 0 0 0 5p 5p 10p 100n ]

* The last instant must settle into the common regeneration before tobs, and
* the weight must have fallen within the grid, or the figure is voided.
  if tinj > tobs - 0.3n or square >= 1e-4 * peak
    let bad = bad + 1
  end

* Charge variance of a white current of one-sided density S over dt is S dt / 2.
  let varpair  = 0
  let varlatch = 0
  let varreset = 0
  let k = 0
  repeat 150
    if k < count
      let index    = floor(instants[k] / grid + 0.5)
      let square   = weights[k] * weights[k] * hstep / 2
      let varpair  = varpair + {$base}.sidpair[index] * square
      let varlatch = varlatch + {$base}.sidlatch[index] * square
      let varreset = varreset + {$base}.sidreset[index] * square
    end
    let k = k + 1
  end
  destroy $base

* ----------------------------------------------------------------------------
* Operating point of the integration phase
* ----------------------------------------------------------------------------
* With the clock held high and VDP at the null the latch rests at its
* metastable point. A failed op falls back to a transient one and leaves the latch
* decided, and a DONE left halfway starves the tail, so the figure is voided
* unless the latch nodes sit within 10 mV of each other, above 0.2 V, with
* DONE low.
  alter @vck[pulse] = [ $&vsup $&vsup 0 100p 100p 15.5n 31.25n ]
  op
  set run = $curplot
  print v(xdut.sp) v(xdut.sn) v(xdut.tail) v(xdut.done) v(cmpclk)
  setplot const
  let split[icm] = abs({$run}.v(xdut.sp) - {$run}.v(xdut.sn))
  let latch = ({$run}.v(xdut.sp) + {$run}.v(xdut.sn)) / 2
  let done  = {$run}.v(xdut.done)
  if split[icm] > 10m or latch < 0.2 or done > 0.1
    let bad = bad + 1
  end
  destroy $run

* ----------------------------------------------------------------------------
* Noise of each device at the operating point
* ----------------------------------------------------------------------------
* A window of length T_int passes white noise with an equivalent bandwidth of
* 1/(2 T_int), so each contribution is integrated up to there. ngspice refers
* the noise to VDP, ahead of the 1k and DAC pole at about 140 MHz, so the
* spectrum is scaled by the gain from VDP to the comparator pins first.
  let fhigh = 1 / (2 * tint[icm])
  ac dec 40 $&flow $&fhigh
  set run = $curplot
  let pingain = mag(v(inp) - v(inn))
  setplot const
  let pingain = {$run}.pingain
  destroy $run

* The op behind .noise needed more than the default 100 iterations at the
* metastable point. Each .noise makes a spectrum plot and then a total plot.
* The last argument asks for the contribution of every device.
  option itl1=1000
  noise v(xdut.sp, xdut.sn) vdp dec 40 $&flow $&fhigh 1
  set totals = $curplot
  setplot previous
  set run = $curplot
  let topins   = (inoise_spectrum * const.pingain / onoise_spectrum)^2
  let total    = onoise_spectrum^2
  let pair     = 0 * frequency
  let pairch   = 0 * frequency
  let latchall = 0 * frequency
  let latchch  = 0 * frequency
  foreach dev $pairs
    let pair   = pair + onoise_n.xdut.{$dev}.nsg13_lv_pmos^2
    let pairch = pairch + onoise_n.xdut.{$dev}.nsg13_lv_pmos_idid^2
  end
  foreach dev $latches
    let latchall = latchall + onoise_n.xdut.{$dev}.nsg13_lv_nmos^2
    let latchch  = latchch + onoise_n.xdut.{$dev}.nsg13_lv_nmos_idid^2
  end

* Trapezoids over frequency, in V^2 at the pins
  let last  = length(frequency) - 1
  let width = frequency[1,last] - frequency[0,last-1]
  let bands = vector(5)
  let k = 0
  foreach density total pair pairch latchall latchch
    let inpins   = {$density} * topins
    let bands[k] = mean(width * (inpins[1,last] + inpins[0,last-1]) / 2) * last
    let k = k + 1
  end
  setplot const
  let bands = {$run}.bands
  destroy $run
  destroy $totals

* ----------------------------------------------------------------------------
* Weighted estimate
* ----------------------------------------------------------------------------
* The channel noise of the pair and of the latch, weighted by the injection
* runs, replaces their channel noise at the operating point. Their other
* noise (mostly induced gate noise) is scaled by the same weight, and the rest
* of the circuit keeps its .noise figure. The reset switches are off at the
* operating point and enter through the injection runs alone, as the kT/C
* left on the latch nodes when they open.
*
* ngspice's devices are silent in transient, so this stays an estimate. The
* other noise is 13 to 20 % of the variance, and weighting it by zero or by
* twice the channel weight would move the figure by about 10 %. The grid,
* pulse, input and reading level move it by less than 0.5 %.
  let wpair[icm]    = varpair / bands[2]
  let wlatch[icm]   = varlatch / bands[4]
  let rest          = bands[0] - bands[1] - bands[3]
  let oprms[icm]    = sqrt(bands[0])
  let resetrms[icm] = sqrt(varreset)
  let pairrms[icm]  = sqrt(wpair[icm] * bands[1])
  let latchrms[icm] = sqrt(wlatch[icm] * bands[3])
  let rms[icm]      = sqrt(wpair[icm] * bands[1] + wlatch[icm] * bands[3] + varreset + rest)
  if rms[icm] > worst
    let worst = rms[icm]
  end
  let icm = icm + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let noise04_mv  = rms[0] * 1000
let noise0_mv   = rms[1] * 1000
let op04_mv     = oprms[0] * 1000
let op0_mv      = oprms[1] * 1000
let pairc04_mv  = pairrms[0] * 1000
let pairc0_mv   = pairrms[1] * 1000
let latchc04_mv = latchrms[0] * 1000
let latchc0_mv  = latchrms[1] * 1000
let reset04_mv  = resetrms[0] * 1000
let reset0_mv   = resetrms[1] * 1000
let pair04      = wpair[0]
let pair0       = wpair[1]
let latch04     = wlatch[0]
let latch0      = wlatch[1]
let tint04_ns   = tint[0] * 1e9
let tint0_ns    = tint[1] * 1e9
let split_mv    = vecmax(split) * 1000
let null04_mv   = nulls[0] * 1000
let null0_mv    = nulls[1] * 1000
let worst_mv    = worst * 1000
echo "noise_cm04_mv = $&noise04_mv"
echo "noise_cm0_mv = $&noise0_mv"
echo "noise_op_cm04_mv = $&op04_mv"
echo "noise_op_cm0_mv = $&op0_mv"
echo "pair_cm04_mv = $&pairc04_mv"
echo "pair_cm0_mv = $&pairc0_mv"
echo "latch_cm04_mv = $&latchc04_mv"
echo "latch_cm0_mv = $&latchc0_mv"
echo "reset_cm04_mv = $&reset04_mv"
echo "reset_cm0_mv = $&reset0_mv"
echo "pair_weight_cm04 = $&pair04"
echo "pair_weight_cm0 = $&pair0"
echo "latch_weight_cm04 = $&latch04"
echo "latch_weight_cm0 = $&latch0"
echo "tint_cm04_ns = $&tint04_ns"
echo "tint_cm0_ns = $&tint0_ns"
echo "op_split_mv = $&split_mv"
echo "null_cm04_mv = $&null04_mv"
echo "null_cm0_mv = $&null0_mv"
echo "op_failures = $&bad"
if bad = 0
  echo "cmp_noise_mv = $&worst_mv"
end
.endc

.end
