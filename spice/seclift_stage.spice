*==============================================================================
* seclift_stage.spice -- x2 flip-around CC-CLS gain stage
*==============================================================================

* The stage is the core, its OTA and its timing. The OTA stays outside the
* core, so that benches can hold the phases static and open the loop at the
* OTA pins.

.subckt seclift_stage vinp vinn voutp voutn vcm ibias clk rst_n pd t2 t1 t0
+ pa pab pae paeb vdd vss

xseq   clk rst_n pd rs re rl vdd vss seclift_seq
xclk   rs re rl ps psb pse pseb pe peb pl plb pa pab pae paeb vdd vss
+      seclift_clkgen
xota   inp inn oap oan xp xn cmc vbn vbp vcn vcp vdd vss seclift_ota
xcore  vinp vinn voutp voutn vcm ibias pd t2 t1 t0
+      ps psb pse pseb pe peb pl plb pa pab
+      inp inn oap oan xp xn cmc vbn vbp vcn vcp vdd vss seclift_core

.ends seclift_stage

.subckt seclift_core vinp vinn voutp voutn vcm ibias pd t2 t1 t0
+ ps psb pse pseb pe peb pl plb pa pab
+ inp inn oap oan xp xn cmc vbn vbp vcn vcp vdd vss

*------------------------------------------------------------------------------
* Bias and common mode
*------------------------------------------------------------------------------

xbias  ibias pd vbn vbp vcn vcp vcmb vcmi vdd vss seclift_bias
xcmfb  oap oan cmc vcm vcmb ps psb pa pab vdd vss seclift_cmfb

*------------------------------------------------------------------------------
* Charge compensation and level shift
*------------------------------------------------------------------------------

xchch  xp xn voutp voutn t2 t1 t0 ps psb vcm vdd vss seclift_chch
xcls   voutp voutn oap oan vcm pe peb pl plb ps psb vdd vss seclift_cls

*------------------------------------------------------------------------------
* Positive half: samples vinp, feeds back to voutp
*------------------------------------------------------------------------------

* One 1 pF unit each (22.2 um square), top plate on the summing node,
* because the bottom plate carries the larger parasitic. The top-plate
* switch passes only vcmi, so a half-size gate keeps its injection down.
xcsp   inn bsp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfp   inn bfp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

xsisp  vinp bsp ps psb vdd vss seclift_tg
xsifp  vinp bfp ps psb vdd vss seclift_tg
xstp   inn vcmi pse pseb vdd vss seclift_tg wn=8 wp=18 nfn=1 nfp=2
xsvsp  bsp vcm pa pab vdd vss seclift_tg
xsflp  bfp voutp pa pab vdd vss seclift_tg

*------------------------------------------------------------------------------
* Negative half: samples vinn, feeds back to voutn
*------------------------------------------------------------------------------

xcsn   inp bsn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfn   inp bfn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

xsisn  vinn bsn ps psb vdd vss seclift_tg
xsifn  vinn bfn ps psb vdd vss seclift_tg
xstn   inp vcmi pse pseb vdd vss seclift_tg wn=8 wp=18 nfn=1 nfp=2
xsvsn  bsn vcm pa pab vdd vss seclift_tg
xsfln  bfn voutn pa pab vdd vss seclift_tg

*------------------------------------------------------------------------------
* Wire load estimates
*------------------------------------------------------------------------------

* Summing nodes run about 40 um to the OTA gates, bottom plates about 30 um
* to their switches, outputs about 80 um to the load and C_ch.
cwinp  inp   vss 6f
cwinn  inn   vss 6f
cwbsp  bsp   vss 5f
cwbfp  bfp   vss 5f
cwbsn  bsn   vss 5f
cwbfn  bfn   vss 5f
cwop   voutp vss 12f
cwon   voutn vss 12f

.ends seclift_core
