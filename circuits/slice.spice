* Comparator slice
.subckt slice VIN VCM VREFP VREFN TRACK TRACKB DAC CMP B0 B1 B2 B3 B4 Q QB VDD VSS

* code latches
* Dynamic: each pass gate stores the code on its group driver's gates, about 5 to 15 fF,
* which holds for the 2.5 ns of the conversion phase with microvolts of leakage.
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
XSP VIN TOPP TRACK TRACKB VDD VSS sample_switch
XSN VCM TOPN TRACK TRACKB VDD VSS sample_switch

* main array at the programmed code
XAP TOPP VCM VREFP VREFN DAC BL0 BL1 BL2 BL3 BL4 VDD VSS threshold_array

* dummy code latches, code 16
* The same pass gates as the main array's, so the group drivers of both arrays see the
* same gate kick and both top plates settle alike.
XM0N VSS TRACK DL0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM0P VSS TRACKB DL0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1N VSS TRACK DL1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1P VSS TRACKB DL1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2N VSS TRACK DL2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2P VSS TRACKB DL2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3N VSS TRACK DL3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3P VSS TRACKB DL3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4N VDD TRACK DL4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4P VDD TRACKB DL4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dummy array at code 16
* It switches like the main array, 16 units to each reference, so both top plates
* see the same switch feedthrough and the comparator the same kickback.
XAN TOPN VCM VREFP VREFN DAC DL0 DL1 DL2 DL3 DL4 VDD VSS threshold_array

* comparator and latch
XCMP TOPP TOPN CMP OUTP OUTN VDD VSS strongarm
XSR OUTN OUTP Q QB VDD VSS sr_latch

* wire estimates
* top plates from the arrays to the switch and comparator, about 20 um each
CWP TOPP VSS 2f
CWN TOPN VSS 2f
.ends slice
