Seclift stage tracking a full-scale sine
*==============================================================================
* tracking.sp -- 32 coherent conversions of a tracked sine
*==============================================================================

.include spice/seclift_stage.spice
.include build/seclift_seq.spice
.include benches/stage_fixture.inc
.include benches/stage_load.inc
.include benches/stage_code.inc
.include benches/solver.inc

*------------------------------------------------------------------------------
* Input
*------------------------------------------------------------------------------

* A full-scale differential sine of cycles periods in 32 conversions at
* 10 MS/s, so the record is coherent. It runs from the operating point on,
* through 50 ohm, and the switches track it through every S.
.param cycles = 3
.param fin = {cycles * 10e6 / 32}

vinps  vinps 0     sin({vdd/2} 0.2 {fin} 0 0 30)
vinns  vinns 0     sin({vdd/2} -0.2 {fin} 0 0 30)
rinp   vinps vinp  50
rinn   vinns vinn  50

.control
set num_threads=1
save v(voutp) v(voutn) v(vinp) v(vinn) v(vdd) v(pae) v(xdut.pse) v(xdut.pe)
tran 0.2n 3575n
write tracking.raw
.endc

.end
