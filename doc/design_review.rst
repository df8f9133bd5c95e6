Design review
=============

The plan was reviewed before design work (R1 to R13, with the second reading's cases S1 to S4);
findings made while building the first cut are R14 to R20, the review of that change gave C1
to C8, the review of the tracking loop gave D1 to D6, and the review of the drawn block gave E1 to E6; E7 came from a run at a crossing of the ranges and E8 from a cold lock on the settled bands. Each row gives the failing case, its severity, the fix, the test or run that covers it and
its status. A run named benches/X.sp is a plain deck (make review); the core, buffer, loop and
model benches run in `signoff run signoff/malquad.toml`. Figures are from the schematic unless a
row says model. Items not built or not met are also in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 22 20 19

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - div at 57 to 74 MHz sampled by the 100 MHz reference reads its alias 100 - f_div, so the search runs to a rail at every corner
     - serious
     - count div in a counter clocked by div, inside a 512-cycle window crossing in through two flops, the count handed back by handshake
     - logic bench: known-answer counts at 1.95 and 2.05 GHz and at both bank ends
     - met: known_answer_counts passes at 1.95 and 2.05 GHz and both bank ends (logic bench, cocotb on Icarus)
   * - R2
     - the SPD clocked by I carries cml2cmos's 80 to 120 ps, which moves 25 to 50 ps over corners against +-8 ps; core A parks at 60 to 95% of its lock range
     - serious
     - clock the hold from a CML slicer on the tanks; rx through a matched replica stage
     - benches/spd.sp (phase offset at tt, ss, ff); benches/spd_null.sp, make spd-null (closed through the pump)
     - open: the hold is steered at CML level (R19); with 10 fF more on the replica's outputs than the slicer's the model's fit puts the lock point -3.4 deg of output (-4.7 ps of input) from the middle at tt, +1.2 at ss and +0.3 at ff (model bench, signoff sim); make spd-null, closed through the pump, on the present cells reads -1.87 / -1.17 ps at ss (vtune at a quarter / three quarters of the supply, trim at mid) and +2.91 / -0.65 ps at ss with the trim at code 74; tt and ff are not run on the present cells (spd_null, open)
   * - R3
     - a 4-trial search leaves a step plus a count on one side, more than the varactor span and the lock range at ss
     - serious
     - keep the nearer code of the last bracket; bank +-10.5%; span of two largest steps plus the drift; lock range at least 30 MHz
     - benches/core.sp (span above and below the preset, a code's drift); benches/lockrange.sp; model temperature ramp
     - spans printed for every code; a code's frequency at the preset moves -4.4 to +6.4 MHz from -40 to 125 C against a least span of 17.4 MHz at ss (core bench, sign-off run); the span is short of a step plus the drift (C5, open); model ramp not built
   * - R4
     - Kv over the span times a2 over temperature spreads the tracking gain 4 to 4.5x; twice the gain peaks 1.3 dB
     - serious
     - varactor in slices on a ladder; pump gain set from the measured Kv and lock range; C1 then an R2-C2 ripple pole, no zero
     - model bench: bandwidth and peaking at both span ends and both end bands, every corner
     - Kv within 15% of its peak from 0.30 to 1.50 V (benches/tuning.sp, tt); the model prints 2.29 to 2.96 MHz at tt and 1.30 to 1.84 MHz at ss over both span ends and both end bands, 0 dB of peaking (model bench, signoff sim); ff not read on the final cells
   * - R5
     - a 5-bit trim needs a lock-range spread under 1.29:1, and core B carries the whole trim
     - serious
     - limiting receiver; injection bias tracking the switch; 6-bit trim; spend counted on B
     - quad rows at 200 and 600 mVppd over the mismatch run; benches/lockrange.sp (spread)
     - not built yet (quad bench); lock-range spread not yet measured over corners and amplitude
   * - R6
     - a kit flip-flop cannot read the I/Q order at 2 GHz at ss; the design locks with I lagging Q
     - serious
     - CML latch on core A's crossings with core B as data, both edges, valid flag
     - benches/order.sp: I leading and lagging, 75 and 105 deg
     - reads right at tt, ss 125 C and ff -40 C at 2.0 GHz (benches/order.sp); 1.95 and 2.05 GHz and the other temperature ends not run
   * - R7
     - a cubic fitted at a quiescent bias is another circuit; lock range and gains come out tens of percent off
     - serious
     - fit at the oscillating operating point; the measured injected current; agreement windows defined
     - loop bench prints the transistor lock range beside the model's, with their ratio; loop bench agree_phase and agree_freq
     - built: the loop bench measures the lock range on the loaded cores at the preset (lock trials from the model's predicted edges) and prints it beside the model's before any step; at tt 73.9 MHz against the model's 77.8 MHz, ratio 1.053 (signoff sim loop, 4 trials). Earlier runs, with the model bench trialling too: 73.8 / 46.9 / 97.9 MHz against 77.8 / 50.9 / 109.5 MHz at tt / ss / ff (model bench, signoff sim); agree_phase met (12.8%, 8.1%, 9.1%), agree_freq missed (25.2%, 30.9%, 23.5%), both recomputed on the loop runs' waveforms with the model's filter started at vtune's slope (agree_freq, open)
   * - R8
     - the pump keeps pumping through a clock gap, and restart waits as long again: relock 85 to 150 ns
     - serious
     - missing-edge ck_ok within 2 ns freezes the SPD and pump in the analog domain; injection that keeps the core's DC point
     - benches/ckok.sp (latency); model relock with the input stopped high, low and idle
     - met: ck_ok falls within 1.8 ns at tt, ss, ff (benches/ckok.sp); model relock with the input stopped high, low and idle: 62 ns at tt and ss over 108 cases each (model bench, signoff sim)
   * - R9
     - Q to Ib is 90 deg plus 360 deg times the duty error; the XOR detector cannot see a duty error common to I and Q
     - serious
     - 4-bit duty DAC in each cml2cmos, trimmed through the comparator before the quadrature trim
     - quad bench (all four spacings); buffer bench (duty rows untrimmed)
     - four spacings and each duty printed by the loop bench at every corner; duty trims not built (logic)
   * - R10
     - NMOS switches at rx's common mode do not conduct; kickback; tracking while I is high samples the falling edge
     - lesser
     - CMOS track-and-hold behind the replica stage, sampling on the rising crossing
     - benches/spd.sp
     - built; kickback into the cores not measured apart
   * - R11
     - the lock detector counted core B only
     - lesser
     - lock = ck_ok, order valid and stable, count within one
     - logic bench
     - met: the lock detector needs ck_ok, a valid and stable order and the count within one (logic bench)
   * - R12
     - the back-to-back pairs' middle nodes carry about 9% of Vd, so a shared vtune couples the cores at 90 deg
     - lesser
     - series resistor and local MIM on vtune in each core
     - benches/vtune_coupling.sp: the cores' spacing with vtune on the loop filter's impedance against a stiff vtune, both pairs checked locked, at tt on the schematic (make review) and on the extracted block (make extracted)
     - met: 0.0009 deg on the schematic (code 7) and 0.0027 deg on the extracted block (code 1, where its tanks now sit), with 0.025 and 0.12 mV of ripple on vtune
   * - R13
     - the lock range is centred on twice the measured free-running frequency, not the linear tank's
     - lesser
     - detuning taken from the measured frequency at the operating amplitude
     - model tests (averaged half-range against direct integration); model bench
     - the loop bench takes detuning from measured frequencies; model tests not built
   * - R14
     - the tail-fed pair into the drain locks over less than 2.7 MHz at tt: the drain is about 10 ohm at 4 GHz
     - serious
     - direct injection: an NMOS across each tank, gate AC-coupled from rx
     - benches/lockrange.sp keeps the drain-injection case as a printed run
     - met as a finding: benches/lockrange_drain.sp (make lockrange) prints the drain case, no lock at -2.7, 0 or +2.7 MHz at tt (injection_sentence)
   * - R15
     - with direct injection the lock range's middle lies 90 deg of input from core A's crossing, so the SPD sat at its extreme
     - serious
     - the slicer adds 0.28 of core A to core B
     - loop bench (tune_sign); benches/spd_null.sp
     - met in the signoff sim runs: tune_sign reads 1 at tt, ss and ff (vtune moved 116, 12.6 and 204 mV toward zero detuning from +9.3, +3.1 and +35.2 MHz) with the replica's added load and the 1:3.5 pump; the pump is now 1:3.25 and no whole run has been made on it
   * - R16
     - core B locks ahead of or behind A at random, and the summing slicer's sign must follow
     - serious
     - B's sign from the order latch; swap_q for the outputs
     - loop bench (the logic's order read at 14 ns inside the 90 ns deck sets swap_q); benches/order.sp
     - built; both lock states met in loop runs at tt and ff; the order read inside the deck read core A ahead at tt and ff (signoff sim loop)
   * - R17
     - with the switch's gate at VSS when injection is off, the lock range's middle sat 15 to 92 MHz above what the search counts
     - serious
     - the gate keeps its DC bias with injection off; a configured pull offset aims the search; the window step catches the rest
     - core bench and benches/lockrange.sp print the pull at each corner; the loop bench picks its codes by the product's rule
     - built: with injection off a series switch opens the drive path (0.2% of the drive gets through) and the gate keeps its bias; the pull is measured on the loaded cores against core B's settled injection-off frequency, +11.4 MHz at tt on the schematic and +6.85 / +5.50 MHz at tt / ss on the extracted cores (signoff sim loop), and PULL resets to one count (D1); make lockrange's pull column (-47.8 to +3.3 MHz, doc/datasheet.md) reads low because its lock test rejects probes that are still settling, and does not set the offset. The loop bench picks its codes by the logic's rule and prints the search's aim error at each corner
   * - R18
     - a gate bias from a fraction of VDD does not track the switch: 25 MHz at ss 125 C against 30
     - serious
     - bias from a replica of the switch at the tank's mean
     - benches/lockrange.sp at every corner, both temperature ends, 200 and 600 mVppd
     - open: the least one-sided range is 34.8 MHz (ss 125 C, 200 mVppd) against 30 and the spread 1.82:1 over the 12 of 14 points run (make lockrange, edges to 2 MHz); the bench's lock test reads edges low where the switch's bias still settles (lockrange_spread)
   * - R19
     - the detector's clock went through a CMOS converter that the data path lacks; the null moved 94 ps over corners
     - serious
     - steer the hold at CML level
     - benches/spd.sp; make spd-null at every corner
     - built: the hold is steered at CML level; with 7.1 fF on the replica's outputs make spd-null reads +5.55 / +5.47 ps at tt and -4.62 / -4.58 ps at ss with the trim at mid (vtune at a quarter / three quarters of the supply, edges to 4.5 / 3.1 MHz, each centre within 1.1 ps; cells before the Pierce cut and the varactors' row form); 11 fF and 5.5 fF are recorded as the other two attempts (doc/failures.md); ff has no figure and the trimmed code is not run at this load (spd_null), open
   * - R20
     - the hold could not follow 4 GHz; the held sample was 3.5 to 29 mV of a 106 to 130 mVppd swing
     - serious
     - a hold whose bandwidth is well above 4 GHz
     - benches/spd.sp prints the sample's slope against the ideal
     - built: the model's forced deck reads a settled held sample of 395 mV (tt), 192 mV (ss) and 492 mV (ff) peak after the gain stage with the replica's added load (model bench, signoff sim); benches/spd.sp was not rerun on these cells
   * - S1
     - duty trimmed on free-running cores leaves the injected 2f duty shift (1.7 points at tt) in the final phases
     - serious
     - duty trims after injection has locked, before the quadrature trim
     - buffer bench driven from the injected cores; logic bench (order of the trims)
     - the case holds: I's duty 49.94% free-running and 48.28% injected at tt (loop bench); the buffer bench drives cml2cmos from cml_rx and the injected cores, and at ss over 8 mismatch samples duty stays within 47.04 to 50.52% untrimmed (0.04 points inside the row's 47%); the logic runs the duty trims with injection locked
   * - S2
     - a SAR restarted after a relock throws live phases out by several degrees
     - serious
     - SAR only at cold start; background trims step one LSB from the retained codes
     - logic bench (relock case); model relock with the trims running
     - met: background trims step one LSB from the retained codes; relock_flips_one_core passes on the tt parameter set with the null centred (logic bench)
   * - S3
     - a relock sweep from one nominal core never flips one core alone
     - serious
     - sweep A's and B's return phases independently, with order, synchroniser and swap
     - model relock sweep, which counts the cases that flip one core
     - built: the model's relock sweep takes A's and B's return phases independently (36 pairs at three stop levels); the worst relock is 62 ns at tt and ss
   * - S4
     - two chopped one-bit decisions leave an error up to the comparator's offset
     - serious
     - one SAR in each chop state, the mean of the two codes applied
     - logic bench; quad bench with the transistor comparator
     - open: on the transistor comparator (quad bench, ss, 2 samples) the chop-1 search ran away from the null, since qdet's output inverts with chop; sample 2 read 19.09 / 20.51 deg after trim at 0.2 / 0.6 Vppd against 3.51 / 3.94 deg at mid (doc/failures.md). The logic now decides on cmp XOR chop and the logic bench's plant inverts as qdet does (case trims_undo_chop); make quad at d848991 then read sample 2 at 2.29 deg after trim against 5.85 deg untrimmed at 0.2 Vppd (codes 28 and 8 in the two chop states), and sample 1 stopped at the mid codes with the order latch not valid
   * - C1
     - the pump's offset (15 and 42 mV at its input) parks the cores at 23 to 80% of the lock range before any null error
     - serious
     - a gain of about 5 after the hold; the pump's offset chopped or auto-zeroed
     - make spd-null closed through the pump at both vtune ends
     - built: a gain stage of about 5 after the hold (4.9 / 4.4 / 5.3 at tt / ss / ff) and a chopped pump; with the output mirrors' bleed (D2) the residual at the taps is -0.95 / +0.53 deg of output at ss and within 0.31 deg at tt and ff, against 1.43 deg (benches/cp.sp); the null closed through the pump reads -1.87 / -1.17 ps at ss (make spd-null, D3); at tt +8.41 / +8.99 ps (mid) and +8.60 / +9.21 ps (code 74), over the 8 ps by less than the centre's uncertainty (edges to 25 / 12.5 MHz); ff stopped unfinished (spd_null)
   * - C2
     - the tracking bandwidth is a tenth of the row: about 0.03 MHz in the loop
     - serious
     - C1 near 5 pF from the measured Kv and lock range; gm following 1/(lock range)
     - model bench bandwidth and peaking at every corner, with gains from the detector and pump bench
     - met in the signoff sim runs at tt and ss, missed at ff by 0.006 MHz with 1:3.5 mirrors (2.60 to 3.33, 1.28 to 1.81, 3.00 to 4.006 MHz; model bench); the mirrors are now 1:3.25, whose gm benches/cp.sp reads 0.93 times at every corner (967 / 812 / 1138 uS), about 2.42 to 3.73 MHz over corners by scaling; no whole run on them yet. C1 5 pF, the cores' slices add about 24 pF. The planted half-width mirror read 0.59 to 0.83 MHz at ss on the 1:2.5 cells
   * - C3
     - a relock that flips one core runs the pump on a shifted null until swap_q follows, up to 45 ns
     - serious
     - B's sign from the order latch at CML level; the pump runs only on ck_ok and valid
     - model relock sweep; a transistor run of the flipped case
     - met in part: B's sign from the order latch's CML pair, under 0.5 ns after a flip with 0.51 V of swing at ss 125 C (benches/order.sp at tt, ss, ff); the pump runs on ck_ok and valid; the model's relock sweep counts the flipped cases; the transistor run of a flipped case is not built
   * - C4
     - a bank step detunes both cores by 26 to 31 MHz at once; they slip and return in random states
     - serious
     - freeze the pump, preset vtune and C1, step the bank, run pull-in, order and swap again
     - model window-step case at ss 125 C, 4.1 GHz; logic bench (order of the steps)
     - met: the logic takes the step with preset, pull-in and order again; fail_window and window_step_order pass on the tt parameter set (logic bench)
   * - C5
     - the window leaves no room for drift after calibration: 9 MHz uncorrected at the rail
     - serious
     - the common span covers a largest step plus the drift on each side
     - core bench prints the span against that need; model temperature ramp after a calibration at a tap
     - met: the span exceeds its need by 11.7 MHz or more at every corner (core bench); model temperature ramp not built
   * - C6
     - the slicer follows B at a weight of about 0.93, so the untrimmed error moves the null by 7 ps at ss
     - lesser
     - the null measured with the trim at mid and after it; both cores' spend counted
     - make spd-null with the trim at mid and trimmed
     - open: with 7.1 fF on the replica's outputs make spd-null reads +5.55 / +5.47 ps at tt and -4.62 / -4.58 ps at ss with the trim at mid (vtune at a quarter / three quarters of the supply, edges to 4.5 / 3.1 MHz, each centre within 1.1 ps; cells before the Pierce cut and the varactors' row form); 11 fF and 5.5 fF are recorded as the other two attempts (doc/failures.md); ff has no figure and the trimmed code is not run at this load (spd_null); with 11 fF the trimmed code (74) read +2.91 / -0.65 ps at ss and +8.60 / +9.21 ps at tt
   * - C7
     - the trim's span (+-3.1 deg at tt) is smaller than the error it trims (3.6 deg)
     - serious
     - span covering the worst untrimmed error with a third to spare; LSB at most 0.4 deg
     - benches/qtrim.sp prints span and LSB in degrees at each corner; quad bench
     - met in part: a 7-bit DAC over +-0.45 V a side on four trim slices; at an 85 MHz lock range the span is at least 7.41 deg and within +-7.3 deg the step at a 30 MHz lock range is at most 0.38 deg at every corner (benches/qtrim.sp at tt, ss, ff); the end codes step 0.96 to 1.23 deg there (trim_step_ends, open); the quad bench at ss, sample 2, reads the trim's reach from mid as +7.97 / -22.87 deg and its largest step among the codes visited as 1.99 deg at 0.2 Vppd (+10.49 / -18.47 and 1.01 deg at 0.6 Vppd) beside 3.51 / 3.94 deg untrimmed, vtune at the preset
   * - C8
     - the search can end on a bank end it never counted
     - lesser
     - count the end code where the last bracket touches it
     - logic bench known-answer counts at both bank ends
     - met: search_counts_bank_end and search_keeps_nearer_code pass (logic bench); the planted farther-code fault makes them fail
   * - D1
     - the search's configured offset (-2 counts) came from benches/lockrange.sp's unloaded core at tt (-14.1 MHz), while lock trials on the loaded cores read the pull +6.0 / +5.8 / +15.7 MHz at tt / ss / ff, so the search aimed about 18 MHz low
     - serious
     - the pull measured on the cores as the product loads them, against core B's settled injection-off frequency (the core the search counts): +11.4 MHz at tt on the schematic, then +6.85 / +5.50 MHz at tt / ss on the extracted cores; PULL resets to one count. lockrange.sp's negative reading comes from its lock test, which rejects probes that are locked but still settling, and from an injection-off reading taken before the tanks settle (doc/design.md, Pull)
     - the loop bench prints pull_counted_mhz and aim_error_mhz at each corner; the logic bench and tests/test_search_choice.py on the reset value
     - met at tt (an aim error inside half a count, 3.1 MHz): the search keeps code 7 with no window step, and the aim error against core B reads -1.78 MHz at tt, -5.75 MHz at ss and +4.10 MHz at ff (the pull on the loaded cores 10.7 / 6.8 / 16.6 MHz against core B, lock ranges to 8 / 2 / 8 MHz; loop bench, whole run of .ci/run at f6f11a9 on a clean clone); the logic bench reads failures 0 on the reset value
   * - D2
     - the pump's offset at the upper tap read -21.7 mV at its input at ss, 3.2 deg of output and 11% of the lock range against 5%; chopping does not reach the output mirrors, which leave saturation at the taps
     - serious
     - a bleed supplies half of each tail's current at the pair's drains, so the output mirrors carry half the standing current at half the width and the same gm
     - benches/cp.sp at tt, ss and ff (offset in degrees of output at both taps, each chop state)
     - met: -0.31 / +0.11 deg at tt, -0.95 / +0.53 deg at ss and -0.23 / +0.06 deg at ff (upper / lower tap) against 1.43 deg; gm 933 / 804 / 1100 uS, within 3.5% of before (benches/cp.sp, schematic)
   * - D3
     - make spd-null, the null closed through the pump, had not run on the cells with the replica's added load
     - serious
     - run at every corner, both ends of vtune, the trim at mid and at a trimmed code
     - make spd-null NULL_CORNER=tt|ss|ff and make spd-null-trim (benches/spd_null.sp through the product's trim DAC)
     - open: with 7.1 fF on the replica's outputs make spd-null reads +5.55 / +5.47 ps at tt and -4.62 / -4.58 ps at ss with the trim at mid (vtune at a quarter / three quarters of the supply, edges to 4.5 / 3.1 MHz, each centre within 1.1 ps; cells before the Pierce cut and the varactors' row form); 11 fF and 5.5 fF are recorded as the other two attempts (doc/failures.md); ff has no figure and the trimmed code is not run at this load (spd_null); with 11 fF the trimmed code (74, the code that nulls ss's untrimmed error) read +2.91 / -0.65 ps at ss and +8.60 / +9.21 ps at tt
   * - D4
     - the untrimmed duty at ss over 8 samples read 47.04 to 50.52%, the least sample 0.04% inside the bar and the middle about 1.2% low
     - serious
     - the duty DAC's mid-code current is returned to each self-biased slicer's bias point, and a fixed unit sits on the drain half's side; the input pair and its loads, which load the tanks, are unchanged
     - buffer bench at ss over 8 samples (duty_low, duty_high)
     - met: every phase of every sample 48.96 to 51.38% (`signoff sim ... buffer --corner ss`, seed 1); at tt and ff one nominal run each reads 48.8 to 49.4% injected and free-running. The 1% split between the drain and gate halves comes from the tank, whose drain and gate swing 0.242 and 0.217 V 155 deg apart
   * - D5
     - the sign-off ran 97 minutes in CI and 109 on a clean clone of 8 cores against the 45 asked: lock trials in two benches at 17 to 62 CPU minutes a corner, the circuit fault's three model runs with their trials, batches of four per bench on a loaded machine
     - serious
     - lock trials in the loop bench only, from the model's predicted edges; the model bench runs none, so the circuit fault stays on track_bw; batches start runs only on free cores; the search's next codes run ahead only on free cores; the order read inside the 90 ns deck in place of a probe run; the deck at a higher priority
     - README's run-time table from a whole run of .ci/run on a clean clone with an empty HOME
     - open: attempts 1 and 2 are in place; attempt 3 (every run at once) ran the spec check in 3022 s and the whole .ci/run in 3823 s on a clean clone (faults 791 s, both caught) but timed out the core and buffer decks and was reverted; the committed configuration (attempt 2, 385a152) took 4258 s for the whole .ci/run in CI, green, which the analysis in doc/failures.md shows is about the least these benches allow (loop_runtime). Lock trials in that run: 5 / 8 / 6 trials, 13.8 / 21.3 / 29.7 CPU minutes at tt / ss / ff
   * - D6
     - relock read 62 ns at tt, ss and ff, so a fixed part of the sequence and not the cores set it, and the 40 ns stretch had no aim
     - lesser
     - the lock run times each case's pull-in, order read and swap, and the model bench prints the worst relock of the cases that flipped no core, one and both, with the part that sets it; swap_q follows the order latch through gates once the order is accepted (held while ck_ok is low), so the swap no longer waits for the synchronised order read, which only confirms it
     - model bench (relock_flip_none_ns, relock_flip_one_ns, relock_flip_both_ns and their parts); logic bench case relock_flips_core_b, which fails on the former logic with the swap at 62 ns
     - met (whole run of .ci/run on a clean clone of 6ce336e with an empty HOME): relock 8 / 14 / 4 ns at tt / ss / ff, inside the 40 ns stretch; the cases that flipped no core / one / both relock in 6 / 8 / 6, 12 / 14 / 12 and 4 / 4 / 4 ns, set by the pull-in or the swap; the order read still takes 61 ns. The path from order and ck_ok to swap_q is unclocked and needs a max-delay constraint in the flow (not built). Not swept: the input's return against REFCLK's phase
   * - E1
     - every bench of signoff/malquad.toml simulated ilfd's schematic, whose bands sat about 7% above the drawn block's after the Pierce cut; with the extraction the search failed at ss and 4.1 GHz (code 0 counts 324 against an aim of 326) and the loop's codes, pull, window and filter were set on a tank that is not built
     - serious
     - ilfd's merged extraction in every bench of signoff/malquad.toml; the varactors' fixed capacitance in one form in the schematic and layout/merge_fingers.py; the Pierce capacitors re-centred to 31 um in both cores (schematic and layout, LVS matching); the loaded cores' frequency at codes 0 and 15 and the margin to each end of the output range printed; PULL reset, window, pump mirrors (1:3.4) and filter set again on the extracted cores
     - loop bench at tt, ss and ff on the extracted ilfd (f_end0, f_end15, margin_high_mhz, margin_low_mhz, lock_all, tune_sign, track_bw); make wiring prints the schematic's and extraction's tank capacitance per node and code
     - open (whole run of .ci/run on a clean clone of 6ce336e with an empty HOME): every bench simulates the merged extraction; the loaded cores keep +99.4 / +192.5, +34.2 / +271.0 and +176.2 / +106.5 MHz to 2.05 / 1.95 GHz at tt / ss / ff, the search keeps codes 5 / 1 / 10, lock 0.184 / 0.331 / 1.363 deg, power 34.54 mW at tt, track_bw 1.477 to 3.065 MHz, duty 48.31 to 51.39% over the eight ss samples, agree_phase 7.01 / 6.88 / 5.95%, all met; tune_sign reads 1 at tt and ss and -1 at ff, where the detector's null lies about 15 MHz above the lock range's middle (open-loop probes; tune_sign, spd_null, attempts recorded); agree_freq 35.43 / 55.89 / 34.60% (open)
   * - E2
     - a fixed replica load cannot centre the detector's null at tt, ss and ff at once (+5.55 / -4.62 / +16.27 ps with 7.1 fF, schematic)
     - serious
     - a detector whose clock and data pass the same stage at the same frequency: a multiplier of the tanks' second harmonic by rx through identical squarer cells (0c7d61f) was built and run; it is not kept because its slope at ss falls to a quarter of tt's. The slicer and hold stay
     - make spd-null NULL_CORNER=tt|ss|ff on the extracted ilfd with the code and first-pass centre from the search there (benches/search.toml); the open-loop probes of doc/failures.md
     - open: on the kept slicer and hold the open-loop probes put the null at -0.7 / +8.0 / +14.7 MHz from the lock range's middle at tt / ss / ff, traced to the clock path and hold (doc/failures.md). The multiplying detector put it at -1.75 / -1.27 / +3.86 MHz in the same probes, and make spd-null on the extracted ilfd read +4.63 / +3.82 ps at tt, +6.36 ps at ss's lower end (upper not run) and -0.14 / +0.89 ps at ff, inside 8 ps; its pump bench read gm x slope 2.92 to 3.01 uA/deg at ss against the band's 5.93, and track_bw at ss would fall below 1 MHz (scaled), so it was not kept (spd_null, tune_sign)
   * - E3
     - the quad bench took the bank code from a table of an earlier run, held vtune at the preset rather than the loop's null and did not bound each core's drift
     - serious
     - the search's code, vtune at the null, drift and settling gated before each decision, one continuous run a point
     - quad rows at ss, 8 samples, 0.2 and 0.6 Vppd in the sign-off run
     - open: benches/quad.py takes the code from the search on the sample's own cores; vtune, the drift gate and the run's place in the sign-off are not built (quad_trimmed)
   * - E4
     - benches/cp.sp could fail only on a missing gm or a chop split, turned the offset into degrees with sample peaks fitted before the bleed, and had no mismatch; loop_null_mismatch (vtune at a rail at two ss mismatch samples) points at offset under mismatch. With the bleed a mirror side can switch fully off and return by slewing about 1.4 pF with 15 uA after a pull-in, window step or relock
     - serious
     - a pump bench in the sign-off (benches/pump.py) with rows on the offset in degrees of output at both taps in both chop states, every corner and 8 mismatch samples at ss, and the gain against the band the loop's filter was set for at each corner (pump_gain_tt, pump_gain_ss, pump_gain_ff, the band's derivation beside the rows in signoff/malquad.toml); the detector's slope read on tanks forced with the cores' own drain and gate phasors, as the model forces them; the planted half-width mirror fault aimed at pump_gain_tt; benches/cp.sp removed; a pump whose tail current rises with temperature and whose output mirrors stay saturated at the taps, with one common tail and standard-threshold mirrors for its offset under mismatch.; a +-0.4 V step of the pump's input and its return in the pump bench with each output mirror's recovery (pump_recovery, 13 ns from relock's budget); lvt clamps on the pair's drains, gated a Vgs below a copy of the mirror's diode, so a starved side's mirror no longer switches fully off; the remaining recovery fitted into the model's pump as a dead time
     - pump bench in the whole run of .ci/run: pump_offset, pump_offset_mismatch, pump_gain_tt, pump_gain_ss, pump_gain_ff, pump_recovery; fault pump_mirror_half; the model bench's relock with the fitted recovery
     - open (whole run of .ci/run on a clean clone of 6ce336e with an empty HOME, ilfd extracted, pump schematic): worst offset 0.126 / 0.260 / 0.134 deg at tt / ss / ff and 0.376 to 1.348 deg over the eight ss samples against 1.43, met; gain 13.96 to 14.32, 6.49 to 6.70 and 16.84 to 17.27 uA/deg inside the bands, met; the slowest mirror returns in 21.9 / 25.5 / 16.8 ns (42.8 / 43.3 / 39.3 ns before the clamps) against 13, open (pump_recovery), while the model's relock with the fitted recovery reads 8 / 14 / 4 ns. Both planted faults caught. Over the ss samples gm x slope falls to 4.19 uA/deg (pump_gain_mismatch)
   * - E5
     - several pending rows stated older runs than the last (layout_in_loop's code, agree_freq's run, quad_trimmed's cost)
     - lesser
     - signoff/pending rewritten from the last whole run, each figure with that run
     - signoff/pending and the README's results table against the whole run of .ci/run they name
     - built: signoff/pending rewritten from the whole run of .ci/run on a clean clone of 6ce336e with an empty HOME, each row with that run's figures or, for rows that run does not make (spd_null, lockrange_spread, quad_trimmed, trim_step_ends), the run that made them; the README's results table and the datasheet give the same run
   * - E6
     - the model's fits instantiated pierce_core and inj_gm, which the flat extraction does not hold, so neither agreement row nor the model bench could run on the drawn block
     - serious
     - the devices' currents are fitted on the schematic devices that LVS matches to the drawn ones, and each tank node's capacitance comes from the extraction (doc/design.md, Model)
     - model bench and the loop bench's agreement rows at tt, ss and ff on the extracted ilfd
     - built (whole run of .ci/run on a clean clone of 3ea0195 with an empty HOME): the model bench fits at tt, ss and ff on the extracted ilfd (lock range 76.5 / 50.2 / 106.1 MHz, 1.23 / 1.16 / 1.24 times the loop bench's lock trials of 62.41 / 43.18 / 85.62 MHz), and both agreement rows run; agree_phase is met and agree_freq open
   * - E7
     - at ss, 1.71 V, -40 C neither buffer switches on the settled free-running tanks (0.30 V); the search counts nothing
     - serious
     - AC-coupled two-stage NMOS CML input
     - free bench (make free); buffer_input
     - met (make free at 6ccfebb); buffer_input in CI
   * - E8
     - at ss, 125 C, 4.1 GHz settled bands put code 1 under the aim; the fifth count window made cold lock 40.44 us
     - lesser
     - duty trims run while tracking settles
     - cold_settled (cold_lock_settled)
     - met: 38.94 us (logic on the model)
