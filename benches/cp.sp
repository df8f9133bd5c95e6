cp bench: pump current against the held differential sample in both chop states, and frozen by en or valid
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cp.spice

.param vdd=1.8
.temp 27
* vcm is the spd gain stage's output common mode at tt
.param vcm=1.0 vtn=0.9
vdd VDD 0 {vdd}
ibias VDD ib 50u
ven en 0 {vdd}
vva valid 0 {vdd}
vch chop 0 0
* the sample: vcm +- vdiff/2
vdiff dif 0 0
bp vs_p 0 v='vcm+v(dif)/2'
bn vs_n 0 v='vcm-v(dif)/2'
* out held at a vtune level; current into the filter reads positive
vout out 0 {vtn}
xdut vs_p vs_n en valid chop ib out VDD VSS cp
vss VSS 0 0

.control
set num_threads=1
let fail = 0
let gms = vector(2)
let offs = vector(6)

* gain, offset and linear range in each chop state at mid vtune
let c = 0
while c < 2
  alter vch dc = c*1.8
  alter vout dc=0.9
  dc vdiff -0.4 0.4 0.005
  let iout = i(vout)
  let gm = deriv(iout)
  let gmz = -1
  let i0 = -1
  meas dc gmz find gm at=0
  meas dc i0 find iout at=0
  meas dc imax max iout
  meas dc imin min iout
  let lin = gm - gmz/2
  let lo = 0
  let hi = 0
  meas dc lo when lin=0 cross=1
  meas dc hi when lin=0 cross=last
  if gmz <= 0
    let fail = fail + 1
  end
  let gms[c] = gmz
  let offs[c] = i0
  let gm_us = gmz*1e6
  let off_ua = i0*1e6
  let imax_ua = imax*1e6
  let imin_ua = imin*1e6
  echo "gm_us_chop$&c = $&gm_us"
  echo "offset_ua_chop$&c = $&off_ua"
  echo "i_max_ua_chop$&c = $&imax_ua"
  echo "i_min_ua_chop$&c = $&imin_ua"
  echo "linear_lo_v_chop$&c = $&lo"
  echo "linear_hi_v_chop$&c = $&hi"
  * offset at both ends of vtune
  alter vout dc=0.3
  dc vdiff -0.02 0.02 0.005
  let iout = i(vout)
  let offs[2+c] = iout[4]
  alter vout dc=1.5
  dc vdiff -0.02 0.02 0.005
  let iout = i(vout)
  let offs[4+c] = iout[4]
  let c = c + 1
end

let cp_gm_s = (gms[0] + gms[1])/2
let gm_us = cp_gm_s*1e6
let gm_split = abs(gms[0] - gms[1])/cp_gm_s
echo "gm_us = $&gm_us"
echo "gm_chop_split = $&gm_split"
* what chopping leaves: the mean of the two states; referred to the sample through gm
let k = 0
foreach vt 0.9 0.3 1.5
  let a = offs[2*k]*1e6
  let b = offs[2*k+1]*1e6
  let r = (offs[2*k] + offs[2*k+1])/2*1e6
  let rv = r/gm_us*1e3
  echo "offset_ua_chop0_out$vt = $&a"
  echo "offset_ua_chop1_out$vt = $&b"
  echo "offset_ua_chopped_out$vt = $&r"
  echo "offset_mv_chopped_out$vt = $&rv"
  let k = k + 1
end
let cp_offset_a = (offs[0] + offs[1])/2
echo "cp_gm_s = $&cp_gm_s"
echo "cp_offset_a = $&cp_offset_a"

* gain at both ends of vtune, chop low
alter vch dc=0
foreach vt 0.3 1.5
  alter vout dc=$vt
  dc vdiff -0.02 0.02 0.005
  let iout = i(vout)
  let gmv = (iout[8]-iout[0])/0.04*1e6
  echo "gm_us_out$vt = $&gmv"
end

* frozen: en low, then valid low; full-scale sample either way, out at both ends
let ifrmax = 0
alter ven dc=0
foreach vt 0.3 1.5
  alter vout dc=$vt
  dc vdiff -0.4 0.4 0.4
  let ia = abs(i(vout))*1e9
  let ifr = maximum(ia)
  echo "frozen_en_na_out$vt = $&ifr"
end
alter ven dc=1.8
alter vva dc=0
foreach vt 0.3 1.5
  alter vout dc=$vt
  dc vdiff -0.4 0.4 0.4
  let ia = abs(i(vout))*1e9
  let ifr = maximum(ia)
  echo "frozen_valid_na_out$vt = $&ifr"
end
alter vva dc=1.8
alter vout dc=0.9
op
let idd = -i(vdd)*1e6
let pw = idd*v(VDD)*1e-3
echo "idd_ua = $&idd"
echo "power_mw = $&pw"
print v(xdut.sp) v(xdut.x1) v(xdut.dp) v(xdut.fo) v(ib)
echo "fail = $&fail"
if fail > 0
  quit 1
end
.endc
.end
