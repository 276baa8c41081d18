* testmux: analog test access of the trigger (pondwake)
*
* ATB0 <-S0- VREF                        read VREF at probe (TEST = 1)
* ATB1 -S1- MID -S2- TRIG                 force the trigger input (TEST = 1)
*            MID -S3- VREF                MID held at VREF while S1/S2 are open (TEST = 0)
* S2 also closes while PRESET = 1, so TRIG starts at VREF after power-up (S3 is
* closed then too, unless TEST = 1, in which case ATB1 sets TRIG).
*
* Switches are single long-L PMOS devices, not transmission gates. Every switch
* works near VREF (0.35-0.65 V), where a PMOS with its gate at VSS conducts
* (VSG = VREF, above its ~0.3 V threshold); off, its gate is at VDD. An NMOS of
* the kit's sg13_lv type is not off at VGS = 0 at nA levels: in a first cut
* with TGs, the NMOS half of S0 with ATB0 at 0 V leaked 2.2 nA into VREF at
* ff_hot (run tmux_leak, ff_hot), 40x the 50 pA budget. A PMOS 0.3/4 um leaks
* a few pA there.
* The switches carry only the tester's forcing current (pA to nA into the
* pseudo-resistor and caps) and the tester's >= 10 Gohm read-out, so an R_on of
* a few Mohm is harmless.
* Budget: <= 50 pA into VREF and TRIG at ff_hot with ATB pins at either rail.
* Static current: the leakage of the three control inverters (NMOS L = 4 um).
*
* Ports: VDD VSS TEST PRESET VREF TRIG ATB0 ATB1
.subckt testmux VDD VSS TEST PRESET VREF TRIG ATB0 ATB1

* --- control logic (static CMOS; NMOS W/L = 0.3/4 so its VGS = 0 leakage
* --- stays at tens of pA; PMOS 0.6/0.5 is off at VSG = 0 and fast enough)
* TESTB = not TEST
XMI1N TESTB TEST VSS VSS sg13_lv_nmos w=0.3u l=4u
XMI1P TESTB TEST VDD VDD sg13_lv_pmos w=0.6u l=0.5u
* EN2B = not (TEST or PRESET)  (NOR2: series PMOS, parallel NMOS)
XMN2A EN2B TEST VSS VSS sg13_lv_nmos w=0.3u l=4u
XMN2B EN2B PRESET VSS VSS sg13_lv_nmos w=0.3u l=4u
XMP2A NOR1 TEST VDD VDD sg13_lv_pmos w=1.2u l=0.5u
XMP2B EN2B PRESET NOR1 VDD sg13_lv_pmos w=1.2u l=0.5u

* --- S0: VREF -> ATB0, on when TEST = 1 (gate TESTB low)
XM0 ATB0 TESTB VREF VDD sg13_lv_pmos w=0.3u l=4u
* --- S1: ATB1 -> MID, on when TEST = 1
XM1 MID TESTB ATB1 VDD sg13_lv_pmos w=0.3u l=4u
* --- S2: MID -> TRIG, on when TEST = 1 or PRESET = 1 (gate EN2B low).
* --- Small gate (0.15 x 0.3 um): off, its gate sits at VDD over TRIG, whose
* --- node resistance is tens of Gohm, so gate tunnelling, not channel
* --- leakage (S2 has ~0 V across it, MID being held at VREF), sets TRIG's
* --- offset; a 0.3/4 um S2 put TRIG ~20 mV off at ff_hot (trig bench).
XM2 TRIG EN2B MID VDD sg13_lv_pmos w=0.15u l=0.3u
* --- S3: MID -> VREF, on when TEST = 0 (gate TEST low): holds MID at VREF so
* --- S2 sees ~0 V across it and TRIG leaks nothing; S1's leakage goes to VREF
XM3 VREF TEST MID VDD sg13_lv_pmos w=0.3u l=4u

* estimated wire loads (schematic only)
CW_TESTB TESTB VSS 2f
CW_NOR1 NOR1 VSS 1f
CW_EN2B EN2B VSS 2f
CW_MID MID VSS 2f
.ends testmux
