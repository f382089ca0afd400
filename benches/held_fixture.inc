*==============================================================================
* held_fixture.inc -- core and OTA with the phases held by sources
*==============================================================================

*------------------------------------------------------------------------------
* Supply, reference and input
*------------------------------------------------------------------------------

vsup   vsup  0     {vdd}
rsup   vsup  vdd   0.5
vref   vrefs 0     {vdd/2}
rref   vrefs vcm   50
xcref  vcm   0     sky130_fd_pr__cap_mim_m3_1 w=70 l=70
ibs    vdd   ibias dc 10u
rbs    vdd   ibias 10meg
vin    vins  0     {vdd/2}
rinp   vins  vinp  50
rinn   vins  vinn  50

*------------------------------------------------------------------------------
* Held phases and code, set by the control block
*------------------------------------------------------------------------------

* The netlist starts in S
vps    ps    0     {vdd}
vpsb   psb   0     0
vpse   pse   0     {vdd}
vpseb  pseb  0     0
vpe    pe    0     0
vpeb   peb   0     {vdd}
vpl    pl    0     0
vplb   plb   0     {vdd}
vpa    pa    0     0
vpab   pab   0     {vdd}
vpae   pae   0     0
vpaeb  paeb  0     {vdd}
.csparam high = {vdd}
vt2    t2    0     0
vt1    t1    0     0
vt0    t0    0     0

*------------------------------------------------------------------------------
* Core, OTA and the probes between them
*------------------------------------------------------------------------------

xcore  vinp vinn voutp voutn vcm ibias 0 t2 t1 t0
+      ps psb pse pseb pe peb pl plb pa pab
+      inp inn rp rn xp xn cmc vbn vbp vcn vcp vdd 0 seclift_core
xota   inp inn fp fn xp xn cmc vbn vbp vcn vcp vdd 0 seclift_ota

* v(r) - v(f) is the injected voltage; the current source feeds the OTA side
vtp    rp    fp    dc 0 ac 0
vtn    rn    fn    dc 0 ac 0
itp    0     fp    dc 0 ac 0
itn    0     fn    dc 0 ac 0

*------------------------------------------------------------------------------
* DC aids for nodes that only capacitors hold
*------------------------------------------------------------------------------

* 1 Gohm puts the held nodes at their charge-set levels in .op and leaves
* the loop untouched above 1 kHz.
vaidi  aidi  0     dc 0.6
vaidc  aidc  0     dc 0.6
raip   inp   aidi  1g
rain   inn   aidi  1g
raop   voutp vcm   1g
raon   voutn vcm   1g
raic   cmc   aidc  1g

*------------------------------------------------------------------------------
* Next stage
*------------------------------------------------------------------------------

xlbp   voutp lbp   pa   pab  vdd 0 seclift_tg
xlrp   lbp   vcm   pab  pa   vdd 0 seclift_tg
xlcp   ltp   lbp   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xltp   ltp   vcm   pae  paeb vdd 0 seclift_tg
xlgp   ltp   vcm   paeb pae  vdd 0 seclift_tg
xlbn   voutn lbn   pa   pab  vdd 0 seclift_tg
xlrn   lbn   vcm   pab  pa   vdd 0 seclift_tg
xlcn   ltn   lbn   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xltn   ltn   vcm   pae  paeb vdd 0 seclift_tg
xlgn   ltn   vcm   paeb pae  vdd 0 seclift_tg

