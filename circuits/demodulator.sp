.subckt demodulator rf_p rf_n clock_0 clock_90 clock_180 clock_270 bias_current swing_reference
+ data_sign_i data_sign_q data_unit_0 data_unit_1 data_unit_2 data_unit_3 data_unit_4 data_unit_5
+ data_unit_6 data_unit_7 data_unit_8 data_unit_9 data_unit_10 data_unit_11 data_unit_12 data_unit_13
+ data_unit_14 data_unit_15
+ edge_sign_i edge_sign_q edge_unit_0 edge_unit_1 edge_unit_2 edge_unit_3 edge_unit_4 edge_unit_5
+ edge_unit_6 edge_unit_7 edge_unit_8 edge_unit_9 edge_unit_10 edge_unit_11 edge_unit_12 edge_unit_13
+ edge_unit_14 edge_unit_15
+ data late demod_p demod_n late_full_p late_full_n vdd vss

xbias bias_current swing_reference tail_bias bias_n bias_p vdd vss swing_bias

xlimiter rf_p rf_n limited_p limited_n tail_bias vdd vss limiter

xedge clock_0 clock_90 clock_180 clock_270 edge_sign_i edge_sign_q
+ edge_unit_0 edge_unit_1 edge_unit_2 edge_unit_3 edge_unit_4 edge_unit_5 edge_unit_6 edge_unit_7
+ edge_unit_8 edge_unit_9 edge_unit_10 edge_unit_11 edge_unit_12 edge_unit_13 edge_unit_14 edge_unit_15
+ tail_bias edge_clock_p edge_clock_n vdd vss interpolator
xdata clock_0 clock_90 clock_180 clock_270 data_sign_i data_sign_q
+ data_unit_0 data_unit_1 data_unit_2 data_unit_3 data_unit_4 data_unit_5 data_unit_6 data_unit_7
+ data_unit_8 data_unit_9 data_unit_10 data_unit_11 data_unit_12 data_unit_13 data_unit_14 data_unit_15
+ tail_bias data_clock_p data_clock_n vdd vss interpolator

xdetector limited_p limited_n edge_clock_p edge_clock_n data_clock_p data_clock_n tail_bias
+ rise_data_p rise_data_n rise_late_p rise_late_n late_full_p late_full_n demod_p demod_n vdd vss phase_detector

xdata_converter rise_data_p rise_data_n bias_n bias_p data vdd vss cml_to_cmos
xlate_converter rise_late_p rise_late_n bias_n bias_p late vdd vss cml_to_cmos

* wire loads until the layout exists, about 0.1 fF/um of minimum metal
cwire_limited_p limited_p vss 15f
cwire_limited_n limited_n vss 15f
cwire_edge_p edge_clock_p vss 20f
cwire_edge_n edge_clock_n vss 20f
cwire_data_p data_clock_p vss 20f
cwire_data_n data_clock_n vss 20f
cwire_rise_data_p rise_data_p vss 10f
cwire_rise_data_n rise_data_n vss 10f
cwire_rise_late_p rise_late_p vss 10f
cwire_rise_late_n rise_late_n vss 10f
cwire_tail tail_bias vss 100f
cwire_bias_n bias_n vss 20f
cwire_bias_p bias_p vss 20f

.ends demodulator
