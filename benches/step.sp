gopeli step
.include $ROOT/spice/gopeli.spice

.param vicm={vocm} vsig=0.2625
.param trise=6u tfall=10u tstop=14u tedge=10n tsave=5.5u
.csparam trise={trise}
.csparam tfall={tfall}
.csparam tstop={tstop}
.csparam tedge={tedge}
.csparam tsave={tsave}

* supplies and bias
VDD avdd 0 {vdd}
VOC vocm 0 {vocm}
IREF avdd iref {iref}
VPD pd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)

* full-scale antiphase steps with 10 ns edges, -1 V to +1 V at the output and back
VSP sp 0 pwl(0 {vicm-vsig} {trise} {vicm-vsig} {trise+tedge} {vicm+vsig} {tfall} {vicm+vsig} {tfall+tedge} {vicm-vsig})
VSN sn 0 pwl(0 {vicm+vsig} {trise} {vicm+vsig} {trise+tedge} {vicm-vsig} {tfall} {vicm-vsig} {tfall+tedge} {vicm+vsig})
RSP sp inp 50
RSN sn inn 50

* load
RL outp outn 10k
CLP outp 0 10p
CLN outn 0 10p

xdut inp inn outp outn vocm iref pd avdd 0 gopeli
.include $ROOT/benches/start.inc

* The 0.24 mV band is only about twice reltol times the 1 V output, so the tolerance limits the
* settling time more than the 1 ns step does. At tt a run with reltol=1e-5 moved settle_ns by 0.4 ns
* and one with a 0.5 ns step by under 0.1 ns.
.option reltol=1e-4

.control
set num_threads=1
* the fallback operating point in 10 ns steps, since 100 ns ones can stop on the extracted core
optran 1 1 1 10n 10u 0
save v(inp) v(inn) v(outp) v(outn)

* start-up before tsave is not stored
tran 5n $&tstop $&tsave 1n

let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
let band = 0.24m
let worst_overshoot = 0
let worst_kick = 0
let worst_settle = 0

* sentinels, which a failed measure leaves in place
foreach name before cm_before after drift peak cm_high cm_low t20 t80
  let {$name}_rise = 1e30
  let {$name}_fall = 1e30
end

* each hold ends at the next edge, and the fall is flipped to rise
let start_rise = trise
let end_rise = tfall
let sign_rise = 1
let start_fall = tfall
let end_fall = tstop
let sign_fall = -1

foreach edge rise fall
  let start = start_{$edge}
  let end = end_{$edge}
  let signed = sign_{$edge}*vout
  let t1 = start - 300n
  let t2 = end - 200n
  let t3 = end - 1.2u
  let t4 = end - 1u

  * levels before the edge and at the end of the hold
  meas tran before_{$edge} avg signed from=$&t1 to=$&start
  meas tran cm_before_{$edge} avg vcm from=$&t1 to=$&start
  meas tran after_{$edge} avg signed from=$&t2 to=$&end
  meas tran drift_{$edge} avg signed from=$&t3 to=$&t4

  * extremes over the hold
  meas tran peak_{$edge} max signed from=$&start to=$&end
  meas tran cm_high_{$edge} max vcm from=$&start to=$&end
  meas tran cm_low_{$edge} min vcm from=$&start to=$&end

  * slew between 20 % and 80 % of the step
  let before = before_{$edge}
  let after = after_{$edge}
  let level20 = before + 0.2*(after - before)
  let level80 = before + 0.8*(after - before)
  meas tran t20_{$edge} when signed=$&level20 rise=1 from=$&start to=$&end
  meas tran t80_{$edge} when signed=$&level80 rise=1 from=$&start to=$&end

  foreach name before cm_before after drift peak cm_high cm_low t20 t80
    let check = {$name}_{$edge}
    if check > 1e29
      echo "measure {$name}_{$edge} failed"
      quit 1
    end
  end

  * the hold must outlast the settling
  let drift = abs(drift_{$edge} - after)
  if drift > band/4
    let drift_mv = drift*1e3
    echo "hold too short: the $edge output still moves $&drift_mv mV in its last microsecond"
    quit 1
  end

  let step = after - before
  if step < 1.5
    echo "the $edge step is only $&step V"
    quit 1
  end
  let slew = 0.6*step/(t80_{$edge} - t20_{$edge})
  let overshoot = (peak_{$edge} - after)/step*100
  let kick_high = abs(cm_high_{$edge} - cm_before_{$edge})
  let kick_low = abs(cm_low_{$edge} - cm_before_{$edge})
  let kick = kick_high + (kick_low - kick_high)*(kick_low gt kick_high)

  * last sample outside the band, timed from the 50 % point of the input edge
  let middle = start + tedge/2
  let outside = (abs(signed - after) gt band)*(time ge middle)*(time le end)
  let last = vecmax(outside*time)
  if last le middle
    echo "the $edge output never left its settling band"
    quit 1
  end
  let settle = last - middle

  let slew_{$edge}_v_us = slew*1e-6
  let overshoot_{$edge}_pct = overshoot
  let kick_{$edge}_mv = kick*1e3
  let settle_{$edge}_ns = settle*1e9
  let worst_overshoot = worst_overshoot + (overshoot - worst_overshoot)*(overshoot gt worst_overshoot)
  let worst_kick = worst_kick + (kick - worst_kick)*(kick gt worst_kick)
  let worst_settle = worst_settle + (settle - worst_settle)*(settle gt worst_settle)
end

let overshoot_pct = worst_overshoot
let cm_kick_mv = worst_kick*1e3
let settle_ns = worst_settle*1e9
echo "slew_rise_v_us = $&slew_rise_v_us"
echo "slew_fall_v_us = $&slew_fall_v_us"
echo "overshoot_rise_pct = $&overshoot_rise_pct"
echo "overshoot_fall_pct = $&overshoot_fall_pct"
echo "overshoot_pct = $&overshoot_pct"
echo "cm_kick_rise_mv = $&kick_rise_mv"
echo "cm_kick_fall_mv = $&kick_fall_mv"
echo "cm_kick_mv = $&cm_kick_mv"
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
echo "settle_ns = $&settle_ns"

* waveforms for the plot, on a 5 ns grid
set wr_singlescale
set wr_vecnames
linearize v(inp) v(inn) v(outp) v(outn)
let in_dm = v(inp) - v(inn)
let out_dm = v(outp) - v(outn)
let out_cm = (v(outp) + v(outn))/2
wrdata step_wave.txt in_dm out_dm out_cm
.endc
.end
