top_load: top-plate load of the sampling switch in hold and the comparator in reset
* ----------------------------------------------------------------------------
* top_load.sp   switch and comparator capacitance on one top plate
* ----------------------------------------------------------------------------

.include sg13g2_stdcell.spice

* ------------------------------
* Supplies
* ------------------------------
Vss    vss    0    0
Vvdda  vdda   vss  {vdd}

* ------------------------------
* Control pins held low
* ------------------------------
* TRACK and PD low hold the switch open with its boost capacitor charged, and
* CMPCLK low keeps the comparator in reset, as between two decisions.
Rlow   vss     low_a  50
Xtrack track   low_a  vdda vss sg13g2_buf_2
Xpd    pd      low_a  vdda vss sg13g2_buf_1
Xclk   cmpclk  low_a  vdda vss sg13g2_buf_2

* ------------------------------
* Switch in hold
* ------------------------------
* The input stays at mid-scale and the top plate is a source that carries
* the small signal, so its current gives the switch's load.
Vin    in_source  vss  0.4
Rin    in_source  vin  50
Xswitch vdda vss track pd vin top_switch bootstrap_switch
Vtsw   top_switch vss  dc 0.4 ac 1

* ------------------------------
* Comparator in reset
* ------------------------------
* Only INP carries the small signal, because one side moves at a time under
* monotonic switching.
Vtcp   top_cmp    vss  dc 0.4 ac 1
Vtcn   top_ref    vss  dc 0.4
Xcmp   vdda vss cmpclk top_cmp top_ref outp outn comparator
Xldp   loadp outp vdda vss sg13g2_buf_1
Xldn   loadn outn vdda vss sg13g2_buf_1

* ------------------------------
* Run and figures
* ------------------------------
* The top plates start a conversion at the input common mode and end it near
* 0 V, so each load is taken at three levels of its plate.
.control
set num_threads=1
let levels = vector(3)
let levels[0] = 0.4
let levels[1] = 0.2
let levels[2] = 0
let index = 0
while index < 3
  let level = levels[index]
  alter Vtsw dc = $&level
  alter Vtcp dc = $&level
  alter Vtcn dc = $&level
  ac lin 1 1meg 1meg
  let c_switch = -imag(i(Vtsw)) / (2 * pi * 1e6) * 1e15
  let c_comparator = -imag(i(Vtcp)) / (2 * pi * 1e6) * 1e15
  let tenths = 4 - 2 * index
  echo "switch_ff_cm0$&tenths = $&c_switch"
  echo "comparator_ff_cm0$&tenths = $&c_comparator"
  destroy
  let index = index + 1
end
.endc

.end
