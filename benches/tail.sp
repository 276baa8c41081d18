* tail: no output edge after a long burst ends (project row tail_toggles)
*
* Three high-pass corners in cascade (OTA, TRIG network, detector servo) swing
* TRIG back past its rest after a long step; if that tail crosses VH, DOUT goes
* high with no carrier. Whole macro from the state of a real power-up
* (benches/powerup.sp: 10 us ramp, uic, stopped 1.5 ms after the power-on
* reset releases; frame.py writes every node's voltage there into powerup.ic,
* and this frame's operating point holds each node at it), nominal codes,
* DOUT loaded by 200 fF; at T0, 10 us into the frame, a 200 kHz carrier,
* scaled to rf_mv at 868 MHz by benches/rfscale.inc (frame_amp: the
* fixture deck benches/rfscale.sp measures the rectified current at 200 kHz
* too), is
* on for 10 ms, then 20 ms of silence. The carrier is 200 kHz, not the link's 2 MHz, so
* that 10 ms of it fit in CI (at 2 MHz the bench ran past 30 minutes): M1's
* gate stays RF-grounded (20 pF: 40 kohm at 200 kHz against M1's ~3 Mohm
* 1/gm) and DET's pole (>= 2 kHz) takes the ripple 100x down, so only the
* envelope reaches the OTA, as at 2 MHz. tail_post.py counts rising DOUT edges from
* 100 us after the carrier ends; this deck prints the highest TRIG - VREF in
* the silence after the off pulse (tail_mv, from 2 ms after the off edge).
* frame.py passes rf_mv, frame_amp (V) and carrier_hz.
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
Venv ENV 0 PWL(0 0 {T0} 0 {T0+2e-6} 1 {T0+10e-3} 1 {T0+10.002e-3} 0)
Renv ENV 0 1Meg
Brf RFS 0 V = {frame_amp} * v(env) * sin(6.283185307 * {carrier_hz} * time)
Rs RFS RFIN 50

.control
set num_threads=1
save v(dout) v(xdut.trig) v(xdut.vref) v(vdd)
* the frame, T0 + 30 ms, from the operating point of the power-up's state;
* the carrier ends at 10.01 ms, tail_mv from 12.01 ms, DOUT's edges counted
* from 10.11 ms
tran 0.25u 30.01m 0 1u
let vtr = v(xdut.trig) - v(xdut.vref)
meas tran tailmax max vtr from=12.01m to=30.01m
meas tran vddv find v(vdd) at=30.01m
let tm = 1000 * tailmax
echo "tail_mv = $&tm"
echo "t_from = 10.11e-3" > tail_params.txt
echo "vdd = $&vddv" >> tail_params.txt
linearize v(dout)
wrdata tail_dout.txt v(dout)
.endc
.end
