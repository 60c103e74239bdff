power at 200 MS/s
.include $ROOT/circuits/quantizer.spice
.include $ROOT/benches/lib/quantizer_sources.spice
.include $ROOT/benches/lib/uniform_codes.spice
.include $ROOT/tests/cases/power64.spice

* supplies, references and clock
.include $ROOT/benches/lib/supplies.spice

XSRC vsrc CMSRC REFPSRC REFNSRC CLKSRC VIN VCM VREFP VREFN CLK quantizer_sources
XCODE
+ T1_0 T1_1 T1_2 T1_3 T1_4 T2_0 T2_1 T2_2 T2_3 T2_4 T3_0 T3_1 T3_2 T3_3 T3_4 T4_0 T4_1 T4_2 T4_3 T4_4 T5_0 T5_1 T5_2 T5_3 T5_4 T6_0 T6_1 T6_2 T6_3 T6_4 T7_0 T7_1 T7_2 T7_3 T7_4 VDDL 0 uniform_codes
XQ VIN VCM VREFP VREFN CLK
+ T1_0 T1_1 T1_2 T1_3 T1_4 T2_0 T2_1 T2_2 T2_3 T2_4 T3_0 T3_1 T3_2 T3_3 T3_4 T4_0 T4_1 T4_2 T4_3 T4_4 T5_0 T5_1 T5_2 T5_3 T5_4 T6_0 T6_1 T6_2 T6_3 T6_4 T7_0 T7_1 T7_2 T7_3 T7_4
+ D0 D1 D2 CLK_EQ VDD 0 quantizer

* start the divider in a known state
.ic v(xq.xclk.div0)=0 v(xq.xclk.div1)=0

.control
set num_threads=1
save v(VDD) v(CMSRC) v(REFPSRC) v(REFNSRC) i(VDD) i(VCMS) i(VRPS) i(VRNS)
* 100 ps step ceiling
tran 100p 330n 0 100p

* average over 64 whole conversions
meas tran supply_ma avg i(VDD) from=5n to=325n
meas tran common_ma avg i(VCMS) from=5n to=325n
meas tran refp_ma avg i(VRPS) from=5n to=325n
meas tran refn_ma avg i(VRNS) from=5n to=325n

* power that each source delivers
let supply_mw = -1e3*v(VDD)[0]*supply_ma
let vrefp_mw = -1e3*v(REFPSRC)[0]*refp_ma
let vrefn_mw = -1e3*v(REFNSRC)[0]*refn_ma
let common_mode_mw = -1e3*v(CMSRC)[0]*common_ma

* Count a source that absorbs power as zero. The external source that sinks its current
* burns that power, and the charge was already counted where it left VDD or VREFP.
let power_mw = 0
foreach source supply_mw vrefp_mw vrefn_mw common_mode_mw
  let delivered = $source
  echo "$source = $&delivered"
  if delivered > 0
    let power_mw = power_mw + delivered
  else
    echo "$source absorbs power and is counted as zero"
  end
end
echo "power_mw = $&power_mw"
.endc
.end
