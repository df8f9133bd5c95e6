qtrim_dac settling on the trim slices of two cores at rest, one step of bit 6 from code 0
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/qtrim_dac.spice
.include ../cells/coil_pi.spice
.include ../cells/cap_bank.spice
.include ../cells/pierce_core.spice
.include ../cells/inj_gm.spice

.param vdd=1.8
.temp 27
.param tstep=20n
vsupply VDD 0 {vdd}

* bit 6 rises at tstep, the rest stay low
vt0 c0 0 0
vt1 c1 0 0
vt2 c2 0 0
vt3 c3 0 0
vt4 c4 0 0
vt5 c5 0 0
vt6 c6 0 pwl(0 0 {tstep} 0 {tstep + 100p} {vdd})
xdac c0 c1 c2 c3 c4 c5 c6 vq_p vq_n VDD 0 qtrim_dac

* both cores wired as in the ilfd with injection disabled, vtune at mid and the bench's own core bias;
* the bank code of the band's top as in qtrim.sp
.param bank = {vdd < 1.75 ? 2 : (vdd < 1.85 ? 4 : 8)}
vb0 k0 0 {vdd*(floor(bank) - 2*floor(bank/2))}
vb1 k1 0 {vdd*(floor(bank/2) - 2*floor(bank/4))}
vb2 k2 0 {vdd*(floor(bank/4) - 2*floor(bank/8))}
vb3 k3 0 {vdd*(floor(bank/8) - 2*floor(bank/16))}
vtune vt 0 {vdd/2}
vrx rx 0 {vdd-0.19}
icorea VDD iba 50u
icoreb VDD ibb 50u
xcorea da ga vt vq_p k0 k1 k2 k3 iba VDD 0 pierce_core
xinja rx da ga 0 VDD 0 inj_gm
xcoila da ga 0 coil_pi
xcoreb db gb vt vq_n k0 k1 k2 k3 ibb VDD 0 pierce_core
xinjb rx db gb 0 VDD 0 inj_gm
xcoilb db gb 0 coil_pi
* an operating point with the tanks at rest grows into oscillation within a microsecond; 50 ohm across
* each tank holds it there and moves no dc node, since the coil already ties d to g
rdampa da ga 50
rdampb db gb 50

* a replica of qdet's average (the same resistor and mim) on a copy of core a's slice voltage: the
* locked phase follows the slice nearly in proportion, so this is how a decision sees the step
ecopy copy 0 xcorea.q1d 0 1
xravg copy avg 0 sky130_fd_pr__res_xhigh_po w=0.35 l=34
xcavg avg 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* the same average on an ideal step, qdet's own share of the settling
vstep ideal 0 pwl(0 0 {tstep} 0 {tstep + 100p} {vdd/4})
xrideal ideal avg_ideal 0 sky130_fd_pr__res_xhigh_po w=0.35 l=34
xcideal avg_ideal 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.options method=trap
.control
set num_threads=1
tran 1n 3.02u 0 2n
let failed = 0
let lsb_fraction = 0.5/64
let t_ref = 20n
* the dac's output, core a's filtered feed, a slice of each core, the replica's average, and the
* average alone
foreach k 0 1 2 3 4 5
  if $k = 0
    let wave = v(vq_p)
    set label = dac
  end
  if $k = 1
    let wave = v(xcorea.vqf)
    set label = feed_a
  end
  if $k = 2
    let wave = v(xcorea.q1d)
    set label = slice_a
  end
  if $k = 3
    let wave = v(xcoreb.q1d)
    set label = slice_b
  end
  if $k = 4
    let wave = v(avg)
    set label = average
  end
  if $k = 5
    let wave = v(avg_ideal)
    set label = average_alone
  end
  let first = wave[0]
  let last = wave[length(wave) - 1]
  let step = last - first
  let share = (wave - first)/step
  let miss = abs(wave - last)/abs(step)
  let tail = 0
  let t63 = -1
  let thalf = -1
  let s200 = -1
  let s600 = -1
  meas tran tail avg wave from=2.9u to=3.02u
  meas tran t63 when share=0.632 cross=1
  meas tran thalf when miss=$&lsb_fraction cross=last
  meas tran s200 find share at=220n
  meas tran s600 find share at=620n
  * the run must end settled, within a tenth of the half lsb
  if abs(tail - last) > 0.1*lsb_fraction*abs(step) | abs(step) < 1m | t63 <= t_ref | thalf <= t_ref
    echo "error: no settling figure at $label"
    let failed = 1
  else
    let step_mv = 1000*step
    let t63_ns = 1e9*(t63 - t_ref)
    let thalf_ns = 1e9*(thalf - t_ref)
    echo "{$label}_step_mv = $&step_mv"
    echo "{$label}_t63_ns = $&t63_ns"
    echo "{$label}_half_lsb_ns = $&thalf_ns"
    echo "{$label}_share_200ns = $&s200"
    echo "{$label}_share_600ns = $&s600"
  end
end
if failed > 0
  echo "error: a settling measurement failed"
end
.endc
.end
