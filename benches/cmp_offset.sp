cmp_offset comparator offset against input common mode
* ----------------------------------------------------------------------------
* cmp_offset.sp   comparator offset drift with common mode
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Common modes from cm_high down to cm_low in cm_points even steps. The
* model runs this deck with five of them through .param values of its own.
.param cm_high=0.4 cm_low=0 cm_points=2
.csparam cm_high={cm_high} cm_low={cm_low} cm_points={cm_points}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA  vdda  0 {vdd}
VDDC  vddc  0 {vdd}

* ----------------------------------------------------------------------------
* Clock through a kit buffer
* ----------------------------------------------------------------------------
VCK   ckraw 0 pulse(0 {vdd} 0.6n 100p 100p 15.5n 31.25n)
RCK   ckraw ckin 200
XCKB  cmpclk ckin vddc 0 sg13g2_buf_2
CCKW  cmpclk 0 5f

* ----------------------------------------------------------------------------
* Inputs with the DAC load
* ----------------------------------------------------------------------------
* Each side is a common-mode source and a DC step for the search, in series,
* then 1k into the top-plate capacitor.
VCMP  cmp   0     0.4
VDP   dp    cmp   0
RINP  dp    inp   1k
XCIP  inp 0 cap_cmim w=27.7u l=27.7u

VCMN  cmn   0     0.4
VDN   dn    cmn   0
RINN  dn    inn   1k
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
save v(outp) v(outn)

* ----------------------------------------------------------------------------
* Offset search
* ----------------------------------------------------------------------------
* Each step is one short transient that resets, evaluates once from 0.6 ns
* and reads the SR latch at 7.6 ns, 4 ns past the slowest decision of
* cmp_clock. The reset operating point needs no more lead than that.
* Steps are capped at 50 ps, because gear stopped with 'timestep too small'
* at a clock edge without it. The first common mode takes twelve halving
* steps over +-51.2 mV, which leave 12.5 uV of uncertainty. The next ones
* start from the offset before them with eight steps over +-3.2 mV, and
* search the whole range again if they end at its edge.
let vos = vector(cm_points)
let icm = 0
while icm lt cm_points
  let cm = cm_high - icm * (cm_high - cm_low) / (cm_points - 1)
  alter vcmp dc = $&cm
  alter vcmn dc = $&cm
  let start = 0
  let span = 25.6m
  let count = 12
  if icm gt 0
    let start = vos[icm - 1]
    let span = 1.6m
    let count = 8
  end
  let searching = 1
  while searching
    let d = start
    let step = span
    let i = 0
    while i lt count
      let dhalf = d / 2
      let dneg  = -d / 2
      alter vdp dc = $&dhalf
      alter vdn dc = $&dneg
      tran 20p 7.6n 0 50p
      meas tran vop find v(outp) at=7.6n
      meas tran von find v(outn) at=7.6n
      set run = $curplot
      setplot const
      let high = {$run}.vop - {$run}.von
      if high gt 0
        let d = d - step
      else
        let d = d + step
      end
      let step = step / 2
      destroy $run
      setplot const
      let i = i + 1
    end
    let searching = 0
    if abs(d - start) gt 2 * span - 3 * step
      if count lt 12
        let start = 0
        let span = 25.6m
        let count = 12
        let searching = 1
      end
    end
  end
  let vos[icm] = d
  echo "result vos$&icm $&d"
  let icm = icm + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let vos04_mv = vos[0] * 1000
let vos0_mv  = vos[cm_points - 1] * 1000
let dvos_mv  = abs(vos[0] - vos[cm_points - 1]) * 1000
echo "vos_cm04_mv = $&vos04_mv"
echo "vos_cm0_mv = $&vos0_mv"
echo "dvos_mv = $&dvos_mv"
.endc

.end
