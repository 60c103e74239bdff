* Threshold array
.subckt threshold_array TOP VCM VREFP VREFN DAC B0 B1 B2 B3 B4 VDD VSS

* DAC phases
* DACB opens the common-mode switches and closes the shared VREFP switch,
* DAC2 closes the shared VREFN switch one gate later, so the plates leave VCM first.
* The inverters are sized for the shared switches below, since their gate charge
* at 200 MS/s in 14 arrays is most of the supply power outside the clock generator.
XMD1 DACB DAC VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD2 DACB DAC VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD3 DAC2 DACB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 DAC2 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* shared reference switches
* About the width of the largest group driver. At 60 um of p and 12 um of n the code 0
* plates settled worse (2.4 mV against 1.8 mV at CMP, tt), because the larger gate
* kicked VREFP through the package when DACB fell and cost 0.45 mW in 14 arrays.
XMRP PR DACB VREFP VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRN NR DAC2 VREFN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* rail clamps, on while DAC is low
* Without them PR and NR float in the track phase, still near their references and
* kicked further by the shared switch gates, and they hold the plates of the groups
* that they drive away from VCM through the group drivers. At ss_cold the VREFP plates
* sat 0.3 to 0.5 V above VCM when the next sample was taken.
* The PR clamp is a p device, because PR comes down from VREFP and an n device at
* VCM hardly conducts at ss_cold. Both clamps only hold the rails, which the plates'
* own return switches no longer wait on, so they are small.
XMCPR PR DAC VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNR NR DACB VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code buffers
* Static gates hold the group-driver inputs. A code stored on the driver gates themselves
* was pulled by up to 0.3 V through their gate-drain capacitance when the plates moved.
* The first stage loads the code latch lightly, the second is scaled to its driver pair.
XMBI4P BN4 B4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBI4N BN4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBO4P G4 BN4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBO4N G4 BN4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBI3P BN3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBI3N BN3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBO3P G3 BN3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBO3N G3 BN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBI2P BN2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBI2N BN2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBO2P G2 BN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBO2N G2 BN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBI1P BN1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBI1N BN1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBO1P G1 BN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBO1N G1 BN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBI0P BN0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBI0N BN0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBO0P G0 BN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBO0N G0 BN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* group drivers, an inverter between PR and NR for each bit
* Widths scale with the group, so every group settles with the same time constant,
* 1.2 um of p and 0.25 um of n for each unit. The p side is the slow one, because its
* source sits at VREFP and its well at VDD. B high sends the group to VREFN.
XMP4 BOT4 G4 PR VDD sky130_fd_pr__pfet_01v8 w=19.2 l=0.15 ad=5.568 as=5.568 pd=38.98 ps=38.98
XMN4 BOT4 G4 NR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 BOT3 G3 PR VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
XMN3 BOT3 G3 NR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 BOT2 G2 PR VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMN2 BOT2 G2 NR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 BOT1 G1 PR VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMN1 BOT1 G1 NR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP0 BOT0 G0 PR VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN0 BOT0 G0 NR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* termination unit, always to VREFP
XMPT BOTT VSS PR VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* common-mode switches, on while DAC is low
* Low-threshold transmission gates. Near VCM an n device alone has little drive at 1.71 V,
* because its source sits at 0.9 V with the body at VSS, and the single-unit groups were still
* 22 to 35 mV above VCM when TRACK fell at ss_cold. The p side conducts best from VREFP.
* The n side is 0.75 um and the p side 0.5 um for each unit. The one-unit groups
* get twice their share, for the driver junctions and strap on them.
XMC4 BOT4 DACB VCM VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCP4 BOT4 DAC VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC3 BOT3 DACB VCM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCP3 BOT3 DAC VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 BOT2 DACB VCM VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCP2 BOT2 DAC VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1 BOT1 DACB VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCP1 BOT1 DAC VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC0 BOT0 DACB VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCP0 BOT0 DAC VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCT BOTT DACB VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCPT BOTT DAC VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* units, 1.8 um square, 7.6 fF each
XC4_1 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC4_2 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC4_3 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC4_4 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC4_5 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC4_6 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC4_7 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC4_8 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC4_9 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC4_10 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC4_11 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC4_12 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC4_13 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC4_14 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC4_15 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC4_16 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC3_1 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC3_2 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC3_3 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC3_4 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC3_5 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC3_6 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC3_7 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC3_8 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC2_1 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC2_2 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC2_3 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC2_4 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC1_1 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC1_2 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC0_1 TOP BOT0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XCT_1 TOP BOTT sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
.ends threshold_array
