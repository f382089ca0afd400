Seclift power-down: supply current with pd high, wake-up and overrange recovery
*==============================================================================
* powerdown.sp -- power-down current, wake-up and overrange recovery
*==============================================================================

.include spice/seclift_stage.spice
.include build/seclift_seq.spice
.include benches/powerdown_fixture.inc
.include benches/stage_load.inc
.include benches/stage_code.inc

*------------------------------------------------------------------------------
* Input levels
*------------------------------------------------------------------------------

* The first conversion samples as pd falls. Eight conversions alternate
* between +0.4 and -0.4 V differential, so that a memory shows, then one
* samples +0.6 V, half again full scale, and the last -0.4 V. Each level
* changes in slot 3 of the conversion before, through 50 ohm with 1 ns
* edges.
vinps  vinps 0     pwl(0.00n {vdd/2+0.2}  143.75n {vdd/2+0.2}
+                      144.75n {vdd/2-0.2}  243.75n {vdd/2-0.2}
+                      244.75n {vdd/2+0.2}  343.75n {vdd/2+0.2}
+                      344.75n {vdd/2-0.2}  443.75n {vdd/2-0.2}
+                      444.75n {vdd/2+0.2}  543.75n {vdd/2+0.2}
+                      544.75n {vdd/2-0.2}  643.75n {vdd/2-0.2}
+                      644.75n {vdd/2+0.2}  743.75n {vdd/2+0.2}
+                      744.75n {vdd/2-0.2}  843.75n {vdd/2-0.2}
+                      844.75n {vdd/2+0.3}  943.75n {vdd/2+0.3}
+                      944.75n {vdd/2-0.2})
vinns  vinns 0     pwl(0.00n {vdd/2-0.2}  143.75n {vdd/2-0.2}
+                      144.75n {vdd/2+0.2}  243.75n {vdd/2+0.2}
+                      244.75n {vdd/2-0.2}  343.75n {vdd/2-0.2}
+                      344.75n {vdd/2+0.2}  443.75n {vdd/2+0.2}
+                      444.75n {vdd/2-0.2}  543.75n {vdd/2-0.2}
+                      544.75n {vdd/2+0.2}  643.75n {vdd/2+0.2}
+                      644.75n {vdd/2-0.2}  743.75n {vdd/2-0.2}
+                      744.75n {vdd/2+0.2}  843.75n {vdd/2+0.2}
+                      844.75n {vdd/2-0.3}  943.75n {vdd/2-0.3}
+                      944.75n {vdd/2+0.2})
rinp   vinps vinp  50
rinn   vinns vinn  50

.include benches/solver.inc

* With the stage powered down most nodes are held by leakage alone, and KLU
* fails every operating-point method. A 1e14 ohm shunt on every node lets
* it converge and adds about 0.04 nA to the supply current (0.018 uA at
* typical with the default solver and none). A gmin of 1e-10 would also
* converge, but adds 0.06 uA.
.option rshunt=1e14

* A 0.5 ns print step gives the figures of a 0.2 ns step within 0.3 % of
* the running-clock current and 0.1 uV of the recovery error (typical and
* slow), in a quarter to a third less time.

.control
set num_threads=1
save v(voutp) v(voutn) v(vinp) v(vinn) v(vdd) v(pae) v(xdut.pse)
+    v(clk) v(pd) i(vsup) i(vref)
+    v(ibias) v(xdut.vbp) v(xdut.vcp) v(xdut.vcn) v(xdut.vbn) v(xdut.xcore.vcmb) v(xdut.xcore.vcmi)
+    v(xdut.inp) v(xdut.inn) v(xdut.xcore.xbias.wk)
tran 0.5n 1110n
write powerdown.raw
.endc

.end
