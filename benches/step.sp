* step: the detector step at the trigger input (step), with AMP's peak (R2)
*
* Whole macro from the state of a real power-up (benches/powerup.sp: 10 us
* ramp, uic, stopped 1.5 ms after the power-on reset releases; frame.py writes
* every node's voltage there into powerup.ic, and this frame's operating point
* holds each node at it), nominal codes, DOUT loaded by 200 fF. At T0, 10 us
* into the frame, the 2 MHz carrier, scaled to rf_mv at 868 MHz by the shared
* fixture benches/rfscale.inc (R5; frame_amp, run by benches/rfscale.sp), is
* on for 1.5 ms and then off for 3 ms. step_mv is the smaller of the TRIG
* pulse on carrier on (peak above TRIG's level at the on edge) and on carrier
* off (dip below its level at the off edge). 3 ms after the off edge the same
* run turns on the unscaled tone (rf_mv straight at 2 MHz, frame_rfv) for
* 1 ms and prints its on step as step_unscaled_mv (R5); the OTA's low corner
* (0.2-0.5 kHz) has settled by then, and each step is read against TRIG's
* level at its edge. The pulses peak 0.1-0.3 ms after their edges (model
* bench: 103-232 us over the corners); after 1.5 ms on, the on pulse is
* within ~10 % of its peak above rest at the off edge (the low corner's time
* constant is 0.6 ms at ss_cold), and its further decay can only deepen the
* dip on carrier off, so the smaller of the two steps is still read from
* rest. The carrier's periods set the frame's cost (tens of steps a period,
* against one a microsecond without it): 2.5 ms of carrier here, where 3 ms
* on and a 1.5 ms unscaled tone (4.5 ms) made this the longest frame of the
* sign-off. frame.py passes rf_mv, frame_amp, frame_rfv (V) and carrier_hz.
.include $ROOT/cells/pondwake.spice
* every node 1.5 ms after the reset's release (written by frame.py)
.include powerup.ic
.param T0=10e-6
.option method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-16 rshunt=1e15

Vdd VDD 0 {vdd}
XDUT VDD 0 RFIN DOUT VDD 0 0 0 VDD 0 0 0 0 ATB0 ATB1 pondwake
CL DOUT 0 200f
CA0 ATB0 0 5f
CA1 ATB1 0 5f
Venv ENV 0 PWL(0 0 {T0} 0 {T0+2e-6} 1 {T0+1.5e-3} 1 {T0+1.502e-3} 0)
Renv ENV 0 1Meg
* the unscaled tone's envelope, from 4.5 ms after the frame starts
Venvu ENVU 0 PWL(0 0 {T0+4.5e-3} 0 {T0+4.502e-3} 1)
Renvu ENVU 0 1Meg
Brf RFS 0 V = ({frame_amp} * v(env) + {frame_rfv} * v(envu)) * sin(6.283185307 * {carrier_hz} * time)
Rs RFS RFIN 50

.control
set num_threads=1
save v(xdut.trig) v(xdut.amp) v(vdd)
* the frame, T0 + 5.5 ms, from the operating point of the power-up's state;
* on edge at 10 us, off edge at 1.51 ms, frame's end 4.51 ms, unscaled tone
* from 4.51 ms to 5.51 ms
tran 1u 5.51m 0 1u
meas tran trig0 find v(xdut.trig) at=10u
meas tran trigon max v(xdut.trig) from=10u to=1.51m
meas tran trig1 find v(xdut.trig) at=1.51m
meas tran trigoff min v(xdut.trig) from=1.51m to=4.51m
meas tran amp0 find v(xdut.amp) at=10u
meas tran ampmax max v(xdut.amp) from=10u to=4.51m
meas tran ampmin min v(xdut.amp) from=10u to=4.51m
let son = 1000 * (trigon - trig0)
let soff = 1000 * (trig1 - trigoff)
let st = min(son, soff)
let apk = 1000 * max(ampmax - amp0, amp0 - ampmin)
echo "step_on_mv = $&son"
echo "step_off_mv = $&soff"
echo "step_mv = $&st"
echo "amp_peak_mv = $&apk"
meas tran trigu0 find v(xdut.trig) at=4.51m
meas tran trigu max v(xdut.trig) from=4.51m to=5.51m
let su = 1000 * (trigu - trigu0)
echo "step_unscaled_mv = $&su"
.endc
.end
