limiter noise and gain at 20 mVpp operating point
.include $ROOT/circuits/swing_bias.sp

vsupply vdd 0 {vdd}
vlatch latch_bias 0 {vdd-0.6}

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

* gain at the carrier from the pins, which see half the 1 v across the sources
ac lin 1 1.4e9 1.4e9
let gain = mag(v(out_p) - v(out_n)) / mag(v(rf_p) - v(rf_n))
echo "gain = $&gain" > model_noise.txt
destroy all

* output noise over the limiter's band; the default solver, because klu breaks .noise
noise v(out_p, out_n) vrf_p dec 20 1e6 20e9
setplot noise2
let output_noise = onoise_total
echo "output_noise_v = $&output_noise" >> model_noise.txt
.endc

.end
