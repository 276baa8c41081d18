# pondwake — datasheet

Always-on wake-up receiver macro on IHP SG13G2 (sg13_lv devices): an
on-off-keyed 868 MHz carrier of 10 mV peak at RFIN in, a full-swing CMOS
stream of Manchester bits at 2 kbit/s out, on a supply current budget of
50 nA.

Every figure here names the run that made it and what it was simulated on:
the **schematic** of a block (with estimated wire loads), its **extracted**
layout, or the **model**. No figure comes from silicon. This form of the
datasheet stays open (`signoff/pending`: datasheet) for what
[What this form leaves out](#what-this-form-leaves-out) lists.

## 1. Functions

- **Envelope detection at 868 MHz.** The carrier drives the source of a
  subthreshold common-gate NMOS (11 units of 1/6 µm, bulk at VSS, gate held
  at RF ground by 79 pF). Its drain current rises by v²/(4 UT²) of its bias,
  3.7 % at 10 mV and 27 C (background: *Design of low-power analog circuits
  for Wake-up Radio in IoT nodes*, A. M. Elgani, Section 3.3). A PMOS load
  whose gate is servoed from the drain through a pseudo-resistor turns the
  current step into a voltage at DET.
- **Band-pass gain.** A capacitive-feedback OTA stage, gain −Cin/Cf = −2.9,
  low corner set inside the stage (feedback pseudo-resistor with Cf), upper
  corner from the OTA loop and the DET pole (cells/ota.spice, cells/det.spice).
- **Decision.** AMP is AC-coupled (Cc 4.5 pF) into TRIG, which a DC restore
  holds at VREF. A current-starved comparator with hysteresis compares TRIG
  with VH while DOUT is low and with VL while DOUT is high.
- **Thresholds.** An rhigh ladder fed from the bias sets VH − VREF and
  VREF − VL; each side has a fixed part and four binary segments (1, 2, 4,
  8 LSB, LSB ≈ 1.5 mV by design) shorted by trim switches under the static
  codes TH[3:0] and TL[3:0]. The ladder uses the bias resistor's type, so
  the resistor's corner and temperature coefficient cancel.
- **Bias and reset.** A subthreshold beta-multiplier with a start-up leg feeds
  every block; a power-on reset (PORB, PRESET) holds the chain and the
  comparator's state until the supply and the slow loops have settled, and
  fires again after a supply dip.
- **Test access.** Two analog pins reach the trigger through a
  transmission-gate mux: ATB0 reads VREF, ATB1 forces TRIG.

## 2. Pins

Subcircuit order (cells/pondwake.spice):
`pondwake VDD VSS RFIN DOUT TH3 TH2 TH1 TH0 TL3 TL2 TL1 TL0 TEST ATB0 ATB1`.

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.08–1.32 V |
| VSS | supply | ground; the substrate |
| RFIN | in | source of the detector transistor; its DC return to VSS is the off-core L-match's shunt inductor (M1's current, ~11× the bias current, flows out of RFIN) |
| DOUT | out | full-swing CMOS bit stream, high while the carrier is on (after the trigger's delay); low with no carrier once VDD is within its range; while VDD ramps up below that range, DOUT can follow VDD for a few microseconds before the reset takes hold (section 4); stated load up to 200 fF |
| TH3..TH0 | in | static upper threshold code (VH − VREF), CMOS levels; bit = 1 puts its segment in |
| TL3..TL0 | in | static lower threshold code (VREF − VL), CMOS levels |
| TEST | in | static; 1 connects ATB0 to VREF and ATB1 to TRIG |
| ATB0 | analog | test: reads VREF (through transmission gates) |
| ATB1 | analog | test: forces TRIG (through a T-switch whose middle node is held at VREF when off) |

The macro stores no code: the surrounding chip holds TH and TL.

## 3. Operating conditions and corners

Supply 1.08–1.32 V, 0–70 C. The sign-off corners (`signoff/pondwake.limits.toml`):
tt 1.2 V 27 C; ss_cold ss 1.08 V 0 C (resistors and capacitors wcs);
ff_hot ff 1.32 V 70 C (bcs). Rows marked 70 C run at 70 C at each corner's
process and supply.

## 4. Modes

- **Power-up.** The bias's start-up leg injects until the multiplier conducts,
  then stops. PORB stays low while VDD ramps and until the slow loops have
  settled, counted from VDD reaching its level (a level sense of VDD, then a
  delay). While PORB is low the servo's and the OTA's feedback
  pseudo-resistors are shorted, the test mux puts TRIG at VREF, and PRESET
  sets the comparator's state to REF = VH with DOUT low. Before PRESET takes
  hold, while VDD ramps up below its range, DOUT can follow VDD for a few
  microseconds: a host whose own supply is already up should not read DOUT
  until the macro's VDD is within its range. On release DOUT stays low. The
  benches release within about 110 ms at every corner (benches/testmode.py's
  note, schematic power-ups; the decks print the release time). A supply dip
  to 0.5 V for 1 ms fires PRESET again (dip_refire, table below).
- **Run.** TEST = 0: ATB0 is open, ATB1 is cut off from TRIG and the T-switch's
  middle node is held at VREF. With no carrier TRIG rests at VREF and DOUT
  stays low; with the carrier DOUT follows the envelope.
- **Test.** TEST = 1: ATB0 reads VREF (the benches' tester input is 10 Gohm);
  ATB1 forces TRIG (the benches force it from a 1 kohm source). The thresholds
  in test mode and in run mode differ by at most 0.0755 mV (testmux_vth_diff,
  table below); the mux puts at most 17.97 pA into VREF (testmux_i_vref).
  ATB1 must stay inside the trim range around VREF: at VDD it drives TRIG to
  the rail and the restore carries up to 2.5 nA into VREF (ss_cold,
  testmux_mode bench, schematic; `signoff/pending`: testmux-restore-rail).
- **Trim.** Test mode at wafer probe with the flow of section 5; then
  TEST = 0 with the codes held on TH and TL.

## 5. Trim flow (wafer probe, 27 C, 1.2 V)

The trim procedure is product code: `pondwake.trim.trim` (pondwake/trim.py,
tests in tests/test_trim_procedure.py). It drives a tester through one call a
code pair and picks the codes from what the tester reads.

**What the tester writes and reads.** It writes TEST = 1, a code pair on
TH[3:0] and TL[3:0] (static CMOS levels, one pair a run) and the level forced
at ATB1; it reads VREF at ATB0 (input 10 Gohm or more) and DOUT. The macro
stores no code: after trim the chip holds the chosen pair on TH and TL.

**One run at a pair (TH, TL).** ATB1 is forced relative to the ATB0 reading,
up from −40 mV to +40 mV, then down from +40 mV to −40 mV (4 mV/ms, 20 ms a
sweep, in every run below); the tester records time, ATB1, ATB0 and DOUT.
The procedure takes the trip points from those sweeps itself
(`pondwake.trim.trip_points`): DOUT's edges with hysteresis between 25 % and
75 % of VDD, each at DOUT's mid level; the up sweep must hold exactly one
edge, rising, and the down sweep exactly one, falling. hi = ATB1 − ATB0 at
the rising edge (trip_up − VREF), lo = ATB0 − ATB1 at the falling edge
(VREF − trip_dn); both must lie above zero. TH moves VH alone and TL moves VL
alone (TH's segments lie between VH and VREF, TL's between VREF and VL, with
one current through both), so each run measures hi at TH and lo at TL and
the two sides search at once.

**The flow.**

1. Power up with TEST = 1, the codes at the nominal 8/8 (TH = TL = 1000b), no
   carrier (RFIN returned to VSS), and wait for the power-on reset's release
   (within about 110 ms at every corner: benches/testmode.py's note,
   schematic power-ups).
2. Run at 8/8.
3. For each side, the next code to run: first the code that the side's
   measured step predicts for 20 mV from its best code so far, best +
   round((20 mV − trip(best)) / step), the step being the mean rise a code
   over the codes measured (1.33 mV, the nominal LSB at tt, until two codes
   are measured); then the best code's two neighbours. A side is done when
   its best code has both neighbours inside 0..15 measured; a side that is
   done repeats its best code in the other side's runs. Repeated readings of
   one code must agree within 0.1 mV and are averaged.
4. Repeat step 3 until both sides are done (at most 8 runs).
5. **Selection** (`pondwake.trim.select_code`): on each side the code whose
   trip point is closest to 20 mV; distances equal within 1e-6 mV go to the
   lower code. The pick depends on the readings alone, never on the order in
   which the codes were visited; on a ladder whose trip point rises with the
   code it is the best of all 16 codes.
6. **Confirming run**: when the chosen pair (TH, TL) was not itself one of the
   runs (each side's best came from a different run), it is run once more,
   and its hi and lo must each agree within 0.1 mV with the search's readings
   at those codes.
7. Report the codes, the trip points at the chosen pair (its run, or the mean
   of its runs), the residues (trip point − 20 mV) and whether both land
   within 17–23 mV. A pair that does not land is reported as such, not as an
   error (make trim then fails).
8. Set TEST = 0 (run mode) with the codes held on TH and TL.

**When it stops with an error** (`TrimError`: no codes are given): a sweep
with no DOUT edge, more than one, or an edge the wrong way (a swapped sweep or
DOUT); a sweep whose forced level moves the other way than named, with fewer
than 4 samples, non-finite levels or arrays of unequal length; a trip point
at or below VREF; a side whose trip point does not rise with its code by
0.3–3 mV a code between neighbouring measured codes (the bounds of
ladder_step_min and ladder_step_max); repeated readings of one code, or the
confirming run against the search, differing by more than 0.1 mV; a search
not done in 8 runs; a code outside 0..15. The simulated tester of make trim
(runs/trim/probe.py) also stops a sample when its deck fails with every
integration method, when the deck's .op falls back to ngspice's transient op
or is not the test-mode state (PORB low, PRESET high, DOUT high, or VH − VREF
under 5 mV), or when the procedure's reading of an edge and ngspice's own
measure of it differ by more than 0.01 mV; runs/trim.md lists such a sample
as failed.

**Sweep rate.** Both trip points read late by about 0.085 mV per mV/ms of
sweep rate, the comparator's delay at the trip (seed 1 at 4, 2 and 1 mV/ms,
runs/trim_check.md, schematic ladder): the codes trim the trip points as read
at the tester's rate, 4 mV/ms in every figure here.

### Trimmed trip points

The lock's 30 mismatch seeds at tt, 27 C, 1.2 V; hi and lo in mV from VREF.
Both runs draw the same mismatch for a seed.

| figure | trim bench: the procedure on each sample's ladder model | make trim: the procedure on transistors |
|---|---|---|
| hi at 8/8, untrimmed, on transistors in both (mV) | 14.307–23.013, sigma 1.96 (untrimmed_hi) | 14.307–23.013, sigma 1.96 (each sample's first run) |
| lo at 8/8, untrimmed, on transistors in both (mV) | 14.200–23.229, sigma 1.94 (untrimmed_lo) | 14.199–23.229, sigma 1.94 (each sample's first run) |
| hi after trim (mV), row trim_hi | 19.319–20.585 | 19.319–20.582 |
| lo after trim (mV), row trim_lo | 19.362–20.589 | 19.366–20.637 |
| samples within 17–23 mV | 30 of 30 | 30 of 30 |
| largest residue (mV) | 0.681 | 0.681 |
| chosen TH / TL | 6–12 / 5–13 | 6–12 / 5–13 |
| runs a sample | 3–5 | 3–5 (124 in all, 16 of them confirming runs) |

A sample's untrimmed trip points agree within 0.001 mV between the two runs.
The two chose the same pair in 29 of the 30 samples; in seed 21 the model
chose TL = 9 and the transistors TL = 10, a near tie (codes 9 and 10 lie
0.638 and 0.652 mV from 20 mV on the model, 0.647 and 0.637 mV on
transistors; the per-sample TABLE lines of the trim bench's run, whose folder
is not committed, against runs/trim.md).

- **Model** (the locked rows trim_hi, trim_lo): `signoff sim
  signoff/pondwake.toml trim --corner tt --samples 30` at commit 9604cfa.
  Each sample's deck (benches/trim.py) measures on transistors, in test mode
  from the .op of the test-mode state, the trip points at 8/8 and the step
  of each of the eight segments; the procedure then runs on that
  sample's ladder model, trip(code) = trip(8) + the steps of the code's bits
  less those of 8 (`pondwake.trim.model_tester`). Drawn ladder extracted;
  bias, trig and testmux schematic with their estimated wire loads; det and
  ota left out (no carrier; AMP held at its rest level).
- **Transistors** (`make trim`, runs/trim.md, written from the tree at
  4fc4b10 and committed at 9604cfa; outside CI): the same procedure with
  ngspice as the tester (runs/trim/probe.py), one test-mode deck of the trim
  bench per code pair visited, forced up and down sweeps at every code, the
  trip points taken by the procedure from the decks' waveforms (within
  0.0001 mV of ngspice's own measures of the same edges); the same blocks and
  wire loads as the model's decks. Each run starts from the .op of the
  test-mode state (reset released, TRIG 40 mV below VREF), not from a
  power-up: on three seeds the power-up form gave the same trip points within
  0.02 mV (runs/trim_check.md, schematic ladder). 34 runs were retried with
  another integration method of the bench.

The per-sample table (codes, trip points, residues and every run) is
runs/trim.md.

![Trip points before and after trim over the 30 mismatch samples](trim_mc.png)

The trip points of each sample before trim (its first run, at 8/8) and at
its chosen codes, with the 17–23 mV band of trim_hi and trim_lo; from
runs/trim.md (make trim, transistors), read by pondwake/trimrecord.py and
drawn by doc/plots.py (`make plots`).

**Drift.** The drift rows use the drift bench's own code search at 27 C
(pondwake/search.py, the same choice of the code closest to 20 mV with the
lower one on a tie, no mismatch), not pondwake/trim.py: with its codes, 0 to
70 C moves the trip points by at most 6.010 mV (hi) and 6.028 mV (lo), both
at ff_hot's process and supply (drift_hi, drift_lo; table below).

An earlier run of the trim bench with the ladder as a schematic
(runs/trim_mismatch.md, commit 37ee9e3) spread the untrimmed trip points with
sigma 2.71 mV (hi) and 2.66 mV (lo).

## 6. RF input

The RF input is the macro's pin RFIN alone: no pad, ESD device, bond wire or
package is in these figures. The bench (benches/rf.sp) puts the detector at
its working point (an .op from the working state; the run fails if ngspice
falls back to its transient op), loaded by the OTA and the trigger's input
network, and runs .ac at 868 MHz. Run: `signoff sim signoff/pondwake.toml rf
--corner C` at commit b3493af, on the schematic of det, ota and the trigger's
input network, the ladder extracted; the blocks are fed by ideal sources at
the bias block's own corner currents (benches/bias_corner.inc: every .op with
the bias block fell back to the transient op at ss_cold; `signoff/pending`:
bias-corner-currents).

The off-core L-match is a series capacitor from the 50 ohm source and a
shunt inductor at RFIN (the inductor is also RFIN's DC return), inductor Q 20
at 868 MHz, capacitor lossless. It was designed for RFIN's impedance at tt
(`python3 -m pondwake.rf 63.1132 -12664.6`: 158.6 nH, 198.1 fF) and is used
at 159 nH and 198 fF, the same at every corner. With a lossless pin the
inductor's Q alone would allow sqrt(Q² + 1)/2 = 10.0 V/V of EMF; the pin's
capacitance costs about 7 %.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| M1's DC current out of RFIN (nA) | 10.66 | 6.57 | 24.98 |
| RFIN as R ∥ C (kohm ∥ fF), rows rf_rin, rf_cin | 2541 ∥ 14.48 | 3741 ∥ 13.74 | 1245 ∥ 18.04 |
| RFIN as R in series with C (ohm, fF) | 63.11, 14.48 | 47.58, 13.74 | 82.96, 18.05 |
| match gain, \|v(RFIN)\| per volt of EMF (V/V), row rf_match_gain | 9.278 | 9.29 | 9.089 |
| match gain over a matched 50 ohm load's voltage (dB) | 25.37 | 25.38 | 25.19 |
| S11 of the fixed match (dB), row rf_s11 | −33.42 | −37.55 | −14.66 |
| source available power for 10 mV peak at RFIN (dBm), row rf_dbm_10mv | −55.37 | −55.38 | −55.19 |
| frequency of the largest v(RFIN) (MHz) | 867 | 869 | 860 |
| −3 dB band of v(RFIN) (MHz) | 87.9 | 88.2 | 86.0 |

The input resistance is M1's source resistance, about UT / I_M1, so it
follows the bias current; at every corner it is far above the inductor's own
loss resistance (Q·ω·L = 17.3 kohm), which therefore sets the gain. The
capacitance is M1's source junctions and gate overlap.

Sensitivity in dBm is the combination of two runs: the receiver decodes at
10 mV peak at RFIN (decode, decode_typ: link bench, 2 MHz carrier scaled to
868 MHz by benches/rfscale.inc), and 10 mV peak at RFIN takes −55.4 dBm from
a 50 ohm source through this match (rf bench).

The link, step and tail benches' 868 MHz leg (benches/rfscale.inc) uses an
untuned match (0.6 µH, 8 fF) and measures the amplitude reached at RFIN
instead of assuming it: on the rf bench's Z_in that match gives 0.2375 /
0.2325 / 0.2655 V/V of EMF, i.e. 9.50 / 9.30 / 10.62 mV at RFIN from its
40 mV source (rf bench, rfscale_gain and rfscale_rfin_mv).

## 7. Figures

From the README's results table: `signoff run signoff/pondwake.toml` in a
fresh clone of commit 5c8c68d (`.ci/run`; run folders
`build/signoff/pondwake/spec/<bench>/<corner>/`), on the **extracted ladder**
with the **schematic** of every other block (bias, det, ota, trig, testmux)
with its estimated wire loads. Exceptions: det_pole, testmux_mode and
trig_net feed their blocks from ideal sources at the bias block's corner
currents (no bias block in the deck), and loop uses the schematic blocks it
names. The trig_net rows are from `signoff sim` runs of the bench at each
corner (schematic). The trim rows are from a `signoff sim` run of the trim
bench over the 30 samples at commit 9604cfa (ladder extracted; section 5). "–" is a corner the row does not ask for; "no value"
stands in `signoff/pending` with its reason, as does every other miss. That
run ended **SIGNOFF OPEN**; the carrier frames ran through benches/frame.py,
whose second attempt (0.8 us steps) carried link at ss_cold 10 mV and tail
at ff_hot past the solver stall (`signoff/pending`: solver-stall-nan).

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| decode_typ (bits wrong, 10 mV) | 0 | 0 | – | – | link |
| decode (bits wrong, 10 mV) | 0 | 0 | 3 | 0 | link |
| decode_8mv, stretch | 0 | 0 | 3 | 0 | link |
| swing (%) | ≥ 95 | 100.00 | no value | 99.99 | link |
| step (mV) | ≥ 80 | 211.5 | 202.0 | 166.4 | step |
| trim_hi, trim_lo (mV) | 17–23 | 19.32–20.59 / 19.36–20.59 (30 samples; model of each sample's ladder, signoff sim at 9604cfa; on transistors, make trim: 19.32–20.58 / 19.37–20.64, 30 of 30 land, runs/trim.md) | – | – | trim |
| untrimmed_hi, _lo (sigma, mV), stretch | reported | 1.96 / 1.94 (30 samples) | – | – | trim |
| drift_hi (mV) | ≤ 7 | 5.549 | 4.890 | 6.010 | drift |
| drift_lo (mV) | ≤ 7 | 4.963 | 5.171 | 6.028 | drift |
| idd (nA) | ≤ 50 | 24.05 | – | – | idle |
| idd_hot (nA, 70 C), stretch | ≤ 30 | 34.11 | – | – | idle |
| noise (mV rms, 70 C) | ≤ 3 | 2.715 | 2.244 | 2.825 | noise |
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
| trig_drift (mV), project row (R3; signoff sim) | ≤ 5 | 160.4 | 170.8 | 171.8 | trig_net |
| trig_tau_ratio, project row (R3; signoff sim) | ≤ 1.07 | 1.088 | 1.043 | 1.636 | trig_net |

Decode: the miss is not confined to slow silicon. The link bench's frame
starts 1.5 ms after the reset's release; after a long silence the first
pulse is wider than in that frame, and typical silicon at 0 C and 1.08 V is
at the decoder's limit. The cause is the one `signoff/pending` gives for
decode: the band follows the bias current's corner spread.

The RF rows (stretch: printed, no limit) are in [section 6](#6-rf-input),
from `signoff sim` runs of the rf bench at commit b3493af, not from the CI
run above.

The drawn core's own rows (`signoff/core.toml`, extracted), as the README
gives them: the ladder's VH − VREF with 2 nA, 21.0 / 27.9 / 14.3 mV, and the
bias current. The crossed corners (each block's shortest bench, schematic,
before the core was simulated extracted) are in runs/crossings.md: every row
met except startup at ff with res/cap wcs (1.058; `signoff/pending`:
crossing-startup-ff-wcs).

### Noise at the trigger input

![Output noise density at TRIG, tt 1.2 V 70 C](noise_tt.png)

The noise bench's .noise at TRIG at tt, 1.2 V, 70 C (the noise row's
temperature): 2.71 mV rms from 1 Hz to 1 MHz, of which the detector gives
76.4 % of the power, the bias 12.1 % and the OTA 11.5 %. Run: `make
noise-spectrum` (`signoff sim signoff/pondwake.toml noise --corner tt`) at
commit d4809d7, schematic of bias, det, ota, trig and testmux, the ladder
extracted; the extract is runs/noise_tt.csv and the plot is drawn by
doc/plots.py (`make plots`). ngspice's devices are silent in transient: this
is an estimate from .noise. The same bench in the CI run above gave 2.715 mV.

## 8. Model and bit-error rate

The model (pondwake/model.py) follows the chain: the source-driven
common-gate detector's rectified current dI = c_mi · I_DET · v² / (4 UT²)
(bulk at VSS; c_mi, 0.88-0.89, is the moderate-inversion factor read from
M1's own g_ms·UT/I, 0.95), times DET's transimpedance, the band-pass stage's
gain and corners (fitted on the chain's .ac from DET's current to TRIG), and
the coupling divider into TRIG, against the trigger's thresholds (trimmed:
20 mV plus half an LSB; untrimmed: mean + 3 sigma of the trim bench), with
the noise bench's rms at TRIG. Its parameters come from the `model` bench's
block simulations at each corner (det, ota, trig's input network and the
ladder, fed at the bias block's corner currents), which also runs the
transistors' step on the same 2 MHz, 10 mV tone:

| figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| model_step (%) | ≤ 15 | 2.77 | 3.12 | 3.17 | model bench, CI run of 5c8c68d (the same figures in that of 729d9b2 and in make ber's runs at 75db8bd); schematic det/ota/trig, ladder extracted |
| G (stage gain, fitted) | – | 3.10 | 3.11 | 3.24 | same run |
| R_DET (Mohm) | – | 213 | 248 | 115 | same run |

With the plain weak-inversion law (c_mi = 1) the model reads 16.0 % high at
tt (doc/failures.md). The planted fault ota_feedback_cap (Cf drawn 3.5 x 3.5
µm instead of 5.9 x 5.9 µm) moves model_step to 10.9-18.2 % (caught in the CI runs of
729d9b2 and 5c8c68d, outside at 2 of 3 corners).

BER against input level (model; `make ber`, runs/ber.md, which gives the
tables in full): the bits' decisive pulses are the smallest ones of a
Manchester frame after silence, far smaller than a long burst's step. The
dBm axis is the 50 ohm source's available power through the fixed L-match of
section 6 (9.278 V/V at tt).

| corner | BER 1e-6, trimmed: mV at RFIN (dBm) | untrimmed 3 sigma |
|---|---|---|
| tt | 8.12 (-57.2) | 8.76 (-56.5) |
| ss_cold | 8.86 (-56.4) | 9.60 (-55.7) |
| ff_hot | 6.22 (-59.5) | 6.70 (-58.8) |

The detector step against the input level (model, from runs/model_params.json;
the dots are the transistors' step of the model bench at its 10 mV tone). The
model's chain is linear: it holds no clipping of AMP at large inputs.

![Detector step at TRIG against the tone at RFIN (model)](step_level.png)

![BER against the tone at RFIN (model)](ber.png)

Not in the BER: the decoder's timing (the decode miss at low temperature and
bias current, section 7),
the thresholds' drift from 27 C to the corner's temperature, and the 868 MHz
/ 2 MHz scale of the step bench's fixture (the law is applied at the RFIN
amplitude).

## What this form leaves out

- Figures of the pad, ESD and package at RFIN, and the match's retuning for
  them.
- The RF input with the bias block itself in the deck (the rf bench feeds the
  blocks from ideal sources at its corner currents).
- The layout of det, ota, trig and testmux (schematic with estimated wire
  loads; `signoff/pending`: det-ota-drawn).
- Plots of the link frame and the trim sweeps (section 5 plots the trip
  points before and after trim, section 8 the step and the BER against input
  level, from the model).
