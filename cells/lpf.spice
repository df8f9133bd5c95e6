.subckt lpf in preset vpre vtune VDD VSS
* the integrator, 5 pF. The cores' tuning slices add about 24 pF on vtune, so the loop integrates on
* about 29 pF, and the pump's gm is set on that
xc1 in VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* about 3k by hand (the filter fit reads 6.6k effective at tt): with c1 in series with the cores' load,
* a ripple pole several times above crossover
xr2 in vtune VSS sky130_fd_pr__res_high_po_0p35 l=1.8
xc2 vtune VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* preset: transmission gates from vpre onto both capacitors
xip preset presetb VDD VSS lpf_inv
xgi vpre preset presetb in VDD VSS lpf_gate
xgv vpre preset presetb vtune VDD VSS lpf_gate
.ends lpf

.subckt lpf_gate a on onb b VDD VSS
* about 1.4k at mid-rail: c1 settles to vpre in 35 ns
xmn a on b VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp a onb b VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends lpf_gate

.subckt lpf_inv a y VDD VSS
xmn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends lpf_inv
