# Malquad

Malquad is the receive-side quadrature clock generator of a die-to-die link on SKY130 (1.8 V +-5%,
-40 to 125 C). The link forwards a 3.9 to 4.1 GHz clock; Malquad divides it by 2 in two Pierce
injection-locked cores driven in antiphase and hands four phases I, Q, Ib and Qb at 1.95 to 2.05 GHz,
rail to rail, to quarter-rate samplers. A 4-bit MIM bank puts the tanks near half the input frequency,
and a tracking loop holds core A at the middle of its locking range by sampling the input where the
two cores' tank signals cross. doc/design.md describes the design and doc/datasheet.md gives ports,
operating conditions and every figure with its run.

```
 CKIN_P/N -> cml_rx (limiting, 100 ohm) -+-> rx_p -> inj_gm A (NMOS across tank A) -> core A (d_a, g_a) -> cml2cmos -> I, IB
                                         |   rx_n -> inj_gm B (NMOS across tank B) -> core B (d_b, g_b) -> cml2cmos -> Q, QB
              ck_ok (missing edge) ------+                          ^ vtune   ^ vq_p / vq_n   (swap_q, duty codes)
                                         +-> spd: rx -> replica CML stage -> track-and-hold, clocked where 0.28 A + B crosses
                                                -> cp (frozen by ck_ok) -> lpf -> vtune (preset: vd_rep)
        d_a/g_a (clock), d_b/g_b (data) -> order latch -> order, valid ----------------------------> logic
        Q -> tspc_div32 -> div ----------------------------------------------------------------------> logic
        I, Ib, Q, Qb, vtune -> qdet (XOR/XNOR, averages, mux, chopped comparator) -> cmp -----------> logic
        logic (rtl/) -> bank[3:0], trim[6:0], duty_i[3:0], duty_q[3:0], inj_en, swap_q, chop, sel
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of 78ddd79 with an empty HOME
(called "the whole run" below), unless a row names another run. Its transistor figures are those of the
run at 4924af2, on the same cells and decks; the logic's sequence is what changed. Every bench of signoff/malquad.toml
simulates ilfd's merged extraction (Magic's capacitance extraction of the drawn block with each
device's parallel fingers joined); the other blocks are schematics with junction areas and
estimated wire loads. The model rows come from the edge-by-edge model fitted to block runs on that
netlist at each corner. The verdict was SIGNOFF OPEN for both configurations: signoff/ilfd.toml on
the licon.16 tool row, signoff/malquad.toml on the rows in signoff/pending (quad_trimmed, free_edges,
jitter, tune_sign at ss, agree_freq, pump_recovery and the flow rows), with both planted faults caught.
The pending list was rewritten from that run. The loop bench's ff column comes from decks whose
operating point fell to ngspice's transient operating point, so they started with vtune 0.22 V under the
preset (loop_ff_start): those figures are printed but are not the loop from the preset.

| figure | limit | tt | ss | ff | run | source |
|---|---|---|---|---|---|---|
| lock: wander of I against the input, 30 to 40 ns | at most 3 deg | 0.053 deg | 0.124 deg | 0.308 deg (start off the preset) | loop, whole run | extracted ilfd |
| lock at ss, 1.71 V, -40 C with the tanks settled: wander of I over 290 to 300 ns, quadrature before trim | | | 0.0097 deg, 1.60 deg (code 1, 4.1 GHz, 0.2 Vppd; swing 0.3597 V) | | make settled at 93ee4b4 | extracted ilfd |
| tune_sign (vtune's move from the preset / on the deck aimed 10 MHz away) | 1 | 1 (-37.22 mV from -2.97 MHz; -80.38 mV from -12.97 MHz) | -1 (-34.51 mV from +2.14 MHz, open; +8.45 mV from +12.14 MHz) | 1 (+114.76 mV from +11.50 MHz; +91.07 mV from +21.50 MHz; start off the preset, not a reading) | loop, whole run | extracted ilfd |
| power | at most 50 mW at tt | 36.76 mW | 32.92 mW | 42.22 mW | loop, whole run | extracted ilfd |
| four-spacing quadrature error before trim | (at most 2 deg after trim) | 2.08 deg | 0.79 deg | 3.74 deg (start off the preset) | loop, whole run | extracted ilfd |
| bank code kept by the search (window steps), aim error against core B | | 5 (0), +1.60 MHz | 1 (0), -0.77 MHz | 10 (0), +6.11 MHz | loop, whole run | extracted ilfd |
| one-sided lock range at the preset (lock trials); model's over it | | 64.42 MHz; 1.19 | 43.14 MHz; 1.16 | 85.65 MHz; 1.24 | loop, whole run | extracted ilfd |
| model against transistors, phase step | at most 20% | 2.00% | 11.08% | 9.66% (start off the preset) | loop, whole run | model and extracted ilfd |
| model against transistors, frequency step | at most 20% | 36.44% (open) | 63.44% (open) | 24.31% (open; start off the preset) | loop, whole run | model and extracted ilfd |
| cold lock from enable | at most 40 us | 33.70 us | 33.73 us | 33.72 us | model, whole run | model with the logic |
| cold lock on core B's settled bands (150 ns runs at the preset, make bands at 3913367), inputs 3.9 to 4.1 GHz in 25 MHz steps | at most 40 us | | 38.94 us at 4.1 GHz, where code 0 takes a fifth count window; 33.73 us at the other eight inputs | | cold_settled, whole run | logic on the model, ss fits |
| relock after a 100 ns gap, 108 return cases | at most 80 ns (40 ns stretch) | 8 ns | 12 ns | 4 ns | model, whole run | model with the logic |
| relock of the cases that flipped no core / one / both | | 6 / 8 / 6 ns | 12 / 8 / 12 ns | 4 / 4 / 4 ns | model, whole run | model with the logic |
| tracking bandwidth, both span ends and both end bands | 1 to 4 MHz (aim 1.2 to 3.6) | 2.409 to 3.065 MHz | 1.478 to 2.074 MHz | 2.044 to 2.712 MHz | model, whole run | model |
| tracking peaking | at most 1 dB | 0 dB | 0 dB | 0 dB | model, whole run | model |
| bank code kept by the search (model bench) | | 5 | 1 | 10 | model, whole run | extracted ilfd |
| loaded cores at codes 0 / 15 at the preset (6 ns tuning trials), margin to 2.05 / 1.95 GHz | at least 1% of the range | +99.7 / +192.4 MHz | +34.4 / +270.9 MHz | +176.8 / +106.1 MHz | model, whole run | extracted ilfd |
| the slower core at bank code 0, injection off, preset, tanks settled (150 ns), -40 / 125 C, margin to 2.05 GHz | | (code 0 not in range) | +11.3 / +23.5 MHz (range_margin_cold) | (code 0 not in range) | make free at 6ccfebb | extracted ilfd |
| duty of each phase, untrimmed, injected cores, 8 mismatch samples | 47 to 53% | | 48.78 to 50.85% over all eight samples (largest drift 2.71 deg, sample 1) | | buffer, whole run | extracted ilfd |
| buffers on the free-running cores: least share of tank periods with a rising edge on each of I, Ib, Q, Qb, every in-range code, -40 and 125 C | at least 0.99 | 1.0000 | 1.0000 (least settled swing 0.2957 V peak d - g) | 1.0000 | make free at 6ccfebb, outside the sign-off (free_edges) | extracted ilfd |
| the buffer alone on 0.14 V peak differential at 2.05 GHz, -40 and 125 C | at least 0.99 | 1 | 1 | 1 | buffer_input, whole run | schematic |
| pump offset, worst tap and chop state, degrees of output | at most 1.43 deg | 0.126 deg | 0.260 deg | 0.134 deg | pump, whole run | pump schematic, ilfd extracted |
| the same over 8 mismatch samples | at most 1.43 deg | | 0.376 to 1.348 deg | | pump, whole run | pump schematic, ilfd extracted |
| pump gain gm x slope against the loop's band | tt 7.40 to 17.33, ss 5.93 to 12.21, ff 9.89 to 21.56 uA/deg | 13.96 to 14.32 | 6.49 to 6.70 | 16.84 to 17.27 | pump, whole run | pump schematic, ilfd extracted |
| lowest free-running frequency, worst corner | at most 1.95 GHz | | | 1.802 GHz (-40 C) | core, whole run | extracted ilfd |
| highest free-running frequency, worst corner | at least 2.05 GHz | | 2.1356 GHz (125 C) | | core, whole run (malquad and ilfd) | extracted ilfd |
| least band overlap, share of the larger step | at least 20% | | 125.86% (125 C) | | core, whole run | extracted ilfd |
| pump mirrors' recovery after a +-0.4 V step's return, slowest | at most 13 ns (relock budget) | 21.9 ns (open) | 25.5 ns; 23.7 to 27.1 ns over 8 samples (open) | 16.8 ns (open) | pump, whole run | pump schematic, ilfd extracted |
| model's lock point in the one-sided lock range at the preset | | +6.06% | -10.49% | -6.55% | loop, whole run | model |
| logic bench failures, unknown outputs after reset | 0, 0 | 0 (one listed miss, relock_flips_one_core; relock_flips_core_b passes), 0 | | | logic, whole run | logic with the model |
| detector's null through the pump, vtune at a quarter / three quarters | +-8 ps | +5.55 / +5.47 ps | -4.62 / -4.58 ps | +16.27 / +5.23 ps (open) | make spd-null, schematic ilfd, not rerun on the extraction; the multiplying detector of 0c7d61f (not kept) read +4.63 / +3.82, +6.36 (lower end) and -0.14 / +0.89 ps on the extraction | schematic |
| added random jitter | at most 1 ps rms | not built yet | | | jitter bench | |
| quadrature error after trim, mismatch samples at 0.2 Vppd | at most 2 deg | | 2.29 deg at sample 2 (untrimmed 5.85 deg); sample 1 stopped at the mid codes (order latch not valid) | | `make quad` (2 samples, ain 0.2) at d848991, schematic ilfd | schematic |

The pump's tail current rises with temperature so that its gm holds over corners, and its output
mirrors keep gm within 3% of the preset's at both taps at 1.71 V (doc/design.md, Pump bench). Clamps on
the pair's drains keep a starved side's mirror from switching fully off, which halves its return after a
large error but leaves it over the 13 ns that relock's budget leaves (pump_recovery); the model's pump
carries the fitted remainder, and relock still reads 8 / 12 / 4 ns. The output swap follows the order
latch once the order is accepted, so a relock that flips one core no longer waits 61 ns for the
synchronised order read. tune_sign reads -1 at ss because the loop settles on the detector's null, a
few MHz of detuning from the lock range's middle (spd_null); the former cells' loop moved vtune the
same way there. The frequency step's agreement is open (agree_freq).
doc/failures.md keeps the attempts on each.

The quadrature figure is from d848991, on the cells before the Pierce cut, the varactors' row form and
the extraction. The bench holds vtune at the bias cell's preset and decides on settled codes
(doc/design.md, Quadrature bench). The 8-sample run has not been made. At 51 to 66 CPU minutes a point
the bench is not in signoff/malquad.toml: `make quad` runs it from a copy of that configuration with
its bench added.

Run times from the whole run (one thread an ngspice run, 8 cores, both configurations side by side,
a load average of 8 to 14 where it was read, nothing else running). This machine takes about twice the
CPU time of the one that ran 4924af2 on the same decks: the model bench at ss, run on it beside make
bands (at most 8 runs at once), printed 6.67 + 9.75 CPU minutes against 3.2 + 4.6 there. The model, loop and pump figures are the CPU minutes each bench prints
(tuning_cpu_min, fit_cpu_min, lock_cpu_min, loop_cpu_min, bench_cpu_min); the core and buffer figures
are minutes of wall from each point's folder, under that load. Every transient deck factors with KLU
at pivrel 1e-8 (doc/design.md). The time-outs were set at about four times a point's CPU minutes on the faster machine; on this one the core points and the loop bench at ff have less than four times in hand (loop_runtime). Each model
and loop bench starts a batch's runs only while a core is free of ngspice runs:

| bench | tt | ss | ff | time-out |
|---|---|---|---|---|
| core (one ilfd a run, both temperature ends; the same points in signoff/ilfd.toml), wall | 21 / 22 | 22 / 21 | 21 / 22 | 45 |
| buffer (a mismatch sample, 70 ns), wall | | 15 to 25 | | 60 |
| buffer_input (the buffer alone, 40 ns, -40 / 125 C) | 0.15 / 0.15 | 0.14 / 0.15 | 0.16 / 0.15 | 10 |
| model (tuning + block fits; the logic's cold lock and relock runs in Icarus are not counted) | 5.8 + 9.9 | 6.1 + 9.5 | 8.7 + 12.9 | 120 |
| loop (tuning + block fits + lock trials + the two step runs side by side) | 6.2 + 10.8 + 24.6 + 23.8 | 6.0 + 10.5 + 21.3 + 21.0 | 9.0 + 12.7 + 23.0 + 42.7 | 180 |
| pump (two detector decks, a dc deck and the step; a nominal point or a mismatch sample) | 7.1 | 8.8, samples 7.5 to 9.6 | 9.2 | 45 |
| logic (no corners), wall | about 3 | | | 20 |
| cold_settled (nine cold locks in Icarus, run at ss only), wall | | about 1.5 | | 10 |
| quad (`make quad`, outside the sign-off: a mismatch sample at one amplitude) | | 51 to 66 (at d848991) | | 240 |
| free (`make free`, outside the sign-off, -40 / 125 C; make free at 6ccfebb, six points side by side on 8 cores, on the faster machine) | 27.58 / 19.02 | 18.93 / 14.70 | 35.47 / 26.86 | 320 |
| bands (`make bands`, outside the sign-off: the 16 codes' 150 ns runs at 125 C, side by side on 8 cores) | | 73.9 (at 3913367) | | 320 |

The whole of .ci/run took 5424 s (90 minutes): set-up, the short tests, the layout and its
extraction, then signoff/ilfd.toml (spec 1368 s) side by side with signoff/malquad.toml (spec 5109 s,
its two planted faults 285 s, both caught). A second run, on a clean clone of fd0d58a (the same benches;
every figure equal), took 6080 s (101 minutes). The run at 4924af2 took 3588 s on the faster machine, and
the run at 6ce336e 5887 s; whether 6ce336e's machine was the slower kind too is not known. The free bench (142.6 CPU minutes for its six points) is not in
this run (free_edges). On a machine four times slower the run would not end in 120 minutes
(loop_runtime).

![lock transient at tt](doc/img/lock_tt.png)

doc/img/lock_tt.png is generated by scripts/plot_lock.py from the tt run of the loop bench in the whole
run of .ci/run at 416a94d, on ilfd's schematic; it has not been redrawn from a run on the extraction
(`make plot` after `make run` makes one from a run of its own). The image shows the former 90 ns deck,
with its steps at 40 ns (30 deg of input phase) and 65 ns (10 MHz of input frequency). The bench now
runs each step at 40 ns in a run of its own, and the script draws both runs. The shaded window is where
lock is judged.

![tuning curves at tt](doc/img/tuning_tt.png)

doc/img/tuning_tt.png is generated by scripts/plot_tuning.py (`make plot-tuning`) from plain ngspice
runs of benches/tuning.sp at tt, 27 C, on the schematic: the free-running frequency of one core at each
bank code and 13 values of vtune from 0 to VDD, injection off. The dotted lines are the window taps at
VDD/6 and 5VDD/6, the dashed line is the preset, and the shaded band is the 1.95 to 2.05 GHz output range.
The committed plot joins two runs: codes 0 to 6 from a run whose 7.5 ns transients stopped it at code 7,
and codes 7 to 15 from the deck as committed (8.2 ns), limited to those codes. Over the span between the
taps Kv stays within 15% of its peak (0.15 V segments, codes 0, 4, 8, 12 and 15 checked).

## Commands

    make run     # the closed transistor loop at typical; prints the results of the loop bench
    make test    # the short tests, then `signoff run` whole on every configuration in signoff/

Both install the Python packages they import (numpy, scipy, pytest, matplotlib, cocotb, spicelib,
klayout) when they are missing. `make layout` draws the ilfd (build/gds/ilfd.gds) and `make extracted`
extracts it through `signoff extract`, with each device's parallel fingers joined
(build/extracted/ilfd.merged.spice); `make test` runs both first, then signs off signoff/ilfd.toml and
signoff/malquad.toml side by side and prints each one's log whole when it ends (the last line is
malquad's verdict). `make review` runs the design-review decks at typical, `make lockrange` the lock range at
every corner, `make spd-null` the detector's null through the pump, `make model-params` the model's
parameter set at tt for the logic bench, `make pump` the pump bench at one corner (PUMP_CORNER,
PUMP_SAMPLES), `make free` the free bench (the free-running cores with every tank load, as the bank
search counts them) at tt, ss and ff and both temperature ends, `make bands` core b's settled band at
every code at ss and 125 C and then `make settled-case` the cold-lock case that bench cold_settled
runs on them (tests/cases/model_ss_settled.json), `make settled` the closed transistor loop held 300 ns with no step at one corner and
temperature (SETTLED_CORNER, SETTLED_TEMP; ss and -40 C by default), `make plot-tuning` the tuning
curves and `make bringup` the loop with behavioural stand-ins (benches/bringup/).

## Tools

The project needs ngspice 45, Icarus Verilog 13, Python 3 with numpy, scipy, cocotb 2, spicelib
1.6.4 (benches/waves.py reads ngspice's raw files with it) and klayout (layout/ilfd.py draws with
it), Magic and Netgen (which signoff runs for DRC, LVS and extraction), and the SKY130 kit under
`$PDK_ROOT`.
Sign-off is the `signoff` command (read `signoff help`), which the project uses and does not change. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. While rows of the specification are unmet or
parts are not built, `signoff run` ends in `SIGNOFF OPEN`, and signoff/pending lists every open item
with its reason; `make test` prints that list.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; malquad_top.spice joins them with the coils |
| benches/ | ngspice decks of the block benches; free.py (the free-running cores as the bank search counts them); loop.py (the model and loop command benches) with its stages beside it (corner.py, ngspice.py, tuning.py, modelfit.py, locktrials.py, loopdeck.py, agreement.py, modelrows.py), fits.py (the model's fits), waves.py (measurements, raw files through spicelib), logic.py (the logic bench), lockrange.py |
| model/ | the edge-by-edge model: averaged equations (core.py), the plant the logic sees (plant.py), the tracking response (response.py), its parameter sets (params.py) |
| rtl/ | the logic in SystemVerilog: sequencer, search, counter, trims, order, registers |
| layout/ | ilfd.py, the drawn ilfd (`make layout` writes build/gds/ilfd.gds with PYTHON_EXE); merge_fingers.py, which joins the extraction's parallel fingers |
| signoff/ | malquad.toml (benches and cells), ilfd.toml (the drawn ilfd), the locked malquad.limits.toml and ilfd.limits.toml, and pending |
| tests/ | short tests of the measurement code and the model; tests/logic/ holds the cocotb cases and the reset test; tests/cases/ holds inputs the project wrote (model_tt.json from `make model-params`); tests/faults/ the planted logic, pump and layout faults |
| scripts/ | plot_lock.py, plot_tuning.py and plot_layout.py, which generate doc/img/lock_tt.png, doc/img/tuning_tt.png and doc/img/layout_ilfd.png |
| doc/ | design description, datasheet, review table, design failures |
