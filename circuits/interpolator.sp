* one steering unit, its pairs scaled by the weight so that every pair runs at one density
.subckt interpolator_unit i_p i_n q_p q_n select sum_p sum_n tail_bias vdd vss weight=1 tail_width=3.75
+ core_width=1.44

* select complement
xinv_p select_b select vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_n select_b select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail at the shared density, about 33 uA times the weight at tt
* the widths are not 3.75 um times the weight, because the kit's current per width falls by up
* to 13% below 5 um. They give equal pair gm per weight at tt, within 3% at the other corners.
xtail tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w={tail_width} l=0.5
+ ad={0.29*tail_width} as={0.29*tail_width} pd={2*tail_width+0.58} ps={2*tail_width+0.58}

* steering switches, i side while select is low
xswitch_i source_i select_b tail vss sky130_fd_pr__nfet_01v8 w={1.5*weight} l=0.15
+ ad={0.29*1.5*weight} as={0.29*1.5*weight} pd={2*1.5*weight+0.58} ps={2*1.5*weight+0.58}
xswitch_q source_q select tail vss sky130_fd_pr__nfet_01v8 w={1.5*weight} l=0.15
+ ad={0.29*1.5*weight} as={0.29*1.5*weight} pd={2*1.5*weight+0.58} ps={2*1.5*weight+0.58}

* the deselected pair's common source is parked at vdd. Left floating it recharged only
* through the pair's subthreshold current, so each code's phase carried the codes before it.
xpark_i source_i select_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_q source_q select vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* core pairs, gm/id 9 at 16 uA a side (tt), 1.44 um per unit weight at l 0.5
* the kit's vth mismatch grows much faster than 1/sqrt(wl) at short and narrow gates, so these
* pairs have 8.7 times the gate area of l 0.15 pairs and about a seventh of their offset.
* widths are set per instance, rounded to the 0.005 um grid.
xi_p sum_n i_p source_i vss sky130_fd_pr__nfet_01v8 w={core_width} l=0.5
+ ad={0.29*core_width} as={0.29*core_width} pd={2*core_width+0.58} ps={2*core_width+0.58}
xi_n sum_p i_n source_i vss sky130_fd_pr__nfet_01v8 w={core_width} l=0.5
+ ad={0.29*core_width} as={0.29*core_width} pd={2*core_width+0.58} ps={2*core_width+0.58}
xq_p sum_n q_p source_q vss sky130_fd_pr__nfet_01v8 w={core_width} l=0.5
+ ad={0.29*core_width} as={0.29*core_width} pd={2*core_width+0.58} ps={2*core_width+0.58}
xq_n sum_p q_n source_q vss sky130_fd_pr__nfet_01v8 w={core_width} l=0.5
+ ad={0.29*core_width} as={0.29*core_width} pd={2*core_width+0.58} ps={2*core_width+0.58}

.ends interpolator_unit

* degenerated clock buffer with its sign crossbar in front
.subckt interpolator_buffer clock_p clock_n sign out_p out_n tail_bias vdd vss

* sign complement
xinv_p sign_b sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_n sign_b sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* crossbar, pfet passes because the clocks sit near vdd
xpass_pp clock_p sign in_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpass_np clock_n sign in_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpass_pn clock_p sign_b in_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpass_nn clock_n sign_b in_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first pole, 800 ohm into the gates, the mim sized down for the larger input pair
xinput_p in_p gate_p vss sky130_fd_pr__res_high_po w=2 l=3.69
xinput_n in_n gate_n vss sky130_fd_pr__res_high_po w=2 l=3.69
xpole_input gate_p gate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* input pair, gm/id 10 at 400 uA a side (tt), l 0.25 for half the offset of l 0.15
xin_p out_n gate_p source_p vss sky130_fd_pr__nfet_01v8 w=22 l=0.25 ad=6.38 as=6.38 pd=44.58 ps=44.58
xin_n out_p gate_n source_n vss sky130_fd_pr__nfet_01v8 w=22 l=0.25 ad=6.38 as=6.38 pd=44.58 ps=44.58

* split tails, so the degeneration carries no bias current
xtail_p source_p tail_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtail_n source_n tail_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdegeneration source_p source_n vss sky130_fd_pr__res_high_po w=2 l=3.38

* loads, 280 ohm, low so that the code-dependent gate load of the core pairs barely
* moves the drive phase. w 6 because the contact head of narrow poly mismatches by 6% over
* sqrt(w), about 4 mV sigma of drive offset at w 2.
xload_p vdd out_p vss sky130_fd_pr__res_high_po w=6 l=3.89
xload_n vdd out_n vss sky130_fd_pr__res_high_po w=6 l=3.89

* second pole at the core gates, the mim reduced by about the added core gate capacitance
xpole_output out_p out_n sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

.ends interpolator_buffer

.subckt interpolator clock_0 clock_90 clock_180 clock_270 sign_i sign_q
+ unit_0 unit_1 unit_2 unit_3 unit_4 unit_5 unit_6 unit_7
+ unit_8 unit_9 unit_10 unit_11 unit_12 unit_13 unit_14 unit_15
+ tail_bias out_p out_n vdd vss

* i and q drive
xbuffer_i clock_0 clock_180 sign_i i_p i_n tail_bias vdd vss interpolator_buffer
xbuffer_q clock_90 clock_270 sign_q q_p q_n tail_bias vdd vss interpolator_buffer

* units, weights sin(k t)/(sin(k t)+cos(k t)) differenced at t = 5.625 deg, mean 1
xunit_0 i_p i_n q_p q_n unit_0 sum_p sum_n tail_bias vdd vss interpolator_unit
+ weight=1.4346 tail_width=4.970 core_width=2.065
xunit_1 i_p i_n q_p q_n unit_1 sum_p sum_n tail_bias vdd vss interpolator_unit
+ weight=1.2200 tail_width=4.406 core_width=1.755
xunit_2 i_p i_n q_p q_n unit_2 sum_p sum_n tail_bias vdd vss interpolator_unit
+ weight=1.0693 tail_width=4.020 core_width=1.54
xunit_3 i_p i_n q_p q_n unit_3 sum_p sum_n tail_bias vdd vss interpolator_unit
+ weight=0.9624 tail_width=3.697 core_width=1.385
xunit_4 i_p i_n q_p q_n unit_4 sum_p sum_n tail_bias vdd vss interpolator_unit
+ weight=0.8869 tail_width=3.402 core_width=1.275
xunit_5 i_p i_n q_p q_n unit_5 sum_p sum_n tail_bias vdd vss interpolator_unit
+ weight=0.8355 tail_width=3.205 core_width=1.205
xunit_6 i_p i_n q_p q_n unit_6 sum_p sum_n tail_bias vdd vss interpolator_unit
+ weight=0.8034 tail_width=3.085 core_width=1.155
xunit_7 i_p i_n q_p q_n unit_7 sum_p sum_n tail_bias vdd vss interpolator_unit
+ weight=0.7879 tail_width=3.027 core_width=1.135
xunit_8 i_p i_n q_p q_n unit_8 sum_p sum_n tail_bias vdd vss interpolator_unit
+ weight=0.7879 tail_width=3.027 core_width=1.135
xunit_9 i_p i_n q_p q_n unit_9 sum_p sum_n tail_bias vdd vss interpolator_unit
+ weight=0.8034 tail_width=3.085 core_width=1.155
xunit_10 i_p i_n q_p q_n unit_10 sum_p sum_n tail_bias vdd vss interpolator_unit
+ weight=0.8355 tail_width=3.205 core_width=1.205
xunit_11 i_p i_n q_p q_n unit_11 sum_p sum_n tail_bias vdd vss interpolator_unit
+ weight=0.8869 tail_width=3.402 core_width=1.275
xunit_12 i_p i_n q_p q_n unit_12 sum_p sum_n tail_bias vdd vss interpolator_unit
+ weight=0.9624 tail_width=3.697 core_width=1.385
xunit_13 i_p i_n q_p q_n unit_13 sum_p sum_n tail_bias vdd vss interpolator_unit
+ weight=1.0693 tail_width=4.020 core_width=1.54
xunit_14 i_p i_n q_p q_n unit_14 sum_p sum_n tail_bias vdd vss interpolator_unit
+ weight=1.2200 tail_width=4.406 core_width=1.755
xunit_15 i_p i_n q_p q_n unit_15 sum_p sum_n tail_bias vdd vss interpolator_unit
+ weight=1.4346 tail_width=4.970 core_width=2.065

* neutralization, each device half the core width on its gate (two overlaps)
xneutral_ip sum_p i_p sum_p vss sky130_fd_pr__nfet_01v8 w=11.52 l=0.15 ad=3.34 as=3.34 pd=23.62 ps=23.62
xneutral_in sum_n i_n sum_n vss sky130_fd_pr__nfet_01v8 w=11.52 l=0.15 ad=3.34 as=3.34 pd=23.62 ps=23.62
xneutral_qp sum_p q_p sum_p vss sky130_fd_pr__nfet_01v8 w=11.52 l=0.15 ad=3.34 as=3.34 pd=23.62 ps=23.62
xneutral_qn sum_n q_n sum_n vss sky130_fd_pr__nfet_01v8 w=11.52 l=0.15 ad=3.34 as=3.34 pd=23.62 ps=23.62

* summing load, 1 kohm for 600 mV at 600 uA, w 4 for 0.4% mismatch
* the larger core drains and gain pair set the third pole, so it has no mim of its own
xsum_p vdd sum_p vss sky130_fd_pr__res_high_po w=4 l=11.05
xsum_n vdd sum_n vss sky130_fd_pr__res_high_po w=4 l=11.05

* gain stage, gm/id 15 at 300 uA a side (tt), l 0.25 because its offset sits on the small
* summing swing. The current is half again that of a plain 300 mV stage, to make up what the
* output coupling and its return resistors take.
xgain_p gain_n sum_p gain_tail vss sky130_fd_pr__nfet_01v8 w=46.5 l=0.25 ad=13.49 as=13.49 pd=93.58 ps=93.58
xgain_n gain_p sum_n gain_tail vss sky130_fd_pr__nfet_01v8 w=46.5 l=0.25 ad=13.49 as=13.49 pd=93.58 ps=93.58
xgain_tail gain_tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xgain_load_p vdd gain_p vss sky130_fd_pr__res_high_po w=2 l=8.005
xgain_load_n vdd gain_n vss sky130_fd_pr__res_high_po w=2 l=8.005

* coupling into the output stage, 0.29 pF returned through 3 kohm to the cml low level
* every offset up to the gain stage moves the dc level with code, so the output gates are
* coupled. A unit's dc step leaves through the return and gain loads in series (1.3 ns), well
* within a controller period, and the return resistors cost about a fifth of the swing.
xcouple_p coupled_p gain_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcouple_n coupled_n gain_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xreturn_p coupled_p output_bias vss sky130_fd_pr__res_high_po w=0.5 l=3.56
xreturn_n coupled_n output_bias vss sky130_fd_pr__res_high_po w=0.5 l=3.56

* output gates at the cml low level, 100 uA into 3 kohm as in swing_bias's replica
xreplica_load vdd output_bias vss sky130_fd_pr__res_high_po w=1 l=8.06
xreplica_tail output_bias tail_bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output stage, gm/id 13 at 200 uA a side (tt), l 0.25, 750 ohm for 300 mV cml into one
* clock buffer
xout_p out_n coupled_p out_tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xout_n out_p coupled_n out_tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xout_tail out_tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout_load_p vdd out_p vss sky130_fd_pr__res_high_po w=2 l=3.385
xout_load_n vdd out_n vss sky130_fd_pr__res_high_po w=2 l=3.385

.ends interpolator
