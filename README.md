# Malquad

Malquad is the receive-side quadrature clock generator of a die-to-die link on SKY130 (1.8 V +-5%,
-40 to 125 C). The link forwards a 3.9 to 4.1 GHz clock; Malquad divides it by 2 in two Pierce
injection-locked cores driven in antiphase and hands four phases I, Q, Ib and Qb at 1.95 to 2.05 GHz,
rail to rail, to quarter-rate samplers. A 4-bit MIM bank puts the tanks near half the input frequency,
and a tracking loop holds core A at the middle of its locking range by sampling the input where the
two cores' tank signals cross. docs/design.md describes the design and docs/datasheet.md gives ports,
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
        logic (not built yet) -> bank[3:0], trim[5:0], duty_i[3:0], duty_q[3:0], inj_en, swap_q, chop, sel
```

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire
loads); nothing is extracted yet and the model does not exist yet. The run that made each figure is
named beside it. `make run` is `benches/loop.py loop` at tt under `signoff sim`.

RESULTS_TABLE

## Commands

    make run     # the closed transistor loop at typical; prints the results of the loop bench
    make test    # the short tests, then `signoff run` whole on every configuration in signoff/

Both install the Python packages they import (numpy, pytest, matplotlib) when they are missing.
`make review` runs the design-review benches at typical and `make bringup` the loop with behavioural
stand-ins (benches/bringup/).

## Tools

The project needs ngspice 45, Python 3 with numpy, and the SKY130 kit under `$PDK_ROOT`. Sign-off is
the `signoff` command (read `signoff help`), which the project uses and does not change. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. While rows of the specification are unmet or
parts are not built, `signoff run` ends in `SIGNOFF OPEN`, and signoff/pending lists every open item
with its reason; `make test` prints that list.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; malquad_top.spice joins them with the coils |
| benches/ | ngspice decks of the block benches, benches/loop.py (the closed-loop command bench) and benches/waves.py (its measurements) |
| signoff/ | malquad.toml (benches and cells), the locked malquad.limits.toml, and pending |
| tests/ | short tests of the measurement code; tests/cases/ holds their inputs and the deck that made them |
| scripts/ | plot_lock.py, which generates docs/img/lock_tt.png |
| docs/ | design description, datasheet, review table, design failures |
