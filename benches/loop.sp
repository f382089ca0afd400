Seclift loop: differential and common-mode loop gain in E and L at codes 0 and 7
*==============================================================================
* loop.sp -- Middlebrook injection at the OTA outputs, phases held
*==============================================================================

.include spice/seclift_stage.spice
.include benches/held_fixture.inc

.include benches/solver.inc

.control
set num_threads=1
set appendwrite

* vcmi from the sampling state
op
let vcmi = v(xcore.vcmi)
alter vaidi dc = $&vcmi

* E and L, both with pa on; each entry is 100 e + 10 l + code bit. Vectors
* made with let live in the plot of the last analysis, so each is used
* before the next one runs.
foreach entry 100 101 10 11
  let entry = $entry
  let e_on = floor(entry / 100)
  let l_on = floor(entry / 10) - 10 * e_on
  let bit = entry - 100 * e_on - 10 * l_on
  let e_level = e_on * high
  let e_other = high - e_level
  let l_level = l_on * high
  let l_other = high - l_level
  let t_level = bit * high
  alter vps   dc = 0
  alter vpse  dc = 0
  alter vpsb  dc = $&high
  alter vpseb dc = $&high
  alter vpe   dc = $&e_level
  alter vpeb  dc = $&e_other
  alter vpl   dc = $&l_level
  alter vplb  dc = $&l_other
  alter vpa   dc = $&high
  alter vpab  dc = 0
  alter vpae  dc = $&high
  alter vpaeb dc = 0
  alter vt2   dc = $&t_level
  alter vt1   dc = $&t_level
  alter vt0   dc = $&t_level

  * cmc that puts the OTA outputs at vcm, in four sweeps of 21 points at
  * 50, 5, 0.5 and 0.05 mV, each over the two steps of the one before around
  * its crossing. Each point of the drawn OTA costs about a second, so this
  * takes 84 points where one coarse and one fine sweep at 0.5 mV took 162
  * and left the output common mode up to 12 mV off. A failed meas keeps its
  * previous value, so the level is checked after the op.
  dc vaidc 0.2 1.2 50m
  let cmerr = (v(fp) + v(fn)) / 2 - v(vcm)
  meas dc coarse when cmerr=0
  let low = coarse - 0.05
  let top = coarse + 0.05
  dc vaidc $&low $&top 5m
  let cmerr = (v(fp) + v(fn)) / 2 - v(vcm)
  meas dc middle when cmerr=0
  let low = middle - 0.005
  let top = middle + 0.005
  dc vaidc $&low $&top 0.5m
  let cmerr = (v(fp) + v(fn)) / 2 - v(vcm)
  meas dc close when cmerr=0
  set close_level = "$&close"
  let low = close - 0.0005
  let top = close + 0.0005
  dc vaidc $&low $&top 0.05m
  let cmerr = (v(fp) + v(fn)) / 2 - v(vcm)
  meas dc fine when cmerr=0
  alter vaidc dc = $&fine
  op
  let cmcheck = abs((v(fp) + v(fn)) / 2 - v(vcm))

  * One point of the last sweep that converges to another state makes a
  * false crossing (ss, 1.98 V, 125 C), so the level of the sweep before
  * is taken when the last one misses.
  if cmcheck > 0.01
    alter vaidc dc = $close_level
    op
    let cmcheck = abs((v(fp) + v(fn)) / 2 - v(vcm))
  end
  if cmcheck > 0.01
    echo "loop: output common mode $&cmcheck V off vcm"
    quit 1
  end

  * differential voltage, differential current, common voltage, common current
  alter vtp acmag = 0.5
  alter vtn acmag = 0.5
  alter vtn acphase = 180
  ac dec 40 10k 10g
  write loop.raw v(fp) v(fn) v(rp) v(rn) i(vtp) i(vtn)
  alter vtp acmag = 0
  alter vtn acmag = 0
  alter itp acmag = 0.5
  alter itn acmag = 0.5
  alter itn acphase = 180
  ac dec 40 10k 10g
  write loop.raw v(fp) v(fn) v(rp) v(rn) i(vtp) i(vtn)
  alter itp acmag = 0
  alter itn acmag = 0
  alter vtp acmag = 0.5
  alter vtn acmag = 0.5
  alter vtn acphase = 0
  ac dec 40 10k 10g
  write loop.raw v(fp) v(fn) v(rp) v(rn) i(vtp) i(vtn)
  alter vtp acmag = 0
  alter vtn acmag = 0
  alter itp acmag = 0.5
  alter itn acmag = 0.5
  alter itn acphase = 0
  ac dec 40 10k 10g
  write loop.raw v(fp) v(fn) v(rp) v(rn) i(vtp) i(vtn)
  alter itp acmag = 0
  alter itn acmag = 0
end
.endc

.end
