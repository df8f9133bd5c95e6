drain-injection case: a tail-fed pair's 4 ghz current into core a's drain, code 0111, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/coil_pi.spice
.include ../cells/cap_bank.spice
.include ../cells/pierce_core.spice
.include ../cells/cml_rx.spice
.param vdd=1.8
.param vpre='vdd/2'
.temp 27
.param ain=0.2
.param vcmin=0.9
.param offset=2.7e6
.csparam offset={offset}
.csparam drain_ain={ain}

* the transconductor: rx straight onto the pair, one drain on d, the other on vdd
.subckt inj_drain inp inn d ib VDD VSS
xp1 d inp tail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xp2 VDD inn tail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
* 2.25 ma tail, 45 times the 50 ua input
xtd ib ib VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt tail ib VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=30 ad=52.2 as=52.2 pd=372 ps=372
.ends inj_drain

* core a behind the receiver; amp scales the input so that 0 gives the free-running reference
.subckt drivend VDD VSS vt da ga params: fin=4e9 amp=1
vsp sp VSS dc {vcmin} sin({vcmin} {amp*ain/4} {fin})
vsn sn VSS dc {vcmin} sin({vcmin} {-amp*ain/4} {fin})
rsp sp ckp 50
rsn sn ckn 50
xrx ckp ckn VDD ibr rxp rxn ok VDD VSS cml_rx
cspdp rxp VSS 20f
cspdn rxn VSS 20f
cwp rxp VSS 20f
cwn rxn VSS 20f
vq vq VSS 'vdd/2'
xcore da ga vt vq VDD VDD VDD VSS ia VDD VSS pierce_core
xinj rxp rxn da it VDD VSS inj_drain
xla da ga VSS coil_pi
iir VDD ibr 50u
iia VDD ia 50u
iit VDD it 50u
ika da VSS pulse(0 2m 0 10p 10p 150p 1)
.ends drivend

vdd VDD 0 {vdd}
vss VSS 0 0
vt vt 0 {vpre}

.param fin0=4e9
.param fin1=4e9
.param fin2=4e9
xf VDD VSS vt daf gaf drivend amp=0
x0 VDD VSS vt da0 ga0 drivend fin={fin0}
x1 VDD VSS vt da1 ga1 drivend fin={fin1}
x2 VDD VSS vt da2 ga2 drivend fin={fin2}
.save v(daf) v(gaf) v(da0) v(ga0) v(da1) v(ga1) v(da2) v(ga2) v(x0.rxp) v(x0.rxn)

.options method=trap
.control
set num_threads=1

* free-running frequency with the pair's dc current and no drive
setplot const
let ffree = 0
tran 5p 30n 0 5p
let t1 = 0
let t2 = 0
meas tran t1 when v(daf)=v(gaf) rise=1 td=20n
meas tran t2 when v(daf)=v(gaf) rise=17 td=20n
if t2 <= t1
  echo "error: core a does not oscillate"
  quit 1
end
let const.ffree = 16/(t2-t1)
let f_free_ghz = ffree/1e9
echo "f_free_ghz = $&f_free_ghz"

* probes below, at and above the free-running frequency
setplot const
let step = vector(3)
let step[0] = -offset
let step[1] = 0
let step[2] = offset
foreach k 0 1 2
  let fin = 2*(ffree + step[$k])
  alterparam fin$k = $&fin
end
reset
tran 5p 38n 0 5p
let rxhi = 0
let rxlo = 0
let vrx = v(x0.rxp) - v(x0.rxn)
meas tran rxhi max vrx from=20n to=30n
meas tran rxlo min vrx from=20n to=30n
let rx_vppd = rxhi - rxlo
echo "rx_vppd = $&rx_vppd"
let held = vector(3)*0
foreach k 0 1 2
  let fhalf = ffree + step[$k]
  let ok = 1
  let a1 = 0
  let a2 = 0
  let a3 = 0
  meas tran a1 when v(da$k)=v(ga$k) rise=1 td=20n
  meas tran a2 when v(da$k)=v(ga$k) rise=17 td=20n
  meas tran a3 when v(da$k)=v(ga$k) rise=31 td=20n
  if a3 <= a2
    let ok = 0
  else
    if abs(16/(a2-a1) - fhalf) > 0.3e6
      let ok = 0
    end
    if abs(14/(a3-a2) - fhalf) > 0.3e6
      let ok = 0
    end
  end
  let held[$k] = ok
end
let drain_lock_low = held[0]
let drain_lock_mid = held[1]
let drain_lock_high = held[2]
let drain_offset_mhz = offset/1e6
echo "drain_ain = $&drain_ain"
echo "drain_offset_mhz = $&drain_offset_mhz"
echo "drain_lock_low = $&drain_lock_low"
echo "drain_lock_mid = $&drain_lock_mid"
echo "drain_lock_high = $&drain_lock_high"
.endc
.end
