* Uniform threshold codes
.subckt uniform_codes
+ T1_0 T1_1 T1_2 T1_3 T1_4 T2_0 T2_1 T2_2 T2_3 T2_4 T3_0 T3_1 T3_2 T3_3 T3_4
+ T4_0 T4_1 T4_2 T4_3 T4_4 T5_0 T5_1 T5_2 T5_3 T5_4 T6_0 T6_1 T6_2 T6_3 T6_4
+ T7_0 T7_1 T7_2 T7_3 T7_4 VDDL VSS

* codes 4, 8, 12, 16, 20, 24, 28, each bit from its own buffer
XT1_0 VSS VSS VSS VDDL VDDL T1_0 sky130_fd_sc_hd__buf_2
XT1_1 VSS VSS VSS VDDL VDDL T1_1 sky130_fd_sc_hd__buf_2
XT1_2 VDDL VSS VSS VDDL VDDL T1_2 sky130_fd_sc_hd__buf_2
XT1_3 VSS VSS VSS VDDL VDDL T1_3 sky130_fd_sc_hd__buf_2
XT1_4 VSS VSS VSS VDDL VDDL T1_4 sky130_fd_sc_hd__buf_2
XT2_0 VSS VSS VSS VDDL VDDL T2_0 sky130_fd_sc_hd__buf_2
XT2_1 VSS VSS VSS VDDL VDDL T2_1 sky130_fd_sc_hd__buf_2
XT2_2 VSS VSS VSS VDDL VDDL T2_2 sky130_fd_sc_hd__buf_2
XT2_3 VDDL VSS VSS VDDL VDDL T2_3 sky130_fd_sc_hd__buf_2
XT2_4 VSS VSS VSS VDDL VDDL T2_4 sky130_fd_sc_hd__buf_2
XT3_0 VSS VSS VSS VDDL VDDL T3_0 sky130_fd_sc_hd__buf_2
XT3_1 VSS VSS VSS VDDL VDDL T3_1 sky130_fd_sc_hd__buf_2
XT3_2 VDDL VSS VSS VDDL VDDL T3_2 sky130_fd_sc_hd__buf_2
XT3_3 VDDL VSS VSS VDDL VDDL T3_3 sky130_fd_sc_hd__buf_2
XT3_4 VSS VSS VSS VDDL VDDL T3_4 sky130_fd_sc_hd__buf_2
XT4_0 VSS VSS VSS VDDL VDDL T4_0 sky130_fd_sc_hd__buf_2
XT4_1 VSS VSS VSS VDDL VDDL T4_1 sky130_fd_sc_hd__buf_2
XT4_2 VSS VSS VSS VDDL VDDL T4_2 sky130_fd_sc_hd__buf_2
XT4_3 VSS VSS VSS VDDL VDDL T4_3 sky130_fd_sc_hd__buf_2
XT4_4 VDDL VSS VSS VDDL VDDL T4_4 sky130_fd_sc_hd__buf_2
XT5_0 VSS VSS VSS VDDL VDDL T5_0 sky130_fd_sc_hd__buf_2
XT5_1 VSS VSS VSS VDDL VDDL T5_1 sky130_fd_sc_hd__buf_2
XT5_2 VDDL VSS VSS VDDL VDDL T5_2 sky130_fd_sc_hd__buf_2
XT5_3 VSS VSS VSS VDDL VDDL T5_3 sky130_fd_sc_hd__buf_2
XT5_4 VDDL VSS VSS VDDL VDDL T5_4 sky130_fd_sc_hd__buf_2
XT6_0 VSS VSS VSS VDDL VDDL T6_0 sky130_fd_sc_hd__buf_2
XT6_1 VSS VSS VSS VDDL VDDL T6_1 sky130_fd_sc_hd__buf_2
XT6_2 VSS VSS VSS VDDL VDDL T6_2 sky130_fd_sc_hd__buf_2
XT6_3 VDDL VSS VSS VDDL VDDL T6_3 sky130_fd_sc_hd__buf_2
XT6_4 VDDL VSS VSS VDDL VDDL T6_4 sky130_fd_sc_hd__buf_2
XT7_0 VSS VSS VSS VDDL VDDL T7_0 sky130_fd_sc_hd__buf_2
XT7_1 VSS VSS VSS VDDL VDDL T7_1 sky130_fd_sc_hd__buf_2
XT7_2 VDDL VSS VSS VDDL VDDL T7_2 sky130_fd_sc_hd__buf_2
XT7_3 VDDL VSS VSS VDDL VDDL T7_3 sky130_fd_sc_hd__buf_2
XT7_4 VDDL VSS VSS VDDL VDDL T7_4 sky130_fd_sc_hd__buf_2
.ends uniform_codes
