adc_dc: descentsar converts the DC set at 2 MS/s
* ----------------------------------------------------------------------------
* adc_dc.sp   whole converter on transistors, DC set
* ----------------------------------------------------------------------------

.include adc_dc_input.inc

.param vref=0.8 vddd=1.2
.param frame=500n release=110n ramp=10n
.param tstop={first_frame + frames*frame + 20n}
.csparam tstop={tstop} tpower={first_frame+frame} vsupply={vdd} vreference={vref}

.include converter.inc

* A looser reltol than the configuration's 1e-4 halves the Newton work of
* this long run. At ss_cold it gave the codes of a 3e-4 run, which differ
* from the 1e-4 run only at 0 V, on the 511 to 512 transition.
.options reltol=1e-3

* ------------------------------
* Run and figures
* ------------------------------
.control
set num_threads=1
save v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) Vvdda#branch Vvref#branch
tran 0.5n $&tstop uic
meas tran idda avg i(Vvdda) from=$&tpower to=$&tstop
meas tran iref avg i(Vvref) from=$&tpower to=$&tstop
let power_uw = -1e6 * (idda * vsupply + iref * vreference)
echo power_uw = $&power_uw
linearize v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
set wr_singlescale
set wr_vecnames
wrdata adc_dc_record.txt v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc

.end
