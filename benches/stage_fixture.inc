*==============================================================================
* stage_fixture.inc -- supplies, clock and reference of the stage
*==============================================================================

*------------------------------------------------------------------------------
* Supply and reference
*------------------------------------------------------------------------------

* Supply through a package and regulator impedance of 0.5 ohm
vsup   vsup  0     {vdd}
rsup   vsup  vdd   0.5

* vcm from an external buffer of 50 ohm, decoupled on chip by 10 pF
vref   vrefs 0     {vdd/2}
rref   vrefs vcm   50
xcref  vcm   0     sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* Bench current of 10 uA with a 10 Mohm shunt, into the ibias pin
ibs    vdd   ibias dc 10u
rbs    vdd   ibias 10meg

*------------------------------------------------------------------------------
* Clock and reset
*------------------------------------------------------------------------------

* 80 MHz with 0.1 ns edges through 50 ohm; rising edges at 6.25 ns + k 12.5 ns
vclk   clks  0     pulse(0 {vdd} 6.25n 0.1n 0.1n 6.15n 12.5n)
rclk   clks  clk   50

* Reset is held over fifteen rising edges, so slot 0 starts at 168.75 ns.
* The sequencer's reset is asynchronous, so S is on from the operating point
* and the summing nodes sit at vcmi throughout. Their common mode still
* settles over about five conversions at ss (design notes, section 10).
vrst   rsts  0     pwl(0 0 180n 0 180.1n {vdd})
rrst   rsts  rst_n 50

* Power-down held low
vpd    pds   0     0
rpd    pds   pd    50
