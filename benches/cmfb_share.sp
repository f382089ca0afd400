Seclift CMFB share of the output common mode
*==============================================================================
* cmfb_share.sp -- output common mode reaching cmc in E and L
*==============================================================================

.include ../spice/seclift_cmfb.spice
.include ../spice/seclift_tg.spice

*------------------------------------------------------------------------------
* Supplies and phases
*------------------------------------------------------------------------------

VDD   vdd  0 {vdd}
VCM   vcmd 0 {vdd/2}
RCM   vcmd vcm 50
VCMB  vcmbd 0 0.55
RCMB  vcmbd vcmb 50

* E and L: ps low, pa high
VPS   psd  0 0
RPS   psd  ps  1k
VPSB  psbd 0 {vdd}
RPSB  psbd psb 1k
VPA   pad  0 {vdd}
RPA   pad  pa  1k
VPAB  pabd 0 0
RPAB  pabd pab 1k

*------------------------------------------------------------------------------
* OTA outputs and the sinks on cmc
*------------------------------------------------------------------------------

* Both outputs carry the same drive. cmc's next stage is the gates of the
* OTA's two cmc sinks (XMS2 and XMS4), held in saturation at the folding
* nodes' level. cmc floats in E and L, so a 1 Gohm leak sets its DC level
* and is 3000 times its load's impedance at 1 MHz.
VOUT  outd 0 dc {vdd/2} ac 1
ROP   outd outp 50
RON   outd outn 50
VX    xs   0 0.35
XMS2  xs cmc 0 0 sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=50 ad=17.4 as=17.4 pd=149 ps=149
XMS4  xs cmc 0 0 sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=50 ad=17.4 as=17.4 pd=149 ps=149
RLK   cmc  vcmbd 1g

XDUT  outp outn cmc vcm vcmb ps psb pa pab vdd 0 seclift_cmfb

.control
set num_threads=1
save v(cmc)
ac lin 1 1meg 1meg
let share = abs(real(v(cmc)))
print share
.endc

.end
