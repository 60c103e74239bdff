decision time and phase timing at code 16
.include $ROOT/benches/lib/slice_fixture.spice
* input 5 mV past the threshold, programmed or found
.param overdrive=0.005
.param centre=0

* supplies, references and clock
.include $ROOT/benches/lib/supplies.spice

* code 16
VC0 C0 0 0
VC1 C1 0 0
VC2 C2 0 0
VC3 C3 0 0
VC4 C4 0 {vdd}

* input below, above, then below the threshold
VSRC SRC 0 PWL(0 {vcm+centre-overdrive} 8.0n {vcm+centre-overdrive} 8.1n {vcm+centre+overdrive} 13.0n {vcm+centre+overdrive} 13.1n {vcm+centre-overdrive})

XF SRC CMSRC REFPSRC REFNSRC CLKSRC C0 C1 C2 C3 C4 Q VDD VDDL 0 slice_fixture

* start the divider so that CLK_EQ rises on the second CLK edge, at 10 ns
.ic v(xf.xclk.div0)=0 v(xf.xclk.div1)=0

.control
set num_threads=1
* 10 ps step ceiling
tran 10p 19n 0 10p
let half = v(VDD)[0]/2

* a wrong or missing decision counts as a whole period
let tpos = 5e-9
let tneg = 5e-9
meas tran tpos trig v(xf.CMP) val=$&half td=10n rise=1 targ v(Q) val=$&half td=10n rise=1
meas tran tneg trig v(xf.CMP) val=$&half td=15n rise=1 targ v(Q) val=$&half td=15n fall=1
meas tran qpos find v(Q) at=14.9n
meas tran qneg find v(Q) at=18.9n
if qpos < half
  let tpos = 5e-9
end
if qneg > half
  let tneg = 5e-9
end
echo "pos $&tpos" > decision.txt
echo "neg $&tneg" >> decision.txt

* phase times of the conversion at 10 ns
.include $ROOT/benches/lib/phase_times.control
.endc
.end
