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

* Every stage is ac coupled (2 pF, 7.5 kohm, 11 MHz), so the offset of a stage that is
* still linear never reaches the next one. The kit's MIM model has no bottom-plate
* capacitance, so the 2 pF couplings gain more here than they will once the layout's
* plate capacitance is added.
xc1_p gate1_p rf_p sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc1_n gate1_n rf_n sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbias1_p gate1_p common_mode vss sky130_fd_pr__res_high_po w=0.35 l=6.58
xbias1_n gate1_n common_mode vss sky130_fd_pr__res_high_po w=0.35 l=6.58

* stage 1, 1.36 mA, 800 mV swing
* input pair gm/id 16 (14.8 at ss_hot), 0.56 mA each, wide for low offset
* L 0.18 for gm/gds 37 (17 at L 0.15), because the boost leaves gds a larger share of the load
xm1_p first_n gate1_p tail1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.18 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm1_n first_p gate1_n tail1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.18 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtail1 tail1 tail_bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The cross-coupled pair cancels part of the load conductance to lift the stage gain.
* Its loop gain, gm over the load and output conductance, is held to 0.66 at ff_cold,
* because at 1 the stage would latch. It falls to 0.46 at the hot corners.
xx1_p first_n first_p cross1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xx1_n first_p first_n cross1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcross1 cross1 tail_bias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 0.8 V / 1.36 mA
xload1_p vdd first_p vss sky130_fd_pr__res_high_po w=5.73 l=9.09
xload1_n vdd first_n vss sky130_fd_pr__res_high_po w=5.73 l=9.09

* coupling to stage 2
xc2_p gate2_p first_p sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc2_n gate2_n first_n sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbias2_p gate2_p common_mode vss sky130_fd_pr__res_high_po w=0.35 l=6.58
xbias2_n gate2_n common_mode vss sky130_fd_pr__res_high_po w=0.35 l=6.58

* stage 2, 1.135 mA, 800 mV swing
* pair gm/id 13.8 (13 at ss_hot), 0.46 mA each
xm2_p second_n gate2_p tail2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.18 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2_n second_p gate2_n tail2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.18 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtail2 tail2 tail_bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gain boost, 65 uA each, loop gain 0.66 at ff_cold
xx2_p second_n second_p cross2 vss sky130_fd_pr__nfet_01v8 w=6.75 l=0.15 ad=1.96 as=1.96 pd=14.08 ps=14.08
xx2_n second_p second_n cross2 vss sky130_fd_pr__nfet_01v8 w=6.75 l=0.15 ad=1.96 as=1.96 pd=14.08 ps=14.08
xcross2 cross2 tail_bias vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.5 ad=3.92 as=3.92 pd=27.58 ps=27.58
* 0.8 V / 1.135 mA
xload2_p vdd second_p vss sky130_fd_pr__res_high_po w=5.73 l=11.14
xload2_n vdd second_n vss sky130_fd_pr__res_high_po w=5.73 l=11.14

* coupling to stage 3
xc3_p gate3_p second_p sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc3_n gate3_n second_n sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbias3_p gate3_p common_mode vss sky130_fd_pr__res_high_po w=0.35 l=6.58
xbias3_n gate3_n common_mode vss sky130_fd_pr__res_high_po w=0.35 l=6.58

* stage 3, 1.1 mA, 300 mV swing into four latch data pairs
* pair gm/id 14.8 (13.8 at ss_hot), 0.37 mA each
* W 40, because a wider pair loads stage 2 and costs more gain at 1.4 GHz than its
* lower offset returns to the duty cycle
xm3_p out_n gate3_p tail3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.18 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm3_n out_p gate3_n tail3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.18 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtail3 tail3 tail_bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gain boost, 0.15 mA each, loop gain 0.65 at ff_cold
xx3_p out_n out_p cross3 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xx3_n out_p out_n cross3 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcross3 cross3 tail_bias vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 0.3 V / 1.1 mA
xload3_p vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=3.53
xload3_n vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=3.53

.ends limiter
