swing bias start-up from a dead supply
* supply, reference current and swing reference ramp together from zero in 10 us

vdd vdd 0 pwl(0 0 10u {vdd})
ibias 0 bias_current pwl(0 0 10u 100u)
rbias_source bias_current 0 1meg
vreference reference_source 0 pwl(0 0 10u {vdd-0.3})
rreference reference_source swing_reference 10k
xdut bias_current swing_reference tail_bias bias_n bias_p vdd 0 swing_bias

* tail gates of the demodulator, about 2400 um at l 0.5
xtails tail_drain tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 m=24 ad=29 as=29 pd=200.6 ps=200.6
rtail_drain vdd tail_drain 2k

.control
set num_threads=1
save vdd xdut.replica tail_bias
tran 5n 14u 0 5n uic
let swing = v(vdd) - v(xdut.replica)
meas tran final_swing find swing at=14u
let outside = (abs(swing - final_swing) gt 0.02 * final_swing) and (time gt 10u)
let last_outside = vecmax(outside * time)
let settle = last_outside - 10u
if settle lt 0
  let settle = 0
end
let settle_us = settle * 1e6
let final_swing_mv = final_swing * 1000
echo "settle_us = $&settle_us"
echo "final_swing_mv = $&final_swing_mv"
.endc
.end
