# Design review: findings and their coverage

Each finding of the plan's review (R1 to R13), the findings raised since (R14 and later), and the
cases of the second review of the plan (S1 to S4) are listed with the test or run that covers them.
"Not built yet" means the part that the finding concerns does not exist; such parts are listed in
signoff/pending. A run named `benches/X.sp` is a plain deck; `loop.py` is `benches/loop.py loop`
(run by `make run` at tt, and by `signoff run` at every corner).

| finding | covered by | status |
|---|---|---|
| R1 band-search count aliases | logic bench with known counts at 1.95 and 2.05 GHz and both bank ends | not built yet (logic) |
| R2 SPD null moves with buffer delay | `benches/spd.sp` (psi against phase, tt ss ff); `benches/spd_null.sp` (core plus SPD, f_in swept at fixed vtune; `make spd-null`) | open: psi moves 94 ps over corners (-1.6, +49.9, -43.6 ps at tt, ss, ff with equal weights), the clock converter's delay being unmatched; spd_null.sp has run one of its three passes, which put the null about 40 ps of input from the lock range's middle before the 0.28 weighting |
| R3 search residual against span and lock range | `benches/core.sp` (each code's span above and below the preset); `benches/lockrange.sp` | spans printed for every code at each corner and temperature; a code's frequency at the preset moves -4.4 to +6.4 MHz from -40 to 125 C, against a least span of 17.4 MHz (ss) either side of the preset (core bench in the sign-off run); lock range see the datasheet; the model case is not built yet |
| R4 tracking-loop gain spread | model bandwidth and peaking at both span ends and end bands | not built yet (model); varactor flatness missed (Kv within 15% only from 0.55 to 1.25 V); pump not biased from a gm x a2 replica |
| R5 trim LSB and span | quad rows at 200 and 600 mVppd over mismatch | not built yet (quad bench, logic) |
| R6 order at 2 GHz | `benches/order.sp`: I leading and lagging, 75 and 105 deg | reads right at tt, ss 125 C, ff -40 C at 2.0 GHz; 1.95 and 2.05 GHz and the other temperature ends not run |
| R7 model core against built core | loop.py prints the transistor figures; model comparison | not built yet (model) |
| R8 pump through a clock gap | `benches/ckok.sp` (latency); spd freeze | ck_ok falls within 1.8 ns at tt, ss, ff; direct injection carries no DC, so the core's bias is the same with injection on, off or a static input; model relock not built yet |
| R9 four spacings see duty | loop.py prints all four spacings and each duty; `benches/buffer.sp` | measured at tt in the loop; duty trims not built yet (logic) |
| R10 switches at rx's common mode, kickback, sampling edge | spd: CMOS track-and-hold behind the replica stage, rising crossing | built; kickback into the cores not measured apart |
| R11 lock detector counts core B only | logic bench | not built yet (logic) |
| R12 vtune couples the cores | series 5 kohm and 2 pF MIM on vtune in each core | built; coupling not measured apart |
| R13 lock range centred on the measured free-running frequency | loop.py picks the code from measured frequencies with the measured pull of injection | built |
| R14 injection into the drain does not lock (found in design) | `benches/lockrange.sp` | the tail-fed pair into the drain held no lock within 2.7 MHz at tt; replaced by direct injection, an NMOS across the tank driven from rx |
| R15 the SPD's null sits at the edge of the lock range with direct injection (found in design) | loop.py (held sample against time); spd summing slicer | the slicer adds 0.28 of core A to core B; at tt the sample sits within 3 mV of zero in lock and vtune moves toward zero detuning in the sign-off run, but its gain in the loop is about a tenth of the block bench's (open, in signoff/pending) |
| R16 core B locks ahead of or behind A, and the slicer's sign follows (found in design) | loop.py probe run reads the order latch and sets swap_q; spd takes -B when swap_q is set | built; both lock states met in loop runs at tt and ff |
| S1 duty trimmed with injection off | loop.py prints the free-running duty at the chosen code beside the injected duty | the case holds: at tt I's duty is 49.94% free-running and 48.28% injected (loop.py in the sign-off run), a shift of 1.7 points, more than the plan's 0.75%; rule in docs/design.md (duty trims after injection lock); logic not built yet |
| S2 background SAR after a relock | model relock with trims running | rule in docs/design.md (one LSB at a time from retained codes); logic and model not built yet |
| S3 relock sweep never flips one core | model relock over independent return phases of A and B | rule in docs/design.md; model not built yet |
| S4 chopped decisions do not cancel offset | logic bench with the transistor comparator's offset | rule in docs/design.md (one SAR per chop state, mean of the codes); logic not built yet |
