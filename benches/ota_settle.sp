ota_settle -- OTA settling in E with its own load, at codes 0 and 7
*==============================================================================
* ota_settle.sp -- OTA settling in E with its own load, codes 0 and 7
*==============================================================================

* The model bench includes this deck after the corner's header and netlist
* and reads the two waveforms it writes.

.include benches/solver.inc

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------

Vdd    vdd   0     {vdd}
Vddb   vddb  0     {vdd}
Vcm    vcms  0     {vdd/2}
Rcm    vcms  vcm   50
Iref   vddb  ibias 10u
Rshunt vddb  ibias 10Meg

Xbias  ibias 0 vbn vbp vcn vcp vcmb vcmi vddb 0 seclift_bias

* cmc is held at the level that axbeta finds for the output common mode at
* vcm, and the model bench sets it, so the CMFB is left out
.param cmc_level=0.8
Vcmc   cmcs  0     {cmc_level}
Rcmc   cmcs  cmc   100k

*------------------------------------------------------------------------------
* Phases: S until 20 ns, then E after a 1 ns gap
*------------------------------------------------------------------------------

Vps    ps    0     pwl(0 {vdd} 20n {vdd} 20.2n 0)
Vpsb   psb   0     pwl(0 0 20n 0 20.2n {vdd})
Vpse   pse   0     pwl(0 {vdd} 19.5n {vdd} 19.7n 0)
Vpseb  pseb  0     pwl(0 0 19.5n 0 19.7n {vdd})
Vpe    pe    0     pwl(0 0 21n 0 21.2n {vdd})
Vpeb   peb   0     pwl(0 {vdd} 21n {vdd} 21.2n 0)
Vpl    pl    0     0
Vplb   plb   0     {vdd}

* code 0 here, code 7 set by the control block
Vt2    t2    0     0
Vt1    t1    0     0
Vt0    t0    0     0

*------------------------------------------------------------------------------
* Input: a +-0.4 V differential level through 50 ohm
*------------------------------------------------------------------------------

Vinp   vinps 0     {vdd/2 + 0.2}
Rinp   vinps vinp  50
Vinn   vinns 0     {vdd/2 - 0.2}
Rinn   vinns vinn  50

*------------------------------------------------------------------------------
* OTA, C_ch and C_LS with their switches, flip-around capacitors
*------------------------------------------------------------------------------

Xota   inp inn oap oan xp xn cmc vbn vbp vcn vcp vdd 0 seclift_ota
Xchch  xp xn voutp voutn t2 t1 t0 ps psb vcm vdd 0 seclift_chch
Xcls   voutp voutn oap oan vcm pe peb pl plb ps psb vdd 0 seclift_cls

Xcsp   inn bsp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xcfp   inn bfp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xsisp  vinp bsp ps psb vdd 0 seclift_tg
Xsifp  vinp bfp ps psb vdd 0 seclift_tg
Xstp   inn vcmi pse pseb vdd 0 seclift_tg wn=8 wp=18 nfn=1 nfp=2
Xsvsp  bsp vcm pe peb vdd 0 seclift_tg
Xsflp  bfp voutp pe peb vdd 0 seclift_tg

Xcsn   inp bsn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xcfn   inp bfn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xsisn  vinn bsn ps psb vdd 0 seclift_tg
Xsifn  vinn bfn ps psb vdd 0 seclift_tg
Xstn   inp vcmi pse pseb vdd 0 seclift_tg wn=8 wp=18 nfn=1 nfp=2
Xsvsn  bsn vcm pe peb vdd 0 seclift_tg
Xsfln  bfn voutn pe peb vdd 0 seclift_tg

* wire loads of the stage's core
Cwinp  inp   0     6f
Cwinn  inn   0     6f
Cwop   voutp 0     12f
Cwon   voutn 0     12f

*------------------------------------------------------------------------------
* Next stage: 1 pF per side, top plate at vcm through E
*------------------------------------------------------------------------------

Xlbp   voutp lbp   pe   peb  vdd 0 seclift_tg
Xlcp   vcm   lbp   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xlbn   voutn lbn   pe   peb  vdd 0 seclift_tg
Xlcn   vcm   lbn   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
save voutp voutn oap oan pe vdd

* the operating point holds S
op
let supply = v(vdd)
set supply = "$&supply"
destroy all

* E at code 0, then at code 7
tran 0.05n 420n
let vd = v(voutp) - v(voutn)
wrdata settle_code0.txt vd v(pe)
destroy all
alter vt2 dc = $supply
alter vt1 dc = $supply
alter vt0 dc = $supply
tran 0.05n 420n
let vd = v(voutp) - v(voutn)
wrdata settle_code7.txt vd v(pe)
echo "ota_settle: done"
.endc

.end
