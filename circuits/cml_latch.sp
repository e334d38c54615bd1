.subckt cml_latch d_p d_n clock_p clock_n q_p q_n tail_bias vdd vss

* loads, 500 ohm for 300 mv at 0.6 ma
xload_p vdd q_p vss sky130_fd_pr__res_high_po w=2 l=1.846
xload_n vdd q_n vss sky130_fd_pr__res_high_po w=2 l=1.846

* sampling pair, gm/id 12 at 0.3 ma per side
xd_p q_n d_p track vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xd_n q_p d_n track vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* regenerating pair, gm/id 13.5, loop gain about 2 so the held level is full swing
xr_p q_n q_p hold vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xr_n q_p q_n hold vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* clock pair, gm/id 13 at 0.3 ma per side, transparent while clock_p is high
xc_p track clock_p tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc_n hold clock_n tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail, 0.6 ma
xtail tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

.ends cml_latch
