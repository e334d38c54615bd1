swing bias servo loop gain
* the loop is unity feedback from swing_reference to the replica, so its gain is H/(1-H)

vdd vdd 0 {vdd}
ibias vdd bias_current 100u
rbias_source bias_current 0 1meg
vreference reference_source 0 dc {vdd-0.3} ac 1
rreference reference_source swing_reference 10k
xdut bias_current swing_reference tail_bias bias_n bias_p vdd 0 swing_bias

* tail gates of the demodulator, about 2400 um at l 0.5
xtails tail_drain tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 m=24 ad=29 as=29 pd=200.6 ps=200.6
vtail_drain tail_drain 0 0.4

.control
set num_threads=1
save vdd xdut.replica swing_reference tail_bias xdut.servo_out
op
print v(tail_bias) v(xdut.servo_out) v(xdut.replica)
let swing_mv = ({vdd} - v(xdut.replica)) * 1000
echo "replica_swing_mv = $&swing_mv"
ac dec 40 1k 10g
let closed = v(xdut.replica) / v(swing_reference)
let loop = closed / (1 - closed)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac dc_gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase when loop_db=0 fall=1
let margin = 180 + phase_at_unity
let unity_mhz = unity_hz / 1e6
echo "phase_margin_deg = $&margin"
echo "unity_mhz = $&unity_mhz"
.endc
.end
