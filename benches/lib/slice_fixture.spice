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

* phase loads of the six other slices, gate and junction estimates of their switches and drivers
CLTR TRACK VSS 220f
CLTB TRACKB VSS 340f
CLDA DAC VSS 380f
CLCM CMP VSS 30f

* code drivers
XB0 C0 VSS VSS VDDL VDDL B0 sky130_fd_sc_hd__buf_2
XB1 C1 VSS VSS VDDL VDDL B1 sky130_fd_sc_hd__buf_2
XB2 C2 VSS VSS VDDL VDDL B2 sky130_fd_sc_hd__buf_2
XB3 C3 VSS VSS VDDL VDDL B3 sky130_fd_sc_hd__buf_2
XB4 C4 VSS VSS VDDL VDDL B4 sky130_fd_sc_hd__buf_2

* device under test
XS VIN VCM VREFP VREFN TRACK TRACKB DAC CMP B0 B1 B2 B3 B4 Q QB VDD VSS slice

* encoder input as the load on Q
XENC VSS VSS VSS Q VSS VSS VSS D0 D1 D2 VDD VSS encoder
.ends slice_fixture
