Seclift sampling network gain ratio
*==============================================================================
* samp_ratio.sp -- gain-setting ratio of the sampling network
*==============================================================================

.include ../spice/seclift_samp.spice
.include ../spice/seclift_tg.spice

.param samp=1 acin=1 acout=0

*------------------------------------------------------------------------------
* Supplies and phases
*------------------------------------------------------------------------------

VDD   vdd  0 {vdd}
VCM   vcmd 0 {vdd/2}
RCM   vcmd vcm 50
VCMI  vcmid 0 {vdd/2 - 0.25}
RCMI  vcmid vcmi 50

* S with samp = 1 (ps and pse high), E and L with samp = 0 (pa high)
VPS   psd   0 {vdd*samp}
RPS   psd   ps   1k
VPSB  psbd  0 {vdd*(1-samp)}
RPSB  psbd  psb  1k
VPSE  psed  0 {vdd*samp}
RPSE  psed  pse  1k
VPSEB pseb_d 0 {vdd*(1-samp)}
RPSEB pseb_d pseb 1k
VPA   pad   0 {vdd*(1-samp)}
RPA   pad   pa   1k
VPAB  pabd  0 {vdd*samp}
RPAB  pabd  pab  1k

*------------------------------------------------------------------------------
* Inputs, outputs and summing nodes
*------------------------------------------------------------------------------

* Both summing nodes sit at vcmi's level through ammeters. The drive is
* differential, in S on the inputs and in E and L on the output nodes, so a
* coupling from one side into the other's summing node counts with the sign
* it has in the stage.
VINP  vinps 0 dc {vdd/2} ac {acin}
RINP  vinps vinp 50
VINN  vinns 0 dc {vdd/2} ac {acin} 180
RINN  vinns vinn 50
VOP   voutps 0 dc {vdd/2} ac {acout}
ROP   voutps voutp 50
VON   voutns 0 dc {vdd/2} ac {acout} 180
RON   voutns voutn 50
VSP   inp 0 {vdd/2 - 0.25}
VSN   inn 0 {vdd/2 - 0.25}

XDUT  vinp vinn inp inn voutp voutn vcm vcmi ps psb pse pseb pa pab vdd 0
+     seclift_samp

.control
set num_threads=1
save i(VSP) i(VSN)
let csn = 0
let csp = 0
let cfn = 0
let cfp = 0

*------------------------------------------------------------------------------
* Sampled and feedback capacitance, 100 kHz
*------------------------------------------------------------------------------

* The ratio of the capacitance that samples the input to the one that
* feeds the output back is the gain that the network sets with an ideal
* OTA.
alterparam samp = 1
alterparam acin = 1
alterparam acout = 0
reset
ac lin 1 100k 100k
let const.csn = abs(imag(i(VSN))) / (2*pi*1e5) * 1e15
let const.csp = abs(imag(i(VSP))) / (2*pi*1e5) * 1e15

alterparam samp = 0
alterparam acin = 0
alterparam acout = 1
reset
ac lin 1 100k 100k
let const.cfn = abs(imag(i(VSN))) / (2*pi*1e5) * 1e15
let const.cfp = abs(imag(i(VSP))) / (2*pi*1e5) * 1e15

*------------------------------------------------------------------------------
* Figures
*------------------------------------------------------------------------------

setplot const
let gain_p = csn / cfn
let gain_n = csp / cfp
let gain_mean = (gain_p + gain_n) / 2
let c_sample_p_ff = csn
let c_sample_n_ff = csp
let c_fb_p_ff = cfn
let c_fb_n_ff = cfp
let ratio_err_pct = 100 * (gain_mean / 2 - 1)
let side_diff_pct = 100 * (gain_p - gain_n) / gain_mean
print c_sample_p_ff c_sample_n_ff c_fb_p_ff c_fb_n_ff
print gain_p gain_n ratio_err_pct side_diff_pct
.endc

.end
