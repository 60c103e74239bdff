* Clock phase generator
.subckt clock_generator CLK TRACK TRACKB DAC CMP CLK_EQ VDD VSS cwire=35f

* Hold TRACK low from the CLK rise until the decision is latched and DAC has fallen
* TRACK senses the DAC net itself, so the switches close only after the
* bottom plates have left the references. The track phase then starts about
* 2 ns after CLK rises rather than after CLK falls, which the bank needs at ss.
XMtrkna track_p CLK track_p_stack VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; stack of two, sets the TRACK fall delay
XMtrknc track_p_stack done_b VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; stack of two, sets the TRACK fall delay
XMtrknb track_p DAC VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; sets the TRACK fall after DAC
XMtrkpa track_p_stack_p CLK VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; sized for the TRACK rise
XMtrkpc track_p_stack_p done_b VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; sized for the TRACK rise
XMtrkpb track_p DAC track_p_stack_p VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; series with the pair above
XMtan track_n track_p VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; sized for the TRACK rise
XMtap track_n track_p VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; sized for the TRACK fall, one third of the driver
XMtdn TRACK track_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; fast fall into about 0.13 pF of switches and wire
XMtdp TRACK track_n VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; rise starts the track phase, which the bank needs long

* Derive TRACKB through a pass gate, one inverter delay like the TRACK branch
XMbgn trackb_n VDD track_p VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches the delay of Mta into the larger driver
XMbgp trackb_n VSS track_p VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches the delay of Mta into the larger driver
XMbdn TRACKB trackb_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; slower fall, matched to the TRACK rise
XMbdp TRACKB trackb_n VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; fast rise into about 0.14 pF of switches and wire

* Align the TRACK and TRACKB crossings
XMkan trackb_n track_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; weak, only trims the skew
XMkap trackb_n track_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; weak, only trims the skew
XMkbn track_n trackb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; weak, only trims the skew
XMkbp track_n trackb_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; weak, only trims the skew

* Buffer the clock for the DAC and CMP gates
XMckbn ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives one inverter
XMckbp ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; drives one inverter
XMckn ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the DAC and CMP gates, sized for their early fall
XMckp ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; drives the DAC and CMP gates, sized for their early fall

* Raise DAC once CLK is high and TRACKB has risen
* DAC waits for the TRACKB net, the complement of TRACK within a few ps, so
* the bottom plates move only after the switches have opened.
XMdacna dac_n ck dac_n_stack VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; stack of three, sized for the DAC rise
XMdacnb dac_n_stack TRACKB dac_n_stack2 VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; stack of three, sized for the DAC rise
XMdacnc dac_n_stack2 done_b VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; stack of three, sized for the DAC rise
XMdacpa dac_n ck VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sized for the DAC fall
XMdacpb dac_n TRACKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sized for the DAC fall
XMdacpc dac_n done_b VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; ends the conversion
XMddn DAC dac_n VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; DAC fall, which TRACK waits for, into the return switches of 14 arrays
XMddp DAC dac_n VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; fast rise into the DAC inverters of 14 arrays and the wire

* Delay the comparator clock from the DAC edge
XMsdn delay0 DAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; light load on DAC, fast fall
XMsdp delay0 DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on DAC
XMe1n delay1 delay0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light, fall is not timed
XMe1p delay1 delay0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the CLK_EQ gate, the counter clock and the line
* Four long-channel stages hold CMP back until the bottom plates have settled to
* within a millivolt, about 0.95 ns after DAC at tt. The last stage is narrower than
* the one before, and the gate pair that it drives keeps its width, to hold that delay.
XMe2n delay2 delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe2p delay2 delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe3n delay3 delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe3p delay3 delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe4n delay4 delay3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe4p delay4 delay3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe5n delay5 delay4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe5p delay5 delay4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate the comparator clock with CLK so that it falls early
XMcmpna cmp_n ck cmp_n_stack VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three, sized for the CMP rise
XMcmpnb cmp_n_stack delay5 cmp_n_stack2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; wider than its partners, loads delay5 to set the CMP delay
XMcmpnc cmp_n_stack2 done_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three, sized for the CMP rise
XMcmppa cmp_n ck VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; sized for the CMP fall
XMcmppb cmp_n delay5 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; wider than its partner, loads delay5 to set the CMP delay
XMcmppc cmp_n done_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; ends the comparison
XMcdn CMP cmp_n VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; slower fall, not timed
XMcdp CMP cmp_n VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; fast rise into 7 comparator tails and the wire

* End the conversion once the decision is latched
* Two short and one long-channel stage after CMP give the comparator about 0.45 ns at tt
* and more at the slow corners, where it needs more. The NAND pair holds the end until CLK falls.
XMf1n cmpd1 CMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf1p cmpd1 CMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMf2n cmpd2 cmpd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf2p cmpd2 cmpd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMf3n cmpd_b cmpd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMf3p cmpd_b cmpd2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdsna done cmpd_b done_stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdsnb done_stack done_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdspa done cmpd_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdspb done done_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdrna done_b ck done_b_stack VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drives the TRACK, DAC and CMP gates
XMdrnb done_b_stack done VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdrpa done_b ck VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdrpb done_b done VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Clock the counter on the falling delay1 edge
* The CLK_EQ gate is already closed by then, so the count never changes under
* an open gate. The masters (div0, div1) hold the count while CLK is low,
* which is where a bench sets it with .ic.
XMdcpn dclk_p delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; local clock for two flops
XMdcpp dclk_p delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; local clock for two flops
XMdcnn dclk_n dclk_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; local clock for two flops
XMdcnp dclk_n dclk_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; local clock for two flops

* Divide by four with a two-stage Johnson counter
XMf0tmn div0 dclk_n count1_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light master node
XMf0tmp div0 dclk_p count1_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light master node
XMf0imn div0_b div0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives the slave pass gate
XMf0imp div0_b div0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the slave pass gate
XMf0fmn div0_keep div0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, overdriven by the pass gate
XMf0fmp div0_keep div0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, overdriven by the pass gate
XMf0kmn div0 dclk_p div0_keep VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeper gate
XMf0kmp div0 dclk_n div0_keep VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeper gate
XMf0tsn count0_b dclk_p div0_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light slave node
XMf0tsp count0_b dclk_n div0_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light slave node
XMf0isn count0 count0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives the decoder and the other flop
XMf0isp count0 count0_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the decoder and the other flop
XMf0fsn count0_keep count0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, overdriven by the pass gate
XMf0fsp count0_keep count0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, overdriven by the pass gate
XMf0ksn count0_b dclk_n count0_keep VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeper gate
XMf0ksp count0_b dclk_p count0_keep VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeper gate
XMf1tmn div1 dclk_n count0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light master node
XMf1tmp div1 dclk_p count0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light master node
XMf1imn div1_b div1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives the slave pass gate
XMf1imp div1_b div1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the slave pass gate
XMf1fmn div1_keep div1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, overdriven by the pass gate
XMf1fmp div1_keep div1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, overdriven by the pass gate
XMf1kmn div1 dclk_p div1_keep VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeper gate
XMf1kmp div1 dclk_n div1_keep VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeper gate
XMf1tsn count1_b dclk_p div1_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light slave node
XMf1tsp count1_b dclk_n div1_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light slave node
XMf1isn count1 count1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives the decoder and the other flop
XMf1isp count1 count1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the decoder and the other flop
XMf1fsn count1_keep count1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, overdriven by the pass gate
XMf1fsp count1_keep count1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, overdriven by the pass gate
XMf1ksn count1_b dclk_n count1_keep VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeper gate
XMf1ksp count1_b dclk_p count1_keep VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeper gate

* Pass the delay1 edge in one state of four
XMeqna clk_eq_n delay1 clk_eq_n_stack1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three, sized for the CLK_EQ rise
XMeqnb clk_eq_n_stack1 count0 clk_eq_n_stack2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three, sized for the CLK_EQ rise
XMeqnc clk_eq_n_stack2 count1_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three, sized for the CLK_EQ rise
XMeqpa clk_eq_n delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fall is not timed
XMeqpb clk_eq_n count0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fall is not timed
XMeqpc clk_eq_n count1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fall is not timed
XMeqdn CLK_EQ clk_eq_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fall is not timed
XMeqdp CLK_EQ clk_eq_n VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; rise into 0.05 pF

* Wire estimates for the distribution to seven slices, removed once extracted
* About 250 um of metal for each phase at 0.14 fF/um.
Cwire_track TRACK VSS {cwire}
Cwire_trackb TRACKB VSS {cwire}
Cwire_dac DAC VSS {cwire}
Cwire_cmp CMP VSS {cwire}
.ends
