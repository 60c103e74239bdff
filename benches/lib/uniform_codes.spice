* Uniform threshold codes
* Codes 4, 8, 12, 16, 20, 24 and 28. One buffer drives every high bit and one every
* low bit, through 1 ohm of wire each, to keep the transient small.
.subckt uniform_codes
+ T1_0 T1_1 T1_2 T1_3 T1_4 T2_0 T2_1 T2_2 T2_3 T2_4 T3_0 T3_1 T3_2 T3_3 T3_4
+ T4_0 T4_1 T4_2 T4_3 T4_4 T5_0 T5_1 T5_2 T5_3 T5_4 T6_0 T6_1 T6_2 T6_3 T6_4
+ T7_0 T7_1 T7_2 T7_3 T7_4 VDDL VSS

* level buffers
XHIGH VDDL VSS VSS VDDL VDDL HIGH sky130_fd_sc_hd__buf_2
XLOW VSS VSS VSS VDDL VDDL LOW sky130_fd_sc_hd__buf_2

* code bits
RT1_0 LOW T1_0 1
RT1_1 LOW T1_1 1
RT1_2 HIGH T1_2 1
RT1_3 LOW T1_3 1
RT1_4 LOW T1_4 1
RT2_0 LOW T2_0 1
RT2_1 LOW T2_1 1
RT2_2 LOW T2_2 1
RT2_3 HIGH T2_3 1
RT2_4 LOW T2_4 1
RT3_0 LOW T3_0 1
RT3_1 LOW T3_1 1
RT3_2 HIGH T3_2 1
RT3_3 HIGH T3_3 1
RT3_4 LOW T3_4 1
RT4_0 LOW T4_0 1
RT4_1 LOW T4_1 1
RT4_2 LOW T4_2 1
RT4_3 LOW T4_3 1
RT4_4 HIGH T4_4 1
RT5_0 LOW T5_0 1
RT5_1 LOW T5_1 1
RT5_2 HIGH T5_2 1
RT5_3 LOW T5_3 1
RT5_4 HIGH T5_4 1
RT6_0 LOW T6_0 1
RT6_1 LOW T6_1 1
RT6_2 LOW T6_2 1
RT6_3 HIGH T6_3 1
RT6_4 HIGH T6_4 1
RT7_0 LOW T7_0 1
RT7_1 LOW T7_1 1
RT7_2 HIGH T7_2 1
RT7_3 HIGH T7_3 1
RT7_4 HIGH T7_4 1
.ends uniform_codes
