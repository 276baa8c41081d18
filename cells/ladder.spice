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
* The switch gates are the code pins themselves (static CMOS inputs); each
* pin also drives a stacked inverter whose output gates two dummy PMOS at the
* segment's ends, which give back the switch gate's code-dependent tunnelling
* (ladder_sw below). Drawn: layout/core.py draws the dummies in the switches'
* own n-wells (a lone well for H0's and VL's) and the inverters in a row
* under the switches, fed from the VDD port.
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
* The gate is the static code pin itself (CMOS levels from the chip).
* W = 5 um: R_on ~ 5.6 kohm at ss_cold (half the W of the first cut, which
* measured 2.8 kohm), under R_LSB/100 = 7.5 kohm. R_on * W is flat from
* L = 0.13 to 0.22 um at ss_cold (18-19 kohm um at VSG = 0.6 V), so no
* geometry lowers its gate current at the same R_on.
* Gate current at ff_hot, channel at 0.45 V (dev runs): open (T = VDD) the
* gate-drain and gate-source overlaps tunnel 4.4 pA per um of W into A and B
* (+22 pA, whatever L); closed (T = 0) the inverted channel takes 3.3 pA/um
* (-17.7 pA) out of the string. Uncompensated the switch moved VL by 11.3 mV
* over the codes and the steps to 40-139 % of an LSB (ladder_code, ff_hot).
* Compensation: two dummy PMOS 2.5/0.13 (source, drain and bulk on A, and on
* B) with their gate on TB = not T: open, the switch puts +11 pA into each
* end and the dummies (inverted, gate at 0) take -8.3 pA back; closed, the
* switch takes -17.7 pA and the dummies (gate at VDD) give +22 pA: ~+5 pA
* into the segment in both states, so the gates' current no longer follows
* the code.
.subckt ladder_sw A B T VDD VSS
* switch: R_on under R_LSB/100 at ss_cold with the least gate area (above)
XMS A T B A sg13_lv_pmos w=5u l=0.13u
* dummies: half the switch's W each, so the two ends together match its gate
XDA A TB A A sg13_lv_pmos w=2.5u l=0.13u
XDB B TB B B sg13_lv_pmos w=2.5u l=0.13u
* TB: a stacked inverter of the shortest devices (in the kit's models the
* 0.13 um NMOS leaks least at VGS = 0); 100-114 pA from VDD at ff_hot,
* 0.6-3 pA at tt (dev runs); the pin drives only its gates. It drives the
* dummies alone: the first cut's drivers (0.15/2, driving the switches) cost
* 0.6-2.7 nA at tt and 25-42 nA at ff_hot in all (bench ladder_tb).
* 0.15/0.13 each: the narrowest and shortest device, stacked two high, leaks
* least with its gate at its source and loads the pin with the least gate
XIP1 IP T VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XIP2 TB T IP VDD sg13_lv_pmos w=0.15u l=0.13u
XIN2 TB T IN VSS sg13_lv_nmos w=0.15u l=0.13u
XIN1 IN T VSS VSS sg13_lv_nmos w=0.15u l=0.13u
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
XSH3 VH H3 TH3 VDD VSS ladder_sw
* segment TH2: 4 units (6 mV)
XH2A H3 RH2A VSS ladder_r2
XH2B RH2A H2 VSS ladder_r2
XSH2 H3 H2 TH2 VDD VSS ladder_sw
* segment TH1: 2 units (3 mV)
XH1A H2 H1 VSS ladder_r2
XSH1 H2 H1 TH1 VDD VSS ladder_sw
* segment TH0: 1 unit (1.5 mV)
XH0A H1 H0 VSS ladder_r1
XSH0 H1 H0 TH0 VDD VSS ladder_sw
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
XSL0 L0 L1 TL0 VDD VSS ladder_sw
* segment TL1: 2 units
XL1A L1 L2 VSS ladder_r2
XSL1 L1 L2 TL1 VDD VSS ladder_sw
* segment TL2: 4 units
XL2A L2 RL2A VSS ladder_r2
XL2B RL2A L3 VSS ladder_r2
XSL2 L2 L3 TL2 VDD VSS ladder_sw
* segment TL3: 8 units
XL3A L3 RL3A VSS ladder_r2
XL3B RL3A RL3B VSS ladder_r2
XL3C RL3B RL3C VSS ladder_r2
XL3D RL3C VL VSS ladder_r2
XSL3 L3 VL TL3 VDD VSS ladder_sw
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
* threshold by <= 1 mV. The switch gates tunnel +22 pA (pin high) or
* -17.7 pA (pin low) into their segment; with the dummies each segment end
* gets +2.6 pA (open) or +5.3 pA at the shorted node (closed), ~5 pA a
* switch whatever the code: ~40 pA in all, which moves the thresholds by a
* fixed ~0.3 mV and not with the code.
* Measured on the schematic (ladder_code bench, codes 0..15 on TH and TL,
* tt / ss_cold / ff_hot): steps 99.3-102.6 / 99.3-102.4 / 97.0-104.2 % of
* the mean LSB; VL moves 0.26 / 0.13 / 1.23 mV over the codes (R8).
* Without the dummies: steps 81-113 / 94-104 / 40-139 %, VL 2.6 / 0.66 /
* 11.3 mV (failures.md). The inverters draw 0.1 nA each from VDD at ff_hot.
* Extracted (the drawn cell, ladder_code): steps 99.3-102.5 / 99.3-102.3 /
* 97.1-102.8 % of the mean LSB, VL moves 0.21 / 0.12 / 1.03 mV.
.ends ladder
