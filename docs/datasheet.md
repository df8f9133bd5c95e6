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
| t0 to t5 | in | quadrature trim code, 32 at mid |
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

DATASHEET_TABLE

## Blocks

BLOCK_TABLE

## Power at tt

POWER_TABLE

## Open items

Every row of the specification that is not met or not built, and every part not built, is in
signoff/pending with its reason; docs/failures.md keeps each design failure and the attempts on the
open ones. The lock-range sweep against input amplitude, whose misses this sheet will list, is not
built yet.
