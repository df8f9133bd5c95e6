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

* one ilfd, injection disabled, rx static at the receiver's common mode, ideal 50 ua into each
* core's bias and ideal mid-scale vq. each run sets the bank code and vtune (the preset vd_rep at
* half of vdd, or a window tap at 1/6 or 5/6 of vdd), which both cores share
vrx rxcm 0 'vdd-0.19'
vq vqmid 0 'vdd/2'
vt tv 0 {vdd/2}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
icora VDD iba 50u
icorb VDD ibb 50u
xdut rxcm rxcm VSS tv vqmid vqmid b0 b1 b2 b3 iba ibb da ga db gb VDD VSS ilfd

* the coils, outside the drawn block as in malquad_top
xla da ga VSS coil_pi
xlb db gb VSS coil_pi

* a hard kick on each drain starts both cores. Each frequency is read 4 to 7 ns on, before the swing
* has settled: run for 150 ns at ss -40 C (code 8), this circuit's swing is still 13% above its final
* value then and settles over about 100 ns, and the frequency read is 7.8 MHz (0.4%) below the settled one
ika da VSS pulse(0 12m 0 10p 10p 150p 1)
ikb db VSS pulse(0 12m 0 10p 10p 150p 1)

* start both tanks at their oscillating mean, so the coupling caps of the tuning slices hold
* their settled charge; a mean 0.1 V off moves the slices' bias by about 80 mV, which
* relaxes only through their 20 kohm (about 18 ns)
.ic v(da)={tankmeana} v(ga)={tankmeana} v(db)={tankmeanb} v(gb)={tankmeanb}

* klu factors faster; pivrel is its pivoting tolerance, at whose default of 1e-3 it stopped the
* extracted ilfd's runs at their first time points (doc/failures.md)
.options method=trap klu pivrel=1e-8
.control
set num_threads=1
* with the tanks held at their .ic, gmin stepping crawls at -40 C (over 12 minutes with no point
* found); source stepping alone finds the operating point in seconds
option noopiter gminsteps=0
save v(da) v(ga) v(db) v(gb) v(supplyref)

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
let fcore = vector(2)
let supply = 0
let middle = 0
let other = 0
let first = 0
let runfail = 0
op
let supply[0] = v(supplyref)
destroy
setplot const
let vpre = supply/2
let vtaplo = supply/6
let vtaphi = 5*supply/6
let dv = 0.05

* runs 0 to 47: each code at the preset and at both taps, at the corner's temperature;
* runs 48 to 51: kv about the preset at the code nearest 2.00 GHz and its neighbour;
* runs 52 to 59: that code and three around it at -40 and then at 125 C.
* each temperature starts with a short run that finds each core's oscillating mean for .ic.
* one ilfd a run is the cheapest arrangement: per core a run of one ilfd took half the cpu time
* of a run of four, with the same time steps and iterations
let run = 0
let calibrated = -1
while run < 60
  if run = 52
    let calibrated = -1
    option temp=-40
  end
  if run = 56
    let calibrated = -1
    option temp=125
  end
  if calibrated < 0
    alter vt dc = $&vpre
    alter vb0 dc = 0
    alter vb1 dc = 0
    alter vb2 dc = 0
    alter vb3 dc = $&supply
    tran 5p 5.5n 0 5p
    foreach k a b
      let t1 = 0
      let t2 = 0
      meas tran t1 when v(d{$k})=v(g{$k}) rise=1 td=3n
      meas tran t2 when v(d{$k})=v(g{$k}) rise=4 td=3n
      if t2 <= t1
        echo "error: no oscillation in core $k of the calibration run before run $&run"
        quit 1
      end
      meas tran meand avg v(d{$k}) from=t1 to=t2
      meas tran meang avg v(g{$k}) from=t1 to=t2
      let mean = (meand + meang)/2
      echo "tank mean of core $k before run $&run: $&mean V"
      alterparam tankmean{$k}=$&mean
    end
    destroy
    setplot const
    reset
    option noopiter gminsteps=0
    save v(da) v(ga) v(db) v(gb) v(supplyref)
    if run = 52
      option temp=-40
    end
    if run = 56
      option temp=125
    end
    let calibrated = 1
  end
  if run < 48
    let code = floor(run/3)
    let level = run - 3*code
    let volts = vpre
    if level = 1
      let volts = vtaplo
    end
    if level = 2
      let volts = vtaphi
    end
  end
  if run = 48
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
    let first = middle - 1
    if first < 0
      let first = 0
    end
    if first > 12
      let first = 12
    end
  end
  if run >= 48
    if run < 52
      let code = middle
      if run >= 50
        let code = other
      end
      let volts = vpre + dv
      if run = 49
        let volts = vpre - dv
      end
      if run = 51
        let volts = vpre - dv
      end
    else
      let code = first + run - 52
      if run >= 56
        let code = first + run - 56
      end
      let volts = vpre
    end
  end

  * set the code and vtune
  alter vt dc = $&volts
  foreach b 0 1 2 3
    let bit = floor(code/2^$b) - 2*floor(code/2^($b+1))
    let bitvolts = bit*supply
    alter vb$b dc = $&bitvolts
  end

  tran 5p 8.4n 0 5p

  * frequency of each tank over 6 periods after 4 ns
  let index = 0
  foreach k a b
    let t1 = 0
    let t2 = 0
    meas tran t1 when v(d{$k})=v(g{$k}) rise=1 td=4n
    meas tran t2 when v(d{$k})=v(g{$k}) rise=7 td=4n
    if t2 <= t1
      echo "error: no frequency in core $k in run $&run"
      let runfail = 1
      let fcore[index] = 0
    else
      let fcore[index] = 6/(t2-t1)
    end
    let index = index + 1
  end
  destroy
  setplot const

  foreach k 0 1
    let at = 16*$k + code
    let f = fcore[$k]
    if run < 48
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
    if run >= 48
      if run < 52
        if volts > vpre
          let fkvup[at] = f
        else
          let fkvdn[at] = f
        end
        let kvdone[code] = 1
      else
        if run < 56
          let fcold[at] = f
        else
          let fhot[at] = f
          let driftdone[code] = 1
        end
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
