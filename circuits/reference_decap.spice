* Reference decoupling capacitors
.subckt reference_decap VREFP VREFN VCM VSS shares=7

* 36 MIM units of 30 um x 30 um for each slice share, 65.5 pF at tt
* A share covers about 0.035 mm^2 of capm for each node, 0.10 mm^2 for the three,
* and seven shares give 458 pF on each node in about 0.73 mm^2. The bottom plate
* (c1, met3) goes to VSS, so its own parasitic to the substrate is shorted.
XCREFP VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m={36*shares}
XCREFN VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m={36*shares}
XCCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m={36*shares}
.ends reference_decap
