# Design failures met on the way

Each entry: what failed, where it was seen (the run), its cause and the fix.

## Test mux: transmission gates leaked 2.2 nA into VREF at ff_hot
- Seen: a DC run of the first test mux at ff_hot (1.32 V, 70 C) with TEST = 0
  and ATB0, ATB1 at 0 V: 2.2 nA flowed into VREF; the budget is 50 pA (R9).
- Cause: the NMOS half of each transmission gate. With its gate at 0 V and
  the ATB pin at 0 V it sits at VGS = 0, and the kit's sg13_lv NMOS is far from
  off there at nA levels (0.28 nA at W/L = 1/1, 27 C; 6.9 nA at ff_hot).
- Fix: single long-L PMOS switches (W/L = 0.3/4 um). Every switch works near
  VREF, where a PMOS with its gate at VSS conducts; off, with its gate at VDD,
  it leaked 21 pA at most into VREF at ff_hot (same run, both ATB states).

## Bias: the current law off by 22-66 % in the first cut
- Seen: startup benches of the first bias cut (10 us and 10 ms ramps):
  V(R_B)/(UT ln 8) = 1.22 tt, 1.16 ss_cold, 1.61 ff_hot.
- Cause: the K leg's drain sat ~0.8 V above the unit's (DIBL: +19 % for
  0.6 V even at L = 40 um), and at ff_hot the unit was not saturated.
- Fix: NMOS cascodes that give both legs the same drain-source voltage, and
  M2 as 8 repeated units (one wide device has another threshold). With the
  drains matched the PSP model still gives 1.04-1.07 for these geometries;
  the M1 leg takes 8/9 of the diode leg's current to cancel it. Result (run
  startup, tt): 1.0007; ff_hot still 1.09 (open).

## Bias: the solver stalled at the power-on reset's release
- Seen: idle at tt and 70 C and startup at tt stopped with "timestep too
  small" at the bias core gate G just after PORB rose.
- Cause: the reset's level leg was cut at the sources of its 8 sink devices,
  whose gates are G: the sources jumped at release and kicked the core gate.
  ngspice's default abstol (1 pA) is also too coarse for pA-level nodes.
- Fix: the cut switch moved between X and the sinks' drains (their sources
  stay at VSS); abstol = 1 fA and chgtol = 1e-16 C in every run.

## Bias: a second DC state
- Seen: an .op of the bias block (loop bench, first version) found the core
  at 5 nA with the start-up leg on and the PMOS mirror nearly off (Z at 0 V);
  no power-up transient (10 us and 10 ms ramps, every corner run) reached it.
- Cause: the start-up leg's off state depends on Z being charged by a copy
  of the mirror; with the mirror off, nothing defines Z at DC.
- Fix: not yet in the circuit (open). The .op-based benches (loop, noise)
  feed the bias currents from ideal sources, and the RF fixture powers up.

## Ladder: code drivers drew 0.6-2.7 nA at tt, 25-42 nA at ff_hot
- Seen: ladder bench of the first cut (drivers: two inverters of 0.15/2 um a
  bit).
- Cause: the off NMOS leaks and the on NMOS tunnels through its gate
  (~0.5 nA/um2 at 1.2 V).
- Fix: the switch gates are the static code pins themselves (PMOS switch,
  gate at VSS = closed); W = 5 um gives R_on 4-5.5 kohm (drop across a closed
  switch 8-11 uV at 2 nA, all corners), under R_LSB/100 = 7.5 kohm.

## Detector: pole at 0.7 kHz, then dead states (first and second cuts)
- Seen: det benches: the first cut (M1 10 x 0.15/20, R_DET ~1 Gohm) put the
  DET pole at 0.63-0.75 kHz and the servo corner at 9-19 Hz; at ff_hot the
  replica gate biases collapsed (a diode-connected replica cannot hold a
  gate beyond its source where the NMOS leaks nA at VGS = 0). A second cut
  with replica-fed pseudo-resistors and a split load found a dead DC state
  (load off) at ss_cold and 36 nA in M1 at tt (positive feedback through the
  replica feed into the IDET node).
- Cause: R_DET follows M1's Early voltage: 0.15 um-wide, 20 um-long units
  have VA ~ 6-8 V; 0.3/2 units ~3 V. Replica feeds that land on the node
  they are derived from close a loop.
- Fix: M1 = 7 units of 0.3/2 (R_DET 0.23 Gohm, pole 3.4 kHz with the OTA's
  input, run det dc/ac at tt); M1's gate resistor made of gate-tied NMOS
  pairs (no bias at all); the servo of units like the OTA's feedback
  resistor (PMOS pair, gate from an NMOS follower on its own middle node),
  3 units with 40 pF: servo high-pass 6 Hz at tt. ss_cold .op still lands in
  a state with the load off; ff_hot servo corner 58 Hz (open).

## Detector: more servo units made the operating point ambiguous
- Seen: with 6 servo units (det ac bench, tt) the .op put PG at VDD, the
  load off, DET at 0.39 V.
- Cause: the balanced units saturate at a few pA, below the gate leakage
  into PG, so a state with PG at the rail also satisfies DC.
- Fix: 3 units and twice the hold capacitance (40 pF) for the same corner.

## OTA and trigger: leakage through tens of Gohm
- Seen: ota/trig benches at ff_hot: AMP 150 mV low, TRIG +7..+25 mV from
  VREF (limit 1 mV), a feedback-mirror diode at 1 UT (open-loop gain ~7).
- Cause: gate tunnelling of the input pair and followers (~3e-10 A/um2 at
  1.2 V) and NMOS diodes too wide for ff_hot.
- Fix: narrower input devices, follower drains at VDD - |VGS|, NMOS mirrors
  0.3/20..0.3/100; the test mux's S2 (whose gate sits at VDD over TRIG) made
  0.15 x 0.3 um. TRIG's offset at ff_hot and the trigger's 0.86 uA crowbar
  at ff_hot remain open.

## Benches: ngspice "source" of a control file loads a new circuit
- Seen: the link bench's fixture script ran on an empty circuit.
- Cause: ngspice reads a sourced file as a netlist unless its first line is
  `*ng_script`.
- Fix: benches/rfscale.ctl starts with `*ng_script`.

## RF fixture: its .op did not converge
- Seen: rfscale fixture with two detector copies: gmin and source stepping
  failed; the fallback left M1 at 0.1 nA a unit and the 868 MHz rectified
  current at noise level.
- Fix: one detector copy, powered up like the macro (PRESET high for 3 ms)
  with uic, tones from 4 ms. Run at tt: k868 = 3.85e-6 A/V2, k2M = 3.80e-6
  A/V2, scale 1.006.

## The solver stalled at the bias core gate on fast edges
- Seen: "timestep too small" at the bias's G with gear and trapezoidal
  integration alike, at the reset's release and at DOUT's edges (idle, quiet
  and drift runs at tt); with the bias replaced by ideal sources the same
  deck passed.
- Cause: G carries 1 nA and had only the gate charge of its devices; the
  level sink of the reset shared it (its drain node floated at ~0 V once
  cut), and the reset's fast output edges reached it through overlaps.
- Fix: the level sink got its own gate (a diode fed by a I/3 copy), the
  reset's outputs a 54 fF cmim each (~0.1 us edges), and G a 0.94 pF cmim.
  The drift, idle and startup decks that stalled then ran through at tt.
  One quiet deck at ff_hot still stalled during the 10 ms ramp (open).

## DOUT rises late after a short low
- Seen: link at tt (10 mV): the rising edge that follows a 250 us low comes
  204 us after the envelope, the falling edges 65-90 us: a receiver that
  samples each half-bit a quarter bit from the mid-bit edges misses that
  half-bit by 7 us (edge_margin_us = -7.0), though every mid-bit edge, hence
  every bit, is right.
- Cause: the negative TRIG pulse of the short low has not decayed (OTA
  high-pass tau ~0.5 ms) when the next positive step starts, so TRIG needs
  longer to cross VH.
- Fix: not yet (open): a lower OTA low corner or a faster upper corner; the
  link bench prints edge_margin_us.

## Corners: the working state is not the only DC state
- Seen: .op of the chain at 70 C (noise bench, all three processes) and at
  ss_cold (loop bench) finds DET at ~0 V: the servoed load off. ss_cold link
  and step: the power-on reset never released within 20 ms. ff_hot link:
  DOUT never toggled.
- Cause: the servo's pseudo-resistor saturates at a few pA, less than the
  gate leakage into PG at 70 C; the reset's level leg does not fit under
  1.08 V at ss_cold.
- Fix: not yet (open, on the pending list).

## Benches: three runs without a value in CI
- step at tt: the unscaled-tone part read the RFMV node with `find ... at=0`,
  "out of interval" after the main run; the ngspice error voids the run
  although step_mv = 182 mV was printed. Fix (not yet committed with a CI run):
  read it at 1 ms.
- quiet at tt, run B (trigger state started high through .ic, 10 us ramp):
  "timestep too small" at the bias core at 3.1 ms. Open.
- tail at tt: 10 ms of 2 MHz carrier on the whole macro did not finish within
  the bench's 30 minutes. Open: a cheaper time step, or a make target.

## RF fixture: a 4 us window read a 200 kHz carrier as a wrong-signed current
- Seen: the tail bench moved to a 200 kHz carrier (to fit CI) printed
  rfscale = 1000 (the "no positive ratio" value) at tt: the rectified current
  at 200 kHz came out +0.8 nA where 868 MHz gave -0.2 nA (fixture runs at tt,
  det alone: 3.5-4 ms baseline against 4.004-4.008 ms).
- Cause: the window was written in absolute time, 4 us: eight periods at
  2 MHz, but 0.8 of a period at 200 kHz, so it averaged a piece of the ripple.
- Fix: rfscale.ctl measures from period 8 to period 16 after the tone starts,
  at any carrier; at 200 kHz the scale is then 1.0055 (tt), against 1.0083
  at 2 MHz.

## Step bench: an ngspice error voided the tt run
- Seen: CI, step at tt: step_mv = 182 mV printed, but the run counted as void.
- Cause: the unscaled-tone part read the RFMV node with `meas ... at=0`,
  "out of interval" after a reset (an ngspice error voids a run).
- Fix: the fixture script leaves rf_mv's reading in a variable (rfvs) and the
  step bench uses it; the tt run then gave step_mv = 177.5 mV with the
  unscaled tone's 176.2 mV beside it (signoff sim, step, tt).

## Noise share reader: each device counted twice
- Seen: R26 of the review at typical: 8.65 mV summed from the spectra
  against ngspice's 6.11 mV total at ff_hot.
- Cause: ngspice writes each device's total spectrum and, beside it, its
  components (flicker, channel, gate, body, end, thermal); the reader added
  all of them, and its test fed only totals.
- Fix: pondwake.measure.noise_totals keeps a name only where no other name
  followed by '_' begins it; a known-answer test with components beside a
  total and a resistor without them (shares 16:9, not 32:9). The ff_hot
  spectra of that run now sum to 6.12 mV against ngspice's 6.11 mV.

## Bias (second cut): reset level, re-arm and solver (R19-R21)
- ss_cold level never reached: one 0.45 um PMOS diode mirrored by a 0.15 um
  device gave 1/5, not 1/3 (narrow-width effect), so the comparator node W
  sat at 0.54 V and PORB never released (por.sp, ss_cold). Fix: the level
  leg's diode made of three 0.15/20 devices like the mirror device.
- A bias-free pA level sense (PMOS diode stack over an NMOS leakage sink)
  tripped at 0.49-0.59 V at ff_hot and followed VDD at ss_cold. Replaced by the
  bias-referenced level leg (VSG + 8 UT ln8 of rhigh, PTAT) and a never-cut
  supply-drop sense on a 1 pF hold node (M) for the re-arm (R20).
- Delay on Y with an NMOS sink: at ff_hot the sink ran on leakage (0.5 nA
  against 0.09 nA) and a 0.15 um2 NMOS gate on Y tunnelled ~1 nA: 0.47 ms of
  delay. Fix: the delay moved to node D, charged by a PMOS copy, footed pull-down.
- Leakage in the reset logic: a keeper on W back-fed the cut leg (3.8 nA after
  release at ss_cold); MDD 0.5/0.5 leaked into Y (18 nA crowbar at ff_hot);
  the inverter PMOS on Y tunnelled 0.1 nA (2.5 nA crowbar at tt). Fixes: a
  PORB-gated pull-up, MDD 1/20, the inverter PMOS 0.15/4 (bidd.sp runs).
- The reset could not re-fire when PORB was pulled down only by a
  PRESET-gated NMOS (dip runs at tt and ss): back to a chain driven from Y.
- ff_hot ratio 1.08: PMOS mains L = 120 um, shorter cascodes, the M1 leg
  8.6 of 9 sub-units: V(RB)/(UT ln8) 0.99-1.02 at the three corners.
- Solver stalls at the core gate G ("timestep too small"): moving the reset's
  sinks off G to their own diode node GD made 20 of 20 tt mismatch power-ups
  pass; relaxing chgtol to 1e-15 removed the stall in the block's own runs.
  Open: whole-macro power-ups still stop at G in some runs at ss_cold,
  ss 70 C and ff_hot, with trap and with gear (pending: R21).
- The hold after the level (2-4 ms with 0.8 pF) was far shorter than the new
  detector's gate filter needs (20-40 ms): CD raised to 19 pF (three cmim
  under the kit's largest MIM area, MIM.g 5625 um2, which a single 115 um
  square broke in the core's DRC).

## Detector and OTA (second cut): R17, R18, R19
- A narrow, long M1 chosen for "VGS >= 4 UT at ff_hot" (2 x 0.3/20) ran in
  moderate inversion and rectified 1.38 % instead of 3.37 % for 10 mV at tt
  (.tran at 20 kHz). Fix: M1 in weak inversion (11 x 1/6) and the mirror
  device kept saturated by a PMOS level shifter on its drain.
- A pseudo-resistor in M1's gate path drifted after the reset (0.3-4 pA of
  gate leakage times 0.5-23 Gohm: 2-8 mV, DET wandering 0.2-0.4 V) and gave
  64 % of the noise at ff_hot. Fix: no resistor; a 79 pF cmim on the mirror
  node filters the mirror's noise (corner 40-64 Hz).
- Reset switches driven at ~1 V leaked ~2.3 nA/um2 through their gates at
  ff_hot (4.1 nA in all), moving IDET and PG: DET fell 0.3 V at release. Fix:
  minimum switches and none on M1's gate.
- The old OTA reset (unit gates pulled to 0 V) drew 1.2 uA and kicked TRIG by
  -55/-85 mV at release. Fix: one minimum NMOS from INN to AMP.
- The servo's diodes with wells at their sources gave a 2.4 Hz RC corner at
  ff_hot. Fix: wells at VDD and 27 pF (0.28 Hz); the servo then settles on
  leakage over seconds at tt and ss.
- A nodeset taken from an unsettled power-up (1 ms reset) sent the ss_cold
  .op to the transient-op fallback; one from a settled power-up converged.

## Trigger and test mux (second cut): R16, R22, R23, R25
- The restore's NMOS followers at 0.2 nA sat at VGS ~ -3 mV at ff_hot, so the
  restore spread 52-385 Gohm (12:1). Fix: an all-PMOS level shifter for the
  unit gates: 6.6-21 Gohm (3:1).
- The follower drain node collapsed onto G (its source smaller than the
  sinks): restore at 15-30 Mohm. Fixed by sizing, then by the FS clamp node.
- NMOS mirrors at ff_hot: a 0.15/20 output carried 1.25 nA from a 1 nA diode.
  Fix: every NMOS bias device a 0.3/100 unit, ratios by units in series or
  in parallel.
- A separate gate level for S2's PMOS half collapsed at tt (an NMOS at VGS = 0
  leaks ~9 pA against 2.2 pA of pull-up), leaving S2 on in run mode: S2 is an
  NMOS alone (a PMOS half with its gate at VDD pushed 0.26-0.45 pA into TRIG).
- Test-mux gate tunnelling: 0.3/20 pull-ups drew 0.6 nA each at tt, 0.15/10
  NMOS halves put 1.8 nA into VREF in TEST = 1 at ff_hot. Fix: 2 x 0.15/1
  pull-up stacks and 0.15/0.3 NMOS halves.
- Y loaded by the NOR's NMOS gate tunnelling sat at VDD - 0.32 V at ff_hot:
  130-144 nA idle (R25). Fix: Y drives one PMOS gate only.
- A PMOS clamp on Y (for a faster down edge) cut Y's gain: 6-24 chattering
  DOUT edges. Fix: a PMOS switch on Y, a Schmitt stage, and an NMOS catch.
- Down edge 61-64 us at ss_cold: tail 3/4 I_B and a Q sink of I_B: 46 us.
- tau_TRIG 19.4 ms at ff_hot with Cc 50 x 50 um: 55 x 55 um gives 22.9 ms.

## Core layout: faults and rules met
- LVS refused ideal capacitors (the estimated wire loads): removed from the
  drawn cells, whose wire loads now come from extraction.
- FEOL rules on the first ladder (NW.c, Cnt.j, Gat.f): the guard ring sized
  to the resistor row, not to the wider base PMOS. Fixed.
- M2.d at every Metal1-Metal3 via stack (0.29 x 0.2 um Metal2 pad): a
  minimum-area pad on each middle metal. LU.a on the 100 um base PMOS: five
  well taps along it.
- A stale loop variable placed a gate contact with the previous device's
  length: an LVS short on the 0.15/0.5 NMOS devices. Fixed.
- The layout fault's LVS run passed once: the two fault builds ran `make
  layout` side by side, and IHP's PCell library writes its preprocessed
  modules under fixed names in the temp folder, so one build failed and the
  check saw the old GDS. Fix: each `make layout` gets its own TMPDIR.

## The solver stalled in the whole macro's power-up (R21)
- Seen: trapezoidal power-ups of the whole macro stopped with "timestep too
  small" at the bias core gate G: idle, dip and quiet at tt (at the reset's
  release), the link's carrier-free run at ff_hot at 55.5 ms (the release,
  10 us steps), the step bench's at ff_hot 0.5 ms into the ramp (20 us
  steps), and with 20 us steps at a joint of R_B once the bias was simulated
  from its layout.
- Cause: a numerical one, not a circuit state: the same decks pass the same
  instants with backward Euler, or with trap at 2 us steps (a repro of the
  ff_hot link power-up: release at 55.6 ms both ways, 10341 points with
  backward Euler against 30363 with trap at 2 us); relaxing chgtol to 1e-15
  did not help there. G carries ~1 nA on ~0.9 pF and trap's ringing at its
  sharp edges is not damped.
- Fix: the carrier-free power-ups (idle, dip, quiet, and benches/powerup.sp,
  whose state the link, step and tail frames start from) run in backward
  Euler (gear, maxord 1); the carrier frames stay trapezoidal (the 2 MHz
  scale is measured with trap). The extracted
  core is not in the benches yet (pending: layout-core).

## The first pulse of a frame is decoded late at ss_cold (decode, open)
- Seen: link at ss_cold (10 mV): the payload 100110 comes out right, but
  the first mid-bit edge of DOUT comes 215 us after the envelope's, the next
  87 us after its own; the decoder allows +-125 us between mid-bit edges, so
  the preamble's second bit is missed and its edges count as stray (4
  errors). At tt the same gap is 95 us, at ff_hot 17 us.
- Cause (a repro of the ss_cold frame with TRIG, AMP, DET and REF saved):
  after a long silence the first burst lifts TRIG to +200 mV (the later,
  DC-balanced pulses to +125..+155 mV), so after the carrier stops it takes
  165 us to fall through VL (VREF - 18.7 mV); the comparator's down edge
  adds 50 us (its up edge 24 us). Of the 128 us, ~110 us is the signal's
  fall (DET's pole and the OTA's upper corner, ~50-60 us each at ss_cold),
  ~18 us the comparator's unequal edges.
- Not fixed yet: a faster comparator alone (tail and sinks doubled, ~1 nA
  more) would leave ~119 us; the rest needs more band above 3 kHz, which
  the noise row (2.24-2.83 mV against 3 mV) leaves little room for.

## The quiet bench never finished with the chain's noise injected
- Seen: the quiet bench coupled a sampled gaussian source (50 us samples,
  sized from its own .noise) into TRIG through 20 fF; at tt and ff_hot run A
  had not finished after 25 minutes, and at ss_cold the .op that sized it
  stopped at the bias core gate G (also from a nodeset of the ss 0 C working
  state, and with 3000 Newton iterations).
- Cause: a 120 ms power-up at tt took 78 s without the source and more than
  8 minutes with 70 ms of it (the samples' edges hold the step at a few us);
  a 5 us smoothing filter or 100 us samples did not bring it under 4.5
  minutes either.
- Fix: runs A and B without injected noise, one 450 ms transient each (the
  release found in the same run), printing the peak of |TRIG - VREF| after
  release (R7). The chain's noise is judged by the noise row (2.2-2.8 mV rms
  at 70 C, against ~19 mV between VREF and VH).

## The noise bench's .op at ss 70 C fell back to the transient op (R19)
- Seen: from the tt 70 C nodeset the whole macro's .op at ss, 1.08 V, 70 C
  fell back to ngspice's transient op (1.44 uA, TRIG 319 mV off VREF).
- Fix: benches/nodeset.inc carries the ss 70 C working state (end of a 500 ms
  power-up transient) for the nodes where it differs from tt by > 3 mV,
  chosen by the supply; the .op then converged (2.24 mV rms).

## decode_typ failed by half a microsecond: the opening edge's window
- Seen: a fresh-clone CI run at tt (10 mV) decoded every bit right but
  counted one stray edge: the frame's carrier-on edge came 38.6 us after the
  carrier, 375.5 us before the first mid-bit edge (164 us late, the first
  pulse after silence, as at ss_cold), and the decoder took only edges
  within 3/4 bit before the first mid edge as the opening edge. The previous
  run, 65 us of power-up apart, had it at 375.0 us and passed.
- Cause: a rule of the measurement, not of the receiver: the opening edge of
  a first bit '1' carries no bit, like the boundary edges, whose timing the
  decoder never judged; tying its window to a late first mid edge judged the
  first pulse's lag twice.
- Fix: its window runs from the frame's start to the first mid-bit edge
  (edges before the start stay early errors, mid-bit edges keep +-1/4 bit);
  tests with this frame's edges and with the ss_cold frame's (still 3
  errors: its first two mid-bit edges are 372 us apart). The margin itself,
  the first pulse's late fall, is open (decode at ss_cold).

## The frame stalled at DOUT's first edge (tt, 8 mV; open)
- Seen: in the same CI run the tt 8 mV frame (trap, 1 us steps) stopped with
  "timestep too small" at the bias core gate G at DOUT's first falling edge
  (t0 + 430 us); the 10 mV frame, identical up to the carrier's amplitude,
  ran through. The decoder read the truncated waveform as one pulse (signoff
  voids the run for the stall).
- Tried: the frames in backward Euler (still running after 20 minutes where
  trap takes 9: first-order steps around the 2 MHz carrier), and in gear-2:
  the 8 mV frame then ran through and decoded (0 errors, edge margin
  82.0 us), but the 10 mV frame stopped at G at a DOUT edge (t = 79.5 ms).
- Cause: the bias core gate G's numerical fragility (see above), met at
  whichever edge the step sequence happens to land on; not a circuit state.
- Kept: trap frames (the 10 mV frames pass at the three corners); decode_8mv
  at tt has no value (a stretch row; pending: solver-stall-nan).

## The first pulse at ss_cold: three attempts (decode, open)
- Bench for the attempts: the trigger, bias, ladder and test mux at ss_cold
  (1.08 V, 0 C, res/cap wcs), their AMP input replayed from the ss_cold link
  frame (AMP saved from the whole chain, 1 us points in the frame). With the
  cells as they are it gives DOUT's edges within 1 us of the whole chain's:
  first two mid-bit edges 371.9 us apart (lag 215.8 and 87.7 us) against the
  decoder's 375 us at least. TRIG crosses VL 165 us after the carrier
  stops; the comparator adds 51 us on its down edge, 33 us on its up edge.
- Attempt 1, a faster comparator: the tail doubled (12 PMOS units, 1.5 I_B).
  375.4 us (lag 201.4 / 76.8): both edges speed up, the up edge's gain
  taking back most of the down edge's; 0.4 us to spare is no margin. The
  mirror nodes D1, D2 (two 0.3/100 gates each, ~1 pF) set the comparator's
  edges; a smaller pair of mirrors would give up the offset budget (R22).
  Not kept.
- Attempt 2, a smaller first pulse: AMP's swing scaled to 0.75 and 0.6 of
  itself in the replay (a lower OTA gain): 363.8 and 354.3 us. The fall
  through VL comes later, not sooner; the margin is in the band, not the
  amplitude. Not kept.
- Attempt 3, more band in the OTA: its load XCL 121 -> 61 fF (crossover up
  ~1.6x). Noise (70 C) 3.02 mV tt, 2.53 ss_cold, 3.19 ff_hot against 3 mV
  (2.71 / 2.24 / 2.82 with 121 fF, this tree, extracted core). Not kept,
  link not run.
- Cause, as it stands: the chain's band scales with the bias current, which
  spans 0.7 nA (ss_cold) to 1.6 nA (ff_hot); ss_cold needs more band than the
  noise row leaves at tt and ff_hot. A band that does not follow the bias
  current's corner spread (a bias whose resistor tracks the corners less, or
  a load that scales with the current) is the next step, not tried.

## startup at the crossing ff, rhigh wcs, 1.32 V, 70 C (open)
- Seen: the crossings (runs/crossings.md, schematic, startup bench): the
  beta-multiplier's V(R_B)/(UT ln 8) is 1.058 at ff_hot_pwcs (ff, res and
  cap wcs, 1.32 V, 70 C) against 0.95-1.05, after both ramps alike (the
  start-up leg is off: VDD - V(Z) 1.1 mV). The other crossings give 1.007
  (ff 70 C 1.08 V bcs), 1.014 (ss 0 C 1.08 V typical passives) and 1.022 (ss
  0 C 1.08 V bcs); the signed-off corners 0.989 / 1.010 / 1.020.
- Cause: the core's law I R_B = UT ln(8 I1/I2) leans on two corrections that
  do not scale alike over the corners: the 8.6-sub M1 leg offsets the gate
  current that the PMOS mirror's gates (~1500 um2) return through VP, MC2,
  M2 and R_B, and the residue of M1 and M2 against the ideal weak-inversion
  law. Probed at the end of the 10 us power-up (0 V sources in a copy of the
  cell): at ff_hot_pwcs I1 = 0.899 nA, I2 = 1.067 nA (0.17 nA of it the
  gates' current), so ln(8 I1/I2)/ln 8 = 0.917 while V(R_B) gives 1.059
  (residue +0.141); at ff_hot I1 = 1.391, I2 = 1.712 nA (0.30 nA from the
  gates), 0.900 against 1.020 (residue +0.120). rhigh wcs at 70 C gives the
  lowest I (1.07 nA; M1 at VGS = VDS = 39 mV, 1.3 UT), where the gates'
  share is smaller and the residue larger: both raise the ratio.
- Tried (startup bench alone, the seven corners, scratch copies of the
  cell): M1 and M2 at L = 40 um lift every corner (tt 1.006, ss_cold_pbcs
  1.047, ff_hot_pwcs 1.049); the M1 leg at 8.3 subs gives 0.972-1.047, at
  8.1 subs 0.961-1.040 (tt lowest, ff_hot_pwcs highest): inside the row, 0.01
  from either bound, but I_B moves by -2.8 % at tt and at every corner, so
  every bench of the macro would need running again, and the drawn bias
  with it.
- Not fixed: the spread of the ratio over corners and crossings (0.989 to
  1.058) fills most of the 0.10 window; a cure is a core whose law does not
  carry the mirror's gate current (e.g. the gates fed apart from R_B), not a
  re-centring.

## The trim bench read the L side's trim segments 10 % low (1 ms code steps)
- Seen: the first form of the trim bench (and the first 30-sample run of its
  short form) gave the L side's LSB 1.18 mV against the H side's 1.31 mV at
  tt, with the fixed parts of both sides equal per unit (7.87 and 7.97 mV for
  6 units); an .op of the same circuit showed the open switches carrying
  fA and the units equal within 1 %.
- Cause: the bench, not the ladder. Each code step was held 1 ms, and VREF
  settles on its 7.5 pF through R_L and the base PMOS diode (~30 Mohm at tt,
  tau ~0.45 ms): VREF - VL was read before it settled (by ~10 % of the
  change), VH - VREF by ~2 %.
- Fix: 5 ms a step (5 and 10 ms agree within 3 uV at tt; runs/trim_check.md).
  Mean segments over the 30 samples now 1.34 / 1.31 mV (H / L LSB); the
  remaining 2.5 % between the sides is the tester's 10 Gohm read-out
  (~50 pA out of VREF) and TRIG's restore, which take current out of R_L.

## R22: one of the 30 mismatch samples cannot reach 20 mV with 1 LSB to spare (open)
- Seen: trim bench, tt, sample 10: hi8 24.27 mV, lo8 12.33 mV (offset
  (hi - lo)/2 = +5.97 mV, 2.0 sigma above the mean of +0.57 mV); the lo
  side reaches 21.18 mV at code 15, 0.11 mV short of 20 mV + 1 LSB
  (1.29 mV). The other 29 are in range; untrimmed sigma 2.71 / 2.66 mV
  (hi / lo).
- Cause: the codes add only 7 LSB above the nominal code, and the LSB at
  tt is 1.31-1.34 mV (the ladder's nominal 1.5 mV at 2 nA; I_LAD is ~1.75
  nA here): over the 30 samples the lo side reaches 27.2 mV at code 15 on
  average, 5.9 mV (2.2 sigma of lo8) beyond 20 mV + 1 LSB, and sample 10's
  lo8 sits 5.8 mV under the mean (lo8 mean 18.1 mV, hi8 19.3 mV).
- Not fixed: the sample still trims into 17-23 mV (code 15: 21.18 mV); a
  wider code range or an I_LAD closer to 2 nA would restore the spare LSB.

## The trim switches' gates pass ~20 pA each into or out of the ladder (R8)
- Seen: the ladder_code bench (bias block feeding the ladder, codes 0..15 on
  TH and TL) at ff_hot: each code pin sources ~45 pA into its two switch
  gates while high and sinks ~35 pA while low (currents in the pin sources);
  VL (the base diode) moves 11.3 mV over the codes (0.7 mV at ss_cold, 2.6 mV
  at tt) and the code steps range 0.61-2.13 mV (40-139 % of the mean LSB;
  tt 81-113 %, ss_cold 94-104 %). The worst step is VREF - VL from code 7 to
  8, where six gates turn from high to low.
- Cause: gate tunnelling of the 5/0.13 PMOS switches at 70 C and 1.32 V
  (gate at VDD over a 0.45 V channel in accumulation, or at 0 V under an
  inverted one); the gate current enters the string at the switch's node
  and adds to the current of every segment below it. The cell's budget had
  fA for it.
- Every step stayed positive (>= 0.61 mV, row ladder_step_min) and below
  3 mV (ladder_step_max), and the closed switches' drop was 0.60-0.86 % of
  an LSB (<= 1 %, R8), but the steps followed the gates, not the string.
- Looked at (one device, ff 70 C, channel at 0.45 V): the gate current goes
  to source and drain, not to the n-well (a well at another node would not
  take it); open (gate at VDD) it is the overlaps' tunnelling, 4.4 pA per um
  of W whatever L; closed (gate at 0) 3.3 pA/um. R_on * W at ss_cold is flat
  from L = 0.13 to 0.22 um (18-19 kohm um): at R8's R_on no geometry has
  less gate current. A gate level closer to the string (0.85 V open) would
  cut the open state's 22 pA to 7 pA only, and needs drivers anyway.
- Attempt 1 (kept; drawn since commit 1cf23c7): compensation. Each code pin also drives a
  stacked inverter (2 + 2 devices 0.15/0.13: 100-114 pA from VDD at ff_hot,
  0.6-3 pA at tt) whose output TB gates two dummy PMOS 2.5/0.13, source,
  drain and bulk on the segment's two ends: pin high, the switch's +22 pA
  meets the dummies' -17 pA; pin low, its -17.7 pA meets their +22 pA;
  ~+5 pA into each segment in both states. ladder_code at tt / ss_cold /
  ff_hot: steps 1.322-1.369 / 1.318-1.365 / 1.391-1.500 mV (99.3-102.6 /
  99.3-102.4 / 97.0-104.2 % of the mean LSB; were 81-113 / 94-104 /
  40-139 %), VL's span over the codes 0.26 / 0.13 / 1.23 mV (was 2.6 /
  0.66 / 11.3), closed-switch drop 0.70 / 0.87 / 0.63 % (was 0.69 / 0.86 /
  0.60; the switches are unchanged). The 8 inverters add ~0.9 nA at ff_hot.
  Idle bench at tt: idd 24.07 nA (was 24.0), idd_hot 34.13 nA (was 34.0),
  trig_rest_mv 0.21; at ff_hot: idd 72.6 nA (71.6 before the inverters),
  trig_rest_mv 0.51. testmux_mode with this ladder: i_vref_pa 2.77 / 5.64 /
  17.9 pA, vth_diff_mv 0.0023 / 0.0025 / 0.075 at tt / ss_cold / ff_hot.
- It was first left out of cells/ladder.spice (49fa91f) until layout/core.py
  drew it: with the compensation in the cell alone, signoff/core.toml failed
  LVS on the ladder (16 NMOS and 32 PMOS missing in the layout, VDD
  unconnected), and the receiver's benches simulate the drawn ladder.
- Drawn (commit 1cf23c7, layout/core.py): the dummy on a node sits in the
  n-well of the switch whose A is that node, left of the switch, its source
  and drain on the well's tap strap; H0's and VL's dummies (no switch's A)
  in two lone tapped wells right of the last switch, raised on Metal3 to
  their tracks; the TB lines on Metal1 under the switches (H0's passes the
  others on Metal3); the eight inverters in one row under them, PMOS pairs
  in one VDD n-well strip with its rail and ntaps, NMOS pairs over a ptap
  strip (VSS) across the cell; VDD leaves on Metal2 at the bottom edge.
  signoff run signoff/core.toml: SIGNOFF PASS (DRC, LVS 83 devices a side,
  the ladder_vh and bias_idet rows, both faults). The first drawing put the
  lone wells between the switches and the VDD ntaps' nBuLay 2.15 um under
  the switch wells: NBL.c and NBL.d failed (the deck grows an nBuLay in
  every n-well of 3 um or more, and each ntap1 carries one; those of other
  nets must be 3.2 um apart, 2.2 um from another net's n-well, which the
  10 um switch pitch has no room for beside a switch), so the lone wells
  moved right of the last switch and the inverter row 0.2 um lower.
- Extracted ladder, signoff sim ladder_code at tt / ss_cold / ff_hot (the
  drawn cell of 1cf23c7 with its wiring capacitance, bias block schematic):
  steps 1.3222-1.3678 / 1.3182-1.3630 / 1.3893-1.4723 mV (ladder_step_min /
  ladder_step_max), 99.34-102.50 / 99.27-102.26 / 97.13-102.80 % of the
  mean LSB (schematic with the compensation: 99.3-102.6 / 99.3-102.4 /
  97.0-104.2 %; extracted without it, CI run of 50e1911: 1.170-1.479 /
  1.279-1.382 / 0.866-1.908 mV); VL's span over the codes 0.210 / 0.123 /
  1.032 mV (schematic 0.26 / 0.13 / 1.23); closed-switch drop
  (ladder_sw_drop) 0.700 / 0.870 / 0.635 % of an LSB (schematic 0.70 /
  0.87 / 0.63). Idle bench with this ladder at tt: idd 24.05 nA,
  idd_hot 34.11 nA, trig_rest_mv 0.231; at ff_hot idd 72.5 nA,
  trig_rest_mv 0.526. Fixed: the pending row ladder-switch-gate-leak is
  closed.

## The test mux puts 53-58 pA into VREF in test mode at ff_hot (R9, R23)
- Seen: the testmux_mode bench at ff_hot (ladder at code 8/8 fed 2.83 nA,
  VREF at ~0.43 V): TEST = 1 with ATB0 read out and ATB1 at VREF's reading,
  0 V or VDD: 52.7, 52.8 and 57.9 pA into VREF from the mux (limit 50 pA);
  run mode 1.5 pA; tt and ss_cold 0.7-2.3 pA. The thresholds still agree:
  0.36 mV between the modes at ff_hot (limit 0.5 mV).
- Cause: the on-state gate tunnelling of S0's NMOS halves (0.15/0.3, gate at
  VDD over a ~0.43 V channel): ~23 pA each at ff_hot (0 V sources in their
  gate lines, mux alone with VREF held at 0.435 V), both landing on the
  ATB0 - M0 - VREF net; the PMOS halves take ~2.4 pA each back. The cell's
  own figure (22-27 pA) was taken with VREF held at 0.483 V. S2's NMOS
  passes 58 pA from its gate into MID and TRIG, which the tester drives.
- First guess (not simulated): shorter NMOS halves (0.15/0.13) would carry
  ~10 pA each by their gate area and conduct more at VGS = 0 in run mode.
- Attempt 1 (kept): simulated, the kit's models say the opposite on both
  counts. The shortest device has the highest threshold (halo implant):
  at ff 70 C with its channel at 0.43 V and its gate at 1.32 V a 0.15/0.13
  NMOS tunnels 0.66 pA (0.15/0.3: 20.9 pA, 0.15/1: 129 pA), and at VGS = 0,
  VDS = 1.32 V it leaks 0.29 nA (0.15/0.3: 2.0 nA). S0's two NMOS halves
  made 0.15/0.13: testmux_mode i_vref_pa 2.75 / 5.65 / 18.25 pA at tt /
  ss_cold / ff_hot (was 2.25 / 5.64 / 57.6); vth_diff_mv 0.0023 / 0.0024 /
  0.076; i_trig_pa 0.012 / 9e-5 / 0.126; with the tester's 10 Gohm on ATB0
  (printed apart) the read-out differs by 0.52 / 0.89 / 0.23 mV (was 0.78
  at ss_cold: the shorter NMOS halves conduct less there, the PMOS halves
  carry the read-out). Idle bench at ff_hot: trig_rest_mv 0.56, idd 71.6 nA
  (unchanged). What is left in test mode at ff_hot (12.7-18.3 pA) is the M0
  pull-up stack's and S3's VSG = 0 leakage, less S0's PMOS halves' gate
  current.
- The vth_diff_mv figure at tt and ss_cold (2.3-2.4 uV) looked to signoff
  like a figure without its prefix ("not measured"); it is printed in mV,
  so the bench lists it in as_printed.

## S2 as a transmission gate: the PMOS half's gate level (R23)
- Seen: S2 (MID - TRIG) was an NMOS alone; a PMOS half with its gate at VDD
  over TRIG had put 0.26-0.45 pA into TRIG at ff_hot (2-3 mV of rest
  offset across the 6.7 Gohm restore).
- Attempt 1: the PMOS half's gate pulled to VREF while open (a PMOS from
  VREF, three NMOS 0.15/10 in series to VSS while closed). Failed (mux
  alone, ff_hot, VREF and TRIG held at 0.435 V): the NMOS stack's VGS = 0
  leakage drew 330 pA from VREF, and at VSG ~ 0 the 0.15/0.5 half conducted
  2 pA with TRIG 1 mV above MID (0.5 Gohm across the 6.7 Gohm restore).
- Attempt 2 (kept): the gate pulled while open to one long PMOS diode
  (0.15/20) below VDD through a switch, the same NMOS stack pulling it to
  VSS while closed: GP 1.12 V at ff_hot, 0.89 V at ss_cold; VSG <= -0.25 V
  over TRIG's swing. Into TRIG at ff_hot: +0.14 pA at VREF, -0.45 pA at
  VREF + 0.2 V (the NMOS half alone: -0.045 pA); idle bench at ff_hot:
  trig_rest_mv 0.56 (was 0.71), idd 71.6 nA (was 71.2); noise unchanged
  (2.24 / 2.82 mV at ss_cold / ff_hot). Its level follows VDD and the
  stack's leakage, so the balance against the NMOS half is not designed: a
  corner that tunnels more would move TRIG further (0.15 pA per mV).
- Side effect: closed, the gate passes the rail: TEST = 1 with ATB1 at VDD
  puts TRIG at VDD and the restore then carries 54 pA (ff_hot) to 2.5 nA
  (ss_cold) into VREF; the trim sweeps keep TRIG within 40 mV of VREF.

## The extracted core in the benches: names and the solver
- Seen: with the drawn bias and ladder extracted in every bench, the noise
  bench stopped at its first line ("nodeset syntax error": the ladder's
  inner node rh2a has no name in the extraction), and a trim-bench sample
  ran 12 minutes where the schematic took 40 s.
- Cause: the extraction names only the labelled nets (the joints of the
  rhigh strings become net_*), and its ~3200 capacitors, most of them
  between nodes, made the default sparse solver's factorisation ~50 ms a
  time point in the trim deck (13 s for 1 ms; KLU 0.7 s, rusage).
- Fix: the nodesets keep the labelled nodes only (the noise .op converges at
  the three corners: 2.71 / 2.24 / 2.82 mV); the test-mode decks (drift,
  trim) and idle run with KLU. The link frame ran slower with KLU (19.6 min
  against 15.7 at tt, other load on the machine) and keeps the default
  solver.
- A fresh-clone CI run with the bias extracted as well stopped with
  "timestep too small" at a joint of R_B (xbias.net_10_231_5) in three
  whole-macro runs (the link frame at tt 1.9 ms after the release, quiet at
  ss_cold 3.1 ms into the ramp, tail at ff_hot at the release); the same
  decks had passed in single runs before the test mux's last change. The
  benches went back to the bias's schematic (with its wire loads); the
  ladder stays extracted (pending: layout-core-bias).
- The fresh-clone CI run of 50e1911 (bias schematic, ladder extracted):
  SIGNOFF FAIL, the step bench at ff_hot stopped at the bias core gate G at
  63.1 ms (its carrier frame, trap, 1 us steps), after printing step_mv
  165.8; the same bench had passed at 15:12 on the tree before the test
  mux's changes. Not fixed: the NaN stall (solver-stall-nan) is
  the open cause, and no rerun fits in the time left.

## TRIG restore: a frame moves TRIG's mean far below VREF (R3, open)
- Seen: trig_net bench (`signoff sim signoff/pondwake.toml trig_net --corner
  C`; trig_in alone, ITRIG from an ideal source at the bias block's corner
  current, VREF ideal at the ladder's level): over a 600 ms frame (75 x a
  16-bit Manchester pattern) of +-150 mV pulses on AMP, TRIG's mean moves
  -46.3 / -59.2 / -51.5 mV from its rest at tt / ss_cold / ff_hot, and
  -160.4 / -170.8 / -171.8 mV at +-300 mV (row trig_drift, at most 5 mV).
  After the first 16 bits it has moved -1.2 / -1.2 / -2.7 mV (+-150 mV) and
  -2.8 / -2.8 / -5.5 mV (+-300 mV), and it is still moving after 600 ms at tt
  and ss_cold. The 1/e times after a held step differ between the signs by
  4 / 2 / 37 % at 150 mV and 9 / 4 / 64 % at 300 mV (row trig_tau_ratio, at
  most 1.07: 1.088 / 1.043 / 1.636).
- Cause: each unit saturates at I_s beyond ~100 mV (S rides ~20 mV below
  the higher terminal and the other device carries the drop at a fixed VSG),
  so at +-150 mV the restore's current no longer depends on the swing. Any
  difference between the two signs' saturation currents is then a net DC
  current, and it stops only when the mean has moved far enough that one side
  leaves saturation (about A - 100 mV). The differences, from the nodes of one
  frame at tt: the level shifter's node Z is charged by Mi's I_B/8 alone, so
  G lags S on rising edges (the pair's VSG rose by up to 8 mV on a rising
  edge, ~25 % more current, and fell 3 mV on a falling one), and the pair's
  VSG depends on the level (136.6 mV with TRIG at -150 mV, 139.3 mV at +142
  mV). The cell's note "a pulse moves no mean" held for an odd-symmetric I(V)
  only.
- Scratch bench of attempts 2-7 (decks in /work/wk/hR_scratch/gen, not in the
  project): benches/trig_net.sp as signoff writes it (run.sp of the ff_hot
  run) with trig_in and trig_pru replaced, the corner's models, 216 ms instead
  of 616 ms (16 ms silence, 25 repetitions; the figures are the bench's own,
  over 25 repetitions). Each .op checked in the log ("Transient op started"
  voids the run). DC I-V: the same network with TRIG forced at VREF + x (x =
  -300..+300 mV); asym(A) = (I(A) + I(-A) - 2 I(0)) / (I(A) - I(-A)), half the
  relative difference between the signs; a linear restore with asym a lets a
  DC-free frame move the mean by about a A.
- Attempt 1 (scratch, earlier; not in the cell): 8 units in series, pair
  0.3/2.5 (W/L x4, the same total R), each follower into its own clamp. At
  ff_hot over a 200 ms frame: the 1/e times became linear and near-symmetric
  (34.4 / 36.2 ms at 150 mV, 35.6 / 37.8 ms at 300 mV, ratio 1.061), but the
  mean still moved -11.5 mV at +-150 mV and -72.3 mV at +-300 mV (the
  original: -51.5 and -171.8 mV after 600 ms), and the rising step's peak lost
  2.7 mV more than the falling one's. At tt its .op fell back to the transient
  op and the run stopped ("timestep too small" at ITRIG).
- Attempt 2 (scratch): attempt 1 with a cmim 7 x 7 um (~74 fF) from S to each
  of G, W and Z in every unit, so the whole shifter follows S on both edges.
  ff_hot: shift -10.9 mV (+-150) / -70.7 mV (+-300), 1/e times 29.5 / 32.1 ms
  (150) and 30.8 / 33.2 ms (300), ratio 1.086, rest -2.63 mV. At tt the .op
  fell back to the transient op (gmin and source stepping failed; the same 8
  units without the caps converge at tt, .op test). Nearly the figures of
  attempt 1: the shifter's lag is not what moves the mean. Not kept.
- DC I-V of attempt 1's network (no caps): asym 1.68 / 3.71 % at 150 / 300 mV
  ff_hot, 0.88 / 2.63 % tt, 0.78 / 8.47 % ss_cold. Unit 1's pair VSG (S - G)
  at x = -300 / 0 / +300 mV: 42.7 / 46.3 / 48.4 mV ff_hot, 133.2 / 137.4 /
  138.4 tt, 213.7 / 219.1 / 240.8 ss_cold; G1 at x = -300 mV: 136 / 96 / 75
  mV. With ideal sources for I1 (Mi) and I2 (the NMOS stack) in each unit:
  0.50 / 0.90 % ff_hot, 0.01 / 0.19 % ss_cold. So the pair's VSG follows the
  level through the output conductance of the shifter's two current sources
  (the pair's VSG is 2 VSG(I2) less VSG(I1 - I2), so a change dI1 counts
  twice), and at the ends through their headroom: at ss_cold Z = S + VSG
  reaches VDD at +300 mV and G falls to 75 mV at -300 mV. The shifter spans 2
  VSG from G to Z (~440 mV at ss_cold) on top of the 600 mV swing, more than
  1.08 V less the two sources' saturation: a cascode on either source has no
  room there.
- Attempt 3 (scratch, DC only): MF saturated by a wider clamp (one PMOS 2u/2u
  or 4u/2u from G in place of the two 0.5/2; MF's VSD 71 -> 84 / 107 mV at
  ff_hot): asym 2.04 / 4.47 % and 2.77 / 5.98 %, worse, and the current drawn
  from TRIG at x = 0 rose 0.36 -> 0.46 / 0.62 pA. MF's VDS is not the cause.
  Not kept.
- Attempt 4 (scratch): a held gate. The pair's gate GP on a cmim 7 x 7 um to
  S, fed from the shifter's G through an ideal 10 Tohm (0.74 s), so that the
  pair's VSG over a frame is the shifter's average, not its value at each
  level. The .op failed at ff_hot and ss_cold (gmin and source stepping); from
  the transient op GP started off its level (tau 0.5 ms at ff_hot, rest -75 mV
  at ss_cold): void. Not kept.
- Attempt 5 (scratch): attempt 4 with 200 Gohm (15 ms). The .op converges at
  tt, ss_cold and ff_hot. ff_hot: shift -8.6 / -51.3 mV, 1/e times 44.2 / 47.5
  ms (150), 45.7 / 48.8 ms (300), ratio 1.076, rest -2.35 mV; ss_cold: -20.6 /
  -76.9 mV, 123.3 / 129.0 and 129.4 / 137.2 ms, ratio 1.060, rest -1.29 mV.
  tt: -18.5 / -78.2 mV, 104.8 / 114.2 and 110.7 / 118.7 ms, ratio 1.090, rest
  -3.00 mV. The held gate keeps the level out of the pair's VSG within a
  frame, yet most of the shift stays: something else moves the mean. (An ideal
  resistor, not a device: not for the cell as it is.) Not kept.
- Attempt 6 (scratch, a what-if): attempt 5 with each unit's S wire load 5 ->
  0.5 fF. ff_hot: -3.9 / -18.2 mV, ratio 1.077; ss_cold: -5.7 / -31.9 mV,
  ratio 1.061; tt: -5.5 / -31.1 mV, ratio 1.090 (104.4 / 113.8 and 110.4 /
  118.5 ms), rest -3.00 mV. The shift follows S's capacitance; the likely
  mechanism: each S is a charge pump. On a rising edge the pair device on the
  rising side has its source at A, its VSG grows with A - S and it charges C_S
  from A at once; on a falling edge S is discharged at the bounded saturation
  current, part of it through the other device towards VREF. Each edge pair
  moves about C_S times the node's swing from TRIG towards VREF; the figures
  ask ~1 pA net at ss_cold (20.6 mV over ~20 Gohm) from 8 units of ~6 fF at
  +-150 mV pulses. More units add pumps; the original's two S nodes likely
  pump as well (not separated from its saturation there). Not kept (0.5 fF is
  not a drawn figure).
- Attempt 7 (scratch): attempt 6 with the pair's well on W (W = S in DC,
  driven by the shifter) in place of S, so that the well's capacitance hangs
  on a driven node. ff_hot: -5.1 / -25.6 mV, ratio 1.076, rest -2.19 mV;
  ss_cold: -8.7 / -52.3 mV, ratio 1.066. Worse than attempt 6, likely since
  S's source junctions now tie it to W, which lags S through the shifter. Not
  kept.
- The remaining tau ratio (1.06-1.09 in attempts 2-7) comes mostly from the
  rest (an estimate): the 8-unit network draws 0.36 pA from TRIG at x = 0 at
  ff_hot (rest -2.35 mV in the bench at ff_hot, -3.00 mV at tt; the original 2
  units: 44 fA, -0.33 mV), and a decay measured against VREF rather than
  against the rest gives ratio ~1.05 by itself for 148 mV peaks. Its source is
  not found: not the shifter's gate area (shifter devices 0.3/1.2 in place of
  0.5/2: 0.39 pA).
- Still needed: S nodes without capacitance to ground (the pump), a pair VSG
  that does not follow the level (the held gate of attempt 5 with a device for
  its 200 Gohm, or sources with room to spare), and the 8-unit network's rest
  current found and removed. No attempt met the rows at any corner, so the
  idle and noise benches were not run on them. No device is changed on this
  branch.
## The solver stalls are a NaN in the whole macro, not the gate G (open)
- Seen: the CI run's step deck at ff_hot (its run.sp copied and run alone)
  stops at 63.0831 ms, as in CI: the stall repeats exactly for the same
  deck. With ngspice's `set ngdebug` it prints "non-convergence, node
  xdut.xbias.g is nan" ten times before "timestep too small".
- So the Newton iterate is NaN all through the macro's part of the matrix,
  and ngspice names the first node it tests: G is the first node of the
  bias's first device line (XM1 G G VSS VSS), and net_10_231_5, blamed when
  the bias was extracted, is the first node of the extraction's first line
  (X0). Neither is the site of the fault.
- The last 30 accepted points before the stall show no ringing at G or any
  other node (steps ~50 ns, the unscaled tone on for 30 us, the comparator
  tripping). On the same deck: itl4 = 100 stops at the same instant with
  the same NaN (not a slow Newton); a frame with 10 us maximum steps stops
  at the reset's release (55.5 ms) instead; the frame with T0 written to 7
  digits instead of 6 (57.05388 against 57.0539 ms) runs through: the stall
  depends on the exact step sequence.
- Likely cause (not shown): the kit's PSP 103 and r3_cmc Verilog-A use no
  $limit, so ngspice limits no voltage step of these devices, and one
  iterate at a regenerative event (reset release, comparator trip, DOUT
  edge) can land where a device returns NaN; every retry at a smaller step
  then starts from it.
- Method check on the same frame (ff_hot; step on / off in mV): trap
  165.8 / 172.1; trap with trtol = 1 162.2 / 171.8; damped trap xmu 0.45
  166.7 / 179.1, xmu 0.4 167.8 / 184.1 (with trtol = 1: 163.7 / 177.9);
  gear-2 172.6 / 179.1 (with trtol = 1: 164.2 / 173.4). Plain trap at the
  default trtol is within 2 % of the trtol = 1 runs; damped trap and gear-2
  overstate the off step by 4-7 %, so the frames stay plain trap.
- Not cured (pending: solver-stall-nan).
- The site is the trigger's Schmitt trigger (a repro outside CI, `make
  stall`: the trig cell alone at ff_hot, its comparator tripped ~70 times
  in 40 ms with a small overdrive, trapezoidal, 1 us steps at most; 35 s a
  run). It stops with the same NaN ("non-convergence, node itrig is nan":
  ITRIG is that deck's first free node) just as Q rises through the Schmitt's
  threshold (QB still high, qn falling). The CI run of 458e666 agrees: its
  five stalls (step and tail at ff_hot, link at 8 mV at every corner) came
  at carrier edges plus the comparator's delay (30-150 us) or at the release.
  Runs of the repro, six to eight patterns each (scratch variants of the
  cell, not committed): plain cell, trap 6 of 8 stall; the Schmitt's two
  feedback devices removed (no hysteresis) 0 of 6; MQF alone removed 5 of
  6, MQG alone 4 of 6; 20 fF or 100 fF on qp, qn and QB 4 of 8 and 5 of 8;
  the feedback pair 2 um long 4 of 8, every Schmitt device 2 um long 4 of 8;
  the Schmitt starved by an I_B PMOS unit and an NMOS unit 1 of 8; abstol 1e-12 with chgtol 1e-14 4 of 5, KLU 3 of 5. With
  backward Euler 0 of 7 stall, with gear-2 2 of 5. (The repro through
  `signoff sim` stops at other instants than the scratch decks: 3 of 6 in
  runs/stall.md.)
- Next: backward Euler holds through the Schmitt's regeneration where trap
  and gear-2 do not; the carrier frames need a method that is first-order
  stable through the trips but keeps the 2 MHz rectification accurate (the
  method check above), or a Schmitt whose regeneration the solver passes.
- Backward Euler in the carrier frames (scratch copies of the CI run's step
  decks at tt and ff_hot, tail at ff_hot and link at tt 8 mV, the frame
  after its reset in gear maxord 1): none had finished after 36 minutes
  where the trapezoidal frames take 15-20 (stopped then, no figures); first
  order steps around the 2 MHz carrier cost too much for CI as it stands.
- Why no retry recovers (ngspice's source, read: src/osdi/osdiload.c and
  src/maths/ni/niiter.c): after a rejected step ngspice cuts the step and
  iterates again from the last iterate in its solution vector; its built-in
  devices then start from their saved states (MODEINITPRED), but an OSDI
  device (the kit's PSP 103) always evaluates at that last iterate. One
  iterate that leaves a device at NaN therefore poisons every retry.
- Attempts on the Schmitt trigger (make stall's deck with scratch cells, 8
  patterns each, ff_hot; "chatter" is the trim bench's deck at ff_hot, sample
  1, 1 us steps, DOUT edges counted; not committed):
  - damped trapezoidal, xmu 0.49 and 0.45: 5 and 6 of 8 stall (worse).
  - 0.25 us maximum steps, cell unchanged: 4 of 8.
  - hysteresis as a latch on Q (I_B-level currents switched by QB into Q,
    plain inverter for QB): 8 of 8 stall; a slow regenerative loop is no
    cure by itself.
  - a current-starved Schmitt (PMOS units on PBC to a virtual top rail, NMOS
    units on ITRIG to a virtual bottom rail, feedback devices as before): 1
    of 8 stall at 1 us, 0 of 8 at 0.25 us, chatter-free with the trip points
    within 0.4 mV of the cell's. Not kept: in a slow DC ramp of Q at ff_hot
    its QB never rises above 0.28 V. The minimum-length 0.15/0.5 devices
    leak ~nA at VGS = 0 at ff 70 C, the size of the starving currents, so
    the off branch and the feedback device (to the true rail) hold QB down;
    it toggled in the transient runs only through coupling. With the
    feedback devices inside the virtual rails, the rails sag with the
    crowbar current of a slow Q, the hysteresis goes (3 edges a trip) and the
    trip points move by -6 mV. A starved Schmitt that works at ff_hot needs
    devices long enough to leak well under the starving current, whose gate
    area then slows it: not pursued.
  - no hysteresis (MQF, MQG removed): 0 of 6 stall, but 3 DOUT edges a trip
    in the chatter deck (the cell's: 1).
- What was done instead (benches/frame.py): the carrier frames (link, step,
  tail) became command benches that run their unchanged plain deck and, when
  ngspice stops it with the stall, run it again with the frame's maximum
  step scaled by 0.8 and then 0.6; the stall depends on the step sequence,
  not on the circuit's state, so a second sequence runs through. Each
  attempt's deck and log stay in the run folder and its outcome is printed.
  The cell is unchanged, and the stall itself stays open (pending
  solver-stall-nan): it costs a frame's time each time it comes.
- Frames through benches/frame.py (signoff sim, this tree, ladder extracted,
  other blocks schematic): step ff_hot stopped at 57.0888 ms at 1 us (as in
  the CI run) and ran through at 0.8 us (27.8 min): step 171.6 mV (on 171.6,
  off 177.9); tail ff_hot stopped at 55.4832 ms and ran through at 0.8 us:
  0 edges; link tt 8 mV stopped at 80.04 ms and ran through at 0.8 us: 0
  bits wrong, edge margin 80 us; link ff_hot 10 mV ran through at 1 us (90
  us, as in CI). The step at 0.8 us steps reads 3.5 % above the method
  check's 1 us run (165.8 / 172.1 mV), within the spread of the method check;
  the row's margin (80 mV) is far larger.


## Model: the chain's form and the weak-inversion law (model_step)
- Seen (1, scratch, tt): with each block fitted alone to one high-pass and
  one low-pass (Z_DET: R_DET, servo, DET pole; AMP/DET: G, f_lo, OTA loop;
  TRIG/AMP: k, restore), the model's linear step at TRIG for a current step
  was 8-10 % above the chain's own (191 against 174 mV for 0.362 nA, the
  chain's .ac inverted and a transient with a current step into DET agree
  on 174 / 173 mV).
- Cause: DET's pole and the OTA loop interact: Cin loads DET only while the
  loop holds INN, so |Z_DET| falls to 0.75 of its peak at 3.2 kHz with
  -22 deg and to 0.55 at 10 kHz with -30 deg, not a single pole, and AMP/DET
  rolls off to match; each block's own fit is off where the product is not.
- Fix: model.fit_chain takes R_DET, k and the two outer high-passes from
  their blocks and fits the stage's gain, low corner and two upper poles to
  the transfer from DET's current to TRIG (50 Hz - 5 kHz, 0.24 dB at tt).
- Seen (2, signoff sim of the model bench at tt): with the weak-inversion
  law dI = I_DET v^2 / (4 U_T^2) the model's steps were 191.1 / 198.1 mV
  (on / off) against the transistors' 164.8 / 175.5 mV: 16.0 %, over the
  row's 15 % (law_err_pct; 11-14 % at ss_cold and ff_hot).
- Cause: M1 is not deep in weak inversion. Its own g_ms U_T / I_DET is 0.953
  at tt (0.956 ss_cold, 0.950 ff_hot; .dc of the bench's copy of M1), EKV's
  IC ~0.01, where the law's factor F''/F is 0.886 (0.892, 0.879). The copy's
  own curvature U_T^2 I''/I reads 0.901 (0.908, 0.886) and its rectified
  current on the 10 mV, 2 MHz tone 0.916 (0.927, 0.895) of the law: cells/
  det.spice's 3.37 % against 3.7 % is the same shortfall.
- Fix: the model's law carries the EKV factor c_mi at the inversion level
  that g_ms U_T / I_DET shows (model.moderate_inversion_factor; 1 in weak
  inversion, no slope factor n: the source is driven, the bulk fixed).
  model_step then 2.77 / 3.12 / 3.17 % at tt / ss_cold / ff_hot (signoff sim
  of the model bench, schematic of det, ota, trig, the ladder extracted).
- Seen (3, ss_cold): the first bench's .ac from 0.1 Hz did not reach DET's
  servo corner there (0.063 Hz); it starts at 1 mHz now.


## CI over its two-hour limit: every frame ran its power-up again
- Seen: a fresh-clone `.ci/run` of 10bae58 (documents changed only) took 196
  minutes and the project's CI stopped it at 120; the step frame at ff_hot
  timed out in signoff (80 minutes). The step frame at tt has 172243 points
  (a copy of its signoff sim deck with timers): 76.7 ms of carrier-free
  power-up at 1 us steps at most before the 7.5 ms of carrier, 45 minutes
  against 5.7 for the first, backward-Euler power-up to 250 ms (the bench 53
  minutes, on a loaded machine); ngspice's time goes to the kit's PSP 103
  and r3_cmc models (perf: 36 % and 7 % in their eval, with their
  pow/log/exp), not the solver (KLU: 7 % faster on a 20 ms power-up).
- Cause: each frame ran a carrier-free power-up in backward Euler to find
  the reset's release, then the whole power-up again in trap, so that its
  carrier could start 1.5 ms after the release; the rfscale fixture's
  unpowered copy of det stayed in its matrix.
- Fix: benches/powerup.sp runs the fixture and the power-up once, stops 1.5
  ms after the release (stop when PORB crosses 0.6 V, resume, stop again)
  and writes every node's voltage; benches/frame.py turns them into .ic
  lines, and the frame decks start from an operating point that holds each
  node there (.ic without uic; a fallback to the transient op fails the
  bench). Step at tt (frame.py on that run's header and cells, same loaded
  machine): 93286 points, power-up 7.8 minutes (as two runs to the same
  instant then; one run with stop and resume since) and frame 25.3 against
  53; step_mv 211.2 against 211.0 (on 211.2 /
  211.0, off 216.3 / 214.8), the unscaled step 193.3 against 192.8 mV. Link
  at 10 mV: 0 / 3 / 0 bits wrong at tt / ss_cold / ff_hot, edge margin 64.0
  and 90.0 us; tail 0 edges at tt and ff_hot (signoff sim).
- The same in the test mode (drift bench; benches/testmode.py): each try of
  a run (backward Euler, trap, then 2 us steps, after the solver stopped at
  a DOUT edge of the sweeps) ran the 160 ms power-up again; drift at tt took
  62 minutes (signoff sim), a 2 us try 13 to 20. The power-up now runs once
  to 158 ms and the 40 ms sweep deck starts from its .ic: TH = TL = 8 at tt
  gives hi 18.7647 / lo 18.6032 mV against 18.77 / 18.60, in 4.7 minutes, of
  which 0.7 the sweep.
- Not cured by it: a solver stall still costs a frame's time (step at
  ss_cold stopped at 3.06 ms into its first attempt, 20.7 minutes), and the
  power-up costs 8 to 12 minutes a frame bench on a loaded machine.

## CI at its limit again: model_step unjudged, the power-up's cost
- Seen: the project's CI run of cf0b43a (the commit after 39a21db, whose
  fresh-clone `.ci/run` here had passed in 118.7 minutes) ended in 6945 s
  with exit 2. `faults` failed with "spec:model_step fails without the fault
  too": the model bench gave no passing figure at some corner. The part of
  the output that was kept does not show that row's line, so its reason was
  not seen. The model bench at the three corners side by side on an idle
  machine (signoff sim) takes 7 minutes and meets the row (2.77 to 3.17 %).
  In a sign-off run it shares the 8 cores with the other benches, and at the
  end of its search the drift bench runs four or five ngspice of its own at
  each corner. The bench's 15-minute time-out is the likely cause. Had the
  model run passed, its planted fault's three runs would have added about
  5 minutes, and the run would have ended past the 7200 s limit.
- Cause: the run is CPU-bound (855 CPU-minutes of user time in the run of
  39a21db on 8 cores), and its largest costs were still in the carrier
  frames. The 12 frame runs (link at 10 and 8 mV, step and tail, at three
  corners) each ran the same whole-macro power-up. The rfscale fixture's
  unpowered copy of det stayed in that power-up's matrix, which made it
  slow: 9.6 minutes at tt in a signoff sim of link with the fixture in it,
  against 3.5 to 3.6 minutes without it in the signoff sims of link and step
  at tt below (other simulations ran beside both, so the loads were not the
  same). The step frame had 4.5 ms of carrier. The quiet bench ran its two
  450 ms power-ups one after the other, and its planted fault runs it again
  at every corner.
- Fix:
  - The fixture has its own deck, benches/rfscale.sp, which runs in each
    frame's folder (0.1 minutes). The power-up deck holds the macro alone.
  - benches/frame.py runs the power-up once for each corner and netlist of
    a sign-off run. It runs in spec/_powerup/KEY under a file lock, where
    KEY is a hash of the deck, the header and the netlist, less their
    comment lines and the header's rf_mv. Each frame's folder gets a copy
    of its .ic and log. Power-ups in a signoff sim of step at the three
    corners took 3.6 / 5.6 / 3.1 minutes, against 6 to 14 before. In a
    signoff sim of link at tt at 10 and 8 mV, one power-up served both runs.
  - The step frame keeps its carrier on for 1.5 ms instead of 3, and its
    unscaled tone for 1 ms instead of 1.5. Its pulses peak 0.1 to 0.3 ms
    after the edge.
  - benches/quiet.py runs runs A and B of benches/quiet.sp side by side.
    At tt the figures and DOUT tables are the same as before, and the bench
    took 9.4 minutes.
  - The model bench's time-out is now 45 minutes.
  - Figures from the signoff sims of the changed benches, on this machine
    while other simulations ran:
    - step at tt / ss_cold / ff_hot: 211.5 / 202.0 / 166.4 mV, against
      211.1 / 201.6 / 164.0 in the CI run of 39a21db. The frames took 15.0 /
      15.5 / 21.4 minutes, against 28 to 41, and each ran through on its
      first attempt. ss_cold had stalled at 3.06 ms in every run before.
    - unscaled step: 193.3 / 173.8 / 160.4 mV.
    - AMP peak: 212.7 / 204.7 / 175.4 mV.
    - link at tt: 0 bits wrong at 10 and 8 mV, swing 100.00 %, edge margin
      64.0 us as before (12.6 minutes each). The 8 mV frame, which had
      stalled at 1.36 ms, ran through at once.
  - The fixture's scale at ff_hot moved from 1.008 to 1.016 when the
    macro's unpowered devices left its matrix; tt and ss_cold agree to four
    digits (1.0471, 1.081). Its 2 MHz reading follows ngspice's step
    control, which those devices had taken part in.
- In the fresh-clone `.ci/run` of 5c8c68d: 92 minutes, SIGNOFF OPEN, with
  656 CPU-minutes of user time against 855. Spec took 81 minutes and faults
  10. Three power-ups served the 12 frame runs, in 2.2 to 3.5 minutes each.
  model_step was 2.77 / 3.12 / 3.17 %, and the planted ota_feedback_cap
  fault was caught. Figures at tt / ss_cold / ff_hot:
  - step: 211.5 / 202.0 / 166.4 mV.
  - decode: 0 / 3 / 0.
  - tail: 0 edges at every corner.
  - drift_hi: 5.549 / 4.890 / 6.010 mV.
  - drift_lo: 4.963 / 5.171 / 6.028 mV.
- Not cured by it:
  - A stall still costs its frame's time from the frame's start: tail at
    ff_hot stopped at 10.06 ms after 18.9 minutes, and its rerun was the
    last run of the spec to end.
  - signoff starts the benches in the order of the rows (seen on a scratch
    configuration: reordering its [[bench]] entries did not change the
    order), so with the locked rows tail starts 51 minutes in and drift 28
    minutes in. Drift takes 41 minutes a
    corner, which goes to its test-mode power-ups and its sweeps' method
    tries.
