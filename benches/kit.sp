* kit bench: ub_c2_1 and ub_ac2p_1 against their kit-cell loops over the Liberty index, same run

* signoff drops the kit's netlist and supplies the kit cells as extracted by Magic,
* like our cells. A plain ngspice run takes the kit's schematic netlists from it.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/tests/cases/kit/ub_c2_kit.spice
.include $ROOT/tests/cases/kit/ub_ac2p_kit.spice

* Input slew from 20 to 80 percent, on a straight ramp of slew/0.6. The control section
* steps it through the Liberty index.
.param slew = 18.6p
.param ramp = {slew/0.6}

* Each slot gives Z 6 ns after its input ramp ends, which leaves Z within 0.5 percent of its
* rail by the slot's end, even at 300 fF and ss.
.param lead = 1n
.param slot = {ramp+6n}

* The characteriser's options and largest step. Against a 5 ps step at tt they moved no delay
* ratio by more than 0.001 and no energy ratio by more than 0.009, and the run took 104 s where
* the default options with a 10 ps step took 189 s.
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17

.csparam half = {vdd/2}
.csparam full = {vdd}
.csparam lead = {lead}
.csparam slot = {slot}
* The run ends 100 ps after the last slot, since a measure at the run's very end can fail.
.csparam span = {lead+8*slot+100p}

* One input edge per slot from lead on. ub_c2_1's arcs are the odd slots (A rise,
* A fall, B rise, B fall), and each even slot sets the other input before its arc.
* ub_ac2p_1 takes b on P, and the same edges give its arcs in slots 1 (A rise with
* P high), 3 (A fall with P low), 5 (P rise) and 6 (A fall with P high).
va a 0 pwl(0 0 {lead+slot} 0 {lead+slot+ramp} {vdd} {lead+3*slot} {vdd} {lead+3*slot+ramp} 0
+ {lead+4*slot} 0 {lead+4*slot+ramp} {vdd} {lead+6*slot} {vdd} {lead+6*slot+ramp} 0)
vb b 0 pwl(0 0 {lead} 0 {lead+ramp} {vdd} {lead+2*slot} {vdd} {lead+2*slot+ramp} 0
+ {lead+5*slot} 0 {lead+5*slot+ramp} {vdd} {lead+7*slot} {vdd} {lead+7*slot+ramp} 0)

* the loads of the Liberty index
.param load1 = 1f
.param load39 = 39f
.param load108 = 108f
.param load180 = 180f
.param load300 = 300f
.csparam load1 = {load1}
.csparam load39 = {load39}
.csparam load108 = {load108}
.csparam load180 = {load180}
.csparam load300 = {load300}

* Each cell on its own supply, so that its energy is its own, at each load of the Liberty
* index. Copies are named for the cell, ours or the kit loop, and the load.
xub_c2_1_ours_load1 a b z_ub_c2_1_ours_load1 vdd_ub_c2_1_ours_load1 0 ub_c2_1
xub_c2_1_kit_load1 a b z_ub_c2_1_kit_load1 vdd_ub_c2_1_kit_load1 0 ub_c2_kit
xub_c2_1_ours_load39 a b z_ub_c2_1_ours_load39 vdd_ub_c2_1_ours_load39 0 ub_c2_1
xub_c2_1_kit_load39 a b z_ub_c2_1_kit_load39 vdd_ub_c2_1_kit_load39 0 ub_c2_kit
xub_c2_1_ours_load108 a b z_ub_c2_1_ours_load108 vdd_ub_c2_1_ours_load108 0 ub_c2_1
xub_c2_1_kit_load108 a b z_ub_c2_1_kit_load108 vdd_ub_c2_1_kit_load108 0 ub_c2_kit
xub_c2_1_ours_load180 a b z_ub_c2_1_ours_load180 vdd_ub_c2_1_ours_load180 0 ub_c2_1
xub_c2_1_kit_load180 a b z_ub_c2_1_kit_load180 vdd_ub_c2_1_kit_load180 0 ub_c2_kit
xub_c2_1_ours_load300 a b z_ub_c2_1_ours_load300 vdd_ub_c2_1_ours_load300 0 ub_c2_1
xub_c2_1_kit_load300 a b z_ub_c2_1_kit_load300 vdd_ub_c2_1_kit_load300 0 ub_c2_kit
xub_ac2p_1_ours_load1 a b z_ub_ac2p_1_ours_load1 vdd_ub_ac2p_1_ours_load1 0 ub_ac2p_1
xub_ac2p_1_kit_load1 a b z_ub_ac2p_1_kit_load1 vdd_ub_ac2p_1_kit_load1 0 ub_ac2p_kit
xub_ac2p_1_ours_load39 a b z_ub_ac2p_1_ours_load39 vdd_ub_ac2p_1_ours_load39 0 ub_ac2p_1
xub_ac2p_1_kit_load39 a b z_ub_ac2p_1_kit_load39 vdd_ub_ac2p_1_kit_load39 0 ub_ac2p_kit
xub_ac2p_1_ours_load108 a b z_ub_ac2p_1_ours_load108 vdd_ub_ac2p_1_ours_load108 0 ub_ac2p_1
xub_ac2p_1_kit_load108 a b z_ub_ac2p_1_kit_load108 vdd_ub_ac2p_1_kit_load108 0 ub_ac2p_kit
xub_ac2p_1_ours_load180 a b z_ub_ac2p_1_ours_load180 vdd_ub_ac2p_1_ours_load180 0 ub_ac2p_1
xub_ac2p_1_kit_load180 a b z_ub_ac2p_1_kit_load180 vdd_ub_ac2p_1_kit_load180 0 ub_ac2p_kit
xub_ac2p_1_ours_load300 a b z_ub_ac2p_1_ours_load300 vdd_ub_ac2p_1_ours_load300 0 ub_ac2p_1
xub_ac2p_1_kit_load300 a b z_ub_ac2p_1_kit_load300 vdd_ub_ac2p_1_kit_load300 0 ub_ac2p_kit

vub_c2_1_ours_load1 vdd_ub_c2_1_ours_load1 0 {vdd}
vub_c2_1_kit_load1 vdd_ub_c2_1_kit_load1 0 {vdd}
vub_c2_1_ours_load39 vdd_ub_c2_1_ours_load39 0 {vdd}
vub_c2_1_kit_load39 vdd_ub_c2_1_kit_load39 0 {vdd}
vub_c2_1_ours_load108 vdd_ub_c2_1_ours_load108 0 {vdd}
vub_c2_1_kit_load108 vdd_ub_c2_1_kit_load108 0 {vdd}
vub_c2_1_ours_load180 vdd_ub_c2_1_ours_load180 0 {vdd}
vub_c2_1_kit_load180 vdd_ub_c2_1_kit_load180 0 {vdd}
vub_c2_1_ours_load300 vdd_ub_c2_1_ours_load300 0 {vdd}
vub_c2_1_kit_load300 vdd_ub_c2_1_kit_load300 0 {vdd}
vub_ac2p_1_ours_load1 vdd_ub_ac2p_1_ours_load1 0 {vdd}
vub_ac2p_1_kit_load1 vdd_ub_ac2p_1_kit_load1 0 {vdd}
vub_ac2p_1_ours_load39 vdd_ub_ac2p_1_ours_load39 0 {vdd}
vub_ac2p_1_kit_load39 vdd_ub_ac2p_1_kit_load39 0 {vdd}
vub_ac2p_1_ours_load108 vdd_ub_ac2p_1_ours_load108 0 {vdd}
vub_ac2p_1_kit_load108 vdd_ub_ac2p_1_kit_load108 0 {vdd}
vub_ac2p_1_ours_load180 vdd_ub_ac2p_1_ours_load180 0 {vdd}
vub_ac2p_1_kit_load180 vdd_ub_ac2p_1_kit_load180 0 {vdd}
vub_ac2p_1_ours_load300 vdd_ub_ac2p_1_ours_load300 0 {vdd}
vub_ac2p_1_kit_load300 vdd_ub_ac2p_1_kit_load300 0 {vdd}

cub_c2_1_ours_load1 z_ub_c2_1_ours_load1 0 {load1}
cub_c2_1_kit_load1 z_ub_c2_1_kit_load1 0 {load1}
cub_c2_1_ours_load39 z_ub_c2_1_ours_load39 0 {load39}
cub_c2_1_kit_load39 z_ub_c2_1_kit_load39 0 {load39}
cub_c2_1_ours_load108 z_ub_c2_1_ours_load108 0 {load108}
cub_c2_1_kit_load108 z_ub_c2_1_kit_load108 0 {load108}
cub_c2_1_ours_load180 z_ub_c2_1_ours_load180 0 {load180}
cub_c2_1_kit_load180 z_ub_c2_1_kit_load180 0 {load180}
cub_c2_1_ours_load300 z_ub_c2_1_ours_load300 0 {load300}
cub_c2_1_kit_load300 z_ub_c2_1_kit_load300 0 {load300}
cub_ac2p_1_ours_load1 z_ub_ac2p_1_ours_load1 0 {load1}
cub_ac2p_1_kit_load1 z_ub_ac2p_1_kit_load1 0 {load1}
cub_ac2p_1_ours_load39 z_ub_ac2p_1_ours_load39 0 {load39}
cub_ac2p_1_kit_load39 z_ub_ac2p_1_kit_load39 0 {load39}
cub_ac2p_1_ours_load108 z_ub_ac2p_1_ours_load108 0 {load108}
cub_ac2p_1_kit_load108 z_ub_ac2p_1_kit_load108 0 {load108}
cub_ac2p_1_ours_load180 z_ub_ac2p_1_ours_load180 0 {load180}
cub_ac2p_1_kit_load180 z_ub_ac2p_1_kit_load180 0 {load180}
cub_ac2p_1_ours_load300 z_ub_ac2p_1_ours_load300 0 {load300}
cub_ac2p_1_kit_load300 z_ub_ac2p_1_kit_load300 0 {load300}

.control
* one column per arc: the cell, the arc, the input that moves, its edge and its slot
set cells = ( ub_c2_1 ub_c2_1 ub_c2_1 ub_c2_1 ub_ac2p_1 ub_ac2p_1 ub_ac2p_1 ub_ac2p_1 )
set arcs = ( a_rise a_fall b_rise b_fall a_rise a_fall_p0 p_rise a_fall_p1 )
set inputs = ( a a b b a a b a )
set edges = ( rise fall rise fall rise fall rise fall )
set slots = ( 1 3 5 7 1 3 5 6 )
set duts = ( ours kit )

* the Liberty index, as the characteriser writes it
set slews = ( 18.6p 174p 640.8p 1263p 2507.4p )
set loads = ( load1 load39 load108 load180 load300 )

* ubod.benches.kit reads kit_arcs.txt. The measures print to kit_measures.log,
* so that signoff does not take their lines for figures.
echo "vdd $&full" > kit_arcs.txt
echo "cell dut arc slew_s load_f delay_s supply_j leakage_w window_s z_start_v z_end_v" >> kit_arcs.txt
echo "kit bench measures" > kit_measures.log

* reset re-reads the netlist, so slot and span follow the new slew
foreach slew $slews
  alterparam slew = $slew
  reset
  tran 10p $&span 0 50p
  let slew_s = $slew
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
        meas tran leakage avg i(v{$cell}_{$dut}_load1) from=$&quiet to=$&start >> kit_measures.log
        meas tran z_start find v(z_{$cell}_{$dut}_{$load}) at=$&start >> kit_measures.log
        meas tran z_end find v(z_{$cell}_{$dut}_{$load}) at=$&stop >> kit_measures.log
        let supply = -full*charge
        let power = -full*leakage
        echo "$cell $dut $name $&slew_s $&cload $&delay $&supply $&power $&window $&z_start $&z_end" >> kit_arcs.txt
      end
    end
    let arc = arc + 1
  end
end
.endc

.end
