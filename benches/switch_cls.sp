Seclift C_LS block switch resistance and OTA-side capacitance
*==============================================================================
* switch_cls.sp -- output switch R_on and loading
*==============================================================================

.include ../spice/seclift_cls.spice
.include ../spice/seclift_tg.spice

.param spe=1 spl=0 sps=0

*------------------------------------------------------------------------------
* Supplies, reference and phases
*------------------------------------------------------------------------------

VDD   vdd  0 {vdd}
VCM   vcmx 0 {vdd/2}
RCM   vcmx vcm 50

VPE   ped  0 {vdd*spe}
RPE   ped   pe   100
VPEB  pebd 0 {vdd*(1-spe)}
RPEB  pebd  peb  100
VPL   pld  0 {vdd*spl}
RPL   pld   pl   100
VPLB  plbd 0 {vdd*(1-spl)}
RPLB  plbd  plb  100
VPS   psd  0 {vdd*sps}
RPS   psd   ps   100
VPSB  psbd 0 {vdd*(1-sps)}
RPSB  psbd  psb  100

*------------------------------------------------------------------------------
* OTA outputs and output nodes
*------------------------------------------------------------------------------

* The OTA output is driven through an ammeter for the AC figures, and a
* small test current into the output node gives R_on in the DC sweep.
VSIG  oas  0 dc 0.81 ac 1
RSIG  oas  oam 50
VIOA  oam  oap 0
ITEST 0 voutp 10u
VOAN  oan  vcmx 0

* The output nodes sit at vcm behind ammeters. ROUTP stays large for the DC
* sweep, so the test current returns through the output switch, and is
* shorted for the AC figures.
VOUTP voutp vop 0
ROUTP vop  vcmx 1meg
VOUTN voutn vcmx 0

XDUT  voutp voutn oap oan vcm pe peb pl plb ps psb vdd 0 seclift_cls

.control
set num_threads=1
save v(oap) v(voutp) v(vdd) v(xdut.lpp) i(VIOA) i(VOUTP)

* Output switch over the E swing
dc VSIG 0.41 1.41 0.01
let top = v(vdd)[0]/2 + 0.4
let inside = v(oap) le (top + 0.005)
let ron = (v(voutp) - v(oap)) / 10u
let ron_in = ron * inside
let ron_out_max = vecmax(ron_in)
let ron_out_vcm = ron[40]
echo "ron_out_max_ohm = $&ron_out_max"
echo "ron_out_0p81_ohm = $&ron_out_vcm"
destroy all

* L path, R_pl from the drop across it over the C_LS current at 20 MHz
alterparam spe = 0
alterparam spl = 1
reset
alter ROUTP = 1m
let rl_max = 0
foreach lev 0.41 0.51 0.61 0.71 0.81 0.91 1.01 1.11 1.21
  alter VSIG dc = $lev
  ac lin 1 20meg 20meg
  let z = (v(oap) - v(xdut.lpp)) / i(VOUTP)
  let rl = abs(real(z))
  if rl > rl_max
    let rl_max = rl
  end
  destroy ac1
end
echo "ron_l_max_ohm = $&rl_max"
alter VSIG dc = 0.81
ac lin 1 1meg 1meg
let cls = abs(imag(i(VOUTP))) / (2*pi*1e6) * 1e15
let coal = abs(imag(i(VIOA))) / (2*pi*1e6) * 1e15
let cpar_l = coal - cls
echo "c_ls_ff = $&cls"
set cls_ff = "$&cls"
echo "c_oa_l_par_ff = $&cpar_l"
destroy all

* OTA output load with every switch open
alterparam spl = 0
reset
alter ROUTP = 1m
ac lin 1 1meg 1meg
let coff = abs(imag(i(VIOA))) / (2*pi*1e6) * 1e15
echo "c_oa_off_ff = $&coff"
destroy all

* E load added beside C_LS, output node left to the block
alterparam spe = 1
reset
ac lin 1 1meg 1meg
let ce = abs(imag(i(VIOA))) / (2*pi*1e6) * 1e15
let cepar = ce - $cls_ff
echo "c_e_par_ff = $&cepar"
.endc

.end
