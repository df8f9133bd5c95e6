bias output currents, vd_rep and supply current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice

.param vdd=1.8 vpin=0.7 ven=1

* supply ramps from zero so the start-up circuit is exercised
vdd VDD 0 dc {vdd} pwl(0 0 100n {vdd})
ven en 0 dc {vdd*ven} pwl(0 0 100n {vdd*ven})

* each output into a pin held at vpin, as a consumer's diode holds it
vrx ib_rx 0 {vpin}
vcora ib_cora 0 {vpin}
vcorb ib_corb 0 {vpin}
vspd ib_spd 0 {vpin}
vord ib_ord 0 {vpin}
vcp ib_cp 0 {vpin}
vc2ci ib_c2ci 0 {vpin}
vc2cq ib_c2cq 0 {vpin}

xbias en ib_rx ib_cora ib_corb ib_spd ib_ord ib_cp ib_c2ci ib_c2cq vd_rep VDD 0 bias
* preset switch and filter seen through a few kohm
rpre vd_rep pre 4k
cpre pre 0 20p

.control
set num_threads=1
set outs = ( vrx vcora vcorb vspd vord vcp vc2ci vc2cq )
set names = ( rx cora corb spd ord cp c2ci c2cq )
set failed = 0

tran 2n 3u 0 2n uic
let k = 1
* a failed meas keeps its old value, so each starts from a sentinel
foreach src $outs
  let ia = -1
  meas tran ia find i($src) at=3u
  if ia = -1
    set failed = 1
  end
  let ua = ia*1e6
  echo "ib_$names[$&k]_ua = $&ua"
  let k = k + 1
end
meas tran vrep find v(vd_rep) at=3u
meas tran vpre find v(pre) at=3u
meas tran idd find i(vdd) at=3u
let ma = -idd*1e3
echo "vd_rep = $&vrep"
echo "vd_rep_preset = $&vpre"
echo "bias_ma = $&ma"

* output current against pin voltage, supply held
dc vrx 0.4 1.0 0.3
let irx = i(vrx)*1e6
let i04 = irx[0]
let i10 = irx[2]
echo "ib_rx_ua_pin04 = $&i04"
echo "ib_rx_ua_pin10 = $&i10"

* disabled
alter ven dc = 0
op
let off = -i(vdd)*1e6
let offrx = i(vrx)*1e6
let vroff = v(vd_rep)
echo "bias_off_ua = $&off"
echo "ib_rx_off_ua = $&offrx"
echo "vd_rep_off = $&vroff"
echo "bias_sim_failed = $failed"
.endc
.end
