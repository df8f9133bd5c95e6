cml2cmos duty cycle on the injected cores, at 200 and 600 mVppd input
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/coil_pi.spice
.include ../cells/cap_bank.spice
.include ../cells/pierce_core.spice
.include ../cells/inj_gm.spice
.include ../cells/ilfd.spice
.include ../cells/cml_rx.spice
.include ../cells/qtrim_dac.spice
.include ../cells/cml2cmos.spice

* supply, temperature and models come from the corner, so the deck sets none of them.
* input frequency and bank code hold the cores near the middle of their lock range with vtune at
* mid-supply; the corner is read from its supply (ss 1.71 V, tt 1.8 V, ff 1.89 V). The Pierce cut to
* 32.3 um raised the bands about 3%, and at code 2 three of eight ss samples lost lock at 0.2 Vppd, so
* ss takes code 3
.param fin = {vdd < 1.75 ? 4.1e9 : (vdd < 1.85 ? 4.05e9 : 3.9e9)}
.param bank = {vdd < 1.75 ? 3 : (vdd < 1.85 ? 6 : 15)}
.csparam frequency={fin}

* receiver, both cores with their coils, trim dac at mid-scale, both buffers with duty codes at mid
* and swap low
.subckt chain i_p i_n q_p q_n VDD VSS params: ain=0.2
vsp sp VSS dc 0.9 sin(0.9 {ain/4} {fin})
vsn sn VSS dc 0.9 sin(0.9 {-ain/4} {fin})
rsp sp ckp 50
rsn sn ckn 50
iirx VDD ibrx 50u
iia VDD iba 50u
iib VDD ibb 50u
iic VDD ibi 50u
iiq VDD ibq 50u
vhigh high VSS {vdd}
vlow low VSS 0
vtune vt VSS {vdd/2}
vb0 k0 VSS {vdd*(floor(bank) - 2*floor(bank/2))}
vb1 k1 VSS {vdd*(floor(bank/2) - 2*floor(bank/4))}
vb2 k2 VSS {vdd*(floor(bank/4) - 2*floor(bank/8))}
vb3 k3 VSS {vdd*(floor(bank/8) - 2*floor(bank/16))}

xrx ckp ckn high ibrx rxp rxn ok VDD VSS cml_rx
xilfd rxp rxn high vt vq_p vq_n k0 k1 k2 k3 iba ibb da ga db gb VDD VSS ilfd
xla da ga VSS coil_pi
xlb db gb VSS coil_pi
xdac low low low low low low high vq_p vq_n VDD VSS qtrim_dac
xbi da ga low low low low high ibi i_p i_n VDD VSS cml2cmos
xbq db gb low low low low high ibq q_p q_n VDD VSS cml2cmos

* the detector's replica stage and wiring on rx; the detector's and order latch's inputs on
* every tank node alike
xrlp rxp VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xrln rxn VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xtda da VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xtga ga VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xtdb db VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xtgb gb VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* sampler and wire load on each phase
xli i_p VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlib i_n VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlq q_p VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlqb q_n VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* kicks a quarter period apart, as b locks behind a
ika da VSS pwl(0 0 100p 10m 200p 0)
ikb db VSS pwl(0 0 225p 0 325p 10m 425p 0)
.ends chain

vsupply VDD 0 {vdd}
xlow il ibl ql qbl VDD 0 chain ain=0.2
xhigh ih ibh qh qbh VDD 0 chain ain=0.6

* tanks start at their oscillating mean
.ic v(xlow.da)=0.65 v(xlow.ga)=0.65 v(xlow.db)=0.65 v(xlow.gb)=0.65
.ic v(xhigh.da)=0.65 v(xhigh.ga)=0.65 v(xhigh.db)=0.65 v(xhigh.gb)=0.65

.options method=trap
.control
set num_threads=1
optran 1 1 1 0.5n 100n 0
* the cores pull in, the switch's bias and the buffers' coupling settle over about 40 ns from the kicks
tran 5p 50n 0 5p

* ten output periods at the end of the run, edges at half the supply
let period = 2/frequency
let stop = 50n - 0.1n
let start = stop - 10*period
let threshold = v(VDD)[0]/2
let before = length(time) - 2
let after = length(time) - 1
let t0 = time[0,$&before]
let t1 = time[1,$&after]
let dt = t1 - t0
let window = (t0 ge start) * (t0 lt stop)

* locked cores hold the input's half frequency: drift of i over eight periods in output degrees.
* Edge interpolation alone reads up to 0.5 deg here, so the check takes the 3 deg of the lock rows
let locked = 0
foreach phase il ih
  let first = 0
  let last = 0
  meas tran first when v($phase)=$&threshold rise=1 td=$&start
  meas tran last when v($phase)=$&threshold rise=9 td=$&start
  let drift = 360*(last - first - 8*period)/period
  echo "drift_{$phase}_deg = $&drift"
  if (last > first) & (abs(drift) < 3)
    let locked = locked + 1
  end
end

* share of each step above the threshold, linear between points
let good = 0
let duty_min = 100
let duty_max = 0
foreach phase il ibl ql qbl ih ibh qh qbh
  let x = v($phase) - threshold
  let a = x[0,$&before]
  let b = x[1,$&after]
  let high = (a + abs(a) + b + abs(b))/(2*(abs(a) + abs(b)) + 1e-30)
  let duty = 100*mean(high*dt*window)*length(dt)/(stop - start)
  let rising = (a lt 0) * (b ge 0) * window
  let edges = mean(rising)*length(rising)
  echo "duty_{$phase}_pct = $&duty"
  if (abs(edges - 10) < 0.5) & (duty > 0) & (duty < 100)
    let good = good + 1
  end
  if duty < duty_min
    let duty_min = duty
  end
  if duty > duty_max
    let duty_max = duty
  end
end

if (good = 8) & (locked = 2)
  echo "duty_min_pct = $&duty_min"
  echo "duty_max_pct = $&duty_max"
else
  echo "error: a core out of lock, or not ten rising edges and a duty on every phase"
end
.endc
.end
