* Comparator slice
.subckt slice VIN VCM VCMS VREFP VREFN TRACK TRACKB DAC CMP B0 B1 B2 B3 B4 Q QB VDD VSS

* code latches
* Each pass gate stores the code on the first code buffer of the array, which the
* plates cannot reach, and holds it through the conversion phase.
XL0N B0 TRACK BL0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL0P B0 TRACKB BL0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL1N B1 TRACK BL1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL1P B1 TRACKB BL1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2N B2 TRACK BL2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2P B2 TRACKB BL2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL3N B3 TRACK BL3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL3P B3 TRACKB BL3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL4N B4 TRACK BL4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL4P B4 TRACKB BL4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sampling, input and common mode
* The dummy side samples VCMS, which reaches VCM through a replica of the column
* buffer's 100 ohm, so both switches open into the same source and their charge
* injection cancels. Fed from VCM directly, the seven input switches dumping into
* VIN left up to +7.6 mV of offset at ff_cold.
XSP VIN TOPP TRACK TRACKB VDD VSS sample_switch
XSN VCMS TOPN TRACK TRACKB VDD VSS sample_switch

* main array at the programmed code
XAP TOPP VCM VREFP VREFN DAC BL0 BL1 BL2 BL3 BL4 VDD VSS threshold_array

* dummy array, held at VCM
* Only its top plate samples. Switching it in the net-zero pattern of code 16 doubled the
* reference charge and cost about 0.6 mW in seven slices, for no gain in the decision at
* code 16.
XAN TOPN VCM VDD VSS dummy_array

* comparator and latch
XCMP TOPP TOPN CMP OUTP OUTN VDD VSS strongarm
XSR OUTN OUTP Q QB VDD VSS sr_latch

.ends slice
