* Equalizer closed-loop harness

.subckt equalizer_loop D2 D1 D0 CLK_EQ RST_N TRAIN
+ T1_0 T1_1 T1_2 T1_3 T1_4 T2_0 T2_1 T2_2 T2_3 T2_4
+ T3_0 T3_1 T3_2 T3_3 T3_4 T4_0 T4_1 T4_2 T4_3 T4_4
+ T5_0 T5_1 T5_2 T5_3 T5_4 T6_0 T6_1 T6_2 T6_3 T6_4
+ T7_0 T7_1 T7_2 T7_3 T7_4
+ VDD VSS

* Capture the code on CLK_EQ
xcapture_2 CLK_EQ D2 VSS VSS VDD VDD captured_2 sky130_fd_sc_hd__dfxtp_1
xcapture_1 CLK_EQ D1 VSS VSS VDD VDD captured_1 sky130_fd_sc_hd__dfxtp_1
xcapture_0 CLK_EQ D0 VSS VSS VDD VDD captured_0 sky130_fd_sc_hd__dfxtp_1

* Convert to events, load controls tied inactive
* Vector order: clk rst_n train load load_index[0:2] load_code[0:4] code[0:2]
ainputs [CLK_EQ RST_N TRAIN VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ captured_0 captured_1 captured_2]
+ [clock reset_n train load index_0 index_1 index_2
+ code_in_0 code_in_1 code_in_2 code_in_3 code_in_4 code_0 code_1 code_2] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* Run the equalizer RTL
* The vvp path relies on signoff to replace $ROOT, and d_cosim gets 1 ps of
* delay because the wrapper already holds the clock-to-output time.
.model equalizer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/equalizer_cosim.vvp"] delay=1p
aequalizer [clock reset_n train load index_0 index_1 index_2
+ code_in_0 code_in_1 code_in_2 code_in_3 code_in_4 code_0 code_1 code_2]
+ [
+ threshold_1_0 threshold_1_1 threshold_1_2 threshold_1_3 threshold_1_4 threshold_2_0 threshold_2_1 threshold_2_2 threshold_2_3 threshold_2_4
+ threshold_3_0 threshold_3_1 threshold_3_2 threshold_3_3 threshold_3_4 threshold_4_0 threshold_4_1 threshold_4_2 threshold_4_3 threshold_4_4
+ threshold_5_0 threshold_5_1 threshold_5_2 threshold_5_3 threshold_5_4 threshold_6_0 threshold_6_1 threshold_6_2 threshold_6_3 threshold_6_4
+ threshold_7_0 threshold_7_1 threshold_7_2 threshold_7_3 threshold_7_4
+ ] equalizer_rtl

* Return the thresholds to analog levels
aoutputs [
+ threshold_1_0 threshold_1_1 threshold_1_2 threshold_1_3 threshold_1_4 threshold_2_0 threshold_2_1 threshold_2_2 threshold_2_3 threshold_2_4
+ threshold_3_0 threshold_3_1 threshold_3_2 threshold_3_3 threshold_3_4 threshold_4_0 threshold_4_1 threshold_4_2 threshold_4_3 threshold_4_4
+ threshold_5_0 threshold_5_1 threshold_5_2 threshold_5_3 threshold_5_4 threshold_6_0 threshold_6_1 threshold_6_2 threshold_6_3 threshold_6_4
+ threshold_7_0 threshold_7_1 threshold_7_2 threshold_7_3 threshold_7_4
+ ] [
+ drive_1_0 drive_1_1 drive_1_2 drive_1_3 drive_1_4 drive_2_0 drive_2_1 drive_2_2 drive_2_3 drive_2_4
+ drive_3_0 drive_3_1 drive_3_2 drive_3_3 drive_3_4 drive_4_0 drive_4_1 drive_4_2 drive_4_3 drive_4_4
+ drive_5_0 drive_5_1 drive_5_2 drive_5_3 drive_5_4 drive_6_0 drive_6_1 drive_6_2 drive_6_3 drive_6_4
+ drive_7_0 drive_7_1 drive_7_2 drive_7_3 drive_7_4
+ ] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Buffer every threshold bit
xbuffer_1_0 drive_1_0 VSS VSS VDD VDD T1_0 sky130_fd_sc_hd__buf_2
xbuffer_1_1 drive_1_1 VSS VSS VDD VDD T1_1 sky130_fd_sc_hd__buf_2
xbuffer_1_2 drive_1_2 VSS VSS VDD VDD T1_2 sky130_fd_sc_hd__buf_2
xbuffer_1_3 drive_1_3 VSS VSS VDD VDD T1_3 sky130_fd_sc_hd__buf_2
xbuffer_1_4 drive_1_4 VSS VSS VDD VDD T1_4 sky130_fd_sc_hd__buf_2
xbuffer_2_0 drive_2_0 VSS VSS VDD VDD T2_0 sky130_fd_sc_hd__buf_2
xbuffer_2_1 drive_2_1 VSS VSS VDD VDD T2_1 sky130_fd_sc_hd__buf_2
xbuffer_2_2 drive_2_2 VSS VSS VDD VDD T2_2 sky130_fd_sc_hd__buf_2
xbuffer_2_3 drive_2_3 VSS VSS VDD VDD T2_3 sky130_fd_sc_hd__buf_2
xbuffer_2_4 drive_2_4 VSS VSS VDD VDD T2_4 sky130_fd_sc_hd__buf_2
xbuffer_3_0 drive_3_0 VSS VSS VDD VDD T3_0 sky130_fd_sc_hd__buf_2
xbuffer_3_1 drive_3_1 VSS VSS VDD VDD T3_1 sky130_fd_sc_hd__buf_2
xbuffer_3_2 drive_3_2 VSS VSS VDD VDD T3_2 sky130_fd_sc_hd__buf_2
xbuffer_3_3 drive_3_3 VSS VSS VDD VDD T3_3 sky130_fd_sc_hd__buf_2
xbuffer_3_4 drive_3_4 VSS VSS VDD VDD T3_4 sky130_fd_sc_hd__buf_2
xbuffer_4_0 drive_4_0 VSS VSS VDD VDD T4_0 sky130_fd_sc_hd__buf_2
xbuffer_4_1 drive_4_1 VSS VSS VDD VDD T4_1 sky130_fd_sc_hd__buf_2
xbuffer_4_2 drive_4_2 VSS VSS VDD VDD T4_2 sky130_fd_sc_hd__buf_2
xbuffer_4_3 drive_4_3 VSS VSS VDD VDD T4_3 sky130_fd_sc_hd__buf_2
xbuffer_4_4 drive_4_4 VSS VSS VDD VDD T4_4 sky130_fd_sc_hd__buf_2
xbuffer_5_0 drive_5_0 VSS VSS VDD VDD T5_0 sky130_fd_sc_hd__buf_2
xbuffer_5_1 drive_5_1 VSS VSS VDD VDD T5_1 sky130_fd_sc_hd__buf_2
xbuffer_5_2 drive_5_2 VSS VSS VDD VDD T5_2 sky130_fd_sc_hd__buf_2
xbuffer_5_3 drive_5_3 VSS VSS VDD VDD T5_3 sky130_fd_sc_hd__buf_2
xbuffer_5_4 drive_5_4 VSS VSS VDD VDD T5_4 sky130_fd_sc_hd__buf_2
xbuffer_6_0 drive_6_0 VSS VSS VDD VDD T6_0 sky130_fd_sc_hd__buf_2
xbuffer_6_1 drive_6_1 VSS VSS VDD VDD T6_1 sky130_fd_sc_hd__buf_2
xbuffer_6_2 drive_6_2 VSS VSS VDD VDD T6_2 sky130_fd_sc_hd__buf_2
xbuffer_6_3 drive_6_3 VSS VSS VDD VDD T6_3 sky130_fd_sc_hd__buf_2
xbuffer_6_4 drive_6_4 VSS VSS VDD VDD T6_4 sky130_fd_sc_hd__buf_2
xbuffer_7_0 drive_7_0 VSS VSS VDD VDD T7_0 sky130_fd_sc_hd__buf_2
xbuffer_7_1 drive_7_1 VSS VSS VDD VDD T7_1 sky130_fd_sc_hd__buf_2
xbuffer_7_2 drive_7_2 VSS VSS VDD VDD T7_2 sky130_fd_sc_hd__buf_2
xbuffer_7_3 drive_7_3 VSS VSS VDD VDD T7_3 sky130_fd_sc_hd__buf_2
xbuffer_7_4 drive_7_4 VSS VSS VDD VDD T7_4 sky130_fd_sc_hd__buf_2

.ends equalizer_loop
