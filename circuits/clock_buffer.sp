.subckt clock_buffer in_p in_n out_p out_n tail_bias vdd vss

* first gain stage, the input pair of cml_buffer so the interpolator sees its usual load
* gm/id 14 at 0.25 ma per side, 1.2 kohm for a gain near 3 at 1.4 ghz
xfirst_load_p vdd first_p vss sky130_fd_pr__res_high_po w=2 l=6.05
xfirst_load_n vdd first_n vss sky130_fd_pr__res_high_po w=2 l=6.05
xfirst_in_p first_n in_p first_tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xfirst_in_n first_p in_n first_tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xfirst_tail first_tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* second gain stage, gm/id 11.5 at 0.25 ma per side, small gates to keep the first pole high
xsecond_load_p vdd second_p vss sky130_fd_pr__res_high_po w=2 l=6.05
xsecond_load_n vdd second_n vss sky130_fd_pr__res_high_po w=2 l=6.05
xsecond_in_p second_n first_p second_tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsecond_in_n second_p first_n second_tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsecond_tail second_tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* driver, shifted to about 1.2 v common mode like cml_buffer
xshift vdd top vss sky130_fd_pr__res_high_po w=2 l=1.54

* 300 ohm for 300 mv at 1 ma, fully steered by the gain stages at every corner
xload_p top out_p vss sky130_fd_pr__res_high_po w=2 l=0.615
xload_n top out_n vss sky130_fd_pr__res_high_po w=2 l=0.615

* gm/id 11.5 at 0.5 ma per side, drives six clock pairs
xin_p out_n second_p tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xin_n out_p second_n tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xtail tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

.ends clock_buffer
