.subckt swing_bias bias_current swing_reference tail_bias bias_n bias_p vdd vss

* reference diode, 100 uA at the tail density of 10 uA/um
xreference bias_current bias_current vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias_n_filter bias_current bias_n vss sky130_fd_pr__res_high_po w=1 l=30
xbias_n_decouple bias_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* pmos reference, 50 uA at 5 uA/um for the converter tails
xmirror_p bias_p bias_current vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdiode_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* replica half circuit: 100 uA tail, input fully on, 3 kohm load
xreplica_load vdd replica vss sky130_fd_pr__res_high_po w=1 l=8.06
xreplica_input replica vdd replica_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreplica_tail replica_tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* servo amplifier, 5 uA, dominant pole on its compensation capacitor
xservo_tail servo_tail bias_current vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xservo_reference servo_mirror swing_reference servo_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xservo_sense servo_out replica servo_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xservo_diode servo_mirror servo_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xservo_load servo_out servo_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xservo_compensation servo_out vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* tail_bias from a diode at the tail density, fed by the servo's pmos source
* pfet_01v8 needs over 1 v of gate drive, so the bias pmos devices are lvt
xdrive tail_bias servo_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtail_diode tail_bias tail_bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up: injects while tail_bias is below threshold, then sense sits at vss
xstart_pull sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_sense sense tail_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_inject vdd sense tail_bias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends swing_bias
