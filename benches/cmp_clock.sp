cmp_clock comparator decision time, reset hold and energy
* ----------------------------------------------------------------------------
* cmp_clock.sp   clocked comparator around its offset
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The comparator has its own VDDA source so its charge can be integrated apart
* from the clock buffer and the output loads.
VDDA  vdda  0 {vdd}
VDDC  vddc  0 {vdd}

* ----------------------------------------------------------------------------
* Clock through a kit buffer
* ----------------------------------------------------------------------------
VCK   ckraw 0 pulse(0 {vdd} 2n 100p 100p 15.5n 31.25n)
RCK   ckraw ckin 200
XCKB  cmpclk ckin vddc 0 sg13g2_buf_2
CCKW  cmpclk 0 5f

* ----------------------------------------------------------------------------
* Inputs with the DAC load
* ----------------------------------------------------------------------------
* Each side is a common-mode source, a DC step for the search and a square
* wave for the clocked run, in series, then 1k into the top-plate capacitor.
VCMP  cmp   0     0.4
VDP   dp    cmp   0
VSQP  inpsrc dp   pulse(0 0 0 10p 10p 31.2n 62.5n)
RINP  inpsrc inp  1k
XCIP  inp 0 cap_cmim w=27.7u l=27.7u

VCMN  cmn   0     0.4
VDN   dn    cmn   0
VSQN  innsrc dn   pulse(0 0 0 10p 10p 31.2n 62.5n)
RINN  innsrc inn  1k
XCIN  inn 0 cap_cmim w=27.7u l=27.7u

* ----------------------------------------------------------------------------
* Comparator and its loads
* ----------------------------------------------------------------------------
XDUT  vdda 0 cmpclk inp inn outp outn comparator
XLDP  loadp outp vddc 0 sg13g2_buf_1
XLDN  loadn outn vddc 0 sg13g2_buf_1

* The first operating point could leave the NOR SR latch half set, with both
* outputs near 0.65 V, from which one transient did not recover.
.nodeset v(outp)=1 v(outn)=0

.control
set num_threads=1
save v(cmpclk) v(outp) v(outn) v(vdda) i(vdda)

* Results stay in the const plot, and each transient's plot is dropped after
* its measures are copied out.
let cmlist    = vector(2)
let cmlist[0] = 0.4
let cmlist[1] = 0
let vos       = vector(2)
let vsupply   = 0
let leak      = 0
let delaymax  = 0
let energy    = 0
let equal     = 0

* ----------------------------------------------------------------------------
* Offset at each common mode
* ----------------------------------------------------------------------------
* The halving search of cmp_offset, twelve steps over +-51.2 mV, so that the
* clocked run is centred on the offset within 12.5 uV.
let icm = 0
repeat 2
  let cm = cmlist[icm]
  alter vcmp dc = $&cm
  alter vcmn dc = $&cm
  let d = 0
  let step = 25.6m
  repeat 12
    let dhalf = d / 2
    let dneg  = -d / 2
    alter vdp dc = $&dhalf
    alter vdn dc = $&dneg
    tran 20p 9n 0 50p
    meas tran vop find v(outp) at=9n
    meas tran von find v(outn) at=9n
    meas tran vsup find v(vdda) at=0
    set run = $curplot
    setplot const
    let vsupply = {$run}.vsup
    let high = {$run}.vop - {$run}.von
    if high > 0
      let d = d - step
    else
      let d = d + step
    end
    let step = step / 2
    destroy $run
    setplot const
  end
  let vos[icm] = d
  let icm = icm + 1
end

* ----------------------------------------------------------------------------
* Clocked run at 0.1 LSB around each offset
* ----------------------------------------------------------------------------
* The square wave flips the 0.16 mV input at every falling clock edge, so the
* outputs toggle from decision 2 on. Decision 1 follows an unknown latch state
* and is not timed, but its reset phase is counted. A reset phase counts as
* equal when |OUTP - OUTN| falls below VDDA/2 anywhere in it.
let half = vsupply / 2
let icm = 0
repeat 2
  let cm = cmlist[icm]
  let dhalf = vos[icm] / 2
  let dneg  = -vos[icm] / 2
  alter vcmp dc = $&cm
  alter vcmn dc = $&cm
  alter vdp dc = $&dhalf
  alter vdn dc = $&dneg
  alter @vsqp[pulse] = [ 0.08m -0.08m 18n 100p 100p 31.15n 62.5n ]
  alter @vsqn[pulse] = [ -0.08m 0.08m 18n 100p 100p 31.15n 62.5n ]
  tran 20p 222n 0 50p
  set run = $curplot
  let gap = abs(v(outp) - v(outn))

  setplot const
  let k = 2
  repeat 6
    setplot $run
    meas tran tclk when v(cmpclk)=$&half rise=$&k
    meas tran tcross when v(outp)=v(outn) td=$&tclk cross=1
    setplot const
    let dt = {$run}.tcross - {$run}.tclk
    if dt > delaymax
      let delaymax = dt
    end
    let k = k + 1
  end

  let k = 1
  repeat 7
    setplot $run
    meas tran tfall when v(cmpclk)=$&half fall=$&k
    let tend = tfall + 15.6n
    meas tran gapmin min gap from=$&tfall to=$&tend
    setplot const
    let gapmin = {$run}.gapmin
    if gapmin < half
      let equal = equal + 1
    end
    let k = k + 1
  end

  setplot $run
  meas tran tstart when v(cmpclk)=$&half rise=2
  meas tran tstop  when v(cmpclk)=$&half rise=7
  meas tran charge integ i(vdda) from=$&tstart to=$&tstop
  meas tran ileak avg i(vdda) from=210n to=220n
  setplot const
  let e = -{$run}.charge * vsupply / 5
  let idle = -{$run}.ileak
  if idle > leak
    let leak = idle
  end
  if e > energy
    let energy = e
  end
  destroy $run
  setplot const
  let icm = icm + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let delay_ns  = delaymax * 1e9
let energy_pj = energy * 1e12
let ileak_na  = leak * 1e9
echo "reset_equal = $&equal"
echo "delay_ns = $&delay_ns"
echo "energy_pj = $&energy_pj"
echo "ileak_na = $&ileak_na"
.endc

.end
