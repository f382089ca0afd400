* Seclift clock generator driven by the synthesised sequencer
*==============================================================================
* clkgen.sp -- sequencer and clock generator, gaps, edges and current
*==============================================================================

.include "build/seclift_seq.spice"

* Gaps are read to 10 ps, which the default reltol misses by 40 ps.
.option reltol=1e-4

.param vh  = {vdd/2}
.param v10 = {0.1*vdd}
.param v90 = {0.9*vdd}

*------------------------------------------------------------------------------
* Supplies and stimulus
*------------------------------------------------------------------------------

Vclkgen  vdd_clkgen 0 {vdd}
Vseq     vdd_seq    0 {vdd}

Vclk     clk_source 0 pulse(0 {vdd} 6.25n 0.1n 0.1n 6.15n 12.5n)
Rclk     clk_source clk 50
Vrst     rst_source 0 pwl(0 0 25n 0 25.1n {vdd})
Rrst     rst_source rst_n 50

*------------------------------------------------------------------------------
* Sequencer and clock generator
*------------------------------------------------------------------------------

Xseq  clk rst_n rs re rl vdd_seq 0 seclift_seq
Xgen  rs re rl ps psb pse pseb pe peb pl plb pa pab pae paeb vdd_clkgen 0 seclift_clkgen

* switch load estimate
Cps    ps   0 0.6p
Cpsb   psb  0 0.6p
Cpse   pse  0 0.3p
Cpseb  pseb 0 0.3p
Cpe    pe   0 0.4p
Cpeb   peb  0 0.4p
Cpl    pl   0 0.3p
Cplb   plb  0 0.3p
Cpa    pa   0 0.6p
Cpab   pab  0 0.6p
Cpae   pae  0 0.2p
Cpaeb  paeb 0 0.2p

*------------------------------------------------------------------------------
* Crossings at vdd/2
*------------------------------------------------------------------------------

* Conversions after reset start at 118.75 ns and 218.75 ns. Each td sits
* just ahead of the clock edge that starts the transition.
.meas tran x_psf1   when v(ps)=vh   fall=1 td=140n
.meas tran x_psef1  when v(pse)=vh  fall=1 td=140n
.meas tran x_per1   when v(pe)=vh   rise=1 td=140n
.meas tran x_par1   when v(pa)=vh   rise=1 td=140n
.meas tran x_paer1  when v(pae)=vh  rise=1 td=140n
.meas tran x_psf2   when v(ps)=vh   fall=1 td=240n
.meas tran x_psef2  when v(pse)=vh  fall=1 td=240n
.meas tran x_per2   when v(pe)=vh   rise=1 td=240n
.meas tran x_par2   when v(pa)=vh   rise=1 td=240n
.meas tran x_paer2  when v(pae)=vh  rise=1 td=240n

.meas tran x_pef1   when v(pe)=vh   fall=1 td=178n
.meas tran x_plr1   when v(pl)=vh   rise=1 td=178n
.meas tran x_pef2   when v(pe)=vh   fall=1 td=278n
.meas tran x_plr2   when v(pl)=vh   rise=1 td=278n

.meas tran x_plf1   when v(pl)=vh   fall=1 td=215n
.meas tran x_paf1   when v(pa)=vh   fall=1 td=215n
.meas tran x_paef1  when v(pae)=vh  fall=1 td=215n
.meas tran x_psr1   when v(ps)=vh   rise=1 td=215n
.meas tran x_pser1  when v(pse)=vh  rise=1 td=215n
.meas tran x_plf2   when v(pl)=vh   fall=1 td=315n
.meas tran x_paf2   when v(pa)=vh   fall=1 td=315n
.meas tran x_paef2  when v(pae)=vh  fall=1 td=315n
.meas tran x_psr2   when v(ps)=vh   rise=1 td=315n
.meas tran x_pser2  when v(pse)=vh  rise=1 td=315n

*------------------------------------------------------------------------------
* Edges, 10 to 90 %
*------------------------------------------------------------------------------

.meas tran e_ps_r    trig v(ps)   val=v10 rise=1 td=118n targ v(ps)   val=v90 rise=1 td=118n
.meas tran e_ps_f    trig v(ps)   val=v90 fall=1 td=118n targ v(ps)   val=v10 fall=1 td=118n
.meas tran e_psb_r   trig v(psb)  val=v10 rise=1 td=118n targ v(psb)  val=v90 rise=1 td=118n
.meas tran e_psb_f   trig v(psb)  val=v90 fall=1 td=118n targ v(psb)  val=v10 fall=1 td=118n
.meas tran e_pse_r   trig v(pse)  val=v10 rise=1 td=118n targ v(pse)  val=v90 rise=1 td=118n
.meas tran e_pse_f   trig v(pse)  val=v90 fall=1 td=118n targ v(pse)  val=v10 fall=1 td=118n
.meas tran e_pseb_r  trig v(pseb) val=v10 rise=1 td=118n targ v(pseb) val=v90 rise=1 td=118n
.meas tran e_pseb_f  trig v(pseb) val=v90 fall=1 td=118n targ v(pseb) val=v10 fall=1 td=118n
.meas tran e_pe_r    trig v(pe)   val=v10 rise=1 td=118n targ v(pe)   val=v90 rise=1 td=118n
.meas tran e_pe_f    trig v(pe)   val=v90 fall=1 td=118n targ v(pe)   val=v10 fall=1 td=118n
.meas tran e_peb_r   trig v(peb)  val=v10 rise=1 td=118n targ v(peb)  val=v90 rise=1 td=118n
.meas tran e_peb_f   trig v(peb)  val=v90 fall=1 td=118n targ v(peb)  val=v10 fall=1 td=118n
.meas tran e_pl_r    trig v(pl)   val=v10 rise=1 td=118n targ v(pl)   val=v90 rise=1 td=118n
.meas tran e_pl_f    trig v(pl)   val=v90 fall=1 td=118n targ v(pl)   val=v10 fall=1 td=118n
.meas tran e_plb_r   trig v(plb)  val=v10 rise=1 td=118n targ v(plb)  val=v90 rise=1 td=118n
.meas tran e_plb_f   trig v(plb)  val=v90 fall=1 td=118n targ v(plb)  val=v10 fall=1 td=118n
.meas tran e_pa_r    trig v(pa)   val=v10 rise=1 td=118n targ v(pa)   val=v90 rise=1 td=118n
.meas tran e_pa_f    trig v(pa)   val=v90 fall=1 td=118n targ v(pa)   val=v10 fall=1 td=118n
.meas tran e_pab_r   trig v(pab)  val=v10 rise=1 td=118n targ v(pab)  val=v90 rise=1 td=118n
.meas tran e_pab_f   trig v(pab)  val=v90 fall=1 td=118n targ v(pab)  val=v10 fall=1 td=118n
.meas tran e_pae_r   trig v(pae)  val=v10 rise=1 td=118n targ v(pae)  val=v90 rise=1 td=118n
.meas tran e_pae_f   trig v(pae)  val=v90 fall=1 td=118n targ v(pae)  val=v10 fall=1 td=118n
.meas tran e_paeb_r  trig v(paeb) val=v10 rise=1 td=118n targ v(paeb) val=v90 rise=1 td=118n
.meas tran e_paeb_f  trig v(paeb) val=v90 fall=1 td=118n targ v(paeb) val=v10 fall=1 td=118n

*------------------------------------------------------------------------------
* Supply current over two whole conversions
*------------------------------------------------------------------------------

.meas tran x_iclkgen avg i(Vclkgen) from=118.75n to=318.75n
.meas tran x_iseq    avg i(Vseq)    from=118.75n to=318.75n

*------------------------------------------------------------------------------
* Figures
*------------------------------------------------------------------------------

* gap_se_ns takes the first of pe, pa and pae to rise, since none may overlap ps.
.meas tran gap_se_ns   param='1e9*min(min(x_per1,min(x_par1,x_paer1))-x_psf1, min(x_per2,min(x_par2,x_paer2))-x_psf2)'
.meas tran gap_el_ns   param='1e9*min(x_plr1-x_pef1, x_plr2-x_pef2)'
.meas tran gap_ls_ns   param='1e9*min(min(x_psr1,x_pser1)-max(x_plf1,x_paf1), min(x_psr2,x_pser2)-max(x_plf2,x_paf2))'
.meas tran pse_lead_ns param='1e9*min(x_psf1-x_psef1, x_psf2-x_psef2)'
.meas tran pae_lead_ns param='1e9*min(min(x_plf1,x_paf1)-x_paef1, min(x_plf2,x_paf2)-x_paef2)'
.meas tran edge_max_ns param='1e9*max(max(max(max(e_ps_r,e_ps_f),max(e_psb_r,e_psb_f)),max(max(e_pse_r,e_pse_f),max(e_pseb_r,e_pseb_f))),max(max(max(max(e_pe_r,e_pe_f),max(e_peb_r,e_peb_f)),max(max(e_pl_r,e_pl_f),max(e_plb_r,e_plb_f))),max(max(max(e_pa_r,e_pa_f),max(e_pab_r,e_pab_f)),max(max(e_pae_r,e_pae_f),max(e_paeb_r,e_paeb_f)))))'
.meas tran idd_ma      param='-1e3*x_iclkgen'
.meas tran seq_idd_ma  param='-1e3*x_iseq'

.control
set num_threads=1
save v(ps) v(psb) v(pse) v(pseb) v(pe) v(peb) v(pl) v(plb) v(pa) v(pab) v(pae) v(paeb) i(Vclkgen) i(Vseq)
tran 0.1n 325n
rusage trantime
quit
.endc

.end
