Seclift switch on-resistance over the output signal range
*==============================================================================
* switch_ron.sp -- transmission gate R_on sweep
*==============================================================================

.include ../spice/seclift_tg.spice

*------------------------------------------------------------------------------
* Supplies and gate levels
*------------------------------------------------------------------------------

VDD   vdd 0 {vdd}
VON   on  0 {vdd}
VONB  onb 0 0

*------------------------------------------------------------------------------
* Gates under test
*------------------------------------------------------------------------------

* Each gate is held on its a side by the sweep through its own resistor and
* carries a 10 uA test current, so R_on is the drop over that current. The
* default gate is the sampling switch. The others are the sizes used in the
* C_LS block and the C_ch array.
VSIG  src 0 0.81

RS1   src a1 50
XDUT  a1 b1 on onb vdd 0 seclift_tg
IT1   0 b1 10u

RS2   src a2 50
XOUT  a2 b2 on onb vdd 0 seclift_tg wn=12 wp=27 nfn=1 nfp=2
IT2   0 b2 10u

RS3   src a3 50
XHALF a3 b3 on onb vdd 0 seclift_tg wn=8 wp=18 nfn=1 nfp=2
IT3   0 b3 10u

RS4   src a4 50
XUNIT a4 b4 on onb vdd 0 seclift_tg wn=4 wp=9 nfn=1 nfp=1
IT4   0 b4 10u

.control
set num_threads=1
save v(vdd) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(a4) v(b4)

* The sweep runs from 0.41 V to vcm + 0.4 V of the corner, which is exactly
* 0.41 V to 1.21 V at the slow corner.
dc VSIG 0.41 1.41 0.01
let top = v(vdd)[0]/2 + 0.4
let inside = v(a1) le (top + 0.005)
let ron = (v(b1) - v(a1)) / 10u
let ron_out = (v(b2) - v(a2)) / 10u
let ron_half = (v(b3) - v(a3)) / 10u
let ron_unit = (v(b4) - v(a4)) / 10u

* Default gate
let ron_in = ron * inside
let ron_max = vecmax(ron_in)
let ron_0p41 = ron[0]
let ron_0p61 = ron[20]
let ron_0p81 = ron[40]
let ron_1p01 = ron[60]
let ron_1p21 = ron[80]
echo "ron_max_ohm = $&ron_max"
echo "ron_0p41_ohm = $&ron_0p41"
echo "ron_0p61_ohm = $&ron_0p61"
echo "ron_0p81_ohm = $&ron_0p81"
echo "ron_1p01_ohm = $&ron_1p01"
echo "ron_1p21_ohm = $&ron_1p21"

* Other sizes
let rmax_out = vecmax(ron_out * inside)
let rmax_half = vecmax(ron_half * inside)
let rmax_unit = vecmax(ron_unit * inside)
echo "ron_max_out_ohm = $&rmax_out"
echo "ron_max_half_ohm = $&rmax_half"
echo "ron_max_unit_ohm = $&rmax_unit"

* Sweep table
wrdata ron_sweep.txt ron ron_out ron_half ron_unit
.endc

.end
