* pondwake: always-on wake-up receiver macro, top level (wiring only)
*
* RFIN -> det -> DET -> ota -> AMP -> trig (Cc, TRIG, comparator) -> DOUT
* bias feeds det, ota, trig and the ladder (ILAD enters the ladder at VH) and
* makes the power-on reset PORB / PRESET; testmux reaches VREF and TRIG.
* DOUT's stated maximum load: 200 fF (benches load it so).
*
* Ports (the macro's order): VDD VSS RFIN DOUT TH3 TH2 TH1 TH0 TL3 TL2 TL1 TL0 TEST ATB0 ATB1
.subckt pondwake VDD VSS RFIN DOUT TH3 TH2 TH1 TH0 TL3 TL2 TL1 TL0 TEST ATB0 ATB1
Xbias VDD VSS IDET IOTA ITRIG VH PORB PRESET bias
Xladder VDD VSS VH VREF VL TH3 TH2 TH1 TH0 TL3 TL2 TL1 TL0 ladder
Xdet VDD VSS RFIN IDET PORB PRESET DET det
Xota VDD VSS DET IOTA PORB PRESET AMP ota
Xtrig VDD VSS AMP TRIG VREF VH VL ITRIG PORB PRESET DOUT trig
Xtestmux VDD VSS TEST PRESET VREF TRIG ATB0 ATB1 testmux

* estimated wire loads between blocks (schematic only): short local routes
* 3 fF; the bias current lines and PORB/PRESET run to every block, 5 fF
CW_IDET IDET VSS 5f
CW_IOTA IOTA VSS 5f
CW_ITRIG ITRIG VSS 5f
CW_PORB PORB VSS 5f
CW_PRESET PRESET VSS 5f
CW_VH VH VSS 3f
CW_VREF VREF VSS 5f
CW_VL VL VSS 3f
CW_DET DET VSS 3f
CW_AMP AMP VSS 3f
CW_TRIG TRIG VSS 2f
.ends pondwake
