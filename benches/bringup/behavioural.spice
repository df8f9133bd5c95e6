* behavioural stand-ins for bring-up of the closed loop, with the ports of the transistor cells;
* benches/loop.py --bringup swaps any of them in for its transistor cell

.subckt bias en ib_rx ib_cora ib_corb ib_spd ib_ord ib_cp ib_c2ci ib_c2cq vd_rep VDD VSS
bvd vd_rep VSS v = v(en,VSS) > 0.9 ? 0.75 : 0
i1 VDD ib_rx 50u
i4 VDD ib_cora 50u
i5 VDD ib_corb 50u
i6 VDD ib_spd 50u
i7 VDD ib_ord 50u
i8 VDD ib_cp 50u
i9 VDD ib_c2ci 50u
i10 VDD ib_c2cq 50u
.ends bias

.subckt cml_rx ckin_p ckin_n en ib rx_p rx_n ck_ok VDD VSS
rtp ckin_p cm 50
rtn ckin_n cm 50
ccm cm VSS 2p
* limiting stage, 0.7 vppd around 1.35 v
bp xp VSS v = 1.35 + 0.175*tanh(8*v(ckin_p,ckin_n))
bn xn VSS v = 1.35 - 0.175*tanh(8*v(ckin_p,ckin_n))
rp xp rx_p 200
cp rx_p VSS 40f
rn xn rx_n 200
cn rx_n VSS 40f
bok ck_ok VSS v = v(en,VSS) > 0.9 ? v(VDD,VSS) : 0
rib ib VSS 10k
.ends cml_rx

* square-law m1 fed by a 4 ma source; the bank as switched caps, the varactor as a charge source
.subckt bcore d g vtune vq b0 b1 b2 b3 VDD VSS
ibias VDD d 4m
bm1 d VSS i = 0.0327 * (0.04*ln(1 + exp((v(g,VSS) - 0.42)/0.04)))**2 * tanh(v(d,VSS)/0.15) * (1 + 0.2*v(d,VSS))
cd d VSS 3.32p
cg g VSS 3.32p
xbd d b0 b1 b2 b3 VSS bbank
xbg g b0 b1 b2 b3 VSS bbank
bvd d VSS i = ddt((0.25p*(1 - tanh((v(vtune,VSS)-0.75)/0.3)) + 0.02p*(1 - tanh((v(vq,VSS)-0.9)/0.3)))*v(d,VSS))
bvg g VSS i = ddt((0.25p*(1 - tanh((v(vtune,VSS)-0.75)/0.3)) + 0.02p*(1 - tanh((v(vq,VSS)-0.9)/0.3)))*v(g,VSS))
.ends bcore

* code 0 has every step in, so frequency rises with code
.subckt bbank n b0 b1 b2 b3 VSS
c0 n m0 0.118p
s0 m0 VSS VSS b0 sbank
rm0 m0 VSS 100k
c1 n m1 0.236p
s1 m1 VSS VSS b1 sbank
rm1 m1 VSS 100k
c2 n m2 0.472p
s2 m2 VSS VSS b2 sbank
rm2 m2 VSS 100k
c3 n m3 0.944p
s3 m3 VSS VSS b3 sbank
rm3 m3 VSS 100k
.model sbank sw vt=-0.9 vh=0 ron=10 roff=1e8
.ends bbank

* injection device across the tank: a conductance switched by the input, off when disabled
.subckt binj in d g en VDD VSS
binj d g i = v(en,VSS) > 0.9 ? 2m*(1 + tanh((v(in,VSS) - 1.35)/0.1))*v(d,g) : 0
.ends binj

.subckt ilfd rx_p rx_n inj_en vtune vq_p vq_n b0 b1 b2 b3 ib_cora ib_corb d_a g_a d_b g_b VDD VSS
xca d_a g_a vtune vq_p b0 b1 b2 b3 VDD VSS bcore
xcb d_b g_b vtune vq_n b0 b1 b2 b3 VDD VSS bcore
xia rx_p d_a g_a inj_en VDD VSS binj
xib rx_n d_b g_b inj_en VDD VSS binj
rca ib_cora VSS 10k
rcb ib_corb VSS 10k
.ends ilfd

* track while core a's drain is below its gate, hold at the rising crossing
.subckt spd rx_p rx_n d_a g_a d_b g_b ord_p ord_n en ib vs_p vs_n VDD VSS
bctl ctl VSS v = v(en,VSS) > 0.9 ? v(g_a,d_a) : -1
s1 rx_p vs_p ctl VSS sth
s2 rx_n vs_n ctl VSS sth
ch1 vs_p VSS 50f
ch2 vs_n VSS 50f
.model sth sw vt=0 vh=0 ron=500 roff=1e12
rib ib VSS 10k
.ends spd

.subckt cp vs_p vs_n en valid chop ib out VDD VSS
gcp VSS out cur = (v(en,VSS) > 0.9) && (v(valid,VSS) > 0.9) ? 250u*v(vs_p,vs_n) : 0
rib ib VSS 10k
.ends cp

.subckt lpf in preset vpre vtune VDD VSS
c1 in VSS 20p
r2 in vtune 5k
c2 vtune VSS 2p
s1 vpre in preset VSS spre
s2 vpre vtune preset VSS spre
.model spre sw vt=0.9 vh=0.05 ron=100 roff=1e12
.ends lpf

.subckt order d_a g_a d_b g_b en ib order valid ord_p ord_n VDD VSS
bo order VSS v = v(VDD,VSS)
bv valid VSS v = v(VDD,VSS)
bop ord_p VSS v = v(VDD,VSS)
bon ord_n VSS v = v(VDD,VSS) - 0.4
rib ib VSS 10k
.ends order

.subckt qtrim_dac t0 t1 t2 t3 t4 t5 t6 vq_p vq_n VDD VSS
bp vq_p VSS v = 0.5*v(VDD,VSS)
bn vq_n VSS v = 0.5*v(VDD,VSS)
.ends qtrim_dac

.subckt qdet i ib q qb vtune clk chop s0 s1 s2 cmp VDD VSS
bc cmp VSS v = 0
.ends qdet

.subckt cml2cmos in_p in_n swap du0 du1 du2 du3 ib out out_b VDD VSS
bo xo VSS v = v(VDD,VSS)*(0.5 + 0.5*tanh(8*v(in_p,in_n)*(1 - 2*(v(swap,VSS) > 0.9))))
bb xb VSS v = v(VDD,VSS) - v(xo,VSS)
ro xo out 1k
co out VSS 10f
rb xb out_b 1k
cb out_b VSS 10f
rib ib VSS 10k
.ends cml2cmos

.subckt tspc_div32 clk en div VDD VSS
bd div VSS v = 0
.ends tspc_div32
