* Flash quantizer
.subckt quantizer VIN VCM VREFP VREFN CLK
+ T1_0 T1_1 T1_2 T1_3 T1_4 T2_0 T2_1 T2_2 T2_3 T2_4 T3_0 T3_1 T3_2 T3_3 T3_4
+ T4_0 T4_1 T4_2 T4_3 T4_4 T5_0 T5_1 T5_2 T5_3 T5_4 T6_0 T6_1 T6_2 T6_3 T6_4
+ T7_0 T7_1 T7_2 T7_3 T7_4 D0 D1 D2 CLK_EQ VDD VSS

* phases
XCLK CLK TRACK TRACKB DAC CMP CLK_EQ VDD VSS clock_generator

* slices
XS1 VIN VCM VCMS VREFP VREFN TRACK TRACKB DAC CMP T1_0 T1_1 T1_2 T1_3 T1_4 Q1 QB1 VDD VSS slice
XS2 VIN VCM VCMS VREFP VREFN TRACK TRACKB DAC CMP T2_0 T2_1 T2_2 T2_3 T2_4 Q2 QB2 VDD VSS slice
XS3 VIN VCM VCMS VREFP VREFN TRACK TRACKB DAC CMP T3_0 T3_1 T3_2 T3_3 T3_4 Q3 QB3 VDD VSS slice
XS4 VIN VCM VCMS VREFP VREFN TRACK TRACKB DAC CMP T4_0 T4_1 T4_2 T4_3 T4_4 Q4 QB4 VDD VSS slice
XS5 VIN VCM VCMS VREFP VREFN TRACK TRACKB DAC CMP T5_0 T5_1 T5_2 T5_3 T5_4 Q5 QB5 VDD VSS slice
XS6 VIN VCM VCMS VREFP VREFN TRACK TRACKB DAC CMP T6_0 T6_1 T6_2 T6_3 T6_4 Q6 QB6 VDD VSS slice
XS7 VIN VCM VCMS VREFP VREFN TRACK TRACKB DAC CMP T7_0 T7_1 T7_2 T7_3 T7_4 Q7 QB7 VDD VSS slice

* encoder
XENC Q1 Q2 Q3 Q4 Q5 Q6 Q7 D0 D1 D2 VDD VSS encoder

* sampling common mode of the dummy side, a replica of the column buffer
* 48 ohm/sq poly, two squares
XRCMS VCM VCMS sky130_fd_pr__res_generic_po w=1 l=1.96

* decoupling
XDEC VREFP VREFN VCM VSS reference_decap

* wire estimates
* input and common-mode trunks along the seven slices, about 200 um each
CWIN VIN VSS 20f
CWCM VCM VSS 20f
CWCMS VCMS VSS 20f
.ends quantizer
