* ----------------------------------------------------------------------------
* comparator.sp   PMOS-input dynamic latch with NOR SR latch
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
* The loser's drain is held low by the latch while the winner's only rises to
* the tail node, so the tail current would flow for the rest of the evaluate
* phase. DONE is set by the first buffer that switches and cleared by CLKB,
* and the tail gate is NAND(CLK, DONEB), so the tail stays off until reset.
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
XMT    TAIL  TG    VDDA  VDDA sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 2u would follow the doubled pair, the extra 0.5u buys 0.2 ns at ss, 85 C

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* The pair drains straight onto the latch nodes. The cross PMOS stage of a full
* StrongARM turns on only when the drains pass about 0.5 V, where the pair is
* already in triode at 0 V common mode, and its mismatch then reached the
* input almost unattenuated (over 10 mV of offset drift). Eight instances a
* side average the kit's absolute length spread. Short devices raise gm/ID
* and the pair's current, which lowers the input noise and the decision time,
* and 19 % less gate area than 2 x 0.8 um keeps the top-plate load
* (design note 4.10).
XMIP1  SN    INP   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ 20.8u x 0.5u a side, gm/ID 7.8 at |VGS| 0.63 V (tt, metastable point), 2.5u stopped a cmp_offset seed
XMIP2  SN    INP   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ see XMIP1
XMIP3  SN    INP   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ see XMIP1
XMIP4  SN    INP   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ see XMIP1
XMIP5  SN    INP   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ see XMIP1
XMIP6  SN    INP   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ see XMIP1
XMIP7  SN    INP   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ see XMIP1
XMIP8  SN    INP   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ see XMIP1
XMIN1  SP    INN   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ see XMIP1
XMIN2  SP    INN   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ see XMIP1
XMIN3  SP    INN   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ see XMIP1
XMIN4  SP    INN   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ see XMIP1
XMIN5  SP    INN   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ see XMIP1
XMIN6  SP    INN   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ see XMIP1
XMIN7  SP    INN   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ see XMIP1
XMIN8  SP    INN   TAIL  VDDA sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ see XMIP1

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* Input noise power falls as the charge that the pair integrates before the
* latch turns on grows, and the latch gates hold most of that charge. The
* latch is twice the first cut and the tail 2.5 times.
XMLN1  SP    SN    VSS   VSS  sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ 12u x 0.5u a side, gm/ID 12.4 at VGS 0.4 V (tt table)
XMLN2  SP    SN    VSS   VSS  sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ see XMLN1
XMLN3  SP    SN    VSS   VSS  sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ see XMLN1
XMLN4  SP    SN    VSS   VSS  sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ see XMLN1
XMLN5  SN    SP    VSS   VSS  sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ see XMLN1
XMLN6  SN    SP    VSS   VSS  sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ see XMLN1
XMLN7  SN    SP    VSS   VSS  sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ see XMLN1
XMLN8  SN    SP    VSS   VSS  sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ see XMLN1

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
XMRSP  SP    CLKB  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears SP well within the reset half cycle
XMRSN  SN    CLKB  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ see XMRSP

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

