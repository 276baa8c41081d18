* ladder: threshold ladder of pondwake (rhigh string with binary trim segments)
*
* VH -[R_H]- VREF -[R_L]- VL -[base]- VSS, fed by I_LAD = 2 nA from the bias at VH.
* R_H (and R_L) = fixed 6 units + segments of 8, 4, 2, 1 units, each segment
* shorted by a PMOS switch unless its code bit is 1 (bit 1 = segment in).
* Unit: rhigh w=0.5u l=231.5u = 0.750 Mohm typ (ngspice, tt 27 C, at 1 nA), one
* LSB = 1.5 mV at 2 nA. Code 0 = 6 LSB (9 mV), code 7 = 13 LSB, code 8 = 14 LSB,
* code 15 = 21 LSB (31.5 mV). The bias's R_B uses the same unit, so
* VH-VREF = (I_LAD/I_B)*UT*lnK*R_H/R_B and the rhigh corner and TC cancel.
*
* Trim switch: one PMOS w=5u l=0.13u, bulk at its own segment end (own n-well,
* no body effect), gate at VSS when closed: VSG = the node voltage (~0.5..0.6 V),
* which follows the base PMOS diode, so it tracks the PMOS corner. An NMOS or TG
* switch was dropped: an NMOS gate at VDD over a 0.5 V channel tunnels ~27 pA/um2
* at tt into the ladder nodes (150 pA moves VREF-VL by 1 mV).
* Open: gate at VDD, VSG ~ -0.7 V, <= 12 mV across it: leakage across is fA..pA.
* The switch gates are the code pins themselves (static CMOS inputs).
* Base: one PMOS diode 0.15/100, bulk at its source: VSG at 2 nA ~0.49 V tt,
* 0.57 ss_cold, 0.40 ff_hot, so VREF stays inside 0.35..0.65 V.
* VREF decoupling: two cmim 50u x 50u = 7.5 pF typ (6.75 pF at cap bcs), >= 20 Cc.
*
* Units: ladder_r1 is one rhigh unit, ladder_r2 two in series; the segments
* are strings of them, so every resistor of the ladder (and the bias's R_B)
* is the same unit. Drawn: layout/core.py writes build/layout/ladder.gds (42
* units in one row, R_H and R_L interleaved, a dummy at each end); the
* benches simulate the drawn cell extracted (no estimated wire loads here;
* LVS compares the layout with this netlist).
*
* Ports: VDD VSS VH VREF VL TH3 TH2 TH1 TH0 TL3 TL2 TL1 TL0

* one trim switch: segment between A and B, shorted while its code pin T = 0.
* The gate is the static code pin itself (CMOS levels from the chip): no driver
* inverters, whose NMOS leakage and gate tunnelling cost 0.6-2.7 nA at tt and
* 25-42 nA at ff_hot in the first cut (bench ladder_tb, drivers 0.15/2 um).
* W = 5 um: R_on ~ 5.6 kohm at ss_cold (half the W of the first cut, which
* measured 2.8 kohm), under R_LSB/100 = 7.5 kohm, with half its gate area.
.subckt ladder_sw A B T
XMS A T B A sg13_lv_pmos w=5u l=0.13u
.ends ladder_sw

* one rhigh unit: w=0.5u l=231.5u, 0.750 Mohm typ (463 squares)
.subckt ladder_r1 A B VSS
XR A B VSS rhigh w=0.5u l=231.5u
.ends ladder_r1

* two units in series; M is the joint
.subckt ladder_r2 A B VSS
XR1 A M VSS rhigh w=0.5u l=231.5u
XR2 M B VSS rhigh w=0.5u l=231.5u
.ends ladder_r2

.subckt ladder VDD VSS VH VREF VL TH3 TH2 TH1 TH0 TL3 TL2 TL1 TL0
* --- R_H: VH to VREF, largest segment at VH
* segment TH3: 8 units (12 mV at 2 nA)
XH3A VH RH3A VSS ladder_r2
XH3B RH3A RH3B VSS ladder_r2
XH3C RH3B RH3C VSS ladder_r2
XH3D RH3C H3 VSS ladder_r2
XSH3 VH H3 TH3 ladder_sw
* segment TH2: 4 units (6 mV)
XH2A H3 RH2A VSS ladder_r2
XH2B RH2A H2 VSS ladder_r2
XSH2 H3 H2 TH2 ladder_sw
* segment TH1: 2 units (3 mV)
XH1A H2 H1 VSS ladder_r2
XSH1 H2 H1 TH1 ladder_sw
* segment TH0: 1 unit (1.5 mV)
XH0A H1 H0 VSS ladder_r1
XSH0 H1 H0 TH0 ladder_sw
* fixed part: 6 units (9 mV)
XHFA H0 RHFA VSS ladder_r2
XHFB RHFA RHFB VSS ladder_r2
XHFC RHFB VREF VSS ladder_r2
* --- R_L: VREF to VL, mirror of R_H
* fixed part: 6 units (9 mV)
XLFA VREF RLFA VSS ladder_r2
XLFB RLFA RLFB VSS ladder_r2
XLFC RLFB L0 VSS ladder_r2
* segment TL0: 1 unit
XL0A L0 L1 VSS ladder_r1
XSL0 L0 L1 TL0 ladder_sw
* segment TL1: 2 units
XL1A L1 L2 VSS ladder_r2
XSL1 L1 L2 TL1 ladder_sw
* segment TL2: 4 units
XL2A L2 RL2A VSS ladder_r2
XL2B RL2A L3 VSS ladder_r2
XSL2 L2 L3 TL2 ladder_sw
* segment TL3: 8 units
XL3A L3 RL3A VSS ladder_r2
XL3B RL3A RL3B VSS ladder_r2
XL3C RL3B RL3C VSS ladder_r2
XL3D RL3C VL VSS ladder_r2
XSL3 L3 VL TL3 ladder_sw
* --- base: PMOS diode 0.15/100, bulk at its source (own n-well): VSG at
* 2 nA ~0.49 V tt, 0.57 ss_cold, 0.40 ff_hot sets VL, hence VREF
XMB VSS VSS VL VL sg13_lv_pmos w=0.15u l=100u
* --- VREF decoupling: 2 x 3.75 pF cmim (>= 20 Cc at Cc 0.3 pF)
XC1 VREF VSS cap_cmim w=50u l=50u
XC2 VREF VSS cap_cmim w=50u l=50u
* --- VH and VL decoupling, 2 pF each: the trigger's REF switches put their
* channel charge on VH and VL at every decision (35 mV moves in the link run
* at tt without these); 2 pF on the ~10 Mohm ladder settles in ~20 us
XCH VH VSS cap_cmim w=36.5u l=36.5u
XCL VL VSS cap_cmim w=36.5u l=36.5u
* Leakage budget at ff 70 C: every node here sits on <= 16 Mohm of rhigh,
* so 150 pA (the open switches' junctions and VREF's readers, ~pA) moves a
* threshold by <= 1 mV; the switch gates are the code pins (no tunnelling
* path into the string but the PMOS gate oxide, fA at VSG ~ -0.7 V).
* Measured (ladder_code bench, ff_hot): each switch gate passes ~20 pA, into
* the string while its pin is high, out of it while low; the 8 gates move VL
* by 11 mV over the codes and the smallest code step to 0.61 mV (failures.md).
.ends ladder
