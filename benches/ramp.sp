* Sentil reset during supply ramps

.include $ROOT/benches/part.spice

.param ta=10u va=1.8 tb=400u vb=1.8 tc=0.5m vc=1.72 td=3.2m vd=1.45 te=6.7m ve=1.8 tf=6.701m vf=1.8
vsupply supply 0 pwl(0 0 {ta} {va} {tb} {vb} {tc} {vc} {td} {vd} {te} {ve} {tf} {vf})
rsupply supply vdd 10

* ramp time, read back by the control section
vramp ramp_time 0 {tramp}
rramp ramp_time 0 1meg

.control
* rising threshold, first by a 0.1 V/ms sweep up from below the falling threshold
tran 5u 6.7m uic
let release_margin = v(rst_n) - 0.7*v(vdd)
meas tran sweep_time when release_margin=0 rise=last from=3.2m
meas tran vth_rise_sweep_v find v(vdd) at=sweep_time
meas tran ramp_seconds find v(ramp_time) at=1u
set vth_rise_sweep = $&vth_rise_sweep_v
set ramp = $&ramp_seconds

* then quasi-statically, at 2 V/s through a window from 8 mV below the swept figure to 2 mV
* above it. The comparator's delay lifts the swept figure by about 2 mV, and a judged ramp as
* slow as 100 ms (18 V/s) would release under it, so the figure must come from a slower sweep.
let window_bottom = $vth_rise_sweep - 8m
let window_top = $vth_rise_sweep + 2m
let slow_start = 1m + (window_bottom - 1.45)/1e3
let slow_end = slow_start + (window_top - window_bottom)/2
alterparam tc = 0.75m
alterparam vc = 1.45
alterparam td = 1m
alterparam vd = 1.45
alterparam te = $&slow_start
alterparam ve = $&window_bottom
alterparam tf = $&slow_end
alterparam vf = $&window_top
set slow_start = $&slow_start
reset
tran 5u $&slow_end uic
let release_margin = v(rst_n) - 0.7*v(vdd)
meas tran static_time when release_margin=0 rise=last from=0.75m
meas tran vth_rise_v find v(vdd) at=static_time
let inside = static_time gt $slow_start
set vth_rise = $&vth_rise_v
set rise_inside = $&inside

* Results are kept in shell variables, because each tran starts a plot of its own.
set release_worst = 0
set held_worst = 0
set edges_total = 0
set release_void = 0

* cold ramp with a 500 us pause 20 mV below the rising threshold, then one without the pause
foreach pause 500u 1n
  let pause_level = $vth_rise - 0.02
  let slope = 1.8/$ramp
  let t1 = pause_level/slope
  let t2 = t1 + $pause
  let t3 = t2 + (1.8 - pause_level)/slope
  let t4 = t3 + 500u
  let t5 = t4 + 1u
  alterparam ta = $&t1
  alterparam va = $&pause_level
  alterparam tb = $&t2
  alterparam vb = $&pause_level
  alterparam tc = $&t3
  alterparam vc = 1.8
  alterparam td = $&t4
  alterparam vd = 1.8
  alterparam te = $&t5
  alterparam ve = 1.8
  let t6 = t5 + 1u
  alterparam tf = $&t6
  alterparam vf = 1.8
  reset
  tran 5u $&t5 uic

  * release, timed to the last rising edge
  let release_margin = v(rst_n) - 0.7*v(vdd)
  let crossing_margin = v(vdd) - $vth_rise
  meas tran crossing_time when crossing_margin=0 rise=1
  meas tran release_time when release_margin=0 rise=last
  let release_us = (release_time - crossing_time)*1e6
  if release_us gt $release_worst
    set release_worst = $&release_us
  end

  * highest rst_n between 0.7 V and the rising threshold
  let window = (v(vdd) ge 0.7) and (time lt crossing_time)
  let share = window*v(rst_n)/(v(vdd) + 1 - window)
  let held = 100*vecmax(share)
  if held gt $held_worst
    set held_worst = $&held
  end

  * rst_n edges from 0.7 V on
  let released = release_margin gt 0
  let awake = v(vdd) ge 0.7
  let count = length(released)
  let changes = (released[1,count-1] - released[0,count-2])*awake[1,count-1]
  let run_edges = mean(abs(changes))*(count-1)
  let edges = $edges_total + run_edges
  set edges_total = $&edges

  * A release counts only as one clean edge that holds to the end of the run.
  let clean = (abs(run_edges - 1) lt 0.5) and (released[count-1] gt 0.5)
  if clean eq 0
    set release_void = 1
  end
end

let release_us = $release_worst
let held_pct = $held_worst
let edges = $edges_total
let vth_rise_v = $vth_rise
let vth_rise_sweep_v = $vth_rise_sweep
print edges vth_rise_v vth_rise_sweep_v
if $rise_inside eq 0
  echo "ramp: rst_n released below the quasi-static window, no held or release figure"
else
  print held_pct
  if $release_void eq 0
    print release_us
  else
    echo "ramp: rst_n did not end released after exactly one release edge, no release figure"
  end
end
.endc

.end
