Design review: cases of the second reading of the plan
=======================================================

Three cases found by reading the plan and the specification, without
simulation. Each is entered here as it held for the plan, with what the
circuit now does about it and the run that shows it. The review table of all
findings is ``docs/review.md`` (these are R13-R15 there).

R13 - Cascaded high-pass corners pull TRIG over VH after a long burst
----------------------------------------------------------------------

Three first-order high-pass corners in cascade (the OTA's, the TRIG
restore's and the detector servo's) answer a long carrier step with an
undershoot of the opposite sign when the carrier ends: about the ratio of the
slower corners to the OTA's of the raw step. With the plan's 100 Hz (TRIG)
and 20 Hz (servo) against 300 Hz, that is 20-30 mV at TRIG some 2 ms after a
10 ms burst, past VH: DOUT would go high with no carrier and stay there. No
locked row looks there.

Built: TRIG restore and servo corners far below the OTA's, so the undershoot
is a few per cent of the raw step: the servo's closed-loop high-pass is
3.9 Hz and the TRIG restore 2.8 Hz at tt (loop bench, trig ac run), against
the OTA's 250-310 Hz. Shown by the project's row ``tail_toggles`` (bench
``tail``): a 10 ms burst of the scaled carrier, then 20 ms of silence; any
rising DOUT edge there fails, and the highest TRIG - VREF in the silence is
printed (``tail_mv``). In the CI run the bench did not finish within its 30
minutes at tt (10 ms of 2 MHz carrier on the whole macro), so the row has no
value yet; it stands in ``signoff/pending`` with ``tail-bench-time``. A long
Manchester message at 14 mV is not run yet.

R14 - One gate bias cannot serve pseudo-resistors that rest at different voltages
----------------------------------------------------------------------------------

A subthreshold pseudo-resistor's value depends exponentially on its gate
voltage against its own terminals. The servo's rests near VDD - VSG, M1's
gate resistor near one NMOS VGS above VSS, TRIG's at VREF: one VPR, however
referred, moves at least one of them by exp(240 mV / n UT) over the supply
range.

Built: no shared VPR. The OTA feedback, TRIG restore and detector servo
resistors are balanced PMOS pairs whose gate comes from an NMOS follower on
the pair's own middle node, so their gate-source voltage is a device VGS at a
fixed small current and follows the resistor's own rest voltage over supply
and temperature. M1's gate resistor is made of gate-tied NMOS pairs (VGS = 0,
no bias). Still open: the spread over process and temperature is wider than
2:1 (TRIG restore 0.11-7.7 Hz over the corners in the trigger's own bench;
servo 6 Hz tt and 58 Hz ff_hot in the detector's ac run), listed in
``signoff/pending``.

R15 - DOUT driven by a nanoamp stage, with no stated load
---------------------------------------------------------

A current-starved output stage of ~1 nA needs 240 us to swing 200 fF, the
routing load an integrator would expect on a full-swing output of a hard
macro; at 400 fF bits are lost.

Built: DOUT's maximum load is stated as 200 fF (cells/pondwake.spice,
cells/trig.spice). The trigger ends in a static CMOS buffer that is not
current-starved (gates at the rails, ~10 uA drive; 47-99 ns edges into
200 fF in the trigger's bench over the three corners). The link, idle, step,
tail and quiet benches load DOUT with 200 fF; link prints ``swing_pct``.
