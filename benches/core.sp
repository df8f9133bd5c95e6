core bench: free-running ilfd cores over bank codes and the vtune span
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/coil_pi.spice
.include ../cells/cap_bank.spice
.include ../cells/pierce_core.spice
.include ../cells/inj_gm.spice
.param vdd=1.8
.param vpre='vdd/2'

* one core wired as in the ilfd, injection disabled and its input static at the
* receiver's common mode; bench bias current and an ideal mid-scale vq
.subckt free_core d g vt b0 b1 b2 b3 VDD VSS
xcore d g vt vq b0 b1 b2 b3 ibc VDD VSS pierce_core
xinj rxp d g VSS VDD VSS inj_gm
xcoil d g VSS coil_pi
vrxp rxp VSS 'vdd-0.19'
vq vq VSS 'vdd/2'
icore VDD ibc 50u
ikick d VSS pulse(0 2m 0 10p 10p 150p 1)
.ends free_core

vdd VDD 0 {vdd}
vss VSS 0 0
vhi hi 0 {vdd}
vlo lo 0 0
vtlo tlo 0 0
vtpre tpre 0 {vpre}
vthi thi 0 {vdd}

xlo0 dlo0 glo0 tlo lo lo lo lo VDD VSS free_core
xpre0 dpre0 gpre0 tpre lo lo lo lo VDD VSS free_core
xhi0 dhi0 ghi0 thi lo lo lo lo VDD VSS free_core
xlo1 dlo1 glo1 tlo hi lo lo lo VDD VSS free_core
xpre1 dpre1 gpre1 tpre hi lo lo lo VDD VSS free_core
xhi1 dhi1 ghi1 thi hi lo lo lo VDD VSS free_core
xlo2 dlo2 glo2 tlo lo hi lo lo VDD VSS free_core
xpre2 dpre2 gpre2 tpre lo hi lo lo VDD VSS free_core
xhi2 dhi2 ghi2 thi lo hi lo lo VDD VSS free_core
xlo3 dlo3 glo3 tlo hi hi lo lo VDD VSS free_core
xpre3 dpre3 gpre3 tpre hi hi lo lo VDD VSS free_core
xhi3 dhi3 ghi3 thi hi hi lo lo VDD VSS free_core
xlo4 dlo4 glo4 tlo lo lo hi lo VDD VSS free_core
xpre4 dpre4 gpre4 tpre lo lo hi lo VDD VSS free_core
xhi4 dhi4 ghi4 thi lo lo hi lo VDD VSS free_core
xlo5 dlo5 glo5 tlo hi lo hi lo VDD VSS free_core
xpre5 dpre5 gpre5 tpre hi lo hi lo VDD VSS free_core
xhi5 dhi5 ghi5 thi hi lo hi lo VDD VSS free_core
xlo6 dlo6 glo6 tlo lo hi hi lo VDD VSS free_core
xpre6 dpre6 gpre6 tpre lo hi hi lo VDD VSS free_core
xhi6 dhi6 ghi6 thi lo hi hi lo VDD VSS free_core
xlo7 dlo7 glo7 tlo hi hi hi lo VDD VSS free_core
xpre7 dpre7 gpre7 tpre hi hi hi lo VDD VSS free_core
xhi7 dhi7 ghi7 thi hi hi hi lo VDD VSS free_core
xlo8 dlo8 glo8 tlo lo lo lo hi VDD VSS free_core
xpre8 dpre8 gpre8 tpre lo lo lo hi VDD VSS free_core
xhi8 dhi8 ghi8 thi lo lo lo hi VDD VSS free_core
xlo9 dlo9 glo9 tlo hi lo lo hi VDD VSS free_core
xpre9 dpre9 gpre9 tpre hi lo lo hi VDD VSS free_core
xhi9 dhi9 ghi9 thi hi lo lo hi VDD VSS free_core
xlo10 dlo10 glo10 tlo lo hi lo hi VDD VSS free_core
xpre10 dpre10 gpre10 tpre lo hi lo hi VDD VSS free_core
xhi10 dhi10 ghi10 thi lo hi lo hi VDD VSS free_core
xlo11 dlo11 glo11 tlo hi hi lo hi VDD VSS free_core
xpre11 dpre11 gpre11 tpre hi hi lo hi VDD VSS free_core
xhi11 dhi11 ghi11 thi hi hi lo hi VDD VSS free_core
xlo12 dlo12 glo12 tlo lo lo hi hi VDD VSS free_core
xpre12 dpre12 gpre12 tpre lo lo hi hi VDD VSS free_core
xhi12 dhi12 ghi12 thi lo lo hi hi VDD VSS free_core
xlo13 dlo13 glo13 tlo hi lo hi hi VDD VSS free_core
xpre13 dpre13 gpre13 tpre hi lo hi hi VDD VSS free_core
xhi13 dhi13 ghi13 thi hi lo hi hi VDD VSS free_core
xlo14 dlo14 glo14 tlo lo hi hi hi VDD VSS free_core
xpre14 dpre14 gpre14 tpre lo hi hi hi VDD VSS free_core
xhi14 dhi14 ghi14 thi lo hi hi hi VDD VSS free_core
xlo15 dlo15 glo15 tlo hi hi hi hi VDD VSS free_core
xpre15 dpre15 gpre15 tpre hi hi hi hi VDD VSS free_core
xhi15 dhi15 ghi15 thi hi hi hi hi VDD VSS free_core

* start every tank at its oscillating mean, so the coupling caps of the tuning slices
* (20 kohm, about 18 ns) do not drift through the measurement
.ic v(dlo0)=0.65 v(glo0)=0.65 v(dpre0)=0.65 v(gpre0)=0.65 v(dhi0)=0.65 v(ghi0)=0.65
.ic v(dlo1)=0.65 v(glo1)=0.65 v(dpre1)=0.65 v(gpre1)=0.65 v(dhi1)=0.65 v(ghi1)=0.65
.ic v(dlo2)=0.65 v(glo2)=0.65 v(dpre2)=0.65 v(gpre2)=0.65 v(dhi2)=0.65 v(ghi2)=0.65
.ic v(dlo3)=0.65 v(glo3)=0.65 v(dpre3)=0.65 v(gpre3)=0.65 v(dhi3)=0.65 v(ghi3)=0.65
.ic v(dlo4)=0.65 v(glo4)=0.65 v(dpre4)=0.65 v(gpre4)=0.65 v(dhi4)=0.65 v(ghi4)=0.65
.ic v(dlo5)=0.65 v(glo5)=0.65 v(dpre5)=0.65 v(gpre5)=0.65 v(dhi5)=0.65 v(ghi5)=0.65
.ic v(dlo6)=0.65 v(glo6)=0.65 v(dpre6)=0.65 v(gpre6)=0.65 v(dhi6)=0.65 v(ghi6)=0.65
.ic v(dlo7)=0.65 v(glo7)=0.65 v(dpre7)=0.65 v(gpre7)=0.65 v(dhi7)=0.65 v(ghi7)=0.65
.ic v(dlo8)=0.65 v(glo8)=0.65 v(dpre8)=0.65 v(gpre8)=0.65 v(dhi8)=0.65 v(ghi8)=0.65
.ic v(dlo9)=0.65 v(glo9)=0.65 v(dpre9)=0.65 v(gpre9)=0.65 v(dhi9)=0.65 v(ghi9)=0.65
.ic v(dlo10)=0.65 v(glo10)=0.65 v(dpre10)=0.65 v(gpre10)=0.65 v(dhi10)=0.65 v(ghi10)=0.65
.ic v(dlo11)=0.65 v(glo11)=0.65 v(dpre11)=0.65 v(gpre11)=0.65 v(dhi11)=0.65 v(ghi11)=0.65
.ic v(dlo12)=0.65 v(glo12)=0.65 v(dpre12)=0.65 v(gpre12)=0.65 v(dhi12)=0.65 v(ghi12)=0.65
.ic v(dlo13)=0.65 v(glo13)=0.65 v(dpre13)=0.65 v(gpre13)=0.65 v(dhi13)=0.65 v(ghi13)=0.65
.ic v(dlo14)=0.65 v(glo14)=0.65 v(dpre14)=0.65 v(gpre14)=0.65 v(dhi14)=0.65 v(ghi14)=0.65
.ic v(dlo15)=0.65 v(glo15)=0.65 v(dpre15)=0.65 v(gpre15)=0.65 v(dhi15)=0.65 v(ghi15)=0.65

.options method=trap
.control
set num_threads=1
* with every tank held at its .ic, gmin stepping crawls at -40 C (over 12 minutes with no point
* found); source stepping alone finds the operating point in seconds
option noopiter gminsteps=0
* 10 ps is 50 steps a cycle: at tt -40 C, code 8, a 10 ps run reads 0.11% below a 2.5 ps run
* (5 ps: 0.02%), at half the cost of 5 ps
tran 10p 9.5n 0 10p

* frequency of each tank over 8 periods after 4 ns
let fail = 0
let fpre = vector(16)
let flo = vector(16)
let fhi = vector(16)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach t lo pre hi
    let t1 = 0
    let t2 = 0
    meas tran t1 when v(d$t$c)=v(g$t$c) rise=1 td=4n
    meas tran t2 when v(d$t$c)=v(g$t$c) rise=9 td=4n
    if t2 <= t1
      echo "error: no frequency for code $c vtune $t"
      let fail = 1
    else
      let f{$t}[$c] = 8/(t2-t1)
    end
  end
end
if fail > 0
  quit 1
end

* bands: vtune raises the varactor capacitance, so the top of a band is at vtune = 0
let ftop = flo
let fbot = fhi
let upper = vecmax(ftop)
let lower = vecmin(fbot)
let f_high_ghz = upper/1e9
let f_low_ghz = lower/1e9
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"

* overlap of bands c and c+1, as a share of the larger of their steps to the next code
let step = vector(16)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let step[$c] = fpre[$c] - fpre[$c+1]
end
let step[15] = step[14]
let least = 1e3
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let larger = step[$c]
  if step[$c+1] > larger
    let larger = step[$c+1]
  end
  let share = 100*(ftop[$c+1] - fbot[$c])/larger
  if share < least
    let least = share
  end
end
let overlap_pct = least
echo "overlap_pct = $&overlap_pct"

let vtune_preset_v = tpre[0]
echo "vtune_preset_v = $&vtune_preset_v"
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let fc = fpre[$c]/1e6
  let up = (ftop[$c] - fpre[$c])/1e6
  let dn = (fpre[$c] - fbot[$c])/1e6
  echo "f_c{$c}_mhz = $&fc"
  echo "span_up_c{$c}_mhz = $&up"
  echo "span_dn_c{$c}_mhz = $&dn"
end
.endc
.end

