ota_gain -- OTA open-loop gain in the amplify configuration
*==============================================================================
* ota_gain.sp -- OTA open-loop gain in the amplify configuration
*==============================================================================

.include spice/seclift_bias.spice

.param cf=1p cl=1p cls=1p cch=0.64p

*------------------------------------------------------------------------------
* E-phase load
*------------------------------------------------------------------------------

* The load is the one of axbeta. The plate is sized for beta = 0.45, and C_ch
* returns its charge through the opposite cascode.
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

Xbias  ibias 0 vbn vbp vcn vcp vcmb vcmi vddb 0 seclift_bias

*------------------------------------------------------------------------------
* OTA and drive
*------------------------------------------------------------------------------

Xota   inp inn outp outn xp xn cmc vbn vbp vcn vcp vdd 0 seclift_ota

Vip    inps  vcmi  dc 0 ac 0.5
Vin    inns  vcmi  dc 0 ac 0.5 180
Rip    inps  inp   200
Rin    inns  inn   200

* The CMFB's capacitors set no DC level, so cmc is driven from a source that
* the search below sets.
Vcmc   cmcs  0     0.8
Rcmc   cmcs  cmc   100k

XLP    outp  vcm   sky130_fd_pr__cap_mim_m3_1 w={sload} l={sload}
XLN    outn  vcm   sky130_fd_pr__cap_mim_m3_1 w={sload} l={sload}
XCHP   xn    outp  sky130_fd_pr__cap_mim_m3_1 w={sch}   l={sch}
XCHN   xp    outn  sky130_fd_pr__cap_mim_m3_1 w={sch}   l={sch}

.control
set num_threads=1
save outp outn xp xn vcm

* output common mode at vcm
* Each .dc sweep of cmc spans the bracket that the one before found, at a
* 25th of its step. The crossing is found by a scan, not meas, because a
* failed meas keeps its previous value.
let lo = 0.2
let step = 20m
let points = 50
dowhile step > 1u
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
  let step = step/25
end
alter vcmc dc = $&found

* operating point
op
let cm_err_mv = ((v(outp) + v(outn))/2 - v(vcm))*1000
echo "cm_err_mv = $&cm_err_mv"

* gains at 10 Hz
ac dec 50 1 10g
let adiff = mag(v(outp) - v(outn))
let xdiff = real(v(xp) - v(xn))
let ota_gain_db = 20*log10(adiff[50])
let a_x = xdiff[50]
echo "ota_gain_db = $&ota_gain_db"
echo "a_x = $&a_x"
.endc

.end
