*==============================================================================
* seclift_samp.spice -- sampling network: C_s, C_f and their switches
*==============================================================================

* Each side samples its input onto C_s and C_f in S, with the top plates on
* vcmi, and in E and L puts C_s's bottom plate on vcm and flips C_f onto its
* output node. The ratio (C_s + C_f)/C_f sets the gain of 2.

.subckt seclift_samp vinp vinn inp inn voutp voutn vcm vcmi ps psb pse pseb
+ pa pab vdd vss

*------------------------------------------------------------------------------
* Positive half: samples vinp onto inn, feeds back to voutp
*------------------------------------------------------------------------------

* One 1 pF unit each (22.2 um square), top plate on the summing node,
* because the bottom plate carries the larger parasitic. The top-plate
* switch passes only vcmi, so a half-size gate keeps its injection down.
XCSP   inn bsp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCFP   inn bfp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

XSISP  vinp bsp ps psb vdd vss seclift_tg
XSIFP  vinp bfp ps psb vdd vss seclift_tg
XSTP   inn vcmi pse pseb vdd vss seclift_tg wn=8 wp=18 nfn=1 nfp=2
XSVSP  bsp vcm pa pab vdd vss seclift_tg
XSFLP  bfp voutp pa pab vdd vss seclift_tg

*------------------------------------------------------------------------------
* Negative half: samples vinn onto inp, feeds back to voutn
*------------------------------------------------------------------------------

XCSN   inp bsn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCFN   inp bfn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

XSISN  vinn bsn ps psb vdd vss seclift_tg
XSIFN  vinn bfn ps psb vdd vss seclift_tg
XSTN   inp vcmi pse pseb vdd vss seclift_tg wn=8 wp=18 nfn=1 nfp=2
XSVSN  bsn vcm pa pab vdd vss seclift_tg
XSFLN  bfn voutn pa pab vdd vss seclift_tg

.ends seclift_samp
