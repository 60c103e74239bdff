* Bench supplies, references and clock
* The reference half-span sits above 400 mV to cancel the attenuation by the top-plate
* parasitic. It centres the gain between ss_hot (cap high) and ff_cold (cap low), from the
* end-code thresholds of the codes bench on the schematic.
.param vr=0.479

* supplies, the code buffers on their own
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}

* common mode and references
VCMS CMSRC 0 {vcm}
VRPS REFPSRC 0 {vcm+vr}
VRNS REFNSRC 0 {vcm-vr}

* 200 MHz clock, first rise at 5 ns
VCK CLKSRC 0 PULSE(0 {vdd} 5n 100p 100p 2.4n 5n)
