quadrature trim span and LSB in output degrees, qtrim_dac on free-running cores
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/qtrim_dac.spice
.include ../cells/coil_pi.spice
.include ../cells/cap_bank.spice
.include ../cells/pierce_core.spice
.include ../cells/inj_gm.spice

.param vdd=1.8
.temp 27
vsupply VDD 0 {vdd}

* one dac at a fixed code driving two free-running cores, a on vq_p and b on vq_n, wired as in
* the ilfd with injection disabled, vtune at the preset and the bench's own core bias
.subckt trim_pair da ga db gb VDD VSS params: code=64 bank=7
vt0 c0 VSS {vdd*(floor(code) - 2*floor(code/2))}
vt1 c1 VSS {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 c2 VSS {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 c3 VSS {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 c4 VSS {vdd*(floor(code/16) - 2*floor(code/32))}
vt5 c5 VSS {vdd*(floor(code/32) - 2*floor(code/64))}
vt6 c6 VSS {vdd*(floor(code/64) - 2*floor(code/128))}
vb0 k0 VSS {vdd*(floor(bank) - 2*floor(bank/2))}
vb1 k1 VSS {vdd*(floor(bank/2) - 2*floor(bank/4))}
vb2 k2 VSS {vdd*(floor(bank/4) - 2*floor(bank/8))}
vb3 k3 VSS {vdd*(floor(bank/8) - 2*floor(bank/16))}
xdac c0 c1 c2 c3 c4 c5 c6 vq_p vq_n VDD VSS qtrim_dac
vtune vt VSS {vdd/2}
vrx rx VSS {vdd-0.19}
icorea VDD iba 50u
icoreb VDD ibb 50u
xcorea da ga vt vq_p k0 k1 k2 k3 iba VDD VSS pierce_core
xinja rx da ga VSS VDD VSS inj_gm
xcoila da ga VSS coil_pi
xcoreb db gb vt vq_n k0 k1 k2 k3 ibb VDD VSS pierce_core
xinjb rx db gb VSS VDD VSS inj_gm
xcoilb db gb VSS coil_pi
ikicka da VSS pulse(0 2m 0 10p 10p 150p 1)
ikickb db VSS pulse(0 2m 0 10p 10p 150p 1)
.ends trim_pair

* both ends, mid-scale and its neighbours, and two pairs 19 to 26 codes each side of mid, where a
* 7.3 degree error puts the trim at the least lock range; at the bank codes that put the tanks
* nearest the top and the bottom of the 1.95 to 2.05 GHz band at mid-scale trim (ss 2040 and 1941,
* tt 2050 and 1958, ff 2046 and 1945 MHz, with the kit's res/cap corner); the corner is read from
* its supply (ss 1.71 V, tt 1.8 V, ff 1.89 V)
.param bank_top = {vdd < 1.75 ? 2 : (vdd < 1.85 ? 4 : 8)}
.param bank_bottom = {vdd < 1.75 ? 5 : (vdd < 1.85 ? 7 : 12)}
xh0 dah0 gah0 dbh0 gbh0 VDD 0 trim_pair code=0 bank={bank_top}
xh1 dah1 gah1 dbh1 gbh1 VDD 0 trim_pair code=1 bank={bank_top}
xh2 dah2 gah2 dbh2 gbh2 VDD 0 trim_pair code=38 bank={bank_top}
xh3 dah3 gah3 dbh3 gbh3 VDD 0 trim_pair code=39 bank={bank_top}
xh4 dah4 gah4 dbh4 gbh4 VDD 0 trim_pair code=44 bank={bank_top}
xh5 dah5 gah5 dbh5 gbh5 VDD 0 trim_pair code=45 bank={bank_top}
xh6 dah6 gah6 dbh6 gbh6 VDD 0 trim_pair code=63 bank={bank_top}
xh7 dah7 gah7 dbh7 gbh7 VDD 0 trim_pair code=64 bank={bank_top}
xh8 dah8 gah8 dbh8 gbh8 VDD 0 trim_pair code=65 bank={bank_top}
xh9 dah9 gah9 dbh9 gbh9 VDD 0 trim_pair code=83 bank={bank_top}
xh10 dah10 gah10 dbh10 gbh10 VDD 0 trim_pair code=84 bank={bank_top}
xh11 dah11 gah11 dbh11 gbh11 VDD 0 trim_pair code=89 bank={bank_top}
xh12 dah12 gah12 dbh12 gbh12 VDD 0 trim_pair code=90 bank={bank_top}
xh13 dah13 gah13 dbh13 gbh13 VDD 0 trim_pair code=126 bank={bank_top}
xh14 dah14 gah14 dbh14 gbh14 VDD 0 trim_pair code=127 bank={bank_top}
xl0 dal0 gal0 dbl0 gbl0 VDD 0 trim_pair code=0 bank={bank_bottom}
xl1 dal1 gal1 dbl1 gbl1 VDD 0 trim_pair code=1 bank={bank_bottom}
xl2 dal2 gal2 dbl2 gbl2 VDD 0 trim_pair code=38 bank={bank_bottom}
xl3 dal3 gal3 dbl3 gbl3 VDD 0 trim_pair code=39 bank={bank_bottom}
xl4 dal4 gal4 dbl4 gbl4 VDD 0 trim_pair code=44 bank={bank_bottom}
xl5 dal5 gal5 dbl5 gbl5 VDD 0 trim_pair code=45 bank={bank_bottom}
xl6 dal6 gal6 dbl6 gbl6 VDD 0 trim_pair code=63 bank={bank_bottom}
xl7 dal7 gal7 dbl7 gbl7 VDD 0 trim_pair code=64 bank={bank_bottom}
xl8 dal8 gal8 dbl8 gbl8 VDD 0 trim_pair code=65 bank={bank_bottom}
xl9 dal9 gal9 dbl9 gbl9 VDD 0 trim_pair code=83 bank={bank_bottom}
xl10 dal10 gal10 dbl10 gbl10 VDD 0 trim_pair code=84 bank={bank_bottom}
xl11 dal11 gal11 dbl11 gbl11 VDD 0 trim_pair code=89 bank={bank_bottom}
xl12 dal12 gal12 dbl12 gbl12 VDD 0 trim_pair code=90 bank={bank_bottom}
xl13 dal13 gal13 dbl13 gbl13 VDD 0 trim_pair code=126 bank={bank_bottom}
xl14 dal14 gal14 dbl14 gbl14 VDD 0 trim_pair code=127 bank={bank_bottom}

* every tank at its oscillating mean, as in the core bench
.ic v(dah0)=0.65 v(gah0)=0.65 v(dbh0)=0.65 v(gbh0)=0.65 v(dal0)=0.65 v(gal0)=0.65 v(dbl0)=0.65 v(gbl0)=0.65
.ic v(dah1)=0.65 v(gah1)=0.65 v(dbh1)=0.65 v(gbh1)=0.65 v(dal1)=0.65 v(gal1)=0.65 v(dbl1)=0.65 v(gbl1)=0.65
.ic v(dah2)=0.65 v(gah2)=0.65 v(dbh2)=0.65 v(gbh2)=0.65 v(dal2)=0.65 v(gal2)=0.65 v(dbl2)=0.65 v(gbl2)=0.65
.ic v(dah3)=0.65 v(gah3)=0.65 v(dbh3)=0.65 v(gbh3)=0.65 v(dal3)=0.65 v(gal3)=0.65 v(dbl3)=0.65 v(gbl3)=0.65
.ic v(dah4)=0.65 v(gah4)=0.65 v(dbh4)=0.65 v(gbh4)=0.65 v(dal4)=0.65 v(gal4)=0.65 v(dbl4)=0.65 v(gbl4)=0.65
.ic v(dah5)=0.65 v(gah5)=0.65 v(dbh5)=0.65 v(gbh5)=0.65 v(dal5)=0.65 v(gal5)=0.65 v(dbl5)=0.65 v(gbl5)=0.65
.ic v(dah6)=0.65 v(gah6)=0.65 v(dbh6)=0.65 v(gbh6)=0.65 v(dal6)=0.65 v(gal6)=0.65 v(dbl6)=0.65 v(gbl6)=0.65
.ic v(dah7)=0.65 v(gah7)=0.65 v(dbh7)=0.65 v(gbh7)=0.65 v(dal7)=0.65 v(gal7)=0.65 v(dbl7)=0.65 v(gbl7)=0.65
.ic v(dah8)=0.65 v(gah8)=0.65 v(dbh8)=0.65 v(gbh8)=0.65 v(dal8)=0.65 v(gal8)=0.65 v(dbl8)=0.65 v(gbl8)=0.65
.ic v(dah9)=0.65 v(gah9)=0.65 v(dbh9)=0.65 v(gbh9)=0.65 v(dal9)=0.65 v(gal9)=0.65 v(dbl9)=0.65 v(gbl9)=0.65
.ic v(dah10)=0.65 v(gah10)=0.65 v(dbh10)=0.65 v(gbh10)=0.65 v(dal10)=0.65 v(gal10)=0.65 v(dbl10)=0.65 v(gbl10)=0.65
.ic v(dah11)=0.65 v(gah11)=0.65 v(dbh11)=0.65 v(gbh11)=0.65 v(dal11)=0.65 v(gal11)=0.65 v(dbl11)=0.65 v(gbl11)=0.65
.ic v(dah12)=0.65 v(gah12)=0.65 v(dbh12)=0.65 v(gbh12)=0.65 v(dal12)=0.65 v(gal12)=0.65 v(dbl12)=0.65 v(gbl12)=0.65
.ic v(dah13)=0.65 v(gah13)=0.65 v(dbh13)=0.65 v(gbh13)=0.65 v(dal13)=0.65 v(gal13)=0.65 v(dbl13)=0.65 v(gbl13)=0.65
.ic v(dah14)=0.65 v(gah14)=0.65 v(dbh14)=0.65 v(gbh14)=0.65 v(dal14)=0.65 v(gal14)=0.65 v(dbl14)=0.65 v(gbl14)=0.65

.options method=trap
.control
set num_threads=1

* cores, 50 steps a cycle; with every tank held at its .ic, source stepping alone finds the
* operating point (gmin stepping crawls at ff -40 C)
option noopiter gminsteps=0
tran 5p 9.5n 0 5p

* the dacs' own outputs: lsb over the whole range, the mid-scale step and offset
let difference = vector(15)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let difference[$k] = v(xh{$k}.vq_p)[0] - v(xh{$k}.vq_n)[0]
end
let lsb_mv = 1000*(difference[14] - difference[0])/127
let mid_step_mv = 1000*(difference[7] - difference[6])
let mid_offset_mv = 1000*difference[7]
echo "lsb_mv = $&lsb_mv"
echo "mid_step_mv = $&mid_step_mv"
echo "mid_offset_mv = $&mid_offset_mv"

* frequency of each tank over 8 periods after 4 ns; detuning of a against b, from mid-scale
let failed = 0
let codes = vector(15)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 38
let codes[3] = 39
let codes[4] = 44
let codes[5] = 45
let codes[6] = 63
let codes[7] = 64
let codes[8] = 65
let codes[9] = 83
let codes[10] = 84
let codes[11] = 89
let codes[12] = 90
let codes[13] = 126
let codes[14] = 127
* the worst untrimmed error with a third to spare, which the span must cover
let span_target_deg = 7.3
let span_deg = 90
let lsb_deg = 0
let lsb_in_span_deg = 0
* h: the band's top, l: its bottom
foreach bank h l
  let fa = vector(15)
  let fb = vector(15)
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let t1 = 0
    let t2 = 0
    let t3 = 0
    let t4 = 0
    meas tran t1 when v(da$bank$k)=v(ga$bank$k) rise=1 td=4n
    meas tran t2 when v(da$bank$k)=v(ga$bank$k) rise=9 td=4n
    meas tran t3 when v(db$bank$k)=v(gb$bank$k) rise=1 td=4n
    meas tran t4 when v(db$bank$k)=v(gb$bank$k) rise=9 td=4n
    if (t2 <= t1) | (t4 <= t3)
      echo "error: no frequency at bank $bank, pair $k"
      let failed = 1
    else
      let fa[$k] = 8/(t2 - t1)
      let fb[$k] = 8/(t4 - t3)
    end
  end
  let detuning = (fa - fb) - (fa[7] - fb[7])
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let fa_mhz = fa[$k]/1e6
    let fb_mhz = fb[$k]/1e6
    let code = codes[$k]
    echo "fa_{$bank}_code{$&code}_mhz = $&fa_mhz"
    echo "fb_{$bank}_code{$&code}_mhz = $&fb_mhz"
  end
  let f_mid_ghz = fa[7]/1e9
  echo "f_mid_{$bank}_ghz = $&f_mid_ghz"

  * trim gain of one core about mid-scale, against the dac's own outputs in the same run
  let gain = (fa[8] - fa[6])/(v(x{$bank}8.vq_p)[0] - v(x{$bank}6.vq_p)[0])
  let gain_mhz_v = gain/1e6
  echo "trim_gain_{$bank}_mhz_per_v = $&gain_mhz_v"
  let mid_step_khz = abs(detuning[8] - detuning[6])/2e3
  echo "mid_step_{$bank}_khz = $&mid_step_khz"
  let span_mhz = abs(detuning[0])
  if abs(detuning[14]) < span_mhz
    let span_mhz = abs(detuning[14])
  end
  let span_mhz = span_mhz/1e6
  echo "span_{$bank}_mhz = $&span_mhz"

  * one core's phase moves by 0.5 asin(d/W) for a detuning d against its one-sided lock range W;
  * span at both ends; steps at each measured pair, and among them those whose phases lie within
  * the target span, where the trim lands for an error it must cover
  foreach range 30 85
    let x = detuning/($range*1e6)
    if vecmax(abs(x)) >= 1
      echo "error: the trim detunes a core past a $range MHz lock range at bank $bank"
      let failed = 1
    else
      let phase = 0.5*180/pi*atan(x/sqrt(1 - x*x))
      let span_here = abs(phase[0])
      if abs(phase[14]) < span_here
        let span_here = abs(phase[14])
      end
      let lsb_here = 0
      let lsb_in_span_here = 0
      foreach k 0 2 4 6 7 9 11 13
        let one = abs(phase[$k+1] - phase[$k])
        if one > lsb_here
          let lsb_here = one
        end
        if (abs(phase[$k]) <= span_target_deg) & (abs(phase[$k+1]) <= span_target_deg) & (one > lsb_in_span_here)
          let lsb_in_span_here = one
        end
      end
      echo "span_{$bank}_{$range}mhz_deg = $&span_here"
      echo "lsb_{$bank}_{$range}mhz_deg = $&lsb_here"
      echo "lsb_in_span_{$bank}_{$range}mhz_deg = $&lsb_in_span_here"
      if span_here < span_deg
        let span_deg = span_here
      end
      if lsb_here > lsb_deg
        let lsb_deg = lsb_here
      end
      if lsb_in_span_here > lsb_in_span_deg
        let lsb_in_span_deg = lsb_in_span_here
      end
    end
  end
end

* the least span and the largest steps, over both bank codes and both lock ranges
if (failed > 0) | (lsb_deg <= 0) | (lsb_in_span_deg <= 0)
  echo "error: span and lsb not measured"
else
  echo "span_deg = $&span_deg"
  echo "lsb_deg = $&lsb_deg"
  echo "lsb_in_span_deg = $&lsb_in_span_deg"
end
.endc
.end
