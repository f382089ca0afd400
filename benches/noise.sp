Seclift noise: sampled and amplified noise, an estimate from .noise
*==============================================================================
* noise.sp -- input-referred noise of the sample and amplify phases
*==============================================================================

* ngspice has no periodic noise analysis. The sampled noise is taken as the
* .noise of the sampling network across one half's C_s in S, and the amplify
* noise as the .noise of the differential output at the end of L, halved.
* Both are integrated from 10 kHz, above the poles of the DC aids.

.include spice/seclift_stage.spice
.include benches/held_fixture.inc

.control
set num_threads=1

* The analysis' own operating point, unlike that of .op and .ac, has no gmin
* stepping, so gmin is raised to 0.1 nS for it to converge
option gmin=1e-10
alter vin acmag=1

* Sample: one half, doubled in power for the differential input. The
* integrated plots are noise2 for S and noise4 for L.
op
let vcmi = v(xcore.vcmi)
alter vaidi dc = $&vcmi

* An .op after each alter, because .noise straight after one stops ngspice
* in CKTunsetup
op
noise v(xcore.inn, xcore.bsp) vin dec 20 10k 10g
let sampled = onoise_total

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

dc vaidc 0 1.8 10m
let cmerr = (v(fp) + v(fn)) / 2 - v(vcm)
meas dc coarse when cmerr=0
let low = coarse - 0.02
let top = coarse + 0.02
dc vaidc $&low $&top 0.2m
let cmerr = (v(fp) + v(fn)) / 2 - v(vcm)
meas dc fine when cmerr=0
alter vaidc dc = $&fine
op
noise v(voutp, voutn) vin dec 20 10k 10g
let amplified = onoise_total

let sample_uv = 1e6 * sqrt(2) * noise2.sampled
let amplify_uv = 1e6 * noise4.amplified / 2
let total_uv = sqrt(sample_uv^2 + amplify_uv^2)
echo "vn_sample_uvrms = $&sample_uv"
echo "vn_amplify_uvrms = $&amplify_uv"
echo "vn_in_uvrms = $&total_uv"
.endc

.end
