*==============================================================================
* seclift_cmfb.spice -- switched-capacitor common-mode feedback
*==============================================================================

.subckt seclift_cmfb outp outn cmc vcm vcmb ps psb pa pab vdd vss

*------------------------------------------------------------------------------
* Sense capacitors
*------------------------------------------------------------------------------

* In E and L each OTA output carries its 40 fF sense cap and, through the
* sharing switch, its 80 fF refresh cap, so 120 fF of CMFB in all.
XCSP  outp cmc  sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32  $ 40 fF, a third of the output's CMFB load
XCSN  outn cmc  sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32  $ 40 fF

*------------------------------------------------------------------------------
* Refresh capacitors
*------------------------------------------------------------------------------

* Twice the sense caps. With the reset below they hold no memory, but in E
* and L they raise the share of the output common mode that reaches cmc
* against the sink gates' capacitance.
XCRP  rap  rbp  sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17  $ 80 fF
XCRN  ran  rbn  sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17  $ 80 fF

*------------------------------------------------------------------------------
* Refresh switches (ps)
*------------------------------------------------------------------------------

* Every switch passes a mid-supply level, so each is a low-threshold
* transmission gate. The small sizes keep injection low on 40 fF plates.
XS1N  rap  ps   vcm  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 40 fF settles in under 2 ns
XS1P  rap  psb  vcm  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 40 fF settles in under 2 ns
XS2N  rbp  ps   vcmb vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 40 fF settles in under 2 ns
XS2P  rbp  psb  vcmb vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 40 fF settles in under 2 ns
XS3N  ran  ps   vcm  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 40 fF settles in under 2 ns
XS3P  ran  psb  vcm  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 40 fF settles in under 2 ns
XS4N  rbn  ps   vcmb vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 40 fF settles in under 2 ns
XS4P  rbn  psb  vcmb vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 40 fF settles in under 2 ns

*------------------------------------------------------------------------------
* Sharing switches (pa)
*------------------------------------------------------------------------------

XA1N  rap  pa   outp vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the refresh switches
XA1P  rap  pab  outp vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the refresh switches
XA2N  rbp  pa   cmc  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the refresh switches
XA2P  rbp  pab  cmc  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the refresh switches
XA3N  ran  pa   outn vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the refresh switches
XA3P  ran  pab  outn vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the refresh switches
XA4N  rbn  pa   cmc  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the refresh switches
XA4P  rbn  pab  cmc  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the refresh switches

*------------------------------------------------------------------------------
* Reset in S (ps)
*------------------------------------------------------------------------------

* The outputs go to vcm and cmc to vcmb in every S, so the sense caps start
* each conversion with exactly vcm - vcmb. The loop then carries no error
* from one conversion to the next, and a simulation's operating point needs
* no settling of cmc.
XRP   outp vcm  ps   psb  vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1  $ takes the OTA's common-mode error current
XRN   outn vcm  ps   psb  vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1  $ takes the OTA's common-mode error current
XRC   cmc  vcmb ps   psb  vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1  $ about 0.39 pF of sink gates on cmc, 1.4 ns at slow

.ends seclift_cmfb
