*==============================================================================
* stage_load.inc -- the stage and its next stage
*==============================================================================

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------

xdut   vinp vinn voutp voutn vcm ibias clk rst_n pd t2 t1 t0 pa pab pae paeb
+      vdd 0 seclift_stage

*------------------------------------------------------------------------------
* Next stage: 1 pF sampling unit per side
*------------------------------------------------------------------------------

* Bottom plate follows vout on pa and returns to vcm otherwise; the top
* plate sits at vcm, opened on pae, then at the next stage's own
* virtual ground, modelled as vcm.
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
