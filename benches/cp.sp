cp bench: pump current against the held differential sample in both chop states, and frozen by en or valid
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cp.spice

.param vdd=1.8
.temp 27
* vcm is the spd gain stage's output common mode at tt (0.90 V at ss, 0.86 V at ff)
.param vcm=0.85 vtn=0.9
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
* results live in the const plot, so they outlive each analysis
setplot const

* vtune's window: qdet's ladder taps at a sixth and five sixths of the supply
let vsupply = 1.8
let vmid = vsupply/2
let vlow = vsupply/6
let vhigh = 5*vsupply/6
* the detector sample goes as A cos(2 theta + psi), so its slope at the null is 2 A pi/180 mV a degree of
* output. A is sample_peak_mv of benches/loop.py params (standalone run of the kit's process section) at
* tt, ss and ff; corner is 0, 1 or 2, which the corner rule sets
let corner = 0
let peak_tt = 382.0
let peak_ss = 217.8
let peak_ff = 428.0
let peak_mv = -1
if corner = 0 & abs(vsupply - 1.8) < 1e-3
  let peak_mv = peak_tt
end
if corner = 1 & abs(vsupply - 1.71) < 1e-3
  let peak_mv = peak_ss
end
if corner = 2 & abs(vsupply - 1.89) < 1e-3
  let peak_mv = peak_ff
end
let slope_mv_deg = 2*peak_mv*pi/180
echo "sample_slope_mv_per_deg = $&slope_mv_deg"
let gm0 = -1
let gm1 = -1
let omid0 = 1
let omid1 = 1
let olow0 = 1
let olow1 = 1
let ohigh0 = 1
let ohigh1 = 1

* chop 0: gain, offset and linear range at mid vtune, then the offset at both ends
alter vch dc = 0
alter vout dc = $&vmid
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
meas dc lo when lin=0 cross=1
meas dc hi when lin=0 cross=last
let const.gm0 = gmz
let const.omid0 = i0
let gm_us = gmz*1e6
let off_ua = i0*1e6
let imax_ua = imax*1e6
let imin_ua = imin*1e6
echo "gm_us_chop0 = $&gm_us"
echo "offset_ua_chop0 = $&off_ua"
echo "i_max_ua_chop0 = $&imax_ua"
echo "i_min_ua_chop0 = $&imin_ua"
echo "linear_lo_v_chop0 = $&lo"
echo "linear_hi_v_chop0 = $&hi"
alter vout dc = $&vlow
dc vdiff -0.02 0.02 0.005
let iout = i(vout)
let const.olow0 = iout[4]
alter vout dc = $&vhigh
dc vdiff -0.02 0.02 0.005
let iout = i(vout)
let const.ohigh0 = iout[4]

* chop 1: gain, offset and linear range at mid vtune, then the offset at both ends
alter vch dc = $&vsupply
alter vout dc = $&vmid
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
meas dc lo when lin=0 cross=1
meas dc hi when lin=0 cross=last
let const.gm1 = gmz
let const.omid1 = i0
let gm_us = gmz*1e6
let off_ua = i0*1e6
let imax_ua = imax*1e6
let imin_ua = imin*1e6
echo "gm_us_chop1 = $&gm_us"
echo "offset_ua_chop1 = $&off_ua"
echo "i_max_ua_chop1 = $&imax_ua"
echo "i_min_ua_chop1 = $&imin_ua"
echo "linear_lo_v_chop1 = $&lo"
echo "linear_hi_v_chop1 = $&hi"
alter vout dc = $&vlow
dc vdiff -0.02 0.02 0.005
let iout = i(vout)
let const.olow1 = iout[4]
alter vout dc = $&vhigh
dc vdiff -0.02 0.02 0.005
let iout = i(vout)
let const.ohigh1 = iout[4]

let cp_gm_s = (gm0 + gm1)/2
let gm_us = cp_gm_s*1e6
let gm_split = abs(gm0 - gm1)/cp_gm_s
echo "gm_us = $&gm_us"
echo "gm_chop_split = $&gm_split"
* what chopping leaves: the mean of the two states; referred to the sample through gm
let a = omid0*1e6
let b = omid1*1e6
let r = (omid0 + omid1)/2*1e6
let rv = r/gm_us*1e3
echo "offset_ua_chop0_mid = $&a"
echo "offset_ua_chop1_mid = $&b"
echo "offset_ua_chopped_mid = $&r"
echo "offset_mv_chopped_mid = $&rv"
let rd = rv/slope_mv_deg
echo "offset_deg_chopped_mid = $&rd"
let rv = omid0/gm0*1e3
let rd = rv/slope_mv_deg
echo "offset_mv_chop0_mid = $&rv"
echo "offset_deg_chop0_mid = $&rd"
let rv = omid1/gm1*1e3
let rd = rv/slope_mv_deg
echo "offset_mv_chop1_mid = $&rv"
echo "offset_deg_chop1_mid = $&rd"
let a = olow0*1e6
let b = olow1*1e6
let r = (olow0 + olow1)/2*1e6
let rv = r/gm_us*1e3
echo "offset_ua_chop0_low = $&a"
echo "offset_ua_chop1_low = $&b"
echo "offset_ua_chopped_low = $&r"
echo "offset_mv_chopped_low = $&rv"
let rd = rv/slope_mv_deg
echo "offset_deg_chopped_low = $&rd"
let rv = olow0/gm0*1e3
let rd = rv/slope_mv_deg
echo "offset_mv_chop0_low = $&rv"
echo "offset_deg_chop0_low = $&rd"
let rv = olow1/gm1*1e3
let rd = rv/slope_mv_deg
echo "offset_mv_chop1_low = $&rv"
echo "offset_deg_chop1_low = $&rd"
let a = ohigh0*1e6
let b = ohigh1*1e6
let r = (ohigh0 + ohigh1)/2*1e6
let rv = r/gm_us*1e3
echo "offset_ua_chop0_high = $&a"
echo "offset_ua_chop1_high = $&b"
echo "offset_ua_chopped_high = $&r"
echo "offset_mv_chopped_high = $&rv"
let rd = rv/slope_mv_deg
echo "offset_deg_chopped_high = $&rd"
let rv = ohigh0/gm0*1e3
let rd = rv/slope_mv_deg
echo "offset_mv_chop0_high = $&rv"
echo "offset_deg_chop0_high = $&rd"
let rv = ohigh1/gm1*1e3
let rd = rv/slope_mv_deg
echo "offset_mv_chop1_high = $&rv"
echo "offset_deg_chop1_high = $&rd"
let cp_offset_a = (omid0 + omid1)/2
echo "cp_gm_s = $&cp_gm_s"
echo "cp_offset_a = $&cp_offset_a"

* gain at both ends of vtune, chop low
alter vch dc=0
alter vout dc = $&vlow
dc vdiff -0.02 0.02 0.005
let iout = i(vout)
let gmv = (iout[8]-iout[0])/0.04*1e6
echo "gm_us_low = $&gmv"
alter vout dc = $&vhigh
dc vdiff -0.02 0.02 0.005
let iout = i(vout)
let gmv = (iout[8]-iout[0])/0.04*1e6
echo "gm_us_high = $&gmv"

* frozen by en low, then by valid low: full-scale sample either way, out at both ends
alter ven dc=0
alter vout dc = $&vlow
dc vdiff -0.4 0.4 0.4
let ia = abs(i(vout))*1e9
let ifr = maximum(ia)
echo "frozen_en_na_low = $&ifr"
alter vout dc = $&vhigh
dc vdiff -0.4 0.4 0.4
let ia = abs(i(vout))*1e9
let ifr = maximum(ia)
echo "frozen_en_na_high = $&ifr"
alter ven dc = $&vsupply
alter vva dc=0
alter vout dc = $&vlow
dc vdiff -0.4 0.4 0.4
let ia = abs(i(vout))*1e9
let ifr = maximum(ia)
echo "frozen_valid_na_low = $&ifr"
alter vout dc = $&vhigh
dc vdiff -0.4 0.4 0.4
let ia = abs(i(vout))*1e9
let ifr = maximum(ia)
echo "frozen_valid_na_high = $&ifr"
alter vva dc = $&vsupply
alter vout dc = $&vmid
op
let idd = -i(vdd)*1e6
let pw = idd*v(VDD)*1e-3
echo "idd_ua = $&idd"
echo "power_mw = $&pw"
* a gain or offset that is missing, a gain not positive or apart between the chop states, or no sample
* peak for the corner and its supply fails the bench
let fail = 0
if gm0 <= 0 | gm1 <= 0 | omid0 = 1 | omid1 = 1 | olow0 = 1 | olow1 = 1 | ohigh0 = 1 | ohigh1 = 1 | peak_mv <= 0
  let fail = 1
else
  if gm_split > 0.1
    let fail = 1
  end
end
echo "fail = $&fail"
if fail > 0
  quit 1
end
.endc
.end
