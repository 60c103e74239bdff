* Slice test fixture
.subckt slice_fixture SRC CMSRC REFPSRC REFNSRC CLKSRC C0 C1 C2 C3 C4 Q VDD VDDL VSS

* column buffer
RIN SRC VIN 100

* package, common mode and references
RCM CMSRC VCM1 10
LCM VCM1 VCM 1n
RRP REFPSRC VRP1 10
LRP VRP1 VREFP 1n
RRN REFNSRC VRN1 10
LRN VRN1 VREFN 1n
XDEC VREFP VREFN VCM VSS reference_decap shares=1

* clock and phases
RCK CLKSRC CLK 50
XCLK CLK TRACK TRACKB DAC CMP CLK_EQ VDD VSS clock_generator

* the six other slices on the column and on the sampling common mode
* Each has its input and dummy switches and plates behind the same 100 ohm. A plate is
* 32 units with 12 fF for the comparator gate and the top-plate wires.
XRCMS VCM VCMS sky130_fd_pr__res_generic_po w=1 l=1.96
XL1 VIN LTOP1 TRACK TRACKB VDD VSS sample_switch
XL2 VIN LTOP2 TRACK TRACKB VDD VSS sample_switch
XL3 VIN LTOP3 TRACK TRACKB VDD VSS sample_switch
XL4 VIN LTOP4 TRACK TRACKB VDD VSS sample_switch
XL5 VIN LTOP5 TRACK TRACKB VDD VSS sample_switch
XL6 VIN LTOP6 TRACK TRACKB VDD VSS sample_switch
XD1 VCMS DTOP1 TRACK TRACKB VDD VSS sample_switch
XD2 VCMS DTOP2 TRACK TRACKB VDD VSS sample_switch
XD3 VCMS DTOP3 TRACK TRACKB VDD VSS sample_switch
XD4 VCMS DTOP4 TRACK TRACKB VDD VSS sample_switch
XD5 VCMS DTOP5 TRACK TRACKB VDD VSS sample_switch
XD6 VCMS DTOP6 TRACK TRACKB VDD VSS sample_switch
XLC1 LTOP1 VCM sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=32
XLC2 LTOP2 VCM sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=32
XLC3 LTOP3 VCM sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=32
XLC4 LTOP4 VCM sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=32
XLC5 LTOP5 VCM sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=32
XLC6 LTOP6 VCM sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=32
XDC1 DTOP1 VCM sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=32
XDC2 DTOP2 VCM sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=32
XDC3 DTOP3 VCM sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=32
XDC4 DTOP4 VCM sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=32
XDC5 DTOP5 VCM sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=32
XDC6 DTOP6 VCM sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=32
CLP1 LTOP1 VSS 12f
CLP2 LTOP2 VSS 12f
CLP3 LTOP3 VSS 12f
CLP4 LTOP4 VSS 12f
CLP5 LTOP5 VSS 12f
CLP6 LTOP6 VSS 12f
CDP1 DTOP1 VSS 12f
CDP2 DTOP2 VSS 12f
CDP3 DTOP3 VSS 12f
CDP4 DTOP4 VSS 12f
CDP5 DTOP5 VSS 12f
CDP6 DTOP6 VSS 12f
CWCMS VCMS VSS 20f

* phase loads of the six other slices, gate and junction estimates of their code latches
* and array drivers
CLTR TRACK VSS 40f
CLTB TRACKB VSS 40f
CLDA DAC VSS 300f
CLCM CMP VSS 30f

* code drivers
XB0 C0 VSS VSS VDDL VDDL B0 sky130_fd_sc_hd__buf_2
XB1 C1 VSS VSS VDDL VDDL B1 sky130_fd_sc_hd__buf_2
XB2 C2 VSS VSS VDDL VDDL B2 sky130_fd_sc_hd__buf_2
XB3 C3 VSS VSS VDDL VDDL B3 sky130_fd_sc_hd__buf_2
XB4 C4 VSS VSS VDDL VDDL B4 sky130_fd_sc_hd__buf_2

* device under test
XS VIN VCM VCMS VREFP VREFN TRACK TRACKB DAC CMP B0 B1 B2 B3 B4 Q QB VDD VSS slice

* encoder input as the load on Q
XENC VSS VSS VSS Q VSS VSS VSS D0 D1 D2 VDD VSS encoder
.ends slice_fixture
