test inputs for the waveform measurement library
* generates the raw files next to it: cd tests/cases && ngspice -b make_raw.sp
* sine 2 GHz 0.9 V +- 0.4 V, square 2 GHz 0 to 1.8 V at 30% high, 1 mA load on 1.8 V
vdd supply 0 dc 1.8
rload supply 0 1.8k
vsine sine 0 sin(0.9 0.4 2g)
vsquare square 0 pulse(0 1.8 0 10p 10p 140p 500p)
vin in 0 dc 0 ac 1
rlow in out 1k
clow out 0 1p
.options method=trap
.control
set num_threads=1
tran 10p 2n 0 10p
set filetype=ascii
write sine_ascii.rawfile v(sine) v(square) i(vdd)
set filetype=binary
write sine_binary.rawfile v(sine) v(square) i(vdd)
* two plots in one file: 1 GHz first, 2 GHz last
alter @vsine[sin] = [ 0.9 0.4 1g ]
tran 10p 2n 0 10p
write two_plots.rawfile v(sine) i(vdd)
set filetype=ascii
write two_plots_ascii.rawfile v(sine) i(vdd)
alter @vsine[sin] = [ 0.9 0.4 2g ]
tran 10p 2n 0 10p
set appendwrite
write two_plots_ascii.rawfile v(sine) i(vdd)
set filetype=binary
write two_plots.rawfile v(sine) i(vdd)
unset appendwrite
* complex data of the 1k, 1p low-pass (corner 159 MHz)
ac dec 2 1meg 1g
write ac_complex_binary.rawfile v(out) i(vin)
set filetype=ascii
write ac_complex.rawfile v(out) i(vin)
.endc
.end
