ota_cmloop -- common-mode loop through the switched-capacitor CMFB
*==============================================================================
* ota_cmloop.sp -- common-mode loop through the switched-capacitor CMFB
*==============================================================================

.param tper = 100n
.param cload_e = 4p
.param sload   = {sqrt(cload_e/2e-15) - 0.15}

*------------------------------------------------------------------------------
* Supplies, bias and phases
*------------------------------------------------------------------------------

Vdd    vdd   0     {vdd}
Vcm    vcm   0     {vdd/2}
Iref   vdd   ibias 10u
Rshunt vdd   ibias 10Meg

Xbias  ibias vbn vbp vcn vcp vcmb vcmi vdd 0 seclift_bias

* S for 25 ns, then E and L together on pa, with 1 ns gaps
Vps    ps    0 pulse(0 {vdd} 0.5n 0.2n 0.2n 23.6n {tper})
Vpsb   psb   0 pulse({vdd} 0 0.5n 0.2n 0.2n 23.6n {tper})
Vpa    pa    0 pulse(0 {vdd} 25.5n 0.2n 0.2n 73.6n {tper})
Vpab   pab   0 pulse({vdd} 0 25.5n 0.2n 0.2n 73.6n {tper})

*------------------------------------------------------------------------------
* OTA, CMFB and loads
*------------------------------------------------------------------------------

Xota   inp inn outp outn xp xn cmc vbn vbp vcn vcp vdd 0 seclift_ota
Xcmfb  outp outn cmc vcm vcmb ps psb pa pab vdd 0 seclift_cmfb

* Resistive feedback keeps the differential mode at rest.
Rip    vcmi  inp   10k
Rin    vcmi  inn   10k
Rfp    outp  inn   1Meg
Rfn    outn  inp   1Meg

* Outputs shorted in S, 4 pF per side to vcm in E and L
XSHN   outp  ps   outn 0   sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSHP   outp  psb  outn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLPN   outp  pa   lp   0   sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLPP   outp  pab  lp   vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XLNN   outn  pa   ln   0   sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLNP   outn  pab  ln   vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCLP   lp    vcm  sky130_fd_pr__cap_mim_m3_1 w={sload} l={sload}
XCLN   ln    vcm  sky130_fd_pr__cap_mim_m3_1 w={sload} l={sload}
Rlp    lp    vcm  1Meg
Rln    ln    vcm  1Meg

* cmc starts 60 mV under its level to show the loop pull in. The leak only
* gives the operating point a DC path.
Rleak  cmc   vcmb  1G
.ic v(cmc)=0.7

.control
set num_threads=1
save outp outn cmc vcmb vcm
tran 50p 600n
let vocm = (v(outp) + v(outn))/2 - v(vcm)
linearize vocm
let k = 0
let idx = 0
* CM error at the end of each S and each L
foreach t 24 99 124 199 224 299 324 399 424 499 524 599
  let idx = $t*20
  let e = vocm[idx]*1000
  echo "end of phase at $t ns: CM error $&e mV"
end
* CM error every 0.5 ns after the fifth S and E start, to show ringing
foreach t 400 400.5 401 401.5 402 403 404 406 408 410 425 425.5 426 426.5 427 428 429 431 433 435
  let idx = $t*20
  let e = vocm[idx]*1000
  echo "at $t ns: CM error $&e mV"
end
let ef = vocm[11980]*1000
echo "cm_err_mv = $&ef"
.endc

.end
