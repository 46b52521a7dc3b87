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

* This long run is timed against the plan's 5-minute budget, and its time is
* in the device evaluations at every step. A reltol of 2e-3 cuts the Newton
* work; at ss_cold its codes are those of reltol 1e-3 but on the 511 to 512
* transition. The trapezoidal rule took a fifth fewer steps but stopped with
* 'timestep too small' on three of five mismatch samples at tt, so the
* configuration's gear stays (design note 1.6).
*
* The step is capped at 1 ns. With 5 ns, some inputs stopped the run on
* 'timestep too small' just after a clock edge, and which ones moved with
* every change of block, deck or option. Such stops remain, about two runs in
* a hundred of the stress set of `make stress` under every setting tried,
* most of them while the comparator decides (design note 1.11).
*
* ngspice cuts trtol from 7 to 1 when XSPICE devices are present, which makes
* the steps of the analog part seven times finer than its truncation test
* asks. xtrtol=7 gives the configuration's trtol back. The truncation test
* takes a node's charge as accurate to reltol times the larger of its charge
* and chgtol, and the default chgtol of 1e-14 C is more than a latch node of
* the comparator holds. With trtol 7 alone, two of the three DC-set runs
* stopped, one just after the tail cut-off latch flipped within one step.
* chgtol=1e-15 C keeps such nodes under the test, and the three ran through.
* Together the two settings take about a fifth off a DC-set run and gave the
* same codes at each corner but at 0 V, the mid-scale transition, where 511
* and 512 traded places.
.options reltol=2e-3 chgtol=1e-15

* ------------------------------
* Run and figures
* ------------------------------
.control
set num_threads=1
set xtrtol=7
save v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) Vvdda#branch Vvref#branch
tran 0.5n $&tstop 0 1n uic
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
