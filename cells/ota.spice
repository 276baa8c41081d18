* ota: capacitive-feedback band-pass stage, DET -> AMP, gain -Cin/Cf = -3 (pondwake)
*
* DET --Cin 0.2p--+-- INN --[ota_amp]-- AMP --> Cc of trig
*                 +-- Cf 67f ----------+
*                 +-- pseudo-resistor -+   (3 balanced units, ~8 Gohm)
* INP sits at VB, the IOTA diode stack inside the cell (0.50 V tt, 0.65 ss_cold,
* 0.33 ff_hot); AMP rests at VB through the pseudo-resistor (gate tunnelling
* of the followers and the input pair leaves AMP 35 mV below VB at ff_hot).
* Low corner 1/(2 pi R Cf) ~ 0.3 kHz; upper corner ~ beta*gm/(2 pi C_L),
* beta = Cf/(Cf+Cin+Cp) ~ 0.24, gm of a 1 nA tail pair, C_L = own load cap plus
* the Cc/C_TRIG divider of trig.
* PRESET = 1 pulls every pseudo-resistor gate to PORB (0 V then): the PMOS units
* conduct hard and AMP/INN settle at VB (chain run: AMP at rest 1.9 ms after
* release).
* Current (IOTA = 1 nA included; .op runs): 3.66 nA tt, 3.95 ss_cold, 4.25 ff_hot:
* IOTA stack 1 + tail 1.1 + output mirrors ~1.2 + 3 follower sinks ~0.4.
*
* Ports: VDD VSS DET IOTA PORB PRESET AMP
.subckt ota VDD VSS DET IOTA PORB PRESET AMP
* bias (IOTA diode stack, VB = IOTA node), amplifier and feedback network as
* three subcircuits, so the loop bench can break the loop at INN outside
Xbias VDD VSS IOTA VBN ota_bias
Xamp VDD VSS IOTA INN VBN AMP ota_amp
Xfb VDD VSS DET INN AMP VBN PRESET PORB ota_fb
.ends ota

* ota_bias: IOTA (1 nA from bias) flows down a PMOS diode and the NMOS mirror
* diode: IOTA node = VB = VGS_n + |VGS_p| ~ 0.5 V tt, VSS-referenced, the
* non-inverting input and AMP's rest; the bias current is reused (no branch).
* NMOS diode W/L = 0.3/20 so VGS >= 90 mV even at ff_hot (a 1/10 diode sits at
* VDS ~ 1 UT there and mirrors 2x wrong). NMOS current sources are w = 0.3 um
* copies of it, ratios set by L. PMOS diode in its own well (no body effect).
* Ports: VDD VSS IOTA VBN
.subckt ota_bias VDD VSS IOTA VBN
XMPB IOTA VBN VBN IOTA sg13_lv_pmos w=0.3u l=80u
XMN0 VBN VBN VSS VSS sg13_lv_nmos w=0.3u l=20u
* VB decoupling: keeps supply steps and diode noise off INP (tens of Mohm node)
XCVB IOTA VSS cap_cmim w=8u l=8u
* estimated wire loads (schematic only)
CW_VBN VBN VSS 2f
.ends ota_bias

* ota_amp: symmetrical OTA, NMOS pair, 1:1 mirrors; output swings to ~0.1 V of
* either rail so AMP carries +-250 mV about VB at every corner.
* gm = I_tail/2 / (n UT) ~ 14 nS at 1 nA tail; mirror poles
* sit > 50 kHz, far above the ~4 kHz loop crossover.
* Ports: VDD VSS INP INN VBN AMP  (AMP = A*(INP - INN))
.subckt ota_amp VDD VSS INP INN VBN AMP
* AMP load: 84 fF cmim puts the upper corner near 4.5 kHz with trig (~45 fF)
XCL AMP VSS cap_cmim w=7.5u l=7.5u
* tail 1 nA (copy of the IOTA diode)
XMT TAIL VBN VSS VSS sg13_lv_nmos w=0.3u l=20u
* input pair: W/L = 0.25 is still deep weak inversion at 0.5 nA (max gm/I).
* Narrow: the gate-drain overlap tunnelling of M2 (VDG ~ 0.8 V) flows into INN
* and through the pseudo-resistor; at ff_hot w = 2 um gave 5 pA (~150 mV at AMP).
XM1 P1 INP TAIL VSS sg13_lv_nmos w=0.5u l=2u
XM2 P2 INN TAIL VSS sg13_lv_nmos w=0.5u l=2u
* PMOS diode loads, 0.5 nA each
XMP1 P1 P1 VDD VDD sg13_lv_pmos w=0.5u l=10u
XMP2 P2 P2 VDD VDD sg13_lv_pmos w=0.5u l=10u
* output: MP4 copies the INP side, MN6 copies the INN side through MP3/MN5
XMP4 AMP P1 VDD VDD sg13_lv_pmos w=0.5u l=10u
XMP3 N5 P2 VDD VDD sg13_lv_pmos w=0.5u l=10u
* NMOS mirror 0.3/20 like the IOTA diode: its VGS stays > 3 UT at ff_hot (a
* 0.5/5 diode sat at ~1 UT there, mirrored 1.6x and left an open-loop gain ~7)
XMN5 N5 N5 VSS VSS sg13_lv_nmos w=0.3u l=20u
XMN6 AMP N5 VSS VSS sg13_lv_nmos w=0.3u l=20u
* estimated wire loads (schematic only)
CW_TAIL TAIL VSS 1f
CW_P1 P1 VSS 1f
CW_P2 P2 VSS 1f
CW_N5 N5 VSS 1f
.ends ota_amp

* ota_fb: Cin, Cf and the feedback pseudo-resistor (3 units in series).
* Cin 0.20 pF (11.5 x 11.5 um), Cf 0.067 pF (6.67 x 6.67 um): G = 3.
* Ports: VDD VSS DET INN AMP VBN PRESET PORB
.subckt ota_fb VDD VSS DET INN AMP VBN PRESET PORB
XCIN DET INN cap_cmim w=11.55u l=11.55u
XCF AMP INN cap_cmim w=6.67u l=6.67u
* FD: PMOS diode carrying the three followers' current (no extra branch)
XMFD FD FD VDD VDD sg13_lv_pmos w=0.3u l=5u
Xu1 AMP N1 FD VSS VBN PRESET PORB ota_pru
Xu2 N1 N2 FD VSS VBN PRESET PORB ota_pru
Xu3 N2 INN FD VSS VBN PRESET PORB ota_pru
* estimated wire loads (schematic only)
CW_INN INN VSS 2f
CW_N1 N1 VSS 1f
CW_N2 N2 VSS 1f
CW_FD FD VSS 1f
.ends ota_fb

* ota_pru: one balanced pseudo-resistor unit. Two PMOS back to back, common
* source S, wells at S (no body effect). The gate follows S through an NMOS
* source follower (gate at S: no DC current drawn from the signal path) fed by
* a ~0.15 nA sink, so VSG of the pair is a device VGS that tracks process and
* temperature like the PMOS conduction, not a fixed voltage. Each unit sees a
* third of the swing (+-83 mV at +-250 mV): the pair then saturates at its
* forward current instead of conducting exponentially (no clamp).
* PRESET = 1: two series long NMOS pull G to VSS, the pair conducts hard.
* Ports: A B FD VSS VBN PRESET PORB
.subckt ota_pru A B FD VSS VBN PRESET PORB
XMa A G S S sg13_lv_pmos w=0.3u l=1u
XMb B G S S sg13_lv_pmos w=0.3u l=1u
* follower: G = S - VGS; drain at FD = VDD - |VGS_p| (shared diode in ota_fb)
* so VDG is ~0.3 V lower: its gate-drain tunnelling lands on S (1.5 pA at
* ff_hot with the drain at VDD).
XMf FD S G VSS sg13_lv_nmos w=0.3u l=10u
* sink ~0.15 nA: L = 20x that of the IOTA diode (subthreshold I ~ L^-0.6 here)
XMs G VBN VSS VSS sg13_lv_nmos w=0.3u l=400u
* PRESET switch to PORB (= 0 V while PRESET = 1). When off, PORB = VDD so G is
* its source and VGS = -VG (-0.2..-0.35 V): leaks pA at ff_hot, where a switch
* to VSS at VGS = 0 leaked 0.8 nA into G.
XMr G PRESET PORB VSS sg13_lv_nmos w=0.3u l=4u
* estimated wire loads (schematic only)
CW_S S VSS 1f
CW_G G VSS 1f
.ends ota_pru
