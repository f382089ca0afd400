Seclift stage: gain, function, power and E residual at mid code
*==============================================================================
* stage.sp -- whole stage at mid code, five input levels
*==============================================================================

.include spice/seclift_stage.spice
.include build/seclift_seq.spice
.include benches/stage_fixture.inc
.include benches/stage_load.inc

.include benches/stage_code.inc
.include benches/stage_levels.inc
.include benches/solver.inc

* Printed every 0.5 ns: against 0.2 ns the gain error moved by 0.00001 %
* and the E residual by 0.0001 % (typical), in 17 % less time. The output
* edges are resolved by the 1e-5 reltol, not by the print step.

.control
set num_threads=1
save v(voutp) v(voutn) v(vinp) v(vinn) v(vdd) v(vsup) v(vrefs) v(vcm) v(pae) v(xdut.pse) v(xdut.pe)
+    i(vsup) i(vref)
tran 0.5n 775n
write stage.raw
.endc

.end
