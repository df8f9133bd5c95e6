qdet xor detector sign and gain, quadrature error of +5 and -5 deg
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/qdet.spice

.param vdd=1.8
.param f0=2e9 qerr=5 chopbit=0
.param period={1/f0} lag={(90 + qerr)/360/f0}
vsupply VDD 0 {vdd}

* four phases with cmos edges, q lagging i by 90 deg plus the error
vsource_i src_i 0 pulse(0 {vdd} 0 20p 20p {period/2 - 20p} {period})
vsource_ib src_ib 0 pulse(0 {vdd} {period/2} 20p 20p {period/2 - 20p} {period})
vsource_q src_q 0 pulse(0 {vdd} {lag} 20p 20p {period/2 - 20p} {period})
vsource_qb src_qb 0 pulse(0 {vdd} {lag + period/2} 20p 20p {period/2 - 20p} {period})
xphase_in i src_i 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xphase_ip i src_i VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78
xphase_ibn ib src_ib 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xphase_ibp ib src_ib VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78
xphase_qn q src_q 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xphase_qp q src_q VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78
xphase_qbn qb src_qb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xphase_qbp qb src_qb VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78

* xor mode, comparator clocked at 50 MHz once the averages have settled (five time constants)
vtune vtune 0 0.9
vchop chop 0 {chopbit*vdd}
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vclock clk 0 pulse(0 {vdd} 260n 50p 50p 10n 20n)
xdetector i ib q qb vtune clk chop s0 s1 s2 cmp VDD 0 qdet
.ic v(xdetector.avg_a)={vdd/2} v(xdetector.avg_b)={vdd/2}

.options method=trap
.control
set num_threads=1
let differences = vector(4)
let index = 0
let failed = 0
foreach error 5 -5
  if $error > 0
    set label = plus
  else
    set label = minus
  end
  foreach chopping 0 1
    alterparam qerr = $error
    alterparam chopbit = $chopping
    reset
    tran 10p 305n 0 10p uic
    let input = v(xdetector.cmp_p) - v(xdetector.cmp_n)
    let difference = 10
    let decision = -1
    meas tran difference avg input from=240n to=260n
    meas tran decision avg v(cmp) from=295n to=300n
    if difference > 5 or decision < 0
      let failed = 1
    end
    let bit = floor(decision/v(VDD)[0] + 0.5)
    echo "cmp_{$label}5_chop{$chopping} = $&bit"
    let differences[index] = difference
    let index = index + 1
  end
end

* comparator input per degree, from the two unchopped runs
let gain = 1000*(differences[0] - differences[2])/10
let chopped = 1000*(differences[1] - differences[3])/10
if failed > 0
  echo "error: a measurement failed"
else
  echo "mv_per_deg = $&gain"
  echo "mv_per_deg_chopped = $&chopped"
end
.endc
.end
