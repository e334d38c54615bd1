limiter small-signal gain

vsupply vdd 0 {vdd}
vlatch latch_bias 0 {vdd-0.6}

* The tail bias comes from the swing bias, as in the demodulator, because the replica
* servo moves the tail current with the load resistors at the passives corners.
ibias 0 bias_current 100u
rbias_source bias_current 0 1meg
vreference reference_source 0 {vdd - 0.3}
rreference reference_source swing_reference 10k
xbias bias_current swing_reference tail_bias bias_n bias_p vdd 0 swing_bias

* 2 x 50 ohm source
vrf_p source_p 0 dc {vdd/2} ac 0.5
vrf_n source_n 0 dc {vdd/2} ac -0.5
rsource_p source_p rf_p 50
rsource_n source_n rf_n 50

xdut rf_p rf_n out_p out_n tail_bias vdd 0 limiter

* stand-in for four latch data pairs on each output
xload_p1 latch_bias out_p latch_bias 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_p2 latch_bias out_p latch_bias 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_p3 latch_bias out_p latch_bias 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_p4 latch_bias out_p latch_bias 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_n1 latch_bias out_n latch_bias 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_n2 latch_bias out_n latch_bias 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_n3 latch_bias out_n latch_bias 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_n4 latch_bias out_n latch_bias 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

* boost pair loop gain at the operating point
* Each side is the cross device's gm over its drain node's load and output conductance.
* The load is read as current over voltage, because the kit's poly resistors apply their
* temperature coefficient in the model and the instance value stays nominal.
op
let loop_gain = 0
set outputs = ( xdut.first xdut.second out )
let k = 1
foreach output $outputs
  set stage = $&k
  let load_p = @r.xdut.xload{$stage}_p.rbody[i] / (v(vdd) - v({$output}_p))
  let load_n = @r.xdut.xload{$stage}_n.rbody[i] / (v(vdd) - v({$output}_n))
  let node_p = load_p + @m.xdut.xm{$stage}_n.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xx{$stage}_n.msky130_fd_pr__nfet_01v8[gds]
  let node_n = load_n + @m.xdut.xm{$stage}_p.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xx{$stage}_p.msky130_fd_pr__nfet_01v8[gds]
  let side_p = @m.xdut.xx{$stage}_n.msky130_fd_pr__nfet_01v8[gm] / node_p
  let side_n = @m.xdut.xx{$stage}_p.msky130_fd_pr__nfet_01v8[gm] / node_n
  let stage_loop_gain = sqrt(side_p * side_n)
  echo "loop_gain_$stage = $&stage_loop_gain"
  if stage_loop_gain gt loop_gain
    let loop_gain = stage_loop_gain
  end
  let k = k + 1
end
echo "boost_loop_gain = $&loop_gain"

* gain from the pins
save rf_p rf_n out_p out_n
ac dec 50 1e6 20e9
let gain = db(v(out_p)-v(out_n)) - db(v(rf_p)-v(rf_n))
wrdata limiter_gain.txt gain
meas ac gain_db find gain at=1.4e9
meas ac peak_db max gain
let tilt_db = peak_db - gain_db
echo "tilt_db = $&tilt_db"

* -3 dB points from the peak
let edge = peak_db - 3
meas ac high_corner when gain=edge fall=last > /dev/null
meas ac low_corner when gain=edge rise=1 > /dev/null
let bandwidth_ghz = high_corner / 1e9
let low_corner_mhz = low_corner / 1e6
echo "bandwidth_ghz = $&bandwidth_ghz"
echo "low_corner_mhz = $&low_corner_mhz"
.endc
.end
