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

Transistor-level schematics of every block with estimated wire loads; the
core (bias and ladder with its trim switches) is drawn and signed off alone
(`signoff/core.toml`: DRC, LVS, one row each on the extraction), but the
receiver's benches still simulate the schematics of every block.

```
 off-core                      analog chain                                          output
 50 R ─ L-match (Q 20) ─ RFIN ─► det ─DET─► ota (band-pass, x-2.9) ─AMP─┤Cc 4.5p├─TRIG─► trig ──► DOUT
                                 ▲ I_DET    ▲ I_OTA                   PR─VREF         ▲ ▲ VH, VL
 TH[3:0], TL[3:0] ──► ladder (rhigh, trim switches; VREF decoupled) ◄─ I_LAD          │ │ I_TRIG
                      VH, VREF, VL                                   bias ────────────┘ └ PORB, PRESET
 TEST ─► testmux:  ATB0 ◄─TG─ VREF ;  ATB1 ─TG─ mid ─S2─ TRIG ;  mid ─S3─ VREF when off
```

## Results

Figures from `signoff run signoff/pondwake.toml` of this tree (run folders
`build/signoff/pondwake/spec/<bench>/<corner>/`), on the **schematic** of
every block with its estimated wire loads: the drawn core (bias, ladder) is
signed off alone in `signoff/core.toml` and not yet simulated extracted in
these benches (`signoff/pending`: layout-core). Corners: tt 1.2 V 27 C,
ss_cold ss 1.08 V 0 C (res/cap wcs), ff_hot ff 1.32 V 70 C (res/cap bcs);
rows marked 70 C run at 70 C at each corner's process and supply. "–" is a
corner the row does not ask for; "no value" and "not built" stand in
`signoff/pending` with their reasons.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| decode_typ (bits wrong, 10 mV) | 0 | 0 | – | – | link |
| decode (bits wrong, 10 mV) | 0 | 0 | 3 (payload right; a preamble bit missed) | 0 | link |
| decode_8mv, stretch | 0 | no value (solver stall) | 3 | 0 | link |
| swing (%) | ≥ 95 | 100.0 | no value | 99.99 | link |
| step (mV) | ≥ 80 | 211.0 | 202.0 | 171.6 | step |
| trim_hi, trim_lo (mV) | 17–23 | not built | | | trim |
| untrimmed_hi, _lo, stretch | reported | not built | | | trim |
| drift_hi (mV) | ≤ 7 | 5.60 | 5.02 | 6.00 | drift |
| drift_lo (mV) | ≤ 7 | 4.96 | 5.08 | 5.92 | drift |
| idd (nA) | ≤ 50 | 24.0 | (16.1) | (71.2) | idle |
| idd_hot (nA, 70 C), stretch | ≤ 30 | 34.0 | – | – | idle |
| noise (mV rms, 70 C) | ≤ 3 | 2.72 | 2.24 | 2.83 | noise |
| model_step (%) | ≤ 15 | not built | | | model |
| ota_pm (deg) | ≥ 45 | 121.8 | 118.9 | 112.6 | loop |
| servo_pm (deg) | ≥ 45 | 103.2 | 102.8 | 113.0 | loop |
| startup (ratio) | 0.95–1.05 | 0.989 | 1.010 | 1.020 | startup |
| quiet_toggles (edges) | 0 | 0 | 0 | 0 | quiet |
| quiet_low (mV) | ≤ 60 | 0.08 | 0.06 | 0.11 | quiet |
| tail_toggles (edges), project row | 0 | 0 | 0 | 0 | tail |
| trig_rest_mv (mV), project row | ≤ 2 | 0.14 | 0.12 | 0.71 | idle |
| edge_margin_us (us), project row | ≥ 0 | 63.0 | no value | 85.1 | link |
| dip_refire (flag), project row | 1 | 1 | 1 | 1 | dip |
| dip_dout_low (mV), project row | ≤ 60 | 0.012 | 0.015 | 0.032 | dip |

The idle current in brackets is printed at corners the specification does
not bound. The drawn core's own rows (`signoff/core.toml`, extracted): the
ladder's VH - VREF with 2 nA, 21.0 / 27.9 / 14.3 mV, and the bias current.

## Use

    make link     the link bench at tt: the bits sent and the bits decoded
    make test     unit tests of the measurements, then `make layout` and
                  `signoff run` on each configuration in signoff/
    make layout   draw the core (layout/core.py) into build/layout/
    make pending  print signoff/pending

`make test` is what CI (`.ci/run`) runs; CI then prints `signoff/pending`, the
list of every row not met and every part not built yet, each with its reason.

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`), besides ngspice, KLayout and Magic with netgen, and the IHP
SG13G2 kit under `$PDK_ROOT`. The last line `signoff run` prints is its
verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that
failed is on the pending list.

## Layout of the repository

    cells/      one leaf block a file (bias, ladder, det, ota, trig, testmux) and
                pondwake.spice, the top level that only wires them
    benches/    ngspice decks of the rows, the shared 868 MHz scaling fixture
                (rfscale.inc, rfscale.ctl), the test-mode decks of the drift and
                trim command benches (testmode.py), the post scripts, and the
                .op benches' nodesets
    layout/     core.py (klayout.db: bias and ladder), core_png.py (doc/core.png)
    pondwake/   measurements in Python (Manchester decoding, swing, noise shares,
                operating-point checks, code reach)
    tests/      pytest of the measurements; tests/cases/ holds our own inputs,
                tests/faults/ the planted faults' patches
    signoff/    pondwake.toml (the receiver, kind models), core.toml (the drawn
                core, kind analog), the locked limits' copy, pending
    doc/        design_review.rst (the review table), failures.md (design failures
                met, with cause and fix), core.png
