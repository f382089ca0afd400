Seclift power-down current: supply current with pd high, clk stopped and running
*==============================================================================
* pdcurrent.sp -- supply current in power-down, up to the wake-up
*==============================================================================

* The first 130 ns of the power-down bench: the same fixture, code and load,
* with the input held at +0.4 V differential. pd falls at 117.5 ns, so the
* run ends with the stage waking, and the currents are read before it. The
* power-down rows read their current here, so that the row and its planted
* fault do not wait for the whole wake-up and recovery transient.

.include spice/seclift_stage.spice
.include build/seclift_seq.spice
.include benches/powerdown_fixture.inc
.include benches/stage_load.inc
.include benches/stage_code.inc

* +0.4 V differential, the power-down bench's first level, through 50 ohm
vinps  vinps 0     {vdd/2+0.2}
vinns  vinns 0     {vdd/2-0.2}
rinp   vinps vinp  50
rinn   vinns vinn  50

.include benches/solver.inc

* As in the power-down bench, a 1e14 ohm shunt on every node lets KLU find
* the operating point with the stage powered down.
.option rshunt=1e14

.control
set num_threads=1
save v(vdd) v(clk) v(pd) i(vsup) i(vref)
tran 0.5n 130n
write pdcurrent.raw
.endc

.end
