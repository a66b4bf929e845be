* domino bench: the paper's OR2 stages next to ub_dor2_1, leakage and glitch height

* Written by python3 -m ubod.benches.domino --deck benches/domino.sp. Edit the generator, not this file.
* The paper's footless keeperless, footless-with-keeper and footed-with-keeper OR2 stages run next to
* the extracted ub_dor2_1. Each waits to evaluate (EN high, A = B = 0, Z low) while a 300 ps glitch
* on A grows by bisection, and a second copy of each, on its own supply, gives the leakage.

.SUBCKT dom_footless_bare A B EN Z VDD VSS
* ub_dor2_1's M1
X1 N_DYN EN VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* ub_dor2_1's MA and MB, sources on VSS through VEVAL
XA N_DYN A N_EVAL VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
XB N_DYN B N_EVAL VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
VEVAL N_EVAL VSS 0
* ub_dor2_1's M7
X7 Z N_DYN VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
* ub_dor2_1's M6, source on VSS
X6 Z N_DYN VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
.ENDS

.SUBCKT dom_footless_keeper A B EN Z VDD VSS
* ub_dor2_1's M1
X1 N_DYN EN VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* ub_dor2_1's MA and MB, sources on VSS through VEVAL
XA N_DYN A N_EVAL VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
XB N_DYN B N_EVAL VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
VEVAL N_EVAL VSS 0
* ub_dor2_1's M7
X7 Z N_DYN VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
* ub_dor2_1's M6, source on VSS
X6 Z N_DYN VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
* ub_dor2_1's MKP
XKP N_DYN Z VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.5u ng=1
.ENDS

.SUBCKT dom_footed_keeper A B EN Z VDD VSS
* ub_dor2_1's M1
X1 N_DYN EN VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* ub_dor2_1's MA and MB, sources on N_FOOT through VEVAL
XA N_DYN A N_EVAL VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
XB N_DYN B N_EVAL VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
VEVAL N_EVAL N_FOOT 0
* ub_dor2_1's M4
X4 N_FOOT EN VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* ub_dor2_1's M7
X7 Z N_DYN VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
* ub_dor2_1's M6, source on VSS
X6 Z N_DYN VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
* ub_dor2_1's MKP
XKP N_DYN Z VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.5u ng=1
.ENDS


.param edge = 2.9e-10
.param slot = 2e-09
.param lead = 1e-09
.param base = 3e-10
.param load = 1e-15
.param glitch = 5e-09
.csparam full = {vdd}

* KLU took 15 percent less time than the default solver on the noise deck.
.options klu

vdd vdd 0 {vdd}

.save v(vdd) v(z_dor2__z0_a0_b0_en1__a) v(a_dor2__z0_a0_b0_en1__a) v(z_footless_bare__z0_a0_b0_en1__a) v(a_footless_bare__z0_a0_b0_en1__a) v(z_footless_keeper__z0_a0_b0_en1__a) v(a_footless_keeper__z0_a0_b0_en1__a) v(z_footed_keeper__z0_a0_b0_en1__a)
.save v(a_footed_keeper__z0_a0_b0_en1__a) i(vleak_dor2) v(z_leak_dor2) i(vleak_footless_bare) v(z_leak_footless_bare) i(v.xleak_footless_bare.veval) i(vleak_footless_keeper) v(z_leak_footless_keeper)
.save i(v.xleak_footless_keeper.veval) i(vleak_footed_keeper) v(z_leak_footed_keeper) i(v.xleak_footed_keeper.veval)

.param keep_dor2__z0_a0_b0_en1__a = 1
.param height_dor2__z0_a0_b0_en1__a = {vdd}
.if (keep_dor2__z0_a0_b0_en1__a == 1)
va_dor2__z0_a0_b0_en1__a a_dor2__z0_a0_b0_en1__a 0 pwl(0 {0*vdd} {glitch} {0*vdd} {glitch+base/2} {0*vdd+height_dor2__z0_a0_b0_en1__a} {glitch+base} {0*vdd})
vb_dor2__z0_a0_b0_en1__a b_dor2__z0_a0_b0_en1__a 0 pwl(0 {0*vdd})
ven_dor2__z0_a0_b0_en1__a en_dor2__z0_a0_b0_en1__a 0 pwl(0 {0*vdd} {lead+0*slot} {0*vdd} {lead+0*slot+edge} {1*vdd})
xdor2__z0_a0_b0_en1__a a_dor2__z0_a0_b0_en1__a b_dor2__z0_a0_b0_en1__a en_dor2__z0_a0_b0_en1__a z_dor2__z0_a0_b0_en1__a vdd 0 ub_dor2_1
cz_dor2__z0_a0_b0_en1__a z_dor2__z0_a0_b0_en1__a 0 {load}
.endif

.param keep_footless_bare__z0_a0_b0_en1__a = 1
.param height_footless_bare__z0_a0_b0_en1__a = {vdd}
.if (keep_footless_bare__z0_a0_b0_en1__a == 1)
va_footless_bare__z0_a0_b0_en1__a a_footless_bare__z0_a0_b0_en1__a 0 pwl(0 {0*vdd} {glitch} {0*vdd} {glitch+base/2} {0*vdd+height_footless_bare__z0_a0_b0_en1__a} {glitch+base} {0*vdd})
vb_footless_bare__z0_a0_b0_en1__a b_footless_bare__z0_a0_b0_en1__a 0 pwl(0 {0*vdd})
ven_footless_bare__z0_a0_b0_en1__a en_footless_bare__z0_a0_b0_en1__a 0 pwl(0 {0*vdd} {lead+0*slot} {0*vdd} {lead+0*slot+edge} {1*vdd})
xfootless_bare__z0_a0_b0_en1__a a_footless_bare__z0_a0_b0_en1__a b_footless_bare__z0_a0_b0_en1__a en_footless_bare__z0_a0_b0_en1__a z_footless_bare__z0_a0_b0_en1__a vdd 0 dom_footless_bare
cz_footless_bare__z0_a0_b0_en1__a z_footless_bare__z0_a0_b0_en1__a 0 {load}
.endif

.param keep_footless_keeper__z0_a0_b0_en1__a = 1
.param height_footless_keeper__z0_a0_b0_en1__a = {vdd}
.if (keep_footless_keeper__z0_a0_b0_en1__a == 1)
va_footless_keeper__z0_a0_b0_en1__a a_footless_keeper__z0_a0_b0_en1__a 0 pwl(0 {0*vdd} {glitch} {0*vdd} {glitch+base/2} {0*vdd+height_footless_keeper__z0_a0_b0_en1__a} {glitch+base} {0*vdd})
vb_footless_keeper__z0_a0_b0_en1__a b_footless_keeper__z0_a0_b0_en1__a 0 pwl(0 {0*vdd})
ven_footless_keeper__z0_a0_b0_en1__a en_footless_keeper__z0_a0_b0_en1__a 0 pwl(0 {0*vdd} {lead+0*slot} {0*vdd} {lead+0*slot+edge} {1*vdd})
xfootless_keeper__z0_a0_b0_en1__a a_footless_keeper__z0_a0_b0_en1__a b_footless_keeper__z0_a0_b0_en1__a en_footless_keeper__z0_a0_b0_en1__a z_footless_keeper__z0_a0_b0_en1__a vdd 0 dom_footless_keeper
cz_footless_keeper__z0_a0_b0_en1__a z_footless_keeper__z0_a0_b0_en1__a 0 {load}
.endif

.param keep_footed_keeper__z0_a0_b0_en1__a = 1
.param height_footed_keeper__z0_a0_b0_en1__a = {vdd}
.if (keep_footed_keeper__z0_a0_b0_en1__a == 1)
va_footed_keeper__z0_a0_b0_en1__a a_footed_keeper__z0_a0_b0_en1__a 0 pwl(0 {0*vdd} {glitch} {0*vdd} {glitch+base/2} {0*vdd+height_footed_keeper__z0_a0_b0_en1__a} {glitch+base} {0*vdd})
vb_footed_keeper__z0_a0_b0_en1__a b_footed_keeper__z0_a0_b0_en1__a 0 pwl(0 {0*vdd})
ven_footed_keeper__z0_a0_b0_en1__a en_footed_keeper__z0_a0_b0_en1__a 0 pwl(0 {0*vdd} {lead+0*slot} {0*vdd} {lead+0*slot+edge} {1*vdd})
xfooted_keeper__z0_a0_b0_en1__a a_footed_keeper__z0_a0_b0_en1__a b_footed_keeper__z0_a0_b0_en1__a en_footed_keeper__z0_a0_b0_en1__a z_footed_keeper__z0_a0_b0_en1__a vdd 0 dom_footed_keeper
cz_footed_keeper__z0_a0_b0_en1__a z_footed_keeper__z0_a0_b0_en1__a 0 {load}
.endif

vleak_dor2 vdd_leak_dor2 0 {vdd}
ven_leak_dor2 en_leak_dor2 0 pwl(0 0 {lead} 0 {lead+edge} {vdd})
xleak_dor2 0 0 en_leak_dor2 z_leak_dor2 vdd_leak_dor2 0 ub_dor2_1
cz_leak_dor2 z_leak_dor2 0 {load}

vleak_footless_bare vdd_leak_footless_bare 0 {vdd}
ven_leak_footless_bare en_leak_footless_bare 0 pwl(0 0 {lead} 0 {lead+edge} {vdd})
xleak_footless_bare 0 0 en_leak_footless_bare z_leak_footless_bare vdd_leak_footless_bare 0 dom_footless_bare
cz_leak_footless_bare z_leak_footless_bare 0 {load}

vleak_footless_keeper vdd_leak_footless_keeper 0 {vdd}
ven_leak_footless_keeper en_leak_footless_keeper 0 pwl(0 0 {lead} 0 {lead+edge} {vdd})
xleak_footless_keeper 0 0 en_leak_footless_keeper z_leak_footless_keeper vdd_leak_footless_keeper 0 dom_footless_keeper
cz_leak_footless_keeper z_leak_footless_keeper 0 {load}

vleak_footed_keeper vdd_leak_footed_keeper 0 {vdd}
ven_leak_footed_keeper en_leak_footed_keeper 0 pwl(0 0 {lead} 0 {lead+edge} {vdd})
xleak_footed_keeper 0 0 en_leak_footed_keeper z_leak_footed_keeper vdd_leak_footed_keeper 0 dom_footed_keeper
cz_leak_footed_keeper z_leak_footed_keeper 0 {load}


.control
set wr_singlescale
set wr_vecnames
set numdgt = 10

echo "vdd $&full" > domino_runs.txt
echo "window 4.5e-09 5e-09 1.03e-08" >> domino_runs.txt
echo "case dor2__z0_a0_b0_en1__a dor2 z0_a0_b0_en1 A up Z=0" >> domino_runs.txt
echo "case footless_bare__z0_a0_b0_en1__a footless_bare z0_a0_b0_en1 A up Z=0" >> domino_runs.txt
echo "case footless_keeper__z0_a0_b0_en1__a footless_keeper z0_a0_b0_en1 A up Z=0" >> domino_runs.txt
echo "case footed_keeper__z0_a0_b0_en1__a footed_keeper z0_a0_b0_en1 A up Z=0" >> domino_runs.txt

let low_dor2__z0_a0_b0_en1__a = 0
let low_footless_bare__z0_a0_b0_en1__a = 0
let low_footless_keeper__z0_a0_b0_en1__a = 0
let low_footed_keeper__z0_a0_b0_en1__a = 0
let high_dor2__z0_a0_b0_en1__a = full
let high_footless_bare__z0_a0_b0_en1__a = full
let high_footless_keeper__z0_a0_b0_en1__a = full
let high_footed_keeper__z0_a0_b0_en1__a = full
let live_dor2__z0_a0_b0_en1__a = 1
let live_footless_bare__z0_a0_b0_en1__a = 1
let live_footless_keeper__z0_a0_b0_en1__a = 1
let live_footed_keeper__z0_a0_b0_en1__a = 1
let middle = 0
let deviation = 0

tran 100p 1.1e-08 1e-08
let current = -mean(i(vleak_footless_bare))
echo "leak footless_bare supply $&current" >> domino_runs.txt
let current = vecmax(v(z_leak_footless_bare))
echo "leak footless_bare z $&current" >> domino_runs.txt
let current = mean(i(v.xleak_footless_bare.veval))
echo "leak footless_bare eval $&current" >> domino_runs.txt
tran 100p 1.01e-07 1e-07
let current = -mean(i(vleak_dor2))
echo "leak dor2 supply $&current" >> domino_runs.txt
let current = vecmax(v(z_leak_dor2))
echo "leak dor2 z $&current" >> domino_runs.txt
let current = -mean(i(vleak_footless_keeper))
echo "leak footless_keeper supply $&current" >> domino_runs.txt
let current = vecmax(v(z_leak_footless_keeper))
echo "leak footless_keeper z $&current" >> domino_runs.txt
let current = mean(i(v.xleak_footless_keeper.veval))
echo "leak footless_keeper eval $&current" >> domino_runs.txt
let current = -mean(i(vleak_footed_keeper))
echo "leak footed_keeper supply $&current" >> domino_runs.txt
let current = vecmax(v(z_leak_footed_keeper))
echo "leak footed_keeper z $&current" >> domino_runs.txt
let current = mean(i(v.xleak_footed_keeper.veval))
echo "leak footed_keeper eval $&current" >> domino_runs.txt

foreach run 0 1 2 3 4 5 6 7 8
  if live_dor2__z0_a0_b0_en1__a > 0.5
    let middle = (low_dor2__z0_a0_b0_en1__a + high_dor2__z0_a0_b0_en1__a) / 2
    if $run eq 0
      let middle = full
    end
    alterparam height_dor2__z0_a0_b0_en1__a = $&middle
    echo "height {$run} dor2__z0_a0_b0_en1__a $&middle" >> domino_runs.txt
  end
  if live_footless_bare__z0_a0_b0_en1__a > 0.5
    let middle = (low_footless_bare__z0_a0_b0_en1__a + high_footless_bare__z0_a0_b0_en1__a) / 2
    if $run eq 0
      let middle = full
    end
    alterparam height_footless_bare__z0_a0_b0_en1__a = $&middle
    echo "height {$run} footless_bare__z0_a0_b0_en1__a $&middle" >> domino_runs.txt
  end
  if live_footless_keeper__z0_a0_b0_en1__a > 0.5
    let middle = (low_footless_keeper__z0_a0_b0_en1__a + high_footless_keeper__z0_a0_b0_en1__a) / 2
    if $run eq 0
      let middle = full
    end
    alterparam height_footless_keeper__z0_a0_b0_en1__a = $&middle
    echo "height {$run} footless_keeper__z0_a0_b0_en1__a $&middle" >> domino_runs.txt
  end
  if live_footed_keeper__z0_a0_b0_en1__a > 0.5
    let middle = (low_footed_keeper__z0_a0_b0_en1__a + high_footed_keeper__z0_a0_b0_en1__a) / 2
    if $run eq 0
      let middle = full
    end
    alterparam height_footed_keeper__z0_a0_b0_en1__a = $&middle
    echo "height {$run} footed_keeper__z0_a0_b0_en1__a $&middle" >> domino_runs.txt
  end
  reset
  tran 20p 1.03e-08 4.5e-09
  set waves = ( v(vdd) )
  if live_dor2__z0_a0_b0_en1__a > 0.5
    set waves = ( $waves v(z_dor2__z0_a0_b0_en1__a) v(a_dor2__z0_a0_b0_en1__a) )
  end
  if live_footless_bare__z0_a0_b0_en1__a > 0.5
    set waves = ( $waves v(z_footless_bare__z0_a0_b0_en1__a) v(a_footless_bare__z0_a0_b0_en1__a) )
  end
  if live_footless_keeper__z0_a0_b0_en1__a > 0.5
    set waves = ( $waves v(z_footless_keeper__z0_a0_b0_en1__a) v(a_footless_keeper__z0_a0_b0_en1__a) )
  end
  if live_footed_keeper__z0_a0_b0_en1__a > 0.5
    set waves = ( $waves v(z_footed_keeper__z0_a0_b0_en1__a) v(a_footed_keeper__z0_a0_b0_en1__a) )
  end
  set file = domino_run_{$run}.txt
  wrdata $file $waves
  echo "run {$run} $file" >> domino_runs.txt
  if live_dor2__z0_a0_b0_en1__a > 0.5
    let deviation = 0
    if vecmax(v(z_dor2__z0_a0_b0_en1__a)) - 0 > deviation
      let deviation = vecmax(v(z_dor2__z0_a0_b0_en1__a)) - 0
    end
    if 0 - vecmin(v(z_dor2__z0_a0_b0_en1__a)) > deviation
      let deviation = 0 - vecmin(v(z_dor2__z0_a0_b0_en1__a))
    end
    let middle = (low_dor2__z0_a0_b0_en1__a + high_dor2__z0_a0_b0_en1__a) / 2
    if $run eq 0
      let middle = full
    end
    if deviation > 0.1 * full
      let high_dor2__z0_a0_b0_en1__a = middle
    else
      let low_dor2__z0_a0_b0_en1__a = middle
      if $run eq 0
        let live_dor2__z0_a0_b0_en1__a = 0
        alterparam keep_dor2__z0_a0_b0_en1__a = 0
      end
    end
  end
  if live_footless_bare__z0_a0_b0_en1__a > 0.5
    let deviation = 0
    if vecmax(v(z_footless_bare__z0_a0_b0_en1__a)) - 0 > deviation
      let deviation = vecmax(v(z_footless_bare__z0_a0_b0_en1__a)) - 0
    end
    if 0 - vecmin(v(z_footless_bare__z0_a0_b0_en1__a)) > deviation
      let deviation = 0 - vecmin(v(z_footless_bare__z0_a0_b0_en1__a))
    end
    let middle = (low_footless_bare__z0_a0_b0_en1__a + high_footless_bare__z0_a0_b0_en1__a) / 2
    if $run eq 0
      let middle = full
    end
    if deviation > 0.1 * full
      let high_footless_bare__z0_a0_b0_en1__a = middle
    else
      let low_footless_bare__z0_a0_b0_en1__a = middle
      if $run eq 0
        let live_footless_bare__z0_a0_b0_en1__a = 0
        alterparam keep_footless_bare__z0_a0_b0_en1__a = 0
      end
    end
  end
  if live_footless_keeper__z0_a0_b0_en1__a > 0.5
    let deviation = 0
    if vecmax(v(z_footless_keeper__z0_a0_b0_en1__a)) - 0 > deviation
      let deviation = vecmax(v(z_footless_keeper__z0_a0_b0_en1__a)) - 0
    end
    if 0 - vecmin(v(z_footless_keeper__z0_a0_b0_en1__a)) > deviation
      let deviation = 0 - vecmin(v(z_footless_keeper__z0_a0_b0_en1__a))
    end
    let middle = (low_footless_keeper__z0_a0_b0_en1__a + high_footless_keeper__z0_a0_b0_en1__a) / 2
    if $run eq 0
      let middle = full
    end
    if deviation > 0.1 * full
      let high_footless_keeper__z0_a0_b0_en1__a = middle
    else
      let low_footless_keeper__z0_a0_b0_en1__a = middle
      if $run eq 0
        let live_footless_keeper__z0_a0_b0_en1__a = 0
        alterparam keep_footless_keeper__z0_a0_b0_en1__a = 0
      end
    end
  end
  if live_footed_keeper__z0_a0_b0_en1__a > 0.5
    let deviation = 0
    if vecmax(v(z_footed_keeper__z0_a0_b0_en1__a)) - 0 > deviation
      let deviation = vecmax(v(z_footed_keeper__z0_a0_b0_en1__a)) - 0
    end
    if 0 - vecmin(v(z_footed_keeper__z0_a0_b0_en1__a)) > deviation
      let deviation = 0 - vecmin(v(z_footed_keeper__z0_a0_b0_en1__a))
    end
    let middle = (low_footed_keeper__z0_a0_b0_en1__a + high_footed_keeper__z0_a0_b0_en1__a) / 2
    if $run eq 0
      let middle = full
    end
    if deviation > 0.1 * full
      let high_footed_keeper__z0_a0_b0_en1__a = middle
    else
      let low_footed_keeper__z0_a0_b0_en1__a = middle
      if $run eq 0
        let live_footed_keeper__z0_a0_b0_en1__a = 0
        alterparam keep_footed_keeper__z0_a0_b0_en1__a = 0
      end
    end
  end
end
.endc

.end
