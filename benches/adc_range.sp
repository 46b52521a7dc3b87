adc_range: descentsar converts the ends of its specified input range
* ----------------------------------------------------------------------------
* adc_range.sp   whole converter on transistors at -0.8 and +0.8 V
* ----------------------------------------------------------------------------

.param vref=0.8 vddd=1.2
.param frame=500n release=110n ramp=10n
.param frames=3 first_frame=234.375n
.param tstop={first_frame + frames*frame + 20n}
.csparam tstop={tstop}

* ------------------------------
* Input, one level a frame
* ------------------------------
* A warm-up frame at 0 V, then -0.8 V and +0.8 V differential at 0.4 V common
* mode. Each level steps 2 ns after its frame starts, while the switch tracks.
Vinp inp_source VSS PWL(0 0.4 734.375n 0.4 736.375n 0.0 1234.375n 0.0 1236.375n 0.8)
Vinn inn_source VSS PWL(0 0.4 734.375n 0.4 736.375n 0.8 1234.375n 0.8 1236.375n 0.0)

.include converter.inc

.options reltol=2e-3 chgtol=1e-15

* ------------------------------
* Run and figures
* ------------------------------
* The step limit, charge tolerance and trtol of adc_dc (design note 1.11).
.control
set num_threads=1
set xtrtol=7
save v(inp_source) v(inn_source) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
tran 0.5n $&tstop 0 1n uic
linearize v(inp_source) v(inn_source) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
set wr_singlescale
set wr_vecnames
wrdata adc_range_record.txt v(inp_source) v(inn_source) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc

.end
