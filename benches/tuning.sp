tuning curves: free-running frequency against vtune for every bank code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/coil_pi.spice
.include ../cells/cap_bank.spice
.include ../cells/pierce_core.spice
.include ../cells/inj_gm.spice
.param vdd=1.8

* one core wired as in the ilfd, injection disabled, as in benches/core.sp
.subckt free_core d g vt b0 b1 b2 b3 VDD VSS
xcore d g vt vq b0 b1 b2 b3 ibc VDD VSS pierce_core
xinj rxp d g VSS VDD VSS inj_gm
xcoil d g VSS coil_pi
vrxp rxp VSS 'vdd-0.19'
vq vq VSS 'vdd/2'
icore VDD ibc 50u
ikick d VSS pulse(0 12m 0 10p 10p 150p 1)
.ends free_core

vdd VDD 0 {vdd}
vss VSS 0 0
vsupplyref supplyref 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

* vtune from 0 to vdd in twelve steps, one core each
vt0 tv0 0 {0.0*vdd}
x0 d0 g0 tv0 b0 b1 b2 b3 VDD VSS free_core
vt1 tv1 0 {0.0833*vdd}
x1 d1 g1 tv1 b0 b1 b2 b3 VDD VSS free_core
vt2 tv2 0 {0.1667*vdd}
x2 d2 g2 tv2 b0 b1 b2 b3 VDD VSS free_core
vt3 tv3 0 {0.25*vdd}
x3 d3 g3 tv3 b0 b1 b2 b3 VDD VSS free_core
vt4 tv4 0 {0.3333*vdd}
x4 d4 g4 tv4 b0 b1 b2 b3 VDD VSS free_core
vt5 tv5 0 {0.4167*vdd}
x5 d5 g5 tv5 b0 b1 b2 b3 VDD VSS free_core
vt6 tv6 0 {0.5*vdd}
x6 d6 g6 tv6 b0 b1 b2 b3 VDD VSS free_core
vt7 tv7 0 {0.5833*vdd}
x7 d7 g7 tv7 b0 b1 b2 b3 VDD VSS free_core
vt8 tv8 0 {0.6667*vdd}
x8 d8 g8 tv8 b0 b1 b2 b3 VDD VSS free_core
vt9 tv9 0 {0.75*vdd}
x9 d9 g9 tv9 b0 b1 b2 b3 VDD VSS free_core
vt10 tv10 0 {0.8333*vdd}
x10 d10 g10 tv10 b0 b1 b2 b3 VDD VSS free_core
vt11 tv11 0 {0.9167*vdd}
x11 d11 g11 tv11 b0 b1 b2 b3 VDD VSS free_core
vt12 tv12 0 {1.0*vdd}
x12 d12 g12 tv12 b0 b1 b2 b3 VDD VSS free_core

.ic v(d0)=0.66 v(g0)=0.66 v(d1)=0.66 v(g1)=0.66 v(d2)=0.66 v(g2)=0.66 v(d3)=0.66 v(g3)=0.66
.ic v(d4)=0.66 v(g4)=0.66 v(d5)=0.66 v(g5)=0.66 v(d6)=0.66 v(g6)=0.66 v(d7)=0.66 v(g7)=0.66
.ic v(d8)=0.66 v(g8)=0.66 v(d9)=0.66 v(g9)=0.66 v(d10)=0.66 v(g10)=0.66 v(d11)=0.66 v(g11)=0.66
.ic v(d12)=0.66 v(g12)=0.66

.options method=trap
.control
set num_threads=1
option noopiter gminsteps=0
save v(d0) v(g0) v(d1) v(g1) v(d2) v(g2) v(d3) v(g3) v(d4) v(g4) v(d5) v(g5) v(d6) v(g6) v(d7) v(g7) v(d8) v(g8) v(d9) v(g9) v(d10) v(g10) v(d11) v(g11) v(d12) v(g12) v(supplyref) v(tv0) v(tv1) v(tv2) v(tv3) v(tv4) v(tv5) v(tv6) v(tv7) v(tv8) v(tv9) v(tv10) v(tv11) v(tv12)
setplot const
let supply = 0
op
let supply[0] = v(supplyref)
destroy
setplot const
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach b 0 1 2 3
    let bit = floor($c/2^$b) - 2*floor($c/2^($b+1))
    let volts = bit*supply
    alter vb$b dc = $&volts
  end
  tran 5p 8.2n 0 5p
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(d0)=v(g0) rise=1 td=4n
  meas tran t2 when v(d0)=v(g0) rise=7 td=4n
  if t2 <= t1
    echo "error: no frequency for code $c at vtune 0"
    quit 1
  end
  let f = 6/(t2-t1)/1e6
  let vt = v(tv0)[0]
  echo "tune $c $&vt $&f" 
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(d1)=v(g1) rise=1 td=4n
  meas tran t2 when v(d1)=v(g1) rise=7 td=4n
  if t2 <= t1
    echo "error: no frequency for code $c at vtune 1"
    quit 1
  end
  let f = 6/(t2-t1)/1e6
  let vt = v(tv1)[0]
  echo "tune $c $&vt $&f" 
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(d2)=v(g2) rise=1 td=4n
  meas tran t2 when v(d2)=v(g2) rise=7 td=4n
  if t2 <= t1
    echo "error: no frequency for code $c at vtune 2"
    quit 1
  end
  let f = 6/(t2-t1)/1e6
  let vt = v(tv2)[0]
  echo "tune $c $&vt $&f" 
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(d3)=v(g3) rise=1 td=4n
  meas tran t2 when v(d3)=v(g3) rise=7 td=4n
  if t2 <= t1
    echo "error: no frequency for code $c at vtune 3"
    quit 1
  end
  let f = 6/(t2-t1)/1e6
  let vt = v(tv3)[0]
  echo "tune $c $&vt $&f" 
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(d4)=v(g4) rise=1 td=4n
  meas tran t2 when v(d4)=v(g4) rise=7 td=4n
  if t2 <= t1
    echo "error: no frequency for code $c at vtune 4"
    quit 1
  end
  let f = 6/(t2-t1)/1e6
  let vt = v(tv4)[0]
  echo "tune $c $&vt $&f" 
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(d5)=v(g5) rise=1 td=4n
  meas tran t2 when v(d5)=v(g5) rise=7 td=4n
  if t2 <= t1
    echo "error: no frequency for code $c at vtune 5"
    quit 1
  end
  let f = 6/(t2-t1)/1e6
  let vt = v(tv5)[0]
  echo "tune $c $&vt $&f" 
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(d6)=v(g6) rise=1 td=4n
  meas tran t2 when v(d6)=v(g6) rise=7 td=4n
  if t2 <= t1
    echo "error: no frequency for code $c at vtune 6"
    quit 1
  end
  let f = 6/(t2-t1)/1e6
  let vt = v(tv6)[0]
  echo "tune $c $&vt $&f" 
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(d7)=v(g7) rise=1 td=4n
  meas tran t2 when v(d7)=v(g7) rise=7 td=4n
  if t2 <= t1
    echo "error: no frequency for code $c at vtune 7"
    quit 1
  end
  let f = 6/(t2-t1)/1e6
  let vt = v(tv7)[0]
  echo "tune $c $&vt $&f" 
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(d8)=v(g8) rise=1 td=4n
  meas tran t2 when v(d8)=v(g8) rise=7 td=4n
  if t2 <= t1
    echo "error: no frequency for code $c at vtune 8"
    quit 1
  end
  let f = 6/(t2-t1)/1e6
  let vt = v(tv8)[0]
  echo "tune $c $&vt $&f" 
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(d9)=v(g9) rise=1 td=4n
  meas tran t2 when v(d9)=v(g9) rise=7 td=4n
  if t2 <= t1
    echo "error: no frequency for code $c at vtune 9"
    quit 1
  end
  let f = 6/(t2-t1)/1e6
  let vt = v(tv9)[0]
  echo "tune $c $&vt $&f" 
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(d10)=v(g10) rise=1 td=4n
  meas tran t2 when v(d10)=v(g10) rise=7 td=4n
  if t2 <= t1
    echo "error: no frequency for code $c at vtune 10"
    quit 1
  end
  let f = 6/(t2-t1)/1e6
  let vt = v(tv10)[0]
  echo "tune $c $&vt $&f" 
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(d11)=v(g11) rise=1 td=4n
  meas tran t2 when v(d11)=v(g11) rise=7 td=4n
  if t2 <= t1
    echo "error: no frequency for code $c at vtune 11"
    quit 1
  end
  let f = 6/(t2-t1)/1e6
  let vt = v(tv11)[0]
  echo "tune $c $&vt $&f" 
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(d12)=v(g12) rise=1 td=4n
  meas tran t2 when v(d12)=v(g12) rise=7 td=4n
  if t2 <= t1
    echo "error: no frequency for code $c at vtune 12"
    quit 1
  end
  let f = 6/(t2-t1)/1e6
  let vt = v(tv12)[0]
  echo "tune $c $&vt $&f" 
  destroy
  setplot const
end
.endc
.end
