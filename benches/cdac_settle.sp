cdac_settle: settling of the largest jump of the drawn cdac side
* ----------------------------------------------------------------------------
* cdac_settle.sp   209-unit jump of the extracted cdac, VREF included
* ----------------------------------------------------------------------------

.param vref=0.8 vddd=1.2
.csparam half={vddd/2}

* ------------------------------
* Supplies
* ------------------------------
Vss    VSS          0   0
Vvdda  VDDA         VSS {vdd}
Vvref  vref_source  VSS {vref}
Rvref  vref_source  VREF 10
XCdecap1 VREF VSS cap_cmim w=28u l=28u
XCdecap2 VREF VSS cap_cmim w=28u l=28u

* ------------------------------
* Jump of weight 1 through its interface cell
* ------------------------------
Vjump  jump_source  VSS pulse(0 {vddd} 5n 0.1n 0.1n 40n 80n)
Rjump  jump_source  jump 50
Xbuf   d1 jump VDDA VSS sg13g2_buf_1
Vlow   low VSS 0
Xdac   VREF VSS top d1 low low low low low low low low low cdac

* top plate in hold: switch off and comparator input, which the extraction
* of cdac alone does not hold
Ctop   top VSS 35f
.ic v(top)=0.4

* ------------------------------
* Figures
* ------------------------------
.control
set num_threads=1
save v(top) v(d1) v(jump)
tran 5p 30n
meas tran t_edge when v(jump)=$&half rise=1
meas tran v_final find v(top) at=29n
let error = abs(v(top) - v_final)
meas tran t_settled when error=0.39m fall=last
let settle_ns = (t_settled - t_edge) * 1e9
echo settle_ns = $&settle_ns
.endc

.end
