* Thermometer to binary encoder
.subckt encoder Q1 Q2 Q3 Q4 Q5 Q6 Q7 D0 D1 D2 VDD VSS

* Take D2 from the middle comparator
XM2in d2_b Q4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light load on the latch, drives two gates and one inverter
XM2ip d2_b Q4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; light load on the latch, drives two gates and one inverter
XM2on D2 d2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; flop D pin and wire, and two select inputs
XM2op D2 d2_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; flop D pin and wire, and two select inputs

* Select Q6 or Q2 for D1
XM1sna d1_b Q6 d1_b_ab VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacks of two at twice the unit width
XM1snb d1_b_ab D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacks of two at twice the unit width
XM1snc d1_b Q2 d1_b_cd VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacks of two at twice the unit width
XM1snd d1_b_cd d2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacks of two at twice the unit width
XM1spa d1_b_up Q6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stacks of two at twice the unit width
XM1spb d1_b_up D2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stacks of two at twice the unit width
XM1spc d1_b Q2 d1_b_up VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stacks of two at twice the unit width
XM1spd d1_b d2_b d1_b_up VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stacks of two at twice the unit width
XM1on D1 d1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; flop D pin and wire, and two select inputs
XM1op D1 d1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; flop D pin and wire, and two select inputs

* Select within each half for D0
XM0hna high_b Q7 high_b_ab VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacks of two at twice the unit width
XM0hnb high_b_ab D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacks of two at twice the unit width
XM0hnc high_b Q5 high_b_cd VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacks of two at twice the unit width
XM0hnd high_b_cd d1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacks of two at twice the unit width
XM0hpa high_b_up Q7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stacks of two at twice the unit width
XM0hpb high_b_up D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stacks of two at twice the unit width
XM0hpc high_b Q5 high_b_up VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stacks of two at twice the unit width
XM0hpd high_b d1_b high_b_up VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stacks of two at twice the unit width
XM0lna low_b Q3 low_b_ab VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacks of two at twice the unit width
XM0lnb low_b_ab D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacks of two at twice the unit width
XM0lnc low_b Q1 low_b_cd VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacks of two at twice the unit width
XM0lnd low_b_cd d1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacks of two at twice the unit width
XM0lpa low_b_up Q3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stacks of two at twice the unit width
XM0lpb low_b_up D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stacks of two at twice the unit width
XM0lpc low_b Q1 low_b_up VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stacks of two at twice the unit width
XM0lpd low_b d1_b low_b_up VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stacks of two at twice the unit width

* Choose the half with D2, which also restores the polarity
XM0ona D0 high_b D0_ab VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; flop D pin and wire through stacks of two
XM0onb D0_ab D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; flop D pin and wire through stacks of two
XM0onc D0 low_b D0_cd VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; flop D pin and wire through stacks of two
XM0ond D0_cd d2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; flop D pin and wire through stacks of two
XM0opa D0_up high_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; flop D pin and wire through stacks of two
XM0opb D0_up D2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; flop D pin and wire through stacks of two
XM0opc D0 low_b D0_up VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; flop D pin and wire through stacks of two
XM0opd D0 d2_b D0_up VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; flop D pin and wire through stacks of two
.ends
