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
set last_s = "0"
foreach entry 100 101 10 11
  let entry = $entry
  let last_level = $last_s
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

  * cmc that puts the OTA outputs at vcm. A sweep of 21 points at 50 mV
  * finds the crossing, and each later sweep spans its step and one point
  * either side at a tenth of it, 5, 0.5 and 0.05 mV, 60 points in all.
  * The four entries put cmc at the same level within 1 uV (typical, -40
  * and 125 C), so after the first one a single sweep of 11 points at
  * 0.05 mV around the last level is tried, and the whole search is made
  * when it holds no crossing. Each point of the drawn OTA costs about a
  * second, against 84 points an entry before. The crossing is found by a
  * scan, not meas, because a failed meas keeps its previous value. Vectors
  * live in the plot of the analysis that made them, so the search state is
  * carried across each sweep in variables.
  if last_level > 0
    let lo = last_level - 0.25m
    let step = 50u
    let points = 10
  else
    let lo = 0.2
    let step = 50m
    let points = 20
  end
  set before_level = "$&last_level"
  let sweeps = 0
  let searching = 1
  dowhile searching > 0
    let hi = lo + points * step
    set lo_s = "$&lo"
    set step_s = "$&step"
    set points_s = "$&points"
    set sweeps_s = "$&sweeps"
    dc vaidc $&lo $&hi $&step
    let lo = $lo_s
    let step = $step_s
    let points = $points_s
    let sweeps = $sweeps_s + 1
    set sweeps_done = "$&sweeps"
    let cmerr = (v(fp) + v(fn)) / 2 - v(vcm)
    let k = 0
    let hits = 0
    let found = 0
    let base = 0
    while k < length(cmerr) - 1
      if cmerr[k] >= 0 and cmerr[k+1] < 0 and hits = 0
        let found = lo + step * (k + cmerr[k] / (cmerr[k] - cmerr[k+1]))
        let base = lo + step * k
        let hits = hits + 1
      end
      let k = k + 1
    end
    * remade in the plot of this sweep, where the loop's test reads it
    let searching = 1
    if sweeps > 8
      echo "loop: no cmc level after $&sweeps sweeps"
      quit 1
    end
    if hits = 0
      if step > 40m
        echo "loop: no crossing of the output common mode from 0.2 to 1.2 V"
        quit 1
      end
      let lo = 0.2
      let step = 50m
      let points = 20
    else
      if step < 60u
        let searching = 0
        set found_level = "$&found"
      else
        set before_level = "$&found"
        let lo = base - step / 10
        let step = step / 10
        let points = 12
      end
    end
  end
  alter vaidc dc = $found_level
  op
  let cmcheck = abs((v(fp) + v(fn)) / 2 - v(vcm))

  * One point of the last sweep that converges to another state makes a
  * false crossing (ss, 1.98 V, 125 C), so the level of the sweep before
  * is taken when the last one misses.
  if cmcheck > 0.01
    alter vaidc dc = $before_level
    op
    let cmcheck = abs((v(fp) + v(fn)) / 2 - v(vcm))
    set found_level = "$before_level"
  end
  if cmcheck > 0.01
    echo "loop: output common mode $&cmcheck V off vcm"
    quit 1
  end
  echo "loop: cmc at $found_level V after $sweeps_done sweeps"
  set last_s = "$found_level"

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
