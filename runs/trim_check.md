# trim bench: the operating-point form against the power-up form

The trim bench (`benches/trim.py`, in `signoff/pondwake.toml`) starts each
mismatch sample from the .op of the test-mode state (`benches/nodeset_trim.inc`)
on the macro without det and ota, where the first form started the whole macro
from a 160 ms power-up (`benches/testmode.py`, as the drift bench runs it).
Both sweep TRIG through the test mux from the tester's 1 kohm source at
4 mV/ms, relative to the 10 Gohm read-out of VREF at ATB0.

Three forms on the same seeds at tt (27 C, 1.2 V, the headers that
`signoff sim signoff/pondwake.toml trim --corner tt --samples 30` writes):

- **A**, power-up form: the first form of the bench, unchanged, on the whole
  macro; for this comparison only, det and ota are instantiated after the
  other blocks in the top level. ngspice draws the kit's mismatch in the order
  of the instances, so the bias, ladder, trig and testmux then draw the same
  numbers as in B and C (with det and ota in their place, trig and testmux
  draw others: a different sample, not a different circuit).
- **B**, `python3 benches/trim.py --powerup`: the bench's circuit (no det and
  ota; AMP, IDET, IOTA held) from a 160 ms power-up, sweeps 0 -> +40 -> -40 -> 0 mV.
- **C**, the bench as CI runs it: .op, sweeps -40 -> +40 -> -40 mV.

Code steps held 1 ms in all three here (the first form's hold; the bench now
holds 5 ms, see below). hi8, lo8 in mV; "steps" is the largest difference of
the ten ladder readings VH - VREF, VREF - VL at codes 0, 1, 2, 4, 8.

| seed | A hi8 | A lo8 | B hi8 | B lo8 | C hi8 | C lo8 | C - A hi, lo | C - A steps | B - A hi, lo |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 20.517 | 18.349 | 20.517 | 18.351 | 20.522 | 18.347 | +0.005, -0.002 | 0.002 | +0.000, +0.002 |
| 2 | 19.558 | 18.980 | 19.550 | 18.961 | 19.549 | 18.977 | -0.009, -0.003 | 0.002 | -0.008, -0.019 |
| 3 | 16.562 | 20.599 | 16.563 | 20.600 | 16.568 | 20.608 | +0.006, +0.009 | 0.004 | +0.001, +0.001 |
| none (tt) | 18.758 | 18.532 | | | 18.756 | 18.547 | -0.002, +0.015 | 0.001 | |

The trip points agree within 0.02 mV (limit set for the check: 0.2 mV). The
last row is the whole macro in its own order without mismatch (A) against C.
Integration: A seed 2 ran in gear-1 at 2 us steps after gear-1 and trap at
10 us stopped at the bias core gate G on a DOUT edge; B seed 2 in trap; C seed
3 in trap (gear-1 stopped at G); the others in gear-1 at 10 us.

Time per sample (wall clock on the shared 8-core machine, one thread each):
A 154, 530 and 161 s (an earlier run of the unchanged first form, whole
macro in its own order: 120, 120 and 510 s); B 91, 116 and 88 s; C 22-31 s
with 1 ms holds, and 101 s at most where the fallbacks ran (see the 30-sample
record in trim_mismatch.md).

## Code-step hold

With 1 ms a step, VREF - VL had not settled: VREF sits on 7.5 pF behind R_L
and the base PMOS diode (~30 Mohm at tt, tau ~0.45 ms). At tt without
mismatch (bench C, codes 0, 1, 2, 4, 8 in that order after the sweeps):

| hold | VH - VREF (mV) | VREF - VL (mV) | seg_h0 | seg_l0 | seg_h3 | seg_l3 |
|---|---|---|---|---|---|---|
| 1 ms | 7.9669 9.2797 10.5953 13.2408 18.5360 | 7.8733 9.0535 10.2911 12.7883 17.7177 | 1.3128 | 1.1802 | 10.5691 | 9.8444 |
| 5 ms | 7.9320 9.2751 10.5985 13.2556 18.5842 | 7.7262 9.0343 10.3109 12.8599 17.9371 | 1.3431 | 1.3081 | 10.6522 | 10.2109 |
| 10 ms | 7.9318 9.2752 10.6007 13.2584 18.5845 | 7.7260 9.0344 10.3131 12.8626 17.9377 | 1.3434 | 1.3084 | 10.6527 | 10.2117 |

5 and 10 ms agree within 3 uV; the bench holds 5 ms (about 10 s more a
sample). The trip points do not depend on the hold (the codes stay at 8/8
until the sweeps are over).

## Sweep rate

Seed 1, bench C with 5 ms code steps, the sweeps slowed down (scratch copy of
the bench; both slower runs stopped at G in gear-1 and ran in trap):

| rate (mV/ms) | hi8 | lo8 | time |
|---|---|---|---|
| 4 (the bench, gear-1) | 20.522 | 18.347 | 38 s |
| 2 | 20.352 | 18.177 | 45 s |
| 1 | 20.262 | 18.076 | 65 s |

Both trip points read late by ~0.085 mV per mV/ms of sweep rate (the
comparator's delay at the trip), so at 4 mV/ms hi8 and lo8 are each ~0.34 mV
above their slow-sweep limit: the hysteresis reads wide by ~0.7 mV, the
spread and the segments not at all. The drift bench and the first form sweep
at the same rate; the trim procedure's sweeps at wafer probe should say
theirs.

## Held levels

The whole macro in test mode at tt without mismatch (form A, 1 ms before the
sweeps): AMP 0.4965 V, IDET 0.3448 V, IOTA 0.4998 V; the bench holds these
(benches/trim.py). During the sweeps AMP moved between 0.4930 and 0.5000 V
there (TRIG's +-40 mV through Cc against the OTA's output); held, Cc's
4.5 pF at 4 mV/ms passes 18 pA through the mux instead, and the trip points
agree as the table above shows.
