*==============================================================================
* seclift_clkgen.spice -- three-phase non-overlap clock generator
*==============================================================================

.subckt seclift_clkgen rs re rl ps psb pse pseb pe peb pl plb pa pab pae paeb vdd vss

* The output pfets of the lines that rest low in S (psb, pe, pl, pa and pae)
* are 0.18 um long and a fifth wider than at 0.15 um, for the same drive. In
* power-down they hold the whole supply off, and at 0.15 um they leaked
* 11 uA at ff, 125 C, against the 10 uA that the mode allows. pseb keeps
* 0.15 um, because its rising edge opens the top-plate switch's pfet and
* sets that switch's charge split: at 0.18 um the gain at typical moved by
* -0.0037 %, enough to take code 7 there below zero.

*------------------------------------------------------------------------------
* S: pse, then ps
*------------------------------------------------------------------------------

* ready once the loaded pl and pa are low
XMp1    s_clear_stack pl            vdd           vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMp2    s_clear       pa            s_clear_stack vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMn1    s_clear       pl            vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMn2    s_clear       pa            vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* gap delay, its channel length sets the gap
XMp3    s_gap1        s_clear       vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.45  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn3    s_gap1        s_clear       vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.45  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMp4    s_ready       s_gap1        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.45  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn4    s_ready       s_gap1        vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.45  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* request and ready
XMp5    s_onb         rs            vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMp6    s_onb         s_ready       vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn5    s_onb         rs            s_onb_stack   vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn6    s_onb_stack   s_ready       vss           vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* true and complement, the pass gate matching the inverter
XMp7    s_on          s_onb         vdd           vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMn7    s_on          s_onb         vss           vss  sky130_fd_pr__nfet_01v8 w=0.8   l=0.15  ad=0.232   as=0.232   pd=2.18   ps=2.18
XMn8    s_onb         vdd           s_onb_tg      vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMp8    s_onb         vss           s_onb_tg      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58

* pse and pseb, 15 and 25 fF of switch gates, still at 14.5/4.4 um. The
* top-plate switch's channel charge splits with the edge of pse, and at
* 1.4/0.42 um (0.16 ns) the stage's gain error at code 4 moved from -0.002 %
* to +0.016 %.
XMp9    pse_pre       s_on          vdd           vdd  sky130_fd_pr__pfet_01v8 w=2.64  l=0.15  ad=0.7656  as=0.7656  pd=5.86   ps=5.86
XMn9    pse_pre       s_on          vss           vss  sky130_fd_pr__nfet_01v8 w=0.8   l=0.15  ad=0.232   as=0.232   pd=2.18   ps=2.18
XMp10   pse           pse_pre       vdd           vdd  sky130_fd_pr__pfet_01v8 w=4.84  l=0.15  ad=1.4036  as=1.4036  pd=10.26  ps=10.26
XMp11   pse           pse_pre       vdd           vdd  sky130_fd_pr__pfet_01v8 w=4.84  l=0.15  ad=1.4036  as=1.4036  pd=10.26  ps=10.26
XMp12   pse           pse_pre       vdd           vdd  sky130_fd_pr__pfet_01v8 w=4.84  l=0.15  ad=1.4036  as=1.4036  pd=10.26  ps=10.26
XMn10   pse           pse_pre       vss           vss  sky130_fd_pr__nfet_01v8 w=4.4   l=0.15  ad=1.276   as=1.276   pd=9.38   ps=9.38
XMp13   pseb_pre      s_onb_tg      vdd           vdd  sky130_fd_pr__pfet_01v8 w=2.64  l=0.15  ad=0.7656  as=0.7656  pd=5.86   ps=5.86
XMn11   pseb_pre      s_onb_tg      vss           vss  sky130_fd_pr__nfet_01v8 w=0.8   l=0.15  ad=0.232   as=0.232   pd=2.18   ps=2.18
XMp14   pseb          pseb_pre      vdd           vdd  sky130_fd_pr__pfet_01v8 w=4.84  l=0.15  ad=1.4036  as=1.4036  pd=10.26  ps=10.26
XMp15   pseb          pseb_pre      vdd           vdd  sky130_fd_pr__pfet_01v8 w=4.84  l=0.15  ad=1.4036  as=1.4036  pd=10.26  ps=10.26
XMp16   pseb          pseb_pre      vdd           vdd  sky130_fd_pr__pfet_01v8 w=4.84  l=0.15  ad=1.4036  as=1.4036  pd=10.26  ps=10.26
XMn12   pseb          pseb_pre      vss           vss  sky130_fd_pr__nfet_01v8 w=4.4   l=0.15  ad=1.276   as=1.276   pd=9.38   ps=9.38

* ps falls a lead delay after pse
XMp17   s_lead1       s_on          vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.45  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn13   s_lead1       s_on          vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.45  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMp18   s_hold        s_lead1       vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.45  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn14   s_hold        s_lead1       vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.45  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMp19   ps_onb_stack  s_on          vdd           vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMp20   ps_onb        s_hold        ps_onb_stack  vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMn15   ps_onb        s_on          vss           vss  sky130_fd_pr__nfet_01v8 w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78   ps=1.78
XMn16   ps_onb        s_hold        vss           vss  sky130_fd_pr__nfet_01v8 w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78   ps=1.78

* true and complement, the pass gate matching the inverter
XMp21   ps_on         ps_onb        vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.4   l=0.15  ad=0.406   as=0.406   pd=3.38   ps=3.38
XMn17   ps_on         ps_onb        vss           vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMn18   ps_onb        vdd           ps_onb_tg     vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMp22   ps_onb        vss           ps_onb_tg     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58

* ps and psb, 0.12 and 0.30 pF of switch gates, p at 3.3 times n. Each
* line's drivers are sized to its own load for edges near 0.3 ns at slow,
* and ps is a little wider for its rise there.
XMp23   ps_pre        ps_on         vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.78  l=0.15  ad=0.5162  as=0.5162  pd=4.14   ps=4.14
XMn19   ps_pre        ps_on         vss           vss  sky130_fd_pr__nfet_01v8 w=0.54  l=0.15  ad=0.1566  as=0.1566  pd=1.66   ps=1.66
XMp24   ps            ps_pre        vdd           vdd  sky130_fd_pr__pfet_01v8 w=4.5   l=0.15  ad=1.305   as=1.305   pd=9.58   ps=9.58
XMp25   ps            ps_pre        vdd           vdd  sky130_fd_pr__pfet_01v8 w=4.5   l=0.15  ad=1.305   as=1.305   pd=9.58   ps=9.58
XMn20   ps            ps_pre        vss           vss  sky130_fd_pr__nfet_01v8 w=2.7   l=0.15  ad=0.783   as=0.783   pd=5.98   ps=5.98
XMp29   psb_pre       ps_onb_tg     vdd           vdd  sky130_fd_pr__pfet_01v8 w=3.04  l=0.15  ad=0.8816  as=0.8816  pd=6.66   ps=6.66
XMn22   psb_pre       ps_onb_tg     vss           vss  sky130_fd_pr__nfet_01v8 w=0.92  l=0.15  ad=0.2668  as=0.2668  pd=2.42   ps=2.42
XMp30   psb           psb_pre       vdd           vdd  sky130_fd_pr__pfet_01v8 w=6.08  l=0.18  ad=1.7632  as=1.7632  pd=12.74  ps=12.74
XMp31   psb           psb_pre       vdd           vdd  sky130_fd_pr__pfet_01v8 w=6.08  l=0.18  ad=1.7632  as=1.7632  pd=12.74  ps=12.74
XMp32   psb           psb_pre       vdd           vdd  sky130_fd_pr__pfet_01v8 w=6.08  l=0.18  ad=1.7632  as=1.7632  pd=12.74  ps=12.74
XMn23   psb           psb_pre       vss           vss  sky130_fd_pr__nfet_01v8 w=2.3   l=0.15  ad=0.667   as=0.667   pd=5.18   ps=5.18
XMn24   psb           psb_pre       vss           vss  sky130_fd_pr__nfet_01v8 w=2.3   l=0.15  ad=0.667   as=0.667   pd=5.18   ps=5.18

* wire load estimate
Cw_s_clear        s_clear        vss 3f
Cw_s_gap1         s_gap1         vss 2f
Cw_s_ready        s_ready        vss 2f
Cw_s_onb          s_onb          vss 3f
Cw_s_on           s_on           vss 3f
Cw_s_onb_tg       s_onb_tg       vss 2f
Cw_pse_pre        pse_pre        vss 4f
Cw_pseb_pre       pseb_pre       vss 4f
Cw_s_lead1        s_lead1        vss 2f
Cw_s_hold         s_hold         vss 2f
Cw_ps_onb         ps_onb         vss 3f
Cw_ps_on          ps_on          vss 3f
Cw_ps_onb_tg      ps_onb_tg      vss 2f
Cw_ps_pre         ps_pre         vss 4f
Cw_psb_pre        psb_pre        vss 4f

*------------------------------------------------------------------------------
* E: pe
*------------------------------------------------------------------------------

* ready once ps and pl are low
XMp35   e_clear_stack ps            vdd           vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMp36   e_clear       pl            e_clear_stack vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMn25   e_clear       ps            vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMn26   e_clear       pl            vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* gap delay
XMp37   e_gap1        e_clear       vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.45  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn27   e_gap1        e_clear       vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.45  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMp38   e_ready       e_gap1        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.45  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn28   e_ready       e_gap1        vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.45  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* request and ready
XMp39   e_onb         re            vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMp40   e_onb         e_ready       vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn29   e_onb         re            e_onb_stack   vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn30   e_onb_stack   e_ready       vss           vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* true and complement, the pass gate matching the inverter
XMp41   e_on          e_onb         vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.4   l=0.15  ad=0.406   as=0.406   pd=3.38   ps=3.38
XMn31   e_on          e_onb         vss           vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMn32   e_onb         vdd           e_onb_tg      vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMp42   e_onb         vss           e_onb_tg      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58

* pe and peb, 0.14 and 0.21 pF of switch gates, still at 19.8/6 um. The
* output switch opens on the fall of pe, and at 8.9/2.7 um (0.22 ns) the
* trim bracket at slow fell from 0.0010 % to 0.0007 %.
XMp43   pe_pre        e_on          vdd           vdd  sky130_fd_pr__pfet_01v8 w=3.63  l=0.15  ad=1.0527  as=1.0527  pd=7.84   ps=7.84
XMn33   pe_pre        e_on          vss           vss  sky130_fd_pr__nfet_01v8 w=1.1   l=0.15  ad=0.319   as=0.319   pd=2.78   ps=2.78
XMp44   pe            pe_pre        vdd           vdd  sky130_fd_pr__pfet_01v8 w=5.94  l=0.18  ad=1.7226  as=1.7226  pd=12.46  ps=12.46
XMp45   pe            pe_pre        vdd           vdd  sky130_fd_pr__pfet_01v8 w=5.94  l=0.18  ad=1.7226  as=1.7226  pd=12.46  ps=12.46
XMp46   pe            pe_pre        vdd           vdd  sky130_fd_pr__pfet_01v8 w=5.94  l=0.18  ad=1.7226  as=1.7226  pd=12.46  ps=12.46
XMp47   pe            pe_pre        vdd           vdd  sky130_fd_pr__pfet_01v8 w=5.94  l=0.18  ad=1.7226  as=1.7226  pd=12.46  ps=12.46
XMn34   pe            pe_pre        vss           vss  sky130_fd_pr__nfet_01v8 w=6     l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58
XMp48   peb_pre       e_onb_tg      vdd           vdd  sky130_fd_pr__pfet_01v8 w=3.63  l=0.15  ad=1.0527  as=1.0527  pd=7.84   ps=7.84
XMn35   peb_pre       e_onb_tg      vss           vss  sky130_fd_pr__nfet_01v8 w=1.1   l=0.15  ad=0.319   as=0.319   pd=2.78   ps=2.78
XMp49   peb           peb_pre       vdd           vdd  sky130_fd_pr__pfet_01v8 w=4.95  l=0.15  ad=1.4355  as=1.4355  pd=10.48  ps=10.48
XMp50   peb           peb_pre       vdd           vdd  sky130_fd_pr__pfet_01v8 w=4.95  l=0.15  ad=1.4355  as=1.4355  pd=10.48  ps=10.48
XMp51   peb           peb_pre       vdd           vdd  sky130_fd_pr__pfet_01v8 w=4.95  l=0.15  ad=1.4355  as=1.4355  pd=10.48  ps=10.48
XMp52   peb           peb_pre       vdd           vdd  sky130_fd_pr__pfet_01v8 w=4.95  l=0.15  ad=1.4355  as=1.4355  pd=10.48  ps=10.48
XMn36   peb           peb_pre       vss           vss  sky130_fd_pr__nfet_01v8 w=6     l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58

* wire load estimate
Cw_e_clear        e_clear        vss 3f
Cw_e_gap1         e_gap1         vss 2f
Cw_e_ready        e_ready        vss 2f
Cw_e_onb          e_onb          vss 3f
Cw_e_on           e_on           vss 3f
Cw_e_onb_tg       e_onb_tg       vss 2f
Cw_pe_pre         pe_pre         vss 4f
Cw_peb_pre        peb_pre        vss 4f

*------------------------------------------------------------------------------
* A: pae, then pa, over E and L
*------------------------------------------------------------------------------

* request is not rs, so it holds across the E to L edge without a glitch
XMp53   a_request     rs            vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn37   a_request     rs            vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ready once ps is low, sized as the other enables
XMp54   a_clear       ps            vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMn38   a_clear       ps            vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* gap delay
XMp55   a_gap1        a_clear       vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.45  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn39   a_gap1        a_clear       vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.45  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMp56   a_ready       a_gap1        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.45  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn40   a_ready       a_gap1        vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.45  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* request and ready
XMp57   a_onb         a_request     vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMp58   a_onb         a_ready       vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn41   a_onb         a_request     a_onb_stack   vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn42   a_onb_stack   a_ready       vss           vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* true and complement, the pass gate matching the inverter
XMp59   a_on          a_onb         vdd           vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMn43   a_on          a_onb         vss           vss  sky130_fd_pr__nfet_01v8 w=0.8   l=0.15  ad=0.232   as=0.232   pd=2.18   ps=2.18
XMn44   a_onb         vdd           a_onb_tg      vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMp60   a_onb         vss           a_onb_tg      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58

* pae and paeb, 94 fF each of switch gates, p at 3.3 times n
XMp61   pae_pre       a_on          vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.39  l=0.15  ad=0.4031  as=0.4031  pd=3.36   ps=3.36
XMn45   pae_pre       a_on          vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMp62   pae           pae_pre       vdd           vdd  sky130_fd_pr__pfet_01v8 w=3.6   l=0.18  ad=1.044   as=1.044   pd=7.78   ps=7.78
XMp63   pae           pae_pre       vdd           vdd  sky130_fd_pr__pfet_01v8 w=3.6   l=0.18  ad=1.044   as=1.044   pd=7.78   ps=7.78
XMn46   pae           pae_pre       vss           vss  sky130_fd_pr__nfet_01v8 w=1.8   l=0.15  ad=0.522   as=0.522   pd=4.18   ps=4.18
XMp64   paeb_pre      a_onb_tg      vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.39  l=0.15  ad=0.4031  as=0.4031  pd=3.36   ps=3.36
XMn47   paeb_pre      a_onb_tg      vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMp65   paeb          paeb_pre      vdd           vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
XMp66   paeb          paeb_pre      vdd           vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
XMn48   paeb          paeb_pre      vss           vss  sky130_fd_pr__nfet_01v8 w=1.8   l=0.15  ad=0.522   as=0.522   pd=4.18   ps=4.18

* pa falls a lead delay after pae
XMp67   a_lead1       a_on          vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.6   ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn49   a_lead1       a_on          vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.6   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMp68   a_hold        a_lead1       vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.6   ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn50   a_hold        a_lead1       vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.6   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMp69   pa_onb_stack  a_on          vdd           vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMp70   pa_onb        a_hold        pa_onb_stack  vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMn51   pa_onb        a_on          vss           vss  sky130_fd_pr__nfet_01v8 w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78   ps=1.78
XMn52   pa_onb        a_hold        vss           vss  sky130_fd_pr__nfet_01v8 w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78   ps=1.78

* true and complement, the pass gate matching the inverter
XMp71   pa_on         pa_onb        vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.4   l=0.15  ad=0.406   as=0.406   pd=3.38   ps=3.38
XMn53   pa_on         pa_onb        vss           vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMn54   pa_onb        vdd           pa_onb_tg     vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMp72   pa_onb        vss           pa_onb_tg     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58

* pa and pab, 0.15 and 0.24 pF of switch gates, p at 3.3 times n
XMp73   pa_pre        pa_on         vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.64  l=0.15  ad=0.4756  as=0.4756  pd=3.86   ps=3.86
XMn55   pa_pre        pa_on         vss           vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMp74   pa            pa_pre        vdd           vdd  sky130_fd_pr__pfet_01v8 w=4.92  l=0.18  ad=1.4268  as=1.4268  pd=10.42  ps=10.42
XMp75   pa            pa_pre        vdd           vdd  sky130_fd_pr__pfet_01v8 w=4.92  l=0.18  ad=1.4268  as=1.4268  pd=10.42  ps=10.42
XMn56   pa            pa_pre        vss           vss  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15  ad=0.725   as=0.725   pd=5.58   ps=5.58
XMp79   pab_pre       pa_onb_tg     vdd           vdd  sky130_fd_pr__pfet_01v8 w=2.44  l=0.15  ad=0.7076  as=0.7076  pd=5.46   ps=5.46
XMn58   pab_pre       pa_onb_tg     vss           vss  sky130_fd_pr__nfet_01v8 w=0.74  l=0.15  ad=0.2146  as=0.2146  pd=2.06   ps=2.06
XMp80   pab           pab_pre       vdd           vdd  sky130_fd_pr__pfet_01v8 w=4.07  l=0.15  ad=1.1803  as=1.1803  pd=8.72   ps=8.72
XMp81   pab           pab_pre       vdd           vdd  sky130_fd_pr__pfet_01v8 w=4.07  l=0.15  ad=1.1803  as=1.1803  pd=8.72   ps=8.72
XMp82   pab           pab_pre       vdd           vdd  sky130_fd_pr__pfet_01v8 w=4.07  l=0.15  ad=1.1803  as=1.1803  pd=8.72   ps=8.72
XMn59   pab           pab_pre       vss           vss  sky130_fd_pr__nfet_01v8 w=1.85  l=0.15  ad=0.5365  as=0.5365  pd=4.28   ps=4.28
XMn60   pab           pab_pre       vss           vss  sky130_fd_pr__nfet_01v8 w=1.85  l=0.15  ad=0.5365  as=0.5365  pd=4.28   ps=4.28

* wire load estimate
Cw_a_request      a_request      vss 2f
Cw_a_clear        a_clear        vss 3f
Cw_a_gap1         a_gap1         vss 2f
Cw_a_ready        a_ready        vss 2f
Cw_a_onb          a_onb          vss 3f
Cw_a_on           a_on           vss 3f
Cw_a_onb_tg       a_onb_tg       vss 2f
Cw_pae_pre        pae_pre        vss 4f
Cw_paeb_pre       paeb_pre       vss 4f
Cw_a_lead1        a_lead1        vss 2f
Cw_a_hold         a_hold         vss 2f
Cw_pa_onb         pa_onb         vss 3f
Cw_pa_on          pa_on          vss 3f
Cw_pa_onb_tg      pa_onb_tg      vss 2f
Cw_pa_pre         pa_pre         vss 4f
Cw_pab_pre        pab_pre        vss 4f

*------------------------------------------------------------------------------
* L: pl
*------------------------------------------------------------------------------

* ready once pe and ps are low
XMp85   l_clear_stack pe            vdd           vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMp86   l_clear       ps            l_clear_stack vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMn61   l_clear       pe            vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMn62   l_clear       ps            vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* gap delay, shorter because pl has the lead stages in its path
XMp87   l_gap1        l_clear       vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.3   ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn63   l_gap1        l_clear       vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMp88   l_ready       l_gap1        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.3   ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn64   l_ready       l_gap1        vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* request and ready
XMp89   l_onb         rl            vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMp90   l_onb         l_ready       vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn65   l_onb         rl            l_onb_stack   vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn66   l_onb_stack   l_ready       vss           vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMp91   l_on          l_onb         vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.1   l=0.15  ad=0.319   as=0.319   pd=2.78   ps=2.78
XMn67   l_on          l_onb         vss           vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58

* pl falls with pa, a lead delay after pae
XMp92   l_lead1       l_on          vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.6   ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn68   l_lead1       l_on          vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.6   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMp93   l_hold        l_lead1       vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.6   ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn69   l_hold        l_lead1       vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.6   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMp94   pl_onb_stack  l_on          vdd           vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMp95   pl_onb        l_hold        pl_onb_stack  vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMn70   pl_onb        l_on          vss           vss  sky130_fd_pr__nfet_01v8 w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78   ps=1.78
XMn71   pl_onb        l_hold        vss           vss  sky130_fd_pr__nfet_01v8 w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78   ps=1.78

* true and complement, the pass gate matching the inverter
XMp96   pl_on         pl_onb        vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.4   l=0.15  ad=0.406   as=0.406   pd=3.38   ps=3.38
XMn72   pl_on         pl_onb        vss           vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMn73   pl_onb        vdd           pl_onb_tg     vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMp97   pl_onb        vss           pl_onb_tg     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58

* pl and plb, 46 and 94 fF of switch gates, p at 3.3 times n
XMp98   pl_pre        pl_on         vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMn74   pl_pre        pl_on         vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMp99   pl            pl_pre        vdd           vdd  sky130_fd_pr__pfet_01v8 w=3.96  l=0.18  ad=1.1484  as=1.1484  pd=8.5    ps=8.5
XMn75   pl            pl_pre        vss           vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMp102  plb_pre       pl_onb_tg     vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.39  l=0.15  ad=0.4031  as=0.4031  pd=3.36   ps=3.36
XMn76   plb_pre       pl_onb_tg     vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMp103  plb           plb_pre       vdd           vdd  sky130_fd_pr__pfet_01v8 w=2.55  l=0.15  ad=0.7395  as=0.7395  pd=5.68   ps=5.68
XMp104  plb           plb_pre       vdd           vdd  sky130_fd_pr__pfet_01v8 w=2.55  l=0.15  ad=0.7395  as=0.7395  pd=5.68   ps=5.68
XMn77   plb           plb_pre       vss           vss  sky130_fd_pr__nfet_01v8 w=1.55  l=0.15  ad=0.4495  as=0.4495  pd=3.68   ps=3.68

* wire load estimate
Cw_l_clear        l_clear        vss 3f
Cw_l_gap1         l_gap1         vss 2f
Cw_l_ready        l_ready        vss 2f
Cw_l_onb          l_onb          vss 3f
Cw_l_on           l_on           vss 3f
Cw_l_lead1        l_lead1        vss 2f
Cw_l_hold         l_hold         vss 2f
Cw_pl_onb         pl_onb         vss 3f
Cw_pl_on          pl_on          vss 3f
Cw_pl_onb_tg      pl_onb_tg      vss 2f
Cw_pl_pre         pl_pre         vss 4f
Cw_plb_pre        plb_pre        vss 4f

.ends seclift_clkgen
