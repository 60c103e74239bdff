* Sample switch
.subckt sample_switch IN OUT TRACK TRACKB VDD VSS

* main transmission gate
* n 1.5u: 1 kohm worst case with the p side, 8 tau of 280 fF in the track phase
XMN1 IN TRACK OUT VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* p 3u: carries the upper half of the input range, where the n side is weak
XMP1 IN TRACKB OUT VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* half-size dummies on OUT
* drain and source shorted, so each takes back half the channel charge of its main device
XMN2 OUT TRACKB OUT VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMP2 OUT TRACK OUT VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends sample_switch
