interpolator phase over the 64 codes
.include $ROOT/circuits/swing_bias.sp
.include $ROOT/circuits/clock_buffer.sp

.param period = {1/1.4e9}
.param edge = 125p
* each code is held for one controller period, so the output coupling is judged at the rate
* at which the loop steps the code
.param hold = {8*period}
.param preamble = {4*period}
.param jump = 60p
.param register_edge = 30p
.func start(code) {preamble + code*hold}

vsupply vdd 0 {vdd}

* swing bias from 100 uA through 1 mohm and vdd - 0.3 v through 10 kohm
ibias 0 bias_current 100u
rbias_source bias_current 0 1meg
vreference reference_source 0 {vdd - 0.3}
rreference reference_source swing_reference 10k
xbias bias_current swing_reference tail_bias bias_n bias_p vdd 0 swing_bias

* quadrature clocks, 300 mV trapezoids from 200 ohm, 125 ps ramps for 100 ps 10-90%
* each pair is held at its common mode until the middle of its first high phase, so that the
* output coupling starts empty and takes no charge from the first cycles
.param delay = 100p
.param release = {delay + period/4 + edge/4}
vclock_0 source_0 hold_0 pulse({vdd-0.3} {vdd} {delay} {edge} {edge} {period/2-edge} {period})
vclock_90 source_90 hold_90 pulse({vdd-0.3} {vdd} {delay+period/4} {edge} {edge} {period/2-edge} {period})
vclock_180 source_180 hold_180 pulse({vdd} {vdd-0.3} {delay} {edge} {edge} {period/2-edge} {period})
vclock_270 source_270 hold_270 pulse({vdd} {vdd-0.3} {delay+period/4} {edge} {edge} {period/2-edge} {period})
vhold_0 hold_0 0 pwl(0 0.15 {delay} 0.15 {delay+edge} -0.15 {release} -0.15 {release+edge/2} 0)
vhold_90 hold_90 0 pwl(0 0.15 {delay+period/4} 0.15 {delay+period/4+edge} -0.15 {release+period/4} -0.15
+ {release+period/4+edge/2} 0)
vhold_180 hold_180 0 pwl(0 -0.15 {delay} -0.15 {delay+edge} 0.15 {release} 0.15 {release+edge/2} 0)
vhold_270 hold_270 0 pwl(0 -0.15 {delay+period/4} -0.15 {delay+period/4+edge} 0.15 {release+period/4} 0.15
+ {release+period/4+edge/2} 0)
rclock_0 source_0 clock_0 200
rclock_90 source_90 clock_90 200
rclock_180 source_180 clock_180 200
rclock_270 source_270 clock_270 200

* register outputs, code 16 for the operating point, code 0 before the clocks start, then
* codes 0 to 63, each for one hold, so that every unit moves and every parked pair changes at
* the first step. A jump of half a cycle while the clocks run would kick the output coupling.
* sign_i is high in quadrants 1 and 2, sign_q in quadrants 2 and 3
vsign_i sign_i 0 pwl(0 {vdd} {jump} {vdd} {jump+register_edge} 0
+ {start(16)} 0 {start(16)+register_edge} {vdd} {start(48)} {vdd} {start(48)+register_edge} 0)
vsign_q sign_q 0 pwl(0 0 {start(32)} 0 {start(32)+register_edge} {vdd})

* unit k is on the q side below nq, so high over codes k+1..31-k and 33+k..63-k
.subckt register_unit unit k=0
vunit unit 0 pwl(0 {vdd} {jump} {vdd} {jump+register_edge} 0
+ {start(k+1)} 0 {start(k+1)+register_edge} {vdd}
+ {start(32-k)} {vdd} {start(32-k)+register_edge} 0
+ {start(33+k)} 0 {start(33+k)+register_edge} {vdd}
+ {start(64-k)} {vdd} {start(64-k)+register_edge} 0)
.ends
xunit_0 unit_0 register_unit k=0
xunit_1 unit_1 register_unit k=1
xunit_2 unit_2 register_unit k=2
xunit_3 unit_3 register_unit k=3
xunit_4 unit_4 register_unit k=4
xunit_5 unit_5 register_unit k=5
xunit_6 unit_6 register_unit k=6
xunit_7 unit_7 register_unit k=7
xunit_8 unit_8 register_unit k=8
xunit_9 unit_9 register_unit k=9
xunit_10 unit_10 register_unit k=10
xunit_11 unit_11 register_unit k=11
xunit_12 unit_12 register_unit k=12
xunit_13 unit_13 register_unit k=13
xunit_14 unit_14 register_unit k=14
xunit_15 unit_15 register_unit k=15

xdut clock_0 clock_90 clock_180 clock_270 sign_i sign_q
+ unit_0 unit_1 unit_2 unit_3 unit_4 unit_5 unit_6 unit_7
+ unit_8 unit_9 unit_10 unit_11 unit_12 unit_13 unit_14 unit_15
+ tail_bias out_p out_n vdd 0 interpolator

* phase detector clock buffer as the load
xload out_p out_n load_p load_n tail_bias vdd 0 clock_buffer

.csparam hold = {hold}
.csparam preamble = {preamble}

.control
set num_threads=1
option noinit
option klu
save source_0 source_180 out_p out_n load_p load_n
let supply = @vsupply[dc]
let period = 1/1.4e9
let stop = preamble + 64*hold
tran 5p $&stop 0 10p
let clock = v(source_0) - v(source_180)
let output = v(out_p) - v(out_n)
let load = v(load_p) - v(load_n)
echo "# code phase_deg load_rise_s load_fall_s" > interpolator_sweep.txt

* measure lines go to a file so that only figures reach the log
let code = 0
dowhile code lt 64
  let begin = preamble + code*hold
  let end = begin + hold

* phase of the rising crossing in the last period of the hold against the clock crossing before it,
* and the load's crossings over that period and 20 ps more; the search starts the 20 ps early
* because meas skips a crossing whose first point is before td, and td is written with six digits
  let window = end - period - 20p
  let crossing = -1
  let reference = -1
  meas tran crossing when output=0 rise=1 td=$&window >> measures.log
  let search = crossing - period - 20p
  meas tran reference when clock=0 rise=1 td=$&search >> measures.log
  let phase = 360*(crossing - reference)/period
  let phase = phase - 360*floor(phase/360)
  if (crossing lt 0) | (crossing gt end) | (reference lt 0)
    let phase = -999
  end

* load crossings from the start of the hold; one after the hold belongs to the next code
  let load_rise = -1
  let load_fall = -1
  meas tran load_rise when load=0 rise=1 td=$&window >> measures.log
  meas tran load_fall when load=0 fall=1 td=$&window >> measures.log
  if (load_rise gt 0) & (load_rise lt end)
    let load_rise = load_rise - begin
  else
    let load_rise = -1
  end
  if (load_fall gt 0) & (load_fall lt end)
    let load_fall = load_fall - begin
  else
    let load_fall = -1
  end
  echo "$&code $&phase $&load_rise $&load_fall" >> interpolator_sweep.txt
  let code = code + 1
end
destroy $curplot

* third harmonic at the summing node, mid-quadrant (code 8); from balanced clocks the first
* edges are half size, and the harmonic is within 0.01% of its final value only after 4.5 ns
save xdut.sum_p xdut.sum_n
alter @vsign_i[pwl] = [ 0 0 1 0 ]
alter @vsign_q[pwl] = [ 0 0 1 0 ]
let unit = 0
dowhile unit lt 16
  let level = supply*(unit lt 8)
  set device = "v.xunit_$&unit"
  alter @{$device}.vunit[pwl] = [ 0 $&level 1 $&level ]
  let unit = unit + 1
end
tran 5p 6n 0 10p
let summing = v(xdut.sum_p) - v(xdut.sum_n)
fourier 1.4e9 summing >> measures.log
let third_harmonic_pct = 100*fourier11[1][3]/fourier11[1][1]
echo "third_harmonic_pct = $&third_harmonic_pct"
echo "third_harmonic_pct $&third_harmonic_pct" >> interpolator_sweep.txt
.endc

.end
