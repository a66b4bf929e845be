* kit bench: ub_c2_1 and ub_ac2p_1 against their kit-cell loops, same inputs, same run

* signoff drops the kit's netlist and supplies the kit cells as extracted by Magic,
* like our cells. A plain ngspice run takes the kit's schematic netlists from it.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/tests/cases/kit/ub_c2_kit.spice
.include $ROOT/tests/cases/kit/ub_ac2p_kit.spice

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

* One input edge per slot from lead on. ub_c2_1's arcs are the odd slots (A rise,
* A fall, B rise, B fall), and each even slot sets the other input before its arc.
* ub_ac2p_1 takes b on P, and the same edges give its arcs in slots 1 (A rise with
* P high), 3 (A fall with P low), 5 (P rise) and 6 (A fall with P high).
va a 0 pwl(0 0 {lead+slot} 0 {lead+slot+ramp} {vdd} {lead+3*slot} {vdd} {lead+3*slot+ramp} 0
+ {lead+4*slot} 0 {lead+4*slot+ramp} {vdd} {lead+6*slot} {vdd} {lead+6*slot+ramp} 0)
vb b 0 pwl(0 0 {lead} 0 {lead+ramp} {vdd} {lead+2*slot} {vdd} {lead+2*slot+ramp} 0
+ {lead+5*slot} 0 {lead+5*slot+ramp} {vdd} {lead+7*slot} {vdd} {lead+7*slot+ramp} 0)

* each cell on its own supply, so that its energy is its own
xub_c2_1_ours_light a b z_ub_c2_1_ours_light vdd_ub_c2_1_ours_light 0 ub_c2_1
xub_c2_1_kit_light a b z_ub_c2_1_kit_light vdd_ub_c2_1_kit_light 0 ub_c2_kit
xub_c2_1_ours_middle a b z_ub_c2_1_ours_middle vdd_ub_c2_1_ours_middle 0 ub_c2_1
xub_c2_1_kit_middle a b z_ub_c2_1_kit_middle vdd_ub_c2_1_kit_middle 0 ub_c2_kit
xub_c2_1_ours_heavy a b z_ub_c2_1_ours_heavy vdd_ub_c2_1_ours_heavy 0 ub_c2_1
xub_c2_1_kit_heavy a b z_ub_c2_1_kit_heavy vdd_ub_c2_1_kit_heavy 0 ub_c2_kit
xub_ac2p_1_ours_light a b z_ub_ac2p_1_ours_light vdd_ub_ac2p_1_ours_light 0 ub_ac2p_1
xub_ac2p_1_kit_light a b z_ub_ac2p_1_kit_light vdd_ub_ac2p_1_kit_light 0 ub_ac2p_kit
xub_ac2p_1_ours_middle a b z_ub_ac2p_1_ours_middle vdd_ub_ac2p_1_ours_middle 0 ub_ac2p_1
xub_ac2p_1_kit_middle a b z_ub_ac2p_1_kit_middle vdd_ub_ac2p_1_kit_middle 0 ub_ac2p_kit
xub_ac2p_1_ours_heavy a b z_ub_ac2p_1_ours_heavy vdd_ub_ac2p_1_ours_heavy 0 ub_ac2p_1
xub_ac2p_1_kit_heavy a b z_ub_ac2p_1_kit_heavy vdd_ub_ac2p_1_kit_heavy 0 ub_ac2p_kit

vub_c2_1_ours_light vdd_ub_c2_1_ours_light 0 {vdd}
vub_c2_1_kit_light vdd_ub_c2_1_kit_light 0 {vdd}
vub_c2_1_ours_middle vdd_ub_c2_1_ours_middle 0 {vdd}
vub_c2_1_kit_middle vdd_ub_c2_1_kit_middle 0 {vdd}
vub_c2_1_ours_heavy vdd_ub_c2_1_ours_heavy 0 {vdd}
vub_c2_1_kit_heavy vdd_ub_c2_1_kit_heavy 0 {vdd}
vub_ac2p_1_ours_light vdd_ub_ac2p_1_ours_light 0 {vdd}
vub_ac2p_1_kit_light vdd_ub_ac2p_1_kit_light 0 {vdd}
vub_ac2p_1_ours_middle vdd_ub_ac2p_1_ours_middle 0 {vdd}
vub_ac2p_1_kit_middle vdd_ub_ac2p_1_kit_middle 0 {vdd}
vub_ac2p_1_ours_heavy vdd_ub_ac2p_1_ours_heavy 0 {vdd}
vub_ac2p_1_kit_heavy vdd_ub_ac2p_1_kit_heavy 0 {vdd}

cub_c2_1_ours_light z_ub_c2_1_ours_light 0 {light}
cub_c2_1_kit_light z_ub_c2_1_kit_light 0 {light}
cub_c2_1_ours_middle z_ub_c2_1_ours_middle 0 {middle}
cub_c2_1_kit_middle z_ub_c2_1_kit_middle 0 {middle}
cub_c2_1_ours_heavy z_ub_c2_1_ours_heavy 0 {heavy}
cub_c2_1_kit_heavy z_ub_c2_1_kit_heavy 0 {heavy}
cub_ac2p_1_ours_light z_ub_ac2p_1_ours_light 0 {light}
cub_ac2p_1_kit_light z_ub_ac2p_1_kit_light 0 {light}
cub_ac2p_1_ours_middle z_ub_ac2p_1_ours_middle 0 {middle}
cub_ac2p_1_kit_middle z_ub_ac2p_1_kit_middle 0 {middle}
cub_ac2p_1_ours_heavy z_ub_ac2p_1_ours_heavy 0 {heavy}
cub_ac2p_1_kit_heavy z_ub_ac2p_1_kit_heavy 0 {heavy}

.control
* one column per arc: the cell, the arc, the input that moves, its edge and its slot
set cells = ( ub_c2_1 ub_c2_1 ub_c2_1 ub_c2_1 ub_ac2p_1 ub_ac2p_1 ub_ac2p_1 ub_ac2p_1 )
set arcs = ( a_rise a_fall b_rise b_fall a_rise a_fall_p0 p_rise a_fall_p1 )
set inputs = ( a a b b a a b a )
set edges = ( rise fall rise fall rise fall rise fall )
set slots = ( 1 3 5 7 1 3 5 6 )
set loads = ( light middle heavy )
set duts = ( ours kit )

tran 10p $&span

* ubod.benches.kit reads kit_arcs.txt. The measures print to kit_measures.log,
* so that signoff does not take their lines for figures.
echo "vdd $&full" > kit_arcs.txt
echo "cell dut arc load_f delay_s supply_j leakage_w window_s z_start_v z_end_v" >> kit_arcs.txt
echo "kit bench measures" > kit_measures.log
let arc = 1
foreach name $arcs
  set cell = $cells[$&arc]
  set input = $inputs[$&arc]
  set edge = $edges[$&arc]
  let start = lead + $slots[$&arc]*slot
  let stop = start + slot
  let quiet = start - 1n
  let window = stop - start
  foreach load $loads
    let cload = $load
    foreach dut $duts
      * Clear the last loop's measures, so that a failed one leaves an empty field, not a stale value.
      unlet delay charge leakage z_start z_end supply power
      meas tran delay trig v($input) val=$&half $edge=1 td=$&start targ v(z_{$cell}_{$dut}_{$load}) val=$&half $edge=1 td=$&start >> kit_measures.log
      meas tran charge integ i(v{$cell}_{$dut}_{$load}) from=$&start to=$&stop >> kit_measures.log
      * Leakage comes from the 1 fF copy, whose Z has settled. At 300 fF the ns before slot 6
      * still carries the tail of slot 5's rising Z, which at ss exceeds the leakage a thousandfold.
      meas tran leakage avg i(v{$cell}_{$dut}_light) from=$&quiet to=$&start >> kit_measures.log
      meas tran z_start find v(z_{$cell}_{$dut}_{$load}) at=$&start >> kit_measures.log
      meas tran z_end find v(z_{$cell}_{$dut}_{$load}) at=$&stop >> kit_measures.log
      let supply = -full*charge
      let power = -full*leakage
      echo "$cell $dut $name $&cload $&delay $&supply $&power $&window $&z_start $&z_end" >> kit_arcs.txt
    end
  end
  let arc = arc + 1
end
.endc

.end
