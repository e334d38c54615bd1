.subckt limiter rf_p rf_n out_p out_n tail_bias vdd vss

* input termination, 100 ohm differential
xterm rf_p rf_n vss sky130_fd_pr__res_high_po w=5.73 l=0.48

* pair input common mode, 5/7 of vdd
xdiv1 vdd div_a vss sky130_fd_pr__res_high_po w=1 l=6.52
xdiv2 div_a common_mode vss sky130_fd_pr__res_high_po w=1 l=6.52
xdiv3 common_mode div_b vss sky130_fd_pr__res_high_po w=1 l=6.52
xdiv4 div_b div_c vss sky130_fd_pr__res_high_po w=1 l=6.52
xdiv5 div_c div_d vss sky130_fd_pr__res_high_po w=1 l=6.52
xdiv6 div_d div_e vss sky130_fd_pr__res_high_po w=1 l=6.52
xdiv7 div_e vss vss sky130_fd_pr__res_high_po w=1 l=6.52
xdecap common_mode vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Every stage is ac coupled (1 pF, 15 kohm, 11 MHz), so the offset of a stage that is
* still linear never reaches the next one.
xc1_p gate1_p rf_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc1_n gate1_n rf_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xbias1_p gate1_p common_mode vss sky130_fd_pr__res_high_po w=0.35 l=14.09
xbias1_n gate1_n common_mode vss sky130_fd_pr__res_high_po w=0.35 l=14.09

* stage 1, 1.4 mA, 600 mV swing
* input pair gm/id 15 (14 at ss_hot), 0.6 mA each, wide for low offset
xm1_p first_n gate1_p tail1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm1_n first_p gate1_n tail1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtail1 tail1 tail_bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The cross-coupled pair cancels part of the load conductance to lift the stage gain.
* Its loop gain, gm over the load and output conductance, stays at or below 0.7 (stage 2
* at ss_cold), because at 1 the stage would latch.
xx1_p first_n first_p cross1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xx1_n first_p first_n cross1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcross1 cross1 tail_bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 0.6 V / 1.4 mA
xload1_p vdd first_p vss sky130_fd_pr__res_high_po w=5.73 l=6.27
xload1_n vdd first_n vss sky130_fd_pr__res_high_po w=5.73 l=6.27

* coupling to stage 2
xc2_p gate2_p first_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2_n gate2_n first_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xbias2_p gate2_p common_mode vss sky130_fd_pr__res_high_po w=0.35 l=14.09
xbias2_n gate2_n common_mode vss sky130_fd_pr__res_high_po w=0.35 l=14.09

* stage 2, 1.2 mA, 600 mV swing
* pair gm/id 13.5 (12 at ss_hot), 0.5 mA each
xm2_p second_n gate2_p tail2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2_n second_p gate2_n tail2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtail2 tail2 tail_bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gain boost, 0.1 mA each
xx2_p second_n second_p cross2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xx2_n second_p second_n cross2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcross2 cross2 tail_bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 0.6 V / 1.2 mA
xload2_p vdd second_p vss sky130_fd_pr__res_high_po w=5.73 l=7.53
xload2_n vdd second_n vss sky130_fd_pr__res_high_po w=5.73 l=7.53

* coupling to stage 3
xc3_p gate3_p second_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc3_n gate3_n second_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xbias3_p gate3_p common_mode vss sky130_fd_pr__res_high_po w=0.35 l=14.09
xbias3_n gate3_n common_mode vss sky130_fd_pr__res_high_po w=0.35 l=14.09

* stage 3, 1.0 mA, 300 mV swing into four latch data pairs
* pair gm/id 16.5 (14.7 at ss_hot), 0.4 mA each, wide because this stage sets the
* duty cycle at the smallest inputs
xm3_p out_n gate3_p tail3 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm3_n out_p gate3_n tail3 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtail3 tail3 tail_bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gain boost, 0.1 mA each
xx3_p out_n out_p cross3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xx3_n out_p out_n cross3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcross3 cross3 tail_bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 0.3 V / 1.0 mA
xload3_p vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=4.01
xload3_n vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=4.01

.ends limiter
