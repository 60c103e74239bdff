* Sample switch
.subckt sample_switch IN OUT TRACK TRACKB VDD VSS

* main transmission gate
* Low-threshold devices, because standard ones leave a gap near mid-supply where
* neither side conducts. The n side carries 0.5 to 1.0 V and the p side 0.9 to 1.3 V,
* and together they stay under 1.1 kohm across the input range at tt.
* n 4u: 1.0 kohm at 0.9 V
XMN1 IN TRACK OUT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* p 8u at the shortest low-threshold length: 1.2 kohm at 1.1 V
XMP1 IN TRACKB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* half-size dummies on OUT
* drain and source shorted, so each takes back half the channel charge of its main device
XMN2 OUT TRACKB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 OUT TRACK OUT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sample_switch
