switch_hold: bootstrapped switch leakage into the held top plate
* ----------------------------------------------------------------------------
* switch_hold.sp   hold leakage of the bootstrapped switch
* ----------------------------------------------------------------------------

.include sg13g2_stdcell.spice

* ---------------------------------------------------------------- supplies ----
Vss     vss     0    0
Vsw     vdda    vss  {vdd}
Vcell   vcell   vss  {vdd}

* ----------------------------------------------------------------- control ----
* PD is released at 100 ns and TRACK stays low, so the switch holds from then
* on with its boost capacitor charged, as between two tracking phases.
Vpd    pdsrc    vss  pwl(0 {vdd} 100n {vdd} 100.1n 0)
Rpd    pdsrc    pda  100
Xpd    pd       pda  vcell vss sg13g2_buf_2
Rtrack vss      tracka 100
Xtrack track    tracka vcell vss sg13g2_buf_2
Cwiretrack track vss 20f
Cwirepd    pd    vss 20f

* ------------------------------------------------------------------- cases ----
* Each switch holds one direction. The top plate is a source, and its current
* is the leakage that would move the held sample.
Vinf   insrcf   vss  0.8
Rinf   insrcf   inf  50
Xsf    vdda vss track pd inf topf bootstrap_switch
Vtopf  topf     vss  0

Vinr   insrcr   vss  0
Rinr   insrcr   inr  50
Xsr    vdda vss track pd inr topr bootstrap_switch
Vtopr  topr     vss  0.8

.control
set num_threads=1
save i(Vtopf) i(Vtopr) v(xsf.gate) v(xsr.gate) v(xsf.well) v(xsr.well)
tran 0.1n 600n 0 1n

* ------------------------------------------------------------ gate settled ----
meas tran gatef find v(xsf.gate) at=300n
meas tran gater find v(xsr.gate) at=300n
print gatef gater

* ----------------------------------------------------------------- leakage ----
* averaged over the last 300 ns, which is about the longest hold
meas tran leakf avg i(Vtopf) from=300n to=600n
meas tran leakr avg i(Vtopr) from=300n to=600n
let hold_leak_forward_na = 1e9*abs(leakf)
let hold_leak_reverse_na = 1e9*abs(leakr)
let hold_leak_na = hold_leak_forward_na
if hold_leak_reverse_na > hold_leak_forward_na
  let hold_leak_na = hold_leak_reverse_na
end
print hold_leak_forward_na hold_leak_reverse_na hold_leak_na
.endc

.end
