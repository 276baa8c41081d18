* trig: AC coupling into TRIG, DC restore to VREF, hysteretic comparator (pondwake)
*
* AMP --Cc 0.3p-- TRIG --[3 balanced pseudo-resistor units, ~100 Gohm]-- VREF
* TRIG -> PMOS-pair comparator (vs REF), symmetrical output Y (1 = TRIG < REF)
*   -> S = NOR(Y, PRESET) (the comparator's own state), DOUT = S buffered.
* REF = VH while S = 0, VL while S = 1 (transmission gates; VH, VL and REF see
* only gates and switch channels, never a DC path).
* TRIG restore: target corner 1/(2 pi R (Cc+C_TRIG)) <= 5 Hz (.ac run: 2.8 Hz tt,
* 0.11 Hz ss_cold, 7.7 Hz ff_hot, not yet inside target); the units take their gate
* bias from NMOS followers whose gates sit on the units' own middle nodes, so
* nothing draws DC current from VREF or TRIG (only channel current of the
* pseudo-resistor itself, zero at rest).
* PRESET = 1: S = 0 (REF = VH), DOUT = 0. On release the state holds: TRIG =
* VREF is 20 mV below REF = VH. The restore units are not switched by PRESET:
* their channel charge dumped on TRIG at release moved it +70 mV (tt run);
* TRIG is put at VREF during PRESET by testmux. PORB is not used inside.
* DOUT: full-swing static CMOS, maximum load 200 fF.
* Current (tt, ITRIG = 1 nA): diode 1 + PMOS reference 0.26 + tail 0.52 +
* output mirrors ~0.8 + three follower sinks ~0.4 + gate leakage: ~3.9 nA at
* idle in the tt transient (with testmux), above the 2.5 nA plan.
*
* Ports: VDD VSS AMP TRIG VREF VH VL ITRIG PORB PRESET DOUT
.subckt trig VDD VSS AMP TRIG VREF VH VL ITRIG PORB PRESET DOUT
* input network (Cc, DC restore, the ITRIG diode) and comparator as two
* subcircuits, so the loop bench can load the OTA with the input network alone
Xin VDD VSS AMP TRIG VREF ITRIG trig_in
* PMOS reference ~0.25 nA (sink L x 10 of the ITRIG diode: subthreshold
* I ~ L^-0.6 here) for the tail and the output mirror
XMNR PBR ITRIG VSS VSS sg13_lv_nmos w=0.3u l=200u
XMPR PBR PBR VDD VDD sg13_lv_pmos w=0.3u l=20u
* comparator: PMOS pair (TRIG's gate sees ~0.3 V to its drain: little gate
* tunnelling into the 100 Gohm node; an NMOS pair's drain sits at VDD-0.25 V)
* tail 0.5 nA = 2 x reference
XMT1 TL PBR VDD VDD sg13_lv_pmos w=0.3u l=20u
XMT2 TL PBR VDD VDD sg13_lv_pmos w=0.3u l=20u
XM1 D1 TRIG TL TL sg13_lv_pmos w=0.3u l=1u
XM2 D2 REF TL TL sg13_lv_pmos w=0.3u l=1u
* symmetrical output, current-starved: Y = I(M1) - I(M2), so Y = 1 while
* TRIG < REF (idle). Both Y devices are mirror outputs that go to ~zero current
* on the losing side; a single NMOS common-source stage from a diode node could
* not turn off at ff_hot (the diode's VGS there is ~1 UT) and held Y at 0.2 V.
* Mirrors 0.3/100: at 0.3/20 the diodes sat at 13-20 mV at ff_hot, their
* (1-exp(-VDS/UT)) differed by 1.35x between D1 and D2, Y stopped at 0.85 V and
* the NOR gate drew 0.63 uA.
XMN1 D1 D1 VSS VSS sg13_lv_nmos w=0.3u l=100u
XMN2 D2 D2 VSS VSS sg13_lv_nmos w=0.3u l=100u
XMN4 P4 D1 VSS VSS sg13_lv_nmos w=0.3u l=100u
XMP4 P4 P4 VDD VDD sg13_lv_pmos w=0.3u l=10u
XMP5 Y P4 VDD VDD sg13_lv_pmos w=0.3u l=10u
XMN5 Y D2 VSS VSS sg13_lv_nmos w=0.3u l=100u
* static gates: NMOS 0.15/1.5, PMOS 0.3/1. An ON NMOS leaks through its gate
* oxide ~3e-10 A/um2 at 1.2 V (PSP igc): a 0.15/10 gate cost 0.5 nA at tt, a
* 0.15/4 buffer 0.27 nA. L = 1.5 um balances that against the off current
* (~28 pA tt, ~0.7 nA ff_hot per off NMOS).
* state S = NOR(Y, PRESET): S = 1 while TRIG > REF and PRESET = 0. S drives one
* gate only (SB). Known: at ff_hot Y reaches only ~0.82 V at idle and the NOR's
* PMOS then conducts ~0.8 uA (see the hand-back notes); a 0.5-1 nA starved
* pull-up here fixed that but slowed S (57 us at tt) and failed at ff_hot.
XMS1P SP Y VDD VDD sg13_lv_pmos w=0.3u l=1u
XMS2P S PRESET SP VDD sg13_lv_pmos w=0.3u l=1u
XMS1N S Y VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XMS2N S PRESET VSS VSS sg13_lv_nmos w=0.15u l=1.5u
* SB = not S
XMI2N SB S VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XMI2P SB S VDD VDD sg13_lv_pmos w=0.3u l=1u
* S2 = not SB (= S, full swing, drives the REF switches)
XMI3N S2 SB VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XMI3P S2 SB VDD VDD sg13_lv_pmos w=0.3u l=1u
* REF switches: VH while S = 0, VL while S = 1. Small (0.15/0.5): they only
* charge REF's few fF, and their channel charge lands on VH and VL at each
* switching (0.3/2 devices moved VH by 35 mV in the link run at tt, with VH
* and VL not yet decoupled)
XMTHN REF SB VH VSS sg13_lv_nmos w=0.15u l=0.5u
XMTHP REF S2 VH VDD sg13_lv_pmos w=0.15u l=0.5u
XMTLN REF S2 VL VSS sg13_lv_nmos w=0.15u l=0.5u
XMTLP REF SB VL VDD sg13_lv_pmos w=0.15u l=0.5u
* output buffer from SB, not current-starved (gates at the rails): ~10 uA drive,
* 200 fF edges well under 0.1 us
XMON DOUT SB VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XMOP DOUT SB VDD VDD sg13_lv_pmos w=0.3u l=1u
* estimated wire loads (schematic only)
CW_PBR PBR VSS 2f
CW_TL TL VSS 1f
CW_D1 D1 VSS 1f
CW_D2 D2 VSS 1f
CW_P4 P4 VSS 1f
CW_Y Y VSS 1f
CW_SP SP VSS 1f
CW_S2 S2 VSS 2f
CW_S S VSS 1f
CW_SB SB VSS 2f
CW_REF REF VSS 2f
.ends trig

* trig_in: the trigger's input network: Cc from AMP into TRIG, the DC restore
* to VREF, and the ITRIG diode whose gate voltage biases the restore units'
* sinks and the comparator.
* Ports: VDD VSS AMP TRIG VREF ITRIG
.subckt trig_in VDD VSS AMP TRIG VREF ITRIG
* coupling cap 0.3 pF (14.14 x 14.14 um); k = 0.96-0.99 in .ac runs
XCC AMP TRIG cap_cmim w=14.14u l=14.14u
* DC restore: 3 units, TRIG swing +-200 mV -> +-67 mV per unit
XMFD FD FD VDD VDD sg13_lv_pmos w=0.3u l=40u
Xu1 TRIG T1 FD VSS ITRIG trig_pru
Xu2 T1 T2 FD VSS ITRIG trig_pru
Xu3 T2 VREF FD VSS ITRIG trig_pru
* ITRIG diode 0.3/20 (narrow/long: higher VGS at ff_hot)
XMN0 ITRIG ITRIG VSS VSS sg13_lv_nmos w=0.3u l=20u
* estimated wire loads (schematic only)
CW_FD FD VSS 1f
CW_T1 T1 VSS 1f
CW_T2 T2 VSS 1f
.ends trig_in

* trig_pru: one balanced restore unit: PMOS pair back to back, common source S
* with its well, gate G = S - VGS of an NMOS follower (gate on S: no DC current
* from the signal nodes), follower drain at FD = VDD - |VGS_p| to keep its
* gate-drain tunnelling small. Long devices (0.3/30): forward current of a
* few pA per device, tens of Gohm per unit.
* Ports: A B FD VSS VBN
.subckt trig_pru A B FD VSS VBN
XMa A G S S sg13_lv_pmos w=0.3u l=30u
XMb B G S S sg13_lv_pmos w=0.3u l=30u
XMf FD S G VSS sg13_lv_nmos w=0.3u l=10u
XMs G VBN VSS VSS sg13_lv_nmos w=0.3u l=400u
* estimated wire loads (schematic only)
CW_S S VSS 1f
CW_G G VSS 1f
.ends trig_pru
