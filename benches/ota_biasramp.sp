ota_biasramp -- bias block with supply and bench current ramped from zero
*==============================================================================
* ota_biasramp.sp -- bias start-up from a supply and current ramp
*==============================================================================

Vdd    vdd   0     pwl(0 0 1u {vdd})
Iref   vdd   ibias pwl(0 0 1u 10u)
Rshunt vdd   ibias 10Meg

Xbias  ibias vbn vbp vcn vcp vcmb vcmi vdd 0 seclift_bias
Xota   vcmi vcmi outp outn xp xn vcmb vbn vbp vcn vcp vdd 0 seclift_ota

.control
set num_threads=1
save vbn vbp vcn vcp vcmb vcmi i(vdd)
tran 2n 3u uic
let n = length(v(vbn)) - 1
let t_vbn = v(vbn)[n]
let t_vbp = v(vbp)[n]
let t_vcn = v(vcn)[n]
let t_vcp = v(vcp)[n]
let t_vcmb = v(vcmb)[n]
let t_vcmi = v(vcmi)[n]
let t_i = -i(vdd)[n]*1000
echo "after ramp: vbn $&t_vbn vbp $&t_vbp vcn $&t_vcn vcp $&t_vcp vcmb $&t_vcmb vcmi $&t_vcmi supply mA $&t_i"
.endc

.end
