*==============================================================================
* seclift_bias.spice -- cascode bias and common-mode replicas
*==============================================================================

* The bench current of 10 uA flows into ibias and through the reference diode
* to vss. Every branch mirrors it directly or through vbp, so no loop is
* self-biased and no start-up path is needed.

.subckt seclift_bias ibias pd vbn vbp vcn vcp vcmb vcmi vdd vss

*------------------------------------------------------------------------------
* Reference and n mirrors
*------------------------------------------------------------------------------

XR0a  ibias ibias vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=1    ad=0.35 as=0.35 pd=2.98 ps=2.98  $ 10 uA reference diode
XR0b  ibias ibias vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=1    ad=0.35 as=0.35 pd=2.98 ps=2.98
XR1a  vbp   ibias vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=1    ad=0.35 as=0.35 pd=2.98 ps=2.98  $ 10 uA into the vbp diode
XR1b  vbp   ibias vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=1    ad=0.35 as=0.35 pd=2.98 ps=2.98
XR2a  vcp   ibias vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=1    ad=0.35 as=0.35 pd=2.98 ps=2.98  $ 10 uA into the vcp diode
XR2b  vcp   ibias vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=1    ad=0.35 as=0.35 pd=2.98 ps=2.98
XR3a  vcmi  ibias vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=1    ad=0.35 as=0.35 pd=2.98 ps=2.98  $ 30 uA into the vcmi diode
XR3b  vcmi  ibias vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=1    ad=0.35 as=0.35 pd=2.98 ps=2.98
XR3c  vcmi  ibias vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=1    ad=0.35 as=0.35 pd=2.98 ps=2.98
XR3d  vcmi  ibias vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=1    ad=0.35 as=0.35 pd=2.98 ps=2.98
XR3e  vcmi  ibias vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=1    ad=0.35 as=0.35 pd=2.98 ps=2.98
XR3f  vcmi  ibias vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=1    ad=0.35 as=0.35 pd=2.98 ps=2.98

*------------------------------------------------------------------------------
* Top loads (vbp)
*------------------------------------------------------------------------------

XA1   ya    vbp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=5   l=0.5       ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one OTA load finger
XA2   vbp   vcp   ya   vdd  sky130_fd_pr__pfet_01v8 w=5   l=0.25      ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one OTA cascode finger

*------------------------------------------------------------------------------
* p cascode (vcp)
*------------------------------------------------------------------------------

XB1   yb    vcp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=3   l=1         ad=0.87 as=0.87 pd=6.58  ps=6.58   $ triode, about 0.2 V over the loads
XB2   vcp   vcp   yb   vdd  sky130_fd_pr__pfet_01v8 w=5   l=0.25      ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one OTA cascode finger

*------------------------------------------------------------------------------
* n cascode (vcn)
*------------------------------------------------------------------------------

XC1   yc    vbp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=5   l=0.5       ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 10 uA, one load finger
XC2   vcn   vcp   yc   vdd  sky130_fd_pr__pfet_01v8 w=5   l=0.25      ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one cascode finger
XC3   vcn   vcn   xc   vss  sky130_fd_pr__nfet_01v8 w=2   l=0.25      ad=0.58 as=0.58 pd=4.58  ps=4.58   $ one OTA cascode finger
XC4   xc    vcn   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.2      ad=0.12 as=0.12 pd=1.42  ps=1.42   $ triode, 0.3 V at the folding nodes

*------------------------------------------------------------------------------
* Folding sinks (vbn)
*------------------------------------------------------------------------------

XD1   yd    vbp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=5   l=0.5       ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 10 uA, one load finger
XD2   vbn   vcp   yd   vdd  sky130_fd_pr__pfet_01v8 w=5   l=0.25      ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one cascode finger
XD3   vbn   vcn   xd   vss  sky130_fd_pr__nfet_01v8 w=2   l=0.25      ad=0.58 as=0.58 pd=4.58  ps=4.58   $ one OTA cascode finger
XD4a  xd    vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.5  ad=0.35 as=0.35 pd=2.98 ps=2.98  $ two OTA sink fingers
XD4b  xd    vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.5  ad=0.35 as=0.35 pd=2.98 ps=2.98

*------------------------------------------------------------------------------
* Input common mode (vcmi)
*------------------------------------------------------------------------------

* A narrow pair-type diode in strong inversion drops 0.2 to 0.3 V more than
* the pair itself, which is the headroom left across the tail. vcmi takes
* the top plates' charge in every S, so it runs at 30 uA to keep its
* impedance low. At 10 uA, with the CMFB of that time, it was charge-pumped
* 0.17 V down within 700 ns. At 20 uA the summing nodes' common mode took
* about five conversions to settle after reset, and the first pair of the
* trim bench read 0.0018 % off at ss; at 30 uA it reads 0.0014 % off.
XE1a  vcmi  vcmi  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ 30 uA in strong inversion, 10 uA a finger
XE1b  vcmi  vcmi  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.15 as=0.15 pd=1.58 ps=1.58
XE1c  vcmi  vcmi  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.15 as=0.15 pd=1.58 ps=1.58

*------------------------------------------------------------------------------
* CMFB level (vcmb)
*------------------------------------------------------------------------------

* Half-circuit replica of one OTA side at 1/25 of its sinks (20 uA), in the
* OTA's own finger widths. As in the OTA, a load path through both cascodes and a
* tail share through pair fingers on vcmi meet at the folding node, where
* fixed and cmc sinks take them. The cmc sinks are diode-connected through
* the n cascode, so vcmb is the level at which one OTA side balances.
*
* Every finger is its own instance, because the stage runs on the drawn OTA,
* which is extracted as one device a finger, and the kit's models read a
* finger of a multi-finger device differently from a lone one: a replica
* with nf = 4 sinks left cmc 7.5 mV off vcmb at ss and ff. With lone fingers
* on both sides the finger count no longer matters, so the replica runs at
* half its former 40 uA, for the power margin.
XF1   yf    vbp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=5   l=0.5  ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one load finger
XF2   vcmb  vcp   yf   vdd  sky130_fd_pr__pfet_01v8 w=5   l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one p cascode finger
XF3   vcmb  vcn   xf   vss  sky130_fd_pr__nfet_01v8 w=2   l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one n cascode finger
XF4a  xf    vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.5  ad=0.35 as=0.35 pd=2.98 ps=2.98  $ two fixed sink fingers
XF4b  xf    vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.5  ad=0.35 as=0.35 pd=2.98 ps=2.98
XF5a  xf    vcmb  vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.5  ad=0.35 as=0.35 pd=2.98 ps=2.98  $ two cmc sink fingers
XF5b  xf    vcmb  vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.5  ad=0.35 as=0.35 pd=2.98 ps=2.98
XF6   tf    vbp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=5   l=0.5  ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one tail finger, the half-tail share
XF7a  xf    vcmi  tf   tf   sky130_fd_pr__pfet_01v8 w=5   l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ two pair fingers, 5.5 uA a finger against the pair's 7.3 uA
XF7b  xf    vcmi  tf   tf   sky130_fd_pr__pfet_01v8 w=5   l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Hold vcmb on 1 pF. It is sampled onto cmc and the refresh caps as ps falls,
* just after pse has kicked vcmi 0.17 V up, and the tail share follows vcmi.
* On its wire alone vcmb swung 8 mV within that edge at ff, 125 C.
XCMB  vcmb  vss   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, as a C_s unit

*------------------------------------------------------------------------------
* Power-down clamps (pd)
*------------------------------------------------------------------------------

* Each line goes to the rail that turns its devices off. vcmi goes to vdd,
* because at vss its diode would conduct with the whole supply across it.
* The reference gate is clamped rather than the ibias pin blocked, because
* a blocked current source breaks a blocker's drain down or returns through
* its n-well. The bench current is off while pd is high, so a clamp only
* holds its line and fights no branch. Every device is the narrowest at a
* long channel, to leak little with pd low, since entry into power-down is
* not timed.
XPI   pdb   pd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pd complement, three clamp gates
XNI   pdb   pd    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pd complement, three clamp gates

XNR   ibias pd    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ reference gate, 0.12 pF
XNB   vbn   pd    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ sink gates, 0.5 pF
XNC   vcn   pd    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ n cascode gates, 0.3 pF
XNM   vcmb  pd    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 1 pF and the cmc sinks in S
XPB   vbp   pdb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ tail and load gates, 2.2 pF
XPC   vcp   pdb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ p cascode gates, 0.8 pF
XPM   vcmi  pdb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ summing nodes in S, 4.5 pF

*------------------------------------------------------------------------------
* Wake-up sink (vcmi)
*------------------------------------------------------------------------------

* In power-down the summing nodes rest at vdd with vcmi. After pd falls,
* XR3's 30 uA alone brings them down only while S lasts, about 0.15 V a
* conversion at ss, -40 C, and the wake-up took 0.79 us. XWD, 2.5 times the
* vcmi diode's width, could carry about 75 uA at vcmi's level against the
* 5 uA of XWS, so wd stays high. With vcmi a few tenths of a volt above
* its level, XWD falls under XWS, wd drops and XWK sinks 0.3 to 0.7 mA
* until vcmi is back under that point. The pse kick of 0.17 V leaves
* wd above 1.5 V. XWP holds wd high while pd is high, since XWS is off then
* and vcmi at vdd. wd and wk carry about 20 fF of wiring as drawn, so the
* detector runs at 5 uA to trip within one S.
XWD   wd    vcmi  vdd  vdd  sky130_fd_pr__pfet_01v8 w=3.75 l=0.18 ad=1.09 as=1.09 pd=8.08 ps=8.08  $ 2.5 vcmi diodes, 75 uA at vcmi's level
XWS   wd    ibias vss  vss  sky130_fd_pr__nfet_01v8 w=1.2  l=1    ad=0.35 as=0.35 pd=2.98 ps=2.98  $ 5 uA, one reference finger
XWP   wd    pdb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as the clamps
XWIP  wk    wd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as the clamps
XWIN  wk    wd    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as the clamps
XWK   vcmi  wk    vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.3 mA at ss, 4.5 pF by 0.8 V a slot of S

.ends seclift_bias
