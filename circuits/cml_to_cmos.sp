.subckt cml_to_cmos in_p in_n bias_n bias_p out vdd vss

* level shift for the pmos pair
* followers gm/id 5, 200 uA, about 0.6 V at tt, load is the pmos pair gate
xfollow_p vdd in_p shift_p vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xfollow_n vdd in_n shift_n vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
* sinks mirror bias_n, 200 uA
xsink_p shift_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsink_n shift_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* nmos pair on the tap
* gm/id 5 at 200 uA a side, kept narrow so that its source sits low and the outputs can swing down
xpair_np amp_n in_p tail_n vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xpair_nn amp_p in_n tail_n vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
* 400 uA from bias_n, 0.34 V across it at ss_cold
xtail_n tail_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* pmos pair on the shifted tap
* gm/id 5 to 6 at 200 uA a side
xpair_pp amp_n shift_p tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpair_pn amp_p shift_n tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* mirrors bias_p at 9.2 times the reference width. The tail sees 0.34 to 0.45 V against the
* reference's 1.3 V, so the extra 15% brings it to the nmos tail current. Any difference flows
* through the replica and moves the idle output off the inverter threshold.
xtail_p tail_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=92 l=0.5 ad=26.68 as=26.68 pd=184.58 ps=184.58

* loads, 2 kohm to the threshold node
xload_p amp_p threshold vss sky130_fd_pr__res_high_po w=1 l=5
xload_n amp_n threshold vss sky130_fd_pr__res_high_po w=1 l=5

* threshold replica, four times the first inverter, input tied to output
xreplica_n threshold threshold vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplica_p threshold threshold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* inverters
* lvt first stage, because its input swings only 0.25 to 0.3 V either side of threshold
xfirst_n first amp_p vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_p first amp_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives the flip-flop and 50 um of wire
xsecond_n out first vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsecond_p out first vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends cml_to_cmos
