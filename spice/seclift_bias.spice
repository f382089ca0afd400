*==============================================================================
* seclift_bias.spice -- cascode bias and common-mode replicas
*==============================================================================

* The bench current of 10 uA flows into ibias and through the reference diode
* to vss. Every branch mirrors it directly or through vbp, so no loop is
* self-biased and no start-up path is needed.

.subckt seclift_bias ibias vbn vbp vcn vcp vcmb vcmi vdd vss

*------------------------------------------------------------------------------
* Reference and n mirrors
*------------------------------------------------------------------------------

XR0   ibias ibias vss  vss  sky130_fd_pr__nfet_01v8 w=2.4 l=1    nf=2 ad=0.70 as=0.70 pd=5.96  ps=5.96   $ 10 uA reference diode
XR1   vbp   ibias vss  vss  sky130_fd_pr__nfet_01v8 w=2.4 l=1    nf=2 ad=0.70 as=0.70 pd=5.96  ps=5.96   $ 10 uA into the vbp diode
XR2   vcp   ibias vss  vss  sky130_fd_pr__nfet_01v8 w=2.4 l=1    nf=2 ad=0.70 as=0.70 pd=5.96  ps=5.96   $ 10 uA into the vcp diode
XR3   vcmi  ibias vss  vss  sky130_fd_pr__nfet_01v8 w=9.6 l=1    nf=8 ad=2.78 as=2.78 pd=23.84 ps=23.84  $ 40 uA into the vcmi diode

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
XD4   xd    vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=2.4 l=0.5  nf=2 ad=0.70 as=0.70 pd=5.96  ps=5.96   $ two OTA sink fingers

*------------------------------------------------------------------------------
* Input common mode (vcmi)
*------------------------------------------------------------------------------

* A narrow pair-type diode in strong inversion drops 0.2 to 0.3 V more than
* the pair itself, which is the headroom left across the tail. vcmi takes
* the top plates' charge in every S, so it runs at 40 uA to keep its
* impedance low; at 10 uA it was charge-pumped 0.17 V down within 700 ns.
XE1   vcmi  vcmi  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.18 nf=4 ad=0.58 as=0.58 pd=6.32  ps=6.32   $ 40 uA in strong inversion, 10 uA a finger

*------------------------------------------------------------------------------
* CMFB level (vcmb)
*------------------------------------------------------------------------------

* Half-circuit replica of one OTA side at 1/25 of its sinks: a load finger
* through its cascodes and a tail finger through a pair device on vcmi both
* land on the folding node, as in the OTA, and two fixed and two cmc sink
* fingers take them. The cmc fingers are diode-connected through the n
* cascode, so vcmb is the level at which one OTA side balances.
*
* Keep the tail finger and its pair device. Without them the sinks see no
* share of the tail, whose drain sits 0.3 V closer to vdd than the loads'
* at ff, 1.98 V and 0.3 V further at ss, 1.62 V; cmc then missed vcmb by
* 9 mV and the output common mode by 25 mV in each of E and L.
XF1   yf    vbp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=5   l=0.5       ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one load finger
XF2   vcmb  vcp   yf   vdd  sky130_fd_pr__pfet_01v8 w=5   l=0.25      ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one p cascode finger
XF3   vcmb  vcn   xf   vss  sky130_fd_pr__nfet_01v8 w=2   l=0.25      ad=0.58 as=0.58 pd=4.58  ps=4.58   $ one n cascode finger
XF4   xf    vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=2.4 l=0.5  nf=2 ad=0.70 as=0.70 pd=5.96  ps=5.96   $ two fixed sink fingers
XF5   xf    vcmb  vss  vss  sky130_fd_pr__nfet_01v8 w=2.4 l=0.5  nf=2 ad=0.70 as=0.70 pd=5.96  ps=5.96   $ two cmc sink fingers
XF6   tf    vbp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=5   l=0.5       ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one tail finger
XF7   xf    vcmi  tf   tf   sky130_fd_pr__pfet_01v8 w=6.8 l=0.18      ad=1.97 as=1.97 pd=14.18 ps=14.18  $ pair density, 10 uA as 7.3 uA in 5 um

*------------------------------------------------------------------------------
* Wire load estimates
*------------------------------------------------------------------------------

CWBP  vbp   vss 5f
CWBN  vbn   vss 5f
CWCP  vcp   vss 5f
CWCN  vcn   vss 5f
CWMB  vcmb  vss 3f
CWMI  vcmi  vss 3f

.ends seclift_bias
