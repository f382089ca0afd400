Seclift noise: sampled and amplified noise, an estimate from .noise
*==============================================================================
* noise.sp -- input-referred noise of the sample and amplify phases
*==============================================================================

* ngspice has no periodic noise analysis. The sampled noise is taken as the
* .noise in S of the charge frozen on the summing nodes when pse opens,
* over C_s + C_f, differential. That charge sits on C_s and C_f and also on
* the OTA's input capacitance and the node's wiring and junctions, so the
* summing-node voltages are weighted by the node's whole capacitance over
* C_s + C_f, both measured in the deck. The shared vcmi and input sources
* cancel in it. The amplify noise is the .noise of the differential output
* in L, halved. Both are integrated from 10 kHz, above the poles of the DC
* aids.

.include spice/seclift_stage.spice
.include benches/held_fixture.inc

*------------------------------------------------------------------------------
* Sampled charge probe
*------------------------------------------------------------------------------

* High-impedance probes only, no load on the core. With C_s = C_f and k the
* summing node's capacitance over C_s + C_f, q is k (inn - inp)
* - (bsp + bfp)/2 + (bsn + bfn)/2. The summing node alone also carries the
* bottom plates' own noise, which the caps follow without any change of
* charge, and read 112 uV against 64 uV of 2kT/C.
eq1    q1    0     inn       inp       1
eq2    q2    q1    xcore.xsamp.bsn xcore.xsamp.bsp 0.5
eq3    q     q2    xcore.xsamp.bfn xcore.xsamp.bfp 0.5

*------------------------------------------------------------------------------
* Capacitance probes
*------------------------------------------------------------------------------

* AC currents into one floating summing node and out of the other, so that
* the tail node stays still as it does for a differential charge, and one
* C_s unit alone on its own source, measured at 1 MHz with the top plates
* open
iprobn 0     inn   dc 0 ac 0
iprobp inp   0     dc 0 ac 0
vunit  unit  0     dc 0 ac 0
xunit  unit  0     sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1

* The analysis' own operating point, unlike that of .op and .ac, has no gmin
* stepping, so gmin is raised to 0.1 nS for it to converge
option gmin=1e-10

* Sample, then amplify. Each result is kept in a variable, because vectors
* stay in the plot of their analysis.
op
let vcmi = v(xcore.vcmi)
alter vaidi dc = $&vcmi

* Summing node and unit capacitance, top plates open
alter vpse  dc = 0
alter vpseb dc = $&high
alter iprobn acmag = 1
alter iprobp acmag = 1
alter vunit acmag = 1
ac lin 1 1meg 1meg
let c_node = 2/(2*pi*1e6*mag(v(inn) - v(inp)))
let c_unit = mag(i(vunit))/(2*pi*1e6)
let weight = c_node/(2*c_unit)
set weight = $&weight
let c_node_ff = 1e15*c_node
let c_unit_ff = 1e15*c_unit
echo "c_node_ff = $&c_node_ff"
echo "c_unit_ff = $&c_unit_ff"
echo "sum_weight = $weight"
alter iprobn acmag = 0
alter iprobp acmag = 0
alter vunit acmag = 0
alter vpse  dc = $&high
alter vpseb dc = 0
alter eq1 gain = $weight
alter vin acmag=1

* An .op after each alter, because .noise straight after one stops ngspice
* in CKTunsetup
op
noise v(q) vin dec 20 10k 10g
let sample_uv = 1e6 * onoise_total
set sample_uv = $&sample_uv

* Amplify: L at mid code
alter vps   dc = 0
alter vpse  dc = 0
alter vpsb  dc = $&high
alter vpseb dc = $&high
alter vpl   dc = $&high
alter vplb  dc = 0
alter vpa   dc = $&high
alter vpab  dc = 0
alter vpae  dc = $&high
alter vpaeb dc = 0
alter vt2   dc = $&high

* cmc that puts the OTA outputs at vcm, in sweeps of 50, 5 and 0.2 mV, each
* over the steps of the one before around its crossing: 109 points, each
* about a second on the drawn OTA, where 10 and 0.2 mV sweeps took 382
dc vaidc 0 1.8 50m
let cmerr = (v(fp) + v(fn)) / 2 - v(vcm)
meas dc coarse when cmerr=0
let low = coarse - 0.05
let top = coarse + 0.05
dc vaidc $&low $&top 5m
let cmerr = (v(fp) + v(fn)) / 2 - v(vcm)
meas dc middle when cmerr=0
let low = middle - 0.005
let top = middle + 0.005
dc vaidc $&low $&top 0.2m
let cmerr = (v(fp) + v(fn)) / 2 - v(vcm)
meas dc fine when cmerr=0
alter vaidc dc = $&fine
op
noise v(voutp, voutn) vin dec 20 10k 10g
let amplify_uv = 1e6 * onoise_total / 2
set amplify_uv = $&amplify_uv

let total_uv = sqrt($sample_uv^2 + $amplify_uv^2)
echo "vn_sample_uvrms = $sample_uv"
echo "vn_amplify_uvrms = $amplify_uv"
echo "vn_in_uvrms = $&total_uv"
.endc

.end
