# pondwake

pondwake is a hard macro on IHP SG13G2 (sg13_lv devices, 1.08–1.32 V, 0–70 C):
the always-on wake-up receiver of an IoT sensor-node radio. It turns an
on-off-keyed 868 MHz carrier of 10 mV peak at its RF input into a full-swing
CMOS stream of Manchester bits at 2 kbit/s, on a supply current budget of
50 nA. The carrier is rectified by the second-order nonlinearity of a
source-driven, subthreshold common-gate NMOS (bulk at VSS: its current rises by
v²/(4 UT²), 3.7 % at 10 mV and 27 C), amplified by a capacitive-feedback
band-pass OTA and judged by a hysteretic, current-starved comparator whose
thresholds come from a trimmed rhigh ladder. Background: *Design of low-power
analog circuits for Wake-up Radio in IoT nodes* (A. M. Elgani, Ph.D. thesis),
Sections 3.3, 4.2 and 4.3.

This is a first cut on transistors (schematics with estimated wire loads);
nothing is drawn yet.

```
 off-core                      analog chain                                          output
 50 R ─ L-match (Q 20) ─ RFIN ─► det ─DET─► ota (band-pass, x-3) ─AMP─┤Cc├─TRIG─► trig ──► DOUT
                                 ▲ I_DET    ▲ I_OTA                   PR─VREF    ▲ ▲ VH, VL
 TH[3:0], TL[3:0] ──► ladder (rhigh, trim switches; VREF decoupled) ◄─ I_LAD     │ │ I_TRIG
                      VH, VREF, VL                                   bias ───────┘ └ PORB, PRESET
 TEST ─► testmux:  ATB0 ◄─S0─ VREF ;  ATB1 ─S1─ mid ─S2─ TRIG ;  mid ─S3─ VREF when off
```

## Results

All figures are from the schematic (estimated wire loads; nothing is drawn
yet), from the CI run of `.ci/run` on a clean clone of this tree (`signoff run
signoff/pondwake.toml`, verdict SIGNOFF OPEN; run folders
`build/signoff/pondwake/spec/<bench>/<corner>/`). "—" is a run that gave no
value, with the reason in the notes; every row not met at every corner stands
in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| decode_typ (bits wrong, 10 mV) | 0 | **0** | (tt only) | (tt only) | schematic, link |
| decode (bits wrong, 10 mV) | 0 | 0 | — (a) | — (b) | schematic, link |
| decode_8mv, stretch | 0 | 3 | — (a) | — (b) | schematic, link |
| swing (%) | ≥ 95 | 100.0 | — (a) | — (b) | schematic, link |
| step (mV) | ≥ 80 | 182 (f) | — (a) | — (b) | schematic, step |
| trim_hi, trim_lo (mV) | 17–23 | not built | | | model + trim procedure |
| untrimmed_hi, _lo (sigma, mV) | reported | not built | | | model + trim procedure |
| drift_hi (mV) | ≤ 7 | 5.37 | — (c) | 6.69 | schematic, drift |
| drift_lo (mV) | ≤ 7 | 5.28 | — (c) | 6.09 | schematic, drift |
| idd (nA) | ≤ 50 | **25.3** | (tt only) | (tt only) | schematic, idle |
| idd_hot, stretch (nA, 70 C) | ≤ 30 | 36.7 | (tt only) | (tt only) | schematic, idle |
| noise (mV rms, 70 C) | ≤ 3 | — (d) | — (d) | 6.11 | schematic, noise (estimate from .noise) |
| model_step (%) | ≤ 15 | not built | | | model |
| ota_pm (deg) | ≥ 45 | 117.3 | — (e) | 121.7 | schematic, loop |
| servo_pm (deg) | ≥ 45 | 109.7 | — (e) | 93.3 | schematic, loop |
| startup (ratio) | 0.95–1.05 | 1.002 | 1.000 | 1.080 | schematic, startup |
| quiet_toggles (edges) | 0 | — (g) | — (d) | — (b) | schematic, quiet |
| quiet_low (mV) | ≤ 60 | — (g) | — (d) | — (b) | schematic, quiet |
| tail_toggles (project, edges) | 0 | — (h) | — (a) | — (b) | schematic, tail |

Beside them at tt (R12): the step at TRIG is 182 mV on, 221 mV off, with
AMP's peak at 229 mV (step); the noise at TRIG from .noise is 5.8 mV rms at
27 C (quiet bench's sizing run, chain without the comparator), so step over
noise is ~31; the noise row itself, at 70 C, has no value yet (d). The 2 MHz
carrier's scale to 868 MHz measured by the fixture: 1.008 at tt (k868 =
3.87e-6, k2M = 3.81e-6 A/V2); the link's DOUT lags the envelope by 65–152 us
and its edges stand 6 us too late for a receiver that samples each half-bit
a quarter bit from the mid-bit edges (edge_margin_us = -6.0: the bits, taken
from the mid-bit edges, are all right). VREF, VH and VL move by at most 3.1,
3.2 and 2.9 mV during the frame (R4).

Notes: (a) ss_cold: the power-on reset never released within 20 ms (its
level leg does not fit under 1.08 V), so no frame was sent. (b) ff_hot: the
solver stalled ("timestep too small") at the bias core 0.83 ms into the
power-up. (c) the drift search at ss_cold found no trip point with any
integration method (the reset never releases). (d) the .op of the chain lands
in a DC state with the detector's load off (DET near 0 V) at 70 C (tt,
ss_cold) and at ss_cold: the noise and quiet benches refuse to go on from it.
(e) ss_cold: the same dead .op (DET 0.03 V). (f) printed, but the run counts
as void: its unscaled-tone part read the RFMV node at t = 0, "out of
interval", an ngspice error. (g) run B (trigger state started high, 10 us
ramp) stalled ("timestep too small") at the bias core 3.1 ms in; run A
(10 ms ramp) ran through, TRIG - VREF 18.6 mV rms with its DC offset. (h) the
10 ms burst and 20 ms of silence did not finish within the bench's 30
minutes.


## Use

    make link     the link bench at tt: the bits sent and the bits decoded
    make test     unit tests of the measurements, then `signoff run` on each configuration in signoff/

`make test` is what CI (`.ci/run`) runs; CI then prints `signoff/pending`, the
list of every row not met and every part not built yet, each with its reason.

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`), besides ngspice and the IHP SG13G2 kit under `$PDK_ROOT`.
The last line `signoff run` prints is its verdict: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that all that failed is on the pending list.

## Layout of the repository

    cells/      one leaf block a file (bias, ladder, det, ota, trig, testmux) and
                pondwake.spice, the top level that only wires them
    benches/    ngspice decks of the rows, the shared 868 MHz scaling fixture
                (rfscale.inc, rfscale.ctl) and the post scripts
    pondwake/   measurements in Python (Manchester decoding, swing, noise shares)
    tests/      pytest of the measurements; tests/cases/ holds our own inputs
    signoff/    pondwake.toml, the locked limits' copy, pending
    docs/       review.md (the design-review findings and what answers them),
                failures.md (design failures met, with cause and fix)
