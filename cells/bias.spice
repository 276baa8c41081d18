* bias: current reference and power-on reset of pondwake
*
* Core: subthreshold beta-multiplier, I = UT*ln(K)/R_B with bulk at VSS (no n).
*  M1 (unit, source VSS) and M2 (K = 8 units, source on R_B), NMOS w=4u l=20u
*  (W/L 0.2, IC << 0.1 at 1 nA: weak inversion at every corner, long L against
*  DIBL). R_B = 72 rhigh units w=0.5u l=231.5u (the ladder's unit, 0.75 Mohm
*  typ each, 54 Mohm): I = 25.85 mV*ln8/54 Mohm = 1.0 nA at 27 C.
*  M1 is not a plain diode: its VDS would be its VGS, only ~10..100 mV (weak
*  inversion, low Vth), which leaves it out of saturation (1-exp(-VDS/UT)).
*  Its gate G comes from a source follower MF (gate A = M1 drain) loaded by a
*  small NMOS diode MS (1/8 of M1), so A sits one follower VGS above G.
*  PMOS mirror: unit w=2u l=20u (W/L 0.1), diode on M2's drain (VP); long L for
*  output resistance. Copies: M1 leg, IDET, IOTA, ITRIG (1 unit each), VH (2
*  units = I_LAD 2 nA).
* Start-up: MST (PMOS 0.15/2) injects into G while Z is low; Z is charged by a
*  quarter-unit copy of the bias onto CZ, so MST turns off once the core conducts
*  (residual: PMOS off leakage at VSG = 0, pA).
* Power-on reset: level leg MDL (PMOS diode) + R_X (72 units) + MSK (16 M1
*  units, 16 nA) from VDD: X rises only when VDD > VSG(MDL) + 16 nA*R_X + trip of
*  MX; the R_X drop is PTAT and process-free (ratio to R_B), against the
*  VSG's fall from ss cold to ff hot. While X is low, LOWV is high and MDIS holds
*  CY discharged; afterwards a quarter-unit copy charges CY (1.8 pF) to the trip
*  of inverter 1 (delay ~ C*Vtrip/I). PRESET low then latches Y at VDD (MLAT) and
*  cuts the level leg (MSE) and LOWV's pull-up (MPE): no static current left but
*  leakage.
*
* Ports: VDD VSS IDET IOTA ITRIG VH PORB PRESET
.subckt bias VDD VSS IDET IOTA ITRIG VH PORB PRESET
* --- core
XM1 A G VSS VSS sg13_lv_nmos w=4u l=20u
XM2_0 VP G RB VSS sg13_lv_nmos w=4u l=20u
XM2_1 VP G RB VSS sg13_lv_nmos w=4u l=20u
XM2_2 VP G RB VSS sg13_lv_nmos w=4u l=20u
XM2_3 VP G RB VSS sg13_lv_nmos w=4u l=20u
XM2_4 VP G RB VSS sg13_lv_nmos w=4u l=20u
XM2_5 VP G RB VSS sg13_lv_nmos w=4u l=20u
XM2_6 VP G RB VSS sg13_lv_nmos w=4u l=20u
XM2_7 VP G RB VSS sg13_lv_nmos w=4u l=20u
* R_B: series rhigh units, same unit as the ladder
XRB_0 RB RB_1 VSS rhigh w=0.5u l=231.5u
XRB_1 RB_1 RB_2 VSS rhigh w=0.5u l=231.5u
XRB_2 RB_2 RB_3 VSS rhigh w=0.5u l=231.5u
XRB_3 RB_3 RB_4 VSS rhigh w=0.5u l=231.5u
XRB_4 RB_4 RB_5 VSS rhigh w=0.5u l=231.5u
XRB_5 RB_5 RB_6 VSS rhigh w=0.5u l=231.5u
XRB_6 RB_6 RB_7 VSS rhigh w=0.5u l=231.5u
XRB_7 RB_7 RB_8 VSS rhigh w=0.5u l=231.5u
XRB_8 RB_8 RB_9 VSS rhigh w=0.5u l=231.5u
XRB_9 RB_9 RB_10 VSS rhigh w=0.5u l=231.5u
XRB_10 RB_10 RB_11 VSS rhigh w=0.5u l=231.5u
XRB_11 RB_11 RB_12 VSS rhigh w=0.5u l=231.5u
XRB_12 RB_12 RB_13 VSS rhigh w=0.5u l=231.5u
XRB_13 RB_13 RB_14 VSS rhigh w=0.5u l=231.5u
XRB_14 RB_14 RB_15 VSS rhigh w=0.5u l=231.5u
XRB_15 RB_15 RB_16 VSS rhigh w=0.5u l=231.5u
XRB_16 RB_16 RB_17 VSS rhigh w=0.5u l=231.5u
XRB_17 RB_17 RB_18 VSS rhigh w=0.5u l=231.5u
XRB_18 RB_18 RB_19 VSS rhigh w=0.5u l=231.5u
XRB_19 RB_19 RB_20 VSS rhigh w=0.5u l=231.5u
XRB_20 RB_20 RB_21 VSS rhigh w=0.5u l=231.5u
XRB_21 RB_21 RB_22 VSS rhigh w=0.5u l=231.5u
XRB_22 RB_22 RB_23 VSS rhigh w=0.5u l=231.5u
XRB_23 RB_23 RB_24 VSS rhigh w=0.5u l=231.5u
XRB_24 RB_24 RB_25 VSS rhigh w=0.5u l=231.5u
XRB_25 RB_25 RB_26 VSS rhigh w=0.5u l=231.5u
XRB_26 RB_26 RB_27 VSS rhigh w=0.5u l=231.5u
XRB_27 RB_27 RB_28 VSS rhigh w=0.5u l=231.5u
XRB_28 RB_28 RB_29 VSS rhigh w=0.5u l=231.5u
XRB_29 RB_29 RB_30 VSS rhigh w=0.5u l=231.5u
XRB_30 RB_30 RB_31 VSS rhigh w=0.5u l=231.5u
XRB_31 RB_31 RB_32 VSS rhigh w=0.5u l=231.5u
XRB_32 RB_32 RB_33 VSS rhigh w=0.5u l=231.5u
XRB_33 RB_33 RB_34 VSS rhigh w=0.5u l=231.5u
XRB_34 RB_34 RB_35 VSS rhigh w=0.5u l=231.5u
XRB_35 RB_35 RB_36 VSS rhigh w=0.5u l=231.5u
XRB_36 RB_36 RB_37 VSS rhigh w=0.5u l=231.5u
XRB_37 RB_37 RB_38 VSS rhigh w=0.5u l=231.5u
XRB_38 RB_38 RB_39 VSS rhigh w=0.5u l=231.5u
XRB_39 RB_39 RB_40 VSS rhigh w=0.5u l=231.5u
XRB_40 RB_40 RB_41 VSS rhigh w=0.5u l=231.5u
XRB_41 RB_41 RB_42 VSS rhigh w=0.5u l=231.5u
XRB_42 RB_42 RB_43 VSS rhigh w=0.5u l=231.5u
XRB_43 RB_43 RB_44 VSS rhigh w=0.5u l=231.5u
XRB_44 RB_44 RB_45 VSS rhigh w=0.5u l=231.5u
XRB_45 RB_45 RB_46 VSS rhigh w=0.5u l=231.5u
XRB_46 RB_46 RB_47 VSS rhigh w=0.5u l=231.5u
XRB_47 RB_47 RB_48 VSS rhigh w=0.5u l=231.5u
XRB_48 RB_48 RB_49 VSS rhigh w=0.5u l=231.5u
XRB_49 RB_49 RB_50 VSS rhigh w=0.5u l=231.5u
XRB_50 RB_50 RB_51 VSS rhigh w=0.5u l=231.5u
XRB_51 RB_51 RB_52 VSS rhigh w=0.5u l=231.5u
XRB_52 RB_52 RB_53 VSS rhigh w=0.5u l=231.5u
XRB_53 RB_53 RB_54 VSS rhigh w=0.5u l=231.5u
XRB_54 RB_54 RB_55 VSS rhigh w=0.5u l=231.5u
XRB_55 RB_55 RB_56 VSS rhigh w=0.5u l=231.5u
XRB_56 RB_56 RB_57 VSS rhigh w=0.5u l=231.5u
XRB_57 RB_57 RB_58 VSS rhigh w=0.5u l=231.5u
XRB_58 RB_58 RB_59 VSS rhigh w=0.5u l=231.5u
XRB_59 RB_59 RB_60 VSS rhigh w=0.5u l=231.5u
XRB_60 RB_60 RB_61 VSS rhigh w=0.5u l=231.5u
XRB_61 RB_61 RB_62 VSS rhigh w=0.5u l=231.5u
XRB_62 RB_62 RB_63 VSS rhigh w=0.5u l=231.5u
XRB_63 RB_63 RB_64 VSS rhigh w=0.5u l=231.5u
XRB_64 RB_64 RB_65 VSS rhigh w=0.5u l=231.5u
XRB_65 RB_65 RB_66 VSS rhigh w=0.5u l=231.5u
XRB_66 RB_66 RB_67 VSS rhigh w=0.5u l=231.5u
XRB_67 RB_67 RB_68 VSS rhigh w=0.5u l=231.5u
XRB_68 RB_68 RB_69 VSS rhigh w=0.5u l=231.5u
XRB_69 RB_69 RB_70 VSS rhigh w=0.5u l=231.5u
XRB_70 RB_70 RB_71 VSS rhigh w=0.5u l=231.5u
XRB_71 RB_71 VSS VSS rhigh w=0.5u l=231.5u
* level shift for M1's gate: follower + small diode (I_f ~ I/8)
XMF VDD A G VSS sg13_lv_nmos w=0.15u l=60u
XMS G G VSS VSS sg13_lv_nmos w=0.5u l=20u
* PMOS mirror, diode at VP
XMP0 VP VP VDD VDD sg13_lv_pmos w=2u l=20u
XMP1 A VP VDD VDD sg13_lv_pmos w=2u l=20u
* outputs
XMPDET IDET VP VDD VDD sg13_lv_pmos w=2u l=20u
XMPOTA IOTA VP VDD VDD sg13_lv_pmos w=2u l=20u
XMPTRG ITRIG VP VDD VDD sg13_lv_pmos w=2u l=20u
XMPLA VH VP VDD VDD sg13_lv_pmos w=2u l=20u
XMPLB VH VP VDD VDD sg13_lv_pmos w=2u l=20u
* --- start-up
XMPZ Z VP VDD VDD sg13_lv_pmos w=0.5u l=20u
XCZ Z VSS cap_cmim w=15u l=15u
XMST G Z VDD VDD sg13_lv_pmos w=0.15u l=2u
* --- power-on reset: level leg
XMDL Y1 Y1 VDD VDD sg13_lv_pmos w=1u l=2u
XRX_0 Y1 RX_1 VSS rhigh w=0.5u l=231.5u
XRX_1 RX_1 RX_2 VSS rhigh w=0.5u l=231.5u
XRX_2 RX_2 RX_3 VSS rhigh w=0.5u l=231.5u
XRX_3 RX_3 RX_4 VSS rhigh w=0.5u l=231.5u
XRX_4 RX_4 RX_5 VSS rhigh w=0.5u l=231.5u
XRX_5 RX_5 RX_6 VSS rhigh w=0.5u l=231.5u
XRX_6 RX_6 RX_7 VSS rhigh w=0.5u l=231.5u
XRX_7 RX_7 RX_8 VSS rhigh w=0.5u l=231.5u
XRX_8 RX_8 RX_9 VSS rhigh w=0.5u l=231.5u
XRX_9 RX_9 RX_10 VSS rhigh w=0.5u l=231.5u
XRX_10 RX_10 RX_11 VSS rhigh w=0.5u l=231.5u
XRX_11 RX_11 RX_12 VSS rhigh w=0.5u l=231.5u
XRX_12 RX_12 RX_13 VSS rhigh w=0.5u l=231.5u
XRX_13 RX_13 RX_14 VSS rhigh w=0.5u l=231.5u
XRX_14 RX_14 RX_15 VSS rhigh w=0.5u l=231.5u
XRX_15 RX_15 RX_16 VSS rhigh w=0.5u l=231.5u
XRX_16 RX_16 RX_17 VSS rhigh w=0.5u l=231.5u
XRX_17 RX_17 RX_18 VSS rhigh w=0.5u l=231.5u
XRX_18 RX_18 RX_19 VSS rhigh w=0.5u l=231.5u
XRX_19 RX_19 RX_20 VSS rhigh w=0.5u l=231.5u
XRX_20 RX_20 RX_21 VSS rhigh w=0.5u l=231.5u
XRX_21 RX_21 RX_22 VSS rhigh w=0.5u l=231.5u
XRX_22 RX_22 RX_23 VSS rhigh w=0.5u l=231.5u
XRX_23 RX_23 RX_24 VSS rhigh w=0.5u l=231.5u
XRX_24 RX_24 RX_25 VSS rhigh w=0.5u l=231.5u
XRX_25 RX_25 RX_26 VSS rhigh w=0.5u l=231.5u
XRX_26 RX_26 RX_27 VSS rhigh w=0.5u l=231.5u
XRX_27 RX_27 RX_28 VSS rhigh w=0.5u l=231.5u
XRX_28 RX_28 RX_29 VSS rhigh w=0.5u l=231.5u
XRX_29 RX_29 RX_30 VSS rhigh w=0.5u l=231.5u
XRX_30 RX_30 RX_31 VSS rhigh w=0.5u l=231.5u
XRX_31 RX_31 RX_32 VSS rhigh w=0.5u l=231.5u
XRX_32 RX_32 RX_33 VSS rhigh w=0.5u l=231.5u
XRX_33 RX_33 RX_34 VSS rhigh w=0.5u l=231.5u
XRX_34 RX_34 RX_35 VSS rhigh w=0.5u l=231.5u
XRX_35 RX_35 RX_36 VSS rhigh w=0.5u l=231.5u
XRX_36 RX_36 RX_37 VSS rhigh w=0.5u l=231.5u
XRX_37 RX_37 RX_38 VSS rhigh w=0.5u l=231.5u
XRX_38 RX_38 RX_39 VSS rhigh w=0.5u l=231.5u
XRX_39 RX_39 RX_40 VSS rhigh w=0.5u l=231.5u
XRX_40 RX_40 RX_41 VSS rhigh w=0.5u l=231.5u
XRX_41 RX_41 RX_42 VSS rhigh w=0.5u l=231.5u
XRX_42 RX_42 RX_43 VSS rhigh w=0.5u l=231.5u
XRX_43 RX_43 RX_44 VSS rhigh w=0.5u l=231.5u
XRX_44 RX_44 RX_45 VSS rhigh w=0.5u l=231.5u
XRX_45 RX_45 RX_46 VSS rhigh w=0.5u l=231.5u
XRX_46 RX_46 RX_47 VSS rhigh w=0.5u l=231.5u
XRX_47 RX_47 RX_48 VSS rhigh w=0.5u l=231.5u
XRX_48 RX_48 RX_49 VSS rhigh w=0.5u l=231.5u
XRX_49 RX_49 RX_50 VSS rhigh w=0.5u l=231.5u
XRX_50 RX_50 RX_51 VSS rhigh w=0.5u l=231.5u
XRX_51 RX_51 RX_52 VSS rhigh w=0.5u l=231.5u
XRX_52 RX_52 RX_53 VSS rhigh w=0.5u l=231.5u
XRX_53 RX_53 RX_54 VSS rhigh w=0.5u l=231.5u
XRX_54 RX_54 RX_55 VSS rhigh w=0.5u l=231.5u
XRX_55 RX_55 RX_56 VSS rhigh w=0.5u l=231.5u
XRX_56 RX_56 RX_57 VSS rhigh w=0.5u l=231.5u
XRX_57 RX_57 RX_58 VSS rhigh w=0.5u l=231.5u
XRX_58 RX_58 RX_59 VSS rhigh w=0.5u l=231.5u
XRX_59 RX_59 RX_60 VSS rhigh w=0.5u l=231.5u
XRX_60 RX_60 RX_61 VSS rhigh w=0.5u l=231.5u
XRX_61 RX_61 RX_62 VSS rhigh w=0.5u l=231.5u
XRX_62 RX_62 RX_63 VSS rhigh w=0.5u l=231.5u
XRX_63 RX_63 RX_64 VSS rhigh w=0.5u l=231.5u
XRX_64 RX_64 RX_65 VSS rhigh w=0.5u l=231.5u
XRX_65 RX_65 RX_66 VSS rhigh w=0.5u l=231.5u
XRX_66 RX_66 RX_67 VSS rhigh w=0.5u l=231.5u
XRX_67 RX_67 RX_68 VSS rhigh w=0.5u l=231.5u
XRX_68 RX_68 RX_69 VSS rhigh w=0.5u l=231.5u
XRX_69 RX_69 RX_70 VSS rhigh w=0.5u l=231.5u
XRX_70 RX_70 RX_71 VSS rhigh w=0.5u l=231.5u
XRX_71 RX_71 X VSS rhigh w=0.5u l=231.5u
XMSK_0 X G SE VSS sg13_lv_nmos w=4u l=20u
XMSK_1 X G SE VSS sg13_lv_nmos w=4u l=20u
XMSK_2 X G SE VSS sg13_lv_nmos w=4u l=20u
XMSK_3 X G SE VSS sg13_lv_nmos w=4u l=20u
XMSK_4 X G SE VSS sg13_lv_nmos w=4u l=20u
XMSK_5 X G SE VSS sg13_lv_nmos w=4u l=20u
XMSK_6 X G SE VSS sg13_lv_nmos w=4u l=20u
XMSK_7 X G SE VSS sg13_lv_nmos w=4u l=20u
XMSK_8 X G SE VSS sg13_lv_nmos w=4u l=20u
XMSK_9 X G SE VSS sg13_lv_nmos w=4u l=20u
XMSK_10 X G SE VSS sg13_lv_nmos w=4u l=20u
XMSK_11 X G SE VSS sg13_lv_nmos w=4u l=20u
XMSK_12 X G SE VSS sg13_lv_nmos w=4u l=20u
XMSK_13 X G SE VSS sg13_lv_nmos w=4u l=20u
XMSK_14 X G SE VSS sg13_lv_nmos w=4u l=20u
XMSK_15 X G SE VSS sg13_lv_nmos w=4u l=20u
XMSE SE PRESET VSS VSS sg13_lv_nmos w=1u l=1u
* comparator: MX (gate X) against a quarter-unit copy
XMPE PE PORB VDD VDD sg13_lv_pmos w=0.5u l=1u
XMPC LOWV VP PE VDD sg13_lv_pmos w=0.5u l=20u
XMX LOWV X VSS VSS sg13_lv_nmos w=1u l=2u
* delay: CY charged by a quarter-unit copy, held low while LOWV is high
XMPY Y VP VDD VDD sg13_lv_pmos w=0.5u l=20u
XMDIS Y LOWV VSS VSS sg13_lv_nmos w=0.5u l=1u
XCY Y VSS cap_cmim w=35u l=35u
XMLAT Y PRESET VDD VDD sg13_lv_pmos w=0.3u l=1u
* output inverters (static, rails)
XMI1N PRESET Y VSS VSS sg13_lv_nmos w=0.15u l=2u
XMI1P PRESET Y VDD VDD sg13_lv_pmos w=0.3u l=2u
XMI2N PORB PRESET VSS VSS sg13_lv_nmos w=0.15u l=2u
XMI2P PORB PRESET VDD VDD sg13_lv_pmos w=0.3u l=2u
* estimated wire loads (schematic only)
CW_A A VSS 2f
CW_G G VSS 2f
CW_VP VP VSS 2f
CW_RB RB VSS 2f
CW_Z Z VSS 2f
CW_Y1 Y1 VSS 2f
CW_X X VSS 2f
CW_SE SE VSS 2f
CW_PE PE VSS 2f
CW_LOWV LOWV VSS 2f
CW_Y Y VSS 2f
CW_RB_1 RB_1 VSS 1f
CW_RB_2 RB_2 VSS 1f
CW_RB_3 RB_3 VSS 1f
CW_RB_4 RB_4 VSS 1f
CW_RB_5 RB_5 VSS 1f
CW_RB_6 RB_6 VSS 1f
CW_RB_7 RB_7 VSS 1f
CW_RB_8 RB_8 VSS 1f
CW_RB_9 RB_9 VSS 1f
CW_RB_10 RB_10 VSS 1f
CW_RB_11 RB_11 VSS 1f
CW_RB_12 RB_12 VSS 1f
CW_RB_13 RB_13 VSS 1f
CW_RB_14 RB_14 VSS 1f
CW_RB_15 RB_15 VSS 1f
CW_RB_16 RB_16 VSS 1f
CW_RB_17 RB_17 VSS 1f
CW_RB_18 RB_18 VSS 1f
CW_RB_19 RB_19 VSS 1f
CW_RB_20 RB_20 VSS 1f
CW_RB_21 RB_21 VSS 1f
CW_RB_22 RB_22 VSS 1f
CW_RB_23 RB_23 VSS 1f
CW_RB_24 RB_24 VSS 1f
CW_RB_25 RB_25 VSS 1f
CW_RB_26 RB_26 VSS 1f
CW_RB_27 RB_27 VSS 1f
CW_RB_28 RB_28 VSS 1f
CW_RB_29 RB_29 VSS 1f
CW_RB_30 RB_30 VSS 1f
CW_RB_31 RB_31 VSS 1f
CW_RB_32 RB_32 VSS 1f
CW_RB_33 RB_33 VSS 1f
CW_RB_34 RB_34 VSS 1f
CW_RB_35 RB_35 VSS 1f
CW_RB_36 RB_36 VSS 1f
CW_RB_37 RB_37 VSS 1f
CW_RB_38 RB_38 VSS 1f
CW_RB_39 RB_39 VSS 1f
CW_RB_40 RB_40 VSS 1f
CW_RB_41 RB_41 VSS 1f
CW_RB_42 RB_42 VSS 1f
CW_RB_43 RB_43 VSS 1f
CW_RB_44 RB_44 VSS 1f
CW_RB_45 RB_45 VSS 1f
CW_RB_46 RB_46 VSS 1f
CW_RB_47 RB_47 VSS 1f
CW_RB_48 RB_48 VSS 1f
CW_RB_49 RB_49 VSS 1f
CW_RB_50 RB_50 VSS 1f
CW_RB_51 RB_51 VSS 1f
CW_RB_52 RB_52 VSS 1f
CW_RB_53 RB_53 VSS 1f
CW_RB_54 RB_54 VSS 1f
CW_RB_55 RB_55 VSS 1f
CW_RB_56 RB_56 VSS 1f
CW_RB_57 RB_57 VSS 1f
CW_RB_58 RB_58 VSS 1f
CW_RB_59 RB_59 VSS 1f
CW_RB_60 RB_60 VSS 1f
CW_RB_61 RB_61 VSS 1f
CW_RB_62 RB_62 VSS 1f
CW_RB_63 RB_63 VSS 1f
CW_RB_64 RB_64 VSS 1f
CW_RB_65 RB_65 VSS 1f
CW_RB_66 RB_66 VSS 1f
CW_RB_67 RB_67 VSS 1f
CW_RB_68 RB_68 VSS 1f
CW_RB_69 RB_69 VSS 1f
CW_RB_70 RB_70 VSS 1f
CW_RB_71 RB_71 VSS 1f
CW_RX_1 RX_1 VSS 1f
CW_RX_2 RX_2 VSS 1f
CW_RX_3 RX_3 VSS 1f
CW_RX_4 RX_4 VSS 1f
CW_RX_5 RX_5 VSS 1f
CW_RX_6 RX_6 VSS 1f
CW_RX_7 RX_7 VSS 1f
CW_RX_8 RX_8 VSS 1f
CW_RX_9 RX_9 VSS 1f
CW_RX_10 RX_10 VSS 1f
CW_RX_11 RX_11 VSS 1f
CW_RX_12 RX_12 VSS 1f
CW_RX_13 RX_13 VSS 1f
CW_RX_14 RX_14 VSS 1f
CW_RX_15 RX_15 VSS 1f
CW_RX_16 RX_16 VSS 1f
CW_RX_17 RX_17 VSS 1f
CW_RX_18 RX_18 VSS 1f
CW_RX_19 RX_19 VSS 1f
CW_RX_20 RX_20 VSS 1f
CW_RX_21 RX_21 VSS 1f
CW_RX_22 RX_22 VSS 1f
CW_RX_23 RX_23 VSS 1f
CW_RX_24 RX_24 VSS 1f
CW_RX_25 RX_25 VSS 1f
CW_RX_26 RX_26 VSS 1f
CW_RX_27 RX_27 VSS 1f
CW_RX_28 RX_28 VSS 1f
CW_RX_29 RX_29 VSS 1f
CW_RX_30 RX_30 VSS 1f
CW_RX_31 RX_31 VSS 1f
CW_RX_32 RX_32 VSS 1f
CW_RX_33 RX_33 VSS 1f
CW_RX_34 RX_34 VSS 1f
CW_RX_35 RX_35 VSS 1f
CW_RX_36 RX_36 VSS 1f
CW_RX_37 RX_37 VSS 1f
CW_RX_38 RX_38 VSS 1f
CW_RX_39 RX_39 VSS 1f
CW_RX_40 RX_40 VSS 1f
CW_RX_41 RX_41 VSS 1f
CW_RX_42 RX_42 VSS 1f
CW_RX_43 RX_43 VSS 1f
CW_RX_44 RX_44 VSS 1f
CW_RX_45 RX_45 VSS 1f
CW_RX_46 RX_46 VSS 1f
CW_RX_47 RX_47 VSS 1f
CW_RX_48 RX_48 VSS 1f
CW_RX_49 RX_49 VSS 1f
CW_RX_50 RX_50 VSS 1f
CW_RX_51 RX_51 VSS 1f
CW_RX_52 RX_52 VSS 1f
CW_RX_53 RX_53 VSS 1f
CW_RX_54 RX_54 VSS 1f
CW_RX_55 RX_55 VSS 1f
CW_RX_56 RX_56 VSS 1f
CW_RX_57 RX_57 VSS 1f
CW_RX_58 RX_58 VSS 1f
CW_RX_59 RX_59 VSS 1f
CW_RX_60 RX_60 VSS 1f
CW_RX_61 RX_61 VSS 1f
CW_RX_62 RX_62 VSS 1f
CW_RX_63 RX_63 VSS 1f
CW_RX_64 RX_64 VSS 1f
CW_RX_65 RX_65 VSS 1f
CW_RX_66 RX_66 VSS 1f
CW_RX_67 RX_67 VSS 1f
CW_RX_68 RX_68 VSS 1f
CW_RX_69 RX_69 VSS 1f
CW_RX_70 RX_70 VSS 1f
CW_RX_71 RX_71 VSS 1f
.ends bias
