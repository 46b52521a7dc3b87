sampler: the switch pair into the DAC array on a full-scale sine
* ----------------------------------------------------------------------------
* sampler.sp   held error of the switch pair on a sine
* ----------------------------------------------------------------------------
* The model runs this deck at the corner and seed of its own run and sets
* the sine and frame values below through .param lines of its own.

.include ../blocks/bootstrap_switch.sp
.include ../blocks/dac_driver.sp
.include ../blocks/cdac.sp
.include ../blocks/comparator.sp
.include sg13g2_stdcell.spice

.param ramp=10n
.param frames=12 frame=595.25n track=109.375n first_rise=100n read=15n
.param frequency=979.98046875k amplitude=0.4
.param first_fall={first_rise + track}
.csparam frames={frames} frame={frame} first_fall={first_fall} read={read}
.csparam tstop={first_fall + frames*frame + read + 1n}

* ------------------------------
* Supplies and pins
* ------------------------------
* The top plates float in hold from a zero start (design note 1.7). A charge
* floor of 3e-14 C took a sixth off the run and moved no held value by more
* than 16 uV against the default (tt, one mismatch sample).
.options rshunt=1e12 chgtol=3e-14
Vss    VSS          0   0
Vvdda  vdda_source  VSS pwl(0 0 {ramp} {vdd})
Rvdda  vdda_source  VDDA 0.5
Vvref  vref_source  VSS pwl(0 0 {ramp} {vref})
Rvref  vref_source  VREF 10
Vpd    pd_source    VSS pwl(0 0 {ramp} {vddd} 20n {vddd} 20.1n 0)
Rpd    pd_source    pd_pin 50
Vtrack track_source VSS pulse(0 {vddd} {first_rise} 0.1n 0.1n {track - 0.1n} {frame})
Rtrack track_source track_pin 50
Vlow   low_source   VSS 0
Rlow   low_source   low_pin 50

* The sine crosses 0.4 V rising where TRACK falls in frame 1.
Vinp   inp_source   VSS sin(0.4 {amplitude} {frequency} 0 0 {-360*frequency*(first_fall + frame)})
Vinn   inn_source   VSS sin(0.4 {-amplitude} {frequency} 0 0 {-360*frequency*(first_fall + frame)})
Rinp   inp_source   VINP 50
Rinn   inn_source   VINN 50

* ------------------------------
* The core as it samples
* ------------------------------
* sar_core's switches, arrays, comparator, VREF decoupling and wire loads,
* with the interface cells of TRACK, PD and CMPCLK. The comparator stays in
* reset and every weight at VREF for the whole run, so one kit cell a side
* holds the ten DAC inputs low in place of the ten interface cells, and the
* comparator's output loads, which never switch, are left out.
Xbuf_track track_a track_pin VDDA VSS sg13g2_buf_2
Xbuf_pd    pd_a    pd_pin    VDDA VSS sg13g2_buf_1
Xbuf_clk   clk_a   low_pin   VDDA VSS sg13g2_buf_2
Xbuf_dp    dp_a    low_pin   VDDA VSS sg13g2_buf_1
Xbuf_dn    dn_a    low_pin   VDDA VSS sg13g2_buf_1

Xswitch_p VDDA VSS track_a pd_a VINP topp bootstrap_switch
Xswitch_n VDDA VSS track_a pd_a VINN topn bootstrap_switch
Xdac_p VREF VSS topp dp_a dp_a dp_a dp_a dp_a dp_a dp_a dp_a dp_a dp_a cdac
Xdac_n VREF VSS topn dn_a dn_a dn_a dn_a dn_a dn_a dn_a dn_a dn_a dn_a cdac
Xcomparator VDDA VSS clk_a topp topn outp outn comparator

XCdecap1 VREF VSS cap_cmim w=28u l=28u
XCdecap2 VREF VSS cap_cmim w=28u l=28u

Cw_topp  topp    VSS 20f
Cw_topn  topn    VSS 20f
Cw_clk   clk_a   VSS 15f
Cw_track track_a VSS 25f
Cw_pd    pd_a    VSS 25f

* ------------------------------
* Held top plates
* ------------------------------
* Each plate is read where the first decision would start, read after TRACK
* falls in frames 0 to frames. A frame of 7/12 of the sine's period samples
* it every 30 degrees. The 20 ns step limit only acts in hold, and moved no
* held value by more than 5 uV against 5 ns.
.control
set num_threads=1
save v(topp) v(topn)
tran 0.1n $&tstop 0 20n uic
let k = 0
while k le frames
  let when = first_fall + k * frame + read
  meas tran held_p find v(topp) at=$&when
  meas tran held_n find v(topn) at=$&when
  echo "result hp$&k $&held_p"
  echo "result hn$&k $&held_n"
  let k = k + 1
end
.endc

.end
