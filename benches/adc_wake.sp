adc_wake: descentsar leaves power-down and converts
* ----------------------------------------------------------------------------
* adc_wake.sp   power-down current and wake-up time on transistors
* ----------------------------------------------------------------------------



.param vref=0.8 vddd=1.2
* Four frames after the release: the post script takes the last code as the
* settled one and needs three. The first code has so far been within 3 LSB
* of it at every corner (595 ns), so two more frames would only add run time.
.param release=610n ramp=10n frames=4
.param tstop={release + 125n + frames*500n + 20n}
.csparam tstop={tstop} tquiet={release-10n}

* The run is timed as adc_dc is, with the same tolerance, charge tolerance,
* trtol and 1 ns step limit (design notes 1.6 and 1.11).
.options reltol=2e-3 chgtol=1e-15

* constant input, 0.3 V differential
Vinp inp_source VSS 0.55
Vinn inn_source VSS 0.25

.include converter.inc

* ------------------------------
* Run and figures
* ------------------------------
.control
set num_threads=1
set xtrtol=7
save v(pd_pin) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) Vvdda#branch Vvref#branch
tran 0.5n $&tstop 0 1n uic

* power-down current once the supply ramp has settled
meas tran ipd_vdda avg i(Vvdda) from=300n to=$&tquiet
meas tran ipd_vref avg i(Vvref) from=300n to=$&tquiet
let ipd_na = -1e9 * (ipd_vdda + ipd_vref)
echo ipd_na = $&ipd_na

linearize v(pd_pin) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
set wr_singlescale
set wr_vecnames
wrdata adc_wake_record.txt v(pd_pin) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc

.end
