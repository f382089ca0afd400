Seclift bias line levels
*==============================================================================
* bias_levels.sp -- bias block levels and supply current
*==============================================================================

.include ../spice/seclift_bias.spice

*------------------------------------------------------------------------------
* Supply, bench current and power-down
*------------------------------------------------------------------------------

VDD   vdd  0 {vdd}
VPD   pdd  0 0
RPD   pdd  pd 1k

* Bench current of 10 uA with a 10 Mohm shunt, as in the stage benches
IBS   vdd  ibias dc 10u
RBS   vdd  ibias 10meg

*------------------------------------------------------------------------------
* Loads
*------------------------------------------------------------------------------

* The lines carry gates only, so their levels need no load. vcmi feeds the
* summing nodes through the top-plate switches, which draw no DC current.
XDUT  ibias pd vbn vbp vcn vcp vcmb vcmi vdd 0 seclift_bias

.control
set num_threads=1
save v(ibias) v(vbn) v(vbp) v(vcn) v(vcp) v(vcmb) v(vcmi) i(VDD)
op
write bias.raw v(ibias) v(vbn) v(vbp) v(vcn) v(vcp) v(vcmb) v(vcmi) i(VDD)
let idd_ua = -i(VDD) * 1e6
print v(vbn) v(vbp) v(vcn) v(vcp) v(vcmb) v(vcmi) idd_ua
.endc

.end
