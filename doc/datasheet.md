# Malquad datasheet

Malquad divides a forwarded 3.9 to 4.1 GHz clock by 2 in two injection-locked Pierce cores and delivers
four rail-to-rail phases I, Q, Ib and Qb at 1.95 to 2.05 GHz. Every block is transistors on SKY130.
The two cores with their banks and injection devices (ilfd) are drawn, and every bench simulates their
extraction with the varactors' fingers merged; the other blocks are schematics with junction areas. The
logic is SystemVerilog, closed in its bench around the edge-by-edge model, whose coefficients are fitted
to block runs at each corner. Figures not met are listed in signoff/pending.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.71 to 1.89 V, one supply |
| temperature | -40 to 125 C |
| input | 3.9 to 4.1 GHz sine, 200 to 600 mVppd from a 100 ohm differential source, 0.9 V common mode; on-chip 100 ohm termination |
| outputs | I, Ib, Q, Qb, CMOS, each into 50 fF |
| reference | 100 MHz REFCLK for the logic |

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
| swap_q | in | exchanges Q and Qb (the detector takes B's sign from the order latch) |
| chop, s0 to s2, cmpclk | in | detector chop, mux select and comparator clock |
| i, ib, q, qb | out | the four phases |
| div | out | Q divided by 32 |
| order, valid | out | order high where I leads Q; valid low where the two crossings disagree |
| ck_ok | out | high while the input toggles; low within 2 ns of it stopping, which freezes the tracking loop |
| cmp | out | comparator decision |
| vtune | out | the common varactor voltage, for the detector's range check |
| VDD, VSS | supply | 1.8 V and ground |

## Performance

Every row is from one run of `.ci/run` on a clean clone of 78ddd79 with an empty HOME (the whole run),
unless it names another run; its transistor figures are those of the run at 4924af2, on the same cells. Every bench simulates ilfd's merged extraction; the other blocks are
schematics, and rows marked model come from the edge-by-edge model fitted to those netlists at each
corner. The loop bench's ff decks in that run fell to ngspice's transient operating point and started
with vtune 0.22 V under the preset (loop_ff_start in signoff/pending); their figures are marked.

| row | limit | tt | ss (1.71 V, 125 C) | ff (1.89 V, -40 C) | bench |
|---|---|---|---|---|---|
| lowest free-running frequency, both temperature ends | at most 1.95 GHz | | | 1.802 GHz (worst, -40 C) | core |
| highest free-running frequency, both temperature ends | at least 2.05 GHz | | 2.1356 GHz (worst, 125 C) | | core |
| least band overlap | at least 20% | | 125.86% (worst, 125 C) | | core |
| loaded cores at code 0 / 15 with the preset on vtune, 6 ns tuning trials (the slower core at 0, the faster at 15) | | 2.1497 / 1.7577 GHz | 2.0844 / 1.6791 GHz | 2.2268 / 1.8439 GHz | model |
| margin to 2.05 / 1.95 GHz, the slower core at code 0 and the faster at code 15 | at least 1% of the range | +99.7 / +192.4 MHz | +34.4 / +270.9 MHz | +176.8 / +106.1 MHz | model |
| the slower core at the first in-range code / the faster at the last, injection off, preset, tanks settled (150 ns), -40 / 125 C | | code 1: 2.0964 / code 8: 1.8991 GHz; code 2: 2.0749 / code 8: 1.9095 GHz | code 0: 2.0613 / code 5: 1.8977 GHz; code 0: 2.0735 / code 5: 1.9096 GHz (margin to 2.05 GHz at -40 C +11.3 MHz, 0.55%: range_margin_cold) | code 4: 2.0939 / code 12: 1.9007 GHz; code 4: 2.1004 / code 12: 1.9075 GHz | make free at 6ccfebb |
| buffers on the free-running cores: least share of tank periods with a rising edge on each phase, every in-range code, -40 and 125 C | at least 0.99 | 1.0000 | 1.0000 (least settled swing 0.2957 V peak d - g) | 1.0000 | make free at 6ccfebb (outside the sign-off: free_edges) |
| the buffer alone on 0.14 V peak differential at 2.05 GHz, -40 and 125 C | at least 0.99 | 1 | 1 | 1 | buffer_input |
| duty, untrimmed, injected cores, 8 mismatch samples | 47 to 53% | | 48.78 to 50.85% over all eight samples (largest drift 2.71 deg, sample 1) | | buffer |
| lock wander, 30 to 40 ns | at most 3 deg | 0.053 deg | 0.124 deg | 0.308 deg (start off the preset) | loop |
| lock at ss, 1.71 V, -40 C, tanks settled: wander of I over 290 to 300 ns, quadrature before trim, core A's swing | | | 0.0097 deg, 1.60 deg, 0.3597 V (code 1, 4.1 GHz, 0.2 Vppd; vtune 0.840 V) | | make settled at 93ee4b4 |
| tune_sign (vtune's move toward zero detuning) | 1 | 1 (-37.22 mV from -2.97 MHz) | -1 (-34.51 mV from +2.14 MHz; +8.45 mV from +12.14 MHz on the deck aimed 10 MHz away; open) | 1 (+114.76 mV from +11.50 MHz; start off the preset, not a reading) | loop |
| power | at most 50 mW (tt) | 36.76 mW | 32.92 mW | 42.22 mW | loop |
| quadrature error before trim | (2 deg after trim) | 2.08 deg | 0.79 deg | 3.74 deg (start off the preset) | loop |
| duty of I / Ib / Q / Qb in the closed loop, no mismatch | | 48.97 / 48.00 / 48.97 / 48.02% | 50.04 / 49.52 / 50.02 / 49.53% | 49.39 / 47.57 / 49.40 / 47.58% | loop |
| bank code the product's search keeps (window steps) | | 5 (0) | 1 (0) | 10 (0) | loop |
| search's aim error against core B | | +1.60 MHz | -0.77 MHz | +6.11 MHz | loop |
| lock range on the loaded cores at the preset (one-sided) | | 64.42 MHz | 43.14 MHz | 85.65 MHz | loop |
| model against transistors, phase step | at most 20% | 2.00% | 11.08% | 9.66% (start off the preset) | loop |
| model against transistors, frequency step | at most 20% | 36.44% (open) | 63.44% (open) | 24.31% (open; start off the preset) | loop |
| cold lock (model with the logic) | at most 40 us | 33.70 us | 33.73 us | 33.72 us | model |
| cold lock on core B's settled bands, 3.9 to 4.1 GHz (logic on the model's ss fits) | at most 40 us | | 38.94 us at 4.1 GHz (fifth count window); 33.73 us elsewhere | | cold_settled |
| relock, 108 return cases (model with the logic) | at most 80 ns (40 ns stretch) | 8 ns | 12 ns | 4 ns | model |
| relock, cases that flipped no core / one / both | | 6 / 8 / 6 ns | 12 / 8 / 12 ns | 4 / 4 / 4 ns | model |
| tracking bandwidth (model) | 1 to 4 MHz | 2.409 to 3.065 MHz | 1.478 to 2.074 MHz | 2.044 to 2.712 MHz | model |
| tracking peaking (model) | at most 1 dB | 0 dB | 0 dB | 0 dB | model |
| pump offset, worst of both taps in both chop states, degrees of output | at most 1.43 deg | 0.126 deg | 0.260 deg | 0.134 deg | pump |
| the same over 8 mismatch samples | at most 1.43 deg | | 0.376 to 1.348 deg | | pump |
| pump gain, gm x the detector's slope, taps and preset | the loop's band: 7.40 to 17.33 / 5.93 to 12.21 / 9.89 to 21.56 uA/deg | 13.96 to 14.32 | 6.49 to 6.70 | 16.84 to 17.27 | pump |
| pump mirrors' recovery after a +-0.4 V step's return, slowest | at most 13 ns (relock's budget) | 21.9 ns (open) | 25.5 ns; 23.7 to 27.1 ns over 8 samples (open) | 16.8 ns (open) | pump |
| model's lock point in the one-sided lock range at the preset | | +6.06% | -10.49% | -6.55% | loop |
| held sample's peak on the forced tanks (pump bench / model bench) | | 408.4 / 431.8 mV | 195.6 / 211.5 mV | 521.6 / 525.2 mV | pump, model |
| quadrature error after / before trim, mismatch sample 2, 0.2 Vppd | at most 2 deg after trim | | 2.29 / 5.85 deg (`make quad` at d848991, schematic ilfd; sample 1 stopped at the mid codes) | | quad |
| detector's null through the pump, vtune at a quarter / three quarters | +-8 ps | +5.55 / +5.47 ps | -4.62 / -4.58 ps | +16.27 / +5.23 ps (open) | make spd-null, schematic ilfd |
| logic bench failures, reset unknowns | 0, 0 | 0 (one listed miss), 0 | | | logic |

The lock trials run both cores with every load at the chosen code and the vtune preset with injection
on, for 40 ns at each input frequency, from a pair across each edge the model predicts; the middle
of the range they find is zero detuning for tune_sign. Relock is set by the cores' pull-in, or at ff
and in some cases at tt by the output swap, which follows the order latch within ck_ok's and the
latch's delay; the synchronised order read (61 ns) only confirms the swap and starts the trims. The
pump's recovery after a large error is in the model's pump as a fitted dead time (23.6 ns on 33.9 uA at
tt) and is inside these figures. The buffer bench holds vtune at the bias cell's preset with no
loop, and judges each core's lock and each phase's duty over the last ten periods of a 70 ns run. The
logic bench's listed miss is relock_flips_one_core (doc/failures.md). The null figures are from the
schematic ilfd with the kept 7.1 fF replica load (tt and ss on the cells before the Pierce cut, ff at
589920c) and are not rerun on the extraction. A detector that multiplies the tanks' second harmonic by
rx (0c7d61f) read the null inside 8 ps at every end run on the extraction but lost three quarters of
its slope at ss, so it is not kept (doc/failures.md).

## Layout of ilfd

The two cores, their injection devices and banks are drawn (layout/ilfd.py); the coils stay outside.
The extracted figures below are from Magic's capacitance-only extraction of the drawn block as
signoff/ilfd.toml reads it (make extracted joins each device's parallel fingers). The size, the wiring,
DRC, LVS and the ss rows are from layout/ilfd.py as at 418d0b8, with the Pierce capacitors xcd and xcg
at 32.3 um (signoff sim signoff/ilfd.toml core at ss, signoff run signoff/ilfd.toml --only
drc,lvs,pex). The extracted ff rows are from 392fcfe (Pierce capacitors at 33.6 um) and the tt row
from c805803, and neither was rerun. The schematic figures beside them are from signoff sim
signoff/malquad.toml core at ss and ff at 418d0b8.

| figure | value |
|---|---|
| size | 664.0 x 331.6 um (0.220 mm2), each core 247.2 x 321.3 um |
| tank bus run, coil port to the farthest element | 258.7 um, 8 um of met4 and met5 |
| wiring capacitance on d_a, d_b / g_a, g_b | 684.6 / 620.0 fF, most of it Magic's met4-to-met3 overlap over the tank MIMs' own top plates (450.3 fF a node at 392fcfe), counted on top of the MIM devices |
| highest free-running frequency, ss -40 / 125 C | 2.0789 / 2.0750 GHz extracted; 2.2368 / 2.2323 GHz on the schematic; the limit is 2.05 GHz |
| lowest free-running frequency, ss -40 / 125 C | 1.6311 / 1.6290 GHz extracted; 1.6981 / 1.6970 GHz on the schematic |
| least band overlap | 123.34% at ss 125 C extracted; 127.86% on the schematic |
| highest free-running frequency, tt -40 / 125 C | 2.0878 / 2.0793 GHz extracted (c805803, Pierce capacitors at 33.6 um) |
| highest free-running frequency, ff -40 / 125 C | 2.1692 / 2.1495 GHz extracted (392fcfe); 2.4180 / 2.3924 GHz on the schematic (418d0b8) |
| lowest free-running frequency, ff -40 / 125 C | 1.7444 / 1.7312 GHz extracted (392fcfe); 1.8594 / 1.8427 GHz on the schematic (418d0b8), against at most 1.95 GHz |
| DRC, LVS | KLayout deck clean; Magic's full rules clean but licon.16 on every varactor gate finger (the kit's own varactor too, signoff/pending); LVS matches |

At 392fcfe every band sat 5 to 8% lower on the extracted block than on its schematic, so the Pierce
capacitors were cut from 33.6 to 32.3 um in both (doc/failures.md, attempt 2 under the extracted
block's range top). The overlap over the MIMs' top plates is counted twice, since the capm between met3 and met4
shields them and the kit's MIM model already holds that capacitance (doc/failures.md, Tank wiring).
At 392fcfe it cost about 1.3% of the range top. The Pierce capacitors were then cut to 31 um in the
schematic and the layout alike (doc/design.md, Drawn ilfd); on that extraction the whole run at 3ea0195
reads the highest free-running frequency at ss 125 C as 2.1356 GHz in signoff/ilfd.toml, and the
Performance table above comes from the same extraction. The rows of this table that name 418d0b8,
392fcfe or c805803 were not rerun at 31 um.

## Blocks

| block | figure | value | run |
|---|---|---|---|
| cml_rx | output swing at 200 / 600 mVppd input | 0.75 / 0.76 Vppd tt, 0.62 / 0.66 ss, 0.82 / 0.83 ff | benches/rx.sp |
| cml_rx | ck_ok low after the input stops high, low, idle | 1.45, 1.45, 1.53 ns tt; 1.31, 1.31, 1.24 ns ss; 1.79, 1.79, 1.59 ns ff | benches/ckok.sp, on the receiver before its last two fixes; 1.45 to 1.54 ns at tt with a 10 ns gap on the final one |
| bias | vd_rep (the centre of the varactor span) | 0.901 V tt, 0.859 V ss, 0.945 V ff | benches/bias.sp |
| ilfd | free-running frequency, code 0 / 7 / 15 at the preset, tt -40 C | 2210.7 / 1974.0 / 1780.5 MHz schematic; 2042.3 / 1853.6 / 1692.9 MHz extracted, cores a and b alike | core bench (signoff sim, schematic and signoff/ilfd.toml) |
| ilfd | 2 GHz shift of the cores' spacing from vtune's coupling (R12): vtune on the loop filter's impedance against a stiff source | 0.0009 deg schematic (code 7), 0.0027 deg extracted (code 1), ripple on vtune 0.025 / 0.12 mV | benches/vtune_coupling.sp at tt (make review; the extracted block through make extracted) |
| ilfd | one-sided lock range, code 0111, least over corners, temperature ends and 200 / 600 mVppd | 34.8 MHz at ss 125 C 0.2 Vppd (the plan asks 30); spread 1.82:1 | make lockrange |
| ilfd | core B against core A in lock | 90 deg within 0.26 deg, either sign with the lock state, every point of the lock-range table | make lockrange |
| ilfd | Kv at the preset | -72 MHz/V tt, -74 MHz/V ss | loop.py |
| spd | null closed through the pump against the lock range's middle, vtune at a quarter / three quarters of the supply, trim at mid | -0.37 / -0.31 ps tt (edges to 25 and 12.5 MHz), -12.0 / -13.5 ps ss (edges to 12.5 MHz); ff not run to the end (the plan asks +-8 ps) | make spd-null, on the cells before the replica's added load (not run since) |
| spd | held sample's peak after the gain stage (forced tanks) | 431.8 mV tt, 211.6 mV ss, 525.1 mV ff | model bench, whole run of .ci/run at 6ce336e (ilfd extracted) |
| spd | gain stage | 4.9 tt, 4.4 ss, 5.3 ff | the stage alone, dc sweep at each corner's hold level |
| cp | transconductance at the preset / lower tap / upper tap (1:5 output mirrors, tail from an lvt diode, clamps on the pair's drains) | 1005 / 979 / 990 uS tt, 982 / 950 / 961 uS ss, 949 / 925 / 937 uS ff | pump bench, whole run of .ci/run at 6ce336e (ilfd extracted) |
| cp | offset current, preset / lower tap / upper tap | -0.66 / +1.47 / -1.78 uA tt, -0.43 / +1.68 / -1.66 uA ss, -1.02 / +1.59 / -2.28 uA ff | pump bench, whole run of .ci/run at 6ce336e (ilfd extracted) |
| spd and cp | held sample's peak on tanks forced with the cores' own phasors, and gm x slope | 408.4 mV, 13.96 to 14.32 uA/deg tt; 195.6 mV, 6.49 to 6.70 uA/deg ss; 521.6 mV, 16.84 to 17.27 uA/deg ff | pump bench, whole run of .ci/run at 6ce336e (ilfd extracted) |
| order | order and valid with I leading, lagging, at 75 and 105 deg | right in every case at tt, ss 125 C and ff -40 C, 2.0 GHz | benches/order.sp |
| order | CML pair swing with the detector as its load, latency | 0.56 V, 0.44 ns tt; 0.51 V, 0.46 ns ss 125 C; 0.60 V, 0.43 ns ff -40 C (benches/order.sp at 54fb0de, with KLU, read 0.527 V, 0.481 ns at ss and 0.588 V, 0.399 ns at ff; the difference is not traced) | benches/order.sp |
| order | CMOS order output after a flip of core B | 1.09 ns tt, 1.47 ns ss 125 C, 0.82 ns ff -40 C | benches/order.sp at 54fb0de (schematic) |
| qtrim_dac | LSB, differential (7 bits) | 14.04 mV tt, 13.33 mV ss, 14.74 mV ff; steps 11.06 to 14.15 mV at tt | benches/qtrim_dac.sp |
| qtrim_dac | trim step of one core about mid-scale | 0.11 to 0.17 MHz a code, coarser toward the ends (four trim slices whose C-V steps sit 0.25 to 0.65 V either side of mid-scale) | benches/qtrim.sp |
| qtrim_dac | least span, 85 MHz lock range | 7.93 deg tt, 7.41 deg ss, 7.85 deg ff | benches/qtrim.sp |
| qtrim_dac | largest step within +-7.3 deg, 30 MHz lock range | 0.33 deg tt, 0.34 deg ss, 0.38 deg ff; the end codes step 0.96 to 1.23 deg | benches/qtrim.sp |
| qdet | decision for +-5 deg quadrature error, chop 0 and 1 | right at tt, ss, ff; 69.5 mV/deg at tt | benches/qdet.sp |
| cml2cmos | duty at mid code on the injected cores, 8 mismatch samples, 200 and 600 mVppd | 48.78 to 50.85% ss 125 C (4.1 GHz, code 1), extracted ilfd; the former PMOS-input cell read 48.79 to 49.37% tt and 48.96 to 48.97% ff on nominal models, not rerun | buffer bench, whole run |
| cml2cmos | least peak differential input that switches the buffer alone at 2.05 GHz, from the bias cell, 60 fF loads | 50 mV at tt, ss and ff, -40 and 125 C (the former cell: 0.6 V at ss -40 C) | scratch decks, not committed; buffer_input holds 0.14 V in the sign-off |
| cml2cmos | duty of both outputs alone at 0.3 V peak input, code 8 | 44.5% ss -40 C, 47.1% tt -40 C, 49.8% ss 125 C (duty_cold) | scratch deck, not committed |
| tspc_div32 | division ratio at 2.0 and 2.4 GHz | 32 at tt, ss, ff | benches/div.sp |

## Lock range and pull

The lock range is measured on core A behind the receiver, at bank code 0111 and the vtune preset,
by benches/lockrange.sp through benches/lockrange.py (the script of `make lockrange`), at each corner
of the locked limits (with its resistor and capacitor corner), both temperature ends and both input
amplitude ends, on the schematic. Edges are output-referred and counted from the injection-off
frequency. Each edge lies midway between the outermost probe that held lock and the nearest one
beyond it that did not, and the bench narrows that bracket to 2 MHz or less (the bracket column),
failing a row where it cannot. A probe holds lock when every core it drives is within 0.3 MHz of
half the input frequency in two windows from 20 to 35 ns, so a probe just inside an edge that has not
settled by 20 ns reads unlocked, and an edge can read up to about a bracket inside its true place.
The pull is the lock range's middle less the injection-off frequency.

The rows are from the inj_gm with its replica at about 15 uA at tt and a 72 um switch. The points
ran in six batches of the same script, deck and cells, at most two decks at a time, 10 to 18 CPU
minutes each.

| corner | temperature | input | injection-off frequency | rx swing | lower edge | upper edge | one-sided range | pull | edge bracket |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 0.2 Vppd | 2036.1 MHz | 0.68 Vppd | -80.4 MHz | +25.9 MHz | 53.2 MHz | -27.3 MHz | 1.5 MHz |
| tt | 27 C | 0.2 Vppd | 2020.3 MHz | 0.65 Vppd | -64.4 MHz | +36.3 MHz | 50.4 MHz | -14.1 MHz | 1.5 MHz |
| tt | 125 C | 0.2 Vppd | 2009.5 MHz | 0.58 Vppd | -51.1 MHz | +49.3 MHz | 50.2 MHz | -0.9 MHz | 1.5 MHz |
| tt | 125 C | 0.6 Vppd | 2009.5 MHz | 0.62 Vppd | -52.7 MHz | +51.3 MHz | 52.0 MHz | -0.7 MHz | 1.9 MHz |
| ss | -40 C | 0.2 Vppd | 1937.3 MHz | 0.59 Vppd | -51.3 MHz | +47.0 MHz | 49.2 MHz | -2.1 MHz | 1.5 MHz |
| ss | -40 C | 0.6 Vppd | 1937.3 MHz | 0.60 Vppd | -51.6 MHz | +48.5 MHz | 50.1 MHz | -1.6 MHz | 1.9 MHz |
| ss | 125 C | 0.2 Vppd | 1929.8 MHz | 0.50 Vppd | -31.5 MHz | +38.1 MHz | 34.8 MHz | +3.3 MHz | 1.5 MHz |
| ss | 125 C | 0.6 Vppd | 1929.8 MHz | 0.53 Vppd | -42.0 MHz | +40.8 MHz | 41.4 MHz | -0.6 MHz | 1.9 MHz |
| ff | -40 C | 0.2 Vppd | 2143.4 MHz | 0.76 Vppd | -104.8 MHz | +9.3 MHz | 57.0 MHz | -47.8 MHz | 1.5 MHz |
| ff | -40 C | 0.6 Vppd | 2143.4 MHz | 0.76 Vppd | -103.9 MHz | +11.6 MHz | 57.8 MHz | -46.1 MHz | 1.9 MHz |
| ff | 125 C | 0.2 Vppd | 2091.4 MHz | 0.69 Vppd | -61.9 MHz | +61.1 MHz | 61.5 MHz | -0.4 MHz | 1.5 MHz |
| ff | 125 C | 0.6 Vppd | 2091.4 MHz | 0.73 Vppd | -63.5 MHz | +63.2 MHz | 63.4 MHz | -0.1 MHz | 1.9 MHz |

The least one-sided range is 34.8 MHz (ss, 125 C, 0.2 Vppd), which meets the 30 MHz. The greatest
is 63.4 MHz (ff, 125 C, 0.6 Vppd), so the spread is 1.82:1, which meets the 2:1 on the points run.
Two points were not run: tt -40 C and tt 27 C at 0.6 Vppd.

The pull column reads low and does not set the configured offset. This bench's cores start from
the DC operating point, so their free-running frequency is still falling in its window, and a probe
that has locked but is still settling fails its 0.3 MHz test, most often near an edge. Rerun on the
present cells at tt, 27 C and 0.2 Vppd it reads -10.5 MHz, where 40 ns lock trials on the loaded
cores started at the tanks' mean put the lock range's middle 11.4 MHz above core B's settled
injection-off frequency on the schematic cores. On the extracted cores the same trials put it +6.85 MHz
above at tt and +5.50 MHz at ss, and PULL resets to one count (+6.25 MHz, doc/design.md, Pull).

The first cut (replica at 29 uA, 60 um switch), rerun with the same bench at the two points that
set its spread, read 34.8 MHz at ss 125 C 0.2 Vppd (-30.0 / +39.6 MHz) and 79.0 MHz at ff 125 C
0.6 Vppd (-75.0 / +82.9 MHz), 2.27:1.

The drain-injection case (a tail-fed pair of 2.25 mA into the drain, benches/lockrange_drain.sp, tt,
27 C, 200 mVppd) held no lock at -2.7, 0 or +2.7 MHz from its free-running frequency. It was not
rerun with this table.

## Power at tt

The total is the loop bench's (loop.py, tt, mean over 30 to 40 ns, inputs and loads excluded). The
split is from the block decks named, each at tt, so it adds up only roughly.

| block | power | run |
|---|---|---|
| whole of malquad_top | 36.76 mW | loop.py, whole run of .ci/run at 4924af2 |
| cml_rx | 6.5 mW | benches/rx.sp |
| two cores (ilfd) | about 16 mW | benches/lockrange.sp |
| two cml2cmos | about 9 mW | 7.2 mW for the former PMOS-input cells from the first cut's buffer deck, driven from sines; the AC-coupled NMOS input draws about 1 mW more a buffer (5.04 against 4.05 mW, the buffer alone with the bias cell and 60 fF loads at tt, scratch decks not committed) |
| spd and order | about 2 mW | benches/spd.sp, benches/order.sp |
| bias | 0.9 mW | benches/bias.sp |
| tspc_div32 | 0.56 mW | benches/div.sp |
| cp, qdet (clock stopped) | under 0.5 mW | benches/cp.sp (since removed), benches/qtrim.sp |
| qtrim_dac (10 kohm ladder) | 0.47 mW | benches/qtrim_settle.sp, ss |
| injection devices | 0.17 mW (two replica biases, 47 uA each) | inj_gm operating point, tt |

## Logic

The logic (rtl/malquad_logic.sv) runs from the 100 MHz REFCLK and is programmed over APB (32-bit, no
wait states). pslverr answers an unmapped address, a write to a read-only register or an illegal
value; an illegal write changes nothing and sets STATUS bit 11.

| address | register | field (reset) | meaning |
|---|---|---|---|
| 0x00 | CTRL | 0 enable (0) | starts the calibration; low turns Malquad off and keeps the codes |
| | | 1 recal (0) | write 1 to calibrate again from the start; reads 0 |
| 0x04 | TARGET | 9:0 (320) | div counts in 512 REFCLK cycles, 160 a GHz of output; legal 280 to 352 |
| 0x08 | PULL | 7:0 signed (+1) | counts that the search aims below the target, the injection's pull on the loaded, extracted cores; legal -32 to 31 |
| 0x0C | WAIT | 9:0 (100) | REFCLK cycles before the search; 0 reserved |
| | | 19:10 (150) | cycles of tracking, the duty trims' included, before the window check; 0 reserved |
| | | 27:20 (20) | cycles after injection on or a window step before the order is read |
| 0x10 | DECIDE | 5:0 (11) | cycles from a duty code change to cmpclk |
| | | 11:6 (54) | the same for the quadrature trim |
| | | 15:12 (3) | equal valid order samples needed; 0 reserved |
| | | 19:16 (0) | cycles after ck_ok returns before order samples count |
| | | 23:20 (1) | comparator decisions per trim decision, by majority; 0 reserved |
| 0x14 | CONFIG | 1:0 (2) | window steps allowed; 3 reserved |
| | | 2 (0) | Kv positive; 0 means vtune above the high tap steps the bank code up |
| | | 13:4 (200) | cycles of ck_ok low during calibration before cal_fail (no input); 0 reserved |
| 0x18 | STATUS | 4:0 | state (0 idle, 1 start, 2 count, 3 search, 4 inject, 5 order, 6 track, 7 low tap, 8 high tap, 9 step, 10 duty I, 11 duty Q, 12 quadrature, 13 locked, 14 lost, 15 relock, 16 fail) |
| | | 5, 6 | lock, cal_fail |
| | | 7 to 10 | cal_fail causes: target out of the bank's reach, no input, a trim at its end, window steps used up |
| | | 11 | illegal write (write 1 to clear) |
| | | 13:12, 14, 15, 16 | window steps used, a relock flipped a core, calibrated, background trims running |
| 0x1C | CODES | 3:0, 10:4, 14:11, 18:15, 19 | bank, quadrature trim (64 at mid), duty I, duty Q (8 at mid), swap_q |
| 0x20 | COUNT | 9:0 | last count |
| 0x24 | TIME | 15:0 | REFCLK cycles from enable to the end of calibration, saturating |

The cold-lock sequence, with the reset timing: 1 us of start with vtune preset and injection off; the
bank search, four count windows of 5.12 us (5.22 us with the counter's hand-back) and a fifth where
the last bracket touches a bank end; injection on and 200 ns of pull-in; the order read from three
equal valid samples and swap_q; tracking released, and the duty trims of I and Q while it settles (a
4-bit search in each chop state, the mean applied, 2.76 us); vtune compared with the two ladder taps
once tracking has run at least 1.5 us; a window step (preset, bank one code toward the middle, pull-in,
order, swap and the duty trims again, 3.4 us) where vtune lies outside them, at most twice; the
quadrature trim (a 7-bit search in each chop state, 8.42 us); lock. Cold lock takes 33.73 us with four
windows and 38.94 us with the fifth (the logic on the model, cold_settled; the fifth occurs at ss at the
top of the input range). After a clock gap the logic relocks from the retained codes. Once ck_ok is high
again, swap_q follows the order latch through gates, so a core that came back in its other state is
swapped within the latch's delay; the synchronised order read then confirms the code and, if a core
flipped, steps the trims one LSB at a time from their retained codes. The path from order and ck_ok to
swap_q has no clock and takes a max-delay constraint in the flow.

## Open items

Every row of the specification that is not met or not built, and every part not built, is in
signoff/pending with its reason; doc/failures.md keeps each design failure and the attempts on the
open ones. The lock-range sweep against input amplitude, whose misses this sheet will list, is not
built yet.
