* ----------------------------------------------------------------------------
* dac_driver.sp   bottom-plate inverter on the VREF rail
* ----------------------------------------------------------------------------
* fingers scales both devices with the weight, so every bottom plate sees
* about the same time constant (one finger for 24 units or fewer).

.subckt dac_driver VREF VSS IN OUT fingers=1

* pull-down, the only edge during a conversion
XMN OUT IN VSS VSS sg13_lv_nmos w={fingers*0.5u} l=0.13u ng={fingers}
+ as={fingers*0.5u*0.34u} ad={fingers*0.5u*0.34u} ps={fingers*2*(0.5u+0.34u)} pd={fingers*2*(0.5u+0.34u)}
* 0.5 um a finger: 0.1 ns on 24 units at tt, 5x margin at ss_cold

* pull-up holds VREF while the top plate kicks the plate below it
XMP OUT IN VREF VREF sg13_lv_pmos w={fingers*1.5u} l=0.13u ng={fingers}
+ as={fingers*1.5u*0.34u} ad={fingers*1.5u*0.34u} ps={fingers*2*(1.5u+0.34u)} pd={fingers*2*(1.5u+0.34u)}
* 3x the NMOS: only 0.8 V of gate drive from the VREF rail

.ends dac_driver
