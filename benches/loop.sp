closed loop with the equalization logic acting
.include $ROOT/circuits/quantizer.spice
.include $ROOT/benches/lib/quantizer_sources.spice
.include $ROOT/benches/lib/replayed_codes.spice
.include $ROOT/tests/cases/gauss128.spice
.csparam vdd_level={vdd}

* supplies, references and clock
.include $ROOT/benches/lib/supplies.spice

XSRC vsrc CMSRC REFPSRC REFNSRC CLKSRC VIN VCM VREFP VREFN CLK quantizer_sources
XQ VIN VCM VREFP VREFN CLK
+ T1_0 T1_1 T1_2 T1_3 T1_4 T2_0 T2_1 T2_2 T2_3 T2_4 T3_0 T3_1 T3_2 T3_3 T3_4 T4_0 T4_1 T4_2 T4_3 T4_4 T5_0 T5_1 T5_2 T5_3 T5_4 T6_0 T6_1 T6_2 T6_3 T6_4 T7_0 T7_1 T7_2 T7_3 T7_4
+ D0 D1 D2 CLK_EQ VDD 0 quantizer

* capture flops of the equalizer
XF2 CLK_EQ D2 0 0 VDDL VDDL Q2 sky130_fd_sc_hd__dfxtp_1
XF1 CLK_EQ D1 0 0 VDDL VDDL Q1 sky130_fd_sc_hd__dfxtp_1
XF0 CLK_EQ D0 0 0 VDDL VDDL Q0 sky130_fd_sc_hd__dfxtp_1

* thresholds from the RTL
XCODE
+ T1_0 T1_1 T1_2 T1_3 T1_4 T2_0 T2_1 T2_2 T2_3 T2_4 T3_0 T3_1 T3_2 T3_3 T3_4 T4_0 T4_1 T4_2 T4_3 T4_4 T5_0 T5_1 T5_2 T5_3 T5_4 T6_0 T6_1 T6_2 T6_3 T6_4 T7_0 T7_1 T7_2 T7_3 T7_4
+ S1_0 S1_1 S1_2 S1_3 S1_4 S2_0 S2_1 S2_2 S2_3 S2_4 S3_0 S3_1 S3_2 S3_3 S3_4 S4_0 S4_1 S4_2 S4_3 S4_4 S5_0 S5_1 S5_2 S5_3 S5_4 S6_0 S6_1 S6_2 S6_3 S6_4 S7_0 S7_1 S7_2 S7_3 S7_4 VDDL 0 replayed_codes
* threshold sources, uniform codes at the start
VS1_0 S1_0 0 DC {0*vdd}
VS1_1 S1_1 0 DC {0*vdd}
VS1_2 S1_2 0 DC {1*vdd}
VS1_3 S1_3 0 DC {0*vdd}
VS1_4 S1_4 0 DC {0*vdd}
VS2_0 S2_0 0 DC {0*vdd}
VS2_1 S2_1 0 DC {0*vdd}
VS2_2 S2_2 0 DC {0*vdd}
VS2_3 S2_3 0 DC {1*vdd}
VS2_4 S2_4 0 DC {0*vdd}
VS3_0 S3_0 0 DC {0*vdd}
VS3_1 S3_1 0 DC {0*vdd}
VS3_2 S3_2 0 DC {1*vdd}
VS3_3 S3_3 0 DC {1*vdd}
VS3_4 S3_4 0 DC {0*vdd}
VS4_0 S4_0 0 DC {0*vdd}
VS4_1 S4_1 0 DC {0*vdd}
VS4_2 S4_2 0 DC {0*vdd}
VS4_3 S4_3 0 DC {0*vdd}
VS4_4 S4_4 0 DC {1*vdd}
VS5_0 S5_0 0 DC {0*vdd}
VS5_1 S5_1 0 DC {0*vdd}
VS5_2 S5_2 0 DC {1*vdd}
VS5_3 S5_3 0 DC {0*vdd}
VS5_4 S5_4 0 DC {1*vdd}
VS6_0 S6_0 0 DC {0*vdd}
VS6_1 S6_1 0 DC {0*vdd}
VS6_2 S6_2 0 DC {0*vdd}
VS6_3 S6_3 0 DC {1*vdd}
VS6_4 S6_4 0 DC {1*vdd}
VS7_0 S7_0 0 DC {0*vdd}
VS7_1 S7_1 0 DC {0*vdd}
VS7_2 S7_2 0 DC {1*vdd}
VS7_3 S7_3 0 DC {1*vdd}
VS7_4 S7_4 0 DC {1*vdd}

* start the divider so that CLK_EQ first rises on the second CLK edge
.ic v(xq.xclk.div0)=0 v(xq.xclk.div1)=0

.control
set num_threads=1
save v(CLK) v(xq.TRACK) v(VIN) v(VCM) v(D2) v(D1) v(D0) v(VDD) v(Q2) v(Q1) v(Q0)
+ v(T1_0) v(T1_1) v(T1_2) v(T1_3) v(T1_4) v(T2_0) v(T2_1) v(T2_2) v(T2_3) v(T2_4) v(T3_0) v(T3_1) v(T3_2) v(T3_3) v(T3_4) v(T4_0) v(T4_1) v(T4_2) v(T4_3) v(T4_4) v(T5_0) v(T5_1) v(T5_2) v(T5_3) v(T5_4) v(T6_0) v(T6_1) v(T6_2) v(T6_3) v(T6_4) v(T7_0) v(T7_1) v(T7_2) v(T7_3) v(T7_4)

* The run stops 1.5 ns after each CLK rise that CLK_EQ follows, once the capture
* flops have taken the code at every corner. The first edge falls in reset, and
* every later edge updates from the code taken at the edge before it, as the
* routed logic does.
shell rm -f codes.txt replay.raw
shell touch codes.txt
let edges = 32
let edge = 0
let tbreak = 11.5e-9
stop when time > $&tbreak
* 50 ps step ceiling
tran 50p 646n 0 50p
while edge < edges
  * update the thresholds from the codes captured before this edge
  shell rm -f replay.raw
  shell vvp -n $ROOT/build/equalizer_replay.vvp +codes=codes.txt +raw=replay.raw > replay.log
  .include $ROOT/benches/lib/replay_update.control

  * record the code that the flops took at this edge
  let last = length(time) - 1
  let code = 4*(v(Q2)[last] gt vdd_level/2) + 2*(v(Q1)[last] gt vdd_level/2) + (v(Q0)[last] gt vdd_level/2)
  echo "$&code" >> codes.txt

  let edge = edge + 1
  if edge < edges
    let tbreak = 11.5e-9 + edge*20e-9
    delete all
    stop when time > $&tbreak
  else
    delete all
  end
  resume
end
.include $ROOT/benches/lib/waves.spice
.endc
.end
