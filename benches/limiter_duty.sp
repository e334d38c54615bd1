limiter duty cycle at 20 mVpp as the detector latches take it
.include $ROOT/circuits/phase_detector.sp

.param pin_vpp=0.02
.param carrier=1.4e9
.param period={1/carrier}
.param edge=125p
.param slide_cycles=72
.param clock_period={period*(1 + 1/slide_cycles)}

vsupply vdd 0 {vdd}
vsense vdd vdd_limiter 0

* tail bias from the swing bias, as in the demodulator
ibias 0 bias_current 100u
rbias_source bias_current 0 1meg
vreference reference_source 0 {vdd - 0.3}
rreference reference_source swing_reference 10k
xbias bias_current swing_reference tail_bias bias_n bias_p vdd 0 swing_bias

* carrier from 2 x 50 ohm, pin_vpp across the terminated pins
vrf_p source_p 0 sin({vdd/2} {pin_vpp/2} {carrier})
vrf_n source_n 0 sin({vdd/2} {-pin_vpp/2} {carrier})
rsource_p source_p rf_p 50
rsource_n source_n rf_n 50

xdut rf_p rf_n out_p out_n tail_bias vdd_limiter 0 limiter

* edge and data clocks, 300 mV trapezoids from 200 ohm
* Their period is longer than the carrier's by one part in slide_cycles, so every latch samples
* the carrier at a phase that moves once across it in slide_cycles clock periods.
vedge_p edge_source_p 0 pulse({vdd-0.3} {vdd} 0 {edge} {edge} {clock_period/2-edge} {clock_period})
vedge_n edge_source_n 0 pulse({vdd} {vdd-0.3} 0 {edge} {edge} {clock_period/2-edge} {clock_period})
vdata_p data_source_p 0 pulse({vdd-0.3} {vdd} {clock_period/4} {edge} {edge} {clock_period/2-edge} {clock_period})
vdata_n data_source_n 0 pulse({vdd} {vdd-0.3} {clock_period/4} {edge} {edge} {clock_period/2-edge} {clock_period})
redge_p edge_source_p edge_clock_p 200
redge_n edge_source_n edge_clock_n 200
rdata_p data_source_p data_clock_p 200
rdata_n data_source_n data_clock_n 200

xdetector out_p out_n edge_clock_p edge_clock_n data_clock_p data_clock_n tail_bias
+ rise_data_p rise_data_n rise_late_p rise_late_n late_full_p late_full_n demod_p demod_n vdd 0 phase_detector

* wire loads as in the demodulator
cwire_limited_p out_p 0 15f
cwire_limited_n out_n 0 15f
cwire_edge_p edge_clock_p 0 20f
cwire_edge_n edge_clock_n 0 20f
cwire_data_p data_clock_p 0 20f
cwire_data_n data_clock_n 0 20f

.control
set num_threads=1
option klu
save out_p out_n vsense#branch xdetector.edge_p xdetector.edge_n xdetector.clock_p xdetector.clock_n
+ xdetector.edge_rise_p xdetector.edge_rise_n xdetector.edge_fall_p xdetector.edge_fall_n
+ xdetector.peak_rise_p xdetector.peak_rise_n xdetector.peak_fall_p xdetector.peak_fall_n
let period = 1/1.4e9
let edge = 125e-12
* cycles must equal slide_cycles above
let cycles = 72
let clock_period = period * (1 + 1/cycles)
let settled = 40e-9
let first = ceil(settled / clock_period)
let run_end = (first + cycles + 3) * clock_period

* a 10 ps step moves no figure by more than 0.05 degrees from a 5 ps one
tran 1p $&run_end 0 10p
let difference = v(out_p) - v(out_n)
let edge_clock = v(xdetector.edge_p) - v(xdetector.edge_n)
let data_clock = v(xdetector.clock_p) - v(xdetector.clock_n)
let edge_rise = v(xdetector.edge_rise_p) - v(xdetector.edge_rise_n)
let edge_fall = v(xdetector.edge_fall_p) - v(xdetector.edge_fall_n)
let peak_rise = v(xdetector.peak_rise_p) - v(xdetector.peak_rise_n)
let peak_fall = v(xdetector.peak_fall_p) - v(xdetector.peak_fall_n)

* each latch's decisions over one slide
* A latch turns positive where its sampling phase passes the rising crossing that it sees and
* negative at the falling one, so its own offset, kickback and regeneration are in the duty
* cycle between the two. The edge latches are read in mid-hold, where DETFF3 takes SI, and the
* peak latches at the end of hold, where the data slave closes.
set latches = ( edge_rise peak_rise edge_fall peak_fall )
set clocks = ( edge_clock data_clock edge_clock data_clock )
set holds = ( rise rise fall fall )
set shifts = ( 0 0.25 0.5 0.75 )
set reads = ( 0.5 0.95 0.5 0.95 )
let duty_error_deg = 0
let j = 1
foreach latch $latches
  set clock = $clocks[$&j]
  set hold = $holds[$&j]
  let shift = $shifts[$&j]
  let read = $reads[$&j]
  let instant = (first + shift) * clock_period + edge/2
  meas tran hold_start when $clock=0 $hold=1 td=$&instant > /dev/null
  let buffer_delay = hold_start - instant
  let found_up = 0
  let found_down = 0
  let k = 0
  while k <= cycles + 1
    let instant = (first + k + shift) * clock_period + edge/2
    let sample = instant + buffer_delay + read * clock_period/2
    meas tran decision find $latch at=$&sample > /dev/null
    let phase = 360 * ((first + k + shift) * (clock_period - period) + shift * period + edge/2) / period
    if k gt 0
      if previous lt 0 & decision ge 0 & found_up eq 0
        let up = previous_phase + (phase - previous_phase) * previous / (previous - decision)
        let found_up = 1
      end
      if previous ge 0 & decision lt 0 & found_down eq 0
        let down = previous_phase + (phase - previous_phase) * previous / (previous - decision)
        let found_down = 1
      end
    end
    let previous = decision
    let previous_phase = phase
    let k = k + 1
  end
  let positive_deg = down - up
  let positive_deg = positive_deg - 360 * floor(positive_deg / 360)
  let duty = abs(positive_deg - 180)
  echo "duty_error_{$latch}_deg = $&duty"
  if duty gt duty_error_deg
    let duty_error_deg = duty
  end
  let j = j + 1
end
echo "duty_error_deg = $&duty_error_deg"

* the limiter's own zero crossings, ten carrier cycles from the start of the slide
meas tran first_rise when difference=0 rise=1 td=$&settled > /dev/null
let start = first_rise - 20p
let positive = 0
let k = 1
while k <= 10
  meas tran rise_k when difference=0 rise=$&k td=$&start > /dev/null
  meas tran fall_k when difference=0 fall=$&k td=$&start > /dev/null
  let positive = positive + fall_k - rise_k
  let k = k + 1
end
meas tran last_rise when difference=0 rise=$&k td=$&start > /dev/null
let cycle = (last_rise - first_rise) / 10
let limiter_error = abs(360 * positive / (10 * cycle) - 180)
echo "duty_error_limiter_deg = $&limiter_error"

meas tran high max v(out_p) from=$&first_rise to=$&last_rise > /dev/null
meas tran low min v(out_p) from=$&first_rise to=$&last_rise > /dev/null
meas tran supply avg vsense#branch from=$&first_rise to=$&last_rise > /dev/null
let swing_mv = 1000 * (high - low)
let supply_ma = 1000 * supply
let period_ps = 1e12 * cycle
echo "swing_mv = $&swing_mv"
echo "supply_ma = $&supply_ma"
echo "period_ps = $&period_ps"
.endc
.end
