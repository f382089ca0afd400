*==============================================================================
* powerdown_fixture.inc -- supplies, clock and switched reference
*==============================================================================

* Times shared with powerdown.sp: the clock starts with a rising edge at
* 56.25 ns, and pd falls at 117.5 ns, 1.25 ns ahead of a rising edge as
* rst_n does in the stage bench.
.param t_clock = 56.25n
.param t_wake  = 117.5n

*------------------------------------------------------------------------------
* Supply and vcm reference
*------------------------------------------------------------------------------

* Supply through a package and regulator impedance of 0.5 ohm. The supply
* current is i(vsup) alone; the vcm reference's own current is i(vref).
vsup   vsup  0     {vdd}
rsup   vsup  vdd   0.5

* vcm from an external buffer of 50 ohm, decoupled on chip by 10 pF
vref   vrefs 0     {vdd/2}
rref   vrefs vcm   50
xcref  vcm   0     sky130_fd_pr__cap_mim_m3_1 w=70 l=70

*------------------------------------------------------------------------------
* Bench current, switched with pd
*------------------------------------------------------------------------------

* The ADC's reference turns its 10 uA on within 1 ns of pd falling.
ibs    vdd   ibias pwl(0 0 {t_wake} 0 {t_wake+1n} 10u)

* The reference's 10 Mohm output resistance returns to a node that follows
* its enable. A source that is off is an off transistor, whereas a shunt to
* vdd would feed about 0.18 uA into the clamped ibias and read as supply
* current of the stage.
vbsr   bsrs  0     pwl(0 0 {t_wake} 0 {t_wake+1n} {vdd})
rbs    bsrs  ibias 10meg

*------------------------------------------------------------------------------
* Clock, reset and power-down
*------------------------------------------------------------------------------

* 80 MHz with 0.1 ns edges through 50 ohm, low until t_clock
vclk   clks  0     pulse(0 {vdd} {t_clock} 0.1n 0.1n 6.15n 12.5n)
rclk   clks  clk   50

vrst   rsts  0     {vdd}
rrst   rsts  rst_n 50

* pd is high from the operating point on
vpd    pds   0     pwl(0 {vdd} {t_wake} {vdd} {t_wake+0.1n} 0)
rpd    pds   pd    50
