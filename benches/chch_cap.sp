Seclift C_ch array capacitance at every code
*==============================================================================
* chch_cap.sp -- C_ch transfer capacitance and steps by code
*==============================================================================

.include ../spice/seclift_chch.spice
.include ../spice/seclift_tg.spice

.param code=0 acn=1 acp=0

*------------------------------------------------------------------------------
* Supplies and phases
*------------------------------------------------------------------------------

VDD   vdd  0 {vdd}
VCM   vcm  0 {vdd/2}

* E and L state: ps low, psb high
VPS   psd  0 0
RPS   psd  ps  1k
VPSB  psbd 0 {vdd}
RPSB  psbd psb 1k

*------------------------------------------------------------------------------
* Code pins
*------------------------------------------------------------------------------

VT2   t2d  0 {vdd*floor(code/4)}
RT2   t2d  t2  1k
VT1   t1d  0 {vdd*(floor(code/2)-2*floor(code/4))}
RT1   t1d  t1  1k
VT0   t0d  0 {vdd*(code-2*floor(code/2))}
RT0   t0d  t0  1k

*------------------------------------------------------------------------------
* Folding nodes and output nodes
*------------------------------------------------------------------------------

* One folding node at a time carries the AC drive, and the output nodes sit
* at vcm through ammeters, so each side reads only its own transfer
* capacitance and none of the other side's coupling.
VXN   xns   0 dc 1.2 ac {acn}
RXN   xns   xn 50
VXP   xps   0 dc 1.2 ac {acp}
RXP   xps   xp 50
VOUT  vcmo  0 {vdd/2}
VOP   voutp vcmo 0
VON   voutn vcmo 0

XDUT  xp xn voutp voutn t2 t1 t0 ps psb vcm vdd 0 seclift_chch

.control
set num_threads=1
save i(VOP) i(VON)
let cp = vector(8)
let cn = vector(8)

*------------------------------------------------------------------------------
* Transfer capacitance by code, 1 MHz
*------------------------------------------------------------------------------

foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  alterparam acn = 1
  alterparam acp = 0
  reset
  ac lin 1 1meg 1meg
  let const.cp[$c] = abs(imag(i(VOP))) / (2*pi*1e6) * 1e15
  destroy all
  alterparam acn = 0
  alterparam acp = 1
  reset
  ac lin 1 1meg 1meg
  let const.cn[$c] = abs(imag(i(VON))) / (2*pi*1e6) * 1e15
  destroy all
end

foreach c 0 1 2 3 4 5 6 7
  let vp = cp[$c]
  let vn = cn[$c]
  echo "c_p_code{$c}_ff = $&vp"
  echo "c_n_code{$c}_ff = $&vn"
end

*------------------------------------------------------------------------------
* Steps, code 0 and side match
*------------------------------------------------------------------------------

* Each side's steps are judged against that side's own mean step, so the
* p/n difference shows in the match figures and not in the DNL. The array
* has no fixed part, so code 0 leaves only the coupling through the wiring
* and the output switches that are off.
let step_p = cp[1,7] - cp[0,6]
let step_n = cn[1,7] - cn[0,6]
let lsb_p = mean(step_p)
let lsb_n = mean(step_n)
let c_u = (lsb_p + lsb_n) / 2
let dnl_p = vecmax(abs(step_p / lsb_p - 1))
let dnl_n = vecmax(abs(step_n / lsb_n - 1))
let dnl = max(dnl_p, dnl_n)
let c_code0 = (cp[0] + cn[0]) / 2
let cu_match = (lsb_p - lsb_n) / c_u * 100
echo "c_u_p_ff = $&lsb_p"
echo "c_u_n_ff = $&lsb_n"
echo "c_u_ff = $&c_u"
echo "c_code0_parasitic_ff = $&c_code0"
echo "cu_match_pct = $&cu_match"
echo "dnl_p_lsb = $&dnl_p"
echo "dnl_n_lsb = $&dnl_n"
echo "dnl_lsb = $&dnl"
.endc

.end
