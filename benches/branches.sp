Seclift stage: least NMOS cascode current in E, schematic OTA
*==============================================================================
* branches.sp -- cascode branch currents of the stage bench
*==============================================================================

* The stage bench's circuit and levels, with the OTA's two NMOS cascodes
* saved. Device currents exist by name only on the schematic OTA, so this
* bench runs with --schematic (make branches).

.include spice/seclift_stage.spice
.include build/seclift_seq.spice
.include benches/stage_fixture.inc
.include benches/stage_load.inc
.include benches/stage_code.inc
.include benches/stage_levels.inc
.include benches/solver.inc

.control
set num_threads=1
save v(voutp) v(voutn) v(vinp) v(vinn) v(vdd) v(vsup) v(vrefs) v(vcm) v(pae) v(xdut.pse) v(xdut.pe)
+    i(vsup) i(vref)
+    @m.xdut.xota.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota.xmn2.msky130_fd_pr__nfet_01v8[id]
tran 0.2n 775n
write stage.raw
.endc

.end
