Seclift stage: gain, function, power and E residual at mid code
*==============================================================================
* stage.sp -- whole stage at mid code, five input levels
*==============================================================================

.include spice/seclift_stage.spice
.include build/seclift_seq.spice
.include benches/stage_fixture.inc
.include benches/stage_load.inc

*------------------------------------------------------------------------------
* Code
*------------------------------------------------------------------------------

* Mid code unless a run sets code (signoff sim ... --at code=7)
.param code = 4

vt2    t2s   0     {vdd*floor(code/4)}
vt1    t1s   0     {vdd*(floor(code/2) - 2*floor(code/4))}
vt0    t0s   0     {vdd*(code - 2*floor(code/2))}
rt2    t2s   t2    1k
rt1    t1s   t1    1k
rt0    t0s   t0    1k

*------------------------------------------------------------------------------
* Input levels
*------------------------------------------------------------------------------

* One warm-up conversion at 0 V, then 0, +0.4, -0.4, +0.2 and -0.2 V
* differential. Each level changes in slot 3 of the conversion before, while
* the input switches are open, through 50 ohm with 1 ns edges.
vinps  vinps 0     pwl(0.0000n {vdd/2+0.000000}
+                      306.2500n {vdd/2+0.000000}  307.2500n {vdd/2+0.200000}
+                      406.2500n {vdd/2+0.200000}  407.2500n {vdd/2-0.200000}
+                      506.2500n {vdd/2-0.200000}  507.2500n {vdd/2+0.100000}
+                      606.2500n {vdd/2+0.100000}  607.2500n {vdd/2-0.100000})
vinns  vinns 0     pwl(0.0000n {vdd/2+0.000000}
+                      306.2500n {vdd/2+0.000000}  307.2500n {vdd/2-0.200000}
+                      406.2500n {vdd/2-0.200000}  407.2500n {vdd/2+0.200000}
+                      506.2500n {vdd/2+0.200000}  507.2500n {vdd/2-0.100000}
+                      606.2500n {vdd/2-0.100000}  607.2500n {vdd/2+0.100000})
rinp   vinps vinp  50
rinn   vinns vinn  50

.include benches/solver.inc

.control
set num_threads=1
save v(voutp) v(voutn) v(vinp) v(vinn) v(vdd) v(vsup) v(vrefs) v(vcm) v(pae) v(xdut.pse) v(xdut.pe)
+    i(vsup) i(vref)
tran 0.2n 775n
write stage.raw
.endc

.end
