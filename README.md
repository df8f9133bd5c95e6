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

Every figure below comes from the schematic (transistors with junction areas and estimated wire
loads) or from the model. The drawn ilfd is extracted and judged alone (signoff/ilfd.toml); its
figures are in the datasheet's layout section, and the benches of malquad still simulate ilfd's
schematic, because on the extracted block the top of the range misses 2.05 GHz at ss (2.018 GHz). Unless a row says otherwise, the figures come from one run of `.ci/run` on a clean clone of 416a94d
with an empty HOME (called "the whole run" below), on the cells as committed, with the varactors in the
m form that LVS needs; its verdict was SIGNOFF FAIL only because buffer samples 2 and 4 printed no duty,
which signoff/pending now lists (malquad:spec:duty_low, duty_high).

| figure | limit | tt | ss | ff | run | source |
|---|---|---|---|---|---|---|
| lock: wander of I against the input, 30 to 40 ns | at most 3 deg | 0.12 deg | 0.26 deg | 1.51 deg | loop, whole run | schematic |
| tune_sign (vtune's move from the preset's detuning) | 1 | 1 (+70.4 mV from +6.4 MHz) | 1 (-14.5 mV from -4.0 MHz) | 1 (+145.4 mV from +6.8 MHz) | loop, whole run | schematic |
| power | at most 50 mW at tt | 34.3 mW | 30.4 mW | 39.8 mW | loop, whole run | schematic |
| four-spacing quadrature error before trim | (at most 2 deg after trim) | 1.84 deg | 2.36 deg | 1.99 deg | loop, whole run | schematic |
| bank code kept by the search (window steps) | | 6 (0) | 2 (0) | 12 (0) | loop, whole run | schematic |
| search's aim error against core B | | -1.45 MHz | -5.92 MHz | +3.95 MHz | loop, whole run | schematic |
| one-sided lock range at the preset (lock trials) | | 75.3 MHz | 50.2 MHz | 97.4 MHz | loop, whole run | schematic |
| model against transistors, phase step | at most 20% | 10.9% | 6.3% | 8.5% | loop, whole run | model and schematic |
| model against transistors, frequency step | at most 20% | 26.7% (open) | 47.5% (open) | 33.7% (open) | loop, whole run | model and schematic |
| cold lock from enable | at most 40 us | 31.3 us | 31.27 us | 31.29 us | model, whole run | model with the logic |
| relock after a 100 ns gap, 108 return cases | at most 80 ns | 62 ns | 62 ns | 62 ns | model, whole run | model with the logic |
| relock of the cases that flipped no core / one / both | (40 ns stretch) | 10 / 62 / 10 ns | 8 / 62 / 8 ns | 6 / 62 / 6 ns | model, whole run | model with the logic |
| tracking bandwidth | 1 to 4 MHz | 2.25 to 2.90 MHz | 1.13 to 1.60 MHz | 2.62 to 3.53 MHz | model, whole run | model |
| tracking peaking | at most 1 dB | 0 dB | 0 dB | 0 dB | model, whole run | model |
| duty of each phase, untrimmed, injected cores, 8 mismatch samples at ss | 47 to 53% | 48.79 to 49.37% (nominal, code 5) | 48.94 to 51.33% in every sample, but samples 2, 3, 5, 6, 7 and 8 out of lock, drift up to 28.3 deg (code 1, open) | 48.96 to 48.97% (nominal, code 11) | buffer, signoff sim (ss 8 samples, tt and ff nominal) | extracted ilfd |
| pump offset at the upper / lower tap, degrees of output, either chop state | at most 1.43 deg (5% of the lock range) | -0.346 / +0.106 | -1.439 / +0.704 (open) | -0.211 / +0.057 | pump bench, signoff sim | pump schematic, ilfd extracted |
| detector's null through the pump, vtune at a quarter / three quarters | +-8 ps | +8.41 / +8.99 ps (open) | -1.87 / -1.17 ps | not run to the end | make spd-null | schematic |
| lowest free-running frequency, worst corner | at most 1.95 GHz | | | 1.830 GHz (-40 C) | core, whole run | schematic |
| highest free-running frequency, worst corner | at least 2.05 GHz | | 2.172 GHz (125 C) | | core, whole run | schematic |
| least band overlap, share of the larger step | at least 20% | | 127.6% (125 C) | | core, whole run | schematic |
| logic bench failures, unknown outputs after reset | 0, 0 | 0 (one listed miss, window_step_order), 0 | | | logic, whole run | logic with the model |
| added random jitter | at most 1 ps rms | not built yet | | | jitter bench | |
| quadrature error after trim, mismatch samples at 0.2 Vppd | at most 2 deg | | 2.29 deg at sample 2 (untrimmed 5.85 deg); sample 1 stopped at the mid codes (order latch not valid) | | `make quad` (2 samples, ain 0.2) at d848991 | schematic |
| the same at 0.6 Vppd | at most 2 deg | | not run since the trims' chop fix (20.51 deg at sample 2 before it) | | `make quad QUAD_AIN=0.6` | schematic |

The frequency step's agreement is open (agree_freq); doc/failures.md keeps its attempts.

The 0.2 Vppd figure is from d848991, after the trims took cmp XOR chop and qtrim_dac took its 10 kohm
ladder, on the cells before the Pierce cut and the varactors' row form. Before the chop fix the second
search in each chop state ran away from the null and sample 2 read 19.09 deg (doc/failures.md,
Quadrature bench). The bench holds vtune at the bias cell's preset and the bank at code 2, and decides
on settled codes (doc/design.md, Quadrature bench). The 8-sample run has not been made. At 51 to
56 CPU minutes a point the bench is not in signoff/malquad.toml (16 points would take the sign-off
past its time): `make quad` runs it from a copy of that configuration with its bench added.

Run times, in CPU minutes a corner from the whole run (one thread a run, 8 cores, under a load of 8
to 22). The time-outs allow four times a run's wall time on this machine. Each model and loop bench
starts a batch's runs only while a core is free of ngspice runs:

| bench | tt | ss | ff | time-out |
|---|---|---|---|---|
| core (one ilfd a run, 60 runs a point, both temperature ends; also in signoff/ilfd.toml on the extracted block) | 10.3 | | 8.7 | 45 |
| buffer (a mismatch sample or a nominal run, 50 ns, extracted ilfd, signoff sim) | 9.0 | 7.2 to 8.5 | 12.7 | 35 |
| model (tuning, block fits, logic) | 4.1 + 8.4 + 2 | 4.0 + 8.1 + 2 | 9.5 + 10.8 + 2 | 120 |
| loop (tuning, block fits, lock trials, 90 ns deck, now two 65 ns runs) | 4.5 + 8.2 + 11.9 + 10.6 | 4.5 + 7.5 + 22.8 + 9.2 | 9.7 + 10.6 + 33.0 + 33.8 | 180 |
| pump (two detector decks and a dc deck; `make pump`, outside the sign-off) | 10.2 | 9.3 | 8.8 | 40 |
| logic (no corners) | 2.5 | | | 20 |
| quad (a mismatch sample at one amplitude: 21 to 23 core runs and 30 detector runs) | | 51 to 66 | | 240 |

The core figures are from signoff sim on the schematic, the buffer's from signoff sim on the extracted
ilfd (CPU time of each ngspice run), the others from the whole run. Runs on
the extracted ilfd at tt, with every deck on Sparse, read as follows (CPU minutes, this machine under
a load of about 10).

| run | CPU minutes | how it was run |
|---|---|---|
| loop bench, tuning | 6.7 | signoff sim loop at tt, MALQUAD_JOBS=1 |
| loop bench, 90 ns deck (before the split) | 15.3 | the same run |
| loop bench, a 40 ns lock trial | 2.5 to 5 | the same run, 14 trials without the model's prediction |
| phase step run, 65 ns | 9.4 | ngspice with signoff's .spiceinit, beside the next |
| frequency step run, 65 ns | 9.3 | the same |
| core bench, the point at 125 C | about 11 | signoff sim core at tt, -j 1 |

The two step runs repeat the 90 ns deck exactly up to their steps (the same edges of I, lock, spacing,
duty, power and vtune), so the longest run at tt fell from 15.3 to 9.4 CPU minutes, for 22% more CPU in
all. The frequency step now starts at 40 ns, where vtune climbs 2.28 mV/ns rather than 1.41, and I
settles 2.63 deg after it against 2.90 deg at 65 ns. The loop bench at ff (33.8 CPU minutes in one
run) has not been run since. That run
took 5304 s (88 minutes) for the whole of .ci/run on this machine, with a 4-core worker running beside
it for its first hour: signoff/ilfd.toml about 11 minutes (its core bench on the extracted block 571 s),
signoff/malquad.toml's spec check 3848 s and its two planted faults 856 s, both caught. That is over the
75 minutes asked with the drawn block; the loop bench at ff sets the malquad run (loop_runtime, open).

The last whole run of .ci/run on a clean clone (34f1e24, after the Pierce cut to 32.3 um, the
varactors' row form, the trims' chop fix and the replica's 7.1 fF) took 5078 s: signoff/ilfd.toml read
OPEN (only the licon.16 tool row; range_high on the extracted block 2.0789 / 2.0750 GHz at ss), and
signoff/malquad.toml's spec check 3725 s and faults 702 s read FAIL on four items that were not yet
listed: track_bw 4.127 MHz at ff, no tune_sign at ff, agree_phase 23.65% at ss, and the pump fault,
which track_bw's miss disarms. They are now in signoff/pending with those figures. The searched codes
moved to 8 / 4 / 14 (tt / ss / ff), lock error 0.15 / 0.18 / 1.52 deg, power 34.5 / 30.6 / 40.1 mW,
cold lock 35.2 us, relock 62 ns. The table above still gives the run at 416a94d.

![lock transient at tt](doc/img/lock_tt.png)

doc/img/lock_tt.png is generated by scripts/plot_lock.py from the tt run of the loop bench in the whole run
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
(build/extracted/ilfd.merged.spice); `make test` runs both first. `make review` runs the design-review decks at typical, `make lockrange` the lock range at
every corner, `make spd-null` the detector's null through the pump, `make model-params` the model's
parameter set at tt for the logic bench, `make plot-tuning` the tuning curves and `make bringup` the
loop with behavioural stand-ins (benches/bringup/).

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
| benches/ | ngspice decks of the block benches; loop.py (the model and loop command benches) with its stages beside it (corner.py, ngspice.py, tuning.py, modelfit.py, locktrials.py, loopdeck.py, agreement.py, modelrows.py), fits.py (the model's fits), waves.py (measurements, raw files through spicelib), logic.py (the logic bench), lockrange.py |
| model/ | the edge-by-edge model: averaged equations (core.py), the plant the logic sees (plant.py), the tracking response (response.py), its parameter sets (params.py) |
| rtl/ | the logic in SystemVerilog: sequencer, search, counter, trims, order, registers |
| layout/ | ilfd.py, the drawn ilfd (`make layout` writes build/gds/ilfd.gds with PYTHON_EXE); merge_fingers.py, which joins the extraction's parallel fingers |
| signoff/ | malquad.toml (benches and cells), ilfd.toml (the drawn ilfd), the locked malquad.limits.toml and ilfd.limits.toml, and pending |
| tests/ | short tests of the measurement code and the model; tests/logic/ holds the cocotb cases and the reset test; tests/cases/ holds inputs the project wrote (model_tt.json from `make model-params`); tests/faults/ the planted logic, pump and layout faults |
| scripts/ | plot_lock.py, plot_tuning.py and plot_layout.py, which generate doc/img/lock_tt.png, doc/img/tuning_tt.png and doc/img/layout_ilfd.png |
| doc/ | design description, datasheet, review table, design failures |
