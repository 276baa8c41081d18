* ota: capacitive-feedback band-pass stage, DET -> AMP, gain -Cin/Cf = -2.9 (pondwake)
*
* DET --Cin 0.15p--+-- INN --[ota_amp]-- AMP --> Cc of trig
*                  +-- Cf 52f ----------+
*                  +-- pseudo-resistor -+   (4 balanced units, ~6-16 Gohm)
*                  +-- reset switch ----+   (PRESET: INN = AMP)
* INP sits at VB, the IOTA diode stack inside the cell (0.50 V tt, 0.61 ss_cold,
* 0.37 ff_hot); AMP rests at VB through the pseudo-resistor.
* Gain: the detector's DC-equivalent swing is (dI/I) * VA(M1) ~ 60-100 mV with
* det's weak-inversion M1 (VA ~2 V). G was set from the step and noise benches:
* G = 2.5 gave a 85 mV step at ss_70 (aim 95), G = 3.3 gave 2.84 mV of noise at
* ff_hot (aim 2.5); G = Cin/Cf = 2.87 sits between. AMP stays within +-250 mV
* at ss_cold (step bench).
* Cin 150 fF keeps the DET pole (R_DET 106-266 Mohm) above 3 kHz at every
* corner (loop bench prints it).
* Low corner: pseudo-resistor with Cf, 0.19-0.50 kHz over the five corners
* (loop bench, current injected at DET, TRIG -3 dB points); upper corner: the OTA
* loop (beta*gm/C_L, C_L = XCL 121 fF + the trigger input) with the DET pole.
* Reset: a minimum NMOS (0.15/0.13) shorts INN to AMP while PRESET = 1. The
* first cut pulled every pseudo-resistor gate to 0 V instead: the followers
* then ran at ~0.4 uA each, and at release their channel charge (~12 fC) landed
* on Cf and kicked AMP by -55 mV (tt), -85 mV (ff_hot). The switch's own charge
* is ~0.1 fC (computed): TRIG moves +1.5 mV (tt, ss_cold), -7 mV (ff_hot) at
* release (power-up bench, 60 ms reset), and the reset
* no longer draws 1.2 uA.
* Current (IOTA included): 3.8 nA at tt, from the chain .op (supply minus
* det's M1 and I_DET).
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
* AMP load: 121 fF cmim (9 x 9 um) sets the OTA loop crossover (loop
* bench, with the 3 pF / 50 fF trigger stand-in: 3.9 kHz tt, 2.6 kHz ss_cold,
* 6.2 kHz ff_hot; PM 109-117 deg)
XCL AMP VSS cap_cmim w=9u l=9u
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

* ota_fb: Cin, Cf, the feedback pseudo-resistor (4 units in series) and the
* reset switch. Cin 150 fF (10 x 10 um), Cf 52.2 fF (5.9 x 5.9 um): G = 2.87.
* INN's leakage budget at ff_hot: M2's gate (0.5/2) and the units' junctions,
* a few pA (estimated), against ~6-16 Gohm: AMP rests 8 mV below its reset
* level at ff_hot (0.366 V; 0.374 V while INN is shorted to AMP), 1 mV above
* it at tt (power-up bench).
* Ports: VDD VSS DET INN AMP VBN PRESET PORB
.subckt ota_fb VDD VSS DET INN AMP VBN PRESET PORB
XCIN DET INN cap_cmim w=10u l=10u
XCF AMP INN cap_cmim w=5.9u l=5.9u
* FD: PMOS diode carrying the four followers' current (no extra branch)
XMFD FD FD VDD VDD sg13_lv_pmos w=0.3u l=5u
* reset switch INN-AMP (PRESET = 1); off: VGS = -INN ~ -0.4 V
XSWF AMP PRESET INN VSS sg13_lv_nmos w=0.15u l=0.13u
Xu1 AMP N1 FD VSS VBN ota_pru
Xu2 N1 N2 FD VSS VBN ota_pru
Xu3 N2 N3 FD VSS VBN ota_pru
Xu4 N3 INN FD VSS VBN ota_pru
* estimated wire loads (schematic only)
CW_INN INN VSS 2f
CW_N1 N1 VSS 1f
CW_N2 N2 VSS 1f
CW_N3 N3 VSS 1f
CW_FD FD VSS 1f
.ends ota_fb

* ota_pru: one balanced pseudo-resistor unit. Two PMOS back to back, common
* source S, wells at S (no body effect). The gate follows S through an NMOS
* source follower (gate at S: no DC current drawn from the signal path) fed by
* a ~0.15 nA sink, so VSG of the pair is a device VGS that tracks process and
* temperature like the PMOS conduction, not a fixed voltage. Each unit sees a
* quarter of the swing (+-62 mV at +-250 mV): the pair then saturates at its
* forward current instead of conducting exponentially (no clamp).
* Middle nodes S, G and the chain nodes N1-N3: leakage at ff_hot (junctions of
* 0.3 um devices, follower gate-drain tunnelling ~1.5 pA into S) against the
* unit's ~1.5-4 Gohm (a quarter of the feedback resistor): a few mV per unit
* (estimated).
* Ports: A B FD VSS VBN
.subckt ota_pru A B FD VSS VBN
XMa A G S S sg13_lv_pmos w=0.3u l=1u
XMb B G S S sg13_lv_pmos w=0.3u l=1u
* follower: G = S - VGS; drain at FD = VDD - |VGS_p| (shared diode in ota_fb)
* so VDG is ~0.3 V lower: its gate-drain tunnelling lands on S (1.5 pA at
* ff_hot with the drain at VDD).
XMf FD S G VSS sg13_lv_nmos w=0.3u l=10u
* sink ~0.15 nA: L = 20x that of the IOTA diode (subthreshold I ~ L^-0.6 here)
XMs G VBN VSS VSS sg13_lv_nmos w=0.3u l=400u
* estimated wire loads (schematic only)
CW_S S VSS 1f
CW_G G VSS 1f
.ends ota_pru
