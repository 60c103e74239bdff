* Dummy threshold array
.subckt dummy_array TOP VCM VDD VSS

* common-mode switch, always on
* The dummy side only samples, so its plates need no drivers. One transmission gate with
* the width of all the main array's common-mode switches together gives the bottom plates
* the same path to VCM when the sample switch opens. With the bottom plates strapped to VCM
* directly, TOPN sat 2.2 mV higher at CMP (decision bench, tt).
XMC BOT VDD VCM VSS sky130_fd_pr__nfet_01v8_lvt w=25.5 l=0.15 ad=7.395 as=7.395 pd=51.58 ps=51.58
XMCP BOT VSS VCM VDD sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58

* units, 1.8 um square, 7.6 fF each, as many as the main array with its termination unit
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC9 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC10 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC11 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC12 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC13 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC14 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC15 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC16 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC17 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC18 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC19 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC20 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC21 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC22 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC23 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC24 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC25 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC26 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC27 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC28 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC29 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC30 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC31 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC32 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
.ends dummy_array
