* StrongARM sense amplifier
.subckt strongarm INP INN CLK OUTP OUTN VDD VSS

* tail
* 3u: about 150 uA at the start of evaluation, enough for 0.3 ns regeneration at tt
XMT TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair
* 4u x 0.2u: about 5 fF of gate on each top plate (Cp budget) against about 4 mV sigma of Vt mismatch
XM1 XP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 XN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair
* 1u at 0.2u length: short regeneration time constant, longer than minimum for matching
XM3 OUTN OUTP XP VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 OUTP OUTN XN VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge
* 0.5u: resets outputs and drains well inside the 2.5 ns reset phase
XM7 OUTN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 OUTP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9 XP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 XN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends strongarm
