converter pulse widths into a kit flip-flop

.param bit={1/1.4e9}
.param edge=60p
.param start=2n
.param high={vdd}
.param low={vdd-0.3}
.csparam supply_voltage={vdd}
.csparam bit_time={bit}
.csparam start_time={start}

vsupply vdd 0 {vdd}
vsense vdd vdd_converter 0

* bias from the swing bias block
ibias 0 bias_current 100u
rbias_source bias_current 0 1meg
vswing swing_source 0 {vdd-0.3}
rswing swing_source swing_reference 10k
xbias bias_current swing_reference tail_bias bias_n bias_p vdd 0 swing_bias

* cml tap, 300 mV from 500 ohm, 60 ps edges
* bit 6 is an isolated one and bit 19 an isolated zero, between runs of six
vtap_p tap_p 0 pwl(0 {low} {start+6*bit} {low} {start+6*bit+edge} {high} {start+7*bit} {high}
+ {start+7*bit+edge} {low} {start+13*bit} {low} {start+13*bit+edge} {high} {start+19*bit} {high}
+ {start+19*bit+edge} {low} {start+20*bit} {low} {start+20*bit+edge} {high} {start+26*bit} {high}
+ {start+26*bit+edge} {low})
vtap_n tap_n 0 pwl(0 {high} {start+6*bit} {high} {start+6*bit+edge} {low} {start+7*bit} {low}
+ {start+7*bit+edge} {high} {start+13*bit} {high} {start+13*bit+edge} {low} {start+19*bit} {low}
+ {start+19*bit+edge} {high} {start+20*bit} {high} {start+20*bit+edge} {low} {start+26*bit} {low}
+ {start+26*bit+edge} {high})
rtap_p tap_p in_p 500
rtap_n tap_n in_n 500

xdut in_p in_n bias_n bias_p out vdd_converter 0 cml_to_cmos

* 50 um of wire and the flip-flop, clocked at 175 MHz
rwire out d 45
cwire_near out 0 5f
cwire_far d 0 5f
vclock clock_source 0 pulse(0 {vdd} {start+bit/2} {edge} {edge} {4*bit-edge} {8*bit})
rclock clock_source clock 100
xflop clock d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save in_p in_n out vsense#branch
tran 1p 26n 0 2p
let difference = v(in_p) - v(in_n)
let half = supply_voltage / 2
let bit = bit_time
let t0 = start_time

* each output edge is looked for within 1.5 bits of its input edge; a missing one stays at -1
let edges = vector(6)
let edges[0] = 6
let edges[1] = 7
let edges[2] = 13
let edges[3] = 19
let edges[4] = 20
let edges[5] = 26
let rising = vector(6)
let rising[0] = 1
let rising[1] = 0
let rising[2] = 1
let rising[3] = 0
let rising[4] = 1
let rising[5] = 0
let input_time = vector(6) * 0 - 1
let output_time = vector(6) * 0 - 1
let k = 0
while k < 6
  let window_start = t0 + edges[k] * bit - bit / 2
  let window_end = t0 + edges[k] * bit + 1.5 * bit
  let crossing_in = -1
  let crossing_out = -1
  if rising[k] > 0
    meas tran crossing_in when difference=0 rise=1 from=$&window_start to=$&window_end > /dev/null
  else
    meas tran crossing_in when difference=0 fall=1 from=$&window_start to=$&window_end > /dev/null
  end
  let window_start = crossing_in
  if rising[k] > 0
    meas tran crossing_out when v(out)=$&half rise=1 from=$&window_start to=$&window_end > /dev/null
  else
    meas tran crossing_out when v(out)=$&half fall=1 from=$&window_start to=$&window_end > /dev/null
  end
  if crossing_in > 0
    let input_time[k] = crossing_in
  end
  if crossing_in > 0 & crossing_out > crossing_in
    let output_time[k] = crossing_out
  end
  let k = k + 1
end

let missing_edges = 0
let delay = 0
let k = 0
while k < 6
  if output_time[k] < 0
    let missing_edges = missing_edges + 1
  else
    let delay = max(delay, output_time[k] - input_time[k])
  end
  let k = k + 1
end

let pulse_high_ps = 0
let pulse_low_ps = 0
if output_time[0] > 0 & output_time[1] > 0
  let pulse_high_ps = 1e12 * (output_time[1] - output_time[0])
end
if output_time[3] > 0 & output_time[4] > 0
  let pulse_low_ps = 1e12 * (output_time[4] - output_time[3])
end
let delay_ps = 1e12 * delay
if missing_edges > 0
  let delay_ps = 1e6
end

let end_time = t0 + 32 * bit
let supply = 1
meas tran supply avg vsense#branch from=$&t0 to=$&end_time > /dev/null
let supply_ua = 1e6 * supply

echo "pulse_high_ps = $&pulse_high_ps"
echo "pulse_low_ps = $&pulse_low_ps"
echo "delay_ps = $&delay_ps"
echo "supply_ua = $&supply_ua"
echo "missing_edges = $&missing_edges"
.endc
.end
