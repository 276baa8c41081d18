# Review table: the design-review findings and what answers them

The findings R1–R12 are those of the plan's design review (the specification's
`design-review.md`); R13–R15 are the cases of a second review of the plan.
"Result at tt" is from the run named, on the schematic with estimated wire
loads; the corners follow in the next step. A finding whose run is not built
yet says so.

| finding | what was built | run or test that answers it | result at tt |
|---|---|---|---|
| R1 DET pole below the band | M1 = 7 units 0.3/2 (R_DET ~0.23 Gohm), OTA Cin 0.2 pF | detector ac run in the design work (current into DET, 0.2 pF load): pole 3.4 kHz, not yet a project bench (pending: det-pole-bench); link prints DOUT's lag | 3.4 kHz (work run); lag 65–152 us (link) |
| R2 OTA carried the slow content | band-pass OTA, low corner 250–310 Hz inside the stage, G = 3 | step bench prints AMP's peak; link at 30 and 100 mV not built (pending) | AMP peak 229 mV for the 10 mV tone (step, tt); ss_cold has no value yet |
| R3 pseudo-resistors | balanced units, gate from a follower on the unit's own middle node (OTA, TRIG, servo); gate-tied NMOS pairs at M1's gate | TRIG-network bench with a pattern-shaped source not built (pending: trig-network-bench); corners seen in the loop bench | servo corner 3.9 Hz tt, 48 Hz ff_hot (loop): spread open |
| R4 VREF undecoupled | 7.5 pF cmim on VREF; 2 pF on VH and VL (added after the link run showed 35 mV moves) | link prints the largest move of VREF, VH, VL in the frame | 3.1, 3.2, 2.9 mV (link, tt) |
| R5 step bench tone | shared fixture benches/rfscale.inc, DET held, ratio measured in the same deck | link, step and tail print the scale; step prints the unscaled step too | scale 1.008 (tt); the unscaled step's part of the step run read RFMV at t = 0 and failed, which voids that run (pending: step) |
| R6 reset of the trigger's state | PRESET forces the comparator state (REF = VH) and DOUT low | quiet, run B: supply at vdd with the state node started high; the planted fault is not built yet (pending) | see README table (quiet) |
| R7 reset released before the supply settled | level sense + delay; PRESET shorts the servo, OTA feedback and M1's gate resistor, S2 puts TRIG at VREF | quiet run A from a 10 ms ramp; link from a 10 us ramp | tt: released 3.1 ms after a 10 us ramp, 7.4 ms into the 10 ms ramp (VDD 0.89 V then); ss_cold never released (open) |
| R8 trim switches at ss_cold | PMOS switches 5/0.13 gated by the code pins | ladder code bench in the design work (drop across each closed switch 8–11 uV at 2 nA, all corners = R_on 4–5.5 kohm < 7.5 kohm); drift at ss_cold has no value yet | see failures.md; pending ladder-code-bench |
| R9 test mux leakage | single long-L PMOS switches, S2 0.15/0.3 | DC run in the design work, TEST = 0, ATB pins at 0 and VDD: <= 21 pA into VREF at ff_hot; run-mode vs test-mode threshold bench not built (pending) | 21 pA at ff_hot (work run) |
| R10 M1 gate noise | gate resistor (3 gate-tied NMOS pairs, ~18 Gohm) with 20 pF | noise bench prints each block's share | 27 C chain run: det 98 % of the power; at 70 C no value (dead .op) |
| R11 servo RC corner | 3 servo units with 40 pF to VDD | loop bench (servo_pm) | 109.7 deg, crossover 3.9 Hz (tt) |
| R12 step and noise together | — | README table: step and noise side by side | 182 mV vs 5.8 mV rms at 27 C |
| R13 tail after a long burst (doc/design_review.rst) | TRIG restore and servo corners ~100x below the OTA's | tail bench, project row tail_toggles | see README table (tail) |
| R14 one VPR for all resistors (doc/design_review.rst) | no shared VPR: each unit's gate from its own middle node | loop bench corners | as R3 |
| R15 DOUT load (doc/design_review.rst) | 200 fF stated; static CMOS output buffer | link swing with 200 fF on DOUT | 100.0 % (tt) |
