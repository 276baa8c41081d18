* rfscale.inc: the fixture that scales the 2 MHz bench carrier to an 868 MHz
* tone (design review R5). A copy of det on its own supply, fed 1 nA at IDET
* (the scale is a ratio of two rectified currents of one detector, which the
* bias level hardly moves), powered up like the macro: its PRESET is high for
* the first 3 ms, so M1's gate and the servo settle through their shorted
* pseudo-resistors (an .op of this fixture did not converge, and its
* fallback left M1 nearly off). DET is held by a voltage source at VDD - 0.3 V (about the servoed
* DET level), so the rectified current increase flows into the hold source:
*  - f8on = 1: 868 MHz from a 50 ohm source through the lumped L-match
*    (series C, shunt L of Q = 20 at RFIN; the L is also RFIN's DC return);
*  - f2on = 1: 2 MHz from a 50 ohm source straight into RFIN; the match's L
*    is then 1 kH (open at 2 MHz, still the DC return).
* The tone starts at 4 ms and is measured after its first 150 ns (868 MHz)
* or 4 us (fc); the rectified current is the change of the hold current
* from its average over the 0.5 ms before the tone.
* rfscale.ctl measures the rectified current per RFIN amplitude
* squared, k = dI / v^2, and sets scale = sqrt(k868 / k2M): the amplitude
* at fc that gives the same rectified current as rf_mv at 868 MHz is
* rf_mv * scale.
* Parameters: mainon (0 while the fixture runs: the DUT is unpowered, the
* fixture powered; 1 for the main run: the fixture is unpowered), f8on and
* f2on (which tone is on), a868 and a2m (source amplitudes, V).
* L-match: C series 8 fF, L 0.6 uH (not tuned to RFIN: the amplitude reached
* at RFIN is measured, not assumed, and the source set to reach ~10 mV).
.param f8on=1 f2on=0 a868=40m a2m=10m lmatch=0.6u cmatch=8f fc=2e6
VDDF VDDF 0 PWL(0 0 10u {vdd*(1-mainon)})
IF VDDF FIDET 1n
VFP FPORB 0 PWL(0 0 3m 0 3.01m {vdd*(1-mainon)})
VFR FPRESET 0 PWL(0 0 10u {vdd*(1-mainon)} 3m {vdd*(1-mainon)} 3.01m 0)
XFdet VDDF 0 FRFIN FIDET FPORB FPRESET FDET det
Vhold FDET 0 PWL(0 0 10u {(vdd-0.3)*(1-mainon)})
V868 F8S 0 dc 0 sin(0 {a868*f8on*(1-mainon)} 868e6 4m)
R868 F8S F8M 50
C868 F8M FRFIN {cmatch}
L868 FRFIN 0 {f8on > 0.5 ? lmatch : 1e3}
RQ868 FRFIN 0 {20*6.2832*868e6*lmatch}
V2M F2S 0 dc 0 sin(0 {a2m*f2on*(1-mainon)} {fc} 4m)
R2M F2S FRFIN {f2on > 0.5 ? 50 : 1e12}
* a breakpoint where the tone starts (the step control then follows the sine;
* a train of breakpoints through the tone made the step ten times finer)
VFBP FBP 0 PULSE(0 1 4m 1n 1n 1n 1 1)
RFBP FBP 0 1k
