* testmux: analog test access of the trigger (pondwake)
*
* ATB0 <-TG0- VREF                       read VREF at probe (TEST = 1)
* ATB1 -S1- MID -S2- TRIG                 force the trigger input (TEST = 1)
*            MID -S3- VREF                MID held at VREF while S1/S2 are open (TEST = 0)
* S2 also closes while PRESET = 1, so TRIG starts at VREF after power-up (S3 is
* closed then too, unless TEST = 1, in which case ATB1 sets TRIG).
*
* Switches are transmission gates of long-L devices: they carry only the
* tester's forcing current (pA to nA into the pseudo-resistor and caps), so
* R_on of tens of Mohm is harmless, while their off leakage lands on VREF (1 mV
* per 150 pA through the ladder) and on TRIG (x the TRIG pseudo-resistance).
* Budget: <= 50 pA into VREF and TRIG at ff_hot with ATB pins at either rail.
* L = 4 um, W = 0.3 um: subthreshold off current scales W/L; at VGS = 0 a
* 0.3/4 device leaks fA at 27 C and well under a pA at ff_hot.
* Static current: only the gate leakage of the inverters' inputs (CMOS logic).
*
* Ports: VDD VSS TEST PRESET VREF TRIG ATB0 ATB1
.subckt testmux VDD VSS TEST PRESET VREF TRIG ATB0 ATB1

* --- control logic (static CMOS, minimum-ish devices, L=0.5u to keep crowbar
* --- current small while TEST/PRESET move slowly at power-up)
* TESTB = not TEST
XMI1N TESTB TEST VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMI1P TESTB TEST VDD VDD sg13_lv_pmos w=0.6u l=0.5u
* EN2B = not (TEST or PRESET)  (NOR2: series PMOS, parallel NMOS)
XMN2A EN2B TEST VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMN2B EN2B PRESET VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMP2A NOR1 TEST VDD VDD sg13_lv_pmos w=1.2u l=0.5u
XMP2B EN2B PRESET NOR1 VDD sg13_lv_pmos w=1.2u l=0.5u
* EN2 = TEST or PRESET
XMI3N EN2 EN2B VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMI3P EN2 EN2B VDD VDD sg13_lv_pmos w=0.6u l=0.5u

* --- TG0: VREF -> ATB0, on when TEST = 1 (long L: off leakage into VREF)
XM0N ATB0 TEST VREF VSS sg13_lv_nmos w=0.3u l=4u
XM0P ATB0 TESTB VREF VDD sg13_lv_pmos w=0.3u l=4u

* --- S1: ATB1 -> MID, on when TEST = 1
XM1N MID TEST ATB1 VSS sg13_lv_nmos w=0.3u l=4u
XM1P MID TESTB ATB1 VDD sg13_lv_pmos w=0.3u l=4u

* --- S2: MID -> TRIG, on when TEST = 1 or PRESET = 1
XM2N TRIG EN2 MID VSS sg13_lv_nmos w=0.3u l=4u
XM2P TRIG EN2B MID VDD sg13_lv_pmos w=0.3u l=4u

* --- S3: MID -> VREF, on when TEST = 0 (holds MID at VREF so S2 sees ~0 V
* --- across it and TRIG leaks nothing; S1's leakage goes to VREF through it)
XM3N VREF TESTB MID VSS sg13_lv_nmos w=0.3u l=4u
XM3P VREF TEST MID VDD sg13_lv_pmos w=0.3u l=4u

* estimated wire loads (schematic only)
CW_TESTB TESTB VSS 2f
CW_NOR1 NOR1 VSS 1f
CW_EN2B EN2B VSS 2f
CW_EN2 EN2 VSS 2f
CW_MID MID VSS 2f
.ends testmux
