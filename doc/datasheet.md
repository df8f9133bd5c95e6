# Malquad datasheet

Malquad divides a forwarded 3.9 to 4.1 GHz clock by 2 in two injection-locked Pierce cores and delivers
four rail-to-rail phases I, Q, Ib and Qb at 1.95 to 2.05 GHz. This sheet covers the first cut: every
block is transistors on SKY130 and simulated as a schematic with junction areas and estimated wire
loads. Nothing is extracted yet, the logic and the model are not built, and figures that need them
are listed as open.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.71 to 1.89 V, one supply |
| temperature | -40 to 125 C |
| input | 3.9 to 4.1 GHz sine, 200 to 600 mVppd from a 100 ohm differential source, 0.9 V common mode; on-chip 100 ohm termination |
| outputs | I, Ib, Q, Qb, CMOS, each into 50 fF |
| reference | 100 MHz REFCLK for the logic (not built yet) |

## Ports of malquad_top

| port | direction | function |
|---|---|---|
| ckin_p, ckin_n | in | forwarded clock |
| en | in | enables bias, receiver, order latch and prescaler |
| inj_en | in | injection on; low turns both injection devices off |
| preset | in | high ties vtune to vd_rep (the centre of the common varactors' span) |
| b0 to b3 | in | bank code; frequency falls as the code rises |
| t0 to t6 | in | quadrature trim code, 64 at mid |
| di0 to di3, dq0 to dq3 | in | duty codes of the I and Q buffers, 8 at mid |
| swap_q | in | exchanges Q and Qb and takes -B in the phase detector's slicer |
| chop, s0 to s2, cmpclk | in | detector chop, mux select and comparator clock |
| i, ib, q, qb | out | the four phases |
| div | out | Q divided by 32 |
| order, valid | out | order high where I leads Q; valid low where the two crossings disagree |
| ck_ok | out | high while the input toggles; low within 2 ns of it stopping, which freezes the tracking loop |
| cmp | out | comparator decision |
| vtune | out | the common varactor voltage, for the detector's range check |
| VDD, VSS | supply | 1.8 V and ground |

## Performance

Figures from `signoff run signoff/malquad.toml` (benches core, buffer and loop, the latter being
benches/loop.py) and from the block decks named, all on the schematic.

| row | limit | tt | ss (1.71 V, 125 C) | ff (1.89 V, -40 C) | bench |
|---|---|---|---|---|---|
| lowest free-running frequency (-40 / 125 C) | at most 1.95 GHz | 1.745 / 1.752 GHz | 1.673 / 1.680 GHz | 1.827 / 1.830 GHz | core |
| highest free-running frequency (-40 / 125 C) | at least 2.05 GHz | 2.251 / 2.247 GHz | 2.156 / 2.151 GHz | 2.351 / 2.348 GHz | core |
| least band overlap (-40 / 125 C) | at least 20% | 133.5 / 134.3% | 81.5 / 82.6% | 190.0 / 191.6% | core |
| a code's drift at the preset, -40 to 125 C | (within the span) | -4.2 to +5.4 MHz | -4.4 to +6.4 MHz | -3.2 to +2.1 MHz | core |
| duty, untrimmed, 8 mismatch samples, injected cores at 200 and 600 mVppd | 47 to 53% | | 48.44 to 50.40% | | buffer |
| lock wander, 30 to 40 ns | at most 3 deg | 1.90 deg | 0.02 deg | 1.33 deg | loop |
| tune_sign | 1 | 1 | 1 | -1 (open) | loop |
| power | at most 50 mW | 32.6 mW | 29.1 mW | 37.0 mW | loop |
| quadrature error before trim | (2 deg after trim) | 3.6 deg | 5.5 deg | 2.5 deg | loop |
| input frequency of the loop deck | | 4.0 GHz | 4.1 GHz | 3.9 GHz | loop |
| bank code chosen with injection off | | 6 | 2 | 15 | loop |

The loop bench measures the injection's pull on the free-running frequency, with the input running
15% above its nominal frequency, at 31.2 MHz tt, 14.8 MHz ss and 91.6 MHz ff; at ff it picks code 15,
the bank's end.
The rows quadrature after trim, relock, cold lock, tracking bandwidth and peaking, jitter, model
agreement and the logic's bench and flow are not built yet; signoff/pending lists them.

## Blocks

| block | figure | value | run |
|---|---|---|---|
| cml_rx | output swing at 200 / 600 mVppd input | 0.75 / 0.76 Vppd tt, 0.62 / 0.66 ss, 0.82 / 0.83 ff | benches/rx.sp |
| cml_rx | ck_ok low after the input stops high, low, idle | 1.45, 1.45, 1.53 ns tt; 1.31, 1.31, 1.24 ns ss; 1.79, 1.79, 1.59 ns ff | benches/ckok.sp, on the receiver before its last two fixes; 1.45 to 1.54 ns at tt with a 10 ns gap on the final one |
| bias | vd_rep (the centre of the varactor span) | 0.901 V tt, 0.859 V ss, 0.945 V ff | benches/bias.sp |
| ilfd | free-running frequency, code 0 / 7 / 15 at the preset | 2200.1 / 1961.6 / 1769.2 MHz | benches/core.sp, tt 27 C |
| ilfd | one-sided lock range, code 0111, 200 mVppd at the receiver | 47.5 MHz tt, 25 MHz ss 125 C (the plan asks 30) | benches/lockrange.sp |
| ilfd | core B against core A in lock | -90.04 deg tt, -90.05 deg ss | benches/lockrange.sp |
| ilfd | Kv at the preset | -61 MHz/V tt, -60 MHz/V ss | loop.py |
| spd | null of the sample against input phase, equal weights of A and B, ideal-source tanks | -1.6 ps tt, +49.9 ps ss, -43.6 ps ff (the plan asks +-8 ps) | benches/spd.sp, before the 0.28 weighting |
| cp | transconductance | 185 uS tt, 165 uS ss, 201 uS ff | benches/cp.sp |
| order | order and valid with I leading, lagging, at 75 and 105 deg | right in every case at tt, ss 125 C and ff -40 C, 2.0 GHz | benches/order.sp |
| qtrim_dac | LSB, differential (7 bits) | 14.04 mV tt, 13.33 mV ss, 14.74 mV ff; steps 11.06 to 14.15 mV at tt | benches/qtrim_dac.sp |
| qtrim_dac | trim gain of one core about mid-scale, top / bottom of the band | 19.3 / 18.1 MHz/V tt, 15.5 / 14.7 MHz/V ss, 20.5 / 18.5 MHz/V ff | benches/qtrim.sp |
| qtrim_dac | least span / largest step, 30 MHz lock range | 11.3 / 0.26 deg tt, 9.5 / 0.20 deg ss, 11.3 / 0.29 deg ff | benches/qtrim.sp |
| qtrim_dac | least span / largest step, 60 MHz lock range | 5.6 / 0.13 deg tt, 4.7 / 0.10 deg ss, 5.5 / 0.15 deg ff | benches/qtrim.sp |
| qdet | decision for +-5 deg quadrature error, chop 0 and 1 | right at tt, ss, ff; 69.5 mV/deg at tt | benches/qdet.sp |
| cml2cmos | duty at mid code on the injected cores, nominal models, 200 and 600 mVppd | 48.47 to 48.53% tt (4.05 GHz, code 6), 49.25 to 49.86% ss (4.1 GHz, code 2) | benches/buffer.sp |
| tspc_div32 | division ratio at 2.0 and 2.4 GHz | 32 at tt, ss, ff | benches/div.sp |

## Power at tt

The total is the loop bench's (loop.py, tt, mean over 30 to 40 ns, inputs and loads excluded). The
split is from the block decks named, each at tt, so it adds up only roughly.

| block | power | run |
|---|---|---|
| whole of malquad_top | 32.6 mW | loop.py |
| cml_rx | 6.5 mW | benches/rx.sp |
| two cores (ilfd) | about 16 mW | benches/lockrange.sp |
| two cml2cmos | 7.2 mW | the first cut's buffer deck, driven from sines |
| spd and order | about 2 mW | benches/spd.sp, benches/order.sp |
| bias | 0.9 mW | benches/bias.sp |
| tspc_div32 | 0.56 mW | benches/div.sp |
| cp, qtrim_dac, qdet (clock stopped) | under 0.5 mW | benches/cp.sp, benches/qtrim.sp |
| injection devices | 0.03 mW (their bias dividers) | benches/lockrange.sp |

## Open items

Every row of the specification that is not met or not built, and every part not built, is in
signoff/pending with its reason; doc/failures.md keeps each design failure and the attempts on the
open ones. The lock-range sweep against input amplitude, whose misses this sheet will list, is not
built yet.
