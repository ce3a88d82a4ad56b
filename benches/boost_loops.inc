* The boost path's inputs are inside the drawn core, so this bench builds the core from the schematics of its
* blocks (gulvo_ota, gulvo_pass, gulvo_divider, gulvo_trimsel, gulvo_boost) to put a probe at each input.
* side 1: the release comparator's loop, probe between FBIN and the boost's FB input
* side 2: the step detector's loop, probe between VOUT and the boost's VOUT input
* side 3: the main loop, probe between FB and FBIN, which the amplifier and the release comparator both read
* state 0: at rest; 1: engaged, the release side held at its peak by 60 mV at its input and the step side by
* 1 uA drawn from its sense node, ten times its trip current; 2: the release side held at its trip point
.include "$ROOT/benches/common.inc"
.include "$ROOT/cells/gulvo_ota.spice"
.include "$ROOT/cells/gulvo_pass.spice"
.include "$ROOT/cells/gulvo_divider.spice"
.include "$ROOT/cells/gulvo_trimsel.spice"
.include "$ROOT/cells/gulvo_boost.spice"
.param vac=1 iac=0 offset=0 drawn=0 hold=1e15 vgate=0.8

* side and state as node voltages, which the control block can read
Vside side_mark 0 {side}
Vstate state_mark 0 {state}
.param on1={side == 1 ? 1 : 0} on2={side == 2 ? 1 : 0} on3={side == 3 ? 1 : 0}

XSOURCES vin vref ibn bench_core_sources level={vdd}
XOTA vin 0 vref fbin ibn gate gulvo_ota
XPASS vin gate vout gulvo_pass
XDIV vout tlo thi 0
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 gulvo_divider
* the trim selector at code 0, as in the core: TSEL8 on VIN
XTRIM 0 vout fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ 0 0 0 0 0 0 0 0 vin 0 0 0 0 0 0 0 fb gulvo_trimsel
XBOOST vin 0 boost_vout boost_fb vref gate ibn boost_en gulvo_boost
Vboost boost_en 0 {vdd}
XNEXT vin vref vout thi tlo ibn bench_core_next
* the island model, resistive towards 0 V, as in the stability bench
XISLAND vout bench_island iload={iload} cpar={cpar}

* GATE held at its regulating level at DC, so that the main loop keeps VOUT while the boost carries its
* engaged current; 1 GH is open from the probes' lowest frequency up
Lhold gate gate_hold 1g
Rhold gate_hold gate_level {hold}
Vhold gate_level 0 {vgate}

* probes: voltage in series, current into the input side; the ones not in use are plain wires
Vrelease fbin boost_fb DC {-offset} AC {vac * on1}
Irelease 0 boost_fb DC 0 AC {iac * on1}
Vstep vout boost_vout DC 0 AC {vac * on2}
Istep 0 boost_vout DC 0 AC {iac * on2}
Vmain fb fbin DC 0 AC {vac * on3}
Imain 0 fbin DC 0 AC {iac * on3}
Iengage xboost.a_d 0 {drawn}

.control
* the regulating gate level at rest, then the hold
op
let level = v(gate)
let side_now = v(side_mark)
let state_now = v(state_mark)
set side_value = $&side_now
set state_value = $&state_now
alterparam vgate=$&level
alterparam hold=1m
reset

if $state_value = 1
  alterparam offset=60m
  alterparam drawn=1u
end
if $state_value = 2
  * trip point: the release comparator's output at half the supply, by bisection of the offset;
  * the bounds are control variables, since every op starts a new plot
  set low = 0
  set high = 0.06
  set count = 0
  while $count < 14
    let middle_now = ($low + $high) / 2
    set middle = $&middle_now
    alterparam offset=$middle
    reset
    op
    let above = v(xboost.o_u) - v(vin) / 2
    if above > 0
      set low = $middle
    else
      set high = $middle
    end
    let count_now = $count + 1
    set count = $&count_now
  end
  let offset_mv = $middle * 1000
  echo "trip_offset_mv = $&offset_mv"
end
reset
op
let vout_dc = v(vout)
echo "engaged_vout_v = $&vout_dc"
if vout_dc < 0.864 | vout_dc > 0.936
  echo "boost loops: VOUT is $&vout_dc V at the probes' operating point, so the loop is not regulating"
  quit 1
end

ac dec 20 100 1g
set wr_singlescale
if $side_value = 1
  wrdata tian_v.txt v(boost_fb) i(vrelease)
end
if $side_value = 2
  wrdata tian_v.txt v(boost_vout) i(vstep)
end
if $side_value = 3
  wrdata tian_v.txt v(fbin) i(vmain)
end
alterparam vac=0
alterparam iac=1
reset
ac dec 20 100 1g
if $side_value = 1
  wrdata tian_i.txt v(boost_fb) i(vrelease)
end
if $side_value = 2
  wrdata tian_i.txt v(boost_vout) i(vstep)
end
if $side_value = 3
  wrdata tian_i.txt v(fbin) i(vmain)
end
.endc
