whole demodulator from reset at 50 mvpp
.include $ROOT/circuits/phase_detector.sp
.include $ROOT/circuits/demodulator.sp

.param input_vpp = 0.05
.param carrier = 1.4e9
.param period = {1 / carrier}
.param bit_period = {9 / (4 * carrier)}
.param carrier_phase = 90
.param preset_code = 0
.param preset_until = 0
.param reset_until = 20n

* supplies, the demodulator alone on vdd_core
vcore vdd_core 0 {vdd}
vbench vdd 0 {vdd}

* bit clock, prbs 2^7-1 from the bench logic below
vbit bit_clock 0 pulse(0 {vdd} {bit_period / 2} 50p 50p {bit_period / 2 - 50p} {bit_period})
aprbs_out [prbs_d] [data_level] data_out
.model data_out dac_bridge(out_low=-1 out_high=1 t_rise=100p t_fall=100p)

* bpsk carrier from 2 x 50 ohm, amplitude stated across the pins
brf_p rf_source_p 0 v = {input_vpp / 2} * v(data_level) * sin(2 * pi * {carrier} * time + {carrier_phase} * pi / 180)
brf_n rf_source_n 0 v = {-input_vpp / 2} * v(data_level) * sin(2 * pi * {carrier} * time + {carrier_phase} * pi / 180)
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50

* quadrature clocks, 300 mv at vdd - 0.15 v, through 200 ohm
vclock_0 clock_source_0 0 pulse({vdd - 0.3} {vdd} 0 125p 125p {period / 2 - 125p} {period})
vclock_90 clock_source_90 0 pulse({vdd - 0.3} {vdd} {period / 4} 125p 125p {period / 2 - 125p} {period})
vclock_180 clock_source_180 0 pulse({vdd - 0.3} {vdd} {period / 2} 125p 125p {period / 2 - 125p} {period})
vclock_270 clock_source_270 0 pulse({vdd - 0.3} {vdd} {3 * period / 4} 125p 125p {period / 2 - 125p} {period})
rclock_0 clock_source_0 clock_0 200
rclock_90 clock_source_90 clock_90 200
rclock_180 clock_source_180 clock_180 200
rclock_270 clock_source_270 clock_270 200

* bias current from 1 mohm, swing reference through 10 kohm
ibias 0 bias_current 100u
rbias_source bias_current 0 1meg
vreference reference_source 0 {vdd - 0.3}
rreference reference_source swing_reference 10k

* controller at carrier / 8, phase-locked to the clocks
vcontroller controller_clock 0 pulse(0 {vdd} {period / 8} 100p 100p {4 * period - 100p} {8 * period})
vreset reset_n 0 pwl(0 0 {reset_until} 0 {reset_until + 100p} {vdd})
vpreset preset_load 0 pwl(0 {vdd * (preset_until > 0)} {preset_until + 1p} {vdd * (preset_until > 0)} {preset_until + 101p} 0)
vcode_0 preset_0 0 {vdd * (preset_code - 2 * floor(preset_code / 2))}
vcode_1 preset_1 0 {vdd * (floor(preset_code / 2) - 2 * floor(preset_code / 4))}
vcode_2 preset_2 0 {vdd * (floor(preset_code / 4) - 2 * floor(preset_code / 8))}
vcode_3 preset_3 0 {vdd * (floor(preset_code / 8) - 2 * floor(preset_code / 16))}
vcode_4 preset_4 0 {vdd * (floor(preset_code / 16) - 2 * floor(preset_code / 32))}
vcode_5 preset_5 0 {vdd * floor(preset_code / 32)}

* controller and prbs source through d_cosim, bridges at vdd/2 with 20 ps delays
alogic_in [bit_clock preset_5 preset_4 preset_3 preset_2 preset_1 preset_0 preset_load late reset_n
+ controller_clock] [bc p5 p4 p3 p2 p1 p0 pl lt rn ck] logic_in
alogic [bc p5 p4 p3 p2 p1 p0 pl lt rn ck]
+ [c5 c4 c3 c2 c1 c0
+ dsi dsq du15 du14 du13 du12 du11 du10 du9 du8 du7 du6 du5 du4 du3 du2 du1 du0
+ esi esq eu15 eu14 eu13 eu12 eu11 eu10 eu9 eu8 eu7 eu6 eu5 eu4 eu3 eu2 eu1 eu0 prbs_d] null logic
.model logic d_cosim simulation="ivlng" sim_args=["bench_logic.vvp"]
acontroller_out [c5 c4 c3 c2 c1 c0
+ dsi dsq du15 du14 du13 du12 du11 du10 du9 du8 du7 du6 du5 du4 du3 du2 du1 du0
+ esi esq eu15 eu14 eu13 eu12 eu11 eu10 eu9 eu8 eu7 eu6 eu5 eu4 eu3 eu2 eu1 eu0]
+ [code_5 code_4 code_3 code_2 code_1 code_0
+ data_sign_i data_sign_q data_unit_15 data_unit_14 data_unit_13 data_unit_12 data_unit_11 data_unit_10
+ data_unit_9 data_unit_8 data_unit_7 data_unit_6 data_unit_5 data_unit_4 data_unit_3 data_unit_2
+ data_unit_1 data_unit_0
+ edge_sign_i edge_sign_q edge_unit_15 edge_unit_14 edge_unit_13 edge_unit_12 edge_unit_11 edge_unit_10
+ edge_unit_9 edge_unit_8 edge_unit_7 edge_unit_6 edge_unit_5 edge_unit_4 edge_unit_3 edge_unit_2
+ edge_unit_1 edge_unit_0] logic_out
.model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=20p fall_delay=20p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

xdut rf_p rf_n clock_0 clock_90 clock_180 clock_270 bias_current swing_reference
+ data_sign_i data_sign_q data_unit_0 data_unit_1 data_unit_2 data_unit_3 data_unit_4 data_unit_5
+ data_unit_6 data_unit_7 data_unit_8 data_unit_9 data_unit_10 data_unit_11 data_unit_12 data_unit_13
+ data_unit_14 data_unit_15
+ edge_sign_i edge_sign_q edge_unit_0 edge_unit_1 edge_unit_2 edge_unit_3 edge_unit_4 edge_unit_5
+ edge_unit_6 edge_unit_7 edge_unit_8 edge_unit_9 edge_unit_10 edge_unit_11 edge_unit_12 edge_unit_13
+ edge_unit_14 edge_unit_15
+ data late demod_p demod_n late_full_p late_full_n vdd_core 0 demodulator

* kit flip-flops load data and late, each through 50 um of wire
cwire_data data 0 10f
cwire_late late 0 10f
xload_data controller_clock data 0 0 vdd vdd data_flop sky130_fd_sc_hd__dfxtp_1
xload_late controller_clock late 0 0 vdd vdd late_flop sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
* klu and the standard trtol, which the xspice devices would otherwise lower to 1, gave
* the same figures in three quarters of the time. the clock pulses' breakpoints set the
* steps, so a tmax of 100 ps gives the same figures with 30% fewer steps than 20 ps
option klu
option xtrtol=7
shell iverilog -g2012 -o bench_logic.vvp $ROOT/rtl/controller.sv $ROOT/rtl/controller_cosim.sv $ROOT/benches/prbs7.sv $ROOT/benches/bench_logic.sv
save time data late code_0 code_1 code_2 code_3 code_4 code_5 data_level bit_clock rf_p rf_n xdut.limited_p xdut.limited_n xdut.xdetector.clock_p xdut.xdetector.clock_n xdut.xdetector.edge_p xdut.xdetector.edge_n xdut.edge_clock_p xdut.edge_clock_n xdut.data_clock_p xdut.data_clock_n vdd vcore#branch
set wr_singlescale
set wr_vecnames
* seizecarrier.lockrun runs the transient in stretches, writes the table after each and
* measures power over the last 100 ns
.endc
.end
