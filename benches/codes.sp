threshold codes by bisection
.include $ROOT/benches/lib/slice_fixture.spice
.param vr=0.4267
.csparam first_code=0
.csparam last_code=31
.csparam vdd_level={vdd}
.csparam vcm_level={vcm}

* supplies and references
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
VCMS CMSRC 0 {vcm}
VRPS REFPSRC 0 {vcm+vr}
VRNS REFNSRC 0 {vcm-vr}

* 200 MHz clock, first rise at 5 ns
VCK CLKSRC 0 PULSE(0 {vdd} 5n 100p 100p 2.4n 5n)

* code and input, moved by the search
VC0 C0 0 DC 0
VC1 C1 0 DC 0
VC2 C2 0 DC 0
VC3 C3 0 DC 0
VC4 C4 0 DC 0
VSRC SRC 0 DC {vcm}

XF SRC CMSRC REFPSRC REFNSRC CLKSRC C0 C1 C2 C3 C4 Q VDD VDDL 0 slice_fixture

.include $ROOT/benches/lib/bisection.spice
.end
