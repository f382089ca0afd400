Seclift stage: gain, function, power and E residual at mid code
*==============================================================================
* stage.sp -- whole stage at code 4, five input levels
*==============================================================================

.include spice/seclift_stage.spice
.include build/seclift_seq.spice
.include benches/stage_fixture.inc
.include benches/stage_load.inc

*------------------------------------------------------------------------------
* Code 4
*------------------------------------------------------------------------------

vt2    t2s   0     {vdd}
vt1    t1s   0     0
vt0    t0s   0     0
rt2    t2s   t2    1k
rt1    t1s   t1    1k
rt0    t0s   t0    1k

*------------------------------------------------------------------------------
* Input levels
*------------------------------------------------------------------------------

* Two warm-up conversions at 0 V, then 0, +0.4, -0.4, +0.2 and -0.2 V
* differential. Each level changes in slot 3 of the conversion before, while
* the input switches are open, through 50 ohm with 1 ns edges.
vinps  vinps 0     pwl(0 {vdd/2}
+                      256.25n {vdd/2}     257.25n {vdd/2+0.2}
+                      356.25n {vdd/2+0.2} 357.25n {vdd/2-0.2}
+                      456.25n {vdd/2-0.2} 457.25n {vdd/2+0.1}
+                      556.25n {vdd/2+0.1} 557.25n {vdd/2-0.1})
vinns  vinns 0     pwl(0 {vdd/2}
+                      256.25n {vdd/2}     257.25n {vdd/2-0.2}
+                      356.25n {vdd/2-0.2} 357.25n {vdd/2+0.2}
+                      456.25n {vdd/2+0.2} 457.25n {vdd/2-0.1}
+                      556.25n {vdd/2-0.1} 557.25n {vdd/2+0.1})
rinp   vinps vinp  50
rinn   vinns vinn  50

.control
set num_threads=1
save v(voutp) v(voutn) v(vinp) v(vinn) v(vdd) v(vsup) v(vrefs) v(vcm) v(pae) v(xdut.pse) v(xdut.pe)
+    i(vsup) i(vref)
tran 0.05n 725n
write stage.raw
.endc

.end
