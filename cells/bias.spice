* bias.spice: current reference and power-on reset of pondwake (hand-written)
* Drawn: layout/core.py writes build/layout/bias.gds from this netlist; the
* estimated wire loads stay for the benches, which simulate this schematic
* (the extracted bias stalled the solver at a joint of R_B, signoff/pending:
* layout-core-bias), and are stripped for LVS (make layout).
*
* Ports: VDD VSS IDET IOTA ITRIG VH PORB PRESET
*
* Core: subthreshold beta-multiplier, NMOS 1:K = 1:8 (bulk at VSS), R_B in the
*  K leg: I*R_B = UT*ln(K*I1/I2), no slope factor n. R_B = 72 units of the
*  ladder's rhigh unit (w=0.5u l=231.5u, 0.75 Mohm typ) = 54 Mohm, I = 1.0 nA
*  at tt; I_LAD*R_H = 2*UT*ln8*R_H/R_B, rhigh corner and TC cancel.
*  PMOS mirror in sub-units of I/9; the M1 leg gets 8.6/9 of the diode leg.
*  startup.sp (10 us / 10 ms ramps): V(RB)/(UT ln8) = 0.987/0.987 tt,
*  1.010/1.009 ss_cold, 1.017/1.017 ff_hot; start-up leg 0.0015 % tt,
*  0.00003 % ss_cold, 0.14 % ff_hot of I.
* Own current after release (bidd.sp, outputs excluded): 2.2 nA tt, 1.4 nA
*  ss_cold, 7.1 nA ff_hot (core 2 I plus leakage; the rest is the copies).
* Start-up: MST injects into N1 while Z is low. Z has a DC path to VSS (MZL),
*  so "start-up on, mirror off" is no DC state: with the mirror off, Z sits
*  at VSS and MST conducts (R19).
* Power-on reset (Y high = reset):
*  - level: leg 3 x MDL (PMOS diodes) + R_X (192 units = 2.67 R_B) from VDD,
*    on while PORB is low (MSEP). MXM mirrors 1/3 of it onto W against MWS
*    (~I). W rises once the leg carries ~3 I, i.e. VDD > VSG(MDL) + 3*I*R_X,
*    3*I*R_X = 8*UT*ln8 (PTAT, rhigh corner cancels) against the VSG, which
*    falls from ss 0 C to ff 70 C.
*  - delay: while W is low, WB holds D at the foot F; once W is high, 2 subs
*    charge CD and MRD holds Y until D nears VDD.
*  - Z low (core off or starting): MRZ holds Y.
*  - supply-drop sense (never cut, pA): M follows VDD up through MMC and holds
*    on CM; when VDD falls below M by a PMOS threshold, MDD lifts Y from M's
*    charge. PORB then falls, the level leg is on again and holds Y (MRW)
*    until VDD is back above the level; then the delay runs again (R20).
*  - Y -> XA -> XB (internal, no outside load) with regeneration MFB; PORB
*    from XB (pull-up only once PRESET is low), PRESET from XA through 12 Mohm
*    onto 0.15 pF (edges of ~6-12 us).
* por.sp (10 ms ramp): level 0.78 V tt, 0.84 ss_cold, 0.86 ff_hot, 0.86
*  ff_70_lowv, 0.87 ss_0_bcs; delay after the level 1.6-4.1 ms; release
*  after a 10 us ramp at 3.5 ms tt, 5.6 ss_cold, 2.6 ff_hot.
*
* 8 ladder units in series: the building block of R_B, R_X and the resistors
* of GS and PRESET (one unit-string, repeated as instances)
.subckt bias_r8 A B VSS
XR0 A n1 VSS rhigh w=0.5u l=231.5u
XR1 n1 n2 VSS rhigh w=0.5u l=231.5u
XR2 n2 n3 VSS rhigh w=0.5u l=231.5u
XR3 n3 n4 VSS rhigh w=0.5u l=231.5u
XR4 n4 n5 VSS rhigh w=0.5u l=231.5u
XR5 n5 n6 VSS rhigh w=0.5u l=231.5u
XR6 n6 n7 VSS rhigh w=0.5u l=231.5u
XR7 n7 B VSS rhigh w=0.5u l=231.5u
* estimated wire loads (schematic only)
CW_n1 n1 VSS 1f
CW_n2 n2 VSS 1f
CW_n3 n3 VSS 1f
CW_n4 n4 VSS 1f
CW_n5 n5 VSS 1f
CW_n6 n6 VSS 1f
CW_n7 n7 VSS 1f
.ends bias_r8

.subckt bias VDD VSS IDET IOTA ITRIG VH PORB PRESET
*
* ================= core =================
* M1 (diode) and M2 (8 x M1) 0.5/20: VGS at I = 0.11 V tt, 0.16 ss_cold,
* 0.06 ff_hot (.op runs), above the VGS=0 leakage of the unit at ff 70 C
XM1 G G VSS VSS sg13_lv_nmos w=0.5u l=20u
XM2_0 D2 G RB VSS sg13_lv_nmos w=0.5u l=20u
XM2_1 D2 G RB VSS sg13_lv_nmos w=0.5u l=20u
XM2_2 D2 G RB VSS sg13_lv_nmos w=0.5u l=20u
XM2_3 D2 G RB VSS sg13_lv_nmos w=0.5u l=20u
XM2_4 D2 G RB VSS sg13_lv_nmos w=0.5u l=20u
XM2_5 D2 G RB VSS sg13_lv_nmos w=0.5u l=20u
XM2_6 D2 G RB VSS sg13_lv_nmos w=0.5u l=20u
XM2_7 D2 G RB VSS sg13_lv_nmos w=0.5u l=20u
* NMOS cascodes 0.15/20: MCR (diode N1->G) over M1, MC2 (8 x MCR, gate N1)
* over M2; MC2's source sits UT*ln8 above G, so VDS(M2) = V(G) = VDS(M1)
XMCR N1 N1 G VSS sg13_lv_nmos w=0.15u l=20u
XMC2_0 VP N1 D2 VSS sg13_lv_nmos w=0.15u l=20u
XMC2_1 VP N1 D2 VSS sg13_lv_nmos w=0.15u l=20u
XMC2_2 VP N1 D2 VSS sg13_lv_nmos w=0.15u l=20u
XMC2_3 VP N1 D2 VSS sg13_lv_nmos w=0.15u l=20u
XMC2_4 VP N1 D2 VSS sg13_lv_nmos w=0.15u l=20u
XMC2_5 VP N1 D2 VSS sg13_lv_nmos w=0.15u l=20u
XMC2_6 VP N1 D2 VSS sg13_lv_nmos w=0.15u l=20u
XMC2_7 VP N1 D2 VSS sg13_lv_nmos w=0.15u l=20u
* R_B: 9 strings of 8 units = 72 units, 54 Mohm typ
XRB0 RB RB1 VSS bias_r8
XRB1 RB1 RB2 VSS bias_r8
XRB2 RB2 RB3 VSS bias_r8
XRB3 RB3 RB4 VSS bias_r8
XRB4 RB4 RB5 VSS bias_r8
XRB5 RB5 RB6 VSS bias_r8
XRB6 RB6 RB7 VSS bias_r8
XRB7 RB7 RB8 VSS bias_r8
XRB8 RB8 VSS VSS bias_r8
* capacitance on the nA core nodes: 0.34 pF on G (plus the M1/M2 gates,
* ~0.6 pF), 37 fF on N1
XCG G VSS cap_cmim w=15u l=15u
XCN1 N1 VSS cap_cmim w=5u l=5u
* GS: G through 8 units (6 Mohm) onto 0.15 pF, the gate of MWS (whose drain
* W switches); gates only, so GS = G at DC
XRGS G GS VSS bias_r8
XCGS GS VSS cap_cmim w=10u l=10u
*
* ================= PMOS mirror (gates VP) =================
* sub-unit I/9: main w=0.15u l=120u (source VDD) under a cascode w=0.5u
* l=10u, gate also VP (self-cascode, S_c/S_a = 40: the main's VSD ~ UT*ln41).
* L = 120 um raises VSG (0.34 tt, 0.43 ss_cold, 0.23 ff_hot at I/9), which
* keeps the diode composite's cascode in saturation at ff_hot; with L = 60 um
* and 1u/20u cascodes V(RB)/(UT ln8) was 1.08 at ff_hot (var.py runs).
* A copy of n subs is one main and one cascode of n times the width.
* diode leg: 9 subs into VP
XMPA_D XD VP VDD VDD sg13_lv_pmos w=1.35u l=120u
XMPC_D VP VP XD VDD sg13_lv_pmos w=4.5u l=10u
* M1 leg: 8.6 subs into N1 (8 subs: 0.958 tt, 0.978 ss_cold, 0.997 ff_hot)
XMPA_L1 XL1 VP VDD VDD sg13_lv_pmos w=1.290u l=120u
XMPC_L1 N1 VP XL1 VDD sg13_lv_pmos w=4.300u l=10u
* IDET, IOTA, ITRIG: 10.1 subs each (I). VP collects the gate current of
* ~1500 um2 of PMOS gates (~0.1 nA at tt, .op): it flows down MC2/M2, so the
* diode leg's PMOS carries I less that current and a 9-sub copy gave 0.89 I
* (tt) .. 0.84 I (ff_hot) into the bidd.sp load; 10.1 subs restore ~I
XMPA_DET XDET VP VDD VDD sg13_lv_pmos w=1.51u l=120u
XMPC_DET IDET VP XDET VDD sg13_lv_pmos w=5.04u l=10u
XMPA_OTA XOTA VP VDD VDD sg13_lv_pmos w=1.51u l=120u
XMPC_OTA IOTA VP XOTA VDD sg13_lv_pmos w=5.04u l=10u
XMPA_TRG XTRG VP VDD VDD sg13_lv_pmos w=1.51u l=120u
XMPC_TRG ITRIG VP XTRG VDD sg13_lv_pmos w=5.04u l=10u
* VH: 20.1 subs (I_LAD ~ 2 I, same correction)
XMPA_LAD XLAD VP VDD VDD sg13_lv_pmos w=3.02u l=120u
XMPC_LAD VH VP XLAD VDD sg13_lv_pmos w=10.08u l=10u
*
* ================= start-up =================
* Z: 2 subs onto CZ 0.34 pF; MST 0.15/20 into N1 while Z is low (VSG up to
* VDD), off at VSG ~ 0 once Z is at VDD
XMPA_Z Z VP VDD VDD sg13_lv_pmos w=0.3u l=120u
XCZ Z VSS cap_cmim w=15u l=15u
XMST N1 Z VDD VDD sg13_lv_pmos w=0.15u l=20u
* Z's DC path: PMOS 0.15/20 at VSG = 0 from Z to VSS (~2.7 pA at ff 70 C)
XMZL VSS Z Z Z sg13_lv_pmos w=0.15u l=20u
* Z: Gohm node. Budget at ff 70 C: MZL ~2.7 pA, MST/MRZ gates (PMOS at VSG
* ~ 0, no tunnelling), junctions (pA) against 2 subs = 0.4 nA: Z stays within
* a few mV of VDD
*
* ================= power-on reset =================
* --- level leg, on while PORB is low. MSEP 0.15/4: off-leakage ~0.1 nA at
* ff 70 C (a 1u/0.5u switch leaked ~1 nA into the cut leg), drop ~mV at the
* leg's 3-10 nA. MDL as three 0.15/20 devices so that MXM (one more) takes
* exactly 1/3 (one 0.45u device against 0.15u gave 1/5: narrow-width effect)
XMSEP VL PORB VDD VDD sg13_lv_pmos w=0.15u l=4u
XMDL0 A A VL VDD sg13_lv_pmos w=0.15u l=20u
XMDL1 A A VL VDD sg13_lv_pmos w=0.15u l=20u
XMDL2 A A VL VDD sg13_lv_pmos w=0.15u l=20u
* R_X: 24 strings of 8 units = 192 units, 144 Mohm typ
XRX0 A RX1 VSS bias_r8
XRX1 RX1 RX2 VSS bias_r8
XRX2 RX2 RX3 VSS bias_r8
XRX3 RX3 RX4 VSS bias_r8
XRX4 RX4 RX5 VSS bias_r8
XRX5 RX5 RX6 VSS bias_r8
XRX6 RX6 RX7 VSS bias_r8
XRX7 RX7 RX8 VSS bias_r8
XRX8 RX8 RX9 VSS bias_r8
XRX9 RX9 RX10 VSS bias_r8
XRX10 RX10 RX11 VSS bias_r8
XRX11 RX11 RX12 VSS bias_r8
XRX12 RX12 RX13 VSS bias_r8
XRX13 RX13 RX14 VSS bias_r8
XRX14 RX14 RX15 VSS bias_r8
XRX15 RX15 RX16 VSS bias_r8
XRX16 RX16 RX17 VSS bias_r8
XRX17 RX17 RX18 VSS bias_r8
XRX18 RX18 RX19 VSS bias_r8
XRX19 RX19 RX20 VSS bias_r8
XRX20 RX20 RX21 VSS bias_r8
XRX21 RX21 RX22 VSS bias_r8
XRX22 RX22 RX23 VSS bias_r8
XRX23 RX23 VSS VSS bias_r8
* comparator W: MXM (1/3 of the leg) against MWS (= M1, ~I, gate GS)
XMXM W A VL VDD sg13_lv_pmos w=0.15u l=20u
XMWS W GS VSS VSS sg13_lv_nmos w=0.5u l=20u
XCW W VSS cap_cmim w=3u l=3u
* W after release: held at VSS by MWS. Budget at ff 70 C: MXM with the leg cut
* (MSEP off) < 0.1 nA, junctions pA, against ~2 nA
*
* --- reset pull-ups on Y. MRZ while Z is low; MRW while W is low and PORB is
* low (MRWS). 0.15/2: a few nA when on at 0.5 V; at VSG of a few mV (off,
* ff 70 C) ~40 pA each
XMRZ Y Z VDD VDD sg13_lv_pmos w=0.15u l=2u
XMRWS RW PORB VDD VDD sg13_lv_pmos w=0.15u l=4u
XMRW Y W RW VDD sg13_lv_pmos w=0.15u l=2u
* --- delay: D held at the foot F by MDQ while WB is high (W low); then 2
* subs charge CD (3 x 6.3 pF, each under the kit's largest MIM of 5625 um2);
* MRD holds Y until D nears VDD. WB = W inverted by
* MWBP (enabled while PORB is low) against MWBN (sink from GD).
* CD sets the hold after the level: the detector's gate filter (79 pF on VG,
* charged by I_DET alone) needs ~20 ms at tt, ~40 ms at ss_cold and ~10 ms
* at ff_hot to settle, and its time, like this delay, scales as C/I: 19 pF
* (0.8 pF gave 2.2 ms at tt, 4.1 ms at ss_cold) holds ~2x that at every corner
XMPA_DL D VP VDD VDD sg13_lv_pmos w=0.3u l=120u
XCD1 D VSS cap_cmim w=65u l=65u
XCD2 D VSS cap_cmim w=65u l=65u
XCD3 D VSS cap_cmim w=65u l=65u
XMWBS WS PORB VDD VDD sg13_lv_pmos w=0.15u l=4u
XMWBP WB W WS VDD sg13_lv_pmos w=0.15u l=2u
XMWBN WB GD VSS VSS sg13_lv_nmos w=0.15u l=20u
XMDQ D WB F VSS sg13_lv_nmos w=0.15u l=2u
* foot F: PMOS diode to VSS; MDQ off (WB low) sits at VGS = -V(F), so its
* leakage from D is pA at ff 70 C (an unfooted 0.15/2 NMOS leaks ~3 nA there)
XMDF VSS VSS F F sg13_lv_pmos w=0.15u l=2u
XMRD Y D VDD VDD sg13_lv_pmos w=0.15u l=2u
* D: Gohm node. Budget at ff 70 C: MDQ (footed) pA, MRD gate (PMOS, VSG ~ 0),
* junctions pA, against 0.4 nA
*
* --- supply-drop sense, never cut: MMC (PMOS diode, own well at M) keeps M a
* pA-level VSG below VDD (~0.04 V ff_hot .. 0.2 V ss_cold); CM 1 pF holds M
* when VDD drops; MDD (gate VDD, source and well at M) then lifts Y
XMMC M M VDD M sg13_lv_pmos w=0.15u l=2u
XCM M VSS cap_cmim w=26u l=26u
XMDD Y VDD M M sg13_lv_pmos w=1u l=20u
* M: Gohm node. Budget at ff 70 C: MDD at VSG ~ -0.04 V (~5 pA), n-well and
* junctions (pA). In a 1 ms dip M may droop 0.3 V before MDD stops: 0.27 nA
* allowed, so the hold has > 10x margin
*
* --- Y sink and WB sink: GD, an NMOS diode 0.15/20 fed by 1 sub, gates MDY
* and MWBN (I/9 at tt; leakage-level ~0.7 nA at ff 70 C). Their drains switch
* at the release, so they are kept off G: on G/GS the whole-macro power-up
* stalled at G at the release in 8 of 10 mismatch seeds (tt, trap)
XMPA_GD GD VP VDD VDD sg13_lv_pmos w=0.15u l=120u
XMGD GD GD VSS VSS sg13_lv_nmos w=0.15u l=20u
XMDY Y GD VSS VSS sg13_lv_nmos w=0.15u l=20u
XCY Y VSS cap_cmim w=10u l=10u
* Y after release: held at VSS by MDY. Budget at ff 70 C: MRZ, MRD (~40 pA
* each), MRW path (MRWS off, pA), MDD (~5 pA), MFB: < 0.1 nA against MDY
* ~0.7 nA
*
* --- internal chain: XA = not Y. NMOS 0.15/20: off-leakage 0.67 nA at ff
* 70 C while Y is low (its 3 um2 gate tunnels only while Y is high, in reset).
* PMOS 0.15/4: its gate sits at Y = 0 after release, VSG = VDD, and the
* first cut's 0.15/20 tunnelled ~0.1 nA into Y at tt, which lifted Y to
* 0.16 V against MDY and left 2.5 nA through this inverter (bidd.sp, tt);
* 0.15/1 cured that but stalled the ss_cold power-up at the release (gear)
* XB = not XA; 0.1 pF on each (edges ~1 us); XA starts low, XB high (reset)
XMAN XA Y VSS VSS sg13_lv_nmos w=0.15u l=20u
XMAP XA Y VDD VDD sg13_lv_pmos w=0.15u l=4u
XMBN XB XA VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XMBP XB XA VDD VDD sg13_lv_pmos w=0.15u l=4u
XCXA XA VSS cap_cmim w=8u l=8u
XCXB VDD XB cap_cmim w=8u l=8u
* MFB: once XB falls, pulls Y to ~|VTp| (source follower to VSS); it conducts
* only for Y > |VTp|, so it does not oppose MDD early in a dip
XMFB VSS XB Y VDD sg13_lv_pmos w=0.15u l=2u
* --- output drivers
* PORB pull-down: two 0.15/0.5 in series: 2.2 uA at 50 mV (tt; the det and
* ota pseudo-resistor followers push ~4.5 uA into PORB while PRESET is high),
* off-leakage 1.3 nA at ff 70 C (one 0.15/2: 3 nA off, 1.1 uA on)
XMCN1 PORB XB CN VSS sg13_lv_nmos w=0.15u l=0.5u
XMCN2 CN XB VSS VSS sg13_lv_nmos w=0.15u l=0.5u
* PORB pull-up only once XB and PRESET are low; 0.15/2 (their gates sit at
* 0 V after release: small gate area against tunnelling)
XMCP1 PBS XB VDD VDD sg13_lv_pmos w=0.15u l=2u
XMCP2 PORB PRESET PBS VDD sg13_lv_pmos w=0.15u l=2u
* PRESET: PR pulled down when XA rises, pulled up only once PORB is low; PR
* to PRESET through 16 units (12 Mohm) onto 0.15 pF (PRESET drives gates only)
XMDN PR XA VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XMDP1 PRS XA VDD VDD sg13_lv_pmos w=0.15u l=2u
XMDP2 PR PORB PRS VDD sg13_lv_pmos w=0.15u l=2u
XRPR0 PR PR1 VSS bias_r8
XRPR1 PR1 PRESET VSS bias_r8
XCPRE VDD PRESET cap_cmim w=10u l=10u
XCPORB PORB VSS cap_cmim w=6u l=6u
*
* estimated wire loads (schematic only)
CW_GD GD VSS 2f
CW_G G VSS 2f
CW_GS GS VSS 2f
CW_N1 N1 VSS 2f
CW_D2 D2 VSS 2f
CW_VP VP VSS 3f
CW_RB RB VSS 2f
CW_XD XD VSS 1f
CW_XL1 XL1 VSS 1f
CW_XDET XDET VSS 1f
CW_XOTA XOTA VSS 1f
CW_XTRG XTRG VSS 1f
CW_XLAD XLAD VSS 1f
CW_Z Z VSS 2f
CW_VL VL VSS 2f
CW_A A VSS 2f
CW_W W VSS 2f
CW_WS WS VSS 1f
CW_RW RW VSS 1f
CW_Y Y VSS 2f
CW_M M VSS 2f
CW_D D VSS 2f
CW_WB WB VSS 2f
CW_F F VSS 1f
CW_XA XA VSS 2f
CW_CN CN VSS 1f
CW_PR PR VSS 2f
CW_PR1 PR1 VSS 1f
CW_PBS PBS VSS 1f
CW_PRS PRS VSS 1f
CW_XB XB VSS 2f
CW_RB1 RB1 VSS 1f
CW_RB2 RB2 VSS 1f
CW_RB3 RB3 VSS 1f
CW_RB4 RB4 VSS 1f
CW_RB5 RB5 VSS 1f
CW_RB6 RB6 VSS 1f
CW_RB7 RB7 VSS 1f
CW_RB8 RB8 VSS 1f
CW_RX1 RX1 VSS 1f
CW_RX2 RX2 VSS 1f
CW_RX3 RX3 VSS 1f
CW_RX4 RX4 VSS 1f
CW_RX5 RX5 VSS 1f
CW_RX6 RX6 VSS 1f
CW_RX7 RX7 VSS 1f
CW_RX8 RX8 VSS 1f
CW_RX9 RX9 VSS 1f
CW_RX10 RX10 VSS 1f
CW_RX11 RX11 VSS 1f
CW_RX12 RX12 VSS 1f
CW_RX13 RX13 VSS 1f
CW_RX14 RX14 VSS 1f
CW_RX15 RX15 VSS 1f
CW_RX16 RX16 VSS 1f
CW_RX17 RX17 VSS 1f
CW_RX18 RX18 VSS 1f
CW_RX19 RX19 VSS 1f
CW_RX20 RX20 VSS 1f
CW_RX21 RX21 VSS 1f
CW_RX22 RX22 VSS 1f
CW_RX23 RX23 VSS 1f
.ends bias
