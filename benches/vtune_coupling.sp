vtune coupling between the two cores: quadrature with vtune held stiff against vtune on the loop filter
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/cml_rx.spice
.include ../cells/pierce_core.spice
.include ../cells/cap_bank.spice
.include ../cells/inj_gm.spice
.include ../cells/ilfd.spice
.include ../cells/coil_pi.spice
.include ../cells/qtrim_dac.spice

.param vdd=1.8
.param ain=0.2 vcmin=0.9 fin=4e9 tmean=0.82 code=7

* one locked pair at bank code (7 is the loop bench's pick at tt on the schematic), trim at mid;
* vtune comes in on port vt
.subckt pair VDD VSS da ga db gb vt
vsp sp VSS sin({vcmin} {ain/4} {fin})
vsn sn VSS sin({vcmin} {-ain/4} {fin})
rsp sp ckp 50
rsn sn ckn 50
xbias VDD ib_rx ib_cora ib_corb ib_spd ib_ord ib_cp ib_c2ci ib_c2cq vd_rep VDD VSS bias
vt0 t0 VSS {vdd}
vt1 t1 VSS 0
vt2 t2 VSS 0
vt3 t3 VSS 0
vt4 t4 VSS 0
vt5 t5 VSS 0
vt6 t6 VSS {vdd}
xdac t0 t1 t2 t3 t4 t5 t6 vqp vqn VDD VSS qtrim_dac
vb0 b0 VSS {vdd*(floor(code) - 2*floor(code/2))}
vb1 b1 VSS {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 VSS {vdd*(floor(code/4) - 2*floor(code/8))}
vb3 b3 VSS {vdd*(floor(code/8) - 2*floor(code/16))}
xrx ckp ckn VDD ib_rx rxp rxn ckok VDD VSS cml_rx
xilfd rxp rxn VDD vt vqp vqn b0 b1 b2 b3 ib_cora ib_corb da ga db gb VDD VSS ilfd
xla da ga VSS coil_pi
xlb db gb VSS coil_pi
* kicks start the cores, b a quarter output period behind a
ika da VSS pwl(0 0 100p 10m 200p 0)
ikb db VSS pwl(0 0 {100p+0.5/fin} 0 {200p+0.5/fin} 10m {300p+0.5/fin} 0)
.ends pair

vdd VDD 0 {vdd}
vss VSS 0 0

* stiff: vtune from an ideal source at the preset
vstiff vt0 0 {vdd/2}
x0 VDD VSS da0 ga0 db0 gb0 vt0 pair
* filter: the loop filter's output seen from vtune, its 1 pf and about 3 kohm to the integrator, which
* is held at the preset (5 pf, 16 ohm at 2 ghz)
vint int1 0 {vdd/2}
xr2 int1 vt1 VSS sky130_fd_pr__res_high_po_0p35 l=1.8
xc2 vt1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
x1 VDD VSS da1 ga1 db1 gb1 vt1 pair

.ic v(da0)={tmean} v(ga0)={tmean} v(db0)={tmean} v(gb0)={tmean} v(vt1)={vdd/2}
.ic v(da1)={tmean} v(ga1)={tmean} v(db1)={tmean} v(gb1)={tmean}
.save v(da0) v(ga0) v(db0) v(gb0) v(da1) v(ga1) v(db1) v(gb1) v(vt1)

.options method=trap
.control
set num_threads=1
define wrap(x) x - 360*floor((x+180)/360)
tran 5p 30n 0 5p
let fout = 2e9
* b's lag behind a, each pair, from eight rising crossings after 24 ns
foreach s 0 1
  let lagsum = 0
  foreach n 1 2 3 4 5 6 7 8
    let ta = -1
    let tb = -1
    meas tran ta when v(da$s)=v(ga$s) rise=$n td=24n
    meas tran tb when v(db$s)=v(gb$s) rise=$n td=24n
    if ta < 0
      echo "error: core a of pair $s stopped before crossing $n"
      quit 1
    end
    if tb < 0
      echo "error: core b of pair $s stopped before crossing $n"
      quit 1
    end
    let lagsum = lagsum + wrap(360*fout*(tb - ta))
    if $n = 1
      let tfirst = ta
    end
  end
  * a pair that is not locked runs off the input's half frequency
  let fa = 7/(ta - tfirst)
  if abs(fa - fout) > 1e6
    echo "error: pair $s is not locked: core a runs at $&fa Hz"
    quit 1
  end
  let lag$s = lagsum/8
end
let ripple_pp = -1
meas tran ripple_pp pp v(vt1) from=24n to=30n
if ripple_pp <= 0
  echo "error: no ripple read on vtune"
  quit 1
end
let shift = lag1 - lag0
echo "lag_stiff_deg = $&lag0"
echo "lag_filter_deg = $&lag1"
echo "coupling_shift_deg = $&shift"
let ripple_mv = 1e3*ripple_pp/2
echo "vtune_ripple_mv = $&ripple_mv"
quit 0
.endc
.end
