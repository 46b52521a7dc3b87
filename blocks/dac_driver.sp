* ----------------------------------------------------------------------------
* dac_driver.sp   bottom-plate inverter on the VREF rail
* ----------------------------------------------------------------------------
* fingers scales both devices with the weight, so every bottom plate sees
* about the same time constant (one finger for 48 units or fewer). The
* fingers are wide so that the drawn row extracts to few devices.

.subckt dac_driver VREF VSS IN OUT fingers=1

* pull-down, the only edge during a conversion
XMN OUT IN VSS VSS sg13_lv_nmos w={fingers*1u} l=0.13u ng={fingers}
+ as={fingers*1u*0.34u} ad={fingers*1u*0.34u} ps={fingers*2*(1u+0.34u)} pd={fingers*2*(1u+0.34u)}
* 1 um a finger on up to 48 units: the 0.1 ns at tt of 0.5 um on 24 units

* pull-up holds VREF while the comparator kicks the top plate above it
XMP OUT IN VREF VREF sg13_lv_pmos w={fingers*3u} l=0.13u ng={fingers}
+ as={fingers*3u*0.34u} ad={fingers*3u*0.34u} ps={fingers*2*(3u+0.34u)} pd={fingers*2*(3u+0.34u)}
* 3x the NMOS with only 0.8 V of gate drive from the VREF rail. Its higher
* on-resistance lets the comparator's kick turn late decisions near full
* scale; 7 um fingers balance it, but stopped the converter runs on
* 'timestep too small' (design note 4.9)

.ends dac_driver
