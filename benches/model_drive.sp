interpolator drive at the core gates and summing nodes
.include $ROOT/circuits/swing_bias.sp
.include $ROOT/circuits/clock_buffer.sp

.param period = {1/1.4e9}
.param edge = 125p

vsupply vdd 0 {vdd}

* swing bias from 100 uA through 1 mohm and vdd - 0.3 v through 10 kohm
ibias 0 bias_current 100u
rbias_source bias_current 0 1meg
vreference reference_source 0 {vdd - 0.3}
rreference reference_source swing_reference 10k
xbias bias_current swing_reference tail_bias bias_n bias_p vdd 0 swing_bias

* quadrature clocks as in the sweep, 300 mV trapezoids from 200 ohm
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

vsign_i sign_i 0 0
vsign_q sign_q 0 0
vunit_0 unit_0 0 0
vunit_1 unit_1 0 0
vunit_2 unit_2 0 0
vunit_3 unit_3 0 0
vunit_4 unit_4 0 0
vunit_5 unit_5 0 0
vunit_6 unit_6 0 0
vunit_7 unit_7 0 0
vunit_8 unit_8 0 0
vunit_9 unit_9 0 0
vunit_10 unit_10 0 0
vunit_11 unit_11 0 0
vunit_12 unit_12 0 0
vunit_13 unit_13 0 0
vunit_14 unit_14 0 0
vunit_15 unit_15 0 0

xdut clock_0 clock_90 clock_180 clock_270 sign_i sign_q
+ unit_0 unit_1 unit_2 unit_3 unit_4 unit_5 unit_6 unit_7
+ unit_8 unit_9 unit_10 unit_11 unit_12 unit_13 unit_14 unit_15
+ tail_bias out_p out_n vdd 0 interpolator

xload out_p out_n load_p load_n tail_bias vdd 0 clock_buffer

.control
set num_threads=1
option noinit
option klu
save source_0 source_180 out_p out_n xdut.i_p xdut.i_n xdut.q_p xdut.q_n xdut.sum_p xdut.sum_n
let supply = @vsupply[dc]

* the start and middle of each quadrant; the last two periods of each run are written on a
* 1 ps grid
foreach code 0 8 16 24 32 40 48 56
  let quadrant = floor($code/16)
  let step = $code - 16*quadrant
  let odd = quadrant - 2*floor(quadrant/2)
  let q_units = step + odd*(16 - 2*step)
  let unit = 0
  dowhile unit lt 16
    let level = supply*(unit lt q_units)
    alter vunit_$&unit dc = $&level
    let unit = unit + 1
  end
  let level = supply*((quadrant eq 1) + (quadrant eq 2))
  alter vsign_i dc = $&level
  let level = supply*(quadrant gt 1)
  alter vsign_q dc = $&level
  tran 1p 4.2n 0 10p
  linearize
  let clock = v(source_0) - v(source_180)
  let drive_i = v(xdut.i_p) - v(xdut.i_n)
  let drive_q = v(xdut.q_p) - v(xdut.q_n)
  let summing = v(xdut.sum_p) - v(xdut.sum_n)
  let output = v(out_p) - v(out_n)
  wrdata model_drive_{$code}.txt clock drive_i drive_q summing output
  destroy all
end
.endc

.end
