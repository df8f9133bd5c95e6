core bench: free-running ilfd, both cores, over bank codes, the common varactor span and temperature
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/coil_pi.spice
.include ../cells/cap_bank.spice
.include ../cells/pierce_core.spice
.include ../cells/inj_gm.spice
.include ../cells/ilfd.spice
* the supply comes from the corner (signoff sim and signoff run); a .param vdd here would override it
.param tankmeana=0.66 tankmeanb=0.66

vdd VDD 0 {vdd}
vss VSS 0 0

* the supply's value, read by the control script
vsupplyref supplyref 0 {vdd}

* injection disabled, rx static at the receiver's common mode, ideal mid-scale vq for every slot
vrx rxcm 0 'vdd-0.19'
vq vqmid 0 'vdd/2'

* four slots, each a whole ilfd with its two coils; each run sets a slot's bank code and vtune
* (the preset vd_rep at half of vdd, or a window tap at 1/6 or 5/6 of vdd), shared by both cores.
* a hard kick on each drain brings the swing within 1% of its final value by 4 ns

vt0 tv0 0 {vdd/2}
vb0s0 b0s0 0 0
vb1s0 b1s0 0 0
vb2s0 b2s0 0 0
vb3s0 b3s0 0 0
x0 rxcm rxcm VSS tv0 vqmid vqmid b0s0 b1s0 b2s0 b3s0 iba0 ibb0 da0 ga0 db0 gb0 VDD VSS ilfd
xla0 da0 ga0 VSS coil_pi
xlb0 db0 gb0 VSS coil_pi
icora0 VDD iba0 50u
icorb0 VDD ibb0 50u
ika0 da0 VSS pulse(0 12m 0 10p 10p 150p 1)
ikb0 db0 VSS pulse(0 12m 0 10p 10p 150p 1)

vt1 tv1 0 {vdd/2}
vb0s1 b0s1 0 0
vb1s1 b1s1 0 0
vb2s1 b2s1 0 0
vb3s1 b3s1 0 0
x1 rxcm rxcm VSS tv1 vqmid vqmid b0s1 b1s1 b2s1 b3s1 iba1 ibb1 da1 ga1 db1 gb1 VDD VSS ilfd
xla1 da1 ga1 VSS coil_pi
xlb1 db1 gb1 VSS coil_pi
icora1 VDD iba1 50u
icorb1 VDD ibb1 50u
ika1 da1 VSS pulse(0 12m 0 10p 10p 150p 1)
ikb1 db1 VSS pulse(0 12m 0 10p 10p 150p 1)

vt2 tv2 0 {vdd/2}
vb0s2 b0s2 0 0
vb1s2 b1s2 0 0
vb2s2 b2s2 0 0
vb3s2 b3s2 0 0
x2 rxcm rxcm VSS tv2 vqmid vqmid b0s2 b1s2 b2s2 b3s2 iba2 ibb2 da2 ga2 db2 gb2 VDD VSS ilfd
xla2 da2 ga2 VSS coil_pi
xlb2 db2 gb2 VSS coil_pi
icora2 VDD iba2 50u
icorb2 VDD ibb2 50u
ika2 da2 VSS pulse(0 12m 0 10p 10p 150p 1)
ikb2 db2 VSS pulse(0 12m 0 10p 10p 150p 1)

vt3 tv3 0 {vdd/2}
vb0s3 b0s3 0 0
vb1s3 b1s3 0 0
vb2s3 b2s3 0 0
vb3s3 b3s3 0 0
x3 rxcm rxcm VSS tv3 vqmid vqmid b0s3 b1s3 b2s3 b3s3 iba3 ibb3 da3 ga3 db3 gb3 VDD VSS ilfd
xla3 da3 ga3 VSS coil_pi
xlb3 db3 gb3 VSS coil_pi
icora3 VDD iba3 50u
icorb3 VDD ibb3 50u
ika3 da3 VSS pulse(0 12m 0 10p 10p 150p 1)
ikb3 db3 VSS pulse(0 12m 0 10p 10p 150p 1)

* start every tank at its oscillating mean, so the coupling caps of the tuning slices hold
* their settled charge; a mean 0.1 V off moves the slices' bias by about 80 mV, which
* relaxes only through their 20 kohm (about 18 ns)
.ic v(da0)={tankmeana} v(ga0)={tankmeana} v(db0)={tankmeanb} v(gb0)={tankmeanb} v(da1)={tankmeana} v(ga1)={tankmeana} v(db1)={tankmeanb} v(gb1)={tankmeanb} v(da2)={tankmeana} v(ga2)={tankmeana} v(db2)={tankmeanb} v(gb2)={tankmeanb} v(da3)={tankmeana} v(ga3)={tankmeana} v(db3)={tankmeanb} v(gb3)={tankmeanb}

.options method=trap
.control
set num_threads=1
* with every tank held at its .ic, gmin stepping crawls at -40 C (over 12 minutes with no point
* found); source stepping alone finds the operating point in seconds
option noopiter gminsteps=0
save v(da0) v(ga0) v(db0) v(gb0) v(da1) v(ga1) v(db1) v(gb1) v(da2) v(ga2) v(db2) v(gb2) v(da3) v(ga3) v(db3) v(gb3) v(supplyref)

* results live in the constants plot, so every later run can reach them. a core's frequencies sit
* at 16*core + code, core 0 for a and 1 for b
setplot const
let fpre = vector(32)*0
let flo = vector(32)*0
let fhi = vector(32)*0
let fcold = vector(32)*0
let fhot = vector(32)*0
let fkvup = vector(32)*0
let fkvdn = vector(32)*0
let kvdone = vector(16)*0
let driftdone = vector(16)*0
let chosen = vector(16)*0
let slotcode = vector(4)
let slotvt = vector(4)
let fslot = vector(8)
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
* each temperature starts with a short run that finds each core's oscillating mean for .ic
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
    foreach k a b
      let t1 = 0
      let t2 = 0
      meas tran t1 when v(d{$k}0)=v(g{$k}0) rise=1 td=3n
      meas tran t2 when v(d{$k}0)=v(g{$k}0) rise=4 td=3n
      if t2 <= t1
        echo "error: no oscillation in core $k of the calibration run before run $&run"
        quit 1
      end
      meas tran meand avg v(d{$k}0) from=t1 to=t2
      meas tran meang avg v(g{$k}0) from=t1 to=t2
      let mean = (meand + meang)/2
      echo "tank mean of core $k before run $&run: $&mean V"
      alterparam tankmean{$k}=$&mean
    end
    destroy
    setplot const
    reset
    option noopiter gminsteps=0
    save v(da0) v(ga0) v(db0) v(gb0) v(da1) v(ga1) v(db1) v(gb1) v(da2) v(ga2) v(db2) v(gb2) v(da3) v(ga3) v(db3) v(gb3) v(supplyref)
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
    * the codes a nearest-code search on core b's count picks for outputs from 1.95 to 2.05 GHz
    let target = 1.95e9
    while target < 2.0501e9
      let best = 0
      let gap = 1e12
      foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        if abs(fpre[16 + $c] - target) < gap
          let gap = abs(fpre[16 + $c] - target)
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
    let core = 0
    foreach k a b
      let t1 = 0
      let t2 = 0
      meas tran t1 when v(d{$k}{$s})=v(g{$k}{$s}) rise=1 td=4n
      meas tran t2 when v(d{$k}{$s})=v(g{$k}{$s}) rise=7 td=4n
      if t2 <= t1
        echo "error: no frequency in core $k of slot $s in run $&run"
        let runfail = 1
      else
        let fslot[2*$s + core] = 6/(t2-t1)
      end
      let core = core + 1
    end
  end
  destroy
  setplot const

  foreach s 0 1 2 3
    foreach k 0 1
      let code = slotcode[$s]
      let at = 16*$k + code
      let f = fslot[2*$s + $k]
      if run < 12
        if level = 0
          let fpre[at] = f
        end
        if level = 1
          let flo[at] = f
        end
        if level = 2
          let fhi[at] = f
        end
      end
      if run = 12
        if slotvt[$s] > vpre
          let fkvup[at] = f
        else
          let fkvdn[at] = f
        end
        let kvdone[code] = 1
      end
      if run = 13
        let fcold[at] = f
      end
      if run = 14
        let fhot[at] = f
        let driftdone[code] = 1
      end
    end
  end
  let run = run + 1
end
if runfail > 0
  quit 1
end

* figures from the frequencies read. a core that misses a range end or a band's overlap fails the
* product, so each of these is the worse of the two cores
let missing = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach k 0 1
    let at = 16*$k + $c
    if min(fpre[at], min(flo[at], fhi[at])) <= 0
      let missing = missing + 1
    end
    if kvdone[$c] > 0
      if min(fkvup[at], fkvdn[at]) <= 0
        let missing = missing + 1
      end
    end
    if driftdone[$c] > 0
      if min(fcold[at], fhot[at]) <= 0
        let missing = missing + 1
      end
    end
  end
end
if kvdone[middle] = 0
  let missing = missing + 1
end
if missing > 0
  echo "error: $&missing frequencies were never read"
  quit 1
end

* range and overlap over the span between the taps; vtune raises the varactor capacitance,
* so the top of a band is at the low tap. steps are to the next code, the last repeats
let f_high_ghz = 1e3
let f_low_ghz = 0
let overlap_pct = 1e3
let step = vector(32)
foreach k 0 1
  set side = a
  if $k = 1
    set side = b
  end
  let top = 0
  let bottom = 1e12
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let at = 16*$k + $c
    let top = max(top, flo[at])
    let bottom = min(bottom, fhi[at])
    if $c < 15
      let step[at] = fpre[at] - fpre[at + 1]
    else
      let step[at] = step[at - 1]
    end
  end
  let least = 1e3
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let at = 16*$k + $c
    let larger = max(step[at], step[at + 1])
    let least = min(least, 100*(flo[at + 1] - fhi[at])/larger)
  end
  let high = top/1e9
  let low = bottom/1e9
  echo "f_low_{$side}_ghz = $&low"
  echo "f_high_{$side}_ghz = $&high"
  echo "overlap_{$side}_pct = $&least"
  let f_high_ghz = min(f_high_ghz, high)
  let f_low_ghz = max(f_low_ghz, low)
  let overlap_pct = min(overlap_pct, least)
end
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "overlap_pct = $&overlap_pct"

* each code at the preset for each core and their mean, the shorter span to each tap, and the
* widest gap between the cores (a minus b)
let vtune_preset_v = vpre
echo "vtune_preset_v = $&vtune_preset_v"
let ab_gap_mhz = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let fa = fpre[$c]/1e9
  let fb = fpre[16 + $c]/1e9
  let fc = (fpre[$c] + fpre[16 + $c])/2/1e6
  let up = min(flo[$c] - fpre[$c], flo[16 + $c] - fpre[16 + $c])/1e6
  let dn = min(fpre[$c] - fhi[$c], fpre[16 + $c] - fhi[16 + $c])/1e6
  let gap = (fpre[$c] - fpre[16 + $c])/1e6
  if abs(gap) > abs(ab_gap_mhz)
    let ab_gap_mhz = gap
  end
  echo "f_code{$c}_a_ghz = $&fa"
  echo "f_code{$c}_b_ghz = $&fb"
  echo "f_c{$c}_mhz = $&fc"
  echo "span_up_c{$c}_mhz = $&up"
  echo "span_dn_c{$c}_mhz = $&dn"
end
echo "ab_gap_mhz = $&ab_gap_mhz"

* the chosen bands against the need: half of the largest step next to a chosen code (the taps
* sit a step apart) plus the largest drift measured from -40 to 125 C, on each side. each term is
* the worse core's, and kv is the core that tunes less
let span_up = 1e12
let span_dn = 1e12
let largest = 0
let lowest = 15
let highest = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if chosen[$c] > 0
    let lowest = min(lowest, $c)
    let highest = max(highest, $c)
    foreach k 0 1
      let at = 16*$k + $c
      let span_up = min(span_up, flo[at] - fpre[at])
      let span_dn = min(span_dn, fpre[at] - fhi[at])
      let largest = max(largest, step[at])
      if $c > 0
        let largest = max(largest, step[at - 1])
      end
    end
  end
end
let worst = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if driftdone[$c] > 0
    let drift = (fhot[$c] - fcold[$c])/1e6
    let driftb = (fhot[16 + $c] - fcold[16 + $c])/1e6
    if abs(driftb) > abs(drift)
      let drift = driftb
    end
    echo "drift_c{$c}_mhz = $&drift"
    let worst = max(worst, abs(drift))
  end
  if kvdone[$c] > 0
    let kvc = (fkvup[$c] - fkvdn[$c])/(2*dv)/1e6
    let kvb = (fkvup[16 + $c] - fkvdn[16 + $c])/(2*dv)/1e6
    if abs(kvb) < abs(kvc)
      let kvc = kvb
    end
    echo "kv_c{$c}_mhz_per_v = $&kvc"
    if $c = middle
      let kv_mhz_per_v = kvc
    end
  end
end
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
