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

Transistor-level schematics of every block; the core (bias and ladder with
its trim switches) is drawn and signed off alone (`signoff/core.toml`: DRC,
LVS, one row each on the extraction, a planted layout fault); every bench of
the receiver simulates the drawn ladder extracted. The bias, det, ota, trig
and testmux are simulated as schematics with estimated wire loads (the
extracted bias stalled the solver in CI; det, ota, trig, testmux are not
drawn yet).

```
 off-core                      analog chain                                          output
 50 R ─ L-match (Q 20) ─ RFIN ─► det ─DET─► ota (band-pass, x-2.9) ─AMP─┤Cc 4.5p├─TRIG─► trig ──► DOUT
                                 ▲ I_DET    ▲ I_OTA                   PR─VREF         ▲ ▲ VH, VL
 TH[3:0], TL[3:0] ──► ladder (rhigh, trim switches; VREF decoupled) ◄─ I_LAD          │ │ I_TRIG
                      VH, VREF, VL                                   bias ────────────┘ └ PORB, PRESET
 TEST ─► testmux:  ATB0 ◄─TG─ VREF ;  ATB1 ─TG─ mid ─S2─ TRIG ;  mid ─S3─ VREF when off
```

## Results

Figures from `signoff run signoff/pondwake.toml` of this tree in a fresh
clone (`.ci/run`; run folders `build/signoff/pondwake/spec/<bench>/<corner>/`),
on the **extracted ladder** (the drawn ladder, extracted by signoff) with
the **schematic** of every other block (bias, det, ota, trig, testmux) with
its estimated wire loads. Exceptions: det_pole and testmux_mode feed their
blocks from ideal sources at the bias block's corner currents (no bias block
in the deck), and loop uses the schematic blocks it names. Corners: tt
1.2 V 27 C, ss_cold ss 1.08 V 0 C (res/cap wcs), ff_hot ff 1.32 V 70 C
(res/cap bcs); rows marked 70 C run at 70 C at each corner's process and
supply. "–" is a corner the row does not ask for; "no value" and "not
built" stand in `signoff/pending` with their reasons.

That run (commit 50e1911) ended **SIGNOFF FAIL**: the step run at ff_hot
stopped with "timestep too small" at the bias core gate G in its carrier
frame (`signoff/pending`: solver-stall-bias-g); every other row is met or
listed in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| decode_typ (bits wrong, 10 mV) | 0 | 0 | – | – | link |
| decode (bits wrong, 10 mV) | 0 | 0 | 3 | 0 | link |
| decode_8mv, stretch | 0 | 0 | no value (solver stall) | no value (solver stall) | link |
| swing (%) | ≥ 95 | 100 | no value | 99.99 | link |
| step (mV) | ≥ 80 | 210.5 | 202.0 | no value (solver stall at G after its figures; the run is voided, 165.8 printed) | step |
| trim_hi, trim_lo (mV) | 17–23 | not built (trim procedure, model) | – | – | trim |
| untrimmed_hi, _lo (sigma, mV), stretch | reported | 1.95 (30 samples) / 2.02 (30 samples) | – | – | trim |
| drift_hi (mV) | ≤ 7 | 5.584 | 4.962 | 6.067 | drift |
| drift_lo (mV) | ≤ 7 | 5.056 | 5.173 | 6.201 | drift |
| idd (nA) | ≤ 50 | 24.02 | – | – | idle |
| idd_hot (nA, 70 C), stretch | ≤ 30 | 34.01 | – | – | idle |
| noise (mV rms, 70 C) | ≤ 3 | 2.715 | 2.244 | 2.825 | noise |
| model_step (%) | ≤ 15 | not built | | | model |
| ota_pm (deg) | ≥ 45 | 121.8 | 118.9 | 112.6 | loop |
| servo_pm (deg) | ≥ 45 | 103.2 | 102.9 | 113.0 | loop |
| startup (ratio) | 0.95–1.05 | 0.989 | 1.010 | 1.020 | startup |
| quiet_toggles (edges) | 0 | 0 | 0 | 0 | quiet |
| quiet_low (mV) | ≤ 60 | 0.08 | 0.06 | 0.11 | quiet |
| tail_toggles (edges), project row | 0 | 0 | 0 | 0 | tail |
| trig_rest_mv (mV), project row | ≤ 2 | 0.239 | 0.186 | 0.546 | idle |
| edge_margin_us (us), project row | ≥ 0 | 65 | no value | 88 | link |
| dip_refire (flag), project row | 1 | 1 | 1 | 1 | dip |
| dip_dout_low (mV), project row | ≤ 60 | 0.0124 | 0.0152 | 0.0323 | dip |
| det_pole (kHz), project row (R1) | ≥ 2 | 3.868 | 2.988 | 8.769 | det_pole |
| det_trig_band (kHz), project row (R1) | ≥ 2 | 2.433 | 1.983 | 4.484 | det_pole |
| ladder_step_min (mV), project row (R8) | ≥ 0.3 | 1.170 | 1.279 | 0.866 | ladder_code |
| ladder_step_max (mV), project row (R8) | ≤ 3 | 1.479 | 1.382 | 1.908 | ladder_code |
| ladder_sw_drop (% of an LSB), project row (R8) | ≤ 1 | 0.688 | 0.864 | 0.611 | ladder_code |
| testmux_vth_diff (mV), project row (R9) | ≤ 0.5 | 0.0024 | 0.0024 | 0.0763 | testmux_mode |
| testmux_i_vref (pA), project row (R9, R23) | ≤ 50 | 2.762 | 5.650 | 18.20 | testmux_mode |
| testmux_i_trig (pA), project row (R9, R23) | ≤ 50 | 0.0125 | 8.5e-05 | 0.126 | testmux_mode |

The drawn core's own rows (`signoff/core.toml`, extracted): the ladder's
VH - VREF with 2 nA, 21.0 / 27.9 / 14.3 mV, and the bias current. The
crossings (each block's shortest bench at ss 0 C 1.08 V with typical
passives, ff 70 C 1.08 V, ss with res/cap bcs, ff 1.32 V 70 C with res/cap
wcs; schematic of every block with its then estimated wire loads, before the
core was simulated extracted) are in `runs/crossings.md`: every row met
except startup at ff with res/cap wcs (1.058; `signoff/pending`:
crossing-startup-ff-wcs). The trim bench's per-sample table of the
schematic run is in `runs/trim_mismatch.md` and its check against the
power-up form in `runs/trim_check.md`.

## Use

    make link     the link bench at tt: the bits sent and the bits decoded
    make test     unit tests of the measurements, then `make layout` and
                  `signoff run` on each configuration in signoff/
    make layout   draw the core (layout/core.py) into build/layout/
    make pending  print signoff/pending
    make crossings  each block's shortest bench at four crossed corners
                  (outside CI), written to runs/crossings.md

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
                (rfscale.inc, rfscale.ctl), the drift bench's test-mode decks
                (testmode.py), the trim bench (trim.py, nodeset_trim.inc), the
                post scripts, the .op benches' nodesets and the bias block's
                corner currents for the single-block benches (bias_corner.inc)
    layout/     core.py (klayout.db: bias and ladder), core_png.py (doc/core.png)
    pondwake/   measurements in Python (Manchester decoding, swing, noise shares,
                operating-point checks, code reach, the trim bench's log) and the
                drift bench's code search (search.py)
    tests/      pytest of the measurements; tests/cases/ holds our own inputs,
                tests/faults/ the planted faults' patches
    signoff/    pondwake.toml (the receiver, kind models), core.toml (the drawn
                core, kind analog), the locked limits' copy, pending
    runs/       records of runs outside CI: crossings.md (and crossings/, its
                configuration, run script and generator), the trim bench's
                schematic run (trim_mismatch.md) and its check (trim_check.md)
    doc/        design_review.rst (the review table), failures.md (design failures
                met, with cause and fix), core.png
