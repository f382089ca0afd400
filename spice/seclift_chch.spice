*==============================================================================
* seclift_chch.spice -- 3-bit C_ch trim array
*==============================================================================

* The MIM top plate (capm, first terminal) of every capacitor sits on the
* folding node and never switches, because that node is the sensitive one.
* Each group of bottom plates is joined to the output node outside ps while
* its bit is set, and held at vcm otherwise, so a bit at 0 never floats.
* There is one switch in series, because a shared second switch would need
* about four times the gate capacitance on the output node for the same time
* constant.

.subckt seclift_chch xp xn voutp voutn t2 t1 t0 ps psb vcm vdd vss

*------------------------------------------------------------------------------
* Unit capacitor
*------------------------------------------------------------------------------

* Every capacitor is one unit U, so that bit 0 (two units) can be laid out in
* common centroid. C = 2 fF/um2 on (side + 0.15)^2, so U = 0.075 pF and
* C_u = 2 U = 0.15 pF. There is no fixed C_0, because the trim scans put the
* balance at about 0.18 pF at the slow corner and 0.64 pF at typical, so the
* range has to start at zero. The step is sized to leave one code of margin
* at the top for the shift that extraction brings.
.param unit_side = 5.97

*------------------------------------------------------------------------------
* Bit enables
*------------------------------------------------------------------------------

* A static code pin is combined with psb, so the output gates are off during
* ps and while the bit is cleared. The bit gates follow ps by one NAND and
* one inverter (0.4 ns at the slow corner). That lag falls in the
* non-overlap gap, while the plates and the output node are still at vcm.
* The ps pin has no load inside the array and is kept for the stage.

* bit 0, en0 = t0 and psb, 1 um for one gate copy each side
XA0N1 e0b t0  a0  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA0N2 a0  psb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA0P1 e0b t0  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA0P2 e0b psb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB0N  e0  e0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB0P  e0  e0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 1, 1 um for two copies
XA1N1 e1b t1  a1  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1N2 a1  psb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1P1 e1b t1  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1P2 e1b psb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1N  e1  e1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1P  e1  e1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2, doubled for four copies
XA2N1 e2b t2  a2  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2N2 a2  psb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2P1 e2b t2  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2P2 e2b psb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2N  e2  e2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2P  e2  e2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

*------------------------------------------------------------------------------
* C_ch_p, xn to voutp
*------------------------------------------------------------------------------

* Every gate is a 4/9 copy (3.0 kohm worst at the slow corner). The output
* side has one copy per 0.15 pF, so every group settles with about 0.45 ns,
* below the folding node's own C_ch/gm. The vcm side only resets and holds,
* so one copy per group is enough.

* bit 0, 2 units
XCP1A xn  pp1 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCP1B xn  pp1 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XOP1A pp1 voutp e0  e0b vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1
XRP1  pp1 vcm   e0b e0  vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1

* bit 1, 4 units
XCP2A xn  pp2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCP2B xn  pp2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCP2C xn  pp2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCP2D xn  pp2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XOP2A pp2 voutp e1  e1b vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1
XOP2B pp2 voutp e1  e1b vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1
XRP2  pp2 vcm   e1b e1  vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1

* bit 2, 8 units
XCP4A xn  pp4 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCP4B xn  pp4 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCP4C xn  pp4 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCP4D xn  pp4 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCP4E xn  pp4 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCP4F xn  pp4 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCP4G xn  pp4 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCP4H xn  pp4 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XOP4A pp4 voutp e2  e2b vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1
XOP4B pp4 voutp e2  e2b vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1
XOP4C pp4 voutp e2  e2b vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1
XOP4D pp4 voutp e2  e2b vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1
XRP4  pp4 vcm   e2b e2  vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1

*------------------------------------------------------------------------------
* C_ch_n, xp to voutn
*------------------------------------------------------------------------------

* bit 0, 2 units
XCN1A xp  pn1 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCN1B xp  pn1 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XON1A pn1 voutn e0  e0b vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1
XRN1  pn1 vcm   e0b e0  vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1

* bit 1, 4 units
XCN2A xp  pn2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCN2B xp  pn2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCN2C xp  pn2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCN2D xp  pn2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XON2A pn2 voutn e1  e1b vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1
XON2B pn2 voutn e1  e1b vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1
XRN2  pn2 vcm   e1b e1  vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1

* bit 2, 8 units
XCN4A xp  pn4 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCN4B xp  pn4 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCN4C xp  pn4 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCN4D xp  pn4 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCN4E xp  pn4 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCN4F xp  pn4 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCN4G xp  pn4 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCN4H xp  pn4 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XON4A pn4 voutn e2  e2b vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1
XON4B pn4 voutn e2  e2b vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1
XON4C pn4 voutn e2  e2b vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1
XON4D pn4 voutn e2  e2b vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1
XRN4  pn4 vcm   e2b e2  vdd vss seclift_tg wn=4 wp=9 nfn=1 nfp=1

.ends seclift_chch
