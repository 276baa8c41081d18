* det_pole: the DET pole, AC from a current injected at DET to TRIG (R1)
*
* The detector at its working point, loaded by the OTA (Cin into INN) with the
* trigger's input network on AMP, as in the macro: the loop bench's circuit
* with both loops closed (its break sources at 0 V, AC 0), so the .op starts
* from benches/nodeset_loop.inc, and op_post.py fails the run when ngspice
* fell back to its transient op (R19). The whole macro's .op fell back to the
* transient op at ss_cold even from the full end state of a 400 ms power-up
* (the bias core's gate G, as in the quiet bench), and so did this circuit
* with a copy of the bias block beside it, powered or at 0 V. So the receiving
* blocks are fed by ideal sources set to the bias block's own output currents
* at the corner (benches/bias_corner.inc). The loop bench's 1 nA would set
* the DET pole 1.38x too high at ss_cold (R_DET ~ 1/I).
* A small-signal current (1 A AC, linear analysis) enters DET. Two transfers:
* - DET's own impedance Z_DET = v(DET)/i: the servo makes DET low at DC, then
*   R_DET || 1/(s C_DET) above the servo's corner; det_pole_khz is its upper
*   -3 dB corner (from the peak of |Z_DET|): R1's DET pole.
* - DET -> TRIG, v(TRIG)/i: the band-pass of the chain (servo, OTA's low
*   corner and the TRIG restore below, DET pole and OTA loop above);
*   det_trig_hi_khz is its upper -3 dB corner, det_trig_lo_hz its lower one.
.include $ROOT/cells/det.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/trig.spice
.include $ROOT/cells/ladder.spice
.include $ROOT/benches/nodeset_loop.inc
.option itl1=500
Vdd VDD 0 {vdd}
* run mode, reset released: PORB high, PRESET low
Vporb PORB 0 {vdd}
Vpre PRESET 0 0
* the bias block's output currents at the corner
.include $ROOT/benches/bias_corner.inc
Iidet VDD IDET {ib}
Iiota VDD IOTA {ib}
Iitrig VDD ITRIG {ib}
Iilad VDD VH {ilad}
XL VDD 0 VH VREF VL VDD 0 0 0 VDD 0 0 0 ladder
* the detector (its servo loop closed through Vsv at 0 V)
XDc VDD 0 RFIN IDET PORB PRESET DETC PG det_core
Vsv DETC DETS dc 0 ac 0
XDs VDD 0 DETS PG IDET PRESET PORB det_servo
Rs RFIN 0 50
* the OTA (its feedback loop closed through Vot at 0 V)
XOb VDD 0 IOTA VBN ota_bias
XOa VDD 0 IOTA INNA VBN AMP ota_amp
Vot INNF INNA dc 0 ac 0
XOf VDD 0 DETC INNF AMP VBN PRESET PORB ota_fb
* AMP's load: the trigger's input network and the comparator's input gate
XT VDD 0 AMP TRIG VREF ITRIG trig_in
CTG TRIG 0 10f
* the macro's wire loads on DET, AMP and TRIG (cells/pondwake.spice)
CW_DET DETC 0 3f
CW_AMP AMP 0 3f
CW_TRIG TRIG 0 2f
* the injection: AC only, DC 0 (it does not move the operating point)
Iinj 0 DETC dc 0 ac 1
.control
set num_threads=1
let nb = 1e9 * @iidet[dc]
let nl = 1e9 * @iilad[dc]
echo "ib_na = $&nb"
echo "ilad_na = $&nl"
op
echo "det_v = $&v(detc)"
echo "amp_v = $&v(amp)"
let dtr = 1000 * (v(trig) - v(vref))
echo "trig_offset_mv = $&dtr"
ac dec 40 0.1 1meg
let zd = db(v(detc))
let zt = db(v(trig))
meas ac zdmax max zd
meas ac fdpk max_at zd
let zd3 = zdmax - 3
meas ac fdhi when zd=zd3 fall=1 from=fdpk
meas ac ztmax max zt
meas ac ftpk max_at zt
let zt3 = ztmax - 3
meas ac fthi when zt=zt3 fall=1 from=ftpk
meas ac ftlo when zt=zt3 rise=last to=ftpk
let rdet = 1e-6 * 10^(zdmax / 20)
let ztr = 1e-6 * 10^(ztmax / 20)
let fdk = fdhi / 1000
let ftk = fthi / 1000
echo "rdet_mohm = $&rdet"
echo "z_trig_mohm = $&ztr"
echo "det_peak_hz = $&fdpk"
echo "det_pole_khz = $&fdk"
echo "det_trig_peak_hz = $&ftpk"
echo "det_trig_lo_hz = $&ftlo"
echo "det_trig_hi_khz = $&ftk"
.endc
.end
