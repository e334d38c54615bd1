interpolator unit currents from operating points
.include $ROOT/circuits/swing_bias.sp
.include $ROOT/circuits/clock_buffer.sp

.param drive = 0.06

vsupply vdd 0 {vdd}

* swing bias from 100 uA through 1 mohm and vdd - 0.3 v through 10 kohm
ibias 0 bias_current 100u
rbias_source bias_current 0 1meg
vreference reference_source 0 {vdd - 0.3}
rreference reference_source swing_reference 10k
xbias bias_current swing_reference tail_bias bias_n bias_p vdd 0 swing_bias

* i clocks held apart by the drive, q clocks at the common mode, so that only units on the
* i side move the summing nodes
vclock_0 source_0 0 {vdd - 0.15 + drive/2}
vclock_180 source_180 0 {vdd - 0.15 - drive/2}
vclock_90 source_90 0 {vdd - 0.15}
vclock_270 source_270 0 {vdd - 0.15}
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
let supply = @vsupply[dc]
let drive = 0.06
let common = supply - 0.15
echo "# polarity q_units summing_v" > model_units.txt

* units below q_units on the q side, as the controller's thermometer; both drive polarities,
* so that the pairs' offsets cancel in the difference
foreach polarity 1 -1
  let level = common + $polarity*drive/2
  alter vclock_0 dc = $&level
  let level = common - $polarity*drive/2
  alter vclock_180 dc = $&level
  let q_units = 0
  dowhile q_units le 16
    let unit = 0
    dowhile unit lt 16
      let level = supply*(unit lt q_units)
      alter vunit_$&unit dc = $&level
      let unit = unit + 1
    end
    op
    let summing = v(xdut.sum_p) - v(xdut.sum_n)
    echo "$polarity $&q_units $&summing" >> model_units.txt
    destroy $curplot
    let q_units = q_units + 1
  end
end
.endc

.end
