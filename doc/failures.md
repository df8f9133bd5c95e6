# Design failures

Each failure met while designing, with its cause and fix, by block. An entry marked open is not
fixed; its row or part stands in signoff/pending.

## Cores, bank and injection

### Varactor Q of 3 at 2 GHz (pierce_core)
The first tuning slices used cap_var_lvt at w=10 l=0.5. The kit model gives a Q of 2.9 at 2 GHz
at the middle of the C-V step, because its series resistance grows with the gate's width over its
length. At 10% of the tank capacitance that alone would have pulled the tank Q from 11 to about 9.
Fix: w=2 l=0.25 unit varactors repeated with the kit's vm parameter (Q 11 at the worst bias, 16 to
160 elsewhere, capacitance ratio 2.9).

### Floating fixed capacitors stopped the core (pierce_core)
To raise the 4 GHz impedance at the gate, the fixed Pierce capacitors were moved into a floating
pair across d and g, leaving only device and coil parasitics (about 0.4 pF a node) to ground. The
core did not start. With little capacitance to ground, the current M1 drives into d raises a common
mode that reaches g in quadrature, and the loop phase has no solution. A two-node linear model
(L1, floating C, grounded C, tank loss) shows that oscillation needs at least about 0.8 pF a node to
ground at 3 nH. Fix: the fixed capacitors go back to ground.

### Injection into the drain barely locks (inj_gm, pierce_core)
The tail-fed pair puts its 4 GHz current into d, where the tank capacitance makes about 10 ohm, and
only about 1/7 of the drain's 4 GHz voltage reaches the gate, where M1's second-order term mixes it
with the 2 GHz swing. For the one-sided lock range this gives roughly (f0/2Q) times a2 R Vg(4 GHz),
a few MHz at 2.25 mA of tail, against 30 MHz wanted. benches/lockrange.sp (tt, 27 C, 0.7 Vppd on
rx, code 0111) found no lock at 2.7 MHz of output detuning on either side. These scratch variants
were run with the same bench and did no better: injection into g instead of d, a 6 nH coil with the
tank scaled to keep 2 GHz, and a fixed capacitance split with only about 1 pF a node to ground.
A variant outside the present architecture locked: an NMOS across d and g (60 um, gate AC-coupled
from rx and biased at 1.3 V, no tail current) held lock from about 16 MHz below to more than
40 MHz above its injection-off frequency, so its one-sided range is about 30 MHz or more (the
upper edge was not reached). At 40 um and 1.2 V it was about 19 MHz. Open: the
injection scheme needs a decision, since that device is not a transconductor into the drain and
the model's injection term would change.

### Core bench read garbage frequencies (benches/core.sp)
Two slips in the control script: a meas counted rise=30 past the end of a 16 ns run, so it failed
and kept a stale value, and `f$t[$c]` was read by ngspice as an index into the variable t, so every
code wrote the same scalar. Fix: every meas starts from a zeroed value and a failure stops the run
with exit code 1; vector names are built as `f{$t}[$c]`.

### Tuning slices drift after start-up (pierce_core, benches/core.sp)
The slice gates are AC-coupled, so when the tank mean falls from 0.81 V at rest to about 0.65 V
while oscillating, the gates step down by about 0.14 V and recover through 20 kohm with an 18 ns
time constant, which moved the frequency by several MHz during a short run. Fix in the bench: the
tanks start at their oscillating mean through .ic, so the coupling caps hold the right charge from
the start. In the product the error is gone long before the first count window.

## Direct injection and the vtune preset

### The vtune preset tracked the wrong thing (bias)
vd_rep was a slice of M1 at the core's current density, so it followed M1's VGS. The tuning
varactors are AC-coupled from the tank, their gates take vtune's DC through 40 kohm and their
wells sit on the core's resistor ladder of VDD, so the middle of the common span is a fixed
fraction of VDD (the C-V steps sit at 1/12, 3/12, 5/12 and 7/12 of VDD plus about 0.3 V) and
has nothing to do with M1. Fix: vd_rep is a divider of the ladder's own xhigh resistor at half of
VDD, switched at both ends so the halves stay equal and it draws nothing when disabled.

### A bias divided from VDD lost lock at ss (inj_gm)
The switch's gate bias was 13/18 of VDD (1.30 V at tt) from an xhigh divider, 60 um switch.
benches/lockrange.sp gave 33 MHz one-sided at tt, 55 MHz at ff (-40 C, 1.89 V) and no lock at
all at ss (125 C, 1.71 V, 0.62 Vppd from the receiver) at offsets from -10 to +25 MHz. The switch
conducts only near the tank's swing peaks, so its injection goes steeply with the gate bias over
the tank's mean and its own threshold; a divider of VDD gives 1.235 V at ss against 1.365 V at
ff while the tank's mean barely moves between those corners. Fix taken: 14/18 of VDD (1.33 V at
ss), which locked from -10 to +40 MHz at ss (25 MHz one-sided) and from -24 to +71 MHz at tt.
Open: the spread over corners calls for a bias that tracks the switch's threshold and mobility
(a diode replica of the tank and of the switch on a current that goes as the mobility), not a
fixed fraction of VDD.

### Lock-range bench read no receiver swing (benches/lockrange.sp)
`meas ... v(x0.rxp,x0.rxn)` does not find nodes inside a subcircuit instance, so rx_vppd read 0.
Fix: the difference is formed first with `let` and measured as a vector.

## Receiver, bias and prescaler

### Replica amplifier could not reach its input common mode (cml_rx)
The first swing replica forced VDD minus the replica node to a share of VDD with an NMOS pair and a
PMOS mirror load. With inputs at 1.4 to 1.8 V the pair sat in triode, because the kit's pfet_01v8
needs about 1.0 to 1.2 V of VSG at these currents, and the loop settled with 5 uA in the tails.
Fix: the replica is referenced to VSS. A PMOS source drives the eight-load resistor string, a
low-Vt PMOS pair compares its top with a tap at 2/9 of VDD, and the current is mirrored into the
NMOS diode that sets every tail.

### Replica gate pulled high while enabled (cml_rx)
The PMOS that parks the replica gate at VDD was driven from the inverted enable, so it conducted in
normal operation and the tails carried no current. Fix: its gate is en.

### Three stages did not limit at 4 GHz (cml_rx)
Two gain stages and the output stage gave 0.41 Vppd at 200 mVppd source swing. The output stage's
gain at 4 GHz is about 1 with 100 fF a side, so its input must already be fully switched, and at
ss (125 C) each gain stage gives only about 1.8 to 2.1 at 4 GHz. Fix: three low-Vt gain stages at
0.7 V swing ahead of the output stage (3.6 mA at tt, above the 3 mA plan).

### Missing-edge detector stuck low at ss (cml_rx)
The rectifier read the rx outputs in moderate inversion against twice its idle current. At ss the
toggling current only matched the source and det sat at 1.0 V, so ck_ok never rose. Fix: taps moved
to the stage 4 outputs (larger swing, no load on rx), rectifier devices biased in weak inversion
(4 um at 12.5 uA), source at 1.5 times the idle current.

### ck_ok fell 3.5 to 4 ns after the input stopped (cml_rx)
A MIM on det, a 300 ps coupling time constant and a mid-rail first inverter made det slow to
cross. Fix: no capacitor on det, a 150 ps coupling time constant and a first inverter that trips
near 0.6 V. Latency 1.2 to 1.8 ns over the three corners.

### Disabled receiver drew 120 uA (cml_rx)
With en low the divider switch sat at the top, tap fell to VSS and the replica pair conducted from
the parked gate through the mirror diode. Fix: the divider switch is at the bottom, so tap rises to
VDD and turns the pair off. 1.6 nA with en low at tt.

### Start-up device failed model checks at ss (bias)
The start-up pull-up (pfet 0.42/20) falls in a model bin whose ss parameters give Pclm < 0, a fatal
BSIM check at 125 C. Fix: 1/8.

### A supply ramp did not exercise the start-up (bias bench)
ngspice uses a source's dc value for the transient's operating point, so a ramped supply still
started the reference from its biased state. Fix: the bench starts the transient with uic. With the
start-up device removed the outputs stay at 0.1 nA, which confirms the bench sees the zero state.

## Tracking path

### Clock inverters too weak to square the slicer
The first sampling clock (slicer, then self-biased inverters of the standard 1.8 V devices) reached its
switches about 200 ps after core A's crossing: the slicer's 0.4 V swing left the inverters 0.2 V of
overdrive (threshold about 0.7 V) and the first inverter also drove the second stage's gate.
Fix: 2.4k slicer loads (0.6 V a side), low-threshold NMOS in the clock inverters, and the second
stage's gate taken from ckb, not from the first inverter.

### Replica and slicer tails in triode
With standard-threshold pairs (0.72 V threshold at 0.15 um) the pair's source sat at 0.1 V and the
tails ran at 135 uA instead of 250 uA. Fix: low-threshold pairs (W 6 um) and the input bias raised
from half supply to 0.56 of supply.

### Pump tails and output mirrors out of saturation
First cut: standard PMOS mirrors at L 1 um needed 1.36 V of source-gate voltage, the pair's tails ran at
0.14 V, and gm fell to 114 uS with 2 to 7 uA of offset at the vtune ends. Fix: wider bias diode and
tails, low-threshold PMOS mirrors W 40 L 2, NMOS fold W 16 L 2. gm is 185 uS at tt. The offset is still
-2.8 uA at out = 1.5 V (tt) and -7 uA at ss: see the open problem below.

### Open: the SPD's phase offset moves 78 ps over corners (not fixed)
benches/spd.sp gives psi = 114 ps at tt, 82 ps at ff -40 C, 160 ps at ss 125 C (input ps at 4 GHz).
The null budget in the architecture is +-8 ps. Cause: the sampling edge comes through the slicer and then
the CMOS clock converter (AC coupling, two inverters), about 170 ps at tt; the replica stage
matches the slicer only, so the converter's delay, which scales with the corner, is not cancelled.
The sample's amplitude also moves 0.10 to 0.27 V (ss to ff) because the 2.4k replica stage is
bandwidth-limited at 4 GHz. Candidate fixes, not tried: take the sampling edge straight from the CML
level (a current-steered sampler whose tail is switched by the slicer pair, so the clock path is one
matched CML stage); or pass the replica's output through the same AC-coupled self-biased inverter,
used as a linear stage, so both paths carry one converter stage.

## SPD null

### The sampling phase moves 94 ps over corners (spd, open)
benches/spd.sp with tank-like cores (0.65 V dc, 0.45 V peak, b lagging a by 90 deg) and a 0.75 Vppd
rx gives psi = -2.3 deg (-1.6 ps) at tt, +71.9 deg (+49.9 ps) at ss 1.71 V 125 C and -62.8 deg
(-43.6 ps) at ff 1.89 V -40 C, against the specification's +-8 ps. The summing slicer set the
nominal phase right; the spread is the clock path's delay that the data path does not carry.
Measured at phase 0 (rising crossings, after core a's): the slicer sum crosses 155 to 159 ps after a
at every corner, the replica delays rx by 64 to 70 ps, but the clock converter (spd_clock, ac
coupling and two self-biased inverters) adds 177 ps at tt, 208 ps at ss and 141 ps at ff (+31/-36 ps).
The rest of the spread is the track-and-hold: the held sample's amplitude is only 13 mV at tt,
3.5 mV at ss and 28.7 mV at ff out of a replica swing of 106 to 130 mVppd, so the first stage acts
as a low-pass well below 4 GHz whose lag changes with the corner.
Fix (proposed, not made): take the sampling edge at the CML level so the clock path is the slicer
alone, matched by the replica; and widen the first stage's tracking bandwidth (a larger switch or a
replica output common mode the NMOS half can pass) so its lag is small and corner-independent.

### String tests in the control language are always false (benches/spd_null.sp)
`if "$which" = "centre"` never held in ngspice-45, so both phase look-ups would have read the null's
frequency and printed a null offset of zero. Fix: loop over numbers (`foreach which 0 1`).

### Core b locked ahead of a in part of the sweep (benches/spd_null.sp)
Kicked a quarter period after core a, core b still locked 90 deg ahead of a at 2025 and 2065 MHz
(it lagged at 1985 MHz): which of the divider's two states each core takes depends on the input's
phase at the kick. With swap low the slicer then crosses half an rx period early and the sample's
sign flips, so the first run's zero crossing was false. Fix: the bench reads b's lag at every point
and negates the sample where b leads, as the logic's swap would. Not yet rerun after the fix.

## Output buffers, trim DAC and detector

### Standard PMOS could not carry current at the tank's common mode (cml2cmos)
With the gates at 0.75 to 0.9 V and the tail near VDD, a pfet_01v8 of 8 um carried about 0.1 mA at
VSG 0.9 V, so the pair would need tens of fF on each tank node. Fix: pfet_01v8_lvt pair (6 um,
0.35 um, about 12 fF a tank node), bulk tied to the common source, and the tail allowed to go into
triode at the crossings.

### First cut held 35% duty on both outputs (cml2cmos)
The CML stage gave 0.5 V of swing into AC-coupled slicers biased from a replica inverter. The
slicers did not swing rail to rail and their output was not symmetric about the next trip point,
so out and out_b were both high for only 35% of the period. Fix: 3 kohm loads (0.6 to 0.8 V
swing), slicers self-biased through their own feedback resistor, a cross-coupled gain stage and
PMOS/NMOS width ratio 2.5 throughout. With the final cell and the code at mid, duty is 48.5% (tt),
49.6% (ss) and 48.4% (ff).

### Multi-finger devices gave the wrong current (cml2cmos)
The duty DAC's binary weights were drawn as one device with nf = 2, 4 and 8. In ngspice with the
kit's models a 4 um NMOS with nf = 4 carried 14 uA where nf = 1 carried 55 uA, so the eight units
of the top bit did not match the eight units on the other side, and at the mid code out and out_b
differed by 0.9%. Fix: nf = 1 on every device, and each weight is built from repeated unit
instances.

### DAC switches on the slicer input split the outputs' duty (cml2cmos)
With the DAC's steering switches on the AC-coupled slicer input, the switches and the sinks' drain
capacitance were charged and discharged through a nonlinear switch every cycle. At the mid code
out and out_b differed by 0.33% (0.41% with the DAC's currents set to zero), and the 0111 to 1000
step moved duty by 0.61% where the next step moved it by 0.09%. Fix: the feedback
resistor is split in two and its middle bypassed by 50 fF, and the DAC injects there. Mid code now
gives equal duty on both outputs, and a step is 0.25% (tt) and 0.29% (ss) in the final cell.

### Bias pin too high (cml2cmos)
The 2 um / 1 um diode held ib at 1.05 V at 50 uA, above the 0.4 to 0.9 V the bias cell expects.
Fix: 8 um / 1 um, pin at 0.80 V (tt).

### Mismatch moved duty by 1% (sigma) at ss (cml2cmos)
At ss (125 C, 1.71 V) the slicer, the stage after the swap and the driver each saw sine-like edges,
so 10 mV of threshold mismatch in any of them moved duty by about 0.5%. Over eight mismatch
samples the worst phase reached 47.8% and 52.4%. Fix: a gain stage between the slicers and the
swap, larger slicer and gain devices (3 um / 7.5 um), 2.0 mA at tt. Over 16 samples at ss the four
phases stayed between 48.3% and 50.9%.

### XOR averages were 8 deg apart at zero error (qdet)
The first detector used plain and-or-invert gates straight on the phases. They did not reach VDD
at 4 GHz, and because I and Q sat at different places in the stacks the XOR and XNOR averages were
0.82 V and 0.53 V at 95 deg instead of 0.95 V and 0.85 V. Fix: each stack split in two with its
order swapped, so that exchanging I with Q leaves the gates unchanged, and an inverter after each
gate. At 90 deg the two gate outputs now average within 0.6 mV of each other (tt and ss).

### Detector drew 1.5 mW (qdet)
Buffers on all four phases ahead of full-size gates switched about 1.5 mW at tt, three times the
budget. Fix: the gates sit on the phases directly at half width, and the duty averages take the
phases through their resistors. The cell draws 0.44 mW at tt with the comparator clocked at
50 MHz, and each phase sees about 10 fF.

### Detector bench took 4.7 minutes (qdet)
Four runs of 345 ns at 5 ps steps. Fix: 50 ns averages (the short end of the allowed range), runs
of 305 ns, and 10 ps steps, which the ideal pulse phases allow.

## Measurements (benches/waves.py)

### A dropped edge passed the spacing check
Cause: rejecting any spacing over 1.5 periods misses a dropped edge when the true spacing is under
180 deg (90 + 360 deg reaches only 1.25 periods). Fix: each phase's own edge intervals inside the
window must lie between 0.5 and 1.5 periods of I, and edge counts must match I's within one.

### Spacings near 0 deg read biased
Cause: pairing each edge with the first edge of the next phase after it skips edges that arrive
early; with Q alternately 1 deg early and 1 deg late it read 1 deg instead of 0. Fix: edges are
paired by index from the first pair, and a gap that differs from the first by more than half a
period fails.

## Closed loop and its bench

### Cores never started in the bring-up deck (benches/bringup)
The behavioural cores sat at their operating point: ngspice's devices are silent, so nothing
disturbed the balance. Fix: a current kick into each tank at the start of every tuning and loop
deck. The same kick starts the transistor cores.

### The behavioural loop stalled on ideal switches (benches/bringup)
The stand-in bank, track-and-hold and varactor of benches/bringup/behavioural.spice made trap
integration take time steps of 1e-23 s at each switching edge. Fix: the bring-up decks run with
gear integration; the transistor decks keep trap. The bring-up's injection is a switched conductance
with no fitted size, and the behavioural loop does not lock with it: the bring-up is kept as a
structural check of the deck and no figure is taken from it.

### Codes stepped in one transient read wrong frequencies (benches/loop.py)
The first tuning run stepped the bank code every 3 ns within one transient. A bit that turns off
leaves its middle nodes at ground until the 50 kohm pulls recharge them, tens of ns later, so the
bank read codes with bits still partly in. Fix: one short run for each code that the search visits,
each started with the tanks at their oscillating mean (.ic) so the tuning slices do not drift.

### A harmless kit message failed the loop deck (benches/loop.py)
ngspice printed 'Error: 1193.32 out of range for cosh' and went on: the first Newton attempt at the
operating point overflows the kit varactor's log(cosh()) before gmin stepping takes over. The error
scan treated the line as a failure. Fix: such lines are counted and reported on stderr, and every
other error line still fails the run.

### The whole deck found no operating point at ff (benches/loop.py)
At ff and -40 C, under the sign-off run's ngspice settings, the loop deck's operating point failed
gmin stepping and source stepping (a singular matrix at a node inside the injection device's bias
divider) and fell back to ngspice's transient from rest, 10 us long by default, which ran over 15
minutes with the cores oscillating before it was stopped. A larger gmin (1e-10 S) let one ff deck
converge but not the next. Fix: the decks shorten that fallback transient to 100 ns in 0.5 ns steps
(optran), about a minute, long enough for the bias and the preset to settle; the log check accepts a
singular matrix only where a later search completed.

### At ff the probe and the loop run locked in different states (benches/loop.py)
With the fallback above, the 16 ns probe run at ff found its operating point by source stepping and
the 90 ns loop run, whose swap_q was set from the start, needed the transient fallback; the cores then
locked with B behind A in one and ahead of A in the other, and the bench stopped rather than report
spacings and a detector sign for the wrong swap_q. Fix: swap_q rises at 1 ns, after the operating
point, so both runs start from one operating point; at ff both then find it by source stepping and
lock alike (lock wander 1.33 deg).

### The pull of injection was read from unlike windows (benches/loop.py)
The pull was the frequency with injection running far from lock, read 9 to 12 ns into a 12 ns run,
less the free-running frequency read 3 to 6 ns into a 6 ns run. A 12 ns run of code 8 at tt, started
at the tanks' mean, reads 1.9304 GHz at 3 to 6 ns and 1.9280 GHz at 9 to 12 ns: the short window
reads 2.4 MHz high while the core settles, so the printed pull and the printed frequency of each
code were off by that much. The search and the detuning were not: they compare 6 ns trials with a
pull taken against a 6 ns trial, and the two offsets cancel (the tt run chose the same code and read
the same detuning, 13.65 MHz, before and after the fix). Fix: code 8 runs free for 12 ns like the
pulled run and the pull is taken between the two late windows; the 3 to 6 ns window of that run
gives what every 6 ns trial reads high, and the trials are moved by it (printed as trial_early_mhz:
2.4 MHz at tt, 6.3 MHz at ss).

### Sign-off ran over its time-outs on a slower machine (benches/core.sp, benches/loop.py)
The sign-off run that had passed in 17 minutes took over 30 minutes on a machine about four times
slower (the loop deck read 18.7 CPU minutes at tt against 3.6 to 3.9), and failed: at tt and ff
-40 C the core bench spent its 15 minutes in gmin stepping, which crawls with 96 tank nodes held at
their .ic, and found no operating point; the loop bench at tt and ss reached its 30 minutes in the
loop deck. Fix: the core bench goes straight to source stepping (the operating point in seconds)
and runs at 10 ps, 50 steps a cycle (0.11% below a 2.5 ps run at tt -40 C, code 8); the bank search
starts from code 8, already measured, and measures the bank's ends only where they bound the last
bracket; the time-outs in signoff/malquad.toml are set from this machine's times in the whole run,
with room to spare.

### The held sample sat at its extreme with direct injection (spd)
In the first closed loop with direct injection the sample stayed at -0.18 V, its most negative
value, for the whole run while vtune ran toward a rail, and a frequency step barely moved it. With
the injection device across the tank the lock range's middle lies 90 deg of input away from where
the first SPD sampled (core A's crossing). Fix: the SPD's slicer adds core A and core B, which move
its crossing 45 deg of output later.

### Core B may lock ahead of core A (spd, benches/loop.py)
Started the same way, core B locked 90 deg behind core A in one run and 90 deg ahead in another. The
summing slicer then crosses on the wrong side of A and the loop's sign flips. Fix: the slicer takes
-B through a crossbar when swap_q is set, and the loop bench reads the order latch in a 16 ns probe
run and starts the loop deck with swap_q as the logic would leave it.

### The null sat at the lock range's upper edge (spd, attempts 1 to 3, open)
Attempt 1, equal weights of A and B: at tt the sample was +36 mV with the core 7.5 MHz fast and
vtune moved toward zero detuning (benches/loop.py at tt), but the core-plus-SPD points of benches/spd_null.sp
put the null near the upper edge of the lock range, about 40 ps of input from its middle. Attempt 2,
the same slicer with swap_q set for a run where B led A (t7): the sample stayed positive and vtune
moved away from zero detuning (benches/loop.py at tt). Attempt 3, 0.28 of A added to B (74 deg of output after A, benches/loop.py at tt): the
sample sits within 3 mV of zero near the middle of the lock range, but its change with a 5 MHz
frequency step is only 0.3 mV, about a tenth of the ideal-source bench's gain, and vtune's move from
the preset reads away from zero detuning (tune_sign -1). The reference for zero detuning in that
figure is the free-running frequency with injection running far from lock, which lies about 15 MHz
above the lock-range middle that benches/lockrange.sp finds at tt, so the sign itself is uncertain.
Open: the sample's gain in the loop and a zero-detuning reference that is the lock range's middle.
After the tracking repair (settled detector fit, 1:2 pump mirrors) the loop bench read tune_sign -1 at
tt and ff with vtune moving 108 and 157 mV away from the preset's side, and the model put its lock
point 30 deg (tt) and 37 deg (ss) of output from the lock range's middle. The core-plus-detector null
run (benches/spd_null.sp, tt, vtune 0.45 V, scratch runs on the cores before the trim slices were
added) read the null 28.5 MHz below the middle (-15.8 ps) with A's divider shunt at 5.18 um; with the
averaging resistor back at 150k it read the same, so the resistor was not the cause. Attempt 4, a
smaller share of A (shunt 8.0 um): -43.8 MHz (-27.6 ps). Attempt 5, a larger share (shunt 3.3 um):
+1.6 MHz (+0.8 ps). Fix: the 3.3 um shunt, about half of A in the sum.

## Model and its fits (model/, benches/fits.py)

### No measured pull matched the lock range's middle (benches/fits.py, benches/loop.py)
On the first cut the pull from the switch's quadrature current read 3.7 MHz at tt, the tuning run's
(injection running 15% off nominal) 40.7 MHz, and the lock range's middle 23.3 MHz. With the
replica-biased switch they read 4.2, 26.1 and -11.1 MHz at tt, and at ff the tuning run read 132 MHz
where the middle lies 50 MHz below the injection-off frequency; the loop bench then predicted a window
step off the bank's end and stopped. The switch's in-phase current moves the Pierce core's phase
balance, which neither reading captures. Fix: the loop bench predicts its window step from the
configured offset, as the product knows the pull only that way; the model takes the switch fit's pull,
nearest the middle at tt, and tune_sign reads against it. Open: a pull the model can take from one
short run (model_lock_range in signoff/pending).

### The pump's current had not settled in a 4 ns run (benches/fits.py)
The first detector-and-pump deck read the pump's output current after 2 ns: 0.15 uA peak with a common
drift that reached 18 uA by 12 ns, set by the 2 um mirrors' slow nodes, not by the phase. Fix: the
held sample is read from a 10 ns run with the pump's input loading it, and the pump's current comes from
a dc sweep of the pump alone at the sample's common mode, where its mirrors are settled.

### The lock range read twice the transistor figure (benches/fits.py)
Forced at the injection-off swing (1.03 V differential at tt), the switch's 2f term gave a 106 MHz
one-sided range against 47.5 MHz in benches/lockrange.sp. With injection on, the switch loads the tank
and its swing falls. Fix: the tanks are forced at the swing and mean of the tuning run with injection
running; the range then reads 55 MHz.

### The first phase-step comparison read 86% (benches/loop.py)
The model's core answered the input's phase step at once, while the transistors' I edges show it only
after the receiver and the buffer (about 0.3 ns), and the reference cycle that holds the step is cut
short, so I's first edge after it reads a fraction of the step. Fix: the model's answer is delayed by
the receiver's delay (injection deck) plus the buffer's (tuning run), and I's edges in the cut cycle are
left out.

### The loop's sign differed between a standalone run and sign-off (benches/loop.py)
Run standalone on the kit's plain sections, the loop bench read tune_sign -1 at tt and ss and 1 at ff,
where `signoff run` read 1 at all three. The first-cut detector's null sits near the lock range's edge
and its pump current is a few uA, so a small change in the models moves the sign. The model fitted at
tt agrees with the standalone run: it finds no stable lock point, the loop driving vtune away. Both
the null's place and the pump's gain are the tracking path's repair; figures for the datasheet are taken
from `signoff sim` and `signoff run`, whose models the corners name.

### The model's lock range came from an unsettled, mis-forced switch (benches/fits.py, benches/loop.py)
The injection deck read the switch at 2 to 4 ns, while the switch's tank-mean node settles with a time
constant near 11 ns, so its 2f current read 11 to 13% high; it forced two equal sines at half the
peak-to-peak of a beating trial, where the core's drain and gate swing 0.20 and 0.16 V about 147 deg
apart; and it took the tank as 1/(L1 w^2), where a probe capacitor finds 10% more. At tt these errors
largely cancelled, at ss they did not. Fix: the read at 36 to 40 ns, the core's own fundamentals, and
the tank capacitance from a 53 fF probe. The model then reads 89.8 MHz at tt and 55.6 MHz at ss against
about 85 and 51 MHz on the product's transistors held 60 ns a point (scratch runs, not a committed bench).

### The lock-range bench's test rejects points that hold lock (benches/lockrange.sp, open)
Its test (frequency within 0.3 MHz in both windows after 20 ns) fails points whose phase still creeps
while the switch's bias settles. At tt every point from +44 to +80 MHz held lock over 60 ns, so the
edges lie near -69 and +85 MHz (about 77 MHz one-sided) where the bench prints 57.8 MHz. To do: a
longer run or a test on the drift's rate.

## Injection bias and lock range (inj_gm, benches/lockrange.sp)

### The lock-range deck printed edges it never probed (benches/lockrange.sp)
Its starting values (-45, +75 and 0 MHz) were used as results where no probe bracketed an edge, which
gave a false 11.7 MHz one-sided range at ss 125 C. Fix: edges come from brackets of the probes, a side
with no failed probe is stepped outward, and the deck stops with an error where an edge is never
bracketed.

### The lock passes ran with injection off (benches/lockrange.py)
A .save list dropped v(vdd), so the supply read for re-enabling injection failed and ngspice went on.
Fix: the supply comes from .csparam, and the driver fails a point on any error line in its log.

### The first replica current left 31 MHz at ss 125 C (inj_gm)
About 6 uA through the switch's replica gave 31.1 MHz one-sided at ss 125 C, too close to 30. Fix:
about 29 uA, with an NMOS sink that draws it back out of the tank-mean node. A beta-multiplier current
for the replica moved the bias by only 17 mV toward the slow corner and was dropped.

### The lock range spreads 2.27:1 (inj_gm, open)
The replica's resistor-fed current is about 45 uA at ff 125 C against 27 uA at ss 125 C, and the
receiver's swing is larger at ff, so the range runs from 36.7 to 83.3 MHz over corners, temperature
ends and amplitudes against 2:1. Proposed, not built: a replica current that does not grow at ff,
for example an NMOS gate-source voltage across a kit resistor.

## Common varactor span (pierce_core, benches/core.sp)

### The span was short at ss on the low-vtune side (pierce_core)
Four slices' C-V steps sat from 0.44 to 1.34 V, off the preset, so Kv fell to 58% of its peak at the
span's ends. Fix: five slices whose wells sit VDD/6 apart and centre on the preset, the end slices
larger since each has one neighbour; fixed capacitors 33.6 um to keep the band in place.

### Frequencies were read before the swing had settled (benches/core.sp)
A 2 mA kick and a 4 to 8 ns window read tt code 8 at 1947 MHz against 1937 MHz settled, and inflated
the -40 to 125 C drift to 11.5 MHz against 3.2 MHz. Fix: a 12 mA kick, the swing within 1% by 4 ns.

### The tanks started at the tt mean at every corner (benches/core.sp)
At ss 125 C the oscillating mean is 0.74 V, not 0.65 V, and the AC-coupled slice gates sat off for the
whole window, so the span read short on one side. Fix: a short run at each temperature measures the
mean and sets .ic through alterparam and reset.

### The core bench ran every corner at 1.8 V (benches/core.sp, benches/buffer.sp)
A .param vdd=1.8 in the deck came after the corner's own supply and overrode it, so the range and duty
rows at ss and ff ran at 1.8 V. Fix: neither deck sets the supply; both run through signoff only.

## Tracking path repair (spd, cp, order, lpf)

### The hold's clock pair was starved (spd)
Body effect on the clock followers dropped the clock by about 0.8 V and left its pair's tail near
0.04 V. Fix: bodies tied to sources on both followers (an isolated p-well in layout), lvt clock pair.

### The held sample was half the replica's (spd)
One CML stage on attenuated tank signals switched over about 150 ps, and the track device leaked in
hold. Fix: B's input divider left unloaded, a 200 uA tail and 2.2 kohm loads; a slope of 0.56 of the
ideal remains (0.49 at ss).

### The gain stage after the hold was starved once clocked (spd)
With an NMOS input pair the output's common mode drifted from 1.02 to 1.17 V over 20 ns and the pump
read 4 uA of offset. Fix: a PMOS input pair, output near 0.85 V.

### The pump's current had not settled in the null run (cp)
4 um mirrors put 5 pF of gate and a pole near 18 MHz on the pump. Fix: 2 um mirrors and null points
read at 38 to 40 ns.

### The order latch's CML pair swung 0.22 V at ss (order)
The steering pair in the slicer was sized for 0.4 V; with 0.25 V at ss 125 C the sampling lag moved
3.4 ps with the latch driving the detector, 9.6 ps with an ideal 0.22 V pair (benches/spd.sp). The
latch's tails sat at 0.07 to 0.19 V against a saturation voltage of 0.17 V, and ib from the bias cell
moves 40 to 62 uA over corners against loads that move 14%. Attempt 1, the tails from a local reference
across a resistor of the loads' kind: 0.34 V at ss. Attempt 2, wider tails, followers and clock pair:
0.46 V. Fix (attempt 4): attempt 2 with the followers' body on their source and 11k loads, 0.51 V at
ss 125 C, 0.56 V tt, 0.60 V ff -40 C, latency under 0.5 ns (benches/order.sp with the detector as its
load); the lag moves 1.2 ps at ss. The followers need an isolated p-well in layout.

### An lvt nfet of two 2 um fingers stopped ngspice at ff -40 C (order, cp)
"Pclm is not positive" (and "u0 not positive" for a 3 um two-finger nfet in the pump's output switch):
the kit's bins at short length fail their own parameter check at that corner. Fix: single fingers of
another width.

### The order bench never ran at the corner temperatures (benches/order.sp)
The deck had no .temp line, so the corner rule ran "ss" and "ff" at 27 C. Fix: .temp 27, which the
corner rule replaces.

### The pump's offset at the upper tap is 10.9% of the lock range at ss (cp, open)
The up mirror has 0.28 V of headroom there. Chopping cannot remove it, since it comes from the mirrors'
output resistance after the chop switches. To try: cascoded or regulated mirror outputs.

### The model's detector fit read the held sample before it settled (spd, fits)
The model's sample deck read the held sample at 8 to 10 ns. The averaging resistors (150k) saw the gain
stage's 65 fF of gate beside their own 25 fF, so the pole sat at 12 MHz rather than 40 MHz, and the
forced tanks started at their peak, which charged the slicer's ac coupling wrong (21 ns). At tt the
fit read 110 mV of sample against 465 mV settled, so the tracking bandwidth read 0.3 to 0.4 MHz; at ss
it read the gain stage's output at 0.33 V, where the pump is off (7.7 uS), and the fitted loop had no
stable lock point. Fix: 40k averaging resistors (44 MHz), tanks that grow from their mean, and the
sample read over 36 to 40 ns.

### The pump's gm was sized against C1 alone (cp, lpf)
Each core's ten tuning slices couple 0.8 pF each to the tank through their feed resistors, so the
loop integrates on about 29 pF (C1 and 24 pF on vtune). With the settled sample and the old 165 uS the
bandwidth read 1.0 MHz at tt; a first try at 0.86 mS read 4.4 to 5.3 MHz, and its larger input pair
slowed the gain stage's output to a 10 ns pole. Fix: the first pair kept, its outputs mirrored 1:2
(330 uS at tt), R2 cut to 3k, which puts the ripple pole near 12 MHz with the cores' load.

### The null run started the tanks 0.16 V below their mean (benches/spd_null.sp)
The null run's .ic put the tanks at 0.661 V where they oscillate about 0.81 to 0.83 V, so the tuning
slices' coupling caps charged through the whole 40 ns and the cores' phase crept. Its lock test then read
the range at tt, vtune 0.9 V, as 1938.8 to 2021.7 MHz (41.5 MHz one-sided), where trials of the same
cores started at their mean (the loop bench's lock trials) held lock from 1932.3 to 2092.3 MHz (80.0 MHz).
The slicer share was set from that run (5.18 to 3.3 um), against a middle read 30 MHz low. Fix: tmean
0.82 V.

### The switch and the detector were fitted on different front ends (fits)
The injection fit forced core A's tank alone, with no detector on the receiver, and the sample fit
forced symmetric tanks with no switches on the receiver. The two phases came from receivers with
different loads, and the detector saw tanks of another shape than the core's. The model put its lock
point 20.5 deg of output from the lock range's middle at tt. Fix: one forced deck in which every
receiver drives both switches and the detector and both tanks take the core's own drain and gate
phasors. The switch's current is read by a source in series with it. The fit then put the lock point
9.2 deg from the middle, and the sample crossed zero there within 2 deg of where the null run's points
place it.

### tune_sign read -1: the detector's null sat 9 deg of output from the middle (spd)
With the lock range measured on the loaded cores at the preset (loop bench, tt: 1932.3 to 2092.3 MHz,
the model's fit within 0.7%), the preset sat 12.3 MHz above zero detuning and vtune moved 48.5 mV down,
away from it, toward the detector's null 9 deg of output beyond the middle. Fix: A's divider shunt from
3.3 to 1.8 um. In the fit at tt, 2.0 um put the lock point 1.3 deg from the middle and 1.4 um -1.8 deg.

### tune_sign read -1 at ss: the null moved 7.5 deg of output from tt's (spd, attempts 1 to 4)
With A's divider shunt at 1.8 um, the model's fit (benches/loop.py's block decks with the corner's
header, scratch runs) put the lock point 0.0 deg of output from the lock range's middle at tt, +7.5 at
ss and +0.2 at ff. At ss the search left the preset 3.1 MHz above the middle, and the null, about
15 MHz above it, drew vtune away from zero detuning. In the same fits the middle's phase moved 26 deg
of output from tt to ss and the detector's sampling phase 20: the detector follows most of the
injection's move, not all of it. Attempt 1, more of A (shunt 1.2 and 0.8 um): tt -2.9 and -4.3, ss
+5.3 and +4.3; the spread grew. Attempt 2, 8 fF on the slicer's outputs (the clock): +12.9 at tt,
+15.5 at ss. Attempt 3, a CMOS pass gate (wp 1 um) ahead of the replica: -21.1 at tt, -16.8 at ss,
-17.9 at ff, for a quarter of the sample. Attempt 4, 8 fF on the replica's outputs (the data): -4.7 at
tt, +1.4 at ss, -3.7 at ff, for a fifth of the sample. Fix: 10 fF on the replica's outputs (MIM 2.2 um),
which read -5.5 / +0.6 / -4.4 deg in the fit, inside the +-5.8 deg (8 ps of input) the null may take,
and the pump's outputs 1:3.5 for the sample it costs (then 1:3.25, below). The data path's extra lag is a difference of
unlike delays: it holds the spread to 6 deg of output, not to zero.

### The pump's mirrors ran out of headroom at the upper tap (cp)
At 1:3.5 each output switch carries about 105 uA. With the switches at 2 and 1 um, benches/cp.sp at ss
read 548 uS at the upper tap against 823 uS at mid, and an offset of -41.7 mV at the input there. Fix:
switches 4 and 2 um: 674 uS and -22.9 mV at ss, -12.6 mV at tt and -8.6 mV at ff.

### The tracking bandwidth reached 4.006 MHz at ff (cp)
With the pump's outputs at 1:3.5 the model bench at ff (signoff sim) read 3.00 to 4.006 MHz, its fastest
case the near end band at the upper tap, over the 4 allowed, while ss's slowest case read 1.28. Fix:
outputs 1:3.25, whose gm benches/cp.sp reads 0.93 times at every corner (967 / 812 / 1138 uS), about
3.73 MHz at ff and 1.19 at ss by scaling; not yet run through the model bench.

### Centring the null halved the tracking bandwidth (cp)
The bandwidth follows the sample's slope at the lock point over the lock range's slope there. With the
forced deck's fit, 330 uS of pump gm gave 0.81 MHz at tt with the lock point 9.2 deg off and 0.76 MHz
centred. Fix: the pump's pair 16 um wide with 0.35 um of degeneration, 595 / 498 / 701 uS at tt / ss /
ff (benches/cp.sp); 32 um gave 629 uS with twice the gate on the gain stage's output.

### The detector's gain stage lost a third of its gain at ss (spd)
Its tail was mirrored from the bias cell's current, so the output level (tail current times the load
resistors) rose to 1.02 V at ss, 0.28 V under the pmos pair's sources, and the pair's output
resistance fell to that of its loads (gds 40 uS against 17 uS at tt). Gain 4.30 at tt, 2.85 at ss. A
wider pair on the same tail made it worse (1.2 at ss), since it runs with a smaller source-gate drop.
Fix: the tail reference is a resistor of the loads' own kind across the pmos diode's drop, so the
outputs stay at 0.78 to 0.87 V at every corner; the pair is wider with less degeneration (gain 4.9 /
4.4 / 5.3 at tt / ss / ff). The sample at ss rose from 0.39 to 0.53 of tt's in the model's fit. A
larger coupling cap into the replica scaled tt and ss alike and was not taken. The rest of the loss
at ss is ahead of the cell: the receiver's 4 GHz swing at ss is 0.745 of tt's.

### The model's frequency step settled short of the transistors' (benches/loop.py, attempts 1 to 3, open)
agree_freq compares core A's phase after the 10 MHz input step at 65 ns. Attempt 1, the switch and the
detector fitted on separate front ends: 39 to 42%. Attempt 2, one forced deck for both (below): 31.9% at
tt and 33.7% at ss. With the detector's data lag and the 1:3.5 pump the preset at tt lies 9.3 MHz from
the middle and the null -3.4 deg of output beyond it, so at the step the transistors' loop is still
pulling in: vtune climbs 3.9 mV/ns, which needs about 0.6 V across R2 in the model's filter, and the
phase keeps moving after the step. The model started with its filter at rest and read 50.8% at tt
(signoff sim loop tt; 28.0% at ss). Attempt 3, the model's filter started with the slope vtune has on
the transistors over the 2 ns before each step: 25.2% at tt (the model settles at 3.35 deg against
3.45) and 30.9% at ss, recomputed on the same runs' waveforms; the phase step reads 12.8% and 8.1%.
What is left is the first nanoseconds: the transistors' phase jumps about 30% further than the
model's, whose stiffness near the middle comes from the lock range's edges, which it matches to 5 to 9%.
The switch current's 4th harmonic in the forced deck (a scratch run at tt) is 3% of its 2nd, too small to explain it.

### The loop deck's operating point fell on the resistor model's false root at tt (benches/loop.py)
With the 1:2.5 pump outputs and the detector's new gain stage, gmin stepping put the whole loop deck
at tt on a root with vd_rep at -1.39 V and vtune at -1.0 V; the deck drew 7.2 mW, the cores still
locked, and the agreement figures read 53% and 233%. A .nodeset on vd_rep did not move it. Fix: .ic
on vd_rep and vtune at the bias cell's preset (0.90 V at tt); in the tt probe deck vd_rep read 0.900 V
2 ns after release.

## Quadrature trim and buffer bench (qtrim_dac, benches/qtrim.sp, benches/buffer.sp)

### Six bits could not hold the span and the step at once (qtrim_dac)
The trim's Hz per code spreads about 1.4:1 over corners and the varactor's compression makes the
mid-scale step 1.3 times the mean, so a 6-bit DAC gave either the span at ss or the step at ff. Fix: a
7-bit complementary R-2R DAC of +-0.45 V a side, and a 7-bit search in the logic.

### The trim varactors saturated (pierce_core)
One trim slice has a C-V step about 0.45 V wide, and the +-0.45 V DAC drove it end to end: the mid-scale
steps were 0.43 MHz a code, the end steps 0.02 MHz, and the span 12.5 MHz, 4.2 deg at tt at an 85 MHz
lock range. A linear 7-bit trim cannot hold the span and the step at once, because the trim's gain
goes as f^3 and spreads over corners. Attempts (single-core decks, ideal DAC): three slices in a row
and two spread apart held a span-to-step ratio of 38 to 50 against the 53.5 needed; four slices with
short fingers moved the band 57 MHz. Fix: four slices with wells at VSS, 0.3, 0.9 and 1.2 V and
half-micron fingers, weighted toward the VSS slice. The span at 85 MHz reads 7.41 deg or more and the
step within +-7.3 deg 0.38 deg or less at every corner (benches/qtrim.sp); the end codes step about 1 deg
at a 30 MHz lock range (open). The trim adds 148 fF on each of d and g and moves the band 1.7% down.

### The corner decks ran with typical resistors and capacitors (benches/corner.sh, qtrim.sp)
corner.sh swapped the kit's process section, which carries typical resistors and capacitors, and
qtrim.sp had no .temp line, so its ss and ff runs were at 27 C. Fix: corner.sh replaces the .lib line
with the corner's process, resistor and capacitor files, as the lock-range bench does, and qtrim.sp
takes .temp 27.

### The control language has no asin (benches/qtrim.sp)
The degree figures came out empty while the summary still printed a span of 90 degrees and a step of 0.
Fix: asin through atan, and the summary prints only after a step was measured.

### The buffer bench judged lock before the switch's bias settled (benches/buffer.sp)
With the narrower injection bias and the trim slices, 6 of 8 mismatch samples at ss still drifted 4 to
54 deg over eight periods at 20 ns, and 3 of 8 by 4 to 7 deg at 35 ns, so the duty rows went
unmeasured. The switch's bias settles with a time constant near 11 ns. Fix: the run is 50 ns long and
reads its last ten periods, where every sample drifts under 1 deg.

### The buffer bench printed 100% and 0% duty from failed measurements (benches/buffer.sp)
The input frequency was not visible to the control code, every measurement failed, and the worst-case
lines still printed. Fix: .csparam, and the summary lines only after every check passes.

### A phase on the window's edge voided a locked sample (benches/buffer.sp)
At ss, mismatch sample 7 on the schematic (bank code 3) printed no duty although both cores held (drift
0.19 / 0.24 deg) and every phase read 49.31 to 51.03%: one phase did not show exactly ten rising edges
in the fixed ten-period window. The window was cut on the time points, so an edge lying within a step of
either end fell in or out with the step control, and a locked phase could count nine or eleven. The bench
printed neither the phase nor the count. Fix: every wave is judged over ten whole periods of its own,
from its first rising crossing after the start to the first one at least 9.5 periods later. Lock is the
drift of each core's tank crossing (d - g) over those periods against the input, the duty is the high
time over the phase's own periods, and each failure names the core or phase, the amplitude and the
count or drift. tests/test_buffer.py puts an edge on the start and 1 ps either side of it.

### KLU could not start the buffer bench on the extracted ilfd (benches/buffer.sp, tool)
With `.options klu` the transient stopped at its first time point (timestep too small, on a body or
source node of the receiver, a buffer or the core) in tt mismatch samples 1, 2 and 4, at tt nominal and in ss sample 1,
while Sparse started the same decks. At tt sample 1, itl4 = 100, a 1 ps first step, no optran and no .ic
each still stopped; a 1 pS shunt on every node (rshunt) let it start, but ss sample 1 stopped with the
shunt and with pivrel 0.1. Fix: the deck stayed on Sparse until a smaller pivrel (1e-8) started
the extracted ilfd's decks under KLU (KLU stopped the extracted ilfd's decks, below).

### Six of eight ss samples out of lock on the extracted ilfd at code 1 (benches/buffer.sp, open)
signoff sim signoff/malquad.toml buffer --corner ss --samples 8 -j 2 on the merged extraction, with the
Pierce capacitors at 31 um and bank code 1 (the loop bench's searched code at ss, 4.1 GHz), judged lock
by each core's drift over the last ten periods against 3 deg. Every phase's duty lay within 47 to 53% in
every sample, but six samples failed on drift.

| sample | drift a / b at 0.2 Vppd | drift a / b at 0.6 Vppd | duty, least to most |
|---|---|---|---|
| 1 | -2.23 / -1.54 deg | -1.25 / -1.40 deg | 49.25 to 50.81% |
| 2 | -4.41 / -0.62 deg | -0.83 / -2.94 deg | 49.25 to 51.33% |
| 3 | -1.57 / -5.21 deg | -11.64 / -0.81 deg | 48.94 to 51.28% |
| 4 | -1.24 / -2.42 deg | -1.31 / -2.54 deg | 49.91 to 50.89% |
| 5 | -1.09 / -13.69 deg | -10.18 / -1.60 deg | 49.64 to 51.09% |
| 6 | -1.42 / +28.31 deg | -2.09 / -0.92 deg | 49.13 to 51.29% |
| 7 | -2.02 / -0.46 deg | -1.23 / -3.25 deg | 49.45 to 50.95% |
| 8 | -3.55 / -0.92 deg | -0.82 / -3.13 deg | 49.79 to 50.59% |

31 of the 32 drifts are negative, so the cores run above half the input, and the larger amplitude does
not hold them better. On the schematic with the Pierce capacitors at 32.3 um, code 2 held every sample
(largest drift 2.19 deg over eight periods). The bench holds vtune at half the supply, where the closed
loop would move it to the detector's null, so the searched code need not sit near the middle of the lock
range at this vtune. Whether the cores sit near the upper edge of the lock range or are still pulling in
at 44 to 50 ns is not separated. A longer run, or the drift read in two windows, would tell. Not mended
(cml2cmos and the cores are unchanged).

## Logic (rtl/, tests/logic/)

### The background trims visited selects 3 to 7 (malquad_logic)
The next trim after duty Q was found by incrementing past the quadrature trim's select, 0. Fix: duty I,
duty Q and quadrature stepped in a fixed order.

### The background trims dithered one LSB for ever (malquad_trim)
Where the error sits within half an LSB, both chop decisions flip at each step. Fix: in a background run
a trim that has moved one way never turns back.

### Relock took 77 ns where a core flipped (malquad_order)
The order filter restarted one cycle after ck_ok returned. Fix: the filter is held in restart while
ck_ok is low, which gives 62 to 67 ns.

### The model's cores never started on a fitted set (model/core.py)
The amplitude equation took its limiting from M1's fitted cubic, whose a3 came out positive on the
current-fed core, so the amplitude decayed and div never toggled. Fix: the amplitude grows at M1's
small-signal rate against the coil's loss and settles at the swing measured on the transistors.

## Pump offset at the taps (cp)

### The output mirrors left saturation at the taps (cp, attempts 1 to 3)
With the 1:3.25 outputs each output device carried about 91 uA. At ss, vtune at the upper tap
(1.425 V), the up mirror's output had 0.19 V across it against a saturation voltage near 0.26 V, with
0.10 V more across its switch, and its current fell 18%. At the lower tap the fold's nmos output had
0.22 V against 0.25 V. benches/cp.sp read -21.7 mV at the upper tap and +11.3 mV at the lower tap,
referred to the pump's input, against about 9.6 mV for 5% of the lock range at ss. Chopping cannot
reach it, since the error is the same in both chop states. Attempt 1, output switches twice as wide
(8 and 4 um): -7.8 mV at the upper tap at tt, but the 1 um fingers of the nmos switch fail the kit's
parameter check at ss (Pclm). Attempt 2, the four mirrors at L = 1 um for the same area: the up and
down paths then differ at mid vtune (-9.6 mV at tt) and the upper tap reads -20 mV at tt. Attempt 3 (the
fix), a bleed: pmos sources at the pair's drains supply 15 uA of each tail's 30 uA, and the mirrors
are half as wide at the same current density and finger width. gm is unchanged, since the signal
still passes through the mirrors at 1:3.25, while the standing current, and with it the error at the
taps, halves, and the switches drop less. benches/cp.sp (schematic) reads gm 933 / 804 / 1100 uS at
tt / ss / ff (967 / 812 / 1138 before), and the offset at the upper and lower taps -4.2 / +1.5 mV at
tt, -7.2 / +4.1 mV at ss and -3.4 / +0.9 mV at ff, alike in both chop states since the bench has no
mismatch. Over the sample's
slope at the null (2 A pi/180 with A of 382.0 / 217.8 / 428.0 mV from benches/loop.py params) that is
-0.31 / +0.11 deg of output at tt, -0.95 / +0.53 deg at ss and -0.23 / +0.06 deg at ff, against
1.43 deg (5% of the lock range). The frozen leakage is as before (18.2 nA at most, ss, lower tap).
The sample's peak was fitted on the cells before the bleed, whose input pair is unchanged, and the
model bench has not been run on the new pump. In a scratch ac run of the pump deck the response at ss
is as before (-3 dB at 21 MHz, 13.8 deg of lag at 4 MHz). The cost is the large-signal
range: gm halves at +-0.10 V about the null at tt (+-0.18 V before) and the current limits at about
+-134 uA (+-180 uA before). Mirror widths at the old density with the bleed (40 / 130 um) read -5.2 mV
at the upper tap at ss but put the ac response's -3 dB point at 16 MHz, so they were not taken.

## Buffer duty centring (cml2cmos)

### Untrimmed duty sat 1.2% low at ss, the drain phase 1% below the gate phase (cml2cmos)
At ss over 8 mismatch samples the least phase read 47.04%, with I and Q near 48.3% and Ib and Qb
near 49.3%. A nominal run of the buffer bench at ss (schematic) read I 48.29% and Ib 49.52%, and a
buffer-only deck driven by the tank waves fitted from that run (fundamental to sixth harmonic)
read the same within 0.07%. That deck separated the two errors.

The common part came from the duty DAC. At code 1000 it sinks eight units (2.1 uA at ss) from each
bias point, and that current drops 52 mV across the second feedback resistor, which raises both
slicer outputs' mean and shortens both outputs' high time. With the DAC's reference turned off the
mean of the four phases was 50.04% at ss.

The split between out and out_b is not the buffer's own. Driven by pure antiphase sines of equal
swing the two outputs differed by 0.02%, with the swap mux in place. With the drain's 2f (7.5% of
its fundamental at ss, the gate's 1.9%) removed the split fell from 1.2% to 0.76%, and with only
the fundamentals left it stayed at 0.74%. The rest comes from the drain and gate swinging 0.242 and
0.217 V, 155 deg apart, so the PMOS pair, whose tail sits in triode, sees a common-mode swing at f
and its square law puts 2f on each load. Each slicer is self-biased at its own half's mean, so
each half's 2f shows as duty. The free-running split at tt (1.2%) is the same size, so the
injection is a small part of it.

Attempts, on the buffer-only deck (schematic, nominal, both input amplitudes alike):

| change | ss | tt | ff |
|---|---|---|---|
| none | 48.4 / 49.6 | 47.9 / 48.9 | 48.1 / 48.8 (bench) |
| fixed unit moved to bias_n | 48.9 / 49.1 | | |
| two xdacref copies returned to each bias point | 49.4 / 50.5 | | |
| both of the above | 49.9 / 50.0 | 48.7 / 49.2 | 48.8 / 48.9 |
| three copies, fixed unit on bias_n | 50.4 / 50.5 | 49.0 / 49.5 | 49.0 / 49.1 |
| slicer PMOS 9 um, two copies, fixed unit on bias_n | 49.5 / 49.6 | | 48.6 / 48.7 |
| two and a half copies, fixed unit on bias_n (kept) | 50.2 / 50.2 | 48.8 / 49.4 | 48.9 / 49.0 |

Figures are I / Ib in percent; Q and Qb read within 0.1% of them. Every knob moves ss about twice as
far as ff, and a trip point change does no better than the returned current across corners, so the
slicers keep their 3 um / 7.5 um.

Fix: the fixed DAC unit sits on bias_n, so code 1000 sinks seven units from bias_p and nine from
bias_n, which offsets the drain half by one step. Each bias point gets back 2.5 times the DAC's
reference current from copies of xdacref (two at 0.42 um / 2 um and one at 4 um length), 9.1 units
at ss, 8.5 at tt and 8.2 at ff. This leaves ss about 0.2% high and tt and ff about 1% low. The DAC
keeps its eight steps down and seven up about the new mid. Over 8
mismatch samples at ss (signoff sim buffer, schematic) every phase reads 48.96 to 51.38%.

## Pull offset (rtl/malquad_regs.sv, benches/lockrange.sp)

### The configured pull had the wrong sign (malquad_regs, benches/lockrange.sp)
PULL reset to -2 counts from benches/lockrange.sp's -14.1 MHz at tt, while the lock trials on the
loaded cores read the pull positive, so the search aimed about 18 MHz low. The -14.1 MHz row came from
an earlier core (2020.3 MHz injection-off at code 7, where the present cells read 1985.1 MHz); rerun on
the present cells the bench reads -10.5 MHz. Its cores start from the DC operating point, and in its 20
to 35 ns window the free-running frequency is still falling by about 0.1 MHz/ns while the tanks' mean
settles. Locked probes near the upper edge follow that drift 0.3 to 0.4 MHz below half the input and
fail its 0.3 MHz test, so the upper edge read +40 MHz where probes to +60 MHz lock. Trials that start
at the tanks' mean, on the loaded cores with the bias cell at code 6, put the middle 11.4 MHz above core
B's settled injection-off frequency (doc/design.md). Fix: PULL resets to +2 counts. Open: the
lock-range bench still starts from the operating point, so its pull column is not the product's and
must not set the offset until its probes start settled.

## Sign-off run time and the loop bench's trials (benches/loop.py and its stages)

### The bench's search chose unlike the logic's (benches/tuning.py)
The emulation of the bank search measured midpoints of the remaining range and broke a tie toward the
lower code, and it failed an aim one count beyond a bank end. On the same tables of counts the logic
(rtl/malquad_logic.sv) counts code 8, then steps of 4, 2 and 1, keeps the slower code on a tie and
fails only two counts beyond an end, so 4 of 18 cases of tests/test_search_choice.py chose another
code or failed where the logic did not, and the codes counted differed on the high side. Fix: the
emulation follows the logic on counts of core B (the core the logic counts), and the test compares
both the code kept and the codes counted in every case.

### The first pass of lock trials missed both edges at ff (benches/locktrials.py)
With the first pair across each edge at 0.95 of the model's range, all four trials at ff lost lock,
and the bench went on by splitting the whole range from its middle, which needs more than its passes.
A second try (0.92, a step in or out of 8 MHz an edge) found ff's lower edge in three passes, while
its upper edge lay more than 10 MHz beyond the model's, so the fixed step needed several passes more.
Fix: each edge is looked for on its own side of the predicted middle, the step doubles with the span
already tried on that side, and the bench allows eight passes. A lock range that still cannot be read
leaves tune_sign out and the deck's other figures standing.

### The whole sign-off ran 97 to 109 minutes (loop_runtime, attempts 1 to 3)
The lock trials took 17 to 62 CPU minutes a corner in both the model and the loop bench, the circuit
fault reran the model bench with its trials at three corners, and each bench started up to four
ngspice runs while signoff ran every bench at once (a load of 14 to 15 on 8 cores). Attempt 1: the
trials run in the loop bench only, from the model's predicted edges (4 trials, 14 CPU minutes at tt
against 19 for its tuning and fits), and the model bench runs none. Attempt 2: a batch starts a run
only while a core is free of ngspice runs, the search's next codes run ahead only where cores are free,
the kv table's span trials run beside the block decks, and the 90 ns deck takes the order read inside
its own run (no 16 ns probe run) at five nice steps ahead of the block runs. Attempt 3: every bench run
started at once (signoff run -j 24), so the loop benches would not queue 15 minutes behind the core
and buffer decks, with every run of the loop bench five nice steps ahead and its deck ten. On a clean
clone the spec check took 3022 s and the whole .ci/run 3823 s, but the core and buffer decks, left with little of the machine,
ran past their 30-minute time-outs, so it was reverted to attempt 2. Attempt 2, as committed at
385a152, took 4258 s (71 minutes) for the whole of .ci/run in CI, green (loop_runtime, open).

Why 45 minutes is out of reach with these benches (analysis, from the timestamps of the run folders in
a clean-clone run of b21b248 and the CPU minutes in README): signoff starts the locked rows' bench
points in order in 8 slots, and the loop bench at ff is the 20th point, so it starts once 12 have
finished, the six core points and six buffer samples: at 20.4 minutes. Its tuning runs take about 5
minutes of wall; then its 90 ns deck is one ngspice run of 33 CPU minutes at ff (5 ps steps, 50 a
cycle of the 4 GHz input; the frequency step at 65 ns needs the state locked before it, so the deck
cannot be split), with the fits and lock trials beside it. The planted faults run after every check:
791 s. That is 20 + 5 + 33 + 13 = 71 minutes, as measured. Raising the slots (attempt 3) lets the
loop bench start at once but leaves the core and buffer decks a share of the machine that a machine
four times slower would carry past their time-outs. Shared results between benches are ruled out (a
bench writes no cache). Reaching 45 minutes needs the ff deck, the buffer samples or the core points
themselves to run in about half the CPU time.

Attempt 4: the transistor deck runs as two 65 ns runs side by side, one for each step, and the
frequency step starts from the same 40 ns of lock as the phase step. Its longest run is 72% of the
90 ns deck's simulated time. KLU, which would have cut the ff runs further, could not be used on the
extracted ilfd (below).

### KLU stopped the extracted ilfd's decks at their first time points (benches/corner.py, benches/core.sp)
On the schematic, .options klu cut the loop deck's factoring at ff from 39.8 s to 3.2 s in its first
10 ns. With ilfd simulated from its merged extraction, the same option stopped the loop bench's decks at
tt. Run with signoff's own .spiceinit, the loop deck and a 6 ns tuning trial failed at their initial
time point with a timestep too small (at xdut.xcp.dw and bvt#branch), and without it the loop deck
stopped at 3e-14 s at the internal node of the first extracted varactor and a 40 ns lock trial also
failed at its initial time point. The tuning trial's operating point matched Sparse's on every saved
node. The core bench, which holds the extracted ilfd alone, lost 20 of its 60 runs at tt 125 C the
same way (timestep too small at 5e-14 s at xdut.x0.p2) and printed no frequency for them. The same
loop deck with ilfd's schematic in place of the extraction ran under KLU. Leaving out optran, or
driving vtune from an E source in place of the B source, did not change the failure.

The smallest deck that shows it is the extracted ilfd alone with the core bench's sources and the tt
header that signoff sim writes into its run folders, at 125 C, bank code 2 and vtune at the low tap, run
for 0.5 ns. KLU stopped it at 1.9e-19 s (timestep 6.25e-24 s) at xdut.x1.p2, the node between a kit
varactor's charge and its bias-dependent series resistance, where Sparse ran it. The operating point was
the same under both solvers (every printed node within 1 uV). The core bench with .options klu (signoff
sim at tt on db0de22) printed no frequency in 3 of its 60 runs at 125 C and 4 at -40 C, where the
rejected steps overflowed the varactor's cosh() at arguments of -763 and +1036, Newton steps of about
100 V across one varactor, so the linear solves went wrong and not the circuit. The same deck swept over
the 16 codes and the three vtune levels (48 runs of 0.2 ns in one ngspice process a corner) failed as
follows.

| netlist, options | tt 125 C | tt -40 C | ss 125 C | ff -40 C |
|---|---|---|---|---|
| extraction, Sparse | 0 | | | |
| extraction, klu | 17 | 10 | 7 | 9 |
| ilfd's schematic, klu | 0 | 1 | | |
| extraction with its lines shuffled, klu | 17 | 14 | | |
| extraction, klu rshunt=1e12 | 5 | 7 | | |
| extraction, klu pivrel=1e-5 | 1 | 14 | | |
| extraction, klu pivrel=1e-6, 1e-7 or 1e-10 | 0 | 0 | | |
| extraction, klu pivrel=1e-8 | 0 | 0 | 0 | 0 |

The failure needs both of the varactor model's nonlinear parts: in a copy of the kit's model with either
the charge or the resistance made linear, the stopped run started. ngspice writes the charge as a B
source that drives it, in coulombs, into the node of a 1 H inductor. That node has no diagonal entry,
and its row holds the capacitance (near 1e-13) beside ones, so its columns need pivoting. Which runs
fail moved with the pivot order alone (the shuffled netlist failed at other codes), and ngspice 45 hands
pivrel to KLU as its partial-pivoting tolerance: KLU keeps the diagonal when it is at least pivrel times
the column's largest entry, and pivots off the diagonal otherwise. At its default of 1e-3 it takes an
off-diagonal pivot that leaves the first time point's solves unusable, as far as these runs show, and
the extraction's wiring capacitors, which change the matrix's order and entries, make that common. The
column itself was not identified, since ngspice prints no pivot sequence. Fix: every transient deck of
the core, buffer, tuning, lock trial, loop, forced and detector benches sets `.options klu pivrel=1e-8`
(KLU in benches/corner.py). The dc, ac and pump sweep decks stay on Sparse, and no deck with .noise sets
it. On the small deck over 3 ns, KLU at 1e-8 took the same 618 time points and 1868 iterations as
Sparse, and the tank's difference voltage agreed within 4 pV.

Checked with signoff sim at tt on 9db4a4e against the same benches on Sparse from db0de22: the core
bench's 108 figures at -40 and 125 C and the pump bench's 48 figures were the same to the digits
printed. In the buffer bench's mismatch sample 2 the duties were the same to the six digits printed and
the drifts within 3e-6 deg, and sample 1, which KLU had stopped at 1e-3, ran (least and largest duty
48.57 and 49.94%). The model bench's 64 figures were the same to the digits printed, at 4.23 + 5.57 CPU
minutes (tuning, fits) against Sparse's 4.84 + 7.10. The loop bench gave the whole run's tt figures to
the digits README prints (lock 0.168 deg, power 34.54 mW, lock range 62.41 MHz, agreement 7.08 and
36.75%, vtune moves -45.05 and -84.87 mV). At tt the decks spend little time factoring, so the gain
there is small: the pump bench printed 5.79 CPU minutes against Sparse's 6.04, the buffer sample took
10.1 against 10.5 minutes and a core point 8.4 and 8.1 (125 and -40 C) against 8.1 and 8.9 minutes, wall
on a shared machine, one run at a time. The loop bench printed 5.62 + 7.43 + 9.98 + 16.93 CPU minutes
(tuning, fits, lock trials, loop runs) against the whole run's 5.6 + 9.6 + 14.8 + 20.1. At ff, where the
loop bench set the whole run's length, it printed 4.74 + 6.33 + 12.27 + 13.36 = 36.7 CPU minutes against
the whole run's 10.9 + 12.0 + 29.0 + 36.4 = 88.3 (14.2 minutes of wall), with the whole run's ff figures
to the digits README prints (lock 1.362 deg, power 39.45 mW, code 10 and +6.11 MHz, lock range 85.62
MHz, tune_sign -1 from -31.64 mV, agreement 5.99 and 35.16%).

## Drawn ilfd (layout/ilfd.py)

### The varactors could not match their schematic lines (pierce_core)
The cells gave each varactor as one instance with the kit's vm (gate fingers). Magic extracts every
drawn finger as a device of its own and writes w and l only, netgen's setup merges them by adding w,
and signoff reads only m as a multiplier, so w=2 vm=50 compared as W=2 against W=100 in the layout.
The varactors now take m (m=50 and so on). In an ngspice ac run of the kit's model at tt the m form
gives the same gate-to-well capacitance at -0.9, 0 and 0.9 V and matches vm separate instances
exactly; against the vm form it adds each finger's fixed 0.15 fF to the body (7.35 fF at 50 fingers).
Under mismatch an m instance repeats one draw for every finger, so schematic mismatch runs overstate
the varactors' mismatch by the square root of m; the extracted block has one draw a finger.

### Magic split the tank mims' contacts under the tank plates' via4 (cap_bank, pierce_core)
The first tank plates were met4 and met5 over the whole row of tank mims, with via4 on a grid across
them. Magic's full rules then flagged MiM cap contact width (via3.1 + 2 * via3.4) along the edges of
the mims' via3 arrays wherever a via4 sat over the capm; a lone mim with the same met4 and met5 but no
via4 passed. The plates now carry via4 only off the mims, at least 0.5 um clear of each top plate, and
the thick part is a 12 um met4 and met5 bus along the near side of each row rather than a plate over
the whole row, which also took 85 fF off d_a in the extraction (786 to 702 fF, signoff extract of the
whole block).

## Core bench on the whole ilfd (benches/core.sp)

### Four ilfd a run tripled the bench's CPU time (benches/core.sp)
With each of the former four slots made a whole ilfd (both cores at the slot's code), a point took
19.5 CPU minutes at tt against 6.7 for four single cores, three times as much for twice the devices.
The time steps and Newton iterations were the same, but the kit devices' evaluation cost more per
device in the larger deck (one 8.4 ns run: 8.4 s for one ilfd, 36 s for two, 81 s for four, tt -40 C,
schematic). Fix: one ilfd a run and sixty runs, 10.3 CPU minutes a point at tt and 8.7 at ff -40 C,
with every figure within 0.15% of the four-core bench's. Steps of 10 ps would have cost 4.5 minutes at
ff -40 C, but moved the spans by 0.3% and the highest chosen code from 12 to 11, so the runs keep 5 ps.

## Detector null through the pump at tt (benches/spd_null.sp)

### The null sat 8.4 to 9.2 ps from the lock range's centre at tt (spd, open)
make spd-null at tt on the present cells reads +8.41 / +8.99 ps with the trim at mid (vtune at a
quarter / three quarters of the supply) and +8.60 / +9.21 ps at trim code 74, against +-8 ps and
against -0.37 / -0.31 ps on the cells before the replica's outputs carried 10 fF more than the
slicer's. That load was added to centre the null at ss, which now reads -1.87 / -1.17 ps. The two
corners sit about 10 ps apart, so one replica load cannot put both near zero, and half of it would
put each near 5 ps. The edges are bracketed to 25 and 12.5 MHz, so each centre carries up to 8 and
4 ps; the tt figures are over the bar by less than that. Not mended: a replica load between the two,
with tt, ss and ff rerun (about 90 minutes a run), is the next step.

Attempt 2, half the load (MIM 1.51 um, 5.5 fF in the kit's model against 11.0 fF at 2.2 um), from the
linear move between the two earlier loads. make spd-null, three passes, schematic, trim at mid, lo / hi
end of vtune: tt +2.66 / +3.81 ps, ss -7.24 / -5.72 ps. tt's first pass missed its upper edges and
ss's first pass missed both, so the edges closed to 6.7 to 25 MHz (tt lo 6.7 and 25, tt hi 6.7 and
12.5, ss 12.5 on every edge), and each centre carries up to 3.9 / 2.5 ps at tt and 4.1 / 4.5 ps at ss
(both edges at their brackets' ends, on the phase slope at the centre). A run took 41 CPU minutes at
tt and 37 at ss. ff stopped with an edge not bracketed after 78 CPU minutes a run: its lock range is
wider than the three passes reach. It found the lower edges (1915 to 1921.7 MHz at lo, 1856.7 to
1863.3 MHz at hi) and the nulls (2053 and 1979 MHz) but no unlocked point above 2090 and 2025 MHz, so
ff has no figure. Over the three loads each fF moves the null about 0.8 ps at tt and 0.9 ps at ss, and
tt stays 10 to 12 ps above ss.

Attempt 3, 7.1 fF (MIM 1.73 um), where the straight lines through the three loads put tt's highest
end and ss's lowest end equal and opposite. A MOS gate capacitance in place of the MIM was not run:
the kit's MIM is about 20% larger at ss than at tt and 20% smaller at ff, while the gate oxide is 3.7%
thicker at ss, so a gate load would give ss less of the added lag than tt, the wrong way. The null
run now takes a fourth pass, and tt's and ss's first passes are centred on the lock ranges attempt 2
found with steps that put both edges inside them (80 and 56 MHz). make spd-null, four passes,
schematic, trim at mid: tt +5.55 / +5.47 ps, ss -4.62 / -4.58 ps, every edge closed to 4.5 MHz at tt
and 3.1 MHz at ss, so each centre carries up to 1.1 ps. A run took 51 / 50 CPU minutes at tt and 47
at ss (ngspice's analysis time 67 and 63 minutes on the machine's load). ff was not run at this load
for time. Fix: the 1.73 um load is kept, the best worst case of the three loads at tt and ss (5.55 ps
against 7.24 ps at 5.5 fF and 8.99 ps at 11 fF). Open: ff at both ends, with its first pass widened
to 150 MHz either side, and the trimmed code at the new load.

## Folded ilfd (layout/ilfd.py)

### The first fold merged vqf into VSS (pierce_core)
The first two-tier layout put the ladder and its entries, the four tap hold MIMs, and the vtune and
trim hold MIMs in three rows. The channel above the third row carried VSS from the hold MIMs' bottom
plates as its lowest track, and the met4 lead from each top plate of the third row rose through it.
LVS found vqf merged into VSS and one MIM fewer per core. Fix: the vtune and trim hold MIMs share the
second row with the tap hold MIMs at a 1.2 um gap, under the channel of the ladder taps, which carries
no VSS.

### Straps with their own via4 broke the g buses' via grid (pierce_core)
The straps that join the two g buses were first drawn as plates with via4 of their own, overlapping the
buses. Their cuts fell off the buses' grid (KLayout via4.1, via4.1_b and via4.2), and the strap past the
bank left a 0.44 um notch of met5 against the bank's g bus (m5.2, Magic met5.2). Fix: the straps are
met4 and met5 only and overlap the ends of both buses and the bank's g bus.

### Two tiers left the longest tank run at 0.71 of the single row's (pierce_core)
The first fold stacked two tiers about a shared g gap, the lower one mirrored, and joined the two d
buses by a met5 trunk at the outer edge over a met4 g entry. The longest run from the coil fell only
from 472.6 to 336.3 um, because the two d buses lay 138 um apart and the trunk added 51 um on the way to
the upper tier and 87 um on the way to the lower. It also added 53.5 fF on d and 59.0 fF on g in the
extraction, mostly under the trunk and at its crossing of the g entry. Fix: one d bus and one g bus with
a row of coupling MIMs on either side of each, the outer rows' slice halves in bands beyond them, so no
trunk is needed (258.7 um to the injection switch, 737.2 and 638.4 fF on d and g).

### The planted bank fault did not build (cap_bank, tests/faults/layout_bank_gate_swap.patch)
The fault drops each bank switch's gate on the neighbouring bit's track, but cap_bank added a bit's
track only when it reached that bit's column, so bit 3's gate asked for b2 before it existed. The
fault's build stopped with a KeyError at e43319c as well, and the faults check read it as no catch.
Fix: the four bit tracks are added before the columns are drawn, which leaves the drawn block unchanged
(the GDS compares equal) and lets the fault build, where LVS refuses it.

### The extracted block ran twenty times slower than its schematic (ilfd, benches/core.sp)
Magic's extraction writes every gate finger as a device: 1770 in ilfd (1024 varactor fingers, 456
nfet and 124 pfet fingers) against 256 in the schematic. The core bench's first 5.5 ns run on it
took over 20 CPU minutes, where the schematic's whole point takes 10. In a capacitance-only
extraction the fingers of one device are exactly parallel, so layout/merge_fingers.py joins each
group into one device (total w with nf and the summed junctions, m for the varactors) and the
configurations simulate that netlist (extracted = ..., make extracted); LVS still compares the GDS.

### The extracted block's range top fell below 2.05 GHz at ss (ilfd, fixed by the Pierce cut)
On the extracted layout the core bench reads f_high 2.0179 GHz at ss 125 C and 2.0215 GHz at ss
-40 C, against 2.181 GHz on the schematic and the 2.05 GHz of range_high: every band moved down about
7.5%, which is the 737 fF (d) and 638 fF (g) of wiring against the tanks' node capacitance. Attempt
1: the Pierce capacitors cut by that load (xcd 27.85 um and xcg 28.7 um in place of 33.6) in both the
schematic and layout/ilfd.py; the layout then shorted d to VSS (LVS), because M1's drain strap and the
band's rows are placed against the Pierce capacitor's outline, and an equal 28.3 um pair shorted the
same way. Reverted. The cut also needs the loop's benches on the extracted block, since on the
schematic it would raise range_low at ff (1.834 GHz) past 1.95 GHz.

Attempt 2, the Pierce cut: layout/ilfd.py now ends the Pierce MIMs flush with m1's inner end and
places their VSS drop 2 um past m1's drain landing, so a smaller MIM leaves a gap at the outer edge
and never reaches the drain. The buses follow the tallest inner MIM of any kind. With the schematic
and the layout at the same size, LVS matches at 32.3, 28.3 and 25 um, and DRC is clean at all three
but the listed licon.16 row. The size came from the schematic core bench at ss (signoff sim
signoff/malquad.toml core), whose f_high at 125 C reads 2.1717 GHz at 33.6 um (the whole run at 416a94d) and
2.3461 GHz at 30 um (build/rc_ss_30, 2.3515 GHz at -40 C). A line through the two points in 1/f^2 against the MIM's
capacitance, with the extraction taken as a fixed load plus Magic's count over the MIM's own plate
(0.084 fF/um2), gave 32.3 um for 2.075 GHz extracted. xcd and xcg are both 32.3 um, so the tank stays
symmetric. The planted bank fault still applies to layout/ilfd.py and LVS refuses it (signoff run
signoff/ilfd.toml --only faults). The figures at 418d0b8:

| figure | -40 C | 125 C | run |
|---|---|---|---|
| f_high, ss | 2.0789 GHz | 2.0750 GHz | extracted, signoff sim signoff/ilfd.toml core (build/rc_ilfd_ss) |
| f_low, ss | 1.6311 GHz | 1.6290 GHz | extracted, same run |
| band overlap, ss | 124.41% | 123.34% | extracted, same run |
| f_high, ss | 2.2368 GHz | 2.2323 GHz | schematic, signoff sim signoff/malquad.toml core (build/rc_ss_32p3) |
| f_low, ss | 1.6981 GHz | 1.6970 GHz | schematic, same run |
| band overlap, ss | 128.85% | 127.86% | schematic, same run |
| f_low, ff | 1.8594 GHz | 1.8427 GHz | schematic, signoff sim signoff/malquad.toml core (build/rc_core_ff) |
| f_high, ff | 2.4180 GHz | 2.3924 GHz | schematic, same run |
| band overlap, ff | 250.49% | 250.41% | schematic, same run |

signoff extract reads 684.6 fF on d and 620.0 fF on g (from 693.5 and 628.7). The one-MIM fit puts
about 7 fF of the fall in Magic's count over the smaller MIM's own plate. range_high is met on the extracted block at ss with
about 1.2% to spare, and range_low on the schematic at ff with 4.6%. The extracted block was not run
at ff or tt, and the loop's benches still simulate ilfd's schematic, on which every band now sits
higher than before. The extracted range top is 7.0% under the schematic's at ss 125 C. The buffer bench at ss on
the schematic (signoff sim signoff/malquad.toml buffer, build/rc_buffer_ss, 4.1 GHz input, bank code
2) holds lock in all eight mismatch samples at both amplitudes, with drifts of 0.15 to 0.82 deg, and
reads duty 48.55 to 52.31% (sample 2 lowest, sample 6 highest).

| sample | drift, 200 / 600 mVppd | duty, least to most |
|---|---|---|
| 1 | 0.82 / 0.78 deg | 49.29 to 50.68% |
| 2 | 0.67 / 0.42 deg | 48.55 to 51.32% |
| 3 | 0.55 / 0.59 deg | 48.95 to 51.15% |
| 4 | 0.69 / 0.47 deg | 49.66 to 50.77% |
| 5 | 0.70 / 0.64 deg | 49.43 to 50.94% |
| 6 | 0.34 / 0.79 deg | 49.20 to 52.31% |
| 7 | 0.15 / 0.71 deg | 49.20 to 51.49% |
| 8 | 0.70 / 0.61 deg | 49.54 to 50.66% |

### The loaded, extracted cores failed calibration at ss (ilfd, fixed by a second Pierce cut)
With the merged extraction in every bench and the Pierce capacitors at 32.3 um, the loop bench's
search stopped at ss, 125 C and 4.1 GHz: every code counted below the aim of 326, code 0 324
(cal_fail). The core bench's 2.075 GHz at code 0 is the bare block; the detector, order latch, buffers
and trim on the tanks, and the preset on vtune, take about 50 MHz more. Fix: xcd and xcg cut to 31 um
in the schematic and layout/ilfd.py alike (LVS still matches). On the extraction the loaded cores then
read 2.0842 GHz at code 0 at ss and 1.8429 GHz at code 15 at ff, 34.2 and 106.5 MHz outside the range
(signoff sim signoff/malquad.toml loop at each corner), and the loop bench prints both margins.

### At ss the buffers stop switching at code 15 (cml2cmos, fixed)
At ss on the extraction the tank swings 0.33 V at code 15 (1.68 GHz) with the preset on vtune, and
neither cml2cmos switches there (end15_buffers_switch = 0, signoff sim signoff/malquad.toml loop
--corner ss). The search never reaches that code at ss, because every input in range keeps code 1 or
2 there, so the product is not affected; the loop bench prints the flag at each corner so that a
change which moves the search's codes toward the bank's lower end shows it. With the AC-coupled NMOS
input (e20e8dc) the flag reads 1 at codes 0 and 15 at tt, ss and ff (loop bench in the whole run of
.ci/run on a clean clone of 4924af2).

## Quadrature bench (benches/quad.py)

### A restarted core run settles for tens of nanoseconds
The first cut ran each trim and duty code as a fresh run from rest, kicked, and read the spacings after
12 to 36 ns. At ss, mismatch sample 2, 0.2 Vppd, the spacings were still moving by 0.17 to 4 deg/ns at
20 to 33 ns: the injection switches' gate coupling and replica bias, the bank's switch nodes and the
varactor ladders settle over 20 to 40 ns after the cores start, and core B slipped slowly for 20 ns
before it locked. The trim slices also took charge as the cores started and returned it through the
DAC's 50 kohm, which moved vq_p 78 mV above the DAC's own operating point (0.853 V) and left it there,
decaying over a microsecond. Fix: each run after the first starts its slow nodes at the last run's means
and the cores at the last run's phases, and holds the DAC's outputs at their operating point at the
run's codes through 100 ohm, which took the DAC residual to under 0.1 mV. Open: the runs still drift
(settle_drift_deg), so a decision near the comparator's threshold can go either way.

### The trim's settle count is shorter than the DAC's time constant (not fixed)
qtrim_dac's outputs (about 50 kohm) drive the trim slices of both cores, a few pF each. Two cores at
rest, ss, sample 2's mismatch, a step of trim bit 6 from code 0: the slices' feed reached 47% of the step
at 200 ns, 60% at 300 ns and 84% at 600 ns, a time constant near 330 ns. The logic waits quad_settle =
26 REFCLK cycles (260 ns) before each decision, so the product decides on about 55% of each step; the
largest settable count (63, 630 ns) reaches about 85%. The cells and the logic were not changed; a lower
DAC output resistance or a longer settle field is needed. The quad bench decides on settled codes, so
its figures do not include this.

### The closed loop ran vtune to a rail at two mismatch samples (not fixed)
The bench's first run was to settle vtune at the loop's null, with the pump's output on a 3 pF
integrator (a tenth of the product's 29 pF) in place of the loop filter. At ss, 0.2 Vppd, bank code 2:
sample 1 ran vtune from the preset (0.90 V) down to 0.09 V, with the detector's sample at -152 mV and the
pump at -31 uA; sample 2 ran it up to 1.60 V, where the detector's sample had reached 1 mV and the pump
still gave +26 uA. The window step to codes 1 and 3 left vtune at 0.18 and 1.61 V (the detector's
sample -9 and +29 mV, the pump -35 and +27 uA), and at code 3 sample 2's cores slipped. Sample 2's
detector was nulled at 1.60 V while the pump's own current still drove vtune on, and sample 1's
detector stayed negative down to the rail, so at code 2 each sample's null lay outside the taps. Not settled here: the detector's offset under mismatch, the pump's offset
where its output devices leave saturation near the rails, and whether the window step's direction
(frequency falling as vtune rises, from the loop bench's tune_sign at ss) holds at these samples. The
quad bench holds vtune at the bias cell's preset (vd_rep at the first run's operating point) instead,
where the loop bench reads zero detuning within 2.8 MHz at ss without mismatch.

### The chop-1 searches run the wrong way (rtl/malquad_trim.sv against qdet; not fixed)
qdet exchanges its comparator's inputs in chop state 1 (the xor and xnor paths in the quadrature mode,
the two averages in the duty modes), so its output inverts: benches/qdet.sp at tt reads 1 and 0 for
+5 deg in chop 0 and 1, and 0 and 1 for -5 deg. malquad_trim.sv takes cmp as it is in both chop states,
and model/plant.py's decide() returns the unchopped sense in chop 1, so the logic bench cannot see it.
On the transistors the second search of every trim therefore runs away from the null. In the quad bench
at ss, 0.2 Vppd, sample 2 (signoff sim, 2 samples), the quadrature search kept code 16 in chop 0 and 127
in chop 1 and applied 72; the duty searches kept 9 and 15 (I) and 15 and 9 (Q) and applied 12 and 12.
The error went from 3.51 deg at the mid codes to 19.09 deg after the trims. The background steps
(OP_STEP) need the two chop states to agree, so they would rarely move. Fix (not made here): the
decision taken as cmp XOR chop in malquad_trim.sv, with plant.decide() inverting its output in chop 1
as qdet does, then the logic bench and the quad bench run again.

### Core B's buffer stops switching at sample 1 (not fixed)
At sample 1 (ss, both amplitudes) core B's tank swings about +-0.19 V at the mid codes against core A's
+-0.28 V, and with the duty codes the searches reach (duty_q 10 to 12) Q and Qb stop toggling in 12 ns
runs and in the 20 ns rerun (0 or 3 rising edges of Q in the last 3 ns), so the bench fails at that
sample. Whether core B's amplitude is still growing after the warm start or is that low in steady state
was not settled. The quad bench has not been run since the buffers took the AC-coupled NMOS input
(e20e8dc), which alone switches from 50 mV of peak input at every corner.

### The quad bench takes five times its aim (not fixed)
A point (one sample at one amplitude) took 50.9 and 56.3 CPU minutes at ss against about 10: 21 to 23
core runs of malquad_top less its filter (about 1000 devices, 6 to 7 CPU seconds a nanosecond at 5 ps
steps under a load of 10) at 12 to 40 ns each, and 30 detector runs of about 5 s. The core runs are
set by how long a restarted run takes to settle (the first note of this section); shorter ones left
the spacings moving by more than the trim's step.

### Two buffer-bench samples lost lock after the varactors took m (pierce_core, benches/buffer.sp, open)
In the whole run of .ci/run on a clean clone of 416a94d, the buffer bench at ss read no duty for
mismatch samples 2 and 4: core I drifted 16.2 deg (sample 2) and 4.8 deg (sample 4) over eight
periods in one of each sample's two runs, against the 3 deg lock test, at the bench's fixed 4.1 GHz
input and bank code 2. In the run before (vm form) all eight samples held and read 48.96 to 51.38%.
The m form moves two things at once: each finger's fixed 0.15 fF to the body, which lowers the bands
by about 0.4% (range_high at ss 125 C 2.1717 against 2.181 GHz), and one mismatch draw repeated over
every finger, where the vm form scales the draw down by the square root of the finger count. Which of
the two breaks the lock is not separated. Not mended. With the Pierce capacitors at 32.3 um (attempt 2
under the extracted block's range top) all eight samples hold at ss on the schematic
(build/rc_buffer_ss). The cut also moves the code 2 band against the fixed 4.1 GHz input, so this does
not separate the cause either.

## Tank wiring of the drawn ilfd (layout/ilfd.py)

### Magic counts met4 over each MIM's own top plate (tool, not mended)
Of the 737.2 fF (d) and 638.4 fF (g) of wiring on each tank at 9af9d49, 450.3 fF per node sits between
a tank MIM's two plates, on top of the MIM device: 98.6 fF in the Pierce capacitor (to VSS), 179.2 fF
in the five tuning couplings, 72.1 fF in the four trim couplings and 100.5 fF in the bank's four. The
smallest case shows where it comes from. One MIM as mim() draws it (capm, met4 over the whole capm,
via3 across it), with a 2 x 10 um met4 lead on the top plate and a 2 x 10 um met3 lead on the bottom
plate, extracted alone with signoff extract, reads the device plus a parasitic between its own plates
of 9.74 fF at 10 um, 36.05 fF at 20 um and 98.81 fF at 33.6 um. That fits 0.0840 fF/um2 of area,
0.0277 fF/um of edge and 0.23 fF of lead, and the area term is the tech file's met4-to-met3 overlap
(84.03 aF/um2). The kit's model gives the 20 um MIM 815.2 fF at tt (2.00 fF/um2 and 0.19 fF/um), so
the extraction adds 4.4% to it. Magic's tech file keeps capm on a plane of its own (cap1, planeorder
12), outside metal3 to metal4, so it never shields met4 from met3. In the process the capm lies
between met3 and met4 and is joined to met4 by the via3 array, so the met4 over it has no field to
met3, and the kit's capacitance between c0 and c1 already covers the plate's area and edges. The
count is therefore made twice. It is reported as a tool finding; the layout and the netlist keep
it. A diagnostic netlist with the fitted part taken off every MIM (build/ only, not signed off)
reads f_high 2.0534 GHz at ss -40 C and 2.0497 GHz at ss 125 C on the core bench
(build/wirecap_nodouble_ss, layout at 392fcfe), against 2.0273 and 2.0237 GHz with it. The double
count costs about 1.3% of the range top, and most of the 7.5% against the schematic is the real
part below.

### The tank's leads and buses were wider than their currents (pierce_core)
The 40x source's drain reached the d bus as a 31.5 um met5 sheet across the upper band's tracks (its
3 um VSS track among them), m1's drain rose to the Pierce capacitor as a 28 um met4 sheet, and both
tank buses were 12 um of met4 and met5. Fix: a 4 um lead from the middle of the source's drain
landing (4 mA), an 8 um riser from m1's drain, and 8 um buses, which still hold a 40 um run under
0.1 ohm. signoff extract at 392fcfe reads 693.5 fF on d (from 737.2) and 628.7 fF on g (from 638.4),
both cores alike; DRC is clean in both decks but the listed licon.16 row, and LVS matches. The core
bench on that extraction (signoff sim signoff/ilfd.toml core --corner ss, build/wirecap_ss) reads
f_high 2.0273 GHz at -40 C and 2.0237 GHz at 125 C, against 2.0215 and 2.0179 GHz before, so
range_high stays open. At ff (build/wirecap_ff) f_low is 1.7444 / 1.7312 GHz and f_high 2.1692 /
2.1495 GHz at -40 / 125 C.

The 243.2 fF left on d after the MIMs' own count is spread thin. Each part extracted alone gives the
devices' own strips: m1 41.6 fF to VSS and 5.7 fF to g, the 40x source 27.2 fF to VDD and 10.4 fF to
pb, the injection switch 13.9 fF d to g and 8.9 fF to VSS, and the bank's wiring 22.5 fF. The tank
MIMs' top-plate edges to the substrate come to about 34 fF (0.034 fF/um of edge, one-MIM case), and
the buses, the bridges to the injection cells and the coupling MIMs' bottom-plate margins under the
buses make up the rest. No single run of wire is left that the tank would notice.

## Trim chop sign and settling (rtl/malquad_trim.sv, model/plant.py, cells/qtrim_dac.spice)

### The chop-1 searches ran away from the null (fixed)
The cause is in the quad bench's note above: qdet inverts cmp in chop state 1, malquad_trim.sv took cmp
as it was, and plant.decide() undid the inversion itself, so the logic bench closed around a comparator
that the transistors do not have. Fix: malquad_trim.sv decides on the synchronised cmp XOR chop (chop
is held from the settle count to the read, so the bit belongs to the chop state applied), which serves
the SAR, the background steps (OP_STEP) and the taps (chop 0). plant.decide() now inverts its output in
chop state 1 and keeps the offset's sign, as qdet does, and benches/trimsearch.py, which runs the quad
bench's searches, takes the same XOR. The logic case test_sequence.trims_undo_chop gives the comparator
0.4 deg of offset (8 mV) and the untrimmed quadrature error 1.5 deg, inside the trim's reach on the tt
fit. With the new RTL the quadrature searches kept 100 and 85 or 86 (mean 93) and the duty searches 12
and 13 or 14 (mean 13), leaving -0.02 deg. The old RTL on the new plant failed the case: the chop-1
searches ran to 0, and the trims left 2.22 deg and -2.3 and -2.1% of duty. The logic bench
(signoff sim, logic) passes with the new case. The quad bench was not run again.

### The quadrature trim's settle count was shorter than the trim slices and qdet's averages (fixed)
qtrim_dac's R-2R ladder was built of 100 kohm units, so each output saw the ladder's R in parallel with
the two 2R resistors to the rails, 50 kohm. It drives one core's trim feed (5 kohm and 0.8 pF) and eight
slices (0.4 pF couplings and varactors, each through 20 kohm), about 5 pF. At ss, with two cores at
operating point and no mismatch (benches/qtrim_settle.sp, schematic), a step of bit 6 from code 0 put the
feed at 46% of the step at 200 ns and 83% at 600 ns (t63 332 ns), and core A's slice within half an LSB
after 1693 ns. qdet's average (250 kohm and 200 fF, 67.6 ns at ss) adds to that, 1766 ns in all, and
alone needs 328 ns, so the old count of 26 cycles was short even for an ideal DAC. Fix: 10 kohm units
(5.73 um by 28.4 um, more area than before), and bit drivers of 10 um and 25 um so their on-resistance
stays under 1% of a 2R leg. At 5 um and 12.5 um the smallest step at ss fell to 7.78 mV. The output is
now 5 kohm, and the 5 kohm feed inside pierce_core sets much of what is left. The same run then reads
t63 81 ns and half an LSB after 389 ns at core A's slice and 394 ns at core B's, 514 ns through the
average. quad_settle resets to 54 cycles (540 ns), within the 6-bit field. At ss benches/qtrim_dac.sp
reads the LSB as 13.33 mV before and after, the steps as 10.40 to 13.45 mV before and 10.58 to 13.44 mV
after, and the mid-code offset as -1.56 and -1.47 mV. benches/qtrim.sp at ss on the same cores reads
the least span as 7.29 deg before and 7.30 deg after, the largest step within +-7.3 deg as 0.342 deg
both times and the end codes' step as 0.90 and 0.91 deg. At ss and -40 C the settling run reads 376 ns
at core A's slice and 504 ns through the average. The DAC's supply power rises from 46 to 470 uW.
The quadrature trim's 14 decisions take 28 cycles more each, 3.92 us, so cold lock goes from 31.3 us to
35.2 us. The logic bench's cold_lock_tt case (the model with the logic, tt fit) reads 31.30 us before
and 35.22 us after. The model bench was not run again.

### The duty trims' settle count is shorter than qdet's averages at ss (not fixed)
The duty modes compare qdet's averages of I and Ib (or Q and Qb), the same 250 kohm and 200 fF as in the
quadrature mode, whose time constant benches/qtrim_settle.sp reads as 67.6 ns at ss. The largest step of
a 4-bit search, 8 LSB at the start of each search, needs about 187 ns to come within half an LSB, while
duty_settle's 11 cycles (110 ns) leave about a fifth of it, 1.6 LSB. The duty DAC's own settling in
cml2cmos was not measured, and the count was not changed.
### The m form overstated the varactors' mismatch (pierce_core, layout/merge_fingers.py)
The kit's cap_var_lvt model multiplies its gate charge by vm, divides its series resistance by vm and
divides the sigma of each mismatch term by the square root of vm. Its fixed 0.15 fF from gate and
from well to the body are added once an instance. The charge is linear in cmin and cmax, so one
draw at vm fingers has the same distribution as vm fingers drawn one by one. The benches take
mismatch from the kit's ss_mm and tt_mm sections (MC_MM_SWITCH = 1), and ngspice draws each AGAUSS
once an instance, so m = N repeats one single-finger draw over N fingers. Plain ngspice runs of one
device in each form (ac at 1 MHz, 30 copies of each in one run, ss_mm, 27 C) gave these sigmas at a
0 V gate bias:

| Device | N lines of one finger | vm = N | m = N |
|---|---|---|---|
| 50 fingers, l = 0.25 (seed 7) | 1.58 fF | 1.51 fF | 12.9 fF |
| 14 fingers, l = 0.5 (seed 7) | 1.07 fF | 1.05 fF | 4.57 fF |

At tt the capacitance of 50 fingers at -0.9, 0 and 0.9 V was 91.24, 97.18 and 265.01 fF for m = 50
and for 50 separate lines, 83.89, 89.83 and 257.66 fF for vm = 50 (7.35 fF less, the 49 fixed parts),
and 50.74, 56.53 and 219.94 fF for one device of w = 100.

Each of the three forms fails one need. signoff's LVS multiplies w by m and does not read vm, so
w=2 vm=50 compares as W = 2 against the layout's 100 (run: signoff run signoff/ilfd.toml --only lvs).
One line a finger passes LVS and draws every finger, but the kit model's behavioural charge and
resistance make ngspice slow with many instances: a 5 ns transient of 64, 128, 256 and 512 fingers on
one node took 3.3, 14.7, 87 and 464 s, and 510 spread over ten nodes 48.6 s, against 0.04 s for one
line of m = 512. The buffer deck would carry 2048 of them. Fix: each varactor is written as its whole
row, w the total gate width (which LVS compares) and the kit's own wc and vm as the finger width and
the count (w=100 l=0.25 wc=2 vm=50). In ngspice this gives exactly the vm form's capacitance and Q at
the three biases, and one draw scaled to the row's area (sigma 1.99 fF against 1.73 fF for separate
lines, seed 11). signoff run signoff/ilfd.toml --only lvs passes with it. layout/merge_fingers.py
writes the extracted rows in the same form, so the extracted block no longer repeats one draw over
every finger either. The form keeps the kit's fixed 0.15 fF once a row. A netlist with a device a
finger counts it on every finger, which puts 37 fF more from each tank side's slice and trim gates to
the body.
layout/merge_fingers.py then writes the other fingers' share of the fixed part, (N - 1) x 0.15 fF from
gate and from well to the body, as two capacitors beside each extracted row (tests/test_merge_fingers.py),
so the extracted block carries the capacitance of one device a finger as Magic drew and extracted them.
The schematic's rows do not carry it, so the schematic reads about 0.35% higher in frequency than the
same tank with a device a finger.

### The buffer bench's lock at ss hangs on the fixed varactor capacitance (benches/buffer.sp, open)
With the row form, signoff sim signoff/malquad.toml buffer --corner ss -j 2 (schematic, samples 1 to
8) held lock in every sample, with the largest drift 2.19 deg (sample 3, 0.6 Vppd). duty_min read 48.96
to 49.89% and duty_max 50.63 to 51.38%. Sample 4 of the m form had lost lock to the overstated
mismatch alone: a scratch copy of the cells with the row form's draws and ideal capacitors for the
missing (N - 1) x 0.15 fF held it (drift 0.39 deg). The same copy lost lock at samples 2 (core I drifted
25.1 deg at 0.2 Vppd) and 8 (3.19 deg). Free-running runs of sample 2 (the bench's deck with injection
disabled, 22 ns a code, read over the last 11 ns) show why. At bank code 2 and vtune at half the
supply, core I runs at 2.0213 GHz with the row form and 2.0141 GHz with the added capacitance, 28.7
and 35.9 MHz below the 2.05 GHz that a 4.1 GHz input asks for, and core Q runs at 2.0292 and 2.0219 GHz.
benches/lockrange.sp gave a one-sided lock range of 34.8 MHz at ss 125 C and 0.2 Vppd. Code 1 puts
core I at 2.0572 GHz (7 MHz above). So the bench's fixed code 2 does not sit near the middle of the
lock range at ss, and whether a sample holds depends on about 0.4% of the tank frequency. Not mended:
the bench's code choice at ss, or the tank's centre at ss, needs a decision, and the bench is unchanged.

### The quad bench after the chop fix misses by 0.3 deg at sample 2 and stops at sample 1 (open)
make quad (ss, 0.2 Vppd, samples 1 and 2, schematic) at d848991, with the trims on cmp XOR chop and
qtrim_dac's 10 kohm ladder: at sample 2 the quadrature search kept code 28 in chop 0 and 8 in chop 1
and applied 18, the duty searches kept 9 / 8 (I) and 15 / 0 (Q), and the four spacings read 91.76,
89.43, 87.71 and 91.13 deg, 2.29 deg worst against the 2 deg of quad_trimmed and 5.85 deg at the mid
codes. The two chop states' codes lie 20 codes (about 16 deg at the sample's 0.81 deg LSB) apart, so
the comparator's offset under mismatch is large and the mean of the two codes carries the residual.
The run took 65.8 CPU minutes. Sample 1 stopped at the mid codes with the order latch not valid
(quad.py: error), before any trim. Not mended: the detector's offset at this sample and the order
latch at sample 1 are the next causes to look at.

### The null at ff with the kept replica load (spd, open)
make spd-null NULL_CORNER=ff at 589920c (7.1 fF on the replica's outputs, Pierce capacitors at 32.3 um,
varactors in the row form), four passes: +16.27 ps at the lo end (vtune at a quarter of the supply,
lock range 146.2 MHz, null 48.4 MHz above its centre) and +5.23 ps at the hi end (114.2 MHz), edges
bracketed to 5.6 MHz. ff's lo end misses the 8 ps by twice. tt and ss were read on the cells before
the cut, so the three corners are not yet on one set of cells. Not mended.

## Pump bench on the extracted ilfd (benches/pump.py, cp)

### The bench's symmetric tanks read the detector's slope low (benches/pump.py, partly mended)
The pump bench forced both tanks as symmetric sinusoids from the model bench's tank_mean_v and amp_v.
On the extracted ilfd (make pump at each corner, before be225e3) the held sample's peak read 402.8 /
178.7 mV at tt / ss against the model's fit of 431.2 / 211.6 mV, so the gain row at ss read 15% low.
Cause: the model's forced decks drive drain and gate with the core's own phasors, whose peaks differ
(0.202 / 0.167 V at tt) and whose gate lags the drain 145 to 153 deg, not 180, and the detector
samples their weighted crossing. Fix: the bench forces the same phasors (TANKS in benches/pump.py,
copied from the model bench's forced decks at c62a7ff). The peak now reads 406.3 / 195.3 / 521.2 mV
against 431.2 / 211.6 / 524.9 mV at tt / ss / ff; what makes the rest of the difference is not found.

### The pump's gain at ss fell below its band (cp)
With the bands restated from the model bench on the extracted ilfd (7.40 to 17.41, 5.93 to 12.62 and
9.46 to 21.56 uA/deg at tt / ss / ff), the bench (make pump PUMP_CORNER=ss at be225e3) read 4.96 to
5.70 uA/deg at ss over the taps and the preset, both chop states; tt (12.74 to 13.65) and ff (19.92 to
20.78) lay inside. Scaling the pump could not mend it, since ss needed about 20% more at its worst tap
while ff had 3.7% to spare. There were two causes. The tails were mirrored from the bias current,
which holds within 5% over the corners (28.8 / 29.2 / 30.1 uA at ss / tt / ff), while the pair's gm/I
falls from 17 at -40 C to 12 at 125 C, so gm at the preset read 836 / 963 / 1142 uS where the
detector's slope at ss is 0.37 of ff's. And at 1.71 V the 1:3.4 output mirrors (l=2, 50 uA standing)
left saturation at the taps, so gm fell to 763 / 728 uS at the lower / upper tap. Fix: attempt 3 below,
which make pump at c591286 (schematic pump, extracted ilfd) reads at 6.55 to 7.04 uA/deg at ss, 13.99
to 14.75 at tt and 16.88 to 17.66 at ff, with the offset at 0.706 / 0.342 / 0.341 deg (ss / tt / ff).
The gm and current figures of the attempts come from scratch dc sweeps and operating points of the
deck benches/pump.py writes for the pump, on db0de22's cells with each change, schematic.

### Attempt 1: the pair degenerated by xhigh_po (cp, not kept)
The kit's xhigh_po body carries a tc1 near -2.5e-3 a kelvin, which would lower a resistor-set gm's
resistor at 125 C. The pair's degeneration went to xhigh_po (0.35 um wide, 1 to 1.5 um long), with
tails three times as large and the bleed taking most of their current. At 1.5 um the sweeps (input
common level 0.9 V) read 530 / 547 / 587 uS at the preset at ss / tt / ff, about half the gm needed,
with the tails at ss in triode (0.20 V across them against 0.23 V to saturate). Cause: ngspice gives
the kit's behavioural body resistor no temperature coefficient, so a 0.35 x 1 um xhigh_po reads
8.19 / 7.16 / 6.09 kohm at ss / tt / ff (high_po 2.24 / 1.96 / 1.71 kohm). Every resistor of the kit
is largest at ss, so a gm set by a resistor falls there, to about 0.75 of ff's.

### Attempt 2: tails from an lvt diode, bleed following the tails (cp, not kept)
The pump's own bias diode became an lvt device while the tails stayed standard-threshold, so the tails'
current rose with temperature (16.4 / 12.1 / 8.5 uA at ss / tt / ff), and the bleed, mirrored from the
same diode, took three quarters of it. With 1:5.5 mirrors at l=1 the sweeps (at the bench's common
levels and the detector slopes of the earlier runs) read 6.55 to 6.94 / 13.62 to 14.28 / 15.71 to
16.53 uA/deg at ss / tt / ff. Not kept: the mirrors' standing current followed the tails down to 1.8 uA
at ff, so gm halved at +-40 mV of input there, and the model bench's line over +-50 mV
(benches/fits.py) read gm 6% / 13.5% / 23% under the small-signal value at ss / tt / ff.

### Attempt 3: the mirrors at a fixed standing current (cp, kept)
The bleed supplies a full copy of each tail's current, and a sink from the bias current draws about
6 uA from each drain, so the mirrors stand at 6 uA at every corner while the tails move 2:1. The
outputs are 1:5 at l=1 on 3 um fingers (27 to 29 uA standing); gm falls 3% at the lower tap and 7% at
the upper tap at ss. make pump at c591286: 6.55 to 7.04 / 13.99 to 14.75 / 16.88 to 17.66 uA/deg at
ss / tt / ff. gm halves at +-70 to 80 mV (+-90 to 140 mV before), the current limits at 86 to 131 uA
(143 to 152 uA before), and the model's line over +-50 mV reads within 3% of the small-signal gm. The
scratch ac run reaches -3 dB at 32 / 40 / 50 MHz (20 / 22 / 25 MHz before). Output switches of twice
the width gained 2% of gm at ss and doubled the frozen leakage (21 against 10 nA at ss, lower tap), so
they were not taken. Moving each device's threshold by 1 mV in the sweeps and weighting all of them by
one Pelgrom coefficient gives an offset spread at ss 6% larger than before (0.312 against 0.295 deg
for 5 mV um), beside a nominal upper-tap offset that halved (0.706 against 1.329 deg); the mismatch run
(pump_offset_mismatch) was not made. Halving the output mirrors' w at 20 fingers gives 1.5 um fingers
that carry more current a micron, and the sweeps read 7.72 to 8.14 uA/deg at tt, inside the band, so
the planted fault (tests/faults/pump_mirror_half.patch) drops 10 of the 20 fingers: make pump at tt
on c591286 with the patch applied reads 7.11 to 7.47 uA/deg, below the band's 7.40 at both taps.

### Every ss mismatch sample stopped in the settle check (benches/pump.py, fixed)
In the whole run at 3ea0195 all 8 ss samples of pump_offset_mismatch stopped in the bench's settle
check: the held sample moved up to +64.4 / -73.5 mV over the last 4 ns (sample 1 +46.3 / -47.8 / +40.5 /
-37.2 mV at the four phases, peak 138.3 mV) against 1% of the peak, where without mismatch it moved
1.3 mV. The bench's two decks for sample 1 at db0de22, run again with the receiver's outputs and the
detector's inner nodes saved, gave the same four moves and peak. Runs of the same decks to 80 ns
outside signoff (without its spiceinit, whose ngbehavior=hsa draws other mismatch) showed the rest.
All on the extracted ilfd with the schematic detector, receiver and pump.

- The operating point is taken with the input still. There the mismatched receiver sits on its own
  offset times its dc gain, +361.6 and -365.8 mV differential in the two copies of a deck at sample 1,
  where its running means are +203.4 and -217.0 mV. The replica's pair in the detector is ac-coupled to
  the receiver through 300 kohm, so its gates started 83 and 74 mV apart and were still 7.8 and 7.5 mV
  apart from 30 to 34 ns. In the 80 ns runs the gates settled with about 12 ns and the held sample with
  a longer tail (still -2.2 / +1.3 mV a 4 ns window at 76 ns). Without mismatch the receiver's operating
  point equals its running mean and nothing moves. The detector's bias (vb), the slicer's gates, the
  order latch and the bias cell settle within a few ns with mismatch or without.
- The alternate signs were not periodic in the tanks. The copy in the first place of either deck drew
  the same mismatch (both receivers at +361.6 mV), as did the copy in the second, so the signs followed
  the place. The bench therefore fitted two detectors, and each place's own offset went into the fit's
  residual (152.4 mV on the 138.3 mV peak at sample 1), so the fit check would have stopped the samples
  next.
- The gain stage's common level starts near 1 V at the operating point and settles to 0.64 V with
  about 5 ns. Under mismatch the sample sits on an offset as large as its peak, so with the replica's
  gates held (below) the sample still moved up to 13.4 mV from 30 to 34 ns in the 80 ns runs' draw.

Fix, all in the bench (cells unchanged): one copy runs the four phases in turn through alterparam and
reset, two decks of one netlist side by side, and the run fails unless all four start from one
operating point within 1 uV; a conductance of 50 uS from each gate of the replica's pair to the
detector's bias holds them for the first 10 ns and lets go over about 4 ns; the window moves to 46 to
50 ns. The check is unchanged (1% of the peak over the last 4 ns). A sample costs 5.5 to 6.4 CPU
minutes on this machine, where the 34 ns runs of two copies took about 5.0.

signoff sim signoff/malquad.toml pump --corner ss --samples 8 at bfa78b6 (MALQUAD_JOBS=1, -j 2) reads:

| run | offset_deg_worst | worst at | peak A (mV) | c0 (mV) | residual (mV) | move (mV) | 1% of A (mV) |
|---|---|---|---|---|---|---|---|
| ss | 1.335 | chop1_high | 195.6 | 12.4 | 0.64 | 0.104 | 1.96 |
| sample 1 | 2.696 | chop1_high | 137.5 | -44.5 | 4.37 | 0.158 | 1.37 |
| sample 2 | 1.438 | chop0_high | 196.8 | -77.3 | 5.48 | 0.576 | 1.97 |
| sample 3 | 1.650 | chop0_high | 161.3 | 109.1 | 1.15 | -0.227 | 1.61 |
| sample 4 | 1.232 | chop1_high | 202.6 | -121.9 | 5.35 | 0.533 | 2.03 |
| sample 5 | 1.824 | chop1_high | 181.4 | 61.5 | 1.66 | 0.678 | 1.81 |
| sample 6 | 1.547 | chop1_high | 187.4 | 92.4 | 2.36 | 1.247 | 1.87 |
| sample 7 | 2.186 | chop1_high | 186.1 | -154.8 | 5.51 | -0.435 | 1.86 |
| sample 8 | 1.466 | chop0_high | 188.2 | -11.4 | 1.42 | 0.660 | 1.88 |

Every sample now settles and fits. Seven of eight miss 1.43 deg (pump_offset_mismatch, open). The worst
is at the upper tap in every sample, where the nominal pump's offset current (-6.63 uA at ss) already
takes 1.33 deg of the 1.43, and sample 1's detector peak is 30% below the nominal. Without mismatch the
figures hold (signoff sim signoff/malquad.toml pump --corner tt,ss at bfa78b6): pump_offset 0.333 /
1.335 deg at tt / ss (0.336 / 1.329 before), gain 12.80 to 13.71 uA/deg at tt and 4.97 to 5.71 at ss
(12.74 to 13.65 and 4.96 to 5.70 before), peak 408.2 / 195.6 mV. At ff (the same command with
--corner ff --samples 0) pump_offset reads 0.202 deg (0.203 before), gain 19.93 to 20.80 uA/deg
(19.92 to 20.78 before), peak 521.6 mV.

Two findings stand beyond the bench. In the product the same step returns whenever the forwarded clock
stops and restarts, so under mismatch the detector's sample is wrong for tens of nanoseconds after a
gap; what the logic does in that time has not been checked. And the detector's own offset under
mismatch is comparable to its peak (c0 from -154.8 to +109.1 mV against A of 137.5 to 202.6 mV), so
the loop's null lies where the slope is 2 sqrt(A^2 - c0^2) pi/180, below the 2 A pi/180 that the row
refers the pump's offset through (0.56 of it at sample 7), or there is no null where c0 passes A. The
receiver's running mean under mismatch (about +-200 mV differential at sample 1) is one candidate for
that offset, not traced here. That matches the closed loop's runs to a rail (loop_null_mismatch) and is
not mended here.

### The pump's offset under the ss mismatch run passed 1.43 deg (cp, fixed)
signoff sim signoff/malquad.toml pump --corner ss --samples 8 at 2fc890d read pump_offset_mismatch
0.561 to 1.859 deg, four of eight samples over 1.43, with the nominal ss point at 0.707 deg. The
offset had three parts. Without mismatch the pump gave +0.78 / -1.21 / -4.64 uA at the lower tap,
the preset and the upper tap. The fall of 3.4 uA from the preset to the upper tap came mostly from
the output conductance of the l=1 lvt output pfets: standard-threshold pfets of the same size give
0.8 uA (table below). Under mismatch a part that changes sign with chop (pair, separate tails, bleed and sinks, all
ahead of the chop switches) reached 4.7 uA, and a part that does not (the output mirrors) about
1.9 uA. The kit's threshold spreads are 3.4 / 5.5 / 5.9 / 10.9 mV um for nfet_01v8, its lvt,
pfet_01v8 and its lvt, so the lvt output mirrors were the worst devices per area, and the separate
tails carried the full tail mismatch into the differential current.

The attempts were judged on scratch dc sweeps of the deck benches/pump.py writes for the pump, with
signoff's ss header at seeds 1 to 8, the sample's common level of 0.86 V and the detector slopes of
the 2fc890d run (schematic pump). On the 2fc890d cell these sweeps reproduce that run's offset
currents within 0.2 uA and its figures within 0.03 deg. Worst of the eight samples:

| change, each on the row before unless noted | nominal ss, lower / preset / upper tap | worst of 8 | kept |
|---|---|---|---|
| 2fc890d | +0.78 / -1.20 / -4.63 uA | 1.854 deg | |
| one tail, two 0.69 x 0.35 um resistors from the sources to it | +0.76 / -1.20 / -4.57 uA | 1.887 deg | yes |
| output mirrors standard-threshold | +1.06 / -0.41 / -1.21 uA | 1.359 deg | yes |
| resistors 1.41 x 1.73 um (same value) | +1.06 / -0.41 / -1.21 uA | 0.990 deg | yes |
| sinks 4.5 um wide (from 3.5), 3c9863a | +1.65 / -0.43 / -1.64 uA | 1.217 deg | yes |
| pair standard-threshold (on the third row) | +0.56 / -0.33 / -0.79 uA | 0.690 deg | no |
| pair 24 / 32 um wide (on the fourth row) | +1.13 / -0.41 / -1.26 uA (24 um) | 0.900 / 0.846 deg | no |
| bleed, sinks, both at four times the area (on the fifth row) | +1.92 / -0.36 / -1.82 uA (bleed) | 1.272 / 1.279 / 1.336 deg | no |
| lvt mirrors kept, 1.41 um resistors, up output at 22 fingers to centre the taps (on the second row) | +3.30 / +1.31 / -2.40 uA | 1.404 deg | no |

The common tail makes each resistor carry half the tail, so the resistors' own mismatch became an
offset. At 0.69 um wide the worst sample did not improve, and at 1.41 x 1.73 um the resistors' sigma
is about 0.4 of that (the kit's head and body coefficients). The standard-threshold mirrors hold the drains near 0.71 V (lvt 1.21 V at ss),
and there the bleed's l=2 pfets give a little more current than the pair draws, so with 3.5 um sinks
the mirrors stood at 4.7 uA at ss against 5.2 uA, gm halved at +-55 mV of input (+-75 mV before) and
the response reached -3 dB at 25 MHz (30 MHz before, ac sweeps of the same deck). The 4.5 um sinks
bring the standing current to 6.5 / 7.1 / 7.6 uA at ss / tt / ff, gm halves at +-70 / 75 / 90 mV
and the response reaches -3 dB at 32 / 38 / 48 MHz (30 / 38 / 48 before), at the price of the
larger output current's share of the taps' offset. A standard-threshold pair left the tail in
triode at ss when the common level falls to 0.78 V, where the tt and ff samples sit (gm 315 uS
against 943 uS with the lvt pair), so it was not taken. A wider pair loads the detector's gain stage
(32 um moved its pole from 30 to 18 MHz), which this bench does not judge, so it was not taken
either. On the third row's cell, with the bleed and the sinks at sixteen times the area, the
chopped part of sample 1 stayed at -5.0 uA against -4.8, and with the pair at sixteen times it fell
to -3.3 uA, so the pair's own threshold spread (1.9 mV sigma between the two) is now the largest
share.

signoff sim signoff/malquad.toml pump --corner ss --samples 8 -j 3 at 3c9863a (MALQUAD_JOBS=1,
schematic pump, extracted ilfd, 51.6 CPU minutes for the nine points) reads pump_offset_mismatch
0.410 to 1.221 deg, all eight under 1.43:

| run | slope (mV/deg) | chop 0, lower / upper tap (uA) | chop 1, lower / upper tap (uA) | offset_deg_worst | worst at |
|---|---|---|---|---|---|
| ss | 6.83 | +1.65 / -1.64 | +1.65 / -1.64 | 0.249 | chop0_low |
| sample 1 | 4.71 | -1.91 / -5.14 | +4.47 / +1.32 | 1.073 | chop0_high |
| sample 2 | 6.75 | -0.23 / -3.64 | +2.55 / -0.82 | 0.551 | chop0_high |
| sample 3 | 4.99 | -1.64 / -4.55 | +0.90 / -1.98 | 0.952 | chop0_high |
| sample 4 | 6.77 | +3.96 / +1.03 | -1.81 / -4.81 | 0.738 | chop1_high |
| sample 5 | 5.39 | -2.66 / -6.37 | +3.69 / +0.07 | 1.221 | chop0_high |
| sample 6 | 5.84 | +2.11 / -1.27 | -0.68 / -4.09 | 0.707 | chop1_high |
| sample 7 | 5.66 | +1.29 / -2.32 | +1.26 / -2.35 | 0.410 | chop1_high |
| sample 8 | 6.93 | +6.68 / +3.32 | -0.33 / -3.76 | 1.051 | chop0_low |

The detector's slopes moved by up to 6% from the 2fc890d run's under the same seeds (sample 1 4.71
against 4.54, sample 4 6.77 against 6.39), with the detector unchanged; the draws follow the deck's
device list, which the pump's changes alter, and this was not traced further. Without mismatch
(signoff sim signoff/malquad.toml pump --corner C --samples 0 -j 1 at 3c9863a, 5.44 / 5.48 / 5.72
CPU minutes) pump_offset reads 0.249 / 0.123 / 0.132 deg at ss / tt / ff (0.707 / 0.342 / 0.341
before) and the gain 6.65 to 6.87, 14.20 to 14.57 and 17.00 to 17.43 uA/deg (6.55 to 7.04, 13.99 to
14.75 and 16.88 to 17.66 before), inside 5.93 to 12.62, 7.40 to 17.41 and 9.46 to 21.56. The gain in
the mismatch samples falls to 4.71 uA/deg (sample 3) with the detector's slope; the gain row is not
judged under mismatch. With tests/faults/pump_mirror_half.patch applied (its context lines follow
the new mirrors), signoff sim signoff/malquad.toml pump --corner tt --samples 0 at 3c9863a reads the
gain at 7.15 to 7.34 uA/deg, all below the band's 7.40 (5.77 CPU minutes). The model, tune and loop
benches were not run on this pump.

## Logic bench on the fits of the extracted ilfd (tests/logic)

### relock_flips_one_core flips both cores (test case, listed miss)
With tests/cases/model_tt.json fitted on the extracted ilfd at tt (code 5), the case's 20 ns gap,
which it takes to be too short for the cores to drift apart, lets core A turn about 84 deg of output:
after the trims A sits 11.7 MHz and B 2.9 MHz from half the input. On the input's return A falls to
its other lock point as well, both cores flip, the lock returns in 8 ns and swap_q stays, so the case's
assertion on swap_q fails. The model bench's 108 return cases on the same fits relock every case that
flips one core in 62 ns with swap_q following. The case is a listed miss (tests/logic/misses.txt,
logic_relock_flip_case); it needs a return that flips one core on these fits.

## Whole run on the extracted ilfd (signoff/malquad.toml)

### The detuned tune deck read a raw file its deck no longer writes (benches/loop.py, fixed)
After the loop deck was split into a phase run and a frequency run, loop_deck names its raw file after
the step (loop_phase.raw), but tune_decks still read loop.raw, so the loop bench stopped at every
corner in the whole run at db6b52b and no loop row had a figure. Cause: the two changes met in a merge
that no run exercised. Fix: tune_decks reads loop_phase.raw.

### Core A at ss under mismatch still pulls in at 50 ns in the buffer bench (benches/buffer.sp, fixed)
In the whole run at db6b52b, samples 1 to 5 of the buffer bench at ss drifted 3.1 to 5.4 deg over ten
periods at 50 ns and gave no duty. A 90 ns copy of sample 3 read -22.0 / -4.0 / -1.1 / -0.7 / -0.4 deg
at 40 / 50 / 60 / 70 / 90 ns: a slow pull-in, since vtune sits on the preset with no loop, not a lost
lock. Fix: the deck runs 70 ns; in the whole run at 3ea0195 every sample holds (largest drift 2.44 deg)
and the duty reads 48.31 to 51.39%.

### tune_sign reads -1 at ff: the detector's null lies beyond the preset (spd, open)
In the whole run at 3ea0195 the lock trials at ff put the preset +11.06 MHz from zero detuning, and from
the preset vtune moves -31.64 mV, away from it, while the deck aimed 10 MHz to the other side moves
+23.63 mV, toward it. The search's aim misses by +6.11 MHz at ff (the pull there is 12.36 MHz against
PULL's one count), so the loop starts farther off the middle than at tt and ss.

The reading is right: at ff the detector's null lies about 14 MHz above the lock range's middle, beyond
the preset, so the loop drives vtune away from zero detuning. The runs were copies of the loop bench's
decks kept from the whole run at db6b52b, whose cells, header and decks are those of 3ea0195 and
db0de22 (extracted ilfd; at ff code 10, preset 0.9452 V, Kv -63.12 MHz/V), run with ngspice -b and
the sign-off's .spiceinit.

- Open loop at the preset. The lock trial deck with the pump added, its output into vtune held at the
  preset through a sensing source, and core B kicked a quarter period after A as in the loop deck, ran
  60 ns and was read over 56 to 60 ns. At 1950.00 MHz (the preset, +11.06 MHz from the trials' middle)
  the pump sinks 14.9 uA with the sample at -12.9 mV. At 1945.06 MHz (+16.00 MHz) it sources 10.2 uA
  at +9.2 mV. The pump's zero lies at 1947.07 MHz, +14.0 MHz from the middle and 2.9 MHz beyond the
  preset, about 4.7 deg of output or 6.7 ps of input by the averaged equation. That is inside
  spd_null's 8 ps, in line with +5.23 to +16.27 ps on the schematic at ff (6.9 and 7.1 CPU minutes).
- The trials' middle. The trials at 1855.4 and 1863.4 MHz slip whole cycles within 40 ns. The two
  trials just beyond the edges, run for 100 ns in place of 40, still slip about once in 40 to 50 ns
  (1871.445 and 2050.68 MHz, 8.9 and 8.8 CPU minutes), so each edge stays inside its 8 MHz bracket.
  Reversing the reading would need a middle 11 MHz lower.
- The tune window. The detector's sample starts at -87.5 mV at 8 ns and settles to -8.4 mV by 30 ns,
  and it is still -24.3 mV when the preset is released at 15 ns. The pump runs during the preset too
  and pulls the bias cell's vd_rep, and vtune with it, from 0.9452 to 0.909 V by 12 ns. Most of the
  -31.64 mV is this start-up. The settled drive (14.9 uA on about 29 pF) would move vtune about 12 mV
  over the same 24 ns, in the same direction. The preset deck run on to 200 ns (about 45 CPU
  minutes) and the detuned deck to 150 ns (about 37) had not settled, since the varactors follow
  vtune through the slices' resistors. The preset deck's vtune turned at 0.8629 V (110 ns) and reached
  0.8725 V at 200 ns, still rising 0.16 mV/ns, and the detuned deck's peaked at 1.087 V (140 ns). The open-loop
  null puts them at 0.899 and 1.057 V. The first lies below the preset (0.9452 V), away from every
  reading of zero detuning (1.120 V by the trials, 1.057 V by the model's middle, 0.937 V where the
  injection-off frequency meets the target). The second lies between the preset and that deck's own
  zero detuning (1.279 V by the trials).
- The model (the same fit, +7.06 MHz at the preset, lock point 1.91 deg) moves vtune +0.21 mV over
  the window and settles 1.8 mV above the preset. It puts the null at the preset, about 3 MHz below
  where the transistors put it, which is enough to reverse the sign at this preset.

The same open-loop reading at tt and ss (the decks of that run, codes 5 and 1, two inputs each, 7.4 and
6.4 CPU minutes a corner) puts the null at -0.9 MHz from the middle at tt (pump +4.5 uA at the middle,
+46.5 uA at +8.00 MHz) and at about +8.2 MHz at ss (-22.0 uA at the preset, +1.97 MHz, and -50.2 uA at
-6.00 MHz, so that zero is extrapolated). In degrees of input by the averaged equation that is -0.8 at
tt, +10.9 at ss and +9.4 at ff, all inside the 8 ps, but ss and ff lie about 10 deg above tt. At ss
the preset's +1.97 MHz is too small to read, so the row there rests on the detuned deck alone.

Attempt, the replica's load at 3.1 fF in place of 7.1 fF (MIM 1.1 um, two inputs a corner, 5.8, 4.9
and 10.5 CPU minutes at tt, ss and ff): the null moved up at every corner, to +4.4 MHz at tt, about +12.0 MHz at ss and
+20.9 MHz at ff, so each femtofarad moves it down by 1.3, 1.0 and 1.7 MHz (about 1.2 deg of input)
at tt, ss and ff alike. The row needs ff's null below its preset's +11.06 MHz and tt's above its
preset's -4.20 MHz, which a fixed load meets only between about 8.8 and 9.6 fF, with under 1 MHz in
hand at either end. The load was left at 7.1 fF.

Cause: the null sits about 14 MHz above the middle at ff, and the search's aim error leaves the preset
between the two. Not mended. The fix belongs in the replica path of cells/spd.spice (E2): ss and ff
need about 10 deg of input more lag on the replica than tt, and a load that moves every corner alike
cannot give it.
A replica that copies the path it stands for, one finger of inj_gm's switch biased from the same
tank-mean replica and driven through the same 510 fF coupling, would follow the switch's threshold
and overdrive across corners. Load bits set by the logic from the kept bank code (1, 5 and 10 at ss,
tt and ff) would be the fallback. Neither was tried.

Scratch decks run without the sign-off's .spiceinit (no ngbehavior=hsa) failed source stepping and
reached another operating point, with the tanks' mean 35 mV lower and core A 11 deg away at the same
input, so their figures were discarded.

### Attempt: a quarter of the injection path as the detector's replica (spd, not kept)
The replica's spd_cml took its input from a copy of core A's injection path in place of rx itself:
a quarter of inj_gm on each side (130 fF coupling, 24 um series PMOS cut to 6 um and held on, the two
xhigh_po resistors at four times inj_gm's length, three of the switch's twelve fingers with drain and
source on the tank's mean), biased by its own copy of inj_gm's replica (the same PMOS mirror and
resistor into a diode finger on a mean node tapped from d_a and g_a through 50 kohm, the diode's current
drawn back out). Core B carried the same taps. The 7.1 fF on the replica's outputs was removed.

The probes were the open-loop decks of the entry above (tt code 5, ss code 1, ff code 10, vtune held at
the preset, pump into it through a sensing source, 60 ns, read over 56 to 60 ns, ngspice -b with the
sign-off's .spiceinit), with cells/spd.spice and cells/cp.spice of e9850a9 put in place of the cells of
db6b52b. The extracted ilfd is unchanged between the two. Detuning is from the trials' middle.

| corner | input | pump | null | CPU |
|---|---|---|---|---|
| tt | 0.00 / -12.00 MHz | +77.7 / +50.0 uA | -33.7 MHz, extrapolated | 2.7, 2.6 min |
| ss | 0.00 / -8.00 MHz | +31.2 / -2.5 uA | -7.4 MHz | 2.9, 3.3 min |
| ff | 0.00 / +11.06 MHz | +62.0 / +75.1 uA | none inside the lock range on the line | 6.2, 5.5 min |

The copy's gate lags rx by 26.9 deg of input at tt and 30.9 at ss, and the data reaches the replica's
stage at 0.66 of rx's swing, so the replica's output lags rx 17 deg more than the kept replica's at tt
and the detector's slope falls to 2.3 uA/MHz at tt and 1.2 at ff. Against the kept detector with the
same pump (next entry) every null moved down, by 33 MHz at tt and 15 MHz at ss, and no fixed load
takes that back at both. Not kept.

### The lock range's middle keeps one phase to rx at every corner (spd, finding)
The kept detector with the new pump (c591286) was probed the same way, two inputs a corner (2.3 and
2.4 CPU minutes at tt, 2.3 and 2.3 at ss, 4.3 and 4.5 at ff). Its null lies at -0.7 MHz at tt (+3.9
uA at the middle, +47.7 uA at +8.00 MHz), +8.0 MHz at ss (-36.4 uA at the middle, +9.3 uA at +10.00
MHz) and +14.7 MHz at ff (-58.3 uA at the middle, -14.4 uA at +11.06 MHz, so 3.7 MHz beyond the
points). That is where the old pump put it (-0.9, +8.2 and +14.0 MHz).

The same runs were read for the fundamentals over 56 to 60 ns: core A's tank (d_a less g_a), rx, the
injection switch's gate (inj_gm's x of core A less that of core B), the detector's clock (ckd) and the
replica's output (rep). Phases are in degrees of input, lags positive. The middles come from lock
trials whose edges are bracketed to 8 MHz, so each middle is known to about 4 MHz (3 to 4 deg).

| kept detector | tt | ss | ff |
|---|---|---|---|
| twice the tank's phase less rx's, at the middle | 149.8 | 150.5 | 150.2 |
| the switch's gate behind rx, at the middle | 20.1 | 21.2 | 18.8 |
| the replica's output behind rx, at the middle | 57.7 | 68.7 | 45.8 |
| twice the clock's lag behind the tank less the replica's, at the middle | 138.3 | 149.1 | 135.8 |
| twice the clock's phase less the replica's, at the null (interpolated) | 11.1 | 11.0 | 28.3 |

On the extracted block the middle keeps one tank-to-rx phase, and the switch's drive phase stays
within 1.2 deg of its tt value. The injection path adds no spread, so a replica that copies it cannot
take any out, and the attempt above only added a lag of its own. The spread lies inside the detector:

- At ss the clock path (the slicer's stage and follower, fed by the tanks at 2 GHz) falls 10.8 deg
  behind the data path (the replica's stage at 4 GHz) against tt, while the hold still nulls at the
  same clock-to-data phase as at tt (11.0 against 11.1 deg). The paths' delays account for all of ss's
  offset. rx's swing falls to 229 mV at ss against 308 mV at tt and 364 mV at ff, while the tank's
  stays at 376 to 405 mV, so the two stages see different input slopes at every corner.
- At ff the paths sit 2.5 deg the other way, but the hold nulls 17 deg later in the clock-to-data
  phase than at tt and ss. The clock's hold edge lies 6.8 deg of input further after its fundamental
  at ff (+11.06 MHz) than at tt (the middle): its crossings at ff sit +5.1 deg of output from the
  fundamental on the rise and +13.6 on the fall, against +1.7 and +8.3 at tt. At the null the replica's
  output crosses zero 92, 96 and 100 deg of input after the clock's rising crossing at tt, ss and ff
  (64, 65 and 71 ps, interpolated between each corner's two runs), so the hold samples about a quarter
  of rx's period after the clock's crossing, and that delay, which the data side does not copy, is 7 ps
  longer at ff. Which of the hold's devices sets it is not found.

The fix belongs to the detector's structure: clock and data through the same stage at the same
frequency and slope (the tanks' product at 4 GHz against rx, for instance), so their delays cancel,
and a hold whose sampling edge sits at the clock's fundamental at every corner. Neither was tried.

### Attempt: the replica's stage driven at a lower slope, load trimmed at tt (spd, not kept)
Since ss's offset follows the slicer's stage seeing the tanks at half rx's slope, the replica's stage
took rx through its divider at 0.42 in place of 0.64 (xrep's ws2 2.85 in place of 0.5, 18 fF of shunt),
first with no load on its outputs (a) and then with 8.4 fF on each (b, MIM 1.9 um), the load that a's
tt figure called for at 1.3 MHz a femtofarad. The probes, decks and reading are those of the entries
above, against the kept detector's nulls with the same pump.

| variant | tt | ss | ff |
|---|---|---|---|
| kept (7.1 fF, ws2 0.5) | -0.7 MHz | +8.0 MHz | +14.7 MHz |
| a, no load: pump at the middle | -52.0 uA, about +9.5 MHz | -56.3 uA, about +12.3 MHz | -74.4 uA, and -56.8 uA at +11.06 MHz, about +25 MHz |
| b, 8.4 fF: pump at two inputs | +5.2 / +38.3 uA at 0 / +8.00 MHz | -21.6 / +2.5 uA at 0 / +8.00 MHz | -3.0 / +34.3 uA at +11.06 / +22.00 MHz |
| b, null | -1.3 MHz | +7.2 MHz | +11.9 MHz |
| CPU, a and b | 2.9; 2.5, 3.0 min | 2.9; 2.7, 2.7 min | 5.3, 5.4; 5.2, 5.6 min |

a's figures at a single input are read through the kept detector's slope (5.5, 4.6 and 4.0 uA/MHz).
Without the load a moved the nulls up by about 10 MHz at tt, 4 at ss and 11 at ff, so ss gained
about 4 deg of input on tt. The load moved ss back by only 0.6 MHz a femtofarad against 1.3 at
tt and 1.6 at ff, and b leaves ff 13.2 MHz and ss 8.4 MHz above tt, against 15.4 and 8.7 with the kept
detector. ff's null stays 0.9 MHz above its preset, so tune_sign would still read -1 there. The
replica's output still lags rx by 48.6, 57.4 and 39.2 deg at tt, ss and ff in a: the smaller drive
did not slow the stage as the slicer's is slowed, while the detector's sample at the null moves with
the data's swing (193, 122 and 236 mV at the replica's output in a, against 227, 152 and 267 mV
kept). Not kept: no fixed replica of this form meets the 3 MHz at all three corners.

### The run's length with both configurations side by side (loop_runtime, open)
signoff/ilfd.toml's six core points took 13.5 minutes alone ahead of malquad's run, with two cores
idle. Running both configurations side by side (make signoff) gave 5349 s for the whole of .ci/run at
3ea0195, still over 70 minutes: the loop bench at ff starts about 30 minutes in, as signoff's 20th
point, and runs about 50 minutes on shared cores. Not mended further.

### The run's length with KLU in every transient deck (loop_runtime, open)
With `.options klu pivrel=1e-8` in every transient deck (KLU stopping the extracted decks at their
first time points is mended in its own note), the whole of .ci/run on a clean clone of 8c13407 with an
empty HOME took 4549 s against 5349 s on Sparse: malquad's spec check 4322 s and its faults 198 s. The
loop bench at ff printed 7.20 + 10.49 + 21.99 + 21.32 = 61.0 CPU minutes against 88.3, but still
starts as the 20th point, and the machine ran under a load of 9 to 14 while ilfd's configuration ran
beside it, so the core points took 18 to 19 minutes of wall for about 8 to 11 of CPU. The same loop
bench alone on a quieter machine printed 36.7 CPU minutes. 70 minutes now needs about 6 minutes
less: fewer CPU minutes in the core and buffer points ahead of the loop bench, or in the loop bench
at ff itself (its lock trials and step runs). Not mended further.

## Relock of a flipped core (rtl/malquad_logic.sv)

### A core that flipped waited 62 ns for the order read (malquad_logic, fixed)
swap_q was set by the sequencer after the order had passed ck_ok's and the order's synchronisers and
three equal samples, seven REFCLK edges from the first that samples ck_ok high. Every return that
flipped one core therefore relocked 1 ns after a 61 ns read, at every corner, while the cores pulled in
within 14 ns. The lock run on the logic of 50f294e (`python3 benches/logic.py lock --params
tests/cases/model_tt.json --f-in 4e9`, 0.9 CPU minutes) read 6 / 62 / 6 ns for the cases that flipped
no core, one and both at tt. The one-flip case there had pulled in at 2 ns, and the order read ended at
61 ns and the swap at 62 ns. The model bench on the extracted ilfd at 50f294e (`signoff sim
signoff/malquad.toml model --corner C -j 1`) read 14 / 62 / 14 ns at ss (4.13 + 5.81 CPU minutes) and
4 / 62 / 4 ns at ff (6.53 + 9.36 CPU minutes).

Fix: once the order has been accepted, swap_q is the inverse of the order latch's output through two
gates in the logic, gated by ck_ok and a flag registered from the state, and the filtered read only
confirms it (doc/design.md, Relock). The model's order output now follows the phases after the latch's
latency. On the same fits the lock run reads 6 / 8 / 6 ns at tt (0.9 CPU minutes), 14 / 12 / 14 ns at
ss (1.1 CPU minutes) and 4 / 4 / 4 ns at ff (0.9 CPU minutes). The pull-in sets each group at tt and
ss, and at ff the one-flip group is set by the swap, after ck_ok's and the latch's latencies. The order
read still takes 61 ns and now only delays the flipped flag, the trims and the lock output. The model
bench at tt on this logic (`signoff sim signoff/malquad.toml model --corner tt -j 1`, 5.23 + 9.27 CPU
minutes, its own fits on the extracted ilfd) prints relock 8 ns, met, and relock_stretch 8 ns, met,
with the groups at 6 / 8 / 6 ns. At ss it prints 14 ns for both rows, with the groups at 14 / 12 / 14 ns
(5.93 + 8.06 CPU minutes), and at ff 4 ns, with 4 / 4 / 4 ns (7.13 + 9.99 CPU minutes).

The order read and the swap in div's domain were not tried. div is the output divided by 32, about
62 MHz, so three samples there take longer than in REFCLK's, and div follows core B while the latch
switches on core A's crossings, so a synchroniser would still be needed. The swap at CML level in
cml2cmos, from the latch's CML pair, was not tried either. It needs transistor runs of cml2cmos and the
top, and with the swap at CMOS level the pull-in already sets the relock at tt and ss in the model.

### relock_flips_one_core kept as a miss beside a case with a chosen return (tests/logic)
relock_flips_one_core stays a listed miss. relock_flips_core_b returns both cores at the phases they
left with, the gap's drift undone, with A 40 deg from its lock point and B 150 deg, so B alone flips
whatever the cores drift in the gap. On tests/cases/model_tt.json it flips one core, with the pull-in at 2 ns, the swap at
4 ns and the order read at 61 ns. The whole logic bench (`python3 benches/logic.py`, 2.7 CPU minutes)
passed every other case, with reset_unknowns 0.

## Pump recovery after a large error (cells/cp.spice, benches/pump.py)

### A starved mirror's return after a large error (pump_recovery, open)
The pump bench's step deck (benches/pump.py, `signoff sim signoff/malquad.toml pump --corner C
--samples 0` at 673e775, the pump of 3c9863a) read the slowest output mirror back within 10% of its
standing current 42.8, 43.3 and 39.3 ns after the return at tt, ss and ff. The step itself costs 0.17,
0.07 and 0.40 CPU minutes of the 6.0 to 7.1 a point.

Cause: with the pair's input at +-0.4 V one side carries less than its bleed supplies, so its mirror
turns off, and the bleed's surplus charges that drain and the mirror's gates to within 0.1 V of VDD.
After the return only the 7 uA standing current pulls them back, and the mirror that stayed on settles
meanwhile with its own 4 ns time constant. Until both are back the pump drives C1 with about one
mirror's standing current in the error's sign.

Fix kept (d17db4a): an lvt pfet clamp from each pair drain to ground, its gate one lvt Vgs below a copy
of the mirror's diode at 0.9 uA, body on VDD. The same runs read 21.9, 25.5 and 16.8 ns, gm at the
preset 1005 / 982 / 949 uS against 1022 / 1006 / 960 uS and the offset 0.126 / 0.260 / 0.134 deg
against 0.123 / 0.249 / 0.132. The row's 13 ns is still missed at every corner.

Attempts in scratch runs of the bench's step and pump decks on cp alone with the bias cell (tt from the
sign-off's header, ss and ff from the same header on the kit's ss and ff files, common level 0.79 to
0.80 V, 0.1 to 0.45 CPU minutes a run):

| variant | clamp | rest leak, ss | gm at the preset, ss | recovery tt / ss / ff |
|---|---|---|---|---|
| none | | | 984 uS | 42.8 / 46.5 / 39.2 ns |
| kept | 2 um, body on VDD | 0.10 uA | 951 uS | 21.9 / 26.5 / 16.7 ns |
| four times the width | 8 um | 0.38 uA | 876 uS | 15.9 / 18.0 / not run |
| on the mirror side of the chop switches | 8 um | 0.32 uA at tt | not run | 14.6 ns at tt |
| the same, copy at 1.4 uA | 8 um | 1.41 uA | not run | 13.2 / 12.6 / 11.8 ns |
| on the mirror side, 16 um | 16 um | 1.23 uA | 764 uS | 11.7 / 13.8 / 10.7 ns |
| body on the clamp's source | 8 um | 1.0 uA at tt | not run | 12.3 ns at tt |
| the same, copy at 1.8 uA | 8 um | 2.9 uA at tt | not run | 8.7 ns at tt |

The clamp's leak at rest is exponential in the margin between the drain's rest and its clamp level,
and its conductance takes the pair's signal from the mirror's diode. The two variants whose gm was
run at ss lost 11% and 22% of it, where the gain band leaves 12% above 5.93 uA/deg, and the faster ones
leak more again. A leak also raises the standing current, which the taps' offset follows. A cascode
between the pair and the mirror with a floor sink under the diode would keep gm, but the diode takes
about 1.1 V of the supply, and the operating points leave the cascode's source only a few tens of mV
between the pair's saturation at ss and the cascode's own at ff, so it was not built or run. The
mirror that stays on needs 7 to 14 ns (ff to ss) on its own, so 13 ns also needs the mirror's own
settling made faster.

Under mismatch (`--corner ss --samples 8`) the kept clamps read the offset 0.376 to 1.348 deg against
1.43, and the slowest mirror 23.7 to 27.1 ns (d17db4a, 64.4 CPU minutes). Without them, through a copy
of the configuration with cp of 673e775, the same command reads 0.410 to 1.221 deg and 41.3 to 47.4 ns
(66.9 CPU minutes). The added devices also moved the detector's draws (its peak at sample 1 went from
135.0 to 123.9 mV), so the offset's margin shrank from 0.21 to 0.08 deg on other samples, and how much
of that the clamps' own leak makes is not separated.

### The detector's null drifts with the corner: a multiplier on fundamentals in place of the hold (spd, not kept)
The slicer and hold nulled where the input's crossing met the clock's, so every delay between a
crossing and a fundamental entered the null, and those delays differ between a tank at 2 GHz and rx at
4 GHz and grow with the corner (the three entries above). The detector at 0c7d61f squares two orthogonal
capacitive sums of the tanks, whose difference is the tanks' second harmonic turned by twice the sums'
angle, passes rx through the squarers' own cell into the same loads, and multiplies the two in a pair
of Gilbert cells with their ports exchanged (doc/design.md at 0c7d61f, Phase detector). Nothing in it keys on a
crossing.

Each variant was first run as a forced deck: the detector alone, with the bias cell, driven by the
tank and rx waveforms of a probe run (eight harmonics of each node over 52 to 60 ns) as periodic
sources, seven or nine copies whose tanks are shifted against rx, 25 ns, vs read over 20 to 25 ns. The
null is given as twice core A's phase less rx's, where the lock range's middle reads 149.8, 150.5 and
150.2 deg at tt, ss and ff (the finding above), and the slope in mV of vs a degree of that phase (the
previous detector read 7.5 mV/deg at tt in the probe below). ngspice's own elapsed time of each
single-threaded run stands for its CPU time.

| variant | null, tt / ss / ff (deg) | slope, tt / ss / ff (mV/deg) | minutes a run |
|---|---|---|---|
| 1: equal sums (MIM 1.26 um), 1.5k squarer loads, 5k multiplier loads, 100 uA tails | 174.3 / 172.6 / 173.3 | 4.97 / 0.91 / 5.20 | 3.0 to 3.2 |
| 1a, 1b: sums at 1.40 / 1.11 and 1.11 / 1.40 um, tt | 152.8, and no null within 30 deg | 4.76 | 1.1, 1.2 |
| 2: 1.42 / 1.09 um, 10k loads, 50 uA tails, followers at lower vgs | 150.3 / 150.2 / 149.0 | 4.95 / 1.26 / 5.17 | 2.1 to 2.3 |
| 3: rx through a limiting pair with a 100 uA tail (not kept) | 144.3 / 146.9 / 139.4 | 5.53 / 1.88 / 5.23 | 1.7 to 2.0 |
| 4a: 2k squarer loads, rx caps 2.0 um, 9k loads | 149.6 / 150.0 / 149.5 | 6.07 / 1.67 / 6.49 | 2.0 to 2.1 |
| 6: 2.5k squarer loads, 9.5k loads | 149.4 / 150.2 / 149.5 | 6.69 / 1.75 / 7.36 | 2.0 to 2.1 |
| 7: multiplier coupling caps 4 um; b ahead of a, tt | 149.6 | 7.43 | 2.1 |

Variant 1 already held the three corners within 1.7 deg of each other, against 11 and 17 deg for the
hold, and the sums' angle then moved every corner alike. The limiting pair of variant 3 put ff 5 deg
from tt: with rx's harmonics the pair's crossings steer its output, the same fault as the hold's. The
forced decks read the null about 1 deg above the probes, since their tank waveforms come from another
variant's run.

The open-loop probes are the lock trials of the loop bench regenerated on this tree (benches/tuning.py
through `signoff sim benches/search.toml search --corner C` for the code, the tanks' mean and the
preset: codes 5 / 1 / 10), with the pump into vtune held at the preset through a sensing source, b
kicked a quarter period after a, 60 ns, read over 56 to 60 ns, ngspice -b with the sign-off's
.spiceinit. Detuning is counted from the middles of the whole run at 8c13407 (1995.80, 2051.97 and
1961.06 MHz of output).

| detector | corner | pump at the detunings | null | minutes |
|---|---|---|---|---|
| previous | tt | +4.81 uA at 0, +48.67 uA at +8 MHz | -0.9 MHz | 2.4, 2.4 |
| 1 | tt / ss / ff | -85.1 / -30.3 / -82.6 uA at 0 | | 3.7, 3.5, 3.7 |
| 4a | tt | +6.03 uA at 0 | | 3.4 |
| 6 | ss / ff | +3.75 / -10.12 uA at 0 | about +2.6 MHz at ff, through the forced slope | 2.7, 4.1 |
| 7 | tt | +7.83 uA at 0, -19.22 uA at -5 MHz | -1.45 MHz | 4.6, 4.7 |
| 7 | ss | +4.36 uA at 0, -12.18 uA at -5 MHz | -1.32 MHz | 4.3, 4.3 |
| 7 | ff | -19.19 uA at 0 | | 5.3 |
| 8 (kept) | tt | +8.47 uA at 0, -15.72 uA at -5 MHz | -1.75 MHz | 3.9, 4.0 |
| 8 (kept) | ss | +3.59 uA at 0, -10.59 uA at -5 MHz | -1.27 MHz | 3.6, 4.0 |
| 8 (kept) | ff | -15.84 uA at 0 | | 4.7 |

Variant 8 is 7 with the squarers' and the quads' lvt devices in one 4 um finger in place of two of
2 um (next entry). The previous detector's probe repeats the entry above's -0.7 MHz within 0.2 MHz.
At ff variant 8 was probed at the middle alone: the pump sinks 15.84 uA there, which tt's slope puts
about 4 MHz below the null, while twice core A's phase less rx's reads 148.0 deg, within 2.2 deg of the
middle's 150.2 deg. ff's middle comes from trials bracketed to 8 MHz, so the two readings do not
decide between them; make spd-null at ff does (below).

### The squarers' 2 um lvt fingers stop make spd-null at ff (spd, in the multiplying detector)
make spd-null NULL_CORNER=ff on variant 7 stopped before its first time point: "Fatal: Pclm = -0.075508
is not positive" for the lvt bin of the quads' 2 um fingers. benches/spd_null.sp takes the kit's
binned corner section, where that bin's ff parameters are out of range, while the sign-off's
continuous header and the probes ran. An op deck of every device size in the cell at ff, -40 C and
1.89 V found no other. The squarers and quads now use one 4 um finger (w=4 nf=1), a bin the previous
detector's cascodes used; variant 8 in the table above is that cell.

### Attempt: the detector's gain at ss (spd, not kept)
The multiplier's output goes as the product of the two amplitudes, so its slope at ss falls to a
quarter to a third of tt's (forced decks above): the tanks' product to 0.73 of tt's, the buffered rx
to 0.58 (rx's swing 0.74), the multiplier itself to 0.78 and the gain stage from 4.86 to 4.01. Three
variants of 4a were run as forced decks at tt and ss, none kept:

| variant | null, tt / ss (deg) | slope, tt / ss (mV/deg) | minutes a run |
|---|---|---|---|
| 4b: the buffer's bias from ib through a PMOS mirror in place of a resistor | 148.8 / 149.9 | 5.93 / 1.66 | 2.2, 2.1 |
| 5a: the squarers' bias current halved, the followers' current halved (h 40 mV higher at ss) | 151.3 / 151.4 | 5.95 / 1.43 | 2.1, 2.0 |
| 5b: the multiplier's pairs degenerated (0.8k between split tails) | 148.9 / 150.1 | 4.27 / 0.95 | 2.0, 2.1 |

None raised ss against tt. The kept variant takes the remaining gain from larger loads and coupling
caps alike at every corner. In the probes of variant 8 the pump's slope reads 4.8 uA/MHz at tt and
2.8 uA/MHz at ss, against 5.5 and 4.6 with the previous detector.

### The detector's gain at ss falls below the pump bench's band (spd, why the multiplying detector is not kept)
`make pump PUMP_CORNER=C JOBS=1` on variant 8 (signoff sim signoff/malquad.toml pump, schematic pump,
extracted ilfd) reads gm x slope 10.94 to 11.22 uA/deg at tt (band 7.40 to 17.33), 2.92 to 3.01 at
ss (band 5.93 to 12.21, missed) and 13.68 to 14.03 at ff (band 9.89 to 21.56), with offsets of 0.158,
0.566 and 0.163 deg against 1.43 (8.3, 8.2 and 8.8 CPU minutes). The sample's peak is 315.6, 85.8 and
421.7 mV, against 406.3, 195.3 and 521.2 mV with the hold. The ratio of ss to tt, 0.27, is below the
0.34 that the two bands leave even with tt at its ceiling, so no change of the detector's overall
gain meets both rows. At the whole run's tracking bandwidth of 1.545 MHz at ss for 6.65 uA/deg, the
loop at ss would track near 0.7 MHz, against the aim's 1.2; that figure is scaled, not run.

Cause: every factor of the product falls at ss, 125 C and 1.71 V together: the receiver's swing (0.74
of tt's), the squarers' gain (0.73), the buffer's (0.78), the Gilbert cells' (0.78) and the gain
stage's (0.83). The hold's sample followed the receiver's swing alone. The three attempts on the gain
(the buffer's bias from ib, the squarers' and followers' currents halved, degenerated multiplier
pairs, in the entry above) did not raise ss against tt. What would: a gain that does not rest on
mobility, for instance the product switching one Gilbert port hard on the tanks' clean second harmonic
while the other port's pair is degenerated by a resistor, which needs the product 3 to 5 times larger
than its 60 mV, or a gain step set by the logic from a measurement the product can make. Neither was
tried.

### make spd-null on the multiplying detector (spd, partly run)
`make spd-null` at KLU on variant 8 and the extracted ilfd, codes from the search on this tree (5 / 1 /
10), trim at mid, four passes of four points:

| corner, vtune | lock range centre, half-width | edges to | null from the centre | null | CPU minutes |
|---|---|---|---|---|---|
| tt, 0.45 V | 2029.59 MHz, 68.89 MHz | 4.44 MHz | +8.21 MHz | +4.63 ps | 53.7 |
| tt, 1.35 V | 1968.29 MHz, 64.44 MHz | 4.44 MHz | +6.13 MHz | +3.82 ps | 56.4 |
| ss, 0.43 V | 2089.29 MHz, 46.67 MHz | 3.11 MHz | +7.94 MHz | +6.36 ps | 57.4 |
| ss, 1.28 V | not run to the end | | | | |
| ff, 0.47 V | 2015.41 MHz, 100.00 MHz | 5.56 MHz | -0.37 MHz | -0.14 ps | 68.2 |
| ff, 1.42 V | 1947.48 MHz, 91.67 MHz | 5.56 MHz | +2.16 MHz | +0.89 ps | 68.2 |

Every end run is within the 8 ps, against +16.27 ps at ff's lower end before. tt and ss lie 4 to 6 ps
above ff, where the hold put ss 10 ps under tt and ff 11 ps over it. The nulls sit 6 to 8 MHz above
the centre at tt and ss in these runs, against -1.3 to -1.8 MHz from the whole run's trial middles in
the probes at the preset; the runs' centres are known to 2 to 3 MHz, the trials' middles to about 4.
ss at the upper end was started last and stopped at the deadline, and make spd-null-trim was not run.
A pass took 13 to 17 minutes: `rusage all` at ff puts 751 of the last pass's 961 s in loading the
devices and 48 s in factoring, so KLU cannot shorten it much. Fewer passes can: these runs' edges,
bracketed to 3 to 6 MHz, can start the next runs, which would then need one pass to close each
bracket and one for the points about the null.

### tune_sign with the multiplying detector (spd, probes only)
The same open-loop probes at the loop bench's own detunings (variant 8): at ff's preset (+11.06 MHz)
the pump sources 29.51 uA, where the previous detector sank 14.9 uA and vtune moved away, which puts
ff's null at +3.86 MHz between it and the middle's -15.84 uA (4.6 CPU minutes). At ss's detuned deck
(+11.97 MHz) it sources 46.09 uA (3.7 CPU minutes). tt's nulls lie between the middle and both of
its decks' detunings (-4.20 and -14.20 MHz) as before. Every corner's drive at the preset and the
detuned deck now points toward the middle, so tune_sign should read 1 at tt, ss and ff; the loop
bench itself was not run on this detector.

### The multiplying detector is not kept (spd_null, tune_sign, open)
The multiplying detector meets the null at every end it was run to, and its probes point vtune toward
the middle at every corner, but its slope at ss is a quarter of tt's (the two entries above), so
pump_gain_ss reads 2.92 to 3.01 uA/deg against 5.93 and the tracking bandwidth at ss would fall to
about 0.7 MHz (scaled from the whole run's 1.545 MHz at 6.65 uA/deg, not run) against track_bw's
1 MHz, both rows that the slicer and hold meet. The slicer and hold stay in cells/spd.spice, so
tune_sign at ss and ff and spd_null at ff's lower end stay open. The multiplying cell is at commit
0c7d61f (cells/spd.spice there, with its design section in doc/design.md and the pump bench's start
switch on its input buffer). What it needs before it can replace the hold: a gain that does not rest
on mobility at ss, for instance one Gilbert port switched hard by the tanks' second harmonic with the
other pair degenerated by a resistor (the product must first grow 3 to 5 times from its 60 mV), or a
gain step that the logic sets from a measurement the product can make; then the loop, model, buffer
and pump benches at every corner and the 8-sample pump run on it.

## Whole run at 6ce336e (signoff/malquad.toml)

### The frequency step's agreement at ss rose to 55.89% (agree_freq, open)
The whole run of .ci/run on a clean clone of 6ce336e with an empty HOME read agree_freq 35.43 / 55.89 /
34.60% at tt / ss / ff, against 35.49 / 27.05 / 34.61% at 8c13407. Between the two, the pump gained its
clamps (gm at ss's preset 982 uS against 1006) and the model's pump its recovery dead time (fitted at
ss to 25.5 ns of the standing current), and the logic's swap follows the order latch. Only ss moved,
and the phase step's agreement stayed at 7.01 / 6.88 / 5.95%. The model's recovery acts only where
the pump's line passes twice a mirror's standing current, which the 5 MHz output step might reach at
ss, but it is not the cause: benches/agreement.py run again on that run's ss raw files (loop_phase.raw,
loop_freq.raw) and params.json, once as fitted and once with pump_recovery_s at 0, reads 55.894% both
times. In both the transistors' phase settles 3.18 deg after the step and the model's 1.43 deg. Not
mended.

### The run's length grew to 5887 s (loop_runtime, open)
The same run took 5887 s (98 minutes) against 4549 s at 8c13407: malquad's spec check 5603 s, its
faults 244 s, with signoff/ilfd.toml's spec check (1556 s) beside it. The loop benches started about 43
minutes in, after the core, buffer and model points, and the eight pump samples, 9.0 to 10.5 CPU
minutes each, started last, about 67 minutes in. The model bench's fits now include the pump's step
deck, and the loop benches printed 6.4 to 9.3 CPU minutes of tuning and 10.8 to 13.5 of fits against
4.8 to 7.2 and 8.7 to 10.5 at 8c13407, under a load of 9 to 14 in both runs. Not mended.

## Buffers on settled free-running tanks (cml2cmos, benches/free.py)

### The buffers stopped on the free-running cores at ss, 1.71 V, -40 C (cml2cmos, fixed)
With injection off, as the bank search counts, the tanks at ss, 1.71 V, -40 C settle at 0.30 to 0.32 V
of peak d - g swing about a 0.83 V mean at codes 0 to 5, and neither buffer switched on them: the free
bench (signoff sim signoff/malquad.toml free --corner ss --at temp=-40, extracted ilfd, at 422d001) read
edge_share 0 at every one of those codes. Q feeds the prescaler, so the search had nothing to count at
that corner. The buffer alone, from the bias cell, driven by a 2.05 GHz sine through 50 ohm a side,
switched only from 0.6 V of peak differential input about a 0.82 V mean there. Cause: the PMOS pair
took its gates from the tank, whose mean is highest at slow and cold, so its source sat at 1.62 V and
left its tail 0.09 V; the stage gave about 1 at 2 GHz, and the slicers' 0.2 to 0.3 V never turned the
gain stage's cross-coupled latch. The bias cell's 32.7 uA at ss -40 C against 49.7 uA at 125 C lowers
the buffers' current and the cores' swing together.

Attempts, each with the buffer alone at ss -40 C and then ff 125 C:
1. The same PMOS pair coupled in through 72 fF and biased at VDD/4: the tail kept 0.31 V, but the
   stage still gave about 1.1, because its load pole (3 kohm against the slicers' coupling) sits near
   0.5 GHz. It did not switch at 0.3 V of peak input at ss -40 C. Not kept.
2. One NMOS lvt pair coupled in, gates at 0.6 VDD: at ss and ff 125 C it switched from 0.1 V. At ss
   -40 C, at the former pair's tank load (12 to 15 fF a node), it did not switch at 0.12 V, and with
   twice that load (16 um through 128 fF) it needed 0.14 V; there the slicer's output swung 0.68 Vpp at
   0.1 V and still did not turn the gain stage's latch, which took about 0.45 Vpp at the slicer's
   input. Not kept.
3. Two NMOS stages, the first an lvt pair coupled in through 50 fF (gates at 0.6 VDD through 100 kohm),
   the second a standard pair on the first's loads, each on 0.4 mA (8 pins' current): switching from
   50 mV of peak input at tt, ss and ff, -40 and 125 C. A tank node sees 11.5 to 12.7 fF at 2 GHz
   against 12.0 to 13.6 fF with the PMOS pair, so the tanks do not move (the band trials at ss -40 C
   read 0.4 MHz lower). The buffer draws about 1 mW more (5.04 against 4.05 mW alone with the bias cell
   and 60 fF loads at tt). Kept.

The attempts used a scratch deck that is not committed: cml2cmos from the bias cell, duty code 8, 60 fF
on each output, the sine through 50 ohm a side for 40 ns at 5 ps, edges counted over the last 10 ns.
With the kept cell the free bench at ss -40 C reads edge_share 1 at codes 0 to 5.

### The benches read the tanks before they had settled (benches/core.sp, benches/free.py)
Every bench read the tanks 4 to 70 ns after a kick, while at ss -40 C the swing falls for about 100 ns:
run for 150 ns, the core bench's circuit (ideal 50 uA, no loads) at code 8 reads 0.445 V at 4 to 7 ns
and 0.395 V at 140 to 150 ns, and its frequency rises 7.8 MHz over the same time. benches/core.sp said
that the kick brings the swing within 1% by 4 ns. Fix: the comment says what the run shows, and the free
bench reads the buffers over the last 10 ns of 150 ns with every tank load and the bias cell. Its band
trials are 8 ns long, so it also runs a code whose band comes within 15 MHz of the output range.

### Duty falls on both outputs of a buffer at -40 C (cml2cmos, open)
The buffer alone at 0.3 V of peak input reads 44.5% on both outputs at ss -40 C and 47.1% at tt -40 C,
against 49.8% at ss 125 C, the same with the duty DAC's sinks and returns removed, so the slicers and
the stages after them, not the DAC, set it. The former PMOS pair read 47.7 to 48.2% at tt -40 C and did
not switch at ss -40 C. On the cores the tuning trial of make settled at ss -40 C read 44.7 and 44.1% for
I and Ib. The duty DAC spans about 2.3% either side of mid, so the duty trim cannot bring ss -40 C back
inside 47 to 53%. The duty rows are judged at ss 125 C, where the buffer bench holds them. Not mended
(duty_cold in signoff/pending).

### The free bench does not fit the sign-off's run (benches/free.py, open)
The locked row free_edges asks for 150 ns of the free-running cores with every tank load at each bank
code whose band reaches into the output range, at both temperature ends of every corner: 45 runs. A
run at 20 ps takes about 38,000 Newton iterations at about 7.5 ms each, 45% of it in the kit's
high-resistance poly expressions (the bias cell's and the buffers' resistors). make free at 6ccfebb,
its six points side by side on 8 cores, printed 14.70 to 35.47 CPU minutes a point, 142.6 in all; in the
whole run of .ci/run on a clean clone of 93ee4b4, with the bench in signoff/malquad.toml beside every
other point (about 620 CPU minutes, under a load of 9 to 14), its points printed 41.58 to 78.79, and
the run went far past 120 minutes, where the run at 6ce336e without it took 98. Steps of 25, 30 and 40 ps, ngspice's bypass, looser
reltol and vntol, and a looser trtol were each tried on a long run at ss -40 C; none brought a point
near what the run can carry without moving the settled swing, and their figures were not kept. Fix:
the bench runs outside the sign-off in make free (as the quad bench does in make quad), free_edges stays
in signoff/pending with the figures of its last run, and the sign-off holds buffer_input: the buffer
alone from the bias cell on a sine of half the least settled swing that make free reads, at both
temperature ends of every corner (about 0.1 CPU minutes a point). Not mended: free_edges itself is not
run by the sign-off.

## Whole run at 97a2fb4 (signoff/malquad.toml, the AC-coupled NMOS buffers)

### lock_err read 2.02 deg at tt from the phase step's own edge (benches/loopdeck.py, fixed)
The whole run of .ci/run on a clean clone of 97a2fb4 read lock_err 2.02 deg at tt against 0.184 deg at
6ce336e. The wander of I over 30 to 39.5 ns in the same raw file is 0.053 deg. With the buffers' new
delay I's last edge in the lock window came 2 ps before the phase step at 40 ns, and the input's
crossing beside it, interpolated between the samples either side of the step, had moved 2.8 ps, so that
edge read 2 deg off. Fix: lock_err is read against the input's rising edges more than a quarter of an
input period before the step, and an edge of I past the last of them is left out (before_step); the
same raw files then read 0.053 / 0.124 / 0.308 deg at tt / ss / ff (ff from decks that started off the
preset, below). tests/test_loop.py holds a stepped
input with I 2 ps before the step, which reads 0.68 deg without the cut.

### tune_sign reads -1 at ss on the preset's own deck (tune_sign, open)
The same run read tune_sign -1 at ss, where 6ce336e read 1: on the deck at the preset the lock trials
put the middle of the lock range 2.14 MHz above the target, and vtune moved -34.51 mV from 16 to 40 ns,
which raises the cores' frequency, away from zero detuning; on the deck aimed 10 MHz away vtune moved
+8.45 mV toward it (sign 1). At 6ce336e the preset's detuning read 1.97 MHz, under the 2 MHz that
tune_direction needs to make a reading, so only the aimed deck counted. The loop bench at ss on the
former cells (b5cb070, signoff sim, extracted ilfd) gives the same 1.968 MHz and a vtune within 0.7 mV
of this run's from 10 to 40 ns (0.8527 to 0.8160 V against 0.8527 to 0.8167 V), so the loop moved the
same way with the PMOS-input buffers: the cores settle on the detector's null, which lies a few MHz
of detuning from the lock range's middle at ss (spd_null), and the preset's reading now shows it. Not
mended.

### The closed-loop decks at ff start off the preset (benches/loopdeck.py, open)
In the whole runs of .ci/run at 97a2fb4 and 4924af2 the three closed-loop decks at ff, 1.89 V, -40 C
(both steps and the deck aimed 10 MHz away) found no operating point by gmin or source stepping under
the sign-off's ngspice set-up (ngbehavior=hsa), and the transient operating point ngspice falls back to
keeps no .ic: vd_rep and vtune started at 0.72 V against the preset's 0.945 V and were still rising at
the phase step (0.86 V at 40 ns). The loop bench's ff figures in those runs (tune_sign 1, vtune
+114.76 mV, quadrature before trim 3.74 deg, lock_err 0.308 deg, agreement 9.66 / 24.31%) are therefore
not the loop from the preset. With the former cells the same decks finished source stepping (b5cb070,
signoff sim, ff: tune_sign -1, vtune -14.89 mV). Attempts on the deck at ff, each run to its first
sample under the sign-off's set-up:
1. .nodeset, and then .ic, on both buffers' gate and bias nodes: source stepping still failed.
2. itl1=1000, rshunt=1e12, gshunt=1e-12: still failed.
3. rshunt=1e10 (100 pS from every node to ground): source stepping finished at ff with vtune at
   0.9452 V, but in the whole run at a0a187e the closed loop at tt and ss no longer locked (lock_err
   349.6 and 383.5 deg, quadrature 79.3 and 267.8 deg), which is not understood. Reverted (ff8053d).
Not mended: the loop bench does not check where its decks start.

## Cold lock on the settled bands (rtl/malquad_logic.sv)

### Cold lock took 40.44 us at ss, 4.1 GHz with the search's fifth window (the sequence, fixed)
With four count windows the cold-lock sequence took 35.2 us: 1 us of start, four windows of 5.22 us,
pull-in and the order read, 1.5 us of tracking, the two tap decisions, the duty trims (2.76 us) and the
quadrature trim (8.42 us). That leaves 4.8 us, less than one window, so a search that counts a bank end
in a fifth window ran over 40 us. At ss, 1.71 V, 125 C core b at the preset reads 2.0735 GHz at code 0
and 2.0364 GHz at code 1 once the tanks have settled (make bands at 3913367, 150 ns runs, extracted
ilfd), so at 4.1 GHz code 1 counts under the aim of 327 and the search counts code 0 too. The logic on
the model's ss fits with those bands (cold_settled, benches/logic.py cold on
tests/cases/model_ss_settled.json) read 40.44 us (TIME 4042 cycles). The model bench missed it: its
6 ns tuning trials read code 0 at 2.0846 GHz and code 1 at 2.0480 GHz, 11 MHz high, which puts code 1
over the aim, so its search ends in four windows and it read 35.2 us at every corner. Fix: the duty
trims run as soon as the order is accepted and tracking is released, and the taps are read after them
once tracking has run track_wait cycles, which the duty trims' 276 cycles already cover at the reset
values. The trims read the buffers' duty, which the lock sets. The 1.5 us wait that held nothing else is gone: the same case reads 38.94 us (3892
cycles) with five windows and 33.73 us with four, over inputs from 3.9 to 4.1 GHz in 25 MHz steps. A window step now runs the duty
trims again at the new code and clears a trim end found at the old one, so each step costs 276 cycles
of duty trims where it cost 150 of tracking. Not run: no transistor bench takes the duty decisions
while vtune settles (the quad bench holds vtune at the preset), and the pump now runs in both chop
states while tracking settles, which the model's pump, fitted in chop state 0, does not show.
