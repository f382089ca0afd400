*==============================================================================
* seclift_ota.spice -- fully differential folded-cascode OTA
*==============================================================================

.subckt seclift_ota inp inn outp outn xp xn cmc vbn vbp vcn vcp vdd vss

*------------------------------------------------------------------------------
* Tail and input pair
*------------------------------------------------------------------------------

* Each pair device sits in its own n-well tied to the tail, so it has no body
* effect and the input common mode can stay low at the slow corner.
XMT   tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=220 l=0.5  nf=44 ad=63.8  as=63.8  pd=465.52 ps=465.52  $ 0.44 mA, 10 uA a finger as vbp
XMP1  xn   inp  tail tail sky130_fd_pr__pfet_01v8 w=150 l=0.18 nf=30 ad=43.5  as=43.5  pd=317.4  ps=317.4   $ 0.22 mA at gm/Id 13
XMP2  xp   inn  tail tail sky130_fd_pr__pfet_01v8 w=150 l=0.18 nf=30 ad=43.5  as=43.5  pd=317.4  ps=317.4   $ 0.22 mA at gm/Id 13

*------------------------------------------------------------------------------
* Folding sinks
*------------------------------------------------------------------------------

* Half of each sink sits on cmc. The finger of 1.2 um is the one the vcmb
* replica in the bias block copies, so keep the two in step.
XMS1  xn   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=50 ad=17.4 as=17.4 pd=149 ps=149  $ 0.25 mA fixed, 5 uA a finger
XMS2  xn   cmc  vss  vss  sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=50 ad=17.4 as=17.4 pd=149 ps=149  $ 0.25 mA on the CMFB
XMS3  xp   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=50 ad=17.4 as=17.4 pd=149 ps=149  $ 0.25 mA fixed, 5 uA a finger
XMS4  xp   cmc  vss  vss  sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=50 ad=17.4 as=17.4 pd=149 ps=149  $ 0.25 mA on the CMFB

*------------------------------------------------------------------------------
* Cascodes and loads
*------------------------------------------------------------------------------

XMN1  outn vcn  xn   vss  sky130_fd_pr__nfet_01v8 w=56  l=0.25 nf=28 ad=16.24 as=16.24 pd=128.24 ps=128.24  $ 0.28 mA at 5 uA/um
XMN2  outp vcn  xp   vss  sky130_fd_pr__nfet_01v8 w=56  l=0.25 nf=28 ad=16.24 as=16.24 pd=128.24 ps=128.24  $ 0.28 mA at 5 uA/um
XMC1  outn vcp  yn   vdd  sky130_fd_pr__pfet_01v8 w=170 l=0.25 nf=34 ad=49.3  as=49.3  pd=359.72 ps=359.72  $ 0.28 mA, wide for a low vdsat
XMC2  outp vcp  yp   vdd  sky130_fd_pr__pfet_01v8 w=170 l=0.25 nf=34 ad=49.3  as=49.3  pd=359.72 ps=359.72  $ 0.28 mA, wide for a low vdsat
XML1  yn   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=140 l=0.5  nf=28 ad=40.6  as=40.6  pd=296.24 ps=296.24  $ 0.28 mA, 10 uA a finger
XML2  yp   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=140 l=0.5  nf=28 ad=40.6  as=40.6  pd=296.24 ps=296.24  $ 0.28 mA, 10 uA a finger

.ends seclift_ota
