* tail: no output edge after a long burst ends (project row tail_toggles)
*
* Three high-pass corners in cascade (OTA, TRIG network, detector servo) swing
* TRIG back past its rest after a long step; if that tail crosses VH, DOUT goes
* high with no carrier. Whole macro from a real power-up (10 us ramp, uic),
* nominal codes, DOUT loaded by 200 fF; 1.5 ms after the reset releases a
* 200 kHz carrier, scaled to rf_mv at 868 MHz by benches/rfscale.inc (the
* fixture measures the rectified current at 200 kHz too), is on for 10 ms,
* then 20 ms of silence. The carrier is 200 kHz, not the link's 2 MHz, so
* that 10 ms of it fit in CI (at 2 MHz the bench ran past 30 minutes): M1's
* gate stays RF-grounded (20 pF: 40 kohm at 200 kHz against M1's ~3 Mohm
* 1/gm) and DET's pole (>= 2 kHz) takes the ripple 100x down, so only the
* envelope reaches the OTA, as at 2 MHz. tail_post.py counts rising DOUT edges from
* 100 us after the carrier ends; this deck prints the highest TRIG - VREF in
* the silence after the off pulse (tail_mv, from 2 ms after the off edge).
.include $ROOT/cells/pondwake.spice
.include $ROOT/benches/rfscale.inc
.param mainon=1 T0=6e-3 amp2m=0
.option method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-16 rshunt=1e15

Vrfmv RFMV 0 {rf_mv*1e-3}
Rrfmv RFMV 0 1Meg
Vdd VDD 0 PWL(0 0 10u {vdd*mainon})
XDUT VDD 0 RFIN DOUT VDD 0 0 0 VDD 0 0 0 0 ATB0 ATB1 pondwake
CL DOUT 0 200f
CA0 ATB0 0 5f
CA1 ATB1 0 5f
Venv ENV 0 PWL(0 0 {T0} 0 {T0+2e-6} 1 {T0+10e-3} 1 {T0+10.002e-3} 0)
Renv ENV 0 1Meg
Brf RFS 0 V = {amp2m} * v(env) * sin(6.283185307 * {fc} * time)
Rs RFS RFIN 50

.control
set num_threads=1
set fcarrier = 200e3
source $ROOT/benches/rfscale.ctl
alterparam mainon=1
alterparam amp2m=0
reset
save v(xdut.porb) v(vdd)
* the carrier-free power-up in backward Euler (the next reset restores
* trap for the frame): trap stopped at the bias core gate G in the ramp
* or at the release at ff_hot (failures.md)
option method=gear maxord=1
tran 10u 250m uic
meas tran tpor when v(xdut.porb)=0.6 rise=1
let t0 = tpor + 1.5e-3
set t0s = "$&t0"
let toff = t0 + 10e-3
let tq = toff + 2e-3
set tqs = "$&tq"
let tend = t0 + 30e-3
set tends = "$&tend"
let tc = toff + 100e-6
set tcs = "$&tc"
alterparam T0 = $t0s
alterparam amp2m = $amp2m
reset
save v(dout) v(xdut.trig) v(xdut.vref) v(vdd)
tran 0.25u $tends 0 1u uic
let vtr = v(xdut.trig) - v(xdut.vref)
meas tran tailmax max vtr from=$tqs to=$tends
meas tran vddv find v(vdd) at=$tends
let tm = 1000 * tailmax
echo "tail_mv = $&tm"
echo "t_from = $tcs" > tail_params.txt
echo "vdd = $&vddv" >> tail_params.txt
linearize v(dout)
wrdata tail_dout.txt v(dout)
.endc
.end
