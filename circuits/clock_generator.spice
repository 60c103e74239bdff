* Clock phase generator
.subckt clock_generator CLK TRACK TRACKB DAC CMP CLK_EQ VDD VSS cwire=0.1p

* Track phase, high only while CLK and DAC are both low
XMtrkna track_p CLK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; drives the TRACK and TRACKB branches
XMtrknb track_p DAC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; drives the TRACK and TRACKB branches
XMtrkpa Mtrk_m CLK VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; drives the TRACK and TRACKB branches
XMtrkpb track_p DAC Mtrk_m VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; drives the TRACK and TRACKB branches
XMtan track_n track_p VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; taper into the TRACK driver
XMtap track_n track_p VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; taper into the TRACK driver
XMtdn TRACK track_n VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 0.25 pF load plus wire, strong fall
XMtdp TRACK track_n VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 0.25 pF load plus wire, strong fall

* Complement through a pass gate to match the TRACK branch delay
XMbgn trackb_n VDD track_p VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; delay of one inverter stage
XMbgp trackb_n VSS track_p VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; delay of one inverter stage
XMbdn TRACKB trackb_n VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 0.35 pF load plus wire, strong rise
XMbdp TRACKB trackb_n VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 0.35 pF load plus wire, strong rise

* Pull the two pre-driver nodes into step
XMkan trackb_n track_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; weak, aligns crossings only
XMkap trackb_n track_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; weak, aligns crossings only
XMkbn track_n trackb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; weak, aligns crossings only
XMkbp track_n trackb_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; weak, aligns crossings only

* Buffer the clock for the DAC and CMP gates
XMckbn ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one inverter
XMckbp ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives one inverter
XMckn ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives two gates
XMckp ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives two gates

* DAC phase, high while CLK is high and TRACKB is high
XMdacna dac_n ck Mdac_m VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; drives the DAC driver, strong fall
XMdacnb Mdac_m TRACKB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; drives the DAC driver, strong fall
XMdacpa dac_n ck VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drives the DAC driver, strong fall
XMdacpb dac_n TRACKB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drives the DAC driver, strong fall
XMddn DAC dac_n VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.3 pF load plus wire, strong rise
XMddp DAC dac_n VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58 ; 0.3 pF load plus wire, strong rise

* Delay the comparator clock from the DAC edge
XMsdn delay0 DAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; light load on DAC, strong fall
XMsdp delay0 DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on DAC, strong fall
XMe1n delay1 delay0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the CLK_EQ gate, the divider and the delay line
XMe1p delay1 delay0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the CLK_EQ gate, the divider and the delay line
XMe2n delay2 delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; long channel sets the delay
XMe2p delay2 delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel sets the delay
XMe3n delay3 delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; long channel sets the delay
XMe3p delay3 delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel sets the delay

* Gate the comparator clock with CLK so that it falls early
XMcmpna cmp_n ck Mcmp_m VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drives the CMP driver, strong fall
XMcmpnb Mcmp_m delay3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drives the CMP driver, strong fall
XMcmppa cmp_n ck VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the CMP driver, strong fall
XMcmppb cmp_n delay3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the CMP driver, strong fall
XMcdn CMP cmp_n VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 0.15 pF load plus wire, strong rise
XMcdp CMP cmp_n VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 ; 0.15 pF load plus wire, strong rise

* Count at the end of each DAC phase, while the CLK_EQ gate is closed
XMdcpn dclk_p delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; local clock for two flops
XMdcpp dclk_p delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; local clock for two flops
XMdcnn dclk_n dclk_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; local clock for two flops
XMdcnp dclk_n dclk_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; local clock for two flops

* Divide by four with a two-stage Johnson counter
XMf0tmn div0 dclk_n count1_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light master node
XMf0tmp div0 dclk_p count1_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light master node
XMf0imn Mf0_m2 div0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives the slave pass gate
XMf0imp Mf0_m2 div0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the slave pass gate
XMf0fmn Mf0_mf Mf0_m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, overdriven by the pass gate
XMf0fmp Mf0_mf Mf0_m2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, overdriven by the pass gate
XMf0kmn div0 dclk_p Mf0_mf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeper gate
XMf0kmp div0 dclk_n Mf0_mf VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeper gate
XMf0tsn count0_b dclk_p Mf0_m2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light slave node
XMf0tsp count0_b dclk_n Mf0_m2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light slave node
XMf0isn count0 count0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives the decoder and the other flop
XMf0isp count0 count0_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the decoder and the other flop
XMf0fsn Mf0_sf count0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, overdriven by the pass gate
XMf0fsp Mf0_sf count0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, overdriven by the pass gate
XMf0ksn count0_b dclk_n Mf0_sf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeper gate
XMf0ksp count0_b dclk_p Mf0_sf VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeper gate
XMf1tmn div1 dclk_n count0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light master node
XMf1tmp div1 dclk_p count0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light master node
XMf1imn Mf1_m2 div1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives the slave pass gate
XMf1imp Mf1_m2 div1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the slave pass gate
XMf1fmn Mf1_mf Mf1_m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, overdriven by the pass gate
XMf1fmp Mf1_mf Mf1_m2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, overdriven by the pass gate
XMf1kmn div1 dclk_p Mf1_mf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeper gate
XMf1kmp div1 dclk_n Mf1_mf VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeper gate
XMf1tsn count1_b dclk_p Mf1_m2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light slave node
XMf1tsp count1_b dclk_n Mf1_m2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light slave node
XMf1isn count1 count1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives the decoder and the other flop
XMf1isp count1 count1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the decoder and the other flop
XMf1fsn Mf1_sf count1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, overdriven by the pass gate
XMf1fsp Mf1_sf count1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, overdriven by the pass gate
XMf1ksn count1_b dclk_n Mf1_sf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeper gate
XMf1ksp count1_b dclk_p Mf1_sf VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeper gate

* Pass the delay line edge in one state of four
XMeqna clk_eq_n delay1 Meq_m1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; drives the CLK_EQ driver, strong fall
XMeqnb Meq_m1 count0 Meq_m2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; drives the CLK_EQ driver, strong fall
XMeqnc Meq_m2 count1_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; drives the CLK_EQ driver, strong fall
XMeqpa clk_eq_n delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the CLK_EQ driver, strong fall
XMeqpb clk_eq_n count0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the CLK_EQ driver, strong fall
XMeqpc clk_eq_n count1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the CLK_EQ driver, strong fall
XMeqdn CLK_EQ clk_eq_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.05 pF load, strong rise
XMeqdp CLK_EQ clk_eq_n VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 0.05 pF load, strong rise

* Estimate the wiring to seven slices
Cwire_track TRACK VSS {cwire}
Cwire_trackb TRACKB VSS {cwire}
Cwire_dac DAC VSS {cwire}
Cwire_cmp CMP VSS {cwire}
.ends
