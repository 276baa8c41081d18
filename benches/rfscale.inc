* rfscale.inc: the fixture that scales the 2 MHz bench carrier to an 868 MHz
* tone (design review R5). Two copies of bias + det, each on its own supply,
* each with DET held by a voltage source at VDD - 0.3 V (about the servoed
* DET level), so the rectified current increase flows into the hold source:
*  - copy 8: 868 MHz from a 50 ohm source through the lumped L-match
*    (series C, shunt L of Q = 20 at RFIN; the L is also RFIN's DC return);
*  - copy 2: 2 MHz from a 50 ohm source straight into RFIN (DC return
*    through the source).
* rfscale.ctl measures each copy's rectified current per RFIN amplitude
* squared, k = dI / v^2, and sets scale = sqrt(k868 / k2M): the 2 MHz
* amplitude that gives the same rectified current as rf_mv at 868 MHz is
* rf_mv * scale.
* Parameters: mainon (0 while the fixture runs: the DUT is unpowered, the
* fixture powered; 1 for the main run: the fixture is unpowered), f8on and
* f2on (which tone is on), a868 and a2m (source amplitudes, V).
* L-match for RFIN about 2 Mohm || 40 fF: C series 8 fF, L 0.6 uH; the
* amplitude reached at RFIN is measured, not assumed.
.param f8on=1 f2on=0 a868=1.5m a2m=10m lmatch=0.6u cmatch=8f
VDDF8 VDDF8 0 {vdd*(1-mainon)}
XF8bias VDDF8 0 F8IDET F8IOTA F8ITRIG F8VH F8PORB F8PRESET bias
XF8det VDDF8 0 F8RFIN F8IDET F8PORB F8PRESET F8DET det
* the other bias outputs loaded like the receiving blocks' diodes and the ladder
XF8lo F8IOTA F8IOTA 0 0 sg13_lv_nmos w=1u l=10u
XF8lt F8ITRIG F8ITRIG 0 0 sg13_lv_nmos w=1u l=10u
RF8lad F8VH 0 250Meg
Vhold8 F8DET 0 {vdd-0.3}
V868 F8S 0 dc 0 sin(0 {a868*f8on} 868e6)
R868 F8S F8M 50
C868 F8M F8RFIN {cmatch}
L868 F8RFIN 0 {lmatch}
RQ868 F8RFIN 0 {20*6.2832*868e6*lmatch}

VDDF2 VDDF2 0 {vdd*(1-mainon)}
XF2bias VDDF2 0 F2IDET F2IOTA F2ITRIG F2VH F2PORB F2PRESET bias
XF2det VDDF2 0 F2RFIN F2IDET F2PORB F2PRESET F2DET det
XF2lo F2IOTA F2IOTA 0 0 sg13_lv_nmos w=1u l=10u
XF2lt F2ITRIG F2ITRIG 0 0 sg13_lv_nmos w=1u l=10u
RF2lad F2VH 0 250Meg
Vhold2 F2DET 0 {vdd-0.3}
V2M F2S 0 dc 0 sin(0 {a2m*f2on} 2e6)
R2M F2S F2RFIN 50
