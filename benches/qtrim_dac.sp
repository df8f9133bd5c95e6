qtrim_dac transfer over all codes
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/qtrim_dac.spice

.param vdd=1.8
vsupply VDD 0 {vdd}

* code as a swept voltage, bits at cmos levels
vcode code 0 0
bbit0 t0 0 v = {vdd}*(floor(v(code)+0.5) - 2*floor((floor(v(code)+0.5))/2))
bbit1 t1 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bbit2 t2 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bbit3 t3 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bbit4 t4 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bbit5 t5 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bbit6 t6 0 v = {vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))

xdac t0 t1 t2 t3 t4 t5 t6 vq_p vq_n VDD 0 qtrim_dac

.control
set num_threads=1
dc vcode 0 127 1
let difference = v(vq_p) - v(vq_n)
let p = v(vq_p)
let n = v(vq_n)
let supply = i(vsupply)
foreach code 0 63 64 65 127
  let value_p = p[$code]
  let value_n = n[$code]
  echo "vq_p_$code = $&value_p"
  echo "vq_n_$code = $&value_n"
end
let step = difference[1,127] - difference[0,126]
let lsb_mv = 1000*(difference[127] - difference[0])/127
let step_min_mv = 1000*vecmin(step)
let step_max_mv = 1000*vecmax(step)
let mid_offset_mv = 1000*difference[64]
echo "lsb_mv = $&lsb_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
let power_uw = -1e6*v(VDD)[0]*mean(supply)
echo "mid_offset_mv = $&mid_offset_mv"
echo "power_uw = $&power_uw"
.endc
.end
