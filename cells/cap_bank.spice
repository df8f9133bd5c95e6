.subckt cap_bank d g b0 b1 b2 b3 VDD VSS

* bit drivers, middle nodes follow the inverted bit
xi0p n0 b0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0n n0 b0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p n1 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n n1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p n2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n n2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p n3 b3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n n3 b3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 0, 155 ff a side, one unit step
xc0d d m0d sky130_fd_pr__cap_mim_m3_1 w=8.65 l=8.65
xc0g g m0g sky130_fd_pr__cap_mim_m3_1 w=8.65 l=8.65
* switch q near 60 with the pair in series
xs0 m0d b0 m0g VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad='32*0.29' as='32*0.29' pd='2*(32+8*0.29)' ps='2*(32+8*0.29)'
* 50 kohm pulls cost under 1% of tank q
xr0d m0d n0 VSS sky130_fd_pr__res_xhigh_po_0p35 l=9
xr0g m0g n0 VSS sky130_fd_pr__res_xhigh_po_0p35 l=9

* bit 1
xc1d d m1d sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xc1g g m1g sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xs1 m1d b1 m1g VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad='64*0.29' as='64*0.29' pd='2*(64+16*0.29)' ps='2*(64+16*0.29)'
xr1d m1d n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=9
xr1g m1g n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=9

* bit 2
xc2d d m2d sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
xc2g g m2g sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
xs2 m2d b2 m2g VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad='128*0.29' as='128*0.29' pd='2*(128+32*0.29)' ps='2*(128+32*0.29)'
xr2d m2d n2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=9
xr2g m2g n2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=9

* bit 3
xc3d d m3d sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35
xc3g g m3g sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35
xs3 m3d b3 m3g VSS sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad='256*0.29' as='256*0.29' pd='2*(256+64*0.29)' ps='2*(256+64*0.29)'
xr3d m3d n3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=9
xr3g m3g n3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=9

.ends cap_bank
