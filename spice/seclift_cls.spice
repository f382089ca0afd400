*==============================================================================
* seclift_cls.spice -- C_LS and output switches
*==============================================================================

* The C_LS bottom plate (met3, the larger parasitic) is placed on the output
* node. On the lower plate it would hang on the OTA output in L, where the
* loop multiplies that node's capacitance, while on the output node it only
* adds to the E load and acts as part of C_L, which the trim absorbs.

.subckt seclift_cls voutp voutn oap oan vcm pe peb pl plb ps psb vdd vss

*------------------------------------------------------------------------------
* Capacitor size
*------------------------------------------------------------------------------

* C_LS = 1.00 pF per side, four 0.25 pF units, 2 fF/um2 on (side + 0.15)^2.
* L settles faster with more C_LS, because a larger share of the OTA's output
* swing reaches vout. The units of both sides share one common-centroid array.
.param cls_side = 11.03

*------------------------------------------------------------------------------
* Positive side
*------------------------------------------------------------------------------

* 0.94 kohm worst at the slow corner. The OTA output is a current source, so
* this is no loop pole. The channel charge this gate leaves on voutp when E
* ends is held on C_LS in L, and the OTA's finite gain turned it into
* +0.04 % of gain error at 24/54. The half-size dummy below takes the
* voutp half of that charge back as pe falls.
XOUTP oap   voutp pe  peb vdd vss seclift_tg wn=12 wp=27 nfn=1 nfp=2
XDMP  voutp voutp peb pe  vdd vss seclift_tg wn=6  wp=13.5 nfn=1 nfp=1

XCLSP1 lpp  voutp sky130_fd_pr__cap_mim_m3_1 w={cls_side} l={cls_side}
XCLSP2 lpp  voutp sky130_fd_pr__cap_mim_m3_1 w={cls_side} l={cls_side}
XCLSP3 lpp  voutp sky130_fd_pr__cap_mim_m3_1 w={cls_side} l={cls_side}
XCLSP4 lpp  voutp sky130_fd_pr__cap_mim_m3_1 w={cls_side} l={cls_side}

* 560 ohm at vcm, so the C_LS doublet in E sits near 400 MHz
XLEP  lpp   vcm   pe  peb vdd vss seclift_tg wn=16 wp=36  nfn=2 nfp=2
* reset only, 1.1 kohm at vcm
XLSP  lpp   vcm   ps  psb vdd vss seclift_tg wn=8  wp=18  nfn=1 nfp=2
* 0.7 kohm worst, kept small because its gate hangs on the OTA output in L
XLLP  oap   lpp   pl  plb vdd vss seclift_tg wn=16 wp=36  nfn=2 nfp=2

* about 1 ns on 0.8 pF within the 23 ns reset
XRSP  voutp vcm   ps  psb vdd vss seclift_tg wn=8  wp=18  nfn=1 nfp=2

*------------------------------------------------------------------------------
* Negative side
*------------------------------------------------------------------------------

XOUTN oan   voutn pe  peb vdd vss seclift_tg wn=12 wp=27 nfn=1 nfp=2
XDMN  voutn voutn peb pe  vdd vss seclift_tg wn=6  wp=13.5 nfn=1 nfp=1
XCLSN1 lpn  voutn sky130_fd_pr__cap_mim_m3_1 w={cls_side} l={cls_side}
XCLSN2 lpn  voutn sky130_fd_pr__cap_mim_m3_1 w={cls_side} l={cls_side}
XCLSN3 lpn  voutn sky130_fd_pr__cap_mim_m3_1 w={cls_side} l={cls_side}
XCLSN4 lpn  voutn sky130_fd_pr__cap_mim_m3_1 w={cls_side} l={cls_side}
XLEN  lpn   vcm   pe  peb vdd vss seclift_tg wn=16 wp=36  nfn=2 nfp=2
XLSN  lpn   vcm   ps  psb vdd vss seclift_tg wn=8  wp=18  nfn=1 nfp=2
XLLN  oan   lpn   pl  plb vdd vss seclift_tg wn=16 wp=36  nfn=2 nfp=2
XRSN  voutn vcm   ps  psb vdd vss seclift_tg wn=8  wp=18  nfn=1 nfp=2

*------------------------------------------------------------------------------
* Neutralising capacitors
*------------------------------------------------------------------------------

* When L begins the OTA output falls by the whole output step, while the
* output node holds its charge. A capacitance C_a from oap to voutp (the E
* switch's own straps, the wiring) then moves C_a times the step onto C_LS,
* a gain error of C_a/(C_LS G), first order in 1/G. The drawn core's 11 fF
* moved the trim balance by 0.6 pF. A capacitor from the other side's OTA
* output, which falls by the opposite step, cancels it. The kit's smallest
* MIM (2 um, 9.2 fF) is used; the drawn core keeps about 7 fF from oap to
* voutp (design notes, section 2.3). Top plate on the output node.
XCNP voutp oan sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCNN voutn oap sky130_fd_pr__cap_mim_m3_1 w=2 l=2

*------------------------------------------------------------------------------
* OTA output short
*------------------------------------------------------------------------------

* smallest gate, 3 kohm against the OTA's own output resistance
XSHT  oap   oan   ps  psb vdd vss seclift_tg wn=4  wp=9   nfn=1 nfp=1

.ends seclift_cls
