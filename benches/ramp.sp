slow ramp with uniform codes
.include $ROOT/circuits/quantizer.spice
.include $ROOT/benches/lib/quantizer_sources.spice
.include $ROOT/benches/lib/uniform_codes.spice
.include $ROOT/tests/cases/ramp351.spice

* supplies, references and clock
.include $ROOT/benches/lib/supplies.spice

XSRC vsrc CMSRC REFPSRC REFNSRC CLKSRC VIN VCM VREFP VREFN CLK quantizer_sources
XCODE
+ T1_0 T1_1 T1_2 T1_3 T1_4 T2_0 T2_1 T2_2 T2_3 T2_4 T3_0 T3_1 T3_2 T3_3 T3_4 T4_0 T4_1 T4_2 T4_3 T4_4 T5_0 T5_1 T5_2 T5_3 T5_4 T6_0 T6_1 T6_2 T6_3 T6_4 T7_0 T7_1 T7_2 T7_3 T7_4 VDDL 0 uniform_codes
XQ VIN VCM VREFP VREFN CLK
+ T1_0 T1_1 T1_2 T1_3 T1_4 T2_0 T2_1 T2_2 T2_3 T2_4 T3_0 T3_1 T3_2 T3_3 T3_4 T4_0 T4_1 T4_2 T4_3 T4_4 T5_0 T5_1 T5_2 T5_3 T5_4 T6_0 T6_1 T6_2 T6_3 T6_4 T7_0 T7_1 T7_2 T7_3 T7_4
+ D0 D1 D2 CLK_EQ VDD 0 quantizer

* start the divider in a known state
.ic v(xq.xclk.div0)=0 v(xq.xclk.div1)=0

.control
set num_threads=1
save v(CLK) v(xq.TRACK) v(VIN) v(VCM) v(D2) v(D1) v(D0) v(VDD)
+ v(T1_0) v(T1_1) v(T1_2) v(T1_3) v(T1_4) v(T2_0) v(T2_1) v(T2_2) v(T2_3) v(T2_4) v(T3_0) v(T3_1) v(T3_2) v(T3_3) v(T3_4) v(T4_0) v(T4_1) v(T4_2) v(T4_3) v(T4_4) v(T5_0) v(T5_1) v(T5_2) v(T5_3) v(T5_4) v(T6_0) v(T6_1) v(T6_2) v(T6_3) v(T6_4) v(T7_0) v(T7_1) v(T7_2) v(T7_3) v(T7_4)
* 50 ps step ceiling
tran 50p 1761n 0 50p
.include $ROOT/benches/lib/waves.spice
.endc
.end
