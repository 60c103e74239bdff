threshold codes by bisection
.include $ROOT/benches/lib/slice_fixture.spice
.csparam first_code=0
.csparam last_code=31
.csparam window=0.04
.csparam steps=7
.csparam follow_window=0.01
.csparam follow_steps=5
.csparam vdd_level={vdd}
.csparam vcm_level={vcm}

* supplies, references and clock
.include $ROOT/benches/lib/supplies.spice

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
