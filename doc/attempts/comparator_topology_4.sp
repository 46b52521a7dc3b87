* ----------------------------------------------------------------------------
* comparator_topology_4.sp   PMOS-input StrongARM with NOR SR latch, attempt 4
* ----------------------------------------------------------------------------
* Diffusion: as = ad = w * 0.34u, ps = pd = 2 * (w + 0.34u) for ng = 1.

.subckt comparator VDDA VSS CLK INP INN OUTP OUTN

* ----------------------------------------------------------------------------
* Clock inverter
* ----------------------------------------------------------------------------
XMCKP  CLKB  CLK   VDDA  VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ drives the resets and the DONE clear in about 100 ps
XMCKN  CLKB  CLK   VSS   VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ half of the PMOS, equal edges

* ----------------------------------------------------------------------------
* Tail cut-off
* ----------------------------------------------------------------------------
* The winning latch node rises only to about 0.7 V while the tail is on, so
* the cross PMOS of the losing side still conducts into the held node. DONE
* is set by the first buffer that switches and cleared by CLKB, and the tail
* gate is NAND(CLK, DONEB), so the tail stays off until reset.
XMDS1  DONE  SPB   VDDA  VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sets DONE over the weak hold NMOS
XMDS2  DONE  SNB   VDDA  VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ see XMDS1
XMDR   DONE  CLKB  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears DONE in reset
XMDIP  DONEB DONE  VDDA  VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ DONE to DONEB
XMDIN  DONEB DONE  VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ see XMDIP
XMDHP  DONE  DONEB VDDA  VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak hold, long to be overridden
XMDHN  DONE  DONEB VSS   VSS  sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ see XMDHP
XMGP1  TG    CLK   VDDA  VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light, the tail gate is small
XMGP2  TG    DONEB VDDA  VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ see XMGP1
XMGN1  TG    CLK   TGA   VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ series pair, turns the tail on within 100 ps
XMGN2  TGA   DONEB VSS   VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ see XMGN1

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
XMT    TAIL  TG    VDDA  VDDA sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as in the latch without the cross PMOS

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* The pair and its sizes are those of the latch without the cross PMOS
* (design note 4.10). Eight instances a side average the length spread.
XMIP1  AN    INP   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u  $ 20.8u x 0.5u a side, unchanged
XMIP2  AN    INP   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u  $ see XMIP1
XMIP3  AN    INP   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u  $ see XMIP1
XMIP4  AN    INP   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u  $ see XMIP1
XMIP5  AN    INP   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u  $ see XMIP1
XMIP6  AN    INP   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u  $ see XMIP1
XMIP7  AN    INP   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u  $ see XMIP1
XMIP8  AN    INP   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u  $ see XMIP1
XMIN1  AP    INN   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u  $ see XMIP1
XMIN2  AP    INN   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u  $ see XMIP1
XMIN3  AP    INN   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u  $ see XMIP1
XMIN4  AP    INN   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u  $ see XMIP1
XMIN5  AP    INN   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u  $ see XMIP1
XMIN6  AP    INN   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u  $ see XMIP1
XMIN7  AP    INN   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u  $ see XMIP1
XMIN8  AP    INN   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u  $ see XMIP1

* ----------------------------------------------------------------------------
* Cross PMOS
* ----------------------------------------------------------------------------
* At 0 V common mode the pair is in triode once the cross PMOS conducts, so
* their threshold mismatch reaches the input almost unattenuated. About
* 60 um2 a side was estimated to bring that share under 0.4 mV, and repeated
* instances draw their mismatch apart where m would share one draw. The wells sit at VDDA
* because a well tied to the pair drain coupled AP onto SN through the
* gate and turned the decision over at 0 V common mode.
XMCP1  SP    SN    AP    VDDA sg13_lv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u     $ 120u x 0.5u a side, 60 um2 (design note 4.5)
XMCP2  SP    SN    AP    VDDA sg13_lv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u     $ see XMCP1
XMCP3  SP    SN    AP    VDDA sg13_lv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u     $ see XMCP1
XMCP4  SP    SN    AP    VDDA sg13_lv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u     $ see XMCP1
XMCP5  SP    SN    AP    VDDA sg13_lv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u     $ see XMCP1
XMCP6  SP    SN    AP    VDDA sg13_lv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u     $ see XMCP1
XMCP7  SP    SN    AP    VDDA sg13_lv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u     $ see XMCP1
XMCP8  SP    SN    AP    VDDA sg13_lv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u     $ see XMCP1
XMCN1  SN    SP    AN    VDDA sg13_lv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u     $ see XMCP1
XMCN2  SN    SP    AN    VDDA sg13_lv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u     $ see XMCP1
XMCN3  SN    SP    AN    VDDA sg13_lv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u     $ see XMCP1
XMCN4  SN    SP    AN    VDDA sg13_lv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u     $ see XMCP1
XMCN5  SN    SP    AN    VDDA sg13_lv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u     $ see XMCP1
XMCN6  SN    SP    AN    VDDA sg13_lv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u     $ see XMCP1
XMCN7  SN    SP    AN    VDDA sg13_lv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u     $ see XMCP1
XMCN8  SN    SP    AN    VDDA sg13_lv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u     $ see XMCP1

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
XMLN1  SP    SN    VSS   VSS  sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ 12u x 0.5u a side, as in the latch without the cross PMOS
XMLN2  SP    SN    VSS   VSS  sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ see XMLN1
XMLN3  SP    SN    VSS   VSS  sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ see XMLN1
XMLN4  SP    SN    VSS   VSS  sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ see XMLN1
XMLN5  SN    SP    VSS   VSS  sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ see XMLN1
XMLN6  SN    SP    VSS   VSS  sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ see XMLN1
XMLN7  SN    SP    VSS   VSS  sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ see XMLN1
XMLN8  SN    SP    VSS   VSS  sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ see XMLN1

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
XMRSP  SP    CLKB  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as in the latch without the cross PMOS
XMRSN  SN    CLKB  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ see XMRSP
XMRAP  AP    CLKB  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ the pair integrates onto AP from 0 V every cycle
XMRAN  AN    CLKB  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ see XMRAP

* ----------------------------------------------------------------------------
* Buffers
* ----------------------------------------------------------------------------
* Fed straight from SP and SN, the NOR gates loaded them by a different charge
* in each latch state, which gave tens of mV of offset that followed the last
* decision. Equal inverters isolate the latch nodes.
XMB1PN SPB   SP    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small load on the latch node
XMB1PP SPB   SP    VDDA  VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ see XMB1PN
XMB2PN SPD   SPB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one NOR input
XMB2PP SPD   SPB   VDDA  VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ see XMB2PN
XMB1NN SNB   SN    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ see XMB1PN
XMB1NP SNB   SN    VDDA  VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ see XMB1PN
XMB2NN SND   SNB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ see XMB2PN
XMB2NP SND   SNB   VDDA  VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ see XMB2PN

* ----------------------------------------------------------------------------
* NOR SR latch
* ----------------------------------------------------------------------------
* SP rising sets OUTP. Both latch inputs rest low in reset, so the outputs
* hold the decision and stay complementary.
XMOPA  OUTP  SND   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, equal rise and fall with the PMOS pair
XMOPB  OUTP  OUTN  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ see XMOPA
XMOPC  OPM   OUTN  VDDA  VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ series pair, twice the NMOS
XMOPD  OUTP  SND   OPM   VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ see XMOPC
XMONA  OUTN  SPD   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ see XMOPA
XMONB  OUTN  OUTP  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ see XMOPA
XMONC  ONM   OUTP  VDDA  VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ see XMOPC
XMOND  OUTN  SPD   ONM   VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ see XMOPC

.ends comparator

