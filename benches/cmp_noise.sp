cmp_noise comparator input noise estimate from .noise
* ----------------------------------------------------------------------------
* cmp_noise.sp   comparator input noise estimate from .noise
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
VDDA  vdda  0 {vdd}
VDDC  vddc  0 {vdd}
VCK   ckraw 0 pulse(0 {vdd} 2n 100p 100p 15.5n 31.25n)
RCK   ckraw ckin 200
XCKB  cmpclk ckin vddc 0 sg13g2_buf_2
CCKW  cmpclk 0 5f

* ----------------------------------------------------------------------------
* Inputs with the DAC load
* ----------------------------------------------------------------------------
* The source resistors are noiseless, because the DAC's sampled kT/C noise
* is budgeted apart from the comparator. VDP is the noise input.
VCMP  cmp    0    0.4
VDP   inpsrc cmp  0 ac 1
RINP  inpsrc inp  1k noisy=0
XCIP  inp 0 cap_cmim w=27.7u l=27.7u

VCMN  cmn    0    0.4
RINN  cmn    inn  1k noisy=0
XCIN  inn 0 cap_cmim w=27.7u l=27.7u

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

let cmlist    = vector(2)
let cmlist[0] = 0.4
let cmlist[1] = 0
let tint      = vector(2)
let rms       = vector(2)
let split     = vector(2)
let worst     = 0
let bad       = 0

* Noise below the bin of a 4096-point record at 2 MS/s reads as offset.
let flow = 2e6 / 4096

let icm = 0
repeat 2
  let cm = cmlist[icm]
  alter vcmp dc = $&cm
  alter vcmn dc = $&cm

* ----------------------------------------------------------------------------
* Integration time
* ----------------------------------------------------------------------------
* The pair integrates its current on the latch nodes until they reach the
* threshold of the NMOS latch, where regeneration takes over. T_int runs from
* the clock edge to that point, with the inputs equal. The threshold is read
* from one latch device in reset.
  alter @vck[pulse] = [ 0 0 2n 100p 100p 15.5n 31.25n ]
  op
  set run = $curplot
  let vsup = v(vdda)
  let vtn  = @n.xdut.xmln1.nsg13_lv_nmos[vth]
  setplot const
  let vsup = {$run}.vsup
  let vtn  = {$run}.vtn
  let half = vsup / 2
  destroy $run
  alter @vck[pulse] = [ 0 $&vsup 2n 100p 100p 15.5n 31.25n ]
  tran 10p 8n 0 20p
  set run = $curplot
  let common = (v(xdut.sp) + v(xdut.sn)) / 2
  meas tran tclk when v(cmpclk)=$&half rise=1
  meas tran tlatch when common=$&vtn rise=1
  setplot const
  let tint[icm] = {$run}.tlatch - {$run}.tclk
  destroy $run

* ----------------------------------------------------------------------------
* Operating point of the integration phase
* ----------------------------------------------------------------------------
* With the clock held high and equal inputs the latch rests at its metastable
* point. A failed op falls back to a transient one and leaves the latch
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
* Input noise over the integration bandwidth
* ----------------------------------------------------------------------------
* A window of length T_int passes white noise with an equivalent bandwidth of
* 1/(2 T_int), so the spectrum is integrated up to there. ngspice refers the
* noise to VDP, ahead of the 1k and DAC pole at about 140 MHz, so the spectrum
* is scaled by the gain from VDP to the comparator pins before integration.
  let fhigh = 1 / (2 * tint[icm])
  ac dec 40 $&flow $&fhigh
  set run = $curplot
  let pingain = mag(v(inp) - v(inn))
  setplot const
  let pingain = {$run}.pingain
  destroy $run

* The op behind .noise needed more than the default 100 iterations at the
* metastable point. Each .noise makes a spectrum plot and a total plot, so the
* spectrum of pass icm is plot noise(2 icm + 1).
  option itl1=1000
  noise v(xdut.sp, xdut.sn) vdp dec 40 $&flow $&fhigh
  let spectrum = 2 * icm + 1
  setplot noise$&spectrum
  set run = $curplot
  let density = (inoise_spectrum * const.pingain) * (inoise_spectrum * const.pingain)
  let points = length(frequency)
  let total = 0
  let k = 0
  repeat 1000
    if k < points - 1
      let total = total + (frequency[k+1] - frequency[k]) * (density[k+1] + density[k]) / 2
    end
    let k = k + 1
  end
  setplot const
  let rms[icm] = sqrt({$run}.total)
  if rms[icm] > worst
    let worst = rms[icm]
  end
  let icm = icm + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let noise04_mv = rms[0] * 1000
let noise0_mv  = rms[1] * 1000
let tint04_ns  = tint[0] * 1e9
let tint0_ns   = tint[1] * 1e9
let split_mv   = vecmax(split) * 1000
let worst_mv   = worst * 1000
echo "noise_cm04_mv = $&noise04_mv"
echo "noise_cm0_mv = $&noise0_mv"
echo "tint_cm04_ns = $&tint04_ns"
echo "tint_cm0_ns = $&tint0_ns"
echo "op_split_mv = $&split_mv"
echo "op_failures = $&bad"
if bad = 0
  echo "cmp_noise_mv = $&worst_mv"
end
.endc

.end
