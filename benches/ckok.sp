cml_rx ck_ok latency when the forwarded clock stops and returns
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cml_rx.spice

.param vdd=1.8 fin=4g vcm=0.9
* ain is the source's open-circuit swing in vppd; the terminated pins see half of it
.param ain=0.2
* stop at 20 ns plus a quarter cycle (a positive peak); hold is where the input waits:
* 1 stopped high, -1 stopped low, 0 idle (both sides at the common mode)
.param hold=1 tstop={20n+0.25/fin} tgap=100n

vdd VDD 0 {vdd}
ven en 0 {vdd}
iib VDD ib 50u

* 100 ohm differential source that stops for tgap
bsp sp 0 v = {vcm} + {ain/4}*((time < {tstop} || time > {tstop+tgap}) ? sin(2*pi*{fin}*time) : {hold})
bsn sn 0 v = {vcm} - {ain/4}*((time < {tstop} || time > {tstop+tgap}) ? sin(2*pi*{fin}*time) : {hold})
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
* pump and spd enable inputs, estimated wire load
cok ck_ok 0 20f

.options method=trap
.control
set num_threads=1
set failed = 0
set stops = ( high low idle )
set fallnames = ( ckok_fall_high_ns ckok_fall_low_ns ckok_fall_idle_ns )
set risenames = ( ckok_rise_high_ns ckok_rise_low_ns ckok_rise_idle_ns )
set minnames = ( ckok_min_running_high ckok_min_running_low ckok_min_running_idle )
* stopped high waits at a positive peak, stopped low at a negative one, idle at a zero crossing
set holds = ( 1 -1 0 )
set starts = ( 20.0625e-9 20.1875e-9 20.125e-9 )
set k = 1
foreach stop $stops
  alterparam hold = $holds[$k]
  alterparam tstop = $starts[$k]
  reset
  tran 2.5p 130n 0 2.5p
  let ts = $starts[$k]
  let tr = ts + 100e-9
  let half = v(VDD)[0]/2
  let tfall = -1
  let trise = -1
  let okmin = -1
  meas tran tfall when v(ck_ok)=$&half fall=1 td=$&ts
  meas tran trise when v(ck_ok)=$&half rise=1 td=$&tr
  meas tran okmin min v(ck_ok) from=5n to=$&ts
  if tfall < 0 | trise < 0 | okmin < 0
    set failed = 1
  end
  let fall_ns = (tfall - ts)*1e9
  let rise_ns = (trise - tr)*1e9
  echo "$fallnames[$k] = $&fall_ns"
  echo "$risenames[$k] = $&rise_ns"
  echo "$minnames[$k] = $&okmin"
  let kk = $k + 1
  set k = "$&kk"
end
echo "ckok_sim_failed = $failed"
.endc
.end
