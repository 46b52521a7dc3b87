* ----------------------------------------------------------------------------
* sar_core.sp   analog core with interface cells and wire loads
* ----------------------------------------------------------------------------
* Not a leaf cell: benches include it, and the sign-off configuration lists
* only the blocks below it. The interface cells run from VDDA, so their
* current counts as analog power.

.include bootstrap_switch.sp
.include dac_driver.sp
.include cdac.sp
.include comparator.sp

.subckt sar_core VDDA VREF VSS VINP VINN TRACK PD CMPCLK DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 OUTP OUTN

* ------------------------------
* Interface cells
* ------------------------------
Xbuf_track track_a TRACK VDDA VSS sg13g2_buf_2
Xbuf_pd pd_a PD VDDA VSS sg13g2_buf_1
Xbuf_clk clk_a CMPCLK VDDA VSS sg13g2_buf_2
Xbuf_dp1 dp1_a DP1 VDDA VSS sg13g2_buf_1
Xbuf_dp2 dp2_a DP2 VDDA VSS sg13g2_buf_1
Xbuf_dp3 dp3_a DP3 VDDA VSS sg13g2_buf_1
Xbuf_dp4 dp4_a DP4 VDDA VSS sg13g2_buf_1
Xbuf_dp5 dp5_a DP5 VDDA VSS sg13g2_buf_1
Xbuf_dp6 dp6_a DP6 VDDA VSS sg13g2_buf_1
Xbuf_dp7 dp7_a DP7 VDDA VSS sg13g2_buf_1
Xbuf_dp8 dp8_a DP8 VDDA VSS sg13g2_buf_1
Xbuf_dp9 dp9_a DP9 VDDA VSS sg13g2_buf_1
Xbuf_dp10 dp10_a DP10 VDDA VSS sg13g2_buf_1
Xbuf_dn1 dn1_a DN1 VDDA VSS sg13g2_buf_1
Xbuf_dn2 dn2_a DN2 VDDA VSS sg13g2_buf_1
Xbuf_dn3 dn3_a DN3 VDDA VSS sg13g2_buf_1
Xbuf_dn4 dn4_a DN4 VDDA VSS sg13g2_buf_1
Xbuf_dn5 dn5_a DN5 VDDA VSS sg13g2_buf_1
Xbuf_dn6 dn6_a DN6 VDDA VSS sg13g2_buf_1
Xbuf_dn7 dn7_a DN7 VDDA VSS sg13g2_buf_1
Xbuf_dn8 dn8_a DN8 VDDA VSS sg13g2_buf_1
Xbuf_dn9 dn9_a DN9 VDDA VSS sg13g2_buf_1
Xbuf_dn10 dn10_a DN10 VDDA VSS sg13g2_buf_1

* comparator outputs load one kit cell input each
Xbuf_outp OUTP outp_a VDDA VSS sg13g2_buf_1
Xbuf_outn OUTN outn_a VDDA VSS sg13g2_buf_1

* ------------------------------
* Sampling and DAC
* ------------------------------
Xswitch_p VDDA VSS track_a pd_a VINP topp bootstrap_switch
Xswitch_n VDDA VSS track_a pd_a VINN topn bootstrap_switch
Xdac_p VREF VSS topp dp1_a dp2_a dp3_a dp4_a dp5_a dp6_a dp7_a dp8_a dp9_a dp10_a cdac
Xdac_n VREF VSS topn dn1_a dn2_a dn3_a dn4_a dn5_a dn6_a dn7_a dn8_a dn9_a dn10_a cdac
Xcomparator VDDA VSS clk_a topp topn outp_a outn_a comparator

* VREF decoupling, 2.4 pF of MIM beside the array
XCdecap1 VREF VSS cap_cmim w=28u l=28u
XCdecap2 VREF VSS cap_cmim w=28u l=28u

* ------------------------------
* Estimated wire loads
* ------------------------------
* Every leaf block is drawn, and its extraction holds its wiring up to its
* ports. The routes between the blocks are not drawn yet and keep their
* estimates.
* top plates: array edge to comparator, about 150 um of Metal3 each
Cw_topp topp VSS 20f
Cw_topn topn VSS 20f
* comparator clock and track across the core
Cw_clk   clk_a   VSS 15f
Cw_track track_a VSS 25f
Cw_pd    pd_a    VSS 25f

.ends sar_core
