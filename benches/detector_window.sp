detector capture window with both clocks' high times long and short

.param carrier=1.4e9
.param period={1/carrier}
.param bit={9/(4*carrier)}
.param pin_vpp=0.05
.param edge=125p

vsupply vdd 0 {vdd}

* swing bias from 100 uA through 1 mohm and vdd - 0.3 v through 10 kohm
ibias 0 bias_current 100u
rbias_source bias_current 0 1meg
vreference reference_source 0 {vdd - 0.3}
rreference reference_source swing_reference 10k
xbias bias_current swing_reference tail_bias bias_n bias_p vdd 0 swing_bias

* bpsk carrier, 100 ps phase flips, from 2 x 50 ohm with pin_vpp across the pins
vpattern pattern 0 pwl(0 1 {5*bit-50p} 1 {5*bit+50p} -1 {6*bit-50p} -1 {6*bit+50p} 1 {7*bit-50p} 1
+ {7*bit+50p} -1 {9*bit-50p} -1 {9*bit+50p} 1 {11*bit-50p} 1 {11*bit+50p} -1 {12*bit-50p} -1
+ {12*bit+50p} 1 {15*bit-50p} 1 {15*bit+50p} -1)
brf_p source_p 0 v={vdd/2 + pin_vpp/2*sin(2*pi*carrier*time)*v(pattern)}
brf_n source_n 0 v={vdd/2 - pin_vpp/2*sin(2*pi*carrier*time)*v(pattern)}
rsource_p source_p rf_p 50
rsource_n source_n rf_n 50

* edge and data clocks, 300 mV trapezoids from 200 ohm, 125 ps ramps for 100 ps 10-90%;
* the loop below moves them to each sampling offset and sets their high times
vedge_p edge_source_p 0 pulse({vdd-0.3} {vdd} 0 {edge} {edge} {period/2-edge} {period})
vedge_n edge_source_n 0 pulse({vdd} {vdd-0.3} 0 {edge} {edge} {period/2-edge} {period})
vdata_p data_source_p 0 pulse({vdd-0.3} {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
vdata_n data_source_n 0 pulse({vdd} {vdd-0.3} {period/4} {edge} {edge} {period/2-edge} {period})
redge_p edge_source_p edge_clock_p 200
redge_n edge_source_n edge_clock_n 200
rdata_p data_source_p data_clock_p 200
rdata_n data_source_n data_clock_n 200

xlimiter rf_p rf_n data_p data_n tail_bias vdd 0 limiter

.include $ROOT/circuits/phase_detector.sp
xdetector data_p data_n edge_clock_p edge_clock_n data_clock_p data_clock_n tail_bias
+ rise_data_p rise_data_n rise_late_p rise_late_n late_full_p late_full_n demod_p demod_n vdd 0 phase_detector

* cml_to_cmos stand-in on each tap, input pair and source followers
xdata_pair_p vdd rise_data_p data_pair 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdata_pair_n vdd rise_data_n data_pair 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdata_pair_tail data_pair tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdata_follower_p vdd rise_data_p data_follower_p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdata_follower_n vdd rise_data_n data_follower_n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdata_sink_p data_follower_p tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdata_sink_n data_follower_n tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlate_pair_p vdd rise_late_p late_pair 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_pair_n vdd rise_late_n late_pair 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_pair_tail late_pair tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlate_follower_p vdd rise_late_p late_follower_p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_follower_n vdd rise_late_n late_follower_n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_sink_p late_follower_p tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlate_sink_n late_follower_n tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
option klu
option xtrtol=7
set wr_singlescale
set wr_vecnames
save pattern data_p data_n late_full_p late_full_n xdetector.edge_p xdetector.edge_n xdetector.clock_p
+ xdetector.clock_n xdetector.si_p xdetector.si_n xdetector.sq_p xdetector.sq_n xdetector.sq_shift_p
+ xdetector.sq_shift_n
let period = 1/1.4e9
let half = period/2
let edge = 125e-12
let low = @vsupply[dc] - 0.3
let high = @vsupply[dc]

* lock search with balanced clocks, as in detector_sign
tran 1p 7n 0 100p
let carrier_difference = v(data_p) - v(data_n)
let clock_difference = v(xdetector.edge_p) - v(xdetector.edge_n)
meas tran carrier_cross when carrier_difference=0 cross=1 td=5n > /dev/null
meas tran clock_cross when clock_difference=0 rise=1 td=5n > /dev/null
let limiter_delay = carrier_cross - half*floor(carrier_cross/half)
let buffer_delay = clock_cross - edge/2 - period*floor((clock_cross - edge/2)/period)
let misalignment = clock_cross - carrier_cross
let misalignment = misalignment - half*floor(misalignment/half + 0.5)
let lock_delay = 0 - misalignment
set lock_delay = $&lock_delay
let limiter_delay_ps = 1e12*limiter_delay
let buffer_delay_ps = 1e12*buffer_delay
echo "limiter_delay_ps = $&limiter_delay_ps"
echo "clock_buffer_delay_ps = $&buffer_delay_ps"

* both high times long, then both short, the signs that narrow DETFF3's window. every edge
* moves by half the error, so each clock stays centred on the balanced lock, midway between
* the lock points of its rising and falling edges.
foreach high_error 9.54 -9.54
  foreach offset 15 30 45 60 75 -15 -30 -45 -60 -75
    let stretch = ($high_error)*period/360
    let delay = $lock_delay + ($offset)*period/360 - stretch/2
    let delay = delay - period*floor(delay/period)
    let quarter = delay + period/4
    let width = half - edge + stretch
    alter @vedge_p[pulse] = [ $&low $&high $&delay $&edge $&edge $&width $&period ]
    alter @vedge_n[pulse] = [ $&high $&low $&delay $&edge $&edge $&width $&period ]
    alter @vdata_p[pulse] = [ $&low $&high $&quarter $&edge $&edge $&width $&period ]
    alter @vdata_n[pulse] = [ $&high $&low $&quarter $&edge $&edge $&width $&period ]
    tran 1p 16n 3.5n 100p
    let edge_clock = v(xdetector.edge_p) - v(xdetector.edge_n)
    let data_clock = v(xdetector.clock_p) - v(xdetector.clock_n)
    let si = v(xdetector.si_p) - v(xdetector.si_n)
    let sq = v(xdetector.sq_p) - v(xdetector.sq_n)
    let sq_shift = v(xdetector.sq_shift_p) - v(xdetector.sq_shift_n)
    let late_full = v(late_full_p) - v(late_full_n)
    wrdata detector_window_{$high_error}_{$offset}.txt pattern edge_clock data_clock si sq sq_shift late_full
  end
end
.endc
.end
