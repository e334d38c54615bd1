.subckt cml_buffer in_p in_n out_p out_n tail_bias vdd vss

* the shift resistor carries the whole tail, so the outputs sit 0.45 v below vdd
* (common mode about 1.2 v) and the clock pairs under the data pairs keep headroom.
xshift vdd top vss sky130_fd_pr__res_high_po w=2 l=1.54

* loads, 300 ohm for 300 mv at 1 ma
xload_p top out_p vss sky130_fd_pr__res_high_po w=2 l=0.615
xload_n top out_n vss sky130_fd_pr__res_high_po w=2 l=0.615

* input pair, gm/id 11.5 at 0.5 ma per side, drives up to five clock pairs
xin_p out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xin_n out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* tail, 1 ma at the shared density
xtail tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

.ends cml_buffer
