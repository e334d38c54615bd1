limiter small-signal gain

vsupply vdd 0 {vdd}
vlatch latch_bias 0 {vdd-0.6}

* tail bias, 100 uA into a diode at tail density
ibias vdd tail_bias 100u
xdiode tail_bias tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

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
save rf_p rf_n out_p out_n
ac dec 50 1e6 20e9
let gain = db(v(out_p)-v(out_n)) - db(v(rf_p)-v(rf_n))
meas ac gain_db find gain at=1.4e9
meas ac peak_db max gain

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
