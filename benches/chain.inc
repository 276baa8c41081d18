* chain.inc: the analog chain alone, for the .op-based analyses (noise, and
* the quiet bench's noise sizing): det -> ota -> trig input network (Cc,
* restore to VREF) with the comparator's input gate (~2 fF), the test mux in
* run mode and the ladder at the nominal codes. Bias currents and PORB/PRESET
* come from the bench (ideal sources: an .op of the bias block can land in a
* second DC state, and with the comparator's latch the .op did not converge;
* see docs/failures.md).
.subckt chain VDD VSS RFIN IDET IOTA ITRIG VH VREF VL TRIG PORB PRESET
Xladder VDD VSS VH VREF VL VDD VSS VSS VSS VDD VSS VSS VSS ladder
Xdet VDD VSS RFIN IDET PORB PRESET DET det
Xota VDD VSS DET IOTA PORB PRESET AMP ota
Xtrig VDD VSS AMP TRIG VREF ITRIG trig_in
CTG TRIG VSS 2f
Xtestmux VDD VSS VSS PRESET VREF TRIG ATB0 ATB1 testmux
CA0 ATB0 VSS 5f
CA1 ATB1 VSS 5f
.ends chain
