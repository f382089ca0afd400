axbeta -- OTA gain, folding-node gain and charge-balance figures
*==============================================================================
* axbeta.sp -- OTA gain, folding-node gain and charge-balance figures
*==============================================================================

.include benches/solver.inc

.param cs=1p cf=1p cl=1p cls=1p cch=0.64p cu=0.15p

*------------------------------------------------------------------------------
* E-phase load
*------------------------------------------------------------------------------

* The load plate is sized for the nominal beta of 0.45. C_ch sits between the
* opposite folding node and the output, as in E, so its charge returns through
* the other cascode.
.param betanom = 0.45
.param cload   = {cl + cls + cf*(1 - betanom)}
.param sload   = {sqrt(cload/2e-15) - 0.15}
.param sch     = {sqrt(cch/2e-15) - 0.15}
.csparam cs_c={cs} cf_c={cf} cl_c={cl} cls_c={cls} cch_c={cch} cu_c={cu}

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------

Vdd    vdd   0     {vdd}
Vddb   vddb  0     {vdd}
Vcm    vcm   0     {vdd/2}
Iref   vddb  ibias 10u
Rshunt vddb  ibias 10Meg

Xbias  ibias 0 vbn vbp vcn vcp vcmb vcmi vddb 0 seclift_bias

*------------------------------------------------------------------------------
* OTA and drive
*------------------------------------------------------------------------------

Xota   inp inn outp outn xp xn cmc vbn vbp vcn vcp vdd 0 seclift_ota

Vip    inps  vcmi  dc 0 ac 0.5
Vin    inns  vcmi  dc 0 ac 0.5 180
Rip    inps  inp   200
Rin    inns  inn   200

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
save outp outn xp xn cmc vcmb vcmi vcm inp inn i(vdd) i(vddb) i(vip)

* output common mode at vcm
* Each .dc sweep of cmc spans two steps of the one before around its
* crossing at a tenth of its step, 50, 5, 0.5 and 0.05 mV, 84 points in
* all. The crossing is found by a scan, not meas, because a failed meas
* keeps its previous value.
let lo = 0.2
let step = 50m
let points = 20
dowhile step > 40u
  let hi = lo + points*step
  dc vcmc $&lo $&hi $&step
  let cmerr = (v(outp) + v(outn))/2 - v(vcm)
  let k = 0
  let found = 0
  let base = 0
  while k < length(cmerr) - 1
    if cmerr[k] >= 0 and cmerr[k+1] < 0
      let found = lo + step*(k + cmerr[k]/(cmerr[k] - cmerr[k+1]))
      let base = lo + step*k
    end
    let k = k + 1
  end
  let lo = base - step/2
  let step = step/10
end
alter vcmc dc = $&found
set cmc_level = "$&found"

* operating point
op
let i_ota_ma     = -i(vdd)*1000
let i_bias_ma    = -i(vddb)*1000
let cm_offset_mv = (v(cmc) - v(vcmb))*1000
echo "i_ota_ma = $&i_ota_ma"
echo "i_bias_ma = $&i_bias_ma"
echo "cm_offset_mv = $&cm_offset_mv"
print v(outp) v(outn) v(xp) v(xn) v(cmc) v(vcmb) v(vcmi)

* gains at 10 Hz, input capacitance at 1 MHz, unity-gain frequency. At
* 10 MHz the load carries the output current, and the folding nodes follow
* the input as g_m1/g_mc rather than A_x.
ac dec 50 1 10g
let adiff = mag(v(outp) - v(outn))
let xdiff = real(v(xp) - v(xn))
let iin   = imag(i(vip))
let freq  = real(frequency)
let a     = adiff[50]
let a_x   = xdiff[50]
let a_x_fast = mag(v(xp)[350] - v(xn)[350])
let c_in  = abs(iin[300])/(2*pi*freq[300]*0.5)
let fu = 0
let k = 0
while k < length(adiff) - 1
  if adiff[k] >= 1 and adiff[k+1] < 1
    let fu = freq[k]*(freq[k+1]/freq[k])^(log10(adiff[k])/log10(adiff[k]/adiff[k+1]))
  end
  let k = k + 1
end

* figures
let beta    = cf_c/(cs_c + cf_c + c_in)
let a_db    = 20*log10(a)
let g       = a*beta
let s       = cch_c*a_x*beta/cls_c
let c_ch_ff = 1e15*(cl_c + (cs_c + c_in)*beta)/(a_x*beta - 1)
let gbw_mhz = fu/1e6

* The code moves 1 + lambda by C_u(A_x beta - 1)/C_LS a step, and the
* gain error by that over G^2 (the letter's eq. 4 and 6)
let span_pct = 100*7*cu_c*(a_x*beta - 1)/(cls_c*g*g)
let c_in_ff = c_in*1e15

* The model's static step at the ends of the code range, (1 + lambda)/G^2
* short of 2, with C_ch = code C_u
let lambda0 = ((cs_c + c_in)*beta + cl_c)/cls_c
let lambda7 = lambda0 - 7*cu_c*(a_x*beta - 1)/cls_c
let model_first_code0_pct = -100*(1 + lambda0)/(g*g)
let model_first_code7_pct = -100*(1 + lambda7)/(g*g)
echo "a = $&a"
echo "a_db = $&a_db"
echo "a_x = $&a_x"
echo "g = $&g"
echo "s = $&s"
if $cmc_level > 0
  echo "c_ch_ff = $&c_ch_ff"
else
  echo "axbeta: no cmc level sets the output common mode at vcm"
end
echo "gbw_mhz = $&gbw_mhz"
echo "c_in_ff = $&c_in_ff"
echo "span_pct = $&span_pct"
echo "a_x_fast = $&a_x_fast"
echo "model_first_code0_pct = $&model_first_code0_pct"
echo "model_first_code7_pct = $&model_first_code7_pct"
echo "cmc_level_v = $cmc_level"
.endc

.end
