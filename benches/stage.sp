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

* Three warm-up conversions at 0 V, then 0, +0.4, -0.4, +0.2 and -0.2 V
* differential. Each level changes in slot 3 of the conversion before, while
* the input switches are open, through 50 ohm with 1 ns edges.
vinps  vinps 0     pwl(0.0000n {vdd/2+0.000000}
+                      356.2500n {vdd/2+0.000000}  357.2500n {vdd/2+0.200000}
+                      456.2500n {vdd/2+0.200000}  457.2500n {vdd/2-0.200000}
+                      556.2500n {vdd/2-0.200000}  557.2500n {vdd/2+0.100000}
+                      656.2500n {vdd/2+0.100000}  657.2500n {vdd/2-0.100000})
vinns  vinns 0     pwl(0.0000n {vdd/2+0.000000}
+                      356.2500n {vdd/2+0.000000}  357.2500n {vdd/2-0.200000}
+                      456.2500n {vdd/2-0.200000}  457.2500n {vdd/2+0.200000}
+                      556.2500n {vdd/2+0.200000}  557.2500n {vdd/2-0.100000}
+                      656.2500n {vdd/2-0.100000}  657.2500n {vdd/2+0.100000})
rinp   vinps vinp  50
rinn   vinns vinn  50

.control
set num_threads=1
save v(voutp) v(voutn) v(vinp) v(vinn) v(vdd) v(vsup) v(vrefs) v(vcm) v(pae) v(xdut.pse) v(xdut.pe)
+    i(vsup) i(vref) @m.xdut.xota.xmn1.msky130_fd_pr__nfet_01v8[id]
+    @m.xdut.xota.xmn2.msky130_fd_pr__nfet_01v8[id]
tran 0.05n 825n
write stage.raw
.endc

.end
