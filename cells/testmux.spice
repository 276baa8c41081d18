* testmux: analog test access of the trigger (pondwake)
*
* ATB0 -S0a- M0 -S0b- VREF          read VREF on ATB0 (TEST = 1); S0a, S0b TGs
* ATB1 -S1a- M1 -S1b- MID -S2- TRIG  force TRIG from ATB1 (TEST = 1); S1a, S1b TGs
*                     MID -S3- VREF  MID held at VREF while TEST = 0
* S2 also closes while PRESET = 1, so TRIG starts at VREF after power-up.
*
* The transmission gates' NMOS halves are kept off by design: with TEST = 0
* the inner nodes M0, M1 are pulled to VDD, so S0b's and S1b's NMOS halves
* see VGS = -VREF (~ -0.4..-0.57 V) whatever the ATB pins do; the outer
* halves S0a, S1a then leak only from the pull-ups into the pins. The PMOS
* halves are 0.15/10 (VSG = 0 off-current ~1 pA at ff_hot). The NMOS halves'
* on-state gate tunnelling, in TEST = 1, lands on M0 and VREF: long halves
* 0.15/10 put 1.8 nA into VREF at ff_hot (mux run), 0.15/0.3 ~21 pA each
* (57.6 pA into VREF in all, testmux_mode bench); S0's are 0.15/0.13, 0.66 pA
* each. S1's stay 0.15/0.3: their gate current lands on ATB1, M1 and MID,
* which the tester drives in test mode.
* S2 is a transmission gate: NMOS gate at VSS when open, at VDD when closed;
* the PMOS half's gate GP one PMOS diode below VDD when open, at VSS when
* closed: TRIG sees no gate at VDD in run mode. A PMOS half with its gate at
* VDD over TRIG put 0.26-0.45 pA into TRIG at ff_hot (s2 run), 2-3 mV across
* the restore; at GP ~1.12 V it puts 0.14 pA in and the NMOS takes 0.045 pA
* out (TRIG rests +0.56 mV from VREF at ff_hot, idle bench; failures.md).
* Closed, the NMOS passes VREF and the trim range (VREF +-60 mV, <= 0.63 V)
* with VGS >= 0.45 V at ss_cold 1.08 V, the PMOS half up to the rail: with
* ATB1 at VDD in test mode TRIG then reaches VDD and the restore carries up
* to 2.5 nA into VREF (ss_cold, testmux_mode bench; not a trim state).
* S3 is a PMOS (gate TEST): on at VSG = VREF in run mode; in TEST = 1 with
* ATB1 at VDD it sees VSG = 0 and leaks ~11 pA into VREF (0.3/8).
*
* Leakage (testmux_mode bench, ff_hot, the ladder at code 8/8, VREF ~0.43 V):
*   TEST = 0, ATB0/ATB1 at 0 V or VDD: 1.7 pA into VREF, 0.13 pA into TRIG;
*   TEST = 1, ATB0 read out, ATB1 at VREF's reading or 0 V: 12.7 pA into
*   VREF, ATB1 at VDD: 18.3 pA (S3 at VSG = 0 adds ~5 pA). tt 2.7 pA,
*   ss_cold 5.6 pA at most (testmux_mode at each corner).
* Gohm node MID (TEST = 0): held by S3 (R_on ~0.1-1 Gohm); leaks at ff 70 C:
*   S1b's PMOS from M1 = VDD (~1-3 pA), S2's NMOS edge (fA): MID - VREF < 10 uV.
* Static current: the control gates' and pull-ups' leakage and gate
*   tunnelling (0.5 nA at tt; 12-16 nA at ff_hot with S0 at 0.15/0.3, most
*   of it the S0a/S1a NMOS halves from the VDD pull-ups into ATB pins held at
*   0 V; S0a's share falls from 2.0 to 0.29 nA at 0.15/0.13, not re-summed).
*
* Ports: VDD VSS TEST PRESET VREF TRIG ATB0 ATB1
.subckt testmux VDD VSS TEST PRESET VREF TRIG ATB0 ATB1
* --- control: TESTB = not TEST; EN2 = TEST or PRESET (NOR + inverter)
XMI1N TESTB TEST VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XMI1P TESTB TEST VDD VDD sg13_lv_pmos w=0.3u l=1u
XMN2A EN2B TEST VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XMN2B EN2B PRESET VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XMP2A NOR1 TEST VDD VDD sg13_lv_pmos w=0.3u l=1u
XMP2B EN2B PRESET NOR1 VDD sg13_lv_pmos w=0.3u l=1u
XMI3N EN2 EN2B VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XMI3P EN2 EN2B VDD VDD sg13_lv_pmos w=0.3u l=1u
* --- S0: ATB0 -S0a- M0 -S0b- VREF, closed while TEST = 1
* NMOS halves 0.15/0.13: in the kit's models the shortest device has the
* highest threshold (halo), so with its gate at VDD over VREF (TEST = 1) it
* tunnels 0.66 pA at ff_hot where 0.15/0.3 tunnelled 21 pA (both land on
* VREF: the read-out draws nothing), and at VGS = 0 it leaks 0.29 nA, not
* 2.0 nA (S0a in run mode, M0 at VDD, ATB0 at 0 V; dev runs, ff 70 C)
XM0AN ATB0 TEST M0 VSS sg13_lv_nmos w=0.15u l=0.13u
XM0AP ATB0 TESTB M0 VDD sg13_lv_pmos w=0.15u l=10u
XM0BN M0 TEST VREF VSS sg13_lv_nmos w=0.15u l=0.13u
XM0BP M0 TESTB VREF VDD sg13_lv_pmos w=0.15u l=10u
* M0 to VDD while TEST = 0: two 0.15/1 PMOS in series (off in TEST = 1: the
* stack keeps their VSG = 0 leak into M0, half of it into VREF, at pA; one
* 0.3/20 device tunnelled 0.6 nA from its gate at tt when on)
XM0Ua M0 TEST U0 VDD sg13_lv_pmos w=0.15u l=1u
XM0Ub U0 TEST VDD VDD sg13_lv_pmos w=0.15u l=1u
* --- S1: ATB1 -S1a- M1 -S1b- MID, closed while TEST = 1
XM1AN ATB1 TEST M1 VSS sg13_lv_nmos w=0.15u l=0.3u
XM1AP ATB1 TESTB M1 VDD sg13_lv_pmos w=0.15u l=10u
XM1BN M1 TEST MID VSS sg13_lv_nmos w=0.15u l=0.3u
XM1BP M1 TESTB MID VDD sg13_lv_pmos w=0.15u l=10u
XM1Ua M1 TEST U1 VDD sg13_lv_pmos w=0.15u l=1u
XM1Ub U1 TEST VDD VDD sg13_lv_pmos w=0.15u l=1u
* --- S2: MID - TRIG, closed while TEST = 1 or PRESET = 1: a transmission gate
XM2N MID EN2 TRIG VSS sg13_lv_nmos w=0.15u l=0.5u
* PMOS half, its own well at MID (no junction bias to TRIG). Its gate GP is
* not at VDD while open: one PMOS diode below VDD (0.89 V ss_cold, 1.12 V
* ff_hot, s2 runs), VSG = TRIG - GP <= -0.25 V over TRIG's swing, and the
* overlap above TRIG sees ~0.7 V instead of 0.9 V: +0.14 pA into TRIG at
* ff_hot with TRIG at VREF (the NMOS half takes 0.045 pA out), -0.45 pA at
* VREF + 0.2 V, ~0 at ss_cold. Closed: GP at VSS, VSG = TRIG.
XM2P MID GP TRIG MID sg13_lv_pmos w=0.15u l=0.5u
* GP's pull-up while EN2 = 0: switch 0.15/1, then the diode 0.15/20 (long:
* GP sits one VSG at the pull-down's leakage below VDD); off while EN2 = 1
XMGS GU EN2 VDD VDD sg13_lv_pmos w=0.15u l=1u
XMGU GP GP GU GU sg13_lv_pmos w=0.15u l=20u
* GP's pull-down while EN2 = 1: three NMOS 0.15/10 in series (their VGS = 0
* leakage through the diode, ~0.4 nA at ff_hot, sets GP's level in run mode)
XMGDa GP EN2 GD1 VSS sg13_lv_nmos w=0.15u l=10u
XMGDb GD1 EN2 GD2 VSS sg13_lv_nmos w=0.15u l=10u
XMGDc GD2 EN2 VSS VSS sg13_lv_nmos w=0.15u l=10u
* --- S3: MID - VREF, closed while TEST = 0
XM3 VREF TEST MID VDD sg13_lv_pmos w=0.3u l=8u
* estimated wire loads (schematic only)
CW_TESTB TESTB VSS 2f
CW_NOR1 NOR1 VSS 1f
CW_EN2B EN2B VSS 1f
CW_EN2 EN2 VSS 2f
CW_M0 M0 VSS 1f
CW_M1 M1 VSS 1f
CW_U0 U0 VSS 1f
CW_U1 U1 VSS 1f
CW_MID MID VSS 2f
CW_GP GP VSS 1f
CW_GU GU VSS 1f
CW_GD1 GD1 VSS 1f
CW_GD2 GD2 VSS 1f
.ends testmux
