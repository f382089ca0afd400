Seclift start-up: supply and bench current ramped from zero
*==============================================================================
* startup.sp -- output common mode after the supply ramp
*==============================================================================

.include spice/seclift_stage.spice
.include build/seclift_seq.spice
.include benches/stage_load.inc

*------------------------------------------------------------------------------
* Ramped supply, reference and bench current
*------------------------------------------------------------------------------

* Everything starts from zero and reaches its level at 1 us
vsup   vsup  0     pwl(0 0 1u {vdd})
rsup   vsup  vdd   0.5
vref   vrefs 0     pwl(0 0 1u {vdd/2})
rref   vrefs vcm   50
xcref  vcm   0     sky130_fd_pr__cap_mim_m3_1 w=70 l=70
ibs    vdd   ibias pwl(0 0 1u 10u)
rbs    vdd   ibias 10meg

*------------------------------------------------------------------------------
* Clock, reset, code and input
*------------------------------------------------------------------------------

* The clock starts once the supply is up; reset spans three rising edges
vclk   clks  0     pulse(0 {vdd} 1.00625u 0.1n 0.1n 6.15n 12.5n)
rclk   clks  clk   50
vrst   rsts  0     pwl(0 0 1.03u 0 1.0301u {vdd})
rrst   rsts  rst_n 50
vpd    pds   0     0
rpd    pds   pd    50

vt2    t2s   0     pwl(0 0 1u {vdd})
rt2    t2s   t2    1k
vt1    t1    0     0
vt0    t0    0     0

vinps  vinps 0     pwl(0 0 1u {vdd/2})
rinp   vinps vinp  50
rinn   vinps vinn  50

.include benches/solver.inc

* Printed every 0.5 ns, with the time step free to grow to 5 ns on the
* supply ramp, where no clock runs: the figure moves by 0.007 mV at most
* against a 0.2 ns step (typical, -40 and 125 C), in a quarter less time.

.control
set num_threads=1
save v(voutp) v(voutn) v(vcm) v(vdd) v(pae) v(xdut.pse)
tran 0.5n 1.4u 0 5n
write startup.raw
.endc

.end
