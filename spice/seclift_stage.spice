*==============================================================================
* seclift_stage.spice -- x2 flip-around CC-CLS gain stage
*==============================================================================

* The stage is the core, its OTA and its timing. The OTA stays outside the
* core, so that benches can hold the phases static and open the loop at the
* OTA pins. The core only wires leaf cells.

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
* Sampling network
*------------------------------------------------------------------------------

xsamp  vinp vinn inp inn voutp voutn vcm vcmi ps psb pse pseb pa pab vdd vss
+      seclift_samp

*------------------------------------------------------------------------------
* Wire load estimates
*------------------------------------------------------------------------------

* Wiring between the cells until the stage is placed: summing nodes run
* about 40 um to the OTA gates, outputs about 80 um to the load and C_ch.
cwinp  inp   vss 6f
cwinn  inn   vss 6f
cwop   voutp vss 12f
cwon   voutn vss 12f

.ends seclift_core
