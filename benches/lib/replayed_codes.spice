* Replayed threshold bits
* Threshold sources and buffers of the equalize bench. The bench stops after every
* CLK_EQ edge, replays the captured codes through the equalizer RTL in Icarus, and
* moves these sources to the bits that the RTL gives, 0.6 ns after the edge.
.subckt replayed_codes
+ T1_0 T1_1 T1_2 T1_3 T1_4 T2_0 T2_1 T2_2 T2_3 T2_4 T3_0 T3_1 T3_2 T3_3 T3_4
+ T4_0 T4_1 T4_2 T4_3 T4_4 T5_0 T5_1 T5_2 T5_3 T5_4 T6_0 T6_1 T6_2 T6_3 T6_4
+ T7_0 T7_1 T7_2 T7_3 T7_4 S1_0 S1_1 S1_2 S1_3 S1_4 S2_0 S2_1 S2_2 S2_3 S2_4
+ S3_0 S3_1 S3_2 S3_3 S3_4 S4_0 S4_1 S4_2 S4_3 S4_4 S5_0 S5_1 S5_2 S5_3 S5_4
+ S6_0 S6_1 S6_2 S6_3 S6_4 S7_0 S7_1 S7_2 S7_3 S7_4 VDDL VSS

* one buffer for each bit, as the routed logic has
XB1_0 S1_0 VSS VSS VDDL VDDL T1_0 sky130_fd_sc_hd__buf_2
XB1_1 S1_1 VSS VSS VDDL VDDL T1_1 sky130_fd_sc_hd__buf_2
XB1_2 S1_2 VSS VSS VDDL VDDL T1_2 sky130_fd_sc_hd__buf_2
XB1_3 S1_3 VSS VSS VDDL VDDL T1_3 sky130_fd_sc_hd__buf_2
XB1_4 S1_4 VSS VSS VDDL VDDL T1_4 sky130_fd_sc_hd__buf_2
XB2_0 S2_0 VSS VSS VDDL VDDL T2_0 sky130_fd_sc_hd__buf_2
XB2_1 S2_1 VSS VSS VDDL VDDL T2_1 sky130_fd_sc_hd__buf_2
XB2_2 S2_2 VSS VSS VDDL VDDL T2_2 sky130_fd_sc_hd__buf_2
XB2_3 S2_3 VSS VSS VDDL VDDL T2_3 sky130_fd_sc_hd__buf_2
XB2_4 S2_4 VSS VSS VDDL VDDL T2_4 sky130_fd_sc_hd__buf_2
XB3_0 S3_0 VSS VSS VDDL VDDL T3_0 sky130_fd_sc_hd__buf_2
XB3_1 S3_1 VSS VSS VDDL VDDL T3_1 sky130_fd_sc_hd__buf_2
XB3_2 S3_2 VSS VSS VDDL VDDL T3_2 sky130_fd_sc_hd__buf_2
XB3_3 S3_3 VSS VSS VDDL VDDL T3_3 sky130_fd_sc_hd__buf_2
XB3_4 S3_4 VSS VSS VDDL VDDL T3_4 sky130_fd_sc_hd__buf_2
XB4_0 S4_0 VSS VSS VDDL VDDL T4_0 sky130_fd_sc_hd__buf_2
XB4_1 S4_1 VSS VSS VDDL VDDL T4_1 sky130_fd_sc_hd__buf_2
XB4_2 S4_2 VSS VSS VDDL VDDL T4_2 sky130_fd_sc_hd__buf_2
XB4_3 S4_3 VSS VSS VDDL VDDL T4_3 sky130_fd_sc_hd__buf_2
XB4_4 S4_4 VSS VSS VDDL VDDL T4_4 sky130_fd_sc_hd__buf_2
XB5_0 S5_0 VSS VSS VDDL VDDL T5_0 sky130_fd_sc_hd__buf_2
XB5_1 S5_1 VSS VSS VDDL VDDL T5_1 sky130_fd_sc_hd__buf_2
XB5_2 S5_2 VSS VSS VDDL VDDL T5_2 sky130_fd_sc_hd__buf_2
XB5_3 S5_3 VSS VSS VDDL VDDL T5_3 sky130_fd_sc_hd__buf_2
XB5_4 S5_4 VSS VSS VDDL VDDL T5_4 sky130_fd_sc_hd__buf_2
XB6_0 S6_0 VSS VSS VDDL VDDL T6_0 sky130_fd_sc_hd__buf_2
XB6_1 S6_1 VSS VSS VDDL VDDL T6_1 sky130_fd_sc_hd__buf_2
XB6_2 S6_2 VSS VSS VDDL VDDL T6_2 sky130_fd_sc_hd__buf_2
XB6_3 S6_3 VSS VSS VDDL VDDL T6_3 sky130_fd_sc_hd__buf_2
XB6_4 S6_4 VSS VSS VDDL VDDL T6_4 sky130_fd_sc_hd__buf_2
XB7_0 S7_0 VSS VSS VDDL VDDL T7_0 sky130_fd_sc_hd__buf_2
XB7_1 S7_1 VSS VSS VDDL VDDL T7_1 sky130_fd_sc_hd__buf_2
XB7_2 S7_2 VSS VSS VDDL VDDL T7_2 sky130_fd_sc_hd__buf_2
XB7_3 S7_3 VSS VSS VDDL VDDL T7_3 sky130_fd_sc_hd__buf_2
XB7_4 S7_4 VSS VSS VDDL VDDL T7_4 sky130_fd_sc_hd__buf_2
.ends replayed_codes
