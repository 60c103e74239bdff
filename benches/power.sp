power at 200 MS/s
.include $ROOT/circuits/quantizer.spice
.include $ROOT/benches/lib/quantizer_sources.spice
.include $ROOT/benches/lib/uniform_codes.spice
.include $ROOT/tests/cases/power64.spice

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
save v(VDD) v(CMSRC) v(REFPSRC) v(REFNSRC) i(VDD) i(VCMS) i(VRPS) i(VRNS)
* 50 ps step ceiling
tran 50p 330n 0 50p

.include $ROOT/benches/lib/power_sum.control
.endc
.end
