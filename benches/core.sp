core bench: free-running ilfd cores over bank codes, the common varactor span and temperature
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/coil_pi.spice
.include ../cells/cap_bank.spice
.include ../cells/pierce_core.spice
.include ../cells/inj_gm.spice
* the supply comes from the corner (signoff sim and signoff run); a .param vdd here would override it
.param tankmean=0.66

* one core wired as in the ilfd, injection disabled and its input static at the
* receiver's common mode; bench bias current and an ideal mid-scale vq
.subckt free_core d g vt b0 b1 b2 b3 VDD VSS
xcore d g vt vq b0 b1 b2 b3 ibc VDD VSS pierce_core
xinj rxp d g VSS VDD VSS inj_gm
xcoil d g VSS coil_pi
vrxp rxp VSS 'vdd-0.19'
vq vq VSS 'vdd/2'
icore VDD ibc 50u
* a hard kick brings the swing within 1% of its final value by 4 ns
ikick d VSS pulse(0 12m 0 10p 10p 150p 1)
.ends free_core

vdd VDD 0 {vdd}
vss VSS 0 0

* the supply's value, read by the control script
vsupplyref supplyref 0 {vdd}

* four slots; each run sets a slot's bank code and vtune (the preset vd_rep at half of vdd,
* or a window tap at 1/6 or 5/6 of vdd)
vt0 tv0 0 {vdd/2}
vb0s0 b0s0 0 0
vb1s0 b1s0 0 0
vb2s0 b2s0 0 0
vb3s0 b3s0 0 0
x0 d0 g0 tv0 b0s0 b1s0 b2s0 b3s0 VDD VSS free_core

vt1 tv1 0 {vdd/2}
vb0s1 b0s1 0 0
vb1s1 b1s1 0 0
vb2s1 b2s1 0 0
vb3s1 b3s1 0 0
x1 d1 g1 tv1 b0s1 b1s1 b2s1 b3s1 VDD VSS free_core

vt2 tv2 0 {vdd/2}
vb0s2 b0s2 0 0
vb1s2 b1s2 0 0
vb2s2 b2s2 0 0
vb3s2 b3s2 0 0
x2 d2 g2 tv2 b0s2 b1s2 b2s2 b3s2 VDD VSS free_core

vt3 tv3 0 {vdd/2}
vb0s3 b0s3 0 0
vb1s3 b1s3 0 0
vb2s3 b2s3 0 0
vb3s3 b3s3 0 0
x3 d3 g3 tv3 b0s3 b1s3 b2s3 b3s3 VDD VSS free_core

* start every tank at its oscillating mean, so the coupling caps of the tuning slices hold
* their settled charge; a mean 0.1 V off moves the slices' bias by about 80 mV, which
* relaxes only through their 20 kohm (about 18 ns)
.ic v(d0)={tankmean} v(g0)={tankmean} v(d1)={tankmean} v(g1)={tankmean} v(d2)={tankmean} v(g2)={tankmean} v(d3)={tankmean} v(g3)={tankmean}

.options method=trap
.control
set num_threads=1
* with every tank held at its .ic, gmin stepping crawls at -40 C (over 12 minutes with no point
* found); source stepping alone finds the operating point in seconds
option noopiter gminsteps=0
save v(d0) v(g0) v(d1) v(g1) v(d2) v(g2) v(d3) v(g3) v(supplyref)

* results live in the constants plot, so every later run can reach them
setplot const
let fpre = vector(16)
let flo = vector(16)
let fhi = vector(16)
let fcold = vector(16)
let fhot = vector(16)
let fkvup = vector(16)
let fkvdn = vector(16)
let kvdone = vector(16)*0
let driftdone = vector(16)*0
let slotcode = vector(4)
let slotvt = vector(4)
let fslot = vector(4)
let supply = 0
let middle = 0
let runfail = 0
op
let supply[0] = v(supplyref)
destroy
setplot const
let vpre = supply/2
let vtaplo = supply/6
let vtaphi = 5*supply/6
let dv = 0.05

* runs 0 to 11: four codes a run at the preset and at both taps, at the corner's temperature;
* run 12: kv about the preset at the code nearest 2.00 GHz and its neighbour;
* runs 13 and 14: that code and three around it at -40 and 125 C.
* each temperature starts with a short run that finds the tanks' oscillating mean for .ic
let run = 0
let calibrated = -1
while run < 15
  if run > 12
    let calibrated = -1
    if run = 13
      option temp=-40
    else
      option temp=125
    end
  end
  if calibrated < 0
    foreach s 0 1 2 3
      alter vt$s dc = $&vpre
      alter vb0s$s dc = 0
      alter vb1s$s dc = 0
      alter vb2s$s dc = 0
      alter vb3s$s dc = $&supply
    end
    tran 5p 5.5n 0 5p
    let t1 = 0
    let t2 = 0
    meas tran t1 when v(d0)=v(g0) rise=1 td=3n
    meas tran t2 when v(d0)=v(g0) rise=4 td=3n
    if t2 <= t1
      echo "error: no oscillation in the calibration run before run $&run"
      quit 1
    end
    meas tran meand avg v(d0) from=t1 to=t2
    meas tran meang avg v(g0) from=t1 to=t2
    let mean = (meand + meang)/2
    echo "tank mean before run $&run: $&mean V"
    alterparam tankmean=$&mean
    destroy
    setplot const
    reset
    option noopiter gminsteps=0
    save v(d0) v(g0) v(d1) v(g1) v(d2) v(g2) v(d3) v(g3) v(supplyref)
    if run = 13
      option temp=-40
    end
    if run = 14
      option temp=125
    end
    let calibrated = 1
  end
  if run < 12
    let group = floor(run/3)
    let level = run - 3*group
    foreach s 0 1 2 3
      let slotcode[$s] = 4*group + $s
      let slotvt[$s] = vpre
      if level = 1
        let slotvt[$s] = vtaplo
      end
      if level = 2
        let slotvt[$s] = vtaphi
      end
    end
  end
  if run = 12
    * the codes a nearest-code search picks for outputs from 1.95 to 2.05 GHz
    let chosen = vector(16)*0
    let target = 1.95e9
    while target < 2.0501e9
      let best = 0
      let gap = 1e12
      foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        if abs(fpre[$c] - target) < gap
          let gap = abs(fpre[$c] - target)
          let best = $c
        end
      end
      let chosen[best] = 1
      if abs(target - 2e9) < 1e6
        let middle = best
      end
      let target = target + 5e6
    end
    let other = middle + 1
    if middle = 15
      let other = 14
    end
    let slotcode[0] = middle
    let slotcode[1] = middle
    let slotcode[2] = other
    let slotcode[3] = other
    let slotvt[0] = vpre + dv
    let slotvt[1] = vpre - dv
    let slotvt[2] = vpre + dv
    let slotvt[3] = vpre - dv
  end
  if run = 13
    let first = middle - 1
    if first < 0
      let first = 0
    end
    if first > 12
      let first = 12
    end
    foreach s 0 1 2 3
      let slotcode[$s] = first + $s
      let slotvt[$s] = vpre
    end
  end

  * set each slot's code and vtune
  foreach s 0 1 2 3
    let code = slotcode[$s]
    let volts = slotvt[$s]
    alter vt$s dc = $&volts
    foreach b 0 1 2 3
      let bit = floor(code/2^$b) - 2*floor(code/2^($b+1))
      let volts = bit*supply
      alter vb{$b}s$s dc = $&volts
    end
  end

  tran 5p 8.4n 0 5p

  * frequency of each tank over 6 periods after 4 ns
  foreach s 0 1 2 3
    let t1 = 0
    let t2 = 0
    meas tran t1 when v(d$s)=v(g$s) rise=1 td=4n
    meas tran t2 when v(d$s)=v(g$s) rise=7 td=4n
    if t2 <= t1
      echo "error: no frequency in slot $s of run $&run"
      let runfail = 1
    else
      let fslot[$s] = 6/(t2-t1)
    end
  end
  destroy
  setplot const

  foreach s 0 1 2 3
    let code = slotcode[$s]
    if run < 12
      if level = 0
        let fpre[code] = fslot[$s]
      end
      if level = 1
        let flo[code] = fslot[$s]
      end
      if level = 2
        let fhi[code] = fslot[$s]
      end
    end
    if run = 12
      if slotvt[$s] > vpre
        let fkvup[code] = fslot[$s]
      else
        let fkvdn[code] = fslot[$s]
      end
      let kvdone[code] = 1
    end
    if run = 13
      let fcold[code] = fslot[$s]
    end
    if run = 14
      let fhot[code] = fslot[$s]
      let driftdone[code] = 1
    end
  end
  let run = run + 1
end
if runfail > 0
  quit 1
end

* range and overlap over the span between the taps; vtune raises the varactor capacitance,
* so the top of a band is at the low tap
let f_high_ghz = vecmax(flo)/1e9
let f_low_ghz = vecmin(fhi)/1e9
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
  let share = 100*(flo[$c+1] - fhi[$c])/larger
  if share < least
    let least = share
  end
end
let overlap_pct = least
echo "overlap_pct = $&overlap_pct"

* each code at the preset, and its span to each tap
let vtune_preset_v = vpre
echo "vtune_preset_v = $&vtune_preset_v"
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let fc = fpre[$c]/1e6
  let up = (flo[$c] - fpre[$c])/1e6
  let dn = (fpre[$c] - fhi[$c])/1e6
  echo "f_c{$c}_mhz = $&fc"
  echo "span_up_c{$c}_mhz = $&up"
  echo "span_dn_c{$c}_mhz = $&dn"
end

* the chosen bands against the need: half of the largest step next to a chosen code (the taps
* sit a step apart) plus the largest drift measured from -40 to 125 C, on each side
let span_up = 1e12
let span_dn = 1e12
let largest = 0
let lowest = 15
let highest = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if chosen[$c] > 0
    let lowest = min(lowest, $c)
    let highest = max(highest, $c)
    let span_up = min(span_up, flo[$c] - fpre[$c])
    let span_dn = min(span_dn, fpre[$c] - fhi[$c])
    let largest = max(largest, step[$c])
    if $c > 0
      let largest = max(largest, step[$c - 1])
    end
  end
end
let worst = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if driftdone[$c] > 0
    let drift = (fhot[$c] - fcold[$c])/1e6
    echo "drift_c{$c}_mhz = $&drift"
    let worst = max(worst, abs(drift))
  end
  if kvdone[$c] > 0
    let kvc = (fkvup[$c] - fkvdn[$c])/(2*dv)/1e6
    echo "kv_c{$c}_mhz_per_v = $&kvc"
  end
end
let kv_mhz_per_v = (fkvup[middle] - fkvdn[middle])/(2*dv)/1e6
let span_up_mhz = span_up/1e6
let span_dn_mhz = span_dn/1e6
let step_mhz = largest/1e6
let drift_mhz = worst
let need_mhz = step_mhz/2 + drift_mhz
let margin_up_mhz = span_up_mhz - need_mhz
let margin_dn_mhz = span_dn_mhz - need_mhz
echo "chosen_lowest_code = $&lowest"
echo "chosen_highest_code = $&highest"
echo "middle_code = $&middle"
echo "kv_mhz_per_v = $&kv_mhz_per_v"
echo "span_up_mhz = $&span_up_mhz"
echo "span_dn_mhz = $&span_dn_mhz"
echo "step_mhz = $&step_mhz"
echo "drift_mhz = $&drift_mhz"
echo "need_mhz = $&need_mhz"
echo "margin_up_mhz = $&margin_up_mhz"
echo "margin_dn_mhz = $&margin_dn_mhz"
.endc
.end
