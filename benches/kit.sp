* kit bench: ub_c2_1 against the kit-cell loop, same inputs, same run

* signoff drops the kit's netlist and supplies the kit cells as extracted by Magic,
* like ub_c2_1. A plain ngspice run takes the kit's schematic netlists from it.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/tests/cases/kit/ub_c2_kit.spice

* input slew from 20 to 80 percent, on a straight ramp of slew/0.6
.param slew = 174p
.param ramp = {slew/0.6}

* A 6 ns slot leaves Z within 0.5 percent of its rail by the slot's end, even at 300 fF and ss.
.param lead = 1n
.param slot = 6n

* loads from light to the largest Liberty load
.param light = 1f
.param middle = 39f
.param heavy = 300f

.csparam half = {vdd/2}
.csparam full = {vdd}
.csparam lead = {lead}
.csparam slot = {slot}
.csparam span = {lead+8*slot}
.csparam light = {light}
.csparam middle = {middle}
.csparam heavy = {heavy}

* One input edge per slot from lead on. Odd slots are the arcs (A rise, A fall,
* B rise, B fall), and each even slot sets the other input before its arc.
va a 0 pwl(0 0 {lead+slot} 0 {lead+slot+ramp} {vdd} {lead+3*slot} {vdd} {lead+3*slot+ramp} 0
+ {lead+4*slot} 0 {lead+4*slot+ramp} {vdd} {lead+6*slot} {vdd} {lead+6*slot+ramp} 0)
vb b 0 pwl(0 0 {lead} 0 {lead+ramp} {vdd} {lead+2*slot} {vdd} {lead+2*slot+ramp} 0
+ {lead+5*slot} 0 {lead+5*slot+ramp} {vdd} {lead+7*slot} {vdd} {lead+7*slot+ramp} 0)

* each cell on its own supply, so that its energy is its own
xours_light a b z_ours_light vdd_ours_light 0 ub_c2_1
xkit_light a b z_kit_light vdd_kit_light 0 ub_c2_kit
xours_middle a b z_ours_middle vdd_ours_middle 0 ub_c2_1
xkit_middle a b z_kit_middle vdd_kit_middle 0 ub_c2_kit
xours_heavy a b z_ours_heavy vdd_ours_heavy 0 ub_c2_1
xkit_heavy a b z_kit_heavy vdd_kit_heavy 0 ub_c2_kit

vours_light vdd_ours_light 0 {vdd}
vkit_light vdd_kit_light 0 {vdd}
vours_middle vdd_ours_middle 0 {vdd}
vkit_middle vdd_kit_middle 0 {vdd}
vours_heavy vdd_ours_heavy 0 {vdd}
vkit_heavy vdd_kit_heavy 0 {vdd}

cours_light z_ours_light 0 {light}
ckit_light z_kit_light 0 {light}
cours_middle z_ours_middle 0 {middle}
ckit_middle z_kit_middle 0 {middle}
cours_heavy z_ours_heavy 0 {heavy}
ckit_heavy z_kit_heavy 0 {heavy}

.control
set arcs = ( a_rise a_fall b_rise b_fall )
set inputs = ( a a b b )
set edges = ( rise fall rise fall )
set loads = ( light middle heavy )
set duts = ( ours kit )

tran 10p $&span

* ubod.benches.kit reads kit_arcs.txt. The measures print to kit_measures.log,
* so that signoff does not take their lines for figures.
echo "vdd $&full" > kit_arcs.txt
echo "dut arc load_f delay_s supply_j leakage_w window_s z_start_v z_end_v" >> kit_arcs.txt
echo "kit bench measures" > kit_measures.log
let arc = 1
foreach name $arcs
  set input = $inputs[$&arc]
  set edge = $edges[$&arc]
  let start = lead + (2*arc - 1)*slot
  let stop = start + slot
  let quiet = start - 1n
  let window = stop - start
  foreach load $loads
    let cload = $load
    foreach dut $duts
      * Clear the last loop's measures, so that a failed one leaves an empty field, not a stale value.
      unlet delay charge leakage z_start z_end supply power
      meas tran delay trig v($input) val=$&half $edge=1 td=$&start targ v(z_{$dut}_{$load}) val=$&half $edge=1 td=$&start >> kit_measures.log
      meas tran charge integ i(v{$dut}_{$load}) from=$&start to=$&stop >> kit_measures.log
      meas tran leakage avg i(v{$dut}_{$load}) from=$&quiet to=$&start >> kit_measures.log
      meas tran z_start find v(z_{$dut}_{$load}) at=$&start >> kit_measures.log
      meas tran z_end find v(z_{$dut}_{$load}) at=$&stop >> kit_measures.log
      let supply = -full*charge
      let power = -full*leakage
      echo "$dut $name $&cload $&delay $&supply $&power $&window $&z_start $&z_end" >> kit_arcs.txt
    end
  end
  let arc = arc + 1
end
.endc

.end
