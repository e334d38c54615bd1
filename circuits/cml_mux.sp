.subckt cml_mux a_p a_n b_p b_n select_p select_n out_p out_n tail_bias vdd vss

* loads, 500 ohm for 300 mv at 0.6 ma
xload_p vdd out_p vss sky130_fd_pr__res_high_po w=2 l=1.846
xload_n vdd out_n vss sky130_fd_pr__res_high_po w=2 l=1.846

* input pairs, gm/id 12 at 0.3 ma per side
xa_p out_n a_p side_a vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa_n out_p a_n side_a vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb_p out_n b_p side_b vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb_n out_p b_n side_b vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* select pair, gm/id 13 at 0.3 ma per side, passes a while select_p is high
xs_p side_a select_p tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs_n side_b select_n tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail, 0.6 ma
xtail tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

.ends cml_mux
