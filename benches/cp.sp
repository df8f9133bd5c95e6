cp bench: pump current against the held differential sample, and frozen with en low
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cp.spice

.param vdd=1.8
.param vcm=1.55 vtn=0.9
vdd VDD 0 {vdd}
ibias VDD ib 50u
ven en 0 {vdd}
* the sample: vcm +- vdiff/2
vdiff dif 0 0
bp vs_p 0 v='vcm+v(dif)/2'
bn vs_n 0 v='vcm-v(dif)/2'
* out held at a vtune level; current into the filter reads positive
vout out 0 {vtn}
xdut vs_p vs_n en ib out VDD VSS cp
vss VSS 0 0

.control
set num_threads=1
let fail = 0
dc vdiff -0.4 0.4 0.005
let iout = i(vout)
let gm = deriv(iout)
meas dc gm_us find gm at=0
meas dc i0_ua find iout at=0
meas dc ip1_ua find iout at=0.1
meas dc in1_ua find iout at=-0.1
meas dc ip2_ua find iout at=0.2
meas dc in2_ua find iout at=-0.2
meas dc imax_ua max iout
meas dc imin_ua min iout
let gm_us = gm_us*1e6
let i0_ua = i0_ua*1e6
let ip1_ua = ip1_ua*1e6
let in1_ua = in1_ua*1e6
let ip2_ua = ip2_ua*1e6
let in2_ua = in2_ua*1e6
let imax_ua = imax_ua*1e6
let imin_ua = imin_ua*1e6
* linear range: where the slope stays above half of the slope at zero
let lin = gm*1e6 - gm_us/2
meas dc lin_lo_v when lin=0 cross=1
meas dc lin_hi_v when lin=0 cross=last
echo "gm_us = $&gm_us"
echo "offset_ua = $&i0_ua"
echo "i_at_p100mv_ua = $&ip1_ua"
echo "i_at_m100mv_ua = $&in1_ua"
echo "i_at_p200mv_ua = $&ip2_ua"
echo "i_at_m200mv_ua = $&in2_ua"
echo "i_max_ua = $&imax_ua"
echo "i_min_ua = $&imin_ua"
echo "linear_lo_v = $&lin_lo_v"
echo "linear_hi_v = $&lin_hi_v"
* gain across the vtune range
alter vout dc=0.3
dc vdiff -0.02 0.02 0.005
let iout = i(vout)
let gmv = (iout[8]-iout[0])/0.04*1e6
let i0 = iout[4]*1e6
echo "gm_us_out_low = $&gmv"
echo "offset_ua_out_low = $&i0"
alter vout dc=1.5
dc vdiff -0.02 0.02 0.005
let iout = i(vout)
let gmv = (iout[8]-iout[0])/0.04*1e6
let i0 = iout[4]*1e6
echo "gm_us_out_high = $&gmv"
echo "offset_ua_out_high = $&i0"
* frozen: en low, full-scale sample either way, out at both ends
alter ven dc=0
alter vout dc=0.3
dc vdiff -0.4 0.4 0.4
let iout = abs(i(vout))*1e9
let ifr = maximum(iout)
echo "frozen_na_out_low = $&ifr"
alter vout dc=1.5
dc vdiff -0.4 0.4 0.4
let iout = abs(i(vout))*1e9
let ifr = maximum(iout)
echo "frozen_na_out_high = $&ifr"
op
let idd = -i(vdd)*1e6
echo "idd_frozen_ua = $&idd"
alter ven dc=1.8
alter vout dc=0.9
op
let idd = -i(vdd)*1e6
let pw = idd*v(VDD)*1e-3
echo "idd_ua = $&idd"
echo "power_mw = $&pw"
print v(xdut.fp) v(xdut.sp) v(xdut.dp) v(xdut.fo) v(ib)
.endc
.end
