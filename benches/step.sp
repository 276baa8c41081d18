* step: the detector step at the trigger input (step), with AMP's peak (R2)
*
* Whole macro from a real power-up (10 us ramp, uic), nominal codes, DOUT loaded
* by 200 fF. 1.5 ms after the power-on reset releases, the 2 MHz carrier, scaled
* to rf_mv at 868 MHz by the shared fixture benches/rfscale.inc (R5), is on for
* 3 ms and then off for 3 ms. step_mv is the smaller of the TRIG pulse on
* carrier on (peak above TRIG's level at the on edge) and on carrier off (dip
* below its level at the off edge). 3 ms after the off edge the same run turns
* on the unscaled tone (rf_mv straight at 2 MHz) for 1.5 ms and prints its on
* step as step_unscaled_mv (R5); the OTA's low corner (0.2-0.5 kHz) has
* settled by then, and each step is read against TRIG's level at its edge.
.include $ROOT/cells/pondwake.spice
.include $ROOT/benches/rfscale.inc
.param mainon=1 T0=6e-3 amp2m=0 ampu=0
.option method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-16 rshunt=1e15

Vrfmv RFMV 0 {rf_mv*1e-3}
Rrfmv RFMV 0 1Meg
Vdd VDD 0 PWL(0 0 10u {vdd*mainon})
XDUT VDD 0 RFIN DOUT VDD 0 0 0 VDD 0 0 0 0 ATB0 ATB1 pondwake
CL DOUT 0 200f
CA0 ATB0 0 5f
CA1 ATB1 0 5f
Venv ENV 0 PWL(0 0 {T0} 0 {T0+2e-6} 1 {T0+3e-3} 1 {T0+3.002e-3} 0)
Renv ENV 0 1Meg
* the unscaled tone's envelope, from 6 ms after the frame starts
Venvu ENVU 0 PWL(0 0 {T0+6e-3} 0 {T0+6.002e-3} 1)
Renvu ENVU 0 1Meg
Brf RFS 0 V = ({amp2m} * v(env) + {ampu} * v(envu)) * sin(6.283185307 * {fc} * time)
Rs RFS RFIN 50

.control
set num_threads=1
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
let toff = t0 + 3e-3
set toffs = "$&toff"
let tend = t0 + 6e-3
set tends = "$&tend"
let tu0 = t0 + 6e-3
set tu0s = "$&tu0"
let tu = t0 + 7.5e-3
set tus = "$&tu"
* the unscaled tone: rf_mv straight at 2 MHz, from the fixture's reading of RFMV
set ampu = "$rfvs"
alterparam T0 = $t0s
alterparam amp2m = $amp2m
alterparam ampu = $ampu
reset
save v(xdut.trig) v(xdut.amp) v(vdd)
tran 1u $tus 0 1u uic
meas tran trig0 find v(xdut.trig) at=$t0s
meas tran trigon max v(xdut.trig) from=$t0s to=$toffs
meas tran trig1 find v(xdut.trig) at=$toffs
meas tran trigoff min v(xdut.trig) from=$toffs to=$tends
meas tran amp0 find v(xdut.amp) at=$t0s
meas tran ampmax max v(xdut.amp) from=$t0s to=$tends
meas tran ampmin min v(xdut.amp) from=$t0s to=$tends
let son = 1000 * (trigon - trig0)
let soff = 1000 * (trig1 - trigoff)
let st = min(son, soff)
let apk = 1000 * max(ampmax - amp0, amp0 - ampmin)
echo "step_on_mv = $&son"
echo "step_off_mv = $&soff"
echo "step_mv = $&st"
echo "amp_peak_mv = $&apk"
meas tran trigu0 find v(xdut.trig) at=$tu0s
meas tran trigu max v(xdut.trig) from=$tu0s to=$tus
let su = 1000 * (trigu - trigu0)
echo "step_unscaled_mv = $&su"
.endc
.end
