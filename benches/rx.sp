cml_rx swing, common mode and supply current at 4 ghz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cml_rx.spice

.param vdd=1.8 fin=4g vcm=0.9
* ain is the source's open-circuit swing in vppd; the terminated pins see half of it
.param ain=0.2

vdd VDD 0 {vdd}
ven en 0 {vdd}
iib VDD ib 50u

* 100 ohm differential source
vsp sp 0 dc {vcm} sin({vcm} {ain/4} {fin})
vsn sn 0 dc {vcm} sin({vcm} {-ain/4} {fin})
rsp sp ckin_p 50
rsn sn ckin_n 50

xrx ckin_p ckin_n en ib rx_p rx_n ck_ok VDD 0 cml_rx

* two inj_gm inputs (ac-coupled mim), the spd replica stage, estimated wire load
cinj_p rx_p 0 60f
cinj_n rx_n 0 60f
cspd_p rx_p 0 20f
cspd_n rx_n 0 20f
cwire_p rx_p 0 20f
cwire_n rx_n 0 20f
cok ck_ok 0 5f

.options method=trap
.control
set num_threads=1
set failed = 0
foreach amp 0.2 0.6
  alterparam ain = $amp
  reset
  tran 2p 8n 0 2p
  * a failed meas keeps its old value, so each starts from a sentinel
  let vhi = -1
  let vlo = 1
  let vdiff = v(rx_p) - v(rx_n)
  meas tran vhi max vdiff from=6n to=8n
  meas tran vlo min vdiff from=6n to=8n
  meas tran vcmo avg v(rx_p) from=6n to=8n
  meas tran idd avg i(vdd) from=6n to=8n
  if vhi <= 0 | vlo >= 0
    set failed = 1
  end
  let vppd = vhi - vlo
  let rxma = -idd*1e3
  let mv = $amp*1000
  echo "rx_vppd_$&mv = $&vppd"
  echo "rx_cm_$&mv = $&vcmo"
  echo "rx_ma_$&mv = $&rxma"
end
echo "rx_ma = $&rxma"
echo "rx_sim_failed = $failed"
.endc
.end
