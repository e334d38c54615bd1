.subckt phase_detector data_p data_n edge_clock_p edge_clock_n data_clock_p data_clock_n tail_bias
+ rise_data_p rise_data_n rise_late_p rise_late_n late_full_p late_full_n demod_p demod_n vdd vss

* clock buffers, shifted to about 1.2 v common mode
* the interpolators give as little as 100 mv at ss_hot, which one stage left short of steering
* the clock pairs fully. two dummy latches, data gates at vdd, give the edge buffer the data
* buffer's six clock pairs.
xedge_buffer edge_clock_p edge_clock_n edge_p edge_n tail_bias vdd vss clock_buffer
xdata_buffer data_clock_p data_clock_n clock_p clock_n tail_bias vdd vss clock_buffer
xedge_dummy_1 vdd vdd edge_p edge_n edge_dummy_1_p edge_dummy_1_n tail_bias vdd vss cml_latch
xedge_dummy_2 vdd vdd edge_n edge_p edge_dummy_2_p edge_dummy_2_n tail_bias vdd vss cml_latch

* detff1, zero crossings
xedge_rise data_p data_n edge_n edge_p edge_rise_p edge_rise_n tail_bias vdd vss cml_latch
xedge_fall data_p data_n edge_p edge_n edge_fall_p edge_fall_n tail_bias vdd vss cml_latch
xedge_mux edge_rise_p edge_rise_n edge_fall_p edge_fall_n edge_p edge_n si_p si_n tail_bias vdd vss cml_mux

* detff2, peaks
xpeak_rise data_p data_n clock_n clock_p peak_rise_p peak_rise_n tail_bias vdd vss cml_latch
xpeak_fall data_p data_n clock_p clock_n peak_fall_p peak_fall_n tail_bias vdd vss cml_latch
xpeak_mux peak_rise_p peak_rise_n peak_fall_p peak_fall_n clock_p clock_n sq_p sq_n tail_bias vdd vss cml_mux

* mux4 dummy and mux5 demodulating, the falling half inverted
xdummy_mux edge_rise_p edge_rise_n edge_fall_n edge_fall_p edge_p edge_n dummy_mux_p dummy_mux_n tail_bias vdd vss
+ cml_mux
xdemod_mux peak_rise_p peak_rise_n peak_fall_n peak_fall_p clock_p clock_n demod_p demod_n tail_bias vdd vss cml_mux

* sq shifted to clock detff3, si given the equal dummy buffer
xsq_buffer sq_p sq_n sq_shift_p sq_shift_n tail_bias vdd vss cml_buffer
xsi_buffer si_p si_n si_shift_p si_shift_n tail_bias vdd vss cml_buffer

* detff3, rising and falling crossings of si, mux3 inverts the falling half
xlate_rise si_p si_n sq_shift_n sq_shift_p late_rise_p late_rise_n tail_bias vdd vss cml_latch
xlate_fall si_p si_n sq_shift_p sq_shift_n late_fall_p late_fall_n tail_bias vdd vss cml_latch
xlate_mux late_rise_p late_rise_n late_fall_n late_fall_p sq_shift_p sq_shift_n late_full_p late_full_n tail_bias
+ vdd vss cml_mux

* half-rate taps retimed by slave latches, sisters carry equal dummy slaves
xdata_slave peak_rise_p peak_rise_n clock_p clock_n rise_data_p rise_data_n tail_bias vdd vss cml_latch
xdata_dummy peak_fall_p peak_fall_n clock_n clock_p data_dummy_p data_dummy_n tail_bias vdd vss cml_latch
xlate_slave late_rise_p late_rise_n sq_shift_p sq_shift_n rise_late_p rise_late_n tail_bias vdd vss cml_latch
xlate_dummy late_fall_p late_fall_n sq_shift_n sq_shift_p late_dummy_p late_dummy_n tail_bias vdd vss cml_latch

.ends phase_detector
