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
its trim switches and their gate-current compensation) is drawn and signed
off alone (`signoff/core.toml`: DRC, LVS, one row each on the extraction, a
planted layout fault); every bench of the receiver simulates the drawn ladder
extracted. The bias, det, ota, trig and testmux are simulated as schematics
with estimated wire loads (the extracted bias's runs stopped in CI with the
solver stall below; det, ota, trig, testmux are not drawn yet).

```
 off-core                      analog chain                                          output
 50 R ─ L-match (Q 20) ─ RFIN ─► det ─DET─► ota (band-pass, x-2.9) ─AMP─┤Cc 4.5p├─TRIG─► trig ──► DOUT
                                 ▲ I_DET    ▲ I_OTA                   PR─VREF         ▲ ▲ VH, VL
 TH[3:0], TL[3:0] ──► ladder (rhigh, trim switches; VREF decoupled) ◄─ I_LAD          │ │ I_TRIG
                      VH, VREF, VL                                   bias ────────────┘ └ PORB, PRESET
 TEST ─► testmux:  ATB0 ◄─TG─ VREF ;  ATB1 ─TG─ mid ─S2─ TRIG ;  mid ─S3─ VREF when off
```

## Results

Figures from `signoff run signoff/pondwake.toml` in a fresh clone of commit
5c8c68d (`.ci/run` with an empty HOME, 92 minutes on 8 cores; run folders
`build/signoff/pondwake/spec/<bench>/<corner>/`), on the **extracted ladder**
(the drawn ladder with its compensation, extracted by signoff) with the
**schematic** of every other block (bias, det, ota, trig, testmux) with its
estimated wire loads. Exceptions: det_pole, testmux_mode, trig_net, rf and
model feed their blocks from ideal sources at the bias block's corner
currents (no bias block in the deck), and loop uses the schematic blocks it
names. Corners: tt 1.2 V 27 C, ss_cold ss 1.08 V 0 C (res/cap wcs), ff_hot
ff 1.32 V 70 C (res/cap bcs); rows marked 70 C run at 70 C at each corner's
process and supply. "–" is a corner the row does not ask for; "no value"
stands in `signoff/pending` with its reason. The commits after 5c8c68d
change documents only (pytest run on them).

That run ended **SIGNOFF OPEN**: every miss is on `signoff/pending`; the
drawn core's configuration (`signoff/core.toml`) ended SIGNOFF PASS, and both
planted circuit faults of `signoff/pondwake.toml` were caught (faults 2 of 2,
584 s). The carrier frames ran through benches/frame.py, from one power-up a
corner that they share (doc/failures.md, CI at its limit again). The solver
stall (`signoff/pending`: solver-stall-nan) stopped the first attempt of
link at ss_cold 10 mV (0.48 ms) and of tail at ff_hot (10.06 ms, at the
carrier's end); the second attempt (0.8 us steps at most) ran through for
both, and every other frame ran through at once.

Earlier runs: a fresh-clone `.ci/run` of 729d9b2 took 100 minutes, one of
10bae58 196 minutes (SIGNOFF FAIL: step at ff_hot timed out after a stall),
one of 39a21db 119 minutes (SIGNOFF OPEN). The project's CI run of cf0b43a
ended SIGNOFF FAIL after 6945 s: model_step failed without its planted
fault, likely at the model bench's 15-minute time-out. The rows that the
changed benches judge moved little between these runs: step 211.0 / 201.6
/ 171.6 mV at tt / ss_cold / ff_hot in the run of 729d9b2 (4.5 ms of
carrier, ff_hot on its second attempt), 211.1 / 201.6 / 164.0 in that of
39a21db; drift_hi 5.583 / 4.896 / 6.027 and drift_lo 4.994 / 5.183 / 6.031
mV in the run of 729d9b2.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| decode_typ (bits wrong, 10 mV) | 0 | 0 | – | – | link |
| decode (bits wrong, 10 mV) | 0 | 0 | 3 | 0 | link |
| decode_8mv, stretch | 0 | 0 | 3 | 0 | link |
| swing (%) | ≥ 95 | 100.00 | no value | 99.99 | link |
| step (mV) | ≥ 80 | 211.5 | 202.0 | 166.4 | step |
| trim_hi, trim_lo (mV) | 17–23 | 19.32–20.59 / 19.36–20.59 (30 samples; the trim procedure on each sample's ladder model from its transistor trip points and steps; on transistors, make trim: 19.32–20.58 / 19.37–20.64, 30 of 30 land, runs/trim.md) | – | – | trim |
| untrimmed_hi, _lo (sigma, mV), stretch | reported | 1.96 / 1.94 (30 samples) | – | – | trim |
| drift_hi (mV) | ≤ 7 | 5.549 | 4.890 | 6.010 | drift |
| drift_lo (mV) | ≤ 7 | 4.963 | 5.171 | 6.028 | drift |
| idd (nA) | ≤ 50 | 24.05 | – | – | idle |
| idd_hot (nA, 70 C), stretch | ≤ 30 | 34.11 | – | – | idle |
| noise (mV rms, 70 C) | ≤ 3 | 2.715 | 2.244 | 2.825 | noise |
| model_step (%) | ≤ 15 | 2.77 | 3.12 | 3.17 | model |
| ota_pm (deg) | ≥ 45 | 121.8 | 118.9 | 112.6 | loop |
| servo_pm (deg) | ≥ 45 | 103.1 | 102.9 | 112.9 | loop |
| startup (ratio) | 0.95–1.05 | 0.989 | 1.010 | 1.020 | startup |
| quiet_toggles (edges) | 0 | 0 | 0 | 0 | quiet |
| quiet_low (mV) | ≤ 60 | 0.08 | 0.06 | 0.11 | quiet |
| tail_toggles (edges), project row | 0 | 0 | 0 | 0 (second attempt) | tail |
| trig_rest_mv (mV), project row | ≤ 2 | 0.231 | 0.188 | 0.526 | idle |
| edge_margin_us (us), project row | ≥ 0 | 64 | no value | 90 | link |
| dip_refire (flag), project row | 1 | 1 | 1 | 1 | dip |
| dip_dout_low (mV), project row | ≤ 60 | 0.0124 | 0.0152 | 0.0323 | dip |
| det_pole (kHz), project row (R1) | ≥ 2 | 3.867 | 2.986 | 8.769 | det_pole |
| det_trig_band (kHz), project row (R1) | ≥ 2 | 2.433 | 1.983 | 4.484 | det_pole |
| ladder_step_min (mV), project row (R8) | ≥ 0.3 | 1.322 | 1.318 | 1.389 | ladder_code |
| ladder_step_max (mV), project row (R8) | ≤ 3 | 1.368 | 1.363 | 1.472 | ladder_code |
| ladder_sw_drop (% of an LSB), project row (R8) | ≤ 1 | 0.701 | 0.870 | 0.635 | ladder_code |
| testmux_vth_diff (mV), project row (R9) | ≤ 0.5 | 0.0023 | 0.0024 | 0.0755 | testmux_mode |
| testmux_i_vref (pA), project row (R9, R23) | ≤ 50 | 2.771 | 5.643 | 17.97 | testmux_mode |
| testmux_i_trig (pA), project row (R9, R23) | ≤ 50 | 0.0124 | 8.6e-05 | 0.124 | testmux_mode |
| trig_drift (mV), project row (R3) | ≤ 5 | 160.4 | 170.8 | 171.8 | trig_net |
| trig_tau_ratio, project row (R3) | ≤ 1.07 | 1.088 | 1.043 | 1.636 | trig_net |
| rf_rin ∥ rf_cin (kohm ∥ fF), stretch | reported | 2541 ∥ 14.48 | 3741 ∥ 13.74 | 1245 ∥ 18.04 | rf |
| rf_match_gain (V/V of EMF), stretch | reported | 9.278 | 9.29 | 9.089 | rf |
| rf_s11 (dB), stretch | reported | −33.42 | −37.55 | −14.66 | rf |
| rf_dbm_10mv (dBm), stretch | reported | −55.37 | −55.38 | −55.19 | rf |

Decode: the miss is not confined to slow silicon. After a long silence the
first pulse is wider than in the link bench's frame (which starts 1.5 ms
after the reset's release), and typical silicon at 0 C and 1.08 V is at the
decoder's limit (`signoff/pending`: pondwake:spec:decode).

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

Planted circuit faults, in the CI run of 5c8c68d: preset_state_quiet (the
trigger's NOR with its PRESET input tied to VSS) caught by quiet_low, 1080 to
1319.9 mV at the three corners; ota_feedback_cap (Cf drawn 3.5 x 3.5 um
instead of 5.9 x 5.9 um, stage gain 8.2) caught by model_step, 10.9 to
18.2 %, outside at 2 of 3 corners.

## Use

    make link     the link bench at tt: the bits sent and the bits decoded
    make test     unit tests of the measurements, then `make layout` and
                  `signoff run` on each configuration in signoff/
    make layout   draw the core (layout/core.py) into build/layout/
    make pending  print signoff/pending
    make crossings  each block's shortest bench at four crossed corners
                  (outside CI), written to runs/crossings.md
    make stall    the solver-stall repro: the trigger alone, tripped ~70
                  times at ff_hot for six patterns (outside CI), written to
                  runs/stall.md
    make trim     the trim procedure (pondwake/trim.py) on transistors over the 30
                  mismatch samples at tt (outside CI, ~30 min), written to runs/trim.md
    make noise-spectrum  the noise bench at tt (70 C) reduced to each block's
                  density in runs/noise_tt.csv (outside CI)
    make plots    doc/*.png from the extracts under runs/ (doc/plots.py, matplotlib)
    make ber      BER against input level from the model, with the model and noise
                  benches' parameters at each corner (outside CI):
                  runs/model_params.json, runs/ber.md, doc/ber.png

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
                (rfscale.inc, rfscale.ctl; rfscale.sp, the frames' own run of it),
                the RF input bench (rf.sp, rf_post.py, nodeset_rf.inc), the carrier frames'
                runner (frame.py: each frame starts from the .ic of the
                power-up, powerup.sp, run once a corner and shared, and a frame
                stopped by the solver stall runs again with shorter steps), the
                quiet bench's runner (quiet.py: runs A and B of quiet.sp side by
                side), the drift bench's test-mode decks
                (testmode.py), the trim bench (trim.py, nodeset_trim.inc), the
                post scripts, the .op benches' nodesets and the bias block's
                corner currents for the single-block benches (bias_corner.inc)
    layout/     core.py (klayout.db: bias and ladder), core_png.py (doc/core.png)
    pondwake/   measurements in Python (Manchester decoding, swing, noise shares,
                operating-point checks, code reach, the trim bench's log) and the
                drift bench's code search (search.py), the trim procedure
                (trim.py) and the reader of its record runs/trim.md (trimrecord.py), RF impedance and match (rf.py), the chain's model (model.py), noise by block (spectra.py)
    tests/      pytest of the measurements; tests/cases/ holds our own inputs,
                tests/faults/ the planted faults' patches (the drawn ladder's shorted
                segment; the trigger's NOR with its PRESET input tied to VSS,
                in signoff/pondwake.toml, caught by quiet_low)
    signoff/    pondwake.toml (the receiver, kind models), core.toml (the drawn
                core, kind analog), the locked limits' copy, pending
    runs/       records of runs outside CI: crossings.md (and crossings/, its
                configuration, run script and generator), the trim bench's
                schematic run (trim_mismatch.md) and its check (trim_check.md),
                the solver-stall repro's record (stall.md; stall/, its
                configuration, deck and run script), the trim procedure's
                record on transistors (trim.md; trim/, its configuration,
                ngspice tester and generator), the noise spectrum extract
                (noise_tt.csv; noise/extract.py, its generator), the model's parameter
                record (model_params.json) and BER (ber.md; ber/, its run scripts
                and generator)
    doc/        design_review.rst (the review table), failures.md (design failures
                met, with cause and fix), datasheet.md, plots.py (its plots'
                generator), core.png, ber.png, step_level.png, noise_tt.png, trim_mc.png (trip points before
                and after trim, from runs/trim.md)
