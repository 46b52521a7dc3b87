* ----------------------------------------------------------------------------
* bootstrap_switch.sp   bootstrapped NMOS sampling switch
* ----------------------------------------------------------------------------
* The NMOS devices on the boosted gate sit in one isolated p-well (well). It
* follows the bottom plate while tracking and VSS otherwise, so no gate-to-bulk
* pair sees more than VDDA. In power-down both capacitor plates rest at VDDA.
* PD opens the switch at once, but reaches the bottom plate only through
* pdlate, after the gate has been discharged as in a normal hold.

.subckt bootstrap_switch VDDA VSS TRACK PD VIN VOUT

* ---------------------------------------------------------------- phases ----
* The switch opens on early and closes two inverters after it. The bottom-plate
* pull-down is released on late, two slow inverters further on, once the gate
* is up, and comes on again with early, together with the gate discharge.

XPI1 trackb TRACK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI1 trackb TRACK VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* logic devices: minimum drive, edges of about 50 ps suffice

* early = TRACK and not PD
XPE1 early1 trackb VDDA   VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPE2 early  PD     early1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* series pair doubled
XCE1 early1 early  early1 VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* In power-down XPE2 leaves early1 floating at VDDA, and the fall of TRACK
* kicked it to 1.21 VDDA through XPE1. This gate capacitor of about 9 fF to
* early is inverted only while early is low and early1 high.
XNE1 early  trackb VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNE2 early  PD     VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* delay chain
XPD1 delay1 early  VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XND1 delay1 early  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMC1 VDDA delay1 VDDA VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* About 9 fF slows delay1. A fast delay1 edge, arriving as hold rises, had
* kicked delay2 to 1.18 VDDA through its own inverter and the hold NAND.
XPD2 delay2 delay1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XND2 delay2 delay1 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 2 um pull-up holds delay2 while hold rises
XPD3 delay3 delay2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XND3 delay3 delay2 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMCD VDDA delay3 VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gate capacitor of about 35 fF on a weak stage, without bias in power-down: the gate settles before the
* bottom plate is released, and the node is too heavy to be kicked
XPD4 late   delay3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XND4 late   delay3 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* full drive on late, which the charge gate kicks

* hold = not (early and delay2)
XPH1 hold  early  VDDA  VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPH2 hold  delay2 VDDA  VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNH1 hold  delay2 hold1 VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNH2 hold1 early  VSS   VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The later input is on top, so the inner node is never left low when that
* input falls. XPH1 is 0.5 um and the pull-down 1 um because faster edges of
* hold kicked its load (cascode, tracking) past the rails.

XPT1 tracking hold VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNT1 tracking hold VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
* small: a fast edge of tracking kicks pgate above VDDA

* charge = not ((late and early) or pdlate): released on late, set again on early
XPC1 charge1 pdlate VDDA    VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPC2 charge  late   charge1 VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPC3 charge  early  charge1 VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNC1 charge  late   charge2 VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XNC2 charge2 early  VSS     VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XNC3 charge  pdlate VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* pdlate = PD and delay3
XPP1 pdb    PD     VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XPP2 pdb    delay3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XNP1 pdb    delay3 pdb1 VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XNP2 pdb1   PD     VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XPL1 pdlate pdb    VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNL1 pdlate pdb    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
* PD that comes while tracking reaches the bottom plate 0.4 to 0.95 ns after
* the gate is discharged, when delay3 rises, and PD that comes in hold at once.
* Lifting the bottom plate with PD itself, while the boost capacitor still
* drove the gate, had put 1.34 VDDA across XMD1. Minimum devices, because speed
* is irrelevant. XPP2 is off in power-down, and its long channel leaks a tenth
* as much. The later input is on top of the stack.

* ------------------------------------------------------- boost capacitor ----
XCB top bottom cap_cmim w=10u l=10u
* about 150 fF against the gate node, for a boost of about 0.9 VDDA

* charging: gate low in hold and power-down
XMCP top gate VDDA top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* n-well on top, which is the highest node while tracking; 2 um recharges in 1 ns

XMBN bottom charge VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1 um: bottom plate to ground in well under 1 ns

XMBP bottom pdb VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
* power-down only: empties the capacitor. Weak on purpose, so XMCP holds the
* top plate within 0.02 V of VDDA while the bottom plate rises in about 13 ns.
* A 0.5 um by 0.13 um device pushed it 0.09 V above VDDA.

* ------------------------------------------------------------ gate drive ----
* pgate is VDDA in hold and follows the bottom plate while tracking
XMS gate pgate top top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2 um: gate node up in about 0.2 ns

XMZP pgate tracking VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMZ1 pgate tracking bottom well sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
* XMZ1 starts tracking and fades out above VDDA minus a threshold. Both are
* 0.3 um because their gate overlap kicks pgate above VDDA as tracking rises.
XMZ2 pgate gate  bottom well sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* keeps pgate on the bottom plate over the whole input range

* discharge, cascoded so no device sees VIN plus VDDA
XMD1 gate    VDDA cascode well sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2 cascode hold VSS     VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1 um each: gate below threshold about 50 ps after hold rises
XMKP cascode hold VDDA    VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* holds the cascode source at VDDA while tracking

* ------------------------------------------------------------------ well ----
XMW1 well gate bottom well sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW2 well hold   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW3 well charge VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* small: only the well junctions to move
* XMW3 keeps the well on VSS from the fall of hold until the bottom plate is
* released, so the well never floats while XMW1 is still off. Floating there,
* it was kicked below VSS as hold fell.
* The well is drawn on nBuLay in an NWell ring on VDDA, which keeps both of
* its junctions reverse biased. Its device, the kit's isolbox of about 100 fF
* from well to ring, is not in this schematic: the sign-off command's LVS
* refuses an isolbox, and Magic extracts none. layout/extract.py adds its
* junction capacitance to Magic's extraction of the drawn switch, which the
* converter runs simulate.

* --------------------------------------------------------------- switches ----
XMIN bottom gate VIN well sg13_lv_nmos w=0.15u l=1.5u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
* weak on purpose (about 50 kohm): the bottom plate and gate then rise no
* faster than VOUT, which keeps the gate within VDDA of VOUT as tracking starts

XM1 VOUT gate VIN well sg13_hv_nmos w=10u l=0.45u ng=4 as=2.65p ad=1.90p ps=17.12u pd=11.52u
* Thick oxide, because the held sample must lose at most 1 nA. A 3 um lv
* device leaked 4.3 nA at ff_hot, and a longer lv channel leaks more (halo
* implant). This one leaks about 0.09 nA at ff_hot and tracks with a tau near
* 1.2 ns at ss_cold. Its inner diffusions are the drain, on VOUT.

.ends bootstrap_switch
