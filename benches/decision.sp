decision time and phase timing at code 16
.include $ROOT/benches/lib/slice_fixture.spice
* input 5 mV past the threshold
.param overdrive=0.005

* supplies, references and clock
.include $ROOT/benches/lib/supplies.spice

* code 16
VC0 C0 0 0
VC1 C1 0 0
VC2 C2 0 0
VC3 C3 0 0
VC4 C4 0 {vdd}

* input below, above, then below the threshold
VSRC SRC 0 PWL(0 {vcm-overdrive} 8.0n {vcm-overdrive} 8.1n {vcm+overdrive} 13.0n {vcm+overdrive} 13.1n {vcm-overdrive})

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

* Phases of the conversion at 10 ns, from CLK at the pin crossing vdd/2. Each time is
* preset to -1 because a failed measure keeps the value that the name held before.
let period = 5e-9
let track_fall = -1
let dac_rise = -1
let clk_eq_rise = -1
let cmp_rise = -1
let q_valid = -1
let track_rise = -1
meas tran track_fall trig v(xf.CLK) val=$&half td=9n rise=1 targ v(xf.TRACK) val=$&half td=9n fall=1
meas tran dac_rise trig v(xf.CLK) val=$&half td=9n rise=1 targ v(xf.DAC) val=$&half td=9n rise=1
meas tran clk_eq_rise trig v(xf.CLK) val=$&half td=9n rise=1 targ v(xf.CLK_EQ) val=$&half td=9n rise=1
meas tran cmp_rise trig v(xf.CLK) val=$&half td=9n rise=1 targ v(xf.CMP) val=$&half td=9n rise=1
meas tran q_valid trig v(xf.CLK) val=$&half td=9n rise=1 targ v(Q) val=$&half td=9n rise=1
meas tran track_rise trig v(xf.CLK) val=$&half td=9n rise=1 targ v(xf.TRACK) val=$&half td=9n rise=1

* print only the times that fall inside this conversion
* Q is valid only where the conversion decided right.
if qpos < half
  let q_valid = -1
end
foreach phase track_fall dac_rise clk_eq_rise cmp_rise q_valid track_rise
  let time_of_phase = $phase
  if time_of_phase > 0 and time_of_phase < period
    let phase_ns = 1e9*time_of_phase
    echo "{$phase}_ns = $&phase_ns"
  else
    echo "$phase not measured in the conversion at 10 ns"
  end
end
.endc
.end
