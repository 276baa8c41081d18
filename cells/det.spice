* det: source-driven common-gate detector (pondwake)
*
* M1 (7 units NMOS 0.3/2, source RFIN, bulk VSS, drain DET, ~10 nA at tt)
* rectifies the RF at its source: with the bulk at VSS its current rises by
* v^2/(4 UT^2) of its bias (3.7 % for 10 mV at 27 C). Its drain DET is loaded
* by a PMOS current source MP whose gate PG is servoed from DET through a
* pseudo-resistor (det_servo) and held by a cmim to VDD: at DC the load is
* diode-connected and DET = VDD - VSG; above the servo corner it is a current
* source and DET swings dI * R_DET, R_DET ~ ro(M1) (PMOS VA is 20-80 V here,
* NMOS 0.3/2 ~3 V), so dV_DET ~ 0.037 * VA(M1) ~ 0.1 V: independent of I.
* M1's gate VG1 comes from the IDET diode (one M1 unit, 1 nA) through a
* pseudo-resistor with a 20 pF cmim to VSS: it grounds VG1 at RF and filters
* the diode's shot noise, which M1 would otherwise copy x10 into DET (R10).
*
* Pseudo-resistors:
* - M1 gate: 3 balanced pairs of NMOS 0.15/20 with each gate on its own outer
*   terminal (VGS = 0 at rest): ~3 Gohm a device at tt (11 pA at VGS = 0),
*   ~18 Gohm in all, 0.4 Hz with 20 pF at tt; at ff_hot the devices leak
*   40x more (420 pA) and the corner rises to ~15 Hz, still 20x below the band.
* - servo: det_pru units as in ota_pru (balanced PMOS pair, wells at its
*   middle node S, gate from an NMOS follower on S, so VSG of the pair is an
*   NMOS VGS at a fixed sink current and tracks process and temperature),
*   with long PMOS (0.15/20) for ~0.1 Tohm a unit.
* PRESET (power-up): the servo units' gates are pulled to PORB (0 V then), so
*   the load is diode-connected at once; an NMOS switch (gate PRESET) shorts
*   M1's gate resistor, so VG1 follows the diode at once. On release both open
*   with DET and VG1 at their operating points.
*
* Ports: VDD VSS RFIN IDET PORB PRESET DET
* Split for the loop bench: det_core (M1, gate bias, load; PG port) and
* det_servo (the servo pseudo-resistor between DET and PG).

* ---------------------------------------------------------------------------
* one servo pseudo-resistor unit: A - pair - B, gate from a follower on S
.subckt det_pru A B VDD VSS VBS PRESET PORB
XMa A G S S sg13_lv_pmos w=0.15u l=20u
XMb B G S S sg13_lv_pmos w=0.15u l=20u
* follower: G = S - VGS_n; drain at VDD (VDG ~ 0.3 V: little tunnelling)
XMf VDD S G VSS sg13_lv_nmos w=0.3u l=10u
* sink ~25-50 pA from the IDET diode (0.15/40 against its 0.3/2)
XMs G VBS VSS VSS sg13_lv_nmos w=0.15u l=40u
* PRESET: G to PORB (0 V while PRESET = 1); off, PORB = VDD and VGS < 0
XMr G PRESET PORB VSS sg13_lv_nmos w=0.3u l=4u
* estimated wire loads (schematic only)
CW_S S VSS 1f
CW_G G VSS 1f
.ends det_pru

* ---------------------------------------------------------------------------
* servo pseudo-resistor between DET and PG (VBS: sink bias, the IDET node)
.subckt det_servo VDD VSS DET PG VBS PRESET PORB
Xu1 DET N1 VDD VSS VBS PRESET PORB det_pru
Xu2 N1 N2 VDD VSS VBS PRESET PORB det_pru
Xu3 N2 PG VDD VSS VBS PRESET PORB det_pru
* estimated wire loads (schematic only)
CW_N1 N1 VSS 1f
CW_N2 N2 VSS 1f
.ends det_servo

* ---------------------------------------------------------------------------
.subckt det_core VDD VSS RFIN IDET PORB PRESET DET PG
* IDET diode: one M1 unit, fed 1 nA by the bias block
XMD IDET IDET VSS VSS sg13_lv_nmos w=0.3u l=2u
* M1: 7 repeated units (10 nA at tt: with its drain at DET, DIBL and the
* gate offset make each unit carry ~1.5x the diode's 1 nA) (equal W: a wide device's narrow-width Vth differs)
XM1_0 DET VG1 RFIN VSS sg13_lv_nmos w=0.3u l=2u
XM1_1 DET VG1 RFIN VSS sg13_lv_nmos w=0.3u l=2u
XM1_2 DET VG1 RFIN VSS sg13_lv_nmos w=0.3u l=2u
XM1_3 DET VG1 RFIN VSS sg13_lv_nmos w=0.3u l=2u
XM1_4 DET VG1 RFIN VSS sg13_lv_nmos w=0.3u l=2u
XM1_5 DET VG1 RFIN VSS sg13_lv_nmos w=0.3u l=2u
XM1_6 DET VG1 RFIN VSS sg13_lv_nmos w=0.3u l=2u
* M1 gate resistor: 3 balanced pairs, gates on their outer terminals
XG1A IDET IDET g1 VSS sg13_lv_nmos w=0.15u l=20u
XG1B VG1A VG1A g1 VSS sg13_lv_nmos w=0.15u l=20u
XG2A VG1A VG1A g2 VSS sg13_lv_nmos w=0.15u l=20u
XG2B VG1B VG1B g2 VSS sg13_lv_nmos w=0.15u l=20u
XG3A VG1B VG1B g3 VSS sg13_lv_nmos w=0.15u l=20u
XG3B VG1 VG1 g3 VSS sg13_lv_nmos w=0.15u l=20u
* RF ground and filter of M1's gate: 20 pF
XCG VG1 VSS cap_cmim w=115u l=115u
* PRESET: short the gate resistor while the supply comes up
XSG IDET PRESET VG1 VSS sg13_lv_nmos w=0.3u l=1u
* PMOS load: W/L 1/4, VSG ~0.3 V at 10 nA; long L keeps its VA >> M1's
XMP DET PG VDD VDD sg13_lv_pmos w=1u l=4u
* servo hold cap PG to VDD: 2 x 20 pF. The servo's loop gain gm_P*R_DET ~ 70
* lifts its RC corner to the high-pass corner: 3 units x ~0.1 Tohm with 40 pF
* give ~5 Hz (R11, and the tail after a long burst). More units instead of
* more C left the operating point ambiguous: the units saturate at a few pA,
* below the gate leakage into PG, and PG could rest at VDD with the load off.
XCP1 PG VDD cap_cmim w=115u l=115u
XCP2 PG VDD cap_cmim w=115u l=115u
* estimated wire loads (schematic only)
CW_VG1 VG1 VSS 2f
CW_VG1A VG1A VSS 1f
CW_VG1B VG1B VSS 1f
CW_g1 g1 VSS 1f
CW_g2 g2 VSS 1f
CW_g3 g3 VSS 1f
CW_PG PG VSS 2f
.ends det_core

* ---------------------------------------------------------------------------
.subckt det VDD VSS RFIN IDET PORB PRESET DET
Xcore VDD VSS RFIN IDET PORB PRESET DET PG det_core
Xservo VDD VSS DET PG IDET PRESET PORB det_servo
.ends det
