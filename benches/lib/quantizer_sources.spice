* Quantizer bench sources
* Column buffer, package and clock impedances between the bench sources and the pins.
.subckt quantizer_sources SRC CMSRC REFPSRC REFNSRC CLKSRC VIN VCM VREFP VREFN CLK

* column buffer
RIN SRC VIN 100

* package, common mode and references
RCM CMSRC VCM1 10
LCM VCM1 VCM 1n
RRP REFPSRC VRP1 10
LRP VRP1 VREFP 1n
RRN REFNSRC VRN1 10
LRN VRN1 VREFN 1n

* clock
RCK CLKSRC CLK 50
.ends quantizer_sources
