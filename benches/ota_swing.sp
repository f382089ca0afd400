ota_swing -- OTA operating point and output swing
*==============================================================================
* ota_swing.sp -- OTA operating point and output swing
*==============================================================================

.param cs=1p cf=1p cl=1p cls=0.7p cch=0.88p
.param betanom = 0.45
.param cload   = {cl + cls + cf*(1 - betanom)}
.param sload   = {sqrt(cload/2e-15) - 0.15}
.param sch     = {sqrt(cch/2e-15) - 0.15}

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------

Vdd    vdd   0     {vdd}
Vddb   vddb  0     {vdd}
Vcm    vcm   0     {vdd/2}
Iref   vddb  ibias 10u
Rshunt vddb  ibias 10Meg

Xbias  ibias vbn vbp vcn vcp vcmb vcmi vddb 0 seclift_bias

*------------------------------------------------------------------------------
* OTA and drive
*------------------------------------------------------------------------------

Xota   inp inn outp outn xp xn cmc vbn vbp vcn vcp vdd 0 seclift_ota

* Resistive feedback closes the differential loop at DC, so a bench source sets
* the output swing while the search below holds the output common mode.
Vip    inps  vcmi  dc 0
Vin    vcmi  inns  dc 0
Rip    inps  inp   10k
Rin    inns  inn   10k
Rfp    outp  inn   1Meg
Rfn    outn  inp   1Meg

* cmc is held by the bench at the level found below, because the CMFB's
* capacitors set no DC level.
Vcmc   cmcs  0     0.8
Rcmc   cmcs  cmc   100k

XLP    outp  vcm   sky130_fd_pr__cap_mim_m3_1 w={sload} l={sload}
XLN    outn  vcm   sky130_fd_pr__cap_mim_m3_1 w={sload} l={sload}
XCHP   xn    outp  sky130_fd_pr__cap_mim_m3_1 w={sch}   l={sch}
XCHN   xp    outn  sky130_fd_pr__cap_mim_m3_1 w={sch}   l={sch}

.control
set num_threads=1

* output common mode at vcm, as in axbeta
let lo = 0.2
let step = 2m
dowhile step > 5u
  let hi = lo + 500*step
  dc vcmc $&lo $&hi $&step
  let cmerr = (v(outp) + v(outn))/2 - v(vcm)
  let k = 0
  let found = 0
  while k < length(cmerr) - 1
    if cmerr[k] >= 0 and cmerr[k+1] < 0
      let found = lo + step*(k + cmerr[k]/(cmerr[k] - cmerr[k+1]))
    end
    let k = k + 1
  end
  let lo = found - 250*step/100
  let step = step/100
end
alter vcmc dc = $&found

* branch currents at rest
op
let i_ota_ma    = -i(vdd)*1000
let i_tail_ma   = abs(@m.xota.xmt.msky130_fd_pr__pfet_01v8[id])*1000
let i_casc_p    = abs(@m.xota.xmn2.msky130_fd_pr__nfet_01v8[id])*1000
let i_casc_n    = abs(@m.xota.xmn1.msky130_fd_pr__nfet_01v8[id])*1000
let i_branch_ma = min(i_casc_p, i_casc_n)
let gm_pair     = @m.xota.xmp1.msky130_fd_pr__pfet_01v8[gm]
let gm_id_pair  = gm_pair/abs(@m.xota.xmp1.msky130_fd_pr__pfet_01v8[id])
echo "i_ota_ma = $&i_ota_ma"
echo "i_tail_ma = $&i_tail_ma"
echo "i_branch_ma = $&i_branch_ma"
echo "pair gm $&gm_pair gm/Id $&gm_id_pair"
let c_out_n   = @m.xota.xmn2.msky130_fd_pr__nfet_01v8[capbd] + @m.xota.xmn2.msky130_fd_pr__nfet_01v8[cgdo] + abs(@m.xota.xmn2.msky130_fd_pr__nfet_01v8[cdd])
let c_out_p   = @m.xota.xmc2.msky130_fd_pr__pfet_01v8[capbd] + @m.xota.xmc2.msky130_fd_pr__pfet_01v8[cgdo] + abs(@m.xota.xmc2.msky130_fd_pr__pfet_01v8[cdd])
let c_out_ff  = (c_out_n + c_out_p)*1e15 + 6
echo "c_out_ff = $&c_out_ff"
echo "bias vbn $&v(vbn) vbp $&v(vbp) vcn $&v(vcn) vcp $&v(vcp) vcmb $&v(vcmb) vcmi $&v(vcmi) cmc $&v(cmc)"

* saturation margins at rest and at the ends of the E swing
set least = 1
set done = 0
foreach u 0 -0.25m -0.5m -0.75m -1m -1.25m -1.5m -1.75m -2m -2.25m -2.5m -2.75m -3m -3.25m -3.5m -3.75m -4m -4.25m -4.5m -4.75m -5m -5.25m -5.5m -5.75m -6m -6.25m -6.5m -6.75m -7m -7.25m -7.5m -7.75m -8m -8.25m -8.5m -8.75m -9m -9.25m -9.5m -9.75m -10m
  alter vip dc = $u
  alter vin dc = $u
  op
  let vd = v(outp) - v(outn)
  let m_xmt = abs(@m.xota.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat])
  let m_xmp1 = abs(@m.xota.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
  let m_xmp2 = abs(@m.xota.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
  let m_xms1 = abs(@m.xota.xms1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xms1.msky130_fd_pr__nfet_01v8[vdsat])
  let m_xms2 = abs(@m.xota.xms2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xms2.msky130_fd_pr__nfet_01v8[vdsat])
  let m_xms3 = abs(@m.xota.xms3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xms3.msky130_fd_pr__nfet_01v8[vdsat])
  let m_xms4 = abs(@m.xota.xms4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xms4.msky130_fd_pr__nfet_01v8[vdsat])
  let m_xmn1 = abs(@m.xota.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
  let m_xmn2 = abs(@m.xota.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
  let m_xmc1 = abs(@m.xota.xmc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmc1.msky130_fd_pr__pfet_01v8[vdsat])
  let m_xmc2 = abs(@m.xota.xmc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmc2.msky130_fd_pr__pfet_01v8[vdsat])
  let m_xml1 = abs(@m.xota.xml1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xml1.msky130_fd_pr__pfet_01v8[vdsat])
  let m_xml2 = abs(@m.xota.xml2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xml2.msky130_fd_pr__pfet_01v8[vdsat])
  let m_least = min(min(min(min(min(min(min(min(min(min(min(min(m_xmt, m_xmp1), m_xmp2), m_xms1), m_xms2), m_xms3), m_xms4), m_xmn1), m_xmn2), m_xmc1), m_xmc2), m_xml1), m_xml2)
  if abs(vd) < 1m or abs(vd) > 0.8 and $done = 0
  echo "swing $&vd: outp $&v(outp) outn $&v(outn) xp $&v(xp) xn $&v(xn) tail $&v(xota.tail) yp $&v(xota.yp)"
  echo "  margins (V) xmt $&m_xmt xmp1 $&m_xmp1 xmp2 $&m_xmp2 xms1 $&m_xms1 xms2 $&m_xms2 xms3 $&m_xms3 xms4 $&m_xms4 xmn1 $&m_xmn1 xmn2 $&m_xmn2 xmc1 $&m_xmc1 xmc2 $&m_xmc2 xml1 $&m_xml1 xml2 $&m_xml2"
  echo "  least margin $&m_least"
  end
  if abs(vd) > 0.8 and $done = 0
    set least = $&m_least
    set done = 1
  end
  if abs(vd) < 1m
    set rest = $&m_least
  end
end
echo "sat_margin_rest_v = $rest"
echo "sat_margin_swing_v = $least"
.endc

.end
