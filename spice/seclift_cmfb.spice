*==============================================================================
* seclift_cmfb.spice -- switched-capacitor common-mode feedback
*==============================================================================

.subckt seclift_cmfb outp outn cmc vcm vcmb ps psb pa pab vdd vss

*------------------------------------------------------------------------------
* Sense capacitors
*------------------------------------------------------------------------------

XCSP  outp cmc  sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32  $ 40 fF, under the 50 fF load limit
XCSN  outn cmc  sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32  $ 40 fF

*------------------------------------------------------------------------------
* Reset in S (ps)
*------------------------------------------------------------------------------

* The outputs go to vcm and cmc to vcmb in every S, so the sense caps start
* each conversion with exactly vcm - vcmb. The loop then carries no error
* from one conversion to the next and needs no refresh caps, and a
* simulation's operating point needs no settling of cmc. pa and pab are not
* used.
XRP   outp vcm  ps   psb  vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1  $ takes the OTA's common-mode error current
XRN   outn vcm  ps   psb  vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1  $ takes the OTA's common-mode error current
XRC   cmc  vcmb ps   psb  vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1  $ 0.1 pF of gate on cmc settles in 1 ns

*------------------------------------------------------------------------------
* Wire load estimates
*------------------------------------------------------------------------------

CWC   cmc  vss  4f

.ends seclift_cmfb
