gulvo trim selector: off leakage into FB and on resistance, with the divider's fine taps
* the selector and the divider are inside the drawn core, so this block bench includes their schematics itself
.include "$ROOT/benches/common.inc"
.include "$ROOT/cells/gulvo_divider.spice"
.include "$ROOT/cells/gulvo_trimsel.spice"

* VOUT at 0.9 V feeds the divider, so each fine tap sits at its own level near 0.45 V
Vout vout 0 0.9
XDIV vout tlo thi 0
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 gulvo_divider
* selects as the decoder drives them, from the supply; all off to begin with
Vsel0 tsel0 0 0
Vsel1 tsel1 0 0
Vsel2 tsel2 0 0
Vsel3 tsel3 0 0
Vsel4 tsel4 0 0
Vsel5 tsel5 0 0
Vsel6 tsel6 0 0
Vsel7 tsel7 0 0
Vsel8 tsel8 0 0
Vsel9 tsel9 0 0
Vsel10 tsel10 0 0
Vsel11 tsel11 0 0
Vsel12 tsel12 0 0
Vsel13 tsel13 0 0
Vsel14 tsel14 0 0
Vsel15 tsel15 0 0
XTRIM 0 vout fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12 tsel13 tsel14 tsel15 fb gulvo_trimsel
* FB held at 0.45 V, where the loop holds it; the current in Vfb is what the selector puts into FB (the filter's
* capacitors carry none at DC)
Vfb fb 0 0.45
* the supply level, for the selects' high level
Vsupply_level supply_level 0 {vdd}

.control
op
let supply = v(supply_level)
set supply = "$&supply"
destroy
* leakage: every switch off, FB at 0.45 V and at the ends of the trim range at FB (0.43 and 0.47 V)
foreach level 0.43 0.45 0.47
  alter vfb dc = $level
  op
  let leak_na = 1e9 * abs(i(vfb))
  echo "leak_na = $&leak_na"
  destroy
end

* on resistance of the code -8, 0 and +7 switches: FB 20 mV off its tap, the voltage across the switch (from the
* tap to the selector's side of its 1 MOhm filter resistor) over its current
alter vfb dc = 0.45
foreach index 0 8 15
  alter vsel$index dc = $supply
  op
  let tap = v(fine$index) + 20m
  set tap = "$&tap"
  destroy
  alter vfb dc = $tap
  op
  let ron_kohm = 1e-3 * abs(v(xtrim.tap) - v(fine$index)) / abs(i(vfb))
  echo "ron_kohm = $&ron_kohm"
  destroy
  alter vsel$index dc = 0
end
.endc
.end
