* trig: AC coupling into TRIG, DC restore to VREF, hysteretic comparator (pondwake)
*
* AMP --Cc 4.5 pF-- TRIG --[2 balanced PMOS restore units, 6.6-20 Gohm]-- VREF
* TRIG, REF -> PMOS pair -> symmetrical current-starved output Y (Y high while
*   TRIG < REF) -> Q (PMOS switch on Y, NMOS sink) -> QB (Schmitt) -> S = Q and not PRESET (the
*   comparator's own state) -> REF = VH while S = 0, VL while S = 1 (TGs) ->
*   DOUT = S through a static CMOS buffer (200 fF).
* PRESET = 1 forces S = 0 (REF = VH) and DOUT = 0 (R6); testmux puts TRIG at
* VREF meanwhile. PORB is not used inside.
*
* Runs below: the trigger's design runs (their decks are not kept in the
* project), corners tt, ss_cold, ff_hot and the crossing ff_70_lowv, ideal I_B
* sources, unless a project bench is named.
* - TRIG - VREF at rest, run mode, 0.6 s after a 0 V power-up with PRESET
*   held 10 ms (design runs): +0.1 mV ss_cold, -0.7 mV ff_hot, -0.7 mV
*   ff_70_lowv. The project's figure is the idle bench's trig_rest_mv (whole
*   macro, 800 ms power-up; README table).
* - restore alone (design runs): 14.4 Gohm tt, 20.0 ss_cold, 6.7 ff_hot, 6.6
*   ff_70_lowv (3.0:1); it saturates at +-5..+-18 pA beyond +-100 mV.
* - tau_TRIG (design runs, 10 mV AMP step): 22.9 ms at ff_hot.
* - trig_net bench (R3: trig_in under a pattern-shaped AMP, signoff sim
*   signoff/pondwake.toml trig_net): 1/e time after a held +-150 mV step 84 /
*   87 ms tt, 125 / 127 ms ss_cold, 34 / 46 ms ff_hot (positive / negative);
*   a long frame of +-150 mV pulses moves TRIG's mean 46-59 mV below VREF
*   (open: doc/failures.md, signoff/pending).
* - the comparator's timing through Cc: the link bench (DOUT's lag behind the
*   envelope, edge_margin_us); one DOUT edge per crossing.
* - supply current: the whole macro's is the idle bench's idd_na (the 1 nA
*   ITRIG flows in the diode here).
*
* Ports: VDD VSS AMP TRIG VREF VH VL ITRIG PORB PRESET DOUT
.subckt trig VDD VSS AMP TRIG VREF VH VL ITRIG PORB PRESET DOUT
* input network (Cc, DC restore, the ITRIG diode) as its own subcircuit: the
* loop and noise benches load the OTA with it alone
Xin VDD VSS AMP TRIG VREF ITRIG trig_in
*
* --- bias. Every NMOS mirror device is a 0.3/100 unit: at ff_hot a 0.3/100
* --- diode sits at only VGS ~ 86 mV at 1 nA (0.3/25 would sit at ~0 V, i.e.
* --- its own VGS = 0 leakage), and narrower (0.15) units carried more, not
* --- less (mirror run, ff_hot). Ratios by units in series or in parallel
* --- (exact in weak inversion), never by L.
* PBC: 4 units in series (I_B/8, from a unit of the ITRIG diode's 2) into one
* PMOS unit 0.3/20 (VSG 0.23 V at 1 nA ff_hot, 0.4 V ss_cold: saturated)
XMNBa PBC ITRIG nb1 VSS sg13_lv_nmos w=0.3u l=100u
XMNBb nb1 ITRIG nb2 VSS sg13_lv_nmos w=0.3u l=100u
XMNBc nb2 ITRIG nb3 VSS sg13_lv_nmos w=0.3u l=100u
XMNBd nb3 ITRIG VSS VSS sg13_lv_nmos w=0.3u l=100u
XMPB PBC PBC VDD VDD sg13_lv_pmos w=0.3u l=20u
* tail 3/4 I_B: six PMOS units (four gave 61 us on the down edge at ss_cold,
* delay run; six 45 us)
XMTa TL PBC VDD VDD sg13_lv_pmos w=0.3u l=20u
XMTb TL PBC VDD VDD sg13_lv_pmos w=0.3u l=20u
XMTc TL PBC VDD VDD sg13_lv_pmos w=0.3u l=20u
XMTd TL PBC VDD VDD sg13_lv_pmos w=0.3u l=20u
XMTe TL PBC VDD VDD sg13_lv_pmos w=0.3u l=20u
XMTf TL PBC VDD VDD sg13_lv_pmos w=0.3u l=20u
*
* --- input pair 0.5/10 (5 um2: sigma(dVt) 0.98 mV a device, 1.39 mV the
* --- pair). Input-referred offset budget (weak inversion, mismatch law of the
* --- kit): pair 1.39, NMOS mirrors D1->N4 and D2->N5 (0.3/100, 30 um2)
* --- 1.0 each, PMOS mirror P4->P5 (0.3/20) 1.27: 2.35 mV rss, against the
* --- 2.5 mV asked (R22); the trim bench's 30 mismatch samples print the
* --- untrimmed spread (untrimmed_hi, untrimmed_lo).
* TRIG's gate: its tunnelling is a leak on TRIG. The pair runs at VSG
* 0.06-0.3 V (weak inversion, long narrow device); at idle M1's drain D1 is the
* diode node. TRIG's leaks outside the restore at ff 70 C (rest_ff_hot, -0.68
* mV, against rdc_ff_hot, -0.33 mV): ~50 fA out of TRIG (0.35 mV).
XM1 D1 TRIG TL TL sg13_lv_pmos w=0.5u l=10u
XM2 D2 REF TL TL sg13_lv_pmos w=0.5u l=10u
* NMOS diodes and mirrors. At ff_hot the diodes sit at 45-75 mV (< 4 UT): the
* mirror gain then depends on the current, but equally on both sides, so at
* the trip point (I1 = I2) it cancels; away from it, Y still reaches a rail.
XMN1 D1 D1 VSS VSS sg13_lv_nmos w=0.3u l=100u
XMN2 D2 D2 VSS VSS sg13_lv_nmos w=0.3u l=100u
XMN4 P4 D1 VSS VSS sg13_lv_nmos w=0.3u l=100u
XMN5 Y D2 VSS VSS sg13_lv_nmos w=0.3u l=100u
XMP4 P4 P4 VDD VDD sg13_lv_pmos w=0.3u l=20u
XMP5 Y P4 VDD VDD sg13_lv_pmos w=0.3u l=20u
* Y = I(P5) - I(N5): a high-gain node that goes to a rail on either side of
* the trip point (idle: TRIG 20 mV below REF = VH, Y within ~30 mV of VDD).
* Y drives one small static inverter only (gate area 0.3 um2): in the first
* cut Y drove a NOR whose NMOS (0.15/1.5) tunnelled ~0.1 nA at ff_hot out of
* this starved node; Y stopped at VDD - 0.32 V and the NOR drew 0.14 uA (R25).
* Tried and dropped on the way (delay and trip runs): a PMOS clamp of Y's low
* level (shorter swing, faster down edge) lowered Y's gain, so the next stage
* needed a finite current from Y: +11 mV of trip-point shift at ff_hot in test
* mode and a mid-rail Q that made DOUT chatter (6-10 edges).
*
* --- Q: high while TRIG > REF. Y drives one PMOS gate only (MQ 0.3/1): at
* --- idle its VSG is ~30 mV (off leak ~60 pA at ff_hot against the sink's
* --- 0.9 nA) and its channel sits at VDD under a gate near VDD (no
* --- tunnelling out of Y). Sink: two NMOS units (I_B), static only while Q
* --- is high (tripped); one unit gave 52 us on the down edge at ss_cold. A static inverter on Y (NMOS 2 x 0.15/0.5) was
* --- tried: its gate tunnelling (~60 pA at ff_hot) loaded Y and moved the
* --- trip point by ~3 mV (trip run, ff_hot).
XMQ Q Y VDD VDD sg13_lv_pmos w=0.3u l=1u
* Y's low catch: NMOS 0.3/100 from VDD, gate on PBC (VDD - VSG of the PMOS
* diode): holds Y above PBC - VGS (0.48 V ss_cold, 0.74 tt, ~1 V ff_hot), so
* Y's way back to MQ's threshold is short (the down edge at ss_cold was 64 us
* before it, design runs).
* Near MQ's threshold its VGS is -0.08..-0.12 V: off (~13 pA at ff_hot).
XMYK VDD PBC Y VSS sg13_lv_nmos w=0.3u l=100u
XMQNa Q ITRIG VSS VSS sg13_lv_nmos w=0.3u l=100u
XMQNb Q ITRIG VSS VSS sg13_lv_nmos w=0.3u l=100u
*
* --- QB = not Q through a Schmitt trigger: Q moves at I_B/2 / 8 fF and crosses
* --- the next gate's threshold slowly; with a plain inverter here, the kick of
* --- REF's switching on the tail node flipped a mid-rail Q back and DOUT
* --- chattered (6-24 edges at ff_hot in test mode, trip runs). Feedback
* --- devices MQF (to VSS) and MQG (to VDD) give the hysteresis.
XMQBP1 qp Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XMQBP2 QB Q qp VDD sg13_lv_pmos w=0.15u l=0.5u
XMQF VSS QB qp VDD sg13_lv_pmos w=0.15u l=0.5u
XMQBN1 QB Q qn VSS sg13_lv_nmos w=0.15u l=0.5u
XMQBN2 qn Q VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XMQG VDD QB qn VSS sg13_lv_nmos w=0.15u l=0.5u
*
* --- static logic. NMOS as two 0.15/0.75 in series: the gate area of a
* --- 0.15/1.5 (on-state tunnelling ~3e-10 A/um2 at 1.2 V) with the stack's
* --- lower off current at VGS = 0. PMOS 0.3/1 (0.15/0.5 on Q, to keep Q's
* --- load small).
* S = NOR(QB, PRESET): the comparator's state, forced to 0 by PRESET
XMS1P SP QB VDD VDD sg13_lv_pmos w=0.3u l=1u
XMS2P S PRESET SP VDD sg13_lv_pmos w=0.3u l=1u
XMS1Na S QB ns1 VSS sg13_lv_nmos w=0.15u l=0.75u
XMS1Nb ns1 QB VSS VSS sg13_lv_nmos w=0.15u l=0.75u
XMS2Na S PRESET ns2 VSS sg13_lv_nmos w=0.15u l=0.75u
XMS2Nb ns2 PRESET VSS VSS sg13_lv_nmos w=0.15u l=0.75u
* SB = not S
XMI2P SB S VDD VDD sg13_lv_pmos w=0.3u l=1u
XMI2Na SB S ni2 VSS sg13_lv_nmos w=0.15u l=0.75u
XMI2Nb ni2 S VSS VSS sg13_lv_nmos w=0.15u l=0.75u
* S2 = not SB (= S, drives the REF switches)
XMI3P S2 SB VDD VDD sg13_lv_pmos w=0.3u l=1u
XMI3Na S2 SB ni3 VSS sg13_lv_nmos w=0.15u l=0.75u
XMI3Nb ni3 SB VSS VSS sg13_lv_nmos w=0.15u l=0.75u
* REF switches: VH while S = 0, VL while S = 1. Small TGs (0.15/0.5): they
* only charge REF and M2's gate; their channel charge lands on VH and VL.
XMTHN REF SB VH VSS sg13_lv_nmos w=0.15u l=0.5u
XMTHP REF S2 VH VDD sg13_lv_pmos w=0.15u l=0.5u
XMTLN REF S2 VL VSS sg13_lv_nmos w=0.15u l=0.5u
XMTLP REF SB VL VDD sg13_lv_pmos w=0.15u l=0.5u
* DOUT = not SB: full swing into 200 fF (delay runs: within 30 uV of the rails)
XMOP DOUT SB VDD VDD sg13_lv_pmos w=0.3u l=1u
XMONa DOUT SB no VSS sg13_lv_nmos w=0.15u l=0.75u
XMONb no SB VSS VSS sg13_lv_nmos w=0.15u l=0.75u
* estimated wire loads (schematic only). ITRIG: its run to the 12 NMOS unit
* gates of this block; the logic nodes 5 fF (gates and their wiring).
CW_ITRIG ITRIG VSS 20f
CW_NB1 nb1 VSS 1f
CW_NB2 nb2 VSS 1f
CW_NB3 nb3 VSS 1f
CW_PBC PBC VSS 2f
CW_TL TL VSS 1f
CW_D1 D1 VSS 1f
CW_D2 D2 VSS 1f
CW_P4 P4 VSS 1f
CW_Y Y VSS 1f
CW_Q Q VSS 2f
CW_QP qp VSS 1f
CW_QN qn VSS 1f
CW_QB QB VSS 5f
CW_SP SP VSS 1f
CW_S S VSS 5f
CW_NS1 ns1 VSS 1f
CW_NS2 ns2 VSS 1f
CW_SB SB VSS 5f
CW_NI2 ni2 VSS 1f
CW_S2 S2 VSS 5f
CW_NI3 ni3 VSS 1f
CW_REF REF VSS 2f
CW_NO no VSS 1f
.ends trig

* trig_in: the trigger's input network: Cc from AMP into TRIG, the DC restore
* to VREF, and the ITRIG diode whose gate voltage biases the restore units and
* the comparator.
*
* Restore: two balanced units in series, TRIG -u1- T1 -u2- VREF. Each unit is a
* back-to-back PMOS pair (common source S, its own well at S) whose gate G sits
* one PMOS VSG below S, made by an all-PMOS level shifter that follows S:
* Z = S + VSG(MF), W = Z - VSG(MD1) = S, G = W - VSG(MD2) = S - VSG(I2).
* MF, MD1, MD2 are equal and carry equal currents (I1 = 2 I2: MF takes I1 - I2,
* the diodes I2), so the pair's VSG is a PMOS VSG at I2 and its conductance
* tracks I_B/T: R_unit = 2 UT / I_s, I_s = I2 * (W/L)pair / (W/L)MD = I2/33.
* Runs (rdc_*, restore alone): R = 14.4 Gohm tt, 20.0 ss_cold, 6.7 ff_hot,
* 6.6 ff_70_lowv: 3.0:1, against 12:1 for an NMOS-follower bias (sg13_lv NMOS
* VGS at 0.2 nA is ~0 V at ff_hot: the first cut's follower had G above S there).
* The unit is odd-symmetric (I(-V) = -I(V)) and saturates at I_s beyond
* ~+-100 mV (+-5 pA tt .. +-18 pA ff_hot at +-200 mV). Saturation does not
* keep the mean: beyond ~100 mV the current no longer depends on the swing,
* so a few % between the signs (the shifter's lag on rising edges, its VSG
* with the level) moves TRIG's mean under a frame until one side leaves
* saturation (trig_net bench, R3 open).
* tau = R (Cc + C_TRIG): tau bench. Follower MF drains into FS, held at the
* units' S level (VDG ~ +10 mV: no gate-drain tunnelling into S, R16).
* Ports: VDD VSS AMP TRIG VREF ITRIG
.subckt trig_in VDD VSS AMP TRIG VREF ITRIG
* Cc 55 x 55 um cmim (4.5 pF typ, 4.1 pF at cap_bcs), top plate (PLUS) on
* TRIG, bottom plate (MINUS, the one with the substrate parasitic, not in
* the kit's model) on AMP. k = Cc/(Cc + C_TRIG) = 0.998 (tau runs);
* 50 x 50 um gave tau_TRIG = 19.4 ms at ff_hot (tau run), short of 20 ms.
XCC TRIG AMP cap_cmim w=55u l=55u
* ITRIG diode: 2 NMOS units 0.3/100 in parallel (VGS 0.16 V tt, 0.09 ff_hot,
* 0.22 ss_cold at 1 nA)
XMN0a ITRIG ITRIG VSS VSS sg13_lv_nmos w=0.3u l=100u
XMN0b ITRIG ITRIG VSS VSS sg13_lv_nmos w=0.3u l=100u
* PB: 4 units in series (I_B/8) into a PMOS unit 0.3/20
XMNPa PB ITRIG np1 VSS sg13_lv_nmos w=0.3u l=100u
XMNPb np1 ITRIG np2 VSS sg13_lv_nmos w=0.3u l=100u
XMNPc np2 ITRIG np3 VSS sg13_lv_nmos w=0.3u l=100u
XMNPd np3 ITRIG VSS VSS sg13_lv_nmos w=0.3u l=100u
XMPR PB PB VDD VDD sg13_lv_pmos w=0.3u l=20u
Xu1 TRIG T1 FS VDD VSS PB ITRIG G1 trig_pru
Xu2 T1 VREF FS VDD VSS PB ITRIG G2 trig_pru
* FS: takes the two followers' current (2 I2 = I_B/8) through two MD-size
* PMOS (the MD current density) from unit 2's gate: FS = G2 + VSG = S2 + ~10 mV
XMCLa VSS G2 FS FS sg13_lv_pmos w=0.5u l=2u
XMCLb VSS G2 FS FS sg13_lv_pmos w=0.5u l=2u
* Leakage budget at ff 70 C (Gohm nodes). TRIG: restore 6.7 Gohm, i.e.
* 0.15 pA per mV; TRIG's own leaks (comparator gate, testmux S2's NMOS edge,
* unit 1's drain edge) and the network's give -0.68 mV in rest_ff_hot; the
* network alone (rdc_ff_hot) has its zero-current point at -0.33 mV (~49 fA
* net). T1 (~3.4 Gohm to
* VREF): two PMOS drains at their own well's potential (0 V junction bias), the
* pair gates' tunnelling (VSG ~0.1 V at ff_hot): part of the 48 fA. MID is in
* testmux.
* estimated wire loads (schematic only)
CW_PB PB VSS 2f
CW_NP1 np1 VSS 1f
CW_NP2 np2 VSS 1f
CW_NP3 np3 VSS 1f
CW_FS FS VSS 2f
CW_T1 T1 VSS 1f
CW_G1 G1 VSS 1f
CW_G2 G2 VSS 1f
.ends trig_in

* trig_pru: one balanced restore unit between A and B (see trig_in).
* S: floating, ~R_unit/2 to A and to B; leak at ff 70 C: MF's gate (PMOS 1 um2,
* channel VSG_MD above it) and the pair's gate edges, tens of fA (rdc run),
* and the well (n-well of MA/MB at S) to substrate, not in the kit's model,
* a 10 x 12 um well at 0.4 V reverse: estimated fA.
* G, Z, W: driven (1/gm of MD, ~0.2-0.6 Gohm at I2 = 60-110 pA); their
* leaks (pA at most) only move the pair's VSG by < 1 mV.
* Ports: A B FS VDD VSS PB NB G
.subckt trig_pru A B FS VDD VSS PB NB G
* the pair: 0.3/10 (W/L 1/33 of MD)
XMa A G S S sg13_lv_pmos w=0.3u l=10u
XMb B G S S sg13_lv_pmos w=0.3u l=10u
* follower, gate on S, drain on FS (~S): I1 - I2 = I_B/16
XMf FS S Z Z sg13_lv_pmos w=0.5u l=2u
* I1 = I_B/8: one PMOS unit of PB
XMi Z PB VDD VDD sg13_lv_pmos w=0.3u l=20u
* the level shifter's diodes, each in its own well
XMd1 W W Z Z sg13_lv_pmos w=0.5u l=2u
XMd2 G G W W sg13_lv_pmos w=0.5u l=2u
* I2 = I_B/16: 8 NMOS units in series from a unit of the ITRIG diode (I_B/2)
XMs1 G NB n1 VSS sg13_lv_nmos w=0.3u l=100u
XMs2 n1 NB n2 VSS sg13_lv_nmos w=0.3u l=100u
XMs3 n2 NB n3 VSS sg13_lv_nmos w=0.3u l=100u
XMs4 n3 NB n4 VSS sg13_lv_nmos w=0.3u l=100u
XMs5 n4 NB n5 VSS sg13_lv_nmos w=0.3u l=100u
XMs6 n5 NB n6 VSS sg13_lv_nmos w=0.3u l=100u
XMs7 n6 NB n7 VSS sg13_lv_nmos w=0.3u l=100u
XMs8 n7 NB VSS VSS sg13_lv_nmos w=0.3u l=100u
* estimated wire loads (schematic only)
CW_S S VSS 5f
CW_Z Z VSS 1f
CW_W W VSS 1f
CW_N1 n1 VSS 1f
CW_N2 n2 VSS 1f
CW_N3 n3 VSS 1f
CW_N4 n4 VSS 1f
CW_N5 n5 VSS 1f
CW_N6 n6 VSS 1f
CW_N7 n7 VSS 1f
.ends trig_pru
