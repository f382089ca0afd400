Seclift clock generator on the stage's own switches
*==============================================================================
* clkgen.sp -- phase lines on the core, gaps, edges and current
*==============================================================================

.include spice/seclift_stage.spice
.include build/seclift_seq.spice
.include benches/stage_fixture.inc

* A looser tolerance halves the run. Against reltol = 1e-5 it moved the gaps
* and leads by 4 ps at most and the edges by 3 ps (typical).
.option reltol=1e-4

*------------------------------------------------------------------------------
* Own supplies of the clock generator and the sequencer
*------------------------------------------------------------------------------

* Each through 0.5 ohm as the stage's own supply, so its current is read alone
vclkgen vclkgens 0          {vdd}
rclkgen vclkgens vdd_clkgen 0.5
vseq    vseqs    0          {vdd}
rseq    vseqs    vdd_seq    0.5

*------------------------------------------------------------------------------
* Stage, wired as seclift_stage with the timing on its own supplies
*------------------------------------------------------------------------------

xseq   clk rst_n pd rs re rl vdd_seq 0 seclift_seq
xclk   rs re rl ps psb pse pseb pe peb pl plb pa pab pae paeb vdd_clkgen 0
+      seclift_clkgen
xota   inp inn oap oan xp xn cmc vbn vbp vcn vcp vdd 0 seclift_ota
xcore  vinp vinn voutp voutn vcm ibias pd t2 t1 t0
+      ps psb pse pseb pe peb pl plb pa pab
+      inp inn oap oan xp xn cmc vbn vbp vcn vcp vdd 0 seclift_core

*------------------------------------------------------------------------------
* Next stage, as in stage_load.inc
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

*------------------------------------------------------------------------------
* Code and input
*------------------------------------------------------------------------------

.param code = 4

vt2    t2s   0     {vdd*floor(code/4)}
vt1    t1s   0     {vdd*(floor(code/2) - 2*floor(code/4))}
vt0    t0s   0     {vdd*(code - 2*floor(code/2))}
rt2    t2s   t2    1k
rt1    t1s   t1    1k
rt0    t0s   t0    1k

* 0 V through the first conversion, then +0.4 V and -0.4 V differential,
* so the output switches carry full scale. Each level changes in slot 3
* of the conversion before, as in the stage bench.
vinps  vinps 0     pwl(0.0000n {vdd/2}
+                      206.2500n {vdd/2}  207.2500n {vdd/2+0.2}
+                      306.2500n {vdd/2+0.2}  307.2500n {vdd/2-0.2})
vinns  vinns 0     pwl(0.0000n {vdd/2}
+                      206.2500n {vdd/2}  207.2500n {vdd/2-0.2}
+                      306.2500n {vdd/2-0.2}  307.2500n {vdd/2+0.2})
rinp   vinps vinp  50
rinn   vinns vinn  50

*------------------------------------------------------------------------------
* Thresholds
*------------------------------------------------------------------------------

.param vh  = {vdd/2}
.param v10 = {0.1*vdd}
.param v90 = {0.9*vdd}

*------------------------------------------------------------------------------
* Crossings at vdd/2, three conversions
*------------------------------------------------------------------------------

* Each td sits just ahead of the clock edge that starts the transition:
* S to E at 193.75 ns, E to L at 231.25 ns and L to S at 268.75 ns, then
* every 100 ns.

* true lines
.meas tran x_psf1    when v(ps)=vh   fall=1 td=190n
.meas tran x_psf2    when v(ps)=vh   fall=1 td=290n
.meas tran x_psf3    when v(ps)=vh   fall=1 td=390n
.meas tran x_psef1   when v(pse)=vh  fall=1 td=190n
.meas tran x_psef2   when v(pse)=vh  fall=1 td=290n
.meas tran x_psef3   when v(pse)=vh  fall=1 td=390n
.meas tran x_per1    when v(pe)=vh   rise=1 td=190n
.meas tran x_per2    when v(pe)=vh   rise=1 td=290n
.meas tran x_per3    when v(pe)=vh   rise=1 td=390n
.meas tran x_par1    when v(pa)=vh   rise=1 td=190n
.meas tran x_par2    when v(pa)=vh   rise=1 td=290n
.meas tran x_par3    when v(pa)=vh   rise=1 td=390n
.meas tran x_paer1   when v(pae)=vh  rise=1 td=190n
.meas tran x_paer2   when v(pae)=vh  rise=1 td=290n
.meas tran x_paer3   when v(pae)=vh  rise=1 td=390n
.meas tran x_pef1    when v(pe)=vh   fall=1 td=228n
.meas tran x_pef2    when v(pe)=vh   fall=1 td=328n
.meas tran x_pef3    when v(pe)=vh   fall=1 td=428n
.meas tran x_plr1    when v(pl)=vh   rise=1 td=228n
.meas tran x_plr2    when v(pl)=vh   rise=1 td=328n
.meas tran x_plr3    when v(pl)=vh   rise=1 td=428n
.meas tran x_plf1    when v(pl)=vh   fall=1 td=265n
.meas tran x_plf2    when v(pl)=vh   fall=1 td=365n
.meas tran x_plf3    when v(pl)=vh   fall=1 td=465n
.meas tran x_paf1    when v(pa)=vh   fall=1 td=265n
.meas tran x_paf2    when v(pa)=vh   fall=1 td=365n
.meas tran x_paf3    when v(pa)=vh   fall=1 td=465n
.meas tran x_paef1   when v(pae)=vh  fall=1 td=265n
.meas tran x_paef2   when v(pae)=vh  fall=1 td=365n
.meas tran x_paef3   when v(pae)=vh  fall=1 td=465n
.meas tran x_psr1    when v(ps)=vh   rise=1 td=265n
.meas tran x_psr2    when v(ps)=vh   rise=1 td=365n
.meas tran x_psr3    when v(ps)=vh   rise=1 td=465n
.meas tran x_pser1   when v(pse)=vh  rise=1 td=265n
.meas tran x_pser2   when v(pse)=vh  rise=1 td=365n
.meas tran x_pser3   when v(pse)=vh  rise=1 td=465n

* complements
.meas tran x_psbr1   when v(psb)=vh  rise=1 td=190n
.meas tran x_psbr2   when v(psb)=vh  rise=1 td=290n
.meas tran x_psbr3   when v(psb)=vh  rise=1 td=390n
.meas tran x_psebr1  when v(pseb)=vh rise=1 td=190n
.meas tran x_psebr2  when v(pseb)=vh rise=1 td=290n
.meas tran x_psebr3  when v(pseb)=vh rise=1 td=390n
.meas tran x_pebf1   when v(peb)=vh  fall=1 td=190n
.meas tran x_pebf2   when v(peb)=vh  fall=1 td=290n
.meas tran x_pebf3   when v(peb)=vh  fall=1 td=390n
.meas tran x_pabf1   when v(pab)=vh  fall=1 td=190n
.meas tran x_pabf2   when v(pab)=vh  fall=1 td=290n
.meas tran x_pabf3   when v(pab)=vh  fall=1 td=390n
.meas tran x_paebf1  when v(paeb)=vh fall=1 td=190n
.meas tran x_paebf2  when v(paeb)=vh fall=1 td=290n
.meas tran x_paebf3  when v(paeb)=vh fall=1 td=390n
.meas tran x_pebr1   when v(peb)=vh  rise=1 td=228n
.meas tran x_pebr2   when v(peb)=vh  rise=1 td=328n
.meas tran x_pebr3   when v(peb)=vh  rise=1 td=428n
.meas tran x_plbf1   when v(plb)=vh  fall=1 td=228n
.meas tran x_plbf2   when v(plb)=vh  fall=1 td=328n
.meas tran x_plbf3   when v(plb)=vh  fall=1 td=428n
.meas tran x_plbr1   when v(plb)=vh  rise=1 td=265n
.meas tran x_plbr2   when v(plb)=vh  rise=1 td=365n
.meas tran x_plbr3   when v(plb)=vh  rise=1 td=465n
.meas tran x_pabr1   when v(pab)=vh  rise=1 td=265n
.meas tran x_pabr2   when v(pab)=vh  rise=1 td=365n
.meas tran x_pabr3   when v(pab)=vh  rise=1 td=465n
.meas tran x_paebr1  when v(paeb)=vh rise=1 td=265n
.meas tran x_paebr2  when v(paeb)=vh rise=1 td=365n
.meas tran x_paebr3  when v(paeb)=vh rise=1 td=465n
.meas tran x_psbf1   when v(psb)=vh  fall=1 td=265n
.meas tran x_psbf2   when v(psb)=vh  fall=1 td=365n
.meas tran x_psbf3   when v(psb)=vh  fall=1 td=465n
.meas tran x_psebf1  when v(pseb)=vh fall=1 td=265n
.meas tran x_psebf2  when v(pseb)=vh fall=1 td=365n
.meas tran x_psebf3  when v(pseb)=vh fall=1 td=465n

*------------------------------------------------------------------------------
* Edges, 10 to 90 %
*------------------------------------------------------------------------------

.meas tran e_psf1    trig v(ps)   val=v90 fall=1 td=190n targ v(ps)   val=v10 fall=1 td=190n
.meas tran e_psf2    trig v(ps)   val=v90 fall=1 td=290n targ v(ps)   val=v10 fall=1 td=290n
.meas tran e_psf3    trig v(ps)   val=v90 fall=1 td=390n targ v(ps)   val=v10 fall=1 td=390n
.meas tran e_psr1    trig v(ps)   val=v10 rise=1 td=265n targ v(ps)   val=v90 rise=1 td=265n
.meas tran e_psr2    trig v(ps)   val=v10 rise=1 td=365n targ v(ps)   val=v90 rise=1 td=365n
.meas tran e_psr3    trig v(ps)   val=v10 rise=1 td=465n targ v(ps)   val=v90 rise=1 td=465n
.meas tran e_psbr1   trig v(psb)  val=v10 rise=1 td=190n targ v(psb)  val=v90 rise=1 td=190n
.meas tran e_psbr2   trig v(psb)  val=v10 rise=1 td=290n targ v(psb)  val=v90 rise=1 td=290n
.meas tran e_psbr3   trig v(psb)  val=v10 rise=1 td=390n targ v(psb)  val=v90 rise=1 td=390n
.meas tran e_psbf1   trig v(psb)  val=v90 fall=1 td=265n targ v(psb)  val=v10 fall=1 td=265n
.meas tran e_psbf2   trig v(psb)  val=v90 fall=1 td=365n targ v(psb)  val=v10 fall=1 td=365n
.meas tran e_psbf3   trig v(psb)  val=v90 fall=1 td=465n targ v(psb)  val=v10 fall=1 td=465n
.meas tran e_psef1   trig v(pse)  val=v90 fall=1 td=190n targ v(pse)  val=v10 fall=1 td=190n
.meas tran e_psef2   trig v(pse)  val=v90 fall=1 td=290n targ v(pse)  val=v10 fall=1 td=290n
.meas tran e_psef3   trig v(pse)  val=v90 fall=1 td=390n targ v(pse)  val=v10 fall=1 td=390n
.meas tran e_pser1   trig v(pse)  val=v10 rise=1 td=265n targ v(pse)  val=v90 rise=1 td=265n
.meas tran e_pser2   trig v(pse)  val=v10 rise=1 td=365n targ v(pse)  val=v90 rise=1 td=365n
.meas tran e_pser3   trig v(pse)  val=v10 rise=1 td=465n targ v(pse)  val=v90 rise=1 td=465n
.meas tran e_psebr1  trig v(pseb) val=v10 rise=1 td=190n targ v(pseb) val=v90 rise=1 td=190n
.meas tran e_psebr2  trig v(pseb) val=v10 rise=1 td=290n targ v(pseb) val=v90 rise=1 td=290n
.meas tran e_psebr3  trig v(pseb) val=v10 rise=1 td=390n targ v(pseb) val=v90 rise=1 td=390n
.meas tran e_psebf1  trig v(pseb) val=v90 fall=1 td=265n targ v(pseb) val=v10 fall=1 td=265n
.meas tran e_psebf2  trig v(pseb) val=v90 fall=1 td=365n targ v(pseb) val=v10 fall=1 td=365n
.meas tran e_psebf3  trig v(pseb) val=v90 fall=1 td=465n targ v(pseb) val=v10 fall=1 td=465n
.meas tran e_per1    trig v(pe)   val=v10 rise=1 td=190n targ v(pe)   val=v90 rise=1 td=190n
.meas tran e_per2    trig v(pe)   val=v10 rise=1 td=290n targ v(pe)   val=v90 rise=1 td=290n
.meas tran e_per3    trig v(pe)   val=v10 rise=1 td=390n targ v(pe)   val=v90 rise=1 td=390n
.meas tran e_pef1    trig v(pe)   val=v90 fall=1 td=228n targ v(pe)   val=v10 fall=1 td=228n
.meas tran e_pef2    trig v(pe)   val=v90 fall=1 td=328n targ v(pe)   val=v10 fall=1 td=328n
.meas tran e_pef3    trig v(pe)   val=v90 fall=1 td=428n targ v(pe)   val=v10 fall=1 td=428n
.meas tran e_pebf1   trig v(peb)  val=v90 fall=1 td=190n targ v(peb)  val=v10 fall=1 td=190n
.meas tran e_pebf2   trig v(peb)  val=v90 fall=1 td=290n targ v(peb)  val=v10 fall=1 td=290n
.meas tran e_pebf3   trig v(peb)  val=v90 fall=1 td=390n targ v(peb)  val=v10 fall=1 td=390n
.meas tran e_pebr1   trig v(peb)  val=v10 rise=1 td=228n targ v(peb)  val=v90 rise=1 td=228n
.meas tran e_pebr2   trig v(peb)  val=v10 rise=1 td=328n targ v(peb)  val=v90 rise=1 td=328n
.meas tran e_pebr3   trig v(peb)  val=v10 rise=1 td=428n targ v(peb)  val=v90 rise=1 td=428n
.meas tran e_plr1    trig v(pl)   val=v10 rise=1 td=228n targ v(pl)   val=v90 rise=1 td=228n
.meas tran e_plr2    trig v(pl)   val=v10 rise=1 td=328n targ v(pl)   val=v90 rise=1 td=328n
.meas tran e_plr3    trig v(pl)   val=v10 rise=1 td=428n targ v(pl)   val=v90 rise=1 td=428n
.meas tran e_plf1    trig v(pl)   val=v90 fall=1 td=265n targ v(pl)   val=v10 fall=1 td=265n
.meas tran e_plf2    trig v(pl)   val=v90 fall=1 td=365n targ v(pl)   val=v10 fall=1 td=365n
.meas tran e_plf3    trig v(pl)   val=v90 fall=1 td=465n targ v(pl)   val=v10 fall=1 td=465n
.meas tran e_plbf1   trig v(plb)  val=v90 fall=1 td=228n targ v(plb)  val=v10 fall=1 td=228n
.meas tran e_plbf2   trig v(plb)  val=v90 fall=1 td=328n targ v(plb)  val=v10 fall=1 td=328n
.meas tran e_plbf3   trig v(plb)  val=v90 fall=1 td=428n targ v(plb)  val=v10 fall=1 td=428n
.meas tran e_plbr1   trig v(plb)  val=v10 rise=1 td=265n targ v(plb)  val=v90 rise=1 td=265n
.meas tran e_plbr2   trig v(plb)  val=v10 rise=1 td=365n targ v(plb)  val=v90 rise=1 td=365n
.meas tran e_plbr3   trig v(plb)  val=v10 rise=1 td=465n targ v(plb)  val=v90 rise=1 td=465n
.meas tran e_par1    trig v(pa)   val=v10 rise=1 td=190n targ v(pa)   val=v90 rise=1 td=190n
.meas tran e_par2    trig v(pa)   val=v10 rise=1 td=290n targ v(pa)   val=v90 rise=1 td=290n
.meas tran e_par3    trig v(pa)   val=v10 rise=1 td=390n targ v(pa)   val=v90 rise=1 td=390n
.meas tran e_paf1    trig v(pa)   val=v90 fall=1 td=265n targ v(pa)   val=v10 fall=1 td=265n
.meas tran e_paf2    trig v(pa)   val=v90 fall=1 td=365n targ v(pa)   val=v10 fall=1 td=365n
.meas tran e_paf3    trig v(pa)   val=v90 fall=1 td=465n targ v(pa)   val=v10 fall=1 td=465n
.meas tran e_pabf1   trig v(pab)  val=v90 fall=1 td=190n targ v(pab)  val=v10 fall=1 td=190n
.meas tran e_pabf2   trig v(pab)  val=v90 fall=1 td=290n targ v(pab)  val=v10 fall=1 td=290n
.meas tran e_pabf3   trig v(pab)  val=v90 fall=1 td=390n targ v(pab)  val=v10 fall=1 td=390n
.meas tran e_pabr1   trig v(pab)  val=v10 rise=1 td=265n targ v(pab)  val=v90 rise=1 td=265n
.meas tran e_pabr2   trig v(pab)  val=v10 rise=1 td=365n targ v(pab)  val=v90 rise=1 td=365n
.meas tran e_pabr3   trig v(pab)  val=v10 rise=1 td=465n targ v(pab)  val=v90 rise=1 td=465n
.meas tran e_paer1   trig v(pae)  val=v10 rise=1 td=190n targ v(pae)  val=v90 rise=1 td=190n
.meas tran e_paer2   trig v(pae)  val=v10 rise=1 td=290n targ v(pae)  val=v90 rise=1 td=290n
.meas tran e_paer3   trig v(pae)  val=v10 rise=1 td=390n targ v(pae)  val=v90 rise=1 td=390n
.meas tran e_paef1   trig v(pae)  val=v90 fall=1 td=265n targ v(pae)  val=v10 fall=1 td=265n
.meas tran e_paef2   trig v(pae)  val=v90 fall=1 td=365n targ v(pae)  val=v10 fall=1 td=365n
.meas tran e_paef3   trig v(pae)  val=v90 fall=1 td=465n targ v(pae)  val=v10 fall=1 td=465n
.meas tran e_paebf1  trig v(paeb) val=v90 fall=1 td=190n targ v(paeb) val=v10 fall=1 td=190n
.meas tran e_paebf2  trig v(paeb) val=v90 fall=1 td=290n targ v(paeb) val=v10 fall=1 td=290n
.meas tran e_paebf3  trig v(paeb) val=v90 fall=1 td=390n targ v(paeb) val=v10 fall=1 td=390n
.meas tran e_paebr1  trig v(paeb) val=v10 rise=1 td=265n targ v(paeb) val=v90 rise=1 td=265n
.meas tran e_paebr2  trig v(paeb) val=v10 rise=1 td=365n targ v(paeb) val=v90 rise=1 td=365n
.meas tran e_paebr3  trig v(paeb) val=v10 rise=1 td=465n targ v(paeb) val=v90 rise=1 td=465n

*------------------------------------------------------------------------------
* Gaps and leads of each conversion
*------------------------------------------------------------------------------

* gap_se takes the first of pe, pa and pae to rise, since none may overlap
* ps. On the complements every edge is the other way.
.meas tran g_se_t1  param='min(min(x_per1,x_par1),x_paer1)-x_psf1'
.meas tran g_se_t2  param='min(min(x_per2,x_par2),x_paer2)-x_psf2'
.meas tran g_se_t3  param='min(min(x_per3,x_par3),x_paer3)-x_psf3'
.meas tran g_se_c1  param='min(min(x_pebf1,x_pabf1),x_paebf1)-x_psbr1'
.meas tran g_se_c2  param='min(min(x_pebf2,x_pabf2),x_paebf2)-x_psbr2'
.meas tran g_se_c3  param='min(min(x_pebf3,x_pabf3),x_paebf3)-x_psbr3'

.meas tran g_el_t1  param='x_plr1-x_pef1'
.meas tran g_el_t2  param='x_plr2-x_pef2'
.meas tran g_el_t3  param='x_plr3-x_pef3'
.meas tran g_el_c1  param='x_plbf1-x_pebr1'
.meas tran g_el_c2  param='x_plbf2-x_pebr2'
.meas tran g_el_c3  param='x_plbf3-x_pebr3'

.meas tran g_ls_t1  param='min(x_psr1,x_pser1)-max(x_plf1,x_paf1)'
.meas tran g_ls_t2  param='min(x_psr2,x_pser2)-max(x_plf2,x_paf2)'
.meas tran g_ls_t3  param='min(x_psr3,x_pser3)-max(x_plf3,x_paf3)'
.meas tran g_ls_c1  param='min(x_psbf1,x_psebf1)-max(x_plbr1,x_pabr1)'
.meas tran g_ls_c2  param='min(x_psbf2,x_psebf2)-max(x_plbr2,x_pabr2)'
.meas tran g_ls_c3  param='min(x_psbf3,x_psebf3)-max(x_plbr3,x_pabr3)'

.meas tran l_pse_t1 param='x_psf1-x_psef1'
.meas tran l_pse_t2 param='x_psf2-x_psef2'
.meas tran l_pse_t3 param='x_psf3-x_psef3'
.meas tran l_pse_c1 param='x_psbr1-x_psebr1'
.meas tran l_pse_c2 param='x_psbr2-x_psebr2'
.meas tran l_pse_c3 param='x_psbr3-x_psebr3'

.meas tran l_pae_t1 param='min(x_plf1,x_paf1)-x_paef1'
.meas tran l_pae_t2 param='min(x_plf2,x_paf2)-x_paef2'
.meas tran l_pae_t3 param='min(x_plf3,x_paf3)-x_paef3'
.meas tran l_pae_c1 param='min(x_plbr1,x_pabr1)-x_paebr1'
.meas tran l_pae_c2 param='min(x_plbr2,x_pabr2)-x_paebr2'
.meas tran l_pae_c3 param='min(x_plbr3,x_pabr3)-x_paebr3'

*------------------------------------------------------------------------------
* Supply currents over the second and third conversions
*------------------------------------------------------------------------------

.meas tran i_clkgen avg i(vclkgen) from=268.75n to=468.75n
.meas tran i_seq    avg i(vseq)    from=268.75n to=468.75n

*------------------------------------------------------------------------------
* Figures
*------------------------------------------------------------------------------

* true lines and complements
.meas tran gap_se_true_ns         param='1e9*min(min(g_se_t1,g_se_t2),g_se_t3)'
.meas tran gap_se_complement_ns   param='1e9*min(min(g_se_c1,g_se_c2),g_se_c3)'
.meas tran gap_el_true_ns         param='1e9*min(min(g_el_t1,g_el_t2),g_el_t3)'
.meas tran gap_el_complement_ns   param='1e9*min(min(g_el_c1,g_el_c2),g_el_c3)'
.meas tran gap_ls_true_ns         param='1e9*min(min(g_ls_t1,g_ls_t2),g_ls_t3)'
.meas tran gap_ls_complement_ns   param='1e9*min(min(g_ls_c1,g_ls_c2),g_ls_c3)'
.meas tran pse_lead_true_ns       param='1e9*min(min(l_pse_t1,l_pse_t2),l_pse_t3)'
.meas tran pse_lead_complement_ns param='1e9*min(min(l_pse_c1,l_pse_c2),l_pse_c3)'
.meas tran pae_lead_true_ns       param='1e9*min(min(l_pae_t1,l_pae_t2),l_pae_t3)'
.meas tran pae_lead_complement_ns param='1e9*min(min(l_pae_c1,l_pae_c2),l_pae_c3)'

* Worst of the two. A gap is bounded from below at fast and from above at
* slow, so the longest gap is printed as well.
.meas tran gap_se_ns     param='min(gap_se_true_ns,gap_se_complement_ns)'
.meas tran gap_el_ns     param='min(gap_el_true_ns,gap_el_complement_ns)'
.meas tran gap_ls_ns     param='min(gap_ls_true_ns,gap_ls_complement_ns)'
.meas tran pse_lead_ns   param='min(pse_lead_true_ns,pse_lead_complement_ns)'
.meas tran pae_lead_ns   param='min(pae_lead_true_ns,pae_lead_complement_ns)'
.meas tran gap_se_max_ns param='1e9*max(max(max(g_se_t1,g_se_t2),max(g_se_t3,g_se_c1)),max(g_se_c2,g_se_c3))'
.meas tran gap_el_max_ns param='1e9*max(max(max(g_el_t1,g_el_t2),max(g_el_t3,g_el_c1)),max(g_el_c2,g_el_c3))'
.meas tran gap_ls_max_ns param='1e9*max(max(max(g_ls_t1,g_ls_t2),max(g_ls_t3,g_ls_c1)),max(g_ls_c2,g_ls_c3))'

* currents
.meas tran idd_ma        param='-1e3*i_clkgen'
.meas tran seq_idd_ma    param='-1e3*i_seq'

* edges, each line's slowest
.meas tran edge_ps_ns   param='1e9*max(max(max(e_psf1,e_psf2),max(e_psf3,e_psr1)),max(e_psr2,e_psr3))'
.meas tran edge_psb_ns  param='1e9*max(max(max(e_psbr1,e_psbr2),max(e_psbr3,e_psbf1)),max(e_psbf2,e_psbf3))'
.meas tran edge_pse_ns  param='1e9*max(max(max(e_psef1,e_psef2),max(e_psef3,e_pser1)),max(e_pser2,e_pser3))'
.meas tran edge_pseb_ns param='1e9*max(max(max(e_psebr1,e_psebr2),max(e_psebr3,e_psebf1)),max(e_psebf2,e_psebf3))'
.meas tran edge_pe_ns   param='1e9*max(max(max(e_per1,e_per2),max(e_per3,e_pef1)),max(e_pef2,e_pef3))'
.meas tran edge_peb_ns  param='1e9*max(max(max(e_pebf1,e_pebf2),max(e_pebf3,e_pebr1)),max(e_pebr2,e_pebr3))'
.meas tran edge_pl_ns   param='1e9*max(max(max(e_plr1,e_plr2),max(e_plr3,e_plf1)),max(e_plf2,e_plf3))'
.meas tran edge_plb_ns  param='1e9*max(max(max(e_plbf1,e_plbf2),max(e_plbf3,e_plbr1)),max(e_plbr2,e_plbr3))'
.meas tran edge_pa_ns   param='1e9*max(max(max(e_par1,e_par2),max(e_par3,e_paf1)),max(e_paf2,e_paf3))'
.meas tran edge_pab_ns  param='1e9*max(max(max(e_pabf1,e_pabf2),max(e_pabf3,e_pabr1)),max(e_pabr2,e_pabr3))'
.meas tran edge_pae_ns  param='1e9*max(max(max(e_paer1,e_paer2),max(e_paer3,e_paef1)),max(e_paef2,e_paef3))'
.meas tran edge_paeb_ns param='1e9*max(max(max(e_paebf1,e_paebf2),max(e_paebf3,e_paebr1)),max(e_paebr2,e_paebr3))'
.meas tran edge_max_ns  param='max(max(max(max(edge_ps_ns,edge_psb_ns),max(edge_pse_ns,edge_pseb_ns)),max(max(edge_pe_ns,edge_peb_ns),max(edge_pl_ns,edge_plb_ns))),max(max(edge_pa_ns,edge_pab_ns),max(edge_pae_ns,edge_paeb_ns)))'

*------------------------------------------------------------------------------
* Transient
*------------------------------------------------------------------------------

.include benches/solver.inc

* Three conversions from slot 0 at 168.75 ns, and the start of the fourth
.control
set num_threads=1
save v(ps) v(psb) v(pse) v(pseb) v(pe) v(peb) v(pl) v(plb) v(pa) v(pab) v(pae) v(paeb)
+    i(vclkgen) i(vseq)
tran 0.1n 476n
quit
.endc

.end
