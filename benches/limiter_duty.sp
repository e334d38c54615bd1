limiter duty cycle at 20 mVpp

.param pin_vpp=0.02
.param carrier=1.4e9

vsupply vdd 0 {vdd}
vsense vdd vdd_limiter 0
vlatch latch_bias 0 {vdd-0.6}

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
save out_p out_n vsense#branch
tran 1p 50n 0 2p
let difference = v(out_p) - v(out_n)

* ten carrier cycles after the coupling networks have settled
meas tran first_rise when difference=0 rise=1 td=40n > /dev/null
let start = first_rise - 20p
let positive = 0
let cycles = 10
let k = 1
while k <= cycles
  meas tran rise_k when difference=0 rise=$&k td=$&start > /dev/null
  meas tran fall_k when difference=0 fall=$&k td=$&start > /dev/null
  let positive = positive + fall_k - rise_k
  let k = k + 1
end
meas tran last_rise when difference=0 rise=$&k td=$&start > /dev/null
let period = (last_rise - first_rise) / cycles
let duty_error_deg = abs(360 * positive / (cycles * period) - 180)
meas tran high max v(out_p) from=$&first_rise to=$&last_rise > /dev/null
meas tran low min v(out_p) from=$&first_rise to=$&last_rise > /dev/null
meas tran supply avg vsense#branch from=$&first_rise to=$&last_rise > /dev/null
let swing_mv = 1000 * (high - low)
let supply_ma = 1000 * supply
let period_ps = 1e12 * period
echo "duty_error_deg = $&duty_error_deg"
echo "swing_mv = $&swing_mv"
echo "supply_ma = $&supply_ma"
echo "period_ps = $&period_ps"
.endc
.end
