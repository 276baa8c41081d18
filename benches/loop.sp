* loop: phase margins of the OTA's capacitive feedback loop and the detector's
* bias servo (ota_pm, servo_pm)
*
* One circuit at its operating point (VDD flat at vdd): two loops, each broken by a series voltage injection at a point where the
* impedance looking back is far below the one looking forward, so the
* operating point does not move and T = -v(back) / v(forward):
* - servo: between DET (det_core's drain, R_DET ~ 0.2 Gohm || C_DET) and the
*   servo pseudo-resistor's input (two PMOS diodes, Tohm at rest); DET loaded
*   by the real OTA;
* - OTA: between INN of the feedback network (Cin + Cf ~ 0.2 pF) and the
*   amplifier's inverting gate (a few fF); AMP loaded by the real trigger
*   input network (Cc into TRIG) as in the macro.
* The ladder sets VREF, VH, VL. The .op starts from the working state
* (benches/nodeset_loop.inc) and op_post.py fails the run when ngspice fell
* back to its transient op (R19). PM = 180 deg + phase of T where
* |T| = 1.
.include $ROOT/cells/det.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/trig.spice
.include $ROOT/benches/nodeset_loop.inc
.option itl1=500
Vdd VDD 0 {vdd}
* run mode, reset released: PORB high, PRESET low. The bias currents come from
* ideal 1 nA / 2 nA sources (the bias block's .op from a nodeset fell back to
* the transient op here); the loops under test do not include the bias block,
* and at the corners its current is 0.7-1.7 nA, not 1 nA (a stand-in of the
* bench, stated)
Vporb PORB 0 {vdd}
Vpre PRESET 0 0
Iidet VDD IDET 1n
Iiota VDD IOTA 1n
Iitrig VDD ITRIG 1n
Iilad VDD VH 2n
XL VDD 0 VH VREF VL VDD 0 0 0 VDD 0 0 0 ladder
* detector with its servo broken
XDc VDD 0 RFIN IDET PORB PRESET DETC PG det_core
Vsv DETC DETS dc 0 ac 0
XDs VDD 0 DETS PG IDET PRESET PORB det_servo
Rs RFIN 0 50
* OTA with its feedback loop broken at INN
XOb VDD 0 IOTA VBN ota_bias
XOa VDD 0 IOTA INNA VBN AMP ota_amp
Vot INNF INNA dc 0 ac 0
XOf VDD 0 DETC INNF AMP VBN PRESET PORB ota_fb
* AMP's load: the trigger's input network (Cc into TRIG, restore to VREF) and
* the comparator's input gate (~5 um2, ~10 fF). The comparator itself is
* left out: it adds only that gate here.
XT VDD 0 AMP TRIG VREF ITRIG trig_in
CTG TRIG 0 10f
.control
set num_threads=1
op
echo "det_v = $&v(detc)"
echo "amp_v = $&v(amp)"
* servo loop
alter Vsv ac=1
ac dec 20 1m 1meg
let t = -v(detc) / v(dets)
let mag = db(t)
let ph = 180 / pi * cph(t)
meas ac fsv when mag=0 fall=1
meas ac phsv find ph at=fsv
let pm = 180 + phsv
echo "servo_fc_hz = $&fsv"
echo "servo_pm_deg = $&pm"
* OTA loop
alter Vsv ac=0
alter Vot ac=1
ac dec 20 1 10meg
let t = -v(innf) / v(inna)
let mag = db(t)
let ph = 180 / pi * cph(t)
meas ac fot when mag=0 fall=1
meas ac phot find ph at=fot
let pm = 180 + phot
echo "ota_fc_hz = $&fot"
echo "ota_pm_deg = $&pm"
.endc
.end
