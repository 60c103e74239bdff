* Sample switch
.subckt sample_switch IN OUT TRACK TRACKB VDD VSS

* main transmission gate
* Low-threshold devices, because standard ones leave a gap near mid-supply where
* neither side conducts. Seven plates share the 100 ohm column buffer, so the bank
* settles with about (7 x 100 ohm + Rsw)(Cplate + Cp), and the p side alone carries
* the top of the range.
* n 6u: 0.25 kohm at 0.52 V, 6 kohm at 0.9 V (ss_cold)
XMN1 IN TRACK OUT VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* p 14u at the shortest low-threshold length: 1.7 kohm at 0.9 V, 0.57 kohm at 1.28 V (ss_cold)
XMP1 IN TRACKB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58

* half-size dummies on OUT
* drain and source shorted, so each takes back half the channel charge of its main device
XMN2 OUT TRACKB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2 OUT TRACK OUT VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
.ends sample_switch
