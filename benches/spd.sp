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
* swap low: b lags a
vsw swap 0 0
xdut rx_p rx_n d_a g_a d_b g_b swap en ib vs_p vs_n VDD VSS spd
vss VSS 0 0

.options method=trap
.control
set num_threads=1
let nph = 18
let vsv = vector(nph)
let phs = vector(nph)*20
let fail = 0
let k = 0
foreach p 0 20 40 60 80 100 120 140 160 180 200 220 240 260 280 300 320 340
  alterparam ph = $p
  reset
  tran 2p 8n 0 2p
  let vsk = -1e3
  let vd = v(vs_p) - v(vs_n)
  meas tran vsk avg vd from=7n to=8n
  if vsk = -1e3
    let fail = fail + 1
  end
  let vsv[k] = vsk
  echo "sample_v_deg_$p = $&vsk"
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
      let nul = phs[k] + 20*vsv[k]/(vsv[k]-vsv[j])
    end
  end
  let k = k + 1
end
if nul = 1e3
  let fail = fail + 1
end
let vmax = maximum(vsv)
let vmin = minimum(vsv)
* sample = a sin(ph + psi): psi is the sampling instant's lag, in input degrees
let psi = -nul
if psi lt -180
  let psi = psi + 360
end
let psi_ps = psi/360/4e9*1e12
let kdeg = (vmax-vmin)/2*pi/180
let kmdeg = kdeg*1e3
let nul_ps = nul/360/4e9*1e12
echo "sample_max_v = $&vmax"
echo "sample_min_v = $&vmin"
echo "null_deg = $&nul"
echo "null_ps = $&nul_ps"
echo "psi_deg = $&psi"
echo "psi_ps = $&psi_ps"
echo "gain_v_per_deg = $&kdeg"
echo "gain_mv_per_deg = $&kmdeg"
echo "fail = $&fail"
if fail > 0
  quit 1
end
.endc
.end
