interpolator phase over the 64 codes
.include $ROOT/circuits/swing_bias.sp
.include $ROOT/circuits/cml_buffer.sp

.param period = {1/1.4e9}
.param edge = 125p

vsupply vdd 0 {vdd}

* swing bias from 100 uA through 1 mohm and vdd - 0.3 v through 10 kohm
ibias 0 bias_current 100u
rbias_source bias_current 0 1meg
vreference reference_source 0 {vdd - 0.3}
rreference reference_source swing_reference 10k
xbias bias_current swing_reference tail_bias bias_n bias_p vdd 0 swing_bias

* quadrature clocks, 300 mV trapezoids from 200 ohm, 125 ps ramps for 100 ps 10-90%
* clock_180 and clock_270 start high, so the operating point sits at the clocks' common mode
vclock_0 source_0 0 pulse({vdd-0.3} {vdd} 100p {edge} {edge} {period/2-edge} {period})
vclock_90 source_90 0 pulse({vdd-0.3} {vdd} {100p+period/4} {edge} {edge} {period/2-edge} {period})
vclock_180 source_180 0 pulse({vdd} {vdd-0.3} 100p {edge} {edge} {period/2-edge} {period})
vclock_270 source_270 0 pulse({vdd} {vdd-0.3} {100p+period/4} {edge} {edge} {period/2-edge} {period})
rclock_0 source_0 clock_0 200
rclock_90 source_90 clock_90 200
rclock_180 source_180 clock_180 200
rclock_270 source_270 clock_270 200

* register outputs, set by the loop below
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

* phase detector clock buffer as the load
xload out_p out_n load_p load_n tail_bias vdd 0 cml_buffer

.control
set num_threads=1
option noinit
option klu
save source_0 source_180 out_p out_n load_p load_n xdut.sum_p xdut.sum_n
let supply = @vsupply[dc]
let period = 1/1.4e9
let stop = 4.2n
echo "# code phase_deg load_rise_s load_fall_s" > interpolator_sweep.txt

* decode as the controller does: units below nq on the q side, signs by quadrant
let code = 0
dowhile code lt 64
  let quadrant = floor(code/16)
  let step = code - 16*quadrant
  let odd = quadrant - 2*floor(quadrant/2)
  let nq = step + odd*(16 - 2*step)
  let level = supply*((quadrant eq 1) + (quadrant eq 2))
  alter vsign_i dc = $&level
  let level = supply*(quadrant gt 1)
  alter vsign_q dc = $&level
  let unit = 0
  dowhile unit lt 16
    let level = supply*(unit lt nq)
    alter vunit_$&unit dc = $&level
    let unit = unit + 1
  end

* phase of the first rising crossing after 3.45 ns against the clock crossing before it;
* measure lines go to a file so that only figures reach the log
* the start from the operating point settles slowly at ss_hot: a crossing taken after 2.05 ns
* was still up to 4 degrees off, one after 3.45 ns is within 0.1, so the run is 4.2 ns long
  tran 5p $&stop 0 10p
  let clock = v(source_0) - v(source_180)
  let output = v(out_p) - v(out_n)
  let crossing = -1
  let reference = -1
  meas tran crossing when output=0 rise=1 td=3.45n >> measures.log
  let start = crossing - period - 20p
  meas tran reference when clock=0 rise=1 td=$&start >> measures.log
  let phase = 360*(crossing - reference)/period
  let phase = phase - 360*floor(phase/360)
  if (crossing lt 0) | (reference lt 0)
    let phase = -999
  end

* crossings of the load over the last period and 20 ps more, for its duty cycle
  let load = v(load_p) - v(load_n)
  let window = stop - period - 20p
  let load_rise = -1
  let load_fall = -1
  meas tran load_rise when load=0 rise=1 td=$&window >> measures.log
  meas tran load_fall when load=0 fall=1 td=$&window >> measures.log
  echo "$&code $&phase $&load_rise $&load_fall" >> interpolator_sweep.txt
  destroy $curplot
  let code = code + 1
end

* third harmonic at the summing node, mid-quadrant (code 8)
let unit = 0
dowhile unit lt 16
  let level = supply*(unit lt 8)
  alter vunit_$&unit dc = $&level
  let unit = unit + 1
end
alter vsign_i dc = 0
alter vsign_q dc = 0
tran 5p 3n 0 10p
let summing = v(xdut.sum_p) - v(xdut.sum_n)
fourier 1.4e9 summing >> measures.log
let third_harmonic_pct = 100*fourier11[1][3]/fourier11[1][1]
echo "third_harmonic_pct = $&third_harmonic_pct"
echo "third_harmonic_pct $&third_harmonic_pct" >> interpolator_sweep.txt
.endc

.end
