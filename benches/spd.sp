spd bench: held sample against the phase of rx to core a's rising crossing
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/spd.spice

.param vdd=1.8
.temp 27
* rxcm is cml_rx's common mode at tt (1.53 V at ss, 1.68 V at ff)
.param fin=4e9 ph=0 ain=0.75 rxcm=1.61
* rx = sin(2 pi fin t + ph) from a zero crossing, so the coupling caps start balanced
.param td='(1-ph/360)/fin'
vdd VDD 0 {vdd}
ibias VDD ib 50u
ven en 0 {vdd}
* cml-like rx, 0.75 Vppd, 100 ohm a side
brp rsp 0 v='rxcm+ain/4*sin(2*pi*fin*(time-td))*u(time-td)'
brn rsn 0 v='rxcm-ain/4*sin(2*pi*fin*(time-td))*u(time-td)'
rrp rsp rx_p 100
rrn rsn rx_n 100
* tank-like cores: 0.65 V dc, 0.45 V peak, d and g in antiphase, b lagging a by 90 deg
bda sda 0 v='0.65+0.45*sin(pi*fin*time)'
bga sga 0 v='0.65-0.45*sin(pi*fin*time)'
bdb sdb 0 v='0.65+0.45*sin(pi*fin*(time-0.5/fin))*u(time-0.5/fin)'
bgb sgb 0 v='0.65-0.45*sin(pi*fin*(time-0.5/fin))*u(time-0.5/fin)'
rda sda d_a 100
rga sga g_a 100
rdb sdb d_b 100
rgb sgb g_b 100
* the order latch's cml pair, b lagging: 50 uA into 8k
vop ord_p 0 {vdd}
bon ord_n 0 v='v(VDD)-0.4'
rop ord_p ordp_in 8k
ron ord_n ordn_in 8k
xdut rx_p rx_n d_a g_a d_b g_b ordp_in ordn_in en ib vs_p vs_n VDD VSS spd
vss VSS 0 0

.options method=trap
.control
set num_threads=1
let nph = 12
let vsv = vector(nph)
let vhv = vector(nph)
let phs = vector(nph)*30
let fail = 0
let k = 0
let vrep = 0
let vscm = 0
foreach p 0 30 60 90 120 150 180 210 240 270 300 330
  alterparam ph = $p
  reset
  tran 2p 40n 0 2p
  let vsk = -1e3
  let tc = -1
  let vhk = -1e3
  let vs = v(vs_p) - v(vs_n)
  let vsum = v(xdut.sa_p) - v(xdut.sa_n)
  let vh = v(xdut.h_p) - v(xdut.h_n)
  meas tran vsk avg vs from=38n to=40n
  * held sample half way through the hold that starts at the sum's rising crossing
  meas tran tc when vsum=0 rise=1 td=38n
  let tm = tc + 125e-12
  meas tran vhk find vh at=$&tm
  if vsk = -1e3 | tc < 0 | vhk = -1e3
    let fail = fail + 1
  end
  if k = 0
    let vr = v(xdut.rep_p) - v(xdut.rep_n)
    meas tran rmax max vr from=39n to=40n
    meas tran rmin min vr from=39n to=40n
    let vrep = (rmax - rmin)/2
    let vsc = (v(vs_p) + v(vs_n))/2
    meas tran cmk avg vsc from=38n to=40n
    let vscm = cmk
  end
  let vsv[k] = vsk
  let vhv[k] = vhk
  echo "sample_v_deg_$p = $&vsk held_v = $&vhk"
  let k = k + 1
end
* null: the zero crossing where the sample rises with phase
let nul = 1e3
let k = 0
while k < nph
  let j = k + 1
  if j = nph
    let j = 0
  end
  if vsv[k] le 0
    if vsv[j] gt 0
      let nul = phs[k] + 30*vsv[k]/(vsv[k]-vsv[j])
    end
  end
  let k = k + 1
end
if nul = 1e3
  let fail = fail + 1
end
let vmax = maximum(vsv)
let vmin = minimum(vsv)
let hmax = maximum(vhv)
let hmin = minimum(vhv)
* sample = a sin(ph + psi): psi is the sampling instant's lag, in input degrees
let psi = -nul
if psi lt -180
  let psi = psi + 360
end
let psi_ps = psi/360/4e9*1e12
let spd_slope_v = (vmax-vmin)/2
let held_amp_v = (hmax-hmin)/2
let slope_vs_ideal = held_amp_v/vrep
let gain_after_hold = spd_slope_v/held_amp_v
let kdeg = (vmax-vmin)/2*pi/180
let kmdeg = kdeg*1e3
let nul_ps = nul/360/4e9*1e12
let offset_v = (vmax+vmin)/2
echo "replica_amp_v = $&vrep"
echo "vs_cm_v = $&vscm"
echo "held_amp_v = $&held_amp_v"
echo "slope_vs_ideal = $&slope_vs_ideal"
echo "spd_slope_v = $&spd_slope_v"
echo "gain_after_hold = $&gain_after_hold"
echo "spd_offset_v = $&offset_v"
echo "sample_max_v = $&vmax"
echo "sample_min_v = $&vmin"
echo "null_deg = $&nul"
echo "null_ps = $&nul_ps"
echo "psi_deg = $&psi"
echo "psi_ps = $&psi_ps"
echo "gain_mv_per_deg = $&kmdeg"
op
let idd = -i(vdd)*1e6
let pw = idd*v(VDD)*1e-3
echo "idd_ua = $&idd"
echo "power_mw = $&pw"
echo "fail = $&fail"
if fail > 0
  quit 1
end
.endc
.end
