* det: source-driven common-gate detector (pondwake)
*
* M1 (source RFIN, bulk VSS, subthreshold) rectifies the RF at its source:
* dI/I = v^2/(4 UT^2). Its drain DET is loaded by a PMOS current source whose
* gate PG is servoed from DET through a pseudo-resistor (PR) and held by a cmim
* to VDD, so at DC the load is diode-connected and DET = VDD - VSG; above the
* servo corner the load is a current source and DET swings dI * R_DET.
* M1's gate VG1 comes from the IDET diode (same L, W ratio) through a second PR
* with a cmim to VSS (corner < 1 Hz: filters the diode's and the bias line's
* shot noise, grounds VG1 at RF).
* PR gate biases from replicas fed by copies of I_DET, each replica's source at
* its PR's rest voltage (servo PR: X = VDD - VSG of a load replica; gate PR:
* the IDET diode itself).
* PRESET / PORB: the PR gate-bias nodes are pulled to their conducting rail
* (VBP to VSS, VBN to VDD) by PMOS switches that are off by >= 0.5 V of VGS
* when open (no switch across the high resistances).
*
* Status (first cut, benches run at tt, ss_cold, ff_hot DC; tt/ss_cold AC;
* tt step): works at tt and ss_cold in DC; fails at ff_hot (thin-oxide gate
* leakage into PG and VG1, ~1-2 pA/um2 at 70 C, is far above what a
* 0.1 Tohm servo PR can return; the replicas' VGS floor at ff_hot). R_DET is
* ~1 Gohm (DET pole 0.6-0.75 kHz) and DET jumps at PRESET release: not final.
*
* Ports: VDD VSS RFIN IDET PORB PRESET DET
* Split for the loop bench: det_core (M1, gate bias, load, replicas; PG port)
* and det_servo (the servo PR between DET and PG, gate VBP).

* ---------------------------------------------------------------------------
* servo pseudo-resistor: 4 balanced back-to-back units of 2 PMOS (W/L
* 0.15/4 each (small gate area: PR gate leakage), sources joined at the unit's middle), 8 devices in series:
* DET's designed swing (<= 110 mV) is < 14 mV a device. Bulk VDD like the
* replica MRP. R ~ n*8*L/W-ratio / I_rep: ~ 0.1-0.3 Tohm (see replica).
.subckt det_servo VDD VSS DET PG VBP
XS1A s1 VBP DET VDD sg13_lv_pmos w=0.15u l=4u
XS1B s1 VBP n1  VDD sg13_lv_pmos w=0.15u l=4u
XS2A s2 VBP n1  VDD sg13_lv_pmos w=0.15u l=4u
XS2B s2 VBP n2  VDD sg13_lv_pmos w=0.15u l=4u
XS3A s3 VBP n2  VDD sg13_lv_pmos w=0.15u l=4u
XS3B s3 VBP n3  VDD sg13_lv_pmos w=0.15u l=4u
XS4A s4 VBP n3  VDD sg13_lv_pmos w=0.15u l=4u
XS4B s4 VBP PG  VDD sg13_lv_pmos w=0.15u l=4u
* estimated wire loads (schematic only)
CW_s1 s1 VSS 1f
CW_n1 n1 VSS 1f
CW_s2 s2 VSS 1f
CW_n2 n2 VSS 1f
CW_s3 s3 VSS 1f
CW_n3 n3 VSS 1f
CW_s4 s4 VSS 1f
.ends det_servo

* ---------------------------------------------------------------------------
.subckt det_core VDD VSS RFIN IDET PORB PRESET DET PG VBP
* --- M1 and its gate bias
* IDET diode: 0.15/20 so VGS >= 4 UT at 1 nA even at ff_hot (the diode then
* saturates like M1); it also takes the gate replica's current (~0.1 nA)
XMD  IDET IDET VSS VSS sg13_lv_nmos w=0.15u l=20u
* M1: 10 units of the diode's 0.15/20 in parallel (narrow-width Vth shift
* matches only for equal W): ~10 nA from the diode's ~1 nA
XM1_0 DET VG1 RFIN VSS sg13_lv_nmos w=0.15u l=20u
XM1_1 DET VG1 RFIN VSS sg13_lv_nmos w=0.15u l=20u
XM1_2 DET VG1 RFIN VSS sg13_lv_nmos w=0.15u l=20u
XM1_3 DET VG1 RFIN VSS sg13_lv_nmos w=0.15u l=20u
XM1_4 DET VG1 RFIN VSS sg13_lv_nmos w=0.15u l=20u
XM1_5 DET VG1 RFIN VSS sg13_lv_nmos w=0.15u l=20u
XM1_6 DET VG1 RFIN VSS sg13_lv_nmos w=0.15u l=20u
XM1_7 DET VG1 RFIN VSS sg13_lv_nmos w=0.15u l=20u
XM1_8 DET VG1 RFIN VSS sg13_lv_nmos w=0.15u l=20u
XM1_9 DET VG1 RFIN VSS sg13_lv_nmos w=0.15u l=20u
* gate PR IDET -> VG1: one balanced unit of 2 NMOS 0.6/2 (~1-2 Gohm): M1's
* gate leakage (~1 fA/um of W x10 units at tt, ~20x at ff_hot) flows through it,
* so it is kept low; the corner is set with the large cmim
XG1A g1 VBN IDET VSS sg13_lv_nmos w=0.6u l=2u
XG1B g1 VBN VG1  VSS sg13_lv_nmos w=0.6u l=2u
* VG1 cmim 20 pF: RF ground; corner with the gate PR ~5-10 Hz (leakage-bound)
XCG  VG1 VSS cap_cmim w=115u l=115u

* --- PMOS load and its gate decoupling
* load 0.5/4: small gate area, its gate leakage (2 pA/um2 at ff_hot) lands on PG
XMP  DET PG VDD VDD sg13_lv_pmos w=0.5u l=4u
* PG cmim to VDD 20 pF: with the servo PR, f_RC ~ 0.03 Hz
XCP  PG VDD cap_cmim w=115u l=115u

* --- copies of I_DET (NMOS sinks gated by IDET, at the diode's density)
* servo replica sink: 0.15/100 as 5 x 0.15/20 in series -> ~0.2 nA
XK1  VBP IDET k1 VSS sg13_lv_nmos w=0.15u l=20u
XK2  k1  IDET k2 VSS sg13_lv_nmos w=0.15u l=20u
XK3  k2  IDET k3 VSS sg13_lv_nmos w=0.15u l=20u
XK4  k3  IDET k4 VSS sg13_lv_nmos w=0.15u l=20u
XK5  k4  IDET VSS VSS sg13_lv_nmos w=0.15u l=20u

* --- servo PR replica: PX = load at its density (3 x 0.15/20 in series, W/L
* 1/50 of 0.5/4 at 1/50 of the current): X ~ DET's rest; MRP (PR device type,
* L 4) diode from X at the PR's density sets VBP
XPX1 X  X xm VDD sg13_lv_pmos w=0.15u l=20u
XPX2 xm X xm2 VDD sg13_lv_pmos w=0.15u l=20u
XPX3 xm2 X VDD VDD sg13_lv_pmos w=0.15u l=20u
XRP1 VBP VBP X VDD sg13_lv_pmos w=9.5u l=4u
XRP2 VBP VBP X VDD sg13_lv_pmos w=9.5u l=4u
XRP3 VBP VBP X VDD sg13_lv_pmos w=9.5u l=4u
XRP4 VBP VBP X VDD sg13_lv_pmos w=9.5u l=4u

* --- gate PR replica: copy of PX's current (same stack, gate X) through an
* isolation PMOS (off while PRESET) into A; MR (PR device type) from A to
* the IDET diode carries what the level shifter's sink leaves; the shifter
* (PMOS diode A -> VBN, sink from IDET) lets VBN sit below IDET (needed at
* ff_hot) while MR stays saturated
XQ1  qm X qm2 VDD sg13_lv_pmos w=0.15u l=20u
XQ3  qm2 X VDD VDD sg13_lv_pmos w=0.15u l=20u
XQ2  qo X qm  VDD sg13_lv_pmos w=0.15u l=20u
XQI  A PRESET qo VDD sg13_lv_pmos w=0.3u l=1u
XMR1 A VBN IDET VSS sg13_lv_nmos w=4.5u l=20u
XMR2 A VBN IDET VSS sg13_lv_nmos w=4.5u l=20u
XLS  VBN VBN A VDD sg13_lv_pmos w=0.15u l=20u
* shifter sink 8 x 0.15/20 in series (~0.12 nA, under the 0.2 nA copy)
XKL1 VBN IDET kl1 VSS sg13_lv_nmos w=0.15u l=20u
XKL2 kl1 IDET kl2 VSS sg13_lv_nmos w=0.15u l=20u
XKL3 kl2 IDET kl3 VSS sg13_lv_nmos w=0.15u l=20u
XKL4 kl3 IDET kl4 VSS sg13_lv_nmos w=0.15u l=20u
XKL5 kl4 IDET kl5 VSS sg13_lv_nmos w=0.15u l=20u
XKL6 kl5 IDET kl6 VSS sg13_lv_nmos w=0.15u l=20u
XKL7 kl6 IDET kl7 VSS sg13_lv_nmos w=0.15u l=20u
XKL8 kl7 IDET VSS VSS sg13_lv_nmos w=0.15u l=20u

* --- PRESET: conducting rails for the PR gate biases
XSWP VBP PORB VSS VDD sg13_lv_pmos w=0.3u l=2u
XSWN VBN PORB VDD VDD sg13_lv_pmos w=0.3u l=2u

* estimated wire loads (schematic only)
CW_VG1 VG1 VSS 2f
CW_PG PG VSS 2f
CW_VBP VBP VSS 2f
CW_VBN VBN VSS 2f
CW_X X VSS 1f
CW_A A VSS 1f
CW_xm xm VSS 1f
CW_xm2 xm2 VSS 1f
CW_qm qm VSS 1f
CW_qm2 qm2 VSS 1f
CW_qo qo VSS 1f
CW_k1 k1 VSS 1f
CW_k2 k2 VSS 1f
CW_k3 k3 VSS 1f
CW_k4 k4 VSS 1f
CW_kl1 kl1 VSS 1f
CW_kl2 kl2 VSS 1f
CW_kl3 kl3 VSS 1f
CW_kl4 kl4 VSS 1f
CW_kl5 kl5 VSS 1f
CW_kl6 kl6 VSS 1f
CW_kl7 kl7 VSS 1f
CW_g1 g1 VSS 1f
.ends det_core

* ---------------------------------------------------------------------------
.subckt det VDD VSS RFIN IDET PORB PRESET DET
Xcore  VDD VSS RFIN IDET PORB PRESET DET PG VBP det_core
Xservo VDD VSS DET PG VBP det_servo
.ends det
