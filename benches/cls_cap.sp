Seclift C_LS capacitance per side in the level-shift phase
*==============================================================================
* cls_cap.sp -- C_LS per side and side-to-side match
*==============================================================================

.include ../spice/seclift_cls.spice
.include ../spice/seclift_tg.spice

*------------------------------------------------------------------------------
* Supplies, reference and L phase
*------------------------------------------------------------------------------

VDD   vdd  0 {vdd}
VCM   vcm  0 {vdd/2}

VPE   pe   0 0
VPEB  peb  0 {vdd}
VPL   pl   0 {vdd}
VPLB  plb  0 0
VPS   ps   0 0
VPSB  psb  0 {vdd}

*------------------------------------------------------------------------------
* OTA outputs and output nodes
*------------------------------------------------------------------------------

* Each side is driven in turn while the other OTA output stays at AC ground,
* so coupling between the sides does not count as C_LS. The output nodes sit
* at vcm behind ammeters.
VOAP  oap  0 dc {vdd/2} ac 1
VOAN  oan  0 dc {vdd/2} ac 0
VOUTP voutp vcm 0
VOUTN voutn vcm 0

XDUT  voutp voutn oap oan vcm pe peb pl plb ps psb vdd 0 seclift_cls

.control
set num_threads=1
save i(VOUTP) i(VOUTN)

* Positive side
ac lin 1 1meg 1meg
let c_p = abs(imag(i(VOUTP))) / (2*pi*1e6) * 1e12
set c_ls_p = "$&c_p"
destroy all

* Negative side
alter @VOAP[acmag] = 0
alter @VOAN[acmag] = 1
ac lin 1 1meg 1meg
let c_n = abs(imag(i(VOUTN))) / (2*pi*1e6) * 1e12
let c_p = $c_ls_p
let c_min = c_p
if c_n < c_p
  let c_min = c_n
end
let match = 100 * abs(c_p - c_n) / ((c_p + c_n) / 2)

echo "c_ls_p_pf = $&c_p"
echo "c_ls_n_pf = $&c_n"
echo "c_ls_pf = $&c_min"
echo "match_pct = $&match"
.endc

.end
