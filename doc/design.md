# Malquad design description

Malquad takes the link's forwarded clock (3.9 to 4.1 GHz) through a limiting CML receiver into two
Pierce injection-locked cores. Each core divides by 2, and the two are injected in antiphase, so core B
settles 90 degrees behind core A. The drain and gate of a core swing in antiphase, which gives the
complementary pair: core A makes I and Ib, core B makes Q and Qb, each through a CML-to-CMOS buffer.

The input reaches each core through an injection device across its tank: an NMOS between drain and
gate whose gate is driven from the receiver at 4 GHz, so the tank is loaded twice a cycle of the
output. A transconductor feeding the drain, as the reference design does, was tried first and locked
over less than 2.7 MHz at tt (doc/failures.md): the drain is about 10 ohm at 4 GHz and the gate sees
only a seventh of that voltage. The injection device carries no DC current, because drain and gate
share their DC level through the coil, so the cores' bias is the same with injection on, off or with a
static input.

The switch conducts near the peaks of the tank's swing, so its share of the drive, and the lock range,
go steeply with its gate bias over the tank's mean and its own threshold. The gate is therefore biased
from a diode-connected replica of the switch (one of its ten fingers, same length) whose source sits on
the tank's mean, taken through 12.5 kohm from each side of the tank. A kit-resistor reference feeds the
replica about 15 uA at tt, and an NMOS mirror draws the same current back out of the mean node, so the
sense resistors carry only the mismatch. The gate then sits at the switch's threshold, body effect
included, plus a small overdrive. That current is 1.7 times larger at ff than at ss, as every
kit-resistor reference here is, because the resistor's corner goes with the process corner. The lock
range follows it steeply at ff (about as the current to the power 0.65 at 125 C) and hardly at ss
(0.2), so the replica runs at half the first cut's current and the switch is 20% wider (12 fingers):
the range at ss is kept and the range at ff falls, which holds the spread over corners within 2:1. With injection off (inj_en low) a series PMOS in the
coupling path opens and both of its sides stay at the bias, so only the 4 GHz drive is removed (0.2% of
it gets through) and the tank sees the same biased switch in the bank search as in lock. What is left
of the pull is the drive's own (see the datasheet).

A 4-bit MIM bank, chosen by a count of the prescaled output against the 100 MHz reference with injection
off, puts both tanks near half the input frequency. A tracking loop then holds core A at zero detuning,
the middle of its locking range. The averaged equations of the reference design (Oscillator Modeling
and Phase Noise, section 2.3 and its appendix) give cos(2 theta0) proportional to the detuning in lock,
so the locked phase itself reads the detuning. The sampling phase detector samples the input where a
weighted sum of the two tanks crosses zero (about half of core A plus core B), which puts the
sample's null near the middle of the lock range, and a transconductance pump
integrates the sample onto the common varactors. The slicer steers the track-and-hold at CML level, and
the input reaches the hold through a replica of the slicer's stage, so the sampling instant's delay is
mostly a difference of like delays. The injection's own phase is not: from tt to ss it moves the lock
range's middle 26 degrees of output, the detector's sampling phase 20 (the model's fit), so the
replica's outputs carry 10 fF more than the slicer's, a data lag that grows at ss. That holds the lock
point within -3.4 (tt) and +1.2 (ss) degrees of output of the middle in the model's fit, for a fifth of the
sample. A gain stage of about 5 follows the hold. The loop integrates on C1 and on the cores' tuning
slices, which add about 24 pF at vtune, so the pump's gm is set for the tracking bandwidth's aim of
1.2 to 3.6 MHz at every corner, both span ends and both end bands. The detector's sample at ss is
about half of tt's, since the receiver's swing falls there, so the pump's gm must not fall at ss as a
fixed current's would. On the extracted ilfd with the earlier pump (1:3.4 output mirrors) the model
bench read 2.350 to 2.995 MHz at tt, 1.245 to 1.755 at ss and 2.648 to 3.488 at ff (signoff sim
signoff/malquad.toml model at c62a7ff). The bandwidth goes with the pump's gm at the preset, so the
pump of c591286 moves these to about 2.49 to 3.17, 1.50 to 2.12 and 2.20 to 2.90 MHz,
scaled by the model's +-50 mV line through the pump (dc sweeps) and not run through the model bench.
The present pump's gm at the preset is 1% to 2.5% lower again (Pump bench), also not run through it. Core B locks 90 degrees behind or
ahead of A; the order latch's CML pair sets B's sign in the sum within 0.5 ns of a flip, and the pump
runs only while ck_ok and the latch's valid are high. swap_q serves the outputs alone. Core B is not
sensed otherwise; the quadrature trim detunes it.

## Blocks

| cell | file | function |
|---|---|---|
| bias | cells/bias.spice | constant-gm reference, one 50 uA current a consumer, vd_rep (half of VDD from the core ladder's resistor, the centre of the varactor span) |
| cml_rx | cells/cml_rx.spice | 100 ohm termination, four limiting CML stages with swing control, missing-edge ck_ok |
| ilfd | cells/ilfd.spice | two pierce_core, two inj_gm; the drawn block (layout/ilfd.py) |
| pierce_core | cells/pierce_core.spice | M1, PMOS feed, fixed capacitors, bank, five varactor slices on a ladder (wells VDD/6 apart, centred on the preset), trim varactors |
| cap_bank | cells/cap_bank.spice | 4-bit binary MIM bank, back-to-back pairs with a middle switch |
| inj_gm | cells/inj_gm.spice | injection device: an NMOS across the tank (drain on d, source on g), gate AC-coupled from rx through a series switch and biased from a replica of the switch on the tank's mean; disabled, only the drive is removed |
| coil_pi | cells/coil_pi.spice | lumped pi model of the tank coil, Q 11 at 2 GHz, outside the drawn block |
| spd | cells/spd.spice | replica of the slicer stage on rx, a CML slicer adding about half of core A to core B (B's sign from the order latch), switched source-follower hold steered at CML level, 10 fF more on the replica's outputs than the slicer's, gain stage of about 5 |
| cp | cells/cp.spice | lightly degenerated transconductance pump on one tail copied from an lvt diode, mirrors at a fixed standing current with 1:5 outputs, the pair's drains clamped so a starved side's mirror returns sooner, chopped (input pair and drains exchanged), running only while ck_ok and valid are high |
| lpf | cells/lpf.spice | C1 integrator (5 pF), R2 (3 kohm) to vtune, whose ripple pole with the cores' load sits near 12 MHz, preset gates to vd_rep |
| order | cells/order.spice | CML flip-flops on both crossings of core A, data from core B; order and valid, and a CML pair for the slicer |
| qtrim_dac | cells/qtrim_dac.spice | 7-bit complementary R-2R trim DAC (10 kohm units, 5 kohm output) for the trim varactors |
| qdet | cells/qdet.spice | XOR/XNOR and phase averages, mux, clocked comparator, chop (which inverts cmp) |
| cml2cmos | cells/cml2cmos.spice | two NMOS CML stages, the first coupled in from the tank through 50 fF with its gates at 0.6 VDD; self-biased slicers, a cross-coupled gain stage, swap, drivers, 4-bit duty DAC |
| tspc_div32 | cells/tspc_div32.spice | five TSPC toggle stages on Q |
| malquad_top | cells/malquad_top.spice | every block with the two coils |

## Drawn ilfd

layout/ilfd.py draws the block with klayout.db shapes (`make layout` writes build/gds/ilfd.gds) and
signoff/ilfd.toml checks it. Core a is placed with its coil ports at the block's left edge and core b is
its mirror image at the right edge. The two inj_gm cells sit back to back between them.

Each core is built about one d bus above its middle line and one g bus below it, both 8 um of met4 and
met5 running from the outer edge, where the coil lands, to the core's inner end, where the injection
switch is bridged to them. A row of tank MIMs lies on either side of each bus, and every top plate
overlaps its bus by 3 um, with via4 kept off the MIMs. The middle band, between the two inner rows,
holds M1 at the outer edge under the Pierce capacitors, which end flush with M1's inner end, tuning
slice 4, trim slices 1 to 3 and the bank, whose switches sit between their two coupling MIMs. The bank's own short buses at its plates'
near side are joined to the main buses by met4 and met5 over its plates. Tuning slices 1, 2, 3 and 5
and trim slice 0 have their coupling MIMs in the outer rows, with the d halves in a band above the d
bus and the g halves in a band below the g bus. Every coupling MIM stands over its own resistor and
varactor, and both halves of a slice meet only on the shared feed, well and VSS nets.

The bias and the 40x PMOS source lie above the upper band; the source's drain reaches the d bus on a
4 um met5 lead over the band's tracks. The ladder with the vtune and trim entries, and below it the hold MIMs,
fill two rows under the lower band. Past the bank a corridor carries vt, vqf and the ladder taps to
all three bands' tracks, the bank's bit lines down to the bottom edge and the VDD strap. The bits leave
the bank past its g plates and turn under them toward the corridor on met2.

![drawn ilfd](img/layout_ilfd.png)

doc/img/layout_ilfd.png is rendered by scripts/plot_layout.py from the GDS that layout/ilfd.py writes
as at 418d0b8 (the drawn layout). The two yellow bars across each core are its d and g buses on met5.

| part | size (um) | note |
|---|---|---|
| ilfd | 664.0 x 331.6 | 0.220 mm2 |
| pierce_core | 247.2 x 321.3 | each core, with its bank |
| cap_bank | 84.0 x 88.8 | |
| inj_gm | 78.8 x 117.2 | its tank bars level with the core's buses |

| net | metal |
|---|---|
| d, g | met4 and met5 bus 8 um wide, the MIMs' top plates on met4 |
| VDD | met4 rail 5 um wide above the bias, met3 straps |
| VSS | met4 rail 5 um wide under the ladder rows with a p+ tap row, met4 3 um in each band, met3 strap 3 um at the outer edge |
| signals | met4 tracks in channels between device rows, met3 runs down to the devices, the bits on met2 |

The tank bus runs below are measured on the drawn shapes (layout/ilfd.py at 107f056, against the single
row of tank MIMs at e43319c), along each bus from the coil's landing at the outer edge. Both buses run
straight, so d and g read the same.

| run | single row (e43319c) | two rows a bus (107f056) |
|---|---|---|
| coil to the far side of the injection switch | 472.6 um | 258.7 um |
| coil to the bank's far end | 456.9 um | 230.5 um |

In `signoff extract signoff/ilfd.toml ilfd` of the layout at 107f056 the extracted netlist carries
737.2 fF on d_a and d_b and 638.4 fF on g_a and g_b (every capacitor on the node summed), against 706.8
and 635.0 fF at e43319c. Most of it is Magic's met4-to-met3 overlap within the tank MIMs, which a lone
20 x 20 um MIM also shows (35.8 fF). Of d's increase, 9.8 fF is to VSS and 6.5 fF to vt, whose riser
passes under the d bus. At 392fcfe, with the source's lead, m1's riser and the buses narrowed, it
reads 693.5 fF on d and 628.7 fF on g, 450.3 fF of each over the MIMs' own top plates, which the
capm shields on silicon (doc/failures.md, Tank wiring). At 418d0b8, with the Pierce capacitors
at 32.3 um, it reads 684.6 fF on d and 620.0 fF on g. Magic writes each finger as a device of its own,
so the configurations simulate the extraction with each device's parallel fingers joined
(layout/merge_fingers.py, `make extracted`); on it the core bench takes about as long as on the
schematic. The joined varactor rows take the schematic's form, one kit device a row with the kit
model's fixed 0.15 fF to the body once a row, so the schematic and the merged extraction differ only by
the drawn wiring. `make wiring` prints that difference: each tank node's extracted capacitance and each
bank code's frequency on both netlists from the core bench at tt and 27 C.

Every bench of signoff/malquad.toml simulates the merged extraction. The cores must reach both ends of
the output range with the product's loads on the tanks (detector, order latch, buffers, trim) and the
preset on vtune, because the search counts them there. With the Pierce capacitors at 32.3 um the
loaded, extracted cores read 2.025 GHz at code 0 at ss and 125 C, so the search failed calibration at
4.1 GHz of input (code 0 counted 324 against an aim of 326). xcd and xcg were therefore cut to 31 um in
the schematic and the layout alike, which raises every band by about 3%. The loop bench prints the
loaded cores at codes 0 and 15 with the preset on vtune and the margin to each end of the output range.
On the extraction with the Pierce capacitors at 31 um (model bench in the whole run of .ci/run on a
clean clone of 4924af2) the slower core at code 0 reads 2.0844 GHz at ss (34.4 MHz above 2.05 GHz) and
the faster at code 15 reads 1.8439 GHz at ff (106.1 MHz below 1.95 GHz), and the search keeps codes 5,
1 and 10 at tt, ss and ff, with margins of +99.7 / +192.4, +34.4 / +270.9 and +176.8 / +106.1 MHz at
the top / bottom of the range. These come from the 6 ns tuning trials at the preset that the model and loop benches share. The free
bench's 150 ns runs at the preset, read after the swing has settled, put the slower core at code 0 at
ss 2.0735 GHz at 125 C (23.5 MHz above 2.05 GHz, 10.9 MHz under the trial) and 2.0613 GHz at -40 C
(11.3 MHz above, 0.55%, under the bank budget's 1% margin; range_margin_cold in signoff/pending). Both
buffers switch at codes 0 and 15 at every corner (end0_buffers_switch and end15_buffers_switch read 1);
with the former PMOS-input buffers they stopped at code 15 at ss.

Magic's full rules flag licon.16 on every varactor gate finger, so the block's
drc fails (signoff/pending). They give 1028 marks for the 1024 fingers, because Magic splits the marks
of four fingers in two.

## Pull

The bank search counts core B with injection off, while the cores lock about the middle of their lock
range, which lies above that frequency. The PULL register aims the search by the difference, in counts
of 6.25 MHz. On the extracted cores the loop bench's lock trials put the middle +6.85 MHz above core B's
injection-off frequency at tt and +5.50 MHz at ss (signoff sim signoff/malquad.toml loop, Pierce
capacitors at 31 um), so PULL resets to one count (+6.25 MHz). The loop bench prints the pull at every
corner (pull_counted_mhz) and the search's aim error that it leaves.

The offset was first set on the schematic cores. At tt, 27 C and 200 mVppd, on the schematic cores with every tank load (detector, order
latch, buffers), the bias cell and vtune at its preset, bank code 6, the middle is 2015.0 MHz within
1.8 MHz, and the injection-off frequency is 2003.6 MHz for core B and 2004.7 MHz for core A, read 110
to 120 ns into a free-running run started at the tanks' mean. The pull the search sees is therefore
+11.4 MHz (+10.3 MHz against core A), and PULL was reset to +2 counts (+12.5 MHz). The range is lopsided,
65 MHz below and 86 MHz above core A's free-running frequency.

The edges come from 40 ns lock trials on the deck of the loop bench's tuning runs (benches/loop.py,
tuning_deck, injection on), judged by core A's phase drift between 32 and 40 ns as the loop bench
judges it. These runs were made once at tt and are not part of sign-off.

| trial (tt, 27 C, 200 mVppd) | held | lost |
|---|---|---|
| loaded cores, code 6, started at the tanks' mean | 1941, 2082, 2089 MHz | 1934, 1937.5, 2092.5 MHz; 2096, 2106 MHz in 80 ns |
| tank loads removed, rx loaded as in benches/lockrange.sp | 2076, 2096 MHz | |
| the same, started from the DC operating point | 2056, 2076 MHz | |
| the same at code 7 | 2045, 2065 MHz | |

benches/lockrange.sp reads -10.5 MHz on the present cells (code 7, injection-off 1985.1 MHz, edges
-61.5 and +40.4 MHz). Its cores start from the DC operating point. As the swing grows, the tanks' mean
falls and the tuning slices' coupling recovers over tens of ns, so the free-running frequency is still
falling by about 0.1 MHz/ns in the bench's 20 to 35 ns window. A locked core's phase follows that
drift, most steeply near an edge, so locked probes run 0.3 to 0.4 MHz below half the input and fail the
bench's 0.3 MHz test. Its probes at +40, +50 and +60 MHz all lock in the waveforms, each still
settling toward half the input, and its injection-off frequency, read at 20 to 28 ns, is about 3 MHz
above the settled one. Neither the tank loads nor the bias cell accounts for the difference. Removing
the loads moves the free-running frequency by 7 MHz and leaves the upper side locked beyond +80 MHz.
The bias cell feeds the cores and the receiver 49.8 uA against the bench's ideal 50 uA, and moves the
free-running frequency by 0.5 MHz.

## Start-up and calibration sequence

The logic (rtl/malquad_logic.sv) runs the following order at cold start; the datasheet gives its registers and timing.

1. Bias and receiver settle; injection is off (inj_en low) and vtune is preset to vd_rep.
2. The bank search counts div in its own domain against 512 reference cycles and steps the bank by
   binary search, keeping the nearer of the last bracket's two codes.
3. Injection is enabled. The order latch is read after equal valid samples and swap_q is set if I lags
   Q, after which swap_q follows the latch itself (Relock). The tracking loop is then released.
4. The duty trims of both buffers run with injection locked, while tracking settles. Trimming
   free-running cores would leave the injected 4 GHz component's duty shift (about 0.75%, 2.7 degrees on
   one spacing) in the final phases. The trims read the buffers' duty, which the lock sets; how far
   vtune's settling moves it during the decisions is not measured (the quad bench holds vtune at the
   preset).
5. Once tracking has run track_wait cycles (1.5 us at reset, which the duty trims' 2.76 us cover), vtune
   is compared with two ladder taps; outside them the pump is frozen, vtune and C1 are preset, the bank
   steps one code toward the middle, and pull-in, order, swap and the duty trims run again, at most
   twice.
6. The quadrature trim runs last.

The duty and quadrature trims share one chopped comparator. In chop state 1 qdet exchanges the XOR and
XNOR paths ahead of their averages in the quadrature mode and the comparator's inputs in the other
modes, so cmp inverts there while the comparator's offset keeps its sign. The logic
(rtl/malquad_trim.sv) therefore takes the error's sign as cmp XOR chop, and the model's comparator
(model/plant.py) inverts in chop state 1 as qdet does. Each trim completes one SAR search in each chop
state and applies the mean of the two final codes, which cancels the offset. Two decisions per bit, one
in each chop state, give no information where the error is smaller than the comparator's offset.

Each decision waits a settle count after its code is applied, 11 REFCLK cycles for a duty trim and 54
(540 ns) for the quadrature trim (DECIDE register). A 7-bit search needs every decision within half an
LSB of its code's final value, and its largest step is bit 6, at the start of each search. At ss and
125 C (benches/qtrim_settle.sp, schematic, no mismatch) such a step reaches the trim slices within half
an LSB after 389 ns (core A) and 394 ns (core B), and passes a replica of qdet's average within half an
LSB after 514 ns (504 ns at -40 C). qdet's average alone (67.6 ns at ss) needs 328 ns, so the count is
set by both. The duty count is shorter than the averages need at ss (doc/failures.md).

After a relock that flipped a core, the trims run again in the background. They start from the retained
codes and move one LSB at a time, never restarting a SAR, so the live phases stay within 3 degrees while
the samplers receive data. The relock figure requires the phases to stay within 3 degrees for as long as
these trims run.

## Relock

On sleep exit the cores restart from the retained codes. ck_ok freezes the detector and pump within
2 ns of the clock stopping. A 2:1 divider locks in either of two states 180 degrees apart, and during a
100 ns gap mismatch and trim detuning let the cores drift apart, so one core can return in the other
state alone. The relock figure is therefore the worst over return phases of core A and core B taken
independently, with the order latch, synchroniser and swap in the run, and the sweep must include cases
where swap_q changes.

Once the order has been accepted at cold start, swap_q is the inverse of the order latch's output,
passed through two gates in the logic (rtl/malquad_logic.sv). It is gated by ck_ok and by a flag
registered from the state, which is high from tracking to relock and low through a window step. A core
that returns in its other state is followed at the outputs within the latch's delay, as the detector's
sign already is. While ck_ok is low, swap_q holds the confirmed code, so the outputs keep their polarity
through the gap. The logic still reads the order through its synchroniser and a filter of three equal
valid samples, but that read only confirms the swap: it updates the confirmed code (CODES), sets the
flipped flag and starts the background trims. A core that flips in lock is followed the same way. Note
that swap_q can toggle while the cores pull in, before the phases are within 3 degrees. The path from
the order and ck_ok inputs to swap_q has no clock, so the flow must give it a max-delay constraint.

The lock run (benches/logic.py lock) times three parts of every relock from the input's return. These
are the cores' pull-in to within 3 degrees of a lock point, the order read (order latch valid and the
order accepted by the logic) and the output swap (swap_q's last change at the outputs). Each case is
also counted as flipping no core, one or both. The bench advances the model in 2 ns steps and polls
every 1 ns, which sets the resolution. The model's order output follows the phases after the latch's
latency (order_latency_s, 2 ns, the architecture's budget) while valid is high.

| corner, fits | no core / one / both flipped, swap after the order read | the same, swap from the latch | one core flipped, swap from the latch: pull-in, swap, order read |
|---|---|---|---|
| tt, tests/cases/model_tt.json | 6 / 62 / 6 ns | 6 / 8 / 6 ns | 8, 6, 61 ns |
| ss, model bench on the extracted ilfd | 14 / 62 / 14 ns | 14 / 12 / 14 ns | 12, 2, 61 ns |
| ff, model bench on the extracted ilfd | 4 / 62 / 4 ns | 4 / 4 / 4 ns | 2, 4, 61 ns |

These are model figures with the logic over 108 return cases at each corner, from `benches/logic.py
lock` on each corner's fits. The ss and ff fits are the params.json of `signoff sim
signoff/malquad.toml model --corner C` on the extracted ilfd at 50f294e, whose own lock run gave the
first column there. With the order read in the path, every case that flipped one core took 62 ns, 1 ns
after the order read. The read takes seven REFCLK edges from the first that samples ck_ok high: two in
ck_ok's synchroniser, one from lost to relock, three order samples and one to accept. It does not follow
the cores, so it read 62 ns at every corner. With the swap taken from the latch, the relock is set by
the cores' pull-in at tt and ss. At ff the one-flip group's 4 ns is set by the swap, which follows
ck_ok's 1.5 ns and the latch's 2 ns in the model. The order read's 61 ns now only delays the flipped
flag, the background trims and the lock output. The order bench (benches/order.sp, schematic, run
with the sign-off's .spiceinit) reads the latch's CMOS output 1.09 ns after a flip of B at tt, 1.47 ns
at ss and 125 C and 0.82 ns at ff and -40 C, inside the model's 2 ns. The logic's two gates and cml2cmos's swap select are not measured.

## Model

The model (model/) advances each core's phase once an output cycle by the averaged equation of the
reference design (Oscillator Modeling and Phase Noise, section 2.3 and its appendix). For direct
injection the switch's current across the tank, averaged over a cycle, gives

    theta' = dw - W sin(2 theta)

with theta the core's phase from the middle of its lock range, dw its detuning and W its one-sided lock
range. Each core has its own phase, so the two can return from a clock gap in different divider states.
The detector and pump give the current into C1 as a function of the slicer's crossing, which follows
the weighted sum of the two tanks, and the filter integrates it onto vtune. The logic sees the model
through div (the prescaled frequency of core B), order, valid, ck_ok and the comparator, and drives the
bank, trims, injection, preset, swap_q and chop. Its order output is the latch's, which follows the phases
after order_latency_s while valid is high and also sets B's sign in the detector.

The switch and the detector are read in one deck because their phases must share a frame. Fitted on
separate receivers with different loads, they put the lock point 20.5 deg of output from the lock
range's middle at tt, where the cores' own runs placed the detector's null about 11 deg from it and the
one-deck fit 9.2 deg (doc/failures.md).

Every coefficient comes from block runs at the corner, made by the model bench
(`benches/loop.py model`) through the same netlist that sign-off simulates. The extraction of ilfd is
flat, so the two fits that drive a single device from ideal sources (the switch's current across
forced tanks, and M1's dc current) take inj_gm and pierce_core from the schematic, whose devices LVS
matches one for one to the drawn ones. Their tanks are forced, so the drawn wiring on the tank nodes does
not enter them. Every figure that depends on the tank's capacitance (the bank frequencies, Kv, the pull,
the tank capacitance that turns the switch's current into W, the swing) comes from runs of the
extracted block itself. Fitting the extracted block through its own ports would need the switch's
current, which the flat netlist does not expose as a branch.

| coefficient | run | fit |
|---|---|---|
| bank frequencies | tuning trials, injection off, at the codes the search visits | 1/f^2 linear in code, moved through the chosen code's own trial |
| Kv against vtune | tuning trials at the chosen code, vtune preset -0.5, -0.1, 0, +0.1, +0.5 V | differences between neighbouring points |
| pull | tuning trials with injection running far from lock against injection off | measured difference |
| lock range W and the middle's phase | forced deck: at each of six phases, a receiver driving both switches and the detector, both tanks forced in lock's quadrature with the chosen code's own drain and gate fundamentals, growing from their mean, read at 36 to 40 ns once the switch's bias has settled; A's switch current through a source in series with it | second harmonic of the switch's quadrature current in the tank's phase: W = S / (2 C a) |
| pull with the input stopped high, low and idle | forced deck, static input | quadrature current against injection off |
| detector and pump | the forced deck's held sample at the same six phases, and a dc sweep of the pump | held sample's second harmonic, times the pump's gm, plus its offset |
| C1, R2, C2 | ac impedance at the pump node with both cores' vtune inputs | three-element fit |
| M1's cubic | dc sweep of M1's gate about the tank's mean | cubic fit |
| latency | receiver delay (forced deck) and tank-to-I delay (tuning trial) | measured |

The tank capacitance is measured: a kit capacitor of about 50 fF across d and g of the chosen code's
free-running core moves its frequency, and the shift gives C (2.29 pF at tt, about 10% above 1/(L1 w^2),
since M1 and the switch load the Pierce tank).
Figures that this bench does not measure (the slicer's weight, the order latch's latency and dead zone,
the comparator's offset and noise, the trim and duty steps and the untrimmed errors) are listed under
'assumed' in each parameter set with their source. tests/cases/model_tt.json is the parameter set at tt
written by `make model-params`, and the logic bench closes around it.

The pump's return after a large error (Pump bench) enters the model as a dead time. Where the pump's
line gives more than twice a mirror's standing current, one side of the pair is starved and its
mirror is taken as off. Once the current falls back below that, the other mirror's standing current is
added in the error's sign for pump_recovery_s, and then no more. The model bench runs the pump bench's
step deck at its own sample common level: pump_standing_a is the mean of the two mirrors' standing
currents, and pump_recovery_s the larger over both signs of the output's charge after the return
divided by it, so the model leaves the transistors' charge in C1. The model turns the mirror off at
once, where the transistors' gates take some nanoseconds to rise, and its line is not limited during
the error, where the transistor pump saturates near 110 uA at tt (scratch run). A parameter set
without the two keys has no recovery. The model bench at tt (`make model-params` at 3e48ee0, 16.1 CPU
minutes) reads 21.9 ns of recovery and 23.6 ns of dead time on 33.9 uA, and tests/cases/model_tt.json
now carries them. In that run relock still reads 62 ns, set by the output swap, and the cases that flip
no core or both still pull in within 6 ns.

Before any step, the loop bench prints the lock range measured on the transistors beside the model's
and their ratio (R7). The model bench prints the model's range only. The lock trials run both cores
with every load at the chosen code and the vtune preset, injection on, for 40 ns. The first pass puts
a pair of inputs 8 MHz apart across each edge the model predicts, centred at 0.95 of its one-sided
range, because the fit has read the range 5 to 12% wide of the trials at every corner. Each later
pass adds one trial at an edge not yet bracketed, 8 MHz further on, and halves a bracket that is wider.
A trial holds lock where core A's phase moves less than 1 deg between three windows 4 ns apart, and
each edge lies midway between the trials that bracket it (8 MHz or less). The middle of that range is
zero detuning for tune_sign. Where the target lies within the middle's reading error, both brackets
are halved down to 3 MHz so that the preset's detuning can be told from zero.

The model's rows are printed by the model bench at each corner: the tracking loop's closed-loop
bandwidth and peaking (linearised about the lock point at both span ends and both end bands), the cold
lock from enable and the worst relock after a 100 ns gap, both through the logic in cocotb. Where a case
has no stable lock point, or the logic does not lock, the bench prints the reason and leaves that row's
figure out, so the row reads unmet. The loop bench runs the same fits and compares the model with the
transistor deck on its phase step and frequency step (agree_phase and agree_freq).

## Core bench

benches/core.sp runs the ilfd free, injection off, as signoff simulates it: from its schematic until
the block has its layout key, and from the flat extracted netlist after that. The cores are read only
through the ilfd's ports. The deck holds one ilfd with a coil_pi across d and g of each core, inj_en
low, rx_p and rx_n static at the receiver's common mode (VDD - 0.19 V), an ideal 50 uA into ib_cora
and ib_corb, and vq_p and vq_n at half of VDD. Both cores share the bank code and vtune, so every run
reads one code on both cores.

| runs | codes | vtune | reads |
|---|---|---|---|
| calibration, before runs 0, 52 and 56 | 8 | preset | each core's oscillating mean over 3 periods after 3 ns, for its tank's .ic |
| 0 to 47 | each of 0 to 15 | preset, low tap (VDD/6), high tap (5 VDD/6) | range, bands and overlap |
| 48 to 51 | the middle code and its neighbour | preset +- 50 mV | Kv |
| 52 to 59 | the middle code's four neighbours | preset, at -40 C and then 125 C | a code's drift |

Every run is 8.4 ns at 5 ps steps, and a frequency is six periods after 4 ns. The range, overlap, span,
step and drift figures are those of the worse core, because each core must reach every band on its
own. Kv is that of the core which tunes less. The chosen codes and the middle code come from core B's
frequencies, because the bank search counts core B. Each code at the preset is printed for both cores
(f_code5_a_ghz, f_code5_b_ghz), with each core's range and overlap and the widest gap between the
cores (ab_gap_mhz), so the extracted block can be set beside its schematic. f_cN_mhz is the mean of
the two cores. tests/test_core_figures.py runs the figure script on tables with a known answer.

One ilfd a run is the cheapest arrangement found. With the same time steps and iterations, one 8.4 ns
run took 8.4 s of CPU for one ilfd, 36 s for two and 81 s for four (tt -40 C, schematic, this machine
under a load of about 10), so the kit devices' evaluation costs more per device in a larger deck. A
point takes 10.3 CPU minutes at tt and 8.7 at ff -40 C, against 6.7 and 6.4 for the former bench of
four single cores a run (signoff sim on the schematic).

## Buffers on the free-running cores

The bank search counts Q's prescaled edges with injection off, so both buffers must switch on the
cores' own swing, which at slow, cold, low supply is the smallest the product sees: the bias cell gives
32.7 uA an output at ss, 1.71 V, -40 C against 49.7 uA at ss 125 C, and the cores' current falls with
it. Read after the tanks have settled (150 ns; the swing falls for about 100 ns after a kick at ss
-40 C), the peak d - g swing at the preset on vtune is 0.296 to 0.319 V at ss -40 C and 0.296 to
0.340 V at ss 125 C over the in-range codes (make free at 6ccfebb, extracted ilfd).

cml2cmos therefore takes the tank through 50 fF into an NMOS lvt pair (8 / 0.15 um) whose gates sit at
0.6 VDD from a high-resistance divider through 100 kohm, so the tank's mean (0.80 to 0.83 V, highest
at slow and cold) no longer sets the input pair's headroom, as it did with the former DC-coupled PMOS
pair, whose tail kept 0.09 V at ss -40 C. A second NMOS pair on the first's 2.2 kohm loads gives the
gain at 2 GHz that the self-biased slicers need to turn the cross-coupled gain stage; each pair's tail
mirrors ten times the current the bias cell gives the buffer. The coupling presents 11.5 to 12.7 fF to a tank node at
2 GHz against 12.0 to 13.6 fF before, so the bands do not move. The buffer alone switches from 50 mV of
peak differential input at tt, ss and ff, -40 and 125 C, and draws about 1 mW more than the PMOS-input
cell (scratch decks of the buffer alone, not committed; doc/failures.md).

Two benches hold it. benches/free.py (make free, outside the sign-off for its run time; free_edges in
signoff/pending) runs both cores free with every tank load, the bias cell, injection off and vtune at
the preset, 150 ns at 20 ps, at each bank code whose band between the taps (8 ns trials, within 15 MHz)
reaches into 1.95 to 2.05 GHz, and counts the share of tank periods in the last 10 ns that give a
rising edge on I, Ib, Q and Qb. benches/free.py --alone (bench buffer_input, in the sign-off) drives the
I buffer alone from the bias cell with a 2.05 GHz sine of 0.14 V peak differential, half the least
settled swing, through 50 ohm a side with 60 fF on each output, and counts its edges over the last
10 ns of 40.

| corner, temperature | in-range codes | settled swing, peak d - g | core B at the preset, first / last code | edge_share |
|---|---|---|---|---|
| tt, 1.8 V, -40 C | 1 to 8 | 0.3010 to 0.3293 V | 2.0964 / 1.8982 GHz | 1.0000 |
| tt, 1.8 V, 125 C | 2 to 8 | 0.3301 to 0.3731 V | 2.0749 / 1.9085 GHz | 1.0000 |
| ss, 1.71 V, -40 C | 0 to 5 | 0.2962 to 0.3192 V | 2.0613 / 1.8967 GHz | 1.0000 |
| ss, 1.71 V, 125 C | 0 to 5 | 0.2957 to 0.3396 V | 2.0735 / 1.9085 GHz | 1.0000 |
| ff, 1.89 V, -40 C | 4 to 12 | 0.3345 to 0.3595 V | 2.0939 / 1.8998 GHz | 1.0000 |
| ff, 1.89 V, 125 C | 4 to 12 | 0.4064 to 0.4555 V | 2.1004 / 1.9067 GHz | 1.0000 |

(make free at 6ccfebb, extracted ilfd, corner resistors and capacitors as the sign-off's corners.)
The core bench reads its frequencies 4 to 7 ns after a kick, before the swing settles; at ss -40 C,
code 8, the frequency it reads is 7.8 MHz (0.4%) below the settled one (benches/core.sp).

The closed transistor loop at ss, 1.71 V, -40 C with the tanks settled (make settled at 93ee4b4, whose
cells are those of this text: the loop bench's tuning and one 300 ns loop deck with no step, 4.1 GHz
at 0.2 Vppd, extracted ilfd, the search's code 1) reads core A's swing 0.3627 V at 0 to 25 ns and
0.3597 V from about 125 ns on, I's wander against the input 0.0097 deg and the four-spacing quadrature
error 1.60 deg over 290 to 300 ns, vtune at 0.840 V, swap_q low. Its tuning run read the free-running
duty of I and Ib as 44.7 and 44.1%: at -40 C the buffers' duty falls on both outputs, which the duty
trim's span does not restore (duty_cold in signoff/pending).

## Loop and model benches

benches/loop.py reads as the sequence of its stages, each in a module beside it:

| stage | module | what it runs |
|---|---|---|
| set-up | corner.py | the corner, the kit's header and the cells, from signoff or standalone |
| ngspice runs | ngspice.py | runs and judges decks; a batch starts a run only while a core is free of ngspice runs, so the benches signoff starts side by side share the machine |
| tuning | tuning.py | the free-running trials, the search as the logic runs it on counts of core B (code 8, steps of 4, 2 and 1, a fifth window at code 0, the nearer code of the last bracket, the slower on a tie), Kv and the window step. Both codes the search can count next run beside the one it counts |
| model fit | modelfit.py | the block decks and fits of the table above |
| lock trials | locktrials.py | the transistor lock range at the chosen code (loop bench only) |
| transistor deck | loopdeck.py | the closed loop in two 65 ns runs side by side, one for each step, its lock, spacing, duty and power figures, and tune_sign |
| agreement | agreement.py | the model on the deck's two steps |
| model rows | modelrows.py | tracking response, cold lock and relock through the logic |

In the transistor deck the logic's order read is part of the run. The order latch's output is held at
14 ns, after the cores have pulled in and before the preset is released at 15 ns, and swap_q follows
it, so no separate probe run is needed. The bench then checks that the latch held the same state from
12 to 16 ns and through the lock window.

The transistor deck is run twice, side by side on free cores, and the two runs are the same deck up to
40 ns. In one the input's phase steps by 30 deg at 40 ns, and in the other its frequency steps by
10 MHz at 40 ns. Both stop at 65 ns, 25 ns after the step, which is the span the agreement reads.

| figure | run | window |
|---|---|---|
| lock, spacings, duty, power, output frequency | phase step | 30 to 40 ns |
| tune_sign (vtune's move) | phase step | 16 to 40 ns |
| agree_phase, with vtune's rate over 38 to 40 ns | phase step | 35 to 65 ns |
| lock after the phase step | phase step | 55 to 65 ns |
| agree_freq, with vtune's rate over 38 to 40 ns | frequency step | 35 to 65 ns |
| lock after the frequency step | frequency step | 55 to 65 ns |

Lock in the 30 to 40 ns window is read against the input's rising edges more than a quarter of an input
period before the step, because the crossing next to the step is interpolated across it; an edge of I
after the last of them is left out. Each run reads the order latch and swap_q for itself, and the bench
fails where the two differ. The
frequency step formerly came at 65 ns, after the phase step had settled, in one 90 ns run. It now
starts from the same 40 ns of lock as the phase step, so the longest run is 65 ns. Note that vtune is
still pulling in at 40 ns, so the frequency step's vtune rate reads steeper than it did at 65 ns, and the
model starts its filter from that rate.

vtune's move over the tune window holds the detector's start-up as well as the loop's settled drive.
The pump runs during the preset and pulls the bias cell's vd_rep with it, and the detector's sample
settles about 15 ns after the preset's release. At ff (code 10, extracted ilfd, the decks of 3ea0195)
vtune is released about 47 mV below the preset and the start-up makes up most of the -31.64 mV, while the settled
drive at the preset (14.9 uA from the pump into vtune held there) would move it about 12 mV the same
way (doc/failures.md).

tests/test_search_choice.py runs the logic's search on tables
of counts in Icarus and checks that the emulation in tuning.py counts the same codes in the same order
and keeps the same code, bank-end and tie cases included.

ngspice's raw files are read with spicelib's RawRead (binary and ascii, transient and AC). benches/waves.py
checks the layout around it, because spicelib 1.6.4 hangs on some garbled ascii files and passes over
damaged data after a plot without a data line.

Every transient deck of the core, buffer, model, loop and pump benches factors with KLU at a pivoting
tolerance of 1e-8 (`.options klu pivrel=1e-8`, KLU in benches/corner.py). ngspice passes pivrel to KLU,
and at its default of 1e-3 KLU stopped the decks that hold the extracted ilfd at their first time
points (doc/failures.md). The dc and ac decks stay on Sparse, ngspice's default here, and no deck with
.noise sets KLU, which does not run it.

## Pump bench

benches/pump.py is the command bench of the pump rows in signoff/malquad.toml (pump_offset,
pump_offset_mismatch, pump_gain_tt, pump_gain_ss, pump_gain_ff and pump_recovery); `make pump` runs it
at one corner. It measures the detector's slope and the pump's offset and
gain on the netlist that signoff simulates, so the pump's offset is judged in degrees of output and
under mismatch, and the output mirrors' return after a large step of the pump's input.

The first part forces both tanks as sinusoids at four phases of core A (0, 45, 90 and 135 degrees,
core B a quarter cycle behind) through ilfd's own ports into one copy of bias, receiver, ilfd, order
latch, detector and pump. The receiver therefore carries both injection devices and the detector as
in the product, on the extracted ilfd. Each tank is forced as the model bench forces it for its
detector fit: drain and gate each with its own mean, peak and phase, from the lock trial's phasors
at the searched code (a Pierce tank's two sides differ in swing and are not in antiphase). Those
figures are inputs at each corner, copied from the model bench's forced decks. With symmetric
sinusoids in their place the held sample's peak read 7% (tt) to 15% (ss) below the model's; with the
cores' own phasors it reads 406.3 / 195.3 / 521.2 mV against the model's 431.2 / 211.6 / 524.9 mV at
tt / ss / ff, and the cause of what remains is not found. The held sample is averaged from 46 to 50
ns and fitted as c0 + A cos(2 theta + psi), so the slope at the null is 2 A pi/180 volts a degree of
output. The fit's residual must stay within a tenth of A, and the sample's mean over the window must
lie within 1% of A of its mean over the 4 ns before. The second part sweeps the pump's differential
input by +-20 mV about the sample's common level, with its output held at the low tap (VDD/6), the
preset (VDD/2) and the high tap (5 VDD/6), in both chop states. A line through each sweep gives gm
and the offset current.

Under mismatch every phase must see the same detector, since its offset is comparable to its peak at
ss, so the copy runs the phases in turn (alterparam and reset keep a run's mismatch). Two decks of
one netlist draw the same mismatch and run two phases each side by side. The bench fails unless all
four runs start from the same operating point within 1 uV, which the forced tanks make independent
of the phase.

Two start conditions of the bench are not those of the product. The operating point is taken with
the input still, and a mismatched receiver then sits on its own offset times its dc gain rather than
on its running mean (+352.8 mV against +200.3 mV differential at ss sample 1). The replica's pair in
the detector is ac-coupled to the receiver through 300 kohm, about 13 ns at ss, so the held sample
followed that step for more than 80 ns in one ss draw. A conductance of 50 uS from each of the
pair's gates to the detector's bias holds them for the first 10 ns while the input runs and lets go
over about 4 ns (a tanh edge of 1 ns), which leaves the coupling at the running mean, as a receiver
that has run since power-up does. The gain stage's common level also starts well above its running
level and settles with about 5 ns, which is why the window starts at 46 ns rather than 30 ns. A
sample costs 5.5 to 6.4 CPU minutes at ss on this machine, against about 5.0 for the earlier 34 ns
runs.

The loop settles where the pump's current is zero, so an offset current I0 moves the lock point by
I0 / (gm x slope) degrees of output. Five percent of the lock range, the architecture's budget for
the pump's offset, is 0.5 asin(0.05) = 1.43 degrees of output at any lock range, since the locked
phase goes as sin 2 theta with the detuning. The logic returns chop to 0 after every search and
holds it there while tracking, but each trim's second search runs in chop state 1 for several
microseconds, long enough for the loop to settle there. Both states are therefore judged at both
taps, and the row gates the largest magnitude. The signed figures and their mean over the two states
are printed beside it. Under mismatch c0 is the detector's own offset and can come near A (-154.8
against 186.1 mV at ss sample 7, doc/failures.md). The loop's null then lies where the slope is 2
sqrt(A^2 - c0^2) pi/180, less than the slope the row uses, so there the row reads the pump's offset
low. The detector's offset itself is not judged by this row (loop_null_mismatch). The gain row
judges gm x slope (uA a degree of output) at all three output levels and both chop states, because
the tracking bandwidth is proportional to it at a given Kv, lock range and filter. Its band at each
corner follows from the model bench's tracking bandwidth at that corner, as the comment beside each
row in signoff/malquad.toml shows: at tt, ss and ff on the extracted ilfd 7.40 to 17.33, 5.93 to
12.21 and 9.89 to 21.56 uA/deg, each end the tighter of the model runs at c62a7ff and 8c13407.

The pump holds its gain over corners and over vtune. A fixed tail current would not serve: the
detector's slope at ss is 0.37 of ff's, while the pair's gm/I falls from 17 at -40 C to 12 at 125 C.
The pair's tail is a standard-threshold copy of an lvt diode. It gets less gate than the diode's
density needs by the step between the two thresholds, which weighs more against a cold device's
smaller overdrive, so its current rises with temperature (20.0 / 15.1 / 10.8 uA a side at ss / tt /
ff, operating point of the bench's pump deck). gm at the preset reads 1006 / 1022 / 960 uS, where
tails mirrored from the bias current read 836 / 963 / 1142 uS (whole run at db6b52b). The pair shares
one tail, with the degeneration split into one resistor from each source to it, so the tail's
mismatch is common to both sides. The bleed supplies a copy of each side's current less what two
sinks draw from the bias current, so the mirrors stand at 6.5 to 7.6 uA at every corner and the 1:5
outputs (standard-threshold pfets, l=1) carry 33 to 37 uA. At 1.71 V gm then falls 3% at the lower
tap and 2% at the upper tap. The standing current also sets the linear range: gm halves at +-70 / 75
/ 90 mV of input at ss / tt / ff (dc sweeps of the bench's pump deck), and the response reaches -3 dB
at 32 / 38 / 48 MHz (ac sweeps of the same deck).

A large error starves one side of the pair. Once that side carries less than its bleed supplies, its
mirror turns off, and the bleed's surplus charges the pair's drain and the mirror's gates to the rail.
When the error falls back, the mirror returns only as the standing current slews those gates back
down, and until then the other mirror's standing current goes into C1 uncancelled, in the error's
sign. An lvt pfet from each of the pair's drains to ground clamps that drain. Its gate sits one lvt Vgs
below a copy of the mirror's diode carrying 0.9 uA (an lvt diode and a sink from the bias current under
the copy), so a clamp takes the surplus once its side's mirror has fallen to about 0.9 uA, and the
drain stops about 0.35 V above its rest in place of 1 V. The clamp's body stays on VDD, so its current
rises e-fold with every kT/q on its source. At rest it still leaks 0.04 to 0.10 uA (ff to ss, scratch
operating points), and that conductance takes 1.2, 1.7 and 2.4% of gm at ff, tt and ss. A clamp of four times the width
brought ss from 26 to 18 ns in a scratch run but took 11% of gm there, more than the ss gain band
leaves (doc/failures.md). The clamps sit ahead of the chop switches, so their mismatch is chopped with
the pair's.

The bench's third part measures that return. The pump's differential input steps from zero to +0.4 V
for 100 ns, back to zero for 150 ns, then to -0.4 V and back, with 0.2 ns edges, about the sample's
common level, the output held at the preset in chop state 0. Without the clamps a starved mirror's
gates reach the rail in about 40 ns at tt (scratch run), which sets the 100 ns. Each output mirror's
drain current is read (xpo on the upper path, xno on the folded lower path), and its standing current
is its mean over 10 to 20 ns. A mirror carries its current again from the moment it comes within 10%
of its standing current and stays there to the end of the 150 ns, counted from the middle of the
return's edge. A mirror still outside the band at the window's end fails the run. The row
pump_recovery judges the slowest of both mirrors after both signs. In a relock the sample falls back
as the cores finish their pull-in, so the recovery follows the pull-in. Relock's 80 ns hold freeze
2 ns, pull-in 20 ns and the output swap 45 ns, and the 13 ns left over is the row's bound. The mirror
that stayed on also has to settle from its large current, with about 4 ns of time constant at tt
(scratch run), so a 10% band asks 7 to 14 ns (ff to ss) of either mirror. The bench also prints the
output's charge after the return, beyond its rest and in the step's sign, divided by a mirror's
standing current. That dead time is the model's (Model).

The step costs 0.08 to 0.44 CPU minutes a point (ss to ff). `signoff sim signoff/malquad.toml pump
--corner C --samples 0` (schematic pump, extracted ilfd) reads, in ns, with the pump before the clamps
at 673e775 and with them at d17db4a:

| corner | before: upper +, upper -, lower +, lower - | with the clamps | dead time with the clamps, + / - | standing, upper / lower |
|---|---|---|---|---|
| tt | 23.9 / 42.1 / 42.8 / 24.4 | 10.3 / 21.2 / 21.9 / 10.8 | 23.6 / 22.6 | 33.6 / 34.3 uA |
| ss | 24.3 / 42.4 / 43.3 / 25.0 | 13.8 / 24.6 / 25.5 / 14.4 | 32.5 / 31.2 | 32.9 / 33.4 uA |
| ff | 20.6 / 38.7 / 39.3 / 21.0 | 7.4 / 16.3 / 16.8 / 7.8 | 15.6 / 14.9 | 36.4 / 37.4 uA |

The before runs' dead times, read from their own step runs afterwards, are 39.8 / 38.2, 44.9 / 43.3
and 35.2 / 33.4 ns. pump_recovery misses its 13 ns at every corner: the clamps halve the return of a
starved mirror, and what remains is the slew of 0.35 V and the mirror's own settling.

The same runs with the clamps read, both chop states alike without mismatch:

| corner | gm, lower tap / preset / upper tap | offset current, lower / preset / upper | gm x slope, uA/deg | band, uA/deg | offset |
|---|---|---|---|---|---|
| tt | 979 / 1005 / 990 uS | +1.47 / -0.66 / -1.78 uA | 13.96 to 14.32 | 7.40 to 17.33 | 0.126 deg |
| ss | 950 / 982 / 961 uS | +1.68 / -0.43 / -1.66 uA | 6.49 to 6.70 | 5.93 to 12.21 | 0.260 deg |
| ff | 925 / 949 / 937 uS | +1.59 / -1.02 / -2.28 uA | 16.84 to 17.27 | 9.89 to 21.56 | 0.134 deg |

Before the clamps (the runs at 673e775) gm read 997 / 1022 / 1008, 974 / 1006 / 985 and 936 / 960 /
948 uS, gm x slope 14.20 to 14.57, 6.65 to 6.87 and 17.00 to 17.43 uA/deg and the offset 0.123, 0.249
and 0.132 deg, as at 3c9863a. Over the eight ss samples (`--samples 8` at 3c9863a) the offset
reads 0.410 to 1.221 deg against the row's 1.43, worst at sample 5 (-6.37 uA at the upper tap in chop
state 0, on a slope of 5.39 mV/deg). There the part that changes sign with chop dominates (-3.2 uA
at the lower tap), and the pair's own threshold spread is its largest share (doc/failures.md). The
tail's mismatch is common to both sides, and the output mirrors
are standard-threshold pfets, whose threshold spread in the kit is about half the lvt device's.

With the clamps (`--samples 8` at d17db4a) the offset reads 0.376 to 1.348 deg, worst at sample 1
(+5.66 uA at the lower tap in chop state 1, on a slope of 4.33 mV/deg, the sample's peak at 123.9 mV).
The same run reads the slowest mirror back in 23.7 to 27.1 ns and gm x slope 4.19 to 6.13 uA/deg
(pump_gain_mismatch). The pump without the clamps over the same eight samples (the cells of d17db4a
with cp of 673e775, through a copy of signoff/malquad.toml) reads 0.410 to 1.221 deg, 41.3 to 47.4 ns
and 4.71 to 6.73 uA/deg, and the detector's peak 135.0 to 198.6 mV against 123.9 to 183.9 mV with the
clamps. The five added devices move the draws of the detector as well, so the two runs compare
different samples, and the offset's rise from 1.221 to 1.348 deg is not the clamps' alone.

The tail's current rests on the step between the kit's lvt and standard thresholds, which the corners
move together; a skew between the two kinds would move the pump's gm with it.

The detector decks factor with KLU like the other transient decks, and the pump's dc sweeps with
Sparse. The planted pump fault (the output mirrors at 10 of their 20 fingers) is aimed at
pump_gain_tt: signoff sim at tt on 3c9863a with the patch applied reads 7.15 to 7.34 uA/deg against
the band's floor of 7.40.

## Quadrature bench

benches/quad.py is the command bench of the quad rows (quad_trimmed, quad_untrimmed, quad_stretch). A
point costs 51 to 56 CPU minutes, so the bench is not listed in signoff/malquad.toml; `make quad` runs it
through `signoff sim` from a copy of that configuration with the bench added (build/quad/). It
runs the duty and quadrature trims as the logic runs them and measures the four rising-edge spacings at
the final codes, one corner, mismatch sample and input amplitude (ain) a run. Every core run is one
deck of malquad_top's blocks without the loop filter (benches/quaddeck.py), the same text at every
code, so the sample's mismatch is the same in all of them.

| stage | what it runs |
|---|---|
| first run | 40 ns from rest at the mid codes, vtune held at the bias cell's preset (vd_rep at the run's operating point) and the bank at code 2, the code the loop bench's search keeps at ss. The order latch's state sets swap_q. A closed loop in this run ran vtune to a rail at both samples tried (doc/failures.md), so the preset stands in for the loop's null, where the loop bench reads zero detuning within 2.8 MHz at ss without mismatch; the detector's sample and the pump's current there are printed |
| core runs | 12 ns at each code a search asks for, 20 ns for the untrimmed run at the mid codes and for the final run; each starts its slow nodes (injection bias and gate coupling, varactor ladders, tuning slices, bank switch nodes) at the last run's means and the cores at the last run's phases, from decaying sine currents across the tanks |
| decisions | qdet alone, replaying one recorded period of the four phases, its averages started at the means that the core run's own qdet gates produced; the comparator is clocked at 4 ns and read 1.8 ns later |
| searches | benches/trimsearch.py, rtl/malquad_trim.sv's OP_SAR: 8 for a duty trim and 64 for the quadrature trim first, one bit a decision taken on the comparator's bit XOR chop, a second search in chop state 1, the mean rounded up applied. The two duty searches run side by side (each buffer's code moves only its own two phases), then the quadrature search at the duty codes found |
| span | runs at trim codes 0 and 127 with the final duty codes, after the final run |

A run whose four phases are not all switching in its kept window runs once more for 20 ns, and fails
the bench if they still are not (longer_runs counts them). A point takes 21 to 23 core runs and 30
detector runs, 51 to 56 CPU minutes at ss on this machine under a load of 10 to 12.

The trim DAC's 5 kohm output drives the cores' trim slices, which settle to half an LSB of a bit-6 step
in about 390 ns at ss. The charge the slices take as the cores start would return through it over a
similar time, far longer than a 12 ns run, so from 1 ps on every run holds the DAC's outputs through
100 ohm at the DAC's own operating point at that run's codes, which is where it settles them. Decisions
are therefore made on settled codes, not after the logic's settle count (see doc/failures.md, Quadrature
bench).

qdet is the first instance of both decks, so its transistors draw the same mismatch in the core and
decision runs; its resistors do not (ngspice draws them after every instance), which leaves the
averages' resistors and the ladder taps unmatched between the two. The decisions start the averages at
the core run's values and use no ladder tap.

The bench prints err_deg (the worst of the four spacings' deviation from 90 deg at the final codes),
err_untrimmed_deg (the same at the mid codes), the spacings, the offset the trim acts on (the mean of the
I to Q and Ib to Qb spacings less 90 deg), every search's two codes and the mean, the trim's reach down
and up from mid in degrees and its largest step between codes one apart among those visited, the bank
code and window steps, vtune, and the settling figures: settle_drift_deg, the worst change of any
spacing between the two halves of a decision run's kept window, and vq_residual_mv, how far the DAC
outputs moved from their operating point.
