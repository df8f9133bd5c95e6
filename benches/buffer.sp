cml2cmos duty cycle and rising-edge spacing, I and Q copies
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cml2cmos.spice

.param vdd=1.8
.param f0=2e9 vcm=0.75 amp=0.4 rsource=100
.csparam frequency={f0}

vsupply VDD 0 {vdd}
ibias_i VDD ib_i 50u
ibias_q VDD ib_q 50u

* tank-like drive, q lags i by 90 deg
vdrive_ip src_ip 0 sin({vcm} {amp} {f0} 0 0 0)
vdrive_in src_in 0 sin({vcm} {amp} {f0} 0 0 180)
vdrive_qp src_qp 0 sin({vcm} {amp} {f0} 0 0 -90)
vdrive_qn src_qn 0 sin({vcm} {amp} {f0} 0 0 90)
rsource_ip src_ip tank_ip {rsource}
rsource_in src_in tank_in {rsource}
rsource_qp src_qp tank_qp {rsource}
rsource_qn src_qn tank_qn {rsource}

* swap low, duty codes at mid (1000)
vlow low 0 0
vhigh high 0 {vdd}
xbuffer_i tank_ip tank_in low low low low high ib_i i ib VDD 0 cml2cmos
xbuffer_q tank_qp tank_qn low low low low high ib_q q qb VDD 0 cml2cmos

* sampler and wire load
xload_i i 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xload_ib ib 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xload_q q 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xload_qb qb 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.options method=trap
.control
set num_threads=1
tran 1p 22n 0 1p
linearize

* ten whole periods after 15 ns of settling, edges at half the supply
let period = 1/frequency
let start = 15n
let stop = start + 10*period
let threshold = v(VDD)[0]/2
let before = length(time) - 2
let after = length(time) - 1
let t0 = time[0,$&before]
let t1 = time[1,$&after]
let dt = t1 - t0
let window = (t0 ge start) * (t0 lt stop)
let failed = 0

* share of each step above the threshold, linear between points
let duty_min = 100
let duty_max = 0
foreach phase i ib q qb
  let x = v($phase) - threshold
  let a = x[0,$&before]
  let b = x[1,$&after]
  let high = (a + abs(a) + b + abs(b))/(2*(abs(a) + abs(b)) + 1e-30)
  let duty = 100*mean(high*dt*window)*length(dt)/(stop - start)
  let rising = (a lt 0) * (b ge 0) * window
  let crossing = t0 + dt*abs(a)/(abs(b - a) + 1e-30)
  let edges = mean(rising)*length(rising)
  if edges ne 10
    let failed = 1
    let edges = 1
  end
  let edge_{$phase} = mean(rising*crossing)*length(rising)/edges
  echo "duty_{$phase}_pct = $&duty"
  if duty < duty_min
    let duty_min = duty
  end
  if duty > duty_max
    let duty_max = duty
  end
end

* rising-edge spacings i to q to ib to qb to i, each taken modulo the period
let spacing = vector(4)
let spacing[0] = edge_q - edge_i
let spacing[1] = edge_ib - edge_q
let spacing[2] = edge_qb - edge_ib
let spacing[3] = edge_i - edge_qb
let spacing = spacing + period*((spacing lt 0) - (spacing ge period))
let spacing = 360*spacing/period
let spacing_i_q = spacing[0]
let spacing_q_ib = spacing[1]
let spacing_ib_qb = spacing[2]
let spacing_qb_i = spacing[3]
echo "spacing_i_q_deg = $&spacing_i_q"
echo "spacing_q_ib_deg = $&spacing_q_ib"
echo "spacing_ib_qb_deg = $&spacing_ib_qb"
echo "spacing_qb_i_deg = $&spacing_qb_i"

if failed > 0
  echo "error: not ten rising edges on every phase"
else
  echo "duty_min_pct = $&duty_min"
  echo "duty_max_pct = $&duty_max"
end
.endc
.end
