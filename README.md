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
loads) or from the model; nothing is extracted yet. The run that made each figure is
named beside it: loop.py is the loop bench (`benches/loop.py loop`), model the model bench, each
under `signoff sim` (`make run` makes the loop run at tt) or in `signoff run signoff/malquad.toml`; the
decks named ran as plain ngspice (`make review`).

| figure | limit | value | corner | run | source |
|---|---|---|---|---|---|
| lock: wander of I against the input, 30 to 40 ns | at most 3 deg | 0.14 deg; 0.25 deg; 1.34 deg | tt; ss; ff | loop.py | schematic |
| tracking loop moves vtune toward zero detuning (tune_sign) | 1 | 1; 1; 1 (vtune moved 116, 12.6 and 204 mV toward it from +9.3, +3.1 and +35.2 MHz) | tt; ss; ff | loop.py | schematic |
| power | at most 50 mW | 34.4 mW (30.4 ss, 39.2 ff) | tt | loop.py | schematic |
| lowest free-running frequency, worst corner | at most 1.95 GHz | 1.834 GHz | ff -40 C | core | schematic |
| highest free-running frequency, worst corner | at least 2.05 GHz | 2.181 GHz | ss 125 C | core | schematic |
| least band overlap, share of the larger step | at least 20% | 130.2% | ss 125 C | core | schematic |
| duty of each phase, untrimmed, injected cores, 8 mismatch samples | 47 to 53% | 47.04 to 50.52% | ss | buffer | schematic |
| four-spacing quadrature error before trim | (at most 2 deg after trim) | 0.74 deg; 1.60 deg; 1.28 deg | tt; ss; ff | loop.py | schematic |
| one-sided lock range on the loaded cores at the preset (lock trials) | | 73.8 MHz; 46.9 MHz; 97.9 MHz | tt; ss; ff | model | schematic |
| model's lock range over the lock trials' | | 1.054; 1.085; 1.119 | tt; ss; ff | model | model and schematic |
| cold lock from enable | at most 40 us | 31.3 us; 31.29 us; 31.29 us | tt; ss; ff | model | model with the logic |
| relock after a 100 ns gap, 108 return cases | at most 80 ns | 62 ns at each corner | tt; ss; ff | model | model with the logic |
| tracking bandwidth (1:3.5 pump, see below) | 1 to 4 MHz | 2.60 to 3.33 MHz; 1.28 to 1.81 MHz; 3.00 to 4.006 MHz | tt; ss; ff | model | model |
| tracking peaking | at most 1 dB | 0 dB | tt; ss; ff | model | model |
| model against transistors, phase step | at most 20% | 12.8%; 8.1%; 9.1% | tt; ss; ff | loop.py (recomputed) | model and schematic |
| model against transistors, frequency step | at most 20% | 25.2%; 30.9%; 23.5% (open) | tt; ss; ff | loop.py (recomputed) | model and schematic |
| logic bench failures, unknown outputs after reset | 0, 0 | 0 (one listed miss, window_step_order), 0 | | logic (signoff sim) | logic with the model |
| added random jitter | at most 1 ps rms | not built yet | | jitter bench | |
| quadrature error after trim | at most 2 deg | not built yet | | quad bench and logic | |

The loop and model rows come from `signoff sim signoff/malquad.toml loop` and `... model` at each corner
on the cells with the replica's added load and the pump's outputs at 1:3.5. At ff the model read 4.006
MHz at its fastest case (the near end band at the upper tap), over the 4 allowed, so the pump's outputs
went to 1:3.25: benches/cp.sp reads its gm 0.93 times the 1:3.5 figure at every corner, which puts the
model's range at about 2.42 to 3.10, 1.19 to 1.68 and 2.79 to 3.73 MHz; at ff the model bench's fits on the 1:3.25 cells (signoff sim, its parameter set read by tracking_cases before its lock trials ended) give 2.75 to 3.69 MHz; the whole `signoff run` is the
run on the 1:3.25 cells. "recomputed" marks the two agreement figures, which come from the same runs'
waveforms and parameter sets with the model's filter started at vtune's slope on the transistors
(doc/failures.md); the runs themselves printed 9.5 / 8.1 / 9.1% and 50.8 / 28.0 / 63.9% with the filter
at rest. The core and buffer rows are from the last whole `signoff run`; neither bench holds the
detector or the pump.

Run times (CPU minutes a corner, one thread each, this machine under `signoff sim` with other runs
beside them; the time-outs allow four times the wall time). The model and loop benches run their fit
decks and lock trials in batches of up to four, and the loop bench runs its transistor deck beside them:

| bench | tt | ss | ff | time-out |
|---|---|---|---|---|
| core (six runs a corner, both temperature ends) | about 6 | about 6.5 | about 6 | 30 |
| buffer (a mismatch sample, 50 ns) | | about 5 | | 30 |
| model (tuning, block fits, lock trials, logic) | 5.2 + 8.7 + 17.7 + 2 | 5.3 + 8.4 + 17.4 + 2 | 11.8 + 11.3 + 62.2 + 2 | 120 |
| loop (tuning, block fits, lock trials, 90 ns deck) | 5.4 + 8.7 + 18.0 + 14.6 | 5.0 + 8.4 + 29.6 + 13.2 | 11.6 + 11.4 + 62.2 + 29.1 | 180 |
| logic (no corners) | 2.5 | | | 20 |

At ff the model's lock range stood 12% wide of the trials, and the lock trials took 12 runs in 5
passes in each bench; the first pass now adds a trial at 0.8 of the predicted half-range on each
side, which on those runs' outcomes would have bracketed ff's lower edge in the first pass. The whole
`signoff run` on an 8-core machine is not yet inside the 60 minutes asked (loop_runtime, open).

![lock transient at tt](doc/img/lock_tt.png)

doc/img/lock_tt.png is generated by scripts/plot_lock.py from the tt run of the loop bench (`make plot`
after `make run`). The steps at 40 ns (30 deg of input phase) and 65 ns (10 MHz of input frequency) are
the bench's own; the shaded window is where lock is judged.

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

Both install the Python packages they import (numpy, scipy, pytest, matplotlib, cocotb) when they are
missing. `make review` runs the design-review decks at typical, `make lockrange` the lock range at
every corner, `make spd-null` the detector's null through the pump, `make model-params` the model's
parameter set at tt for the logic bench, `make plot-tuning` the tuning curves and `make bringup` the
loop with behavioural stand-ins (benches/bringup/).

## Tools

The project needs ngspice 45, Icarus Verilog 13, Python 3 with numpy, scipy, cocotb 2 and spicelib
1.6.4 (benches/waves.py reads ngspice's raw files with it), and the SKY130 kit under `$PDK_ROOT`.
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
| signoff/ | malquad.toml (benches and cells), the locked malquad.limits.toml, and pending |
| tests/ | short tests of the measurement code and the model; tests/logic/ holds the cocotb cases and the reset test; tests/cases/ holds inputs the project wrote (model_tt.json from `make model-params`); tests/faults/ the planted logic fault and the planted pump fault |
| scripts/ | plot_lock.py and plot_tuning.py, which generate doc/img/lock_tt.png and doc/img/tuning_tt.png |
| doc/ | design description, datasheet, review table, design failures |
