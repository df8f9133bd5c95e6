lock-range bench: ilfd behind cml_rx at the centre code and the vtune preset
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/coil_pi.spice
.include ../cells/cap_bank.spice
.include ../cells/pierce_core.spice
.include ../cells/inj_gm.spice
.include ../cells/ilfd.spice
.include ../cells/cml_rx.spice
.param vdd=1.8
.param vpre='vdd/2'
.temp 27
* forwarded clock as rx.sp drives it: open-circuit vppd from 50 ohm a side, 0.9 v common mode
.param ain=0.2
.param vcmin=0.9
* first probes at lrcentre -+ 0.5 and 1.5 lrspan from the injection-off frequency; each edge is
* then bracketed to lrstep or less
.param lrcentre=-20e6
.param lrspan=40e6
.param lrstep=2e6
.csparam lrcentre={lrcentre}
.csparam lrspan={lrspan}
.csparam lrstep={lrstep}
.csparam supply={vdd}

* one receiver and one ilfd, bank code 0111; the receiver sets the drive at every corner
.subckt driven VDD VSS en vt da ga db gb params: fin=4e9
vsp sp VSS dc {vcmin} sin({vcmin} {ain/4} {fin})
vsn sn VSS dc {vcmin} sin({vcmin} {-ain/4} {fin})
rsp sp ckp 50
rsn sn ckn 50
xrx ckp ckn VDD ibr rxp rxn ok VDD VSS cml_rx
* spd replica stage and estimated wire load on rx
cspdp rxp VSS 20f
cspdn rxn VSS 20f
cwp rxp VSS 20f
cwn rxn VSS 20f
vq vq VSS 'vdd/2'
xilfd rxp rxn en vt vq vq VDD VDD VDD VSS ia ib da ga db gb VDD VSS ilfd
xla da ga VSS coil_pi
xlb db gb VSS coil_pi
iir VDD ibr 50u
iia VDD ia 50u
iib VDD ib 50u
ika da VSS pulse(0 2m 0 10p 10p 150p 1)
ikb db VSS pulse(0 2m 60p 10p 10p 150p 1)
.ends driven

* core a alone, for the offsets that only find edges: b is a's mirror and locks alike
.subckt drivena VDD VSS en vt da ga params: fin=4e9
vsp sp VSS dc {vcmin} sin({vcmin} {ain/4} {fin})
vsn sn VSS dc {vcmin} sin({vcmin} {-ain/4} {fin})
rsp sp ckp 50
rsn sn ckn 50
xrx ckp ckn VDD ibr rxp rxn ok VDD VSS cml_rx
cspdp rxp VSS 20f
cspdn rxn VSS 20f
cwp rxp VSS 20f
cwn rxn VSS 20f
vq vq VSS 'vdd/2'
xcore da ga vt vq VDD VDD VDD VSS ia VDD VSS pierce_core
xinj rxp da ga en VDD VSS inj_gm
* core b's injection input as a load on rx, its switch held at a tank's dc
xinjb rxn tb tb en VDD VSS inj_gm
vtb tb VSS 0.65
xla da ga VSS coil_pi
iir VDD ibr 50u
iia VDD ia 50u
ika da VSS pulse(0 2m 0 10p 10p 150p 1)
.ends drivena

vdd VDD 0 {vdd}
vss VSS 0 0
ven en 0 {vdd}
vt vt 0 {vpre}

.param fin0=4e9
.param fin1=4e9
.param fin2=4e9
.param fin3=4e9
x0 VDD VSS en vt da0 ga0 db0 gb0 driven fin={fin0}
x1 VDD VSS en vt da1 ga1 drivena fin={fin1}
x2 VDD VSS en vt da2 ga2 drivena fin={fin2}
x3 VDD VSS en vt da3 ga3 drivena fin={fin3}

.save v(da0) v(ga0) v(db0) v(gb0) v(da1) v(ga1) v(da2) v(ga2) v(da3) v(ga3) v(x0.rxp) v(x0.rxn)

.options method=trap
.control
set num_threads=1

* every probe and its result live in the const plot, so they outlive each transient
setplot const
let tried = vector(28)*0
let held = vector(28)*0
let quadfor = vector(28)*0
let n = 0
let offset = vector(4)
let offset[0] = lrcentre + 0.5*lrspan
let offset[1] = lrcentre - 0.5*lrspan
let offset[2] = lrcentre - 1.5*lrspan
let offset[3] = lrcentre + 1.5*lrspan
let ffree = 0
let rxpp = 0
let lowin = 0
let lowout = 0
let lowbound = 0
let highin = 0
let highout = 0
let highbound = 0
let anylocked = 0
let finished = 0
let passes = 0

* injection-off frequency, read in the same window as the lock probes, since the tuning
* slices' coupling settles over the first tens of ns
alter ven dc=0
tran 5p 30n 0 5p
let t1 = 0
let t2 = 0
meas tran t1 when v(da1)=v(ga1) rise=1 td=20n
meas tran t2 when v(da1)=v(ga1) rise=17 td=20n
if t2 <= t1
  echo "error: core a does not oscillate"
  quit 1
end
let const.ffree = 16/(t2-t1)
let f_free_ghz = ffree/1e9
echo "f_free_ghz = $&f_free_ghz"
alter ven dc=$&supply

* four probes a pass until both edges are bracketed to lrstep, at most seven passes
foreach pass 1 2 3 4 5 6 7
  if finished < 1
    foreach k 0 1 2 3
      let fin = 2*(ffree + offset[$k])
      alterparam fin$k = $&fin
    end
    reset
    tran 5p 38n 0 5p
    let const.passes = passes + 1
    let rxhi = 0
    let rxlo = 0
    let vrx = v(x0.rxp) - v(x0.rxn)
    meas tran rxhi max vrx from=20n to=30n
    meas tran rxlo min vrx from=20n to=30n
    let const.rxpp = rxhi - rxlo

    * locked: every core's frequency within 0.3 mhz of fin/2 in two windows
    foreach k 0 1 2 3
      let fhalf = ffree + offset[$k]
      let ok = 1
      let a1 = 0
      let a2 = 0
      let a3 = 0
      meas tran a1 when v(da$k)=v(ga$k) rise=1 td=20n
      meas tran a2 when v(da$k)=v(ga$k) rise=17 td=20n
      meas tran a3 when v(da$k)=v(ga$k) rise=31 td=20n
      let b1 = 0
      let b2 = 0
      let b3 = 0
      if $k = 0
        meas tran b1 when v(db0)=v(gb0) rise=1 td=20n
        meas tran b2 when v(db0)=v(gb0) rise=17 td=20n
        meas tran b3 when v(db0)=v(gb0) rise=31 td=20n
      end
      if a3 <= a2
        let ok = 0
      end
      if $k = 0
        if b3 <= b2
          let ok = 0
        end
      end
      if ok > 0
        let worst = abs(16/(a2-a1) - fhalf)
        if abs(14/(a3-a2) - fhalf) > worst
          let worst = abs(14/(a3-a2) - fhalf)
        end
        if $k = 0
          if abs(16/(b2-b1) - fhalf) > worst
            let worst = abs(16/(b2-b1) - fhalf)
          end
          if abs(14/(b3-b2) - fhalf) > worst
            let worst = abs(14/(b3-b2) - fhalf)
          end
        end
        if worst > 0.3e6
          let ok = 0
        end
      end
      let const.tried[$&n] = offset[$k]
      let const.held[$&n] = ok
      if ok > 0
        if $k = 0
          * b's lag behind a in lock, from a's last counted crossing
          let tb = 0
          meas tran tb when v(db0)=v(gb0) rise=1 td=$&a3
          let lag = 360*fhalf*(tb - a3)
          if lag > 180
            let lag = lag - 360
          end
          let const.quadfor[$&n] = lag
        end
      end
      let const.n = n + 1
    end
    print const.offset

    * brackets from every probe so far: the outermost locked offset on each side and the nearest
    * unlocked one beyond it
    let const.anylocked = 0
    foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
      if $j < n
        if held[$j] > 0
          if anylocked < 1
            let const.lowin = tried[$j]
            let const.highin = tried[$j]
            let const.anylocked = 1
          end
          if tried[$j] < lowin
            let const.lowin = tried[$j]
          end
          if tried[$j] > highin
            let const.highin = tried[$j]
          end
        end
      end
    end
    if anylocked < 1
      if $pass > 2
        echo "error: no probe locked"
        quit 1
      end
      * nothing held: probe closer to the guessed middle
      let const.offset[0] = lrcentre + 0.1*lrspan
      let const.offset[1] = lrcentre - 0.1*lrspan
      let const.offset[2] = lrcentre - 0.3*lrspan
      let const.offset[3] = lrcentre + 0.3*lrspan
    else
      let const.lowbound = 0
      let const.highbound = 0
      foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
        if $j < n
          if held[$j] < 1
            if tried[$j] < lowin
              if lowbound < 1
                let const.lowout = tried[$j]
                let const.lowbound = 1
              end
              if tried[$j] > lowout
                let const.lowout = tried[$j]
              end
            end
            if tried[$j] > highin
              if highbound < 1
                let const.highout = tried[$j]
                let const.highbound = 1
              end
              if tried[$j] < highout
                let const.highout = tried[$j]
              end
            end
          end
        end
      end

      * an edge is open until a bracket no wider than lrstep holds it
      let lowopen = 1
      if lowbound > 0
        if lowin - lowout <= lrstep
          let lowopen = 0
        end
      end
      let highopen = 1
      if highbound > 0
        if highout - highin <= lrstep
          let highopen = 0
        end
      end
      if lowopen + highopen < 1
        let const.finished = 1
      end

      * next probes: two an open edge, or all four on the one edge left; thirds or fifths of a
      * bracket, or outward steps of lrspan from an unbounded side
      if lowopen + highopen > 1
        if lowbound > 0
          let const.offset[1] = lowout + (lowin - lowout)/3
          let const.offset[2] = lowout + 2*(lowin - lowout)/3
        else
          let const.offset[1] = lowin - lrspan
          let const.offset[2] = lowin - 2*lrspan
        end
        if highbound > 0
          let const.offset[0] = highin + (highout - highin)/3
          let const.offset[3] = highin + 2*(highout - highin)/3
        else
          let const.offset[0] = highin + lrspan
          let const.offset[3] = highin + 2*lrspan
        end
      end
      if lowopen > highopen
        foreach k 0 1 2 3
          if lowbound > 0
            let const.offset[$k] = lowout + ($k + 1)*(lowin - lowout)/5
          else
            let const.offset[$k] = lowin - ($k + 1)*lrspan/2
          end
        end
      end
      if highopen > lowopen
        foreach k 0 1 2 3
          if highbound > 0
            let const.offset[$k] = highin + ($k + 1)*(highout - highin)/5
          else
            let const.offset[$k] = highin + ($k + 1)*lrspan/2
          end
        end
      end
    end
  end
end
let probe_passes = passes
echo "probe_passes = $&probe_passes"
let rx_vppd = rxpp
echo "rx_vppd = $&rx_vppd"

* an edge lies midway between the outermost locked probe and the nearest unlocked one beyond it
if lowbound < 1
  echo "error: the lower edge lies beyond every probe"
  quit 1
end
if highbound < 1
  echo "error: the upper edge lies beyond every probe"
  quit 1
end
let low = (lowin + lowout)/2
let high = (highin + highout)/2
let lockrange_mhz = (high - low)/2e6
let lock_low_mhz = low/1e6
let lock_high_mhz = high/1e6
let pull_mhz = (high + low)/2e6
let edge_step_mhz = (highout - highin)/1e6
if (lowin - lowout)/1e6 > edge_step_mhz
  let edge_step_mhz = (lowin - lowout)/1e6
end
echo "lockrange_mhz = $&lockrange_mhz"
echo "lock_low_mhz = $&lock_low_mhz"
echo "lock_high_mhz = $&lock_high_mhz"
echo "pull_mhz = $&pull_mhz"
echo "edge_step_mhz = $&edge_step_mhz"

* quadrature from the locked probe of the two-core instance nearest the middle
let centre = (high + low)/2
let quad = 0
let quadpos = 0
let quadoff = 1e12
foreach j 0 4 8 12 16 20 24
  if held[$j] > 0
    if abs(tried[$j] - centre) < quadoff
      let quadoff = abs(tried[$j] - centre)
      let quad = quadfor[$j]
      let quadpos = tried[$j]
    end
  end
end
if quadoff > 1e11
  echo "error: the two-core instance never locked"
  quit 1
end
let quad_ab_deg = quad
let quad_at_mhz = quadpos/1e6
echo "quad_ab_deg = $&quad_ab_deg"
echo "quad_at_mhz = $&quad_at_mhz"
.endc
.end
