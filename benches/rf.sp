* rf: RFIN at 868 MHz: input impedance, the L-match's gain, the source level for 10 mV
*
* The detector at its working point, loaded by the OTA and the trigger's input
* network as in the macro (det, ota, trig_in and the ladder, the circuit of
* the det_pole bench with the whole det and ota cells). The receiving blocks
* are fed by ideal sources at the bias block's own output currents at the
* corner (benches/bias_corner.inc): every .op with the bias block fell back to
* the transient op at ss_cold. The .op starts from benches/nodeset_rf.inc,
* and rf_post.py fails the run when ngspice fell back to its transient op.
*
* RFIN is driven from a 50 ohm source (EMF: AC 1 V) through the off-core
* L-match: series C from the source, shunt L at RFIN. The shunt L is also
* RFIN's DC return to VSS (M1's source current, ~11 I_B, flows through it), so
* the match is series C / shunt L and not the other way round. The inductor's
* loss is a parallel resistor Q * w0 * L (Q = 20 at 868 MHz), as in
* benches/rfscale.inc; the capacitor is lossless. A 0 V source Vri between the
* match and the pin carries the current into RFIN: Z_in = v(RFIN) / i(Vri).
*
* Match sizes: designed for RFIN's impedance at tt and kept the same at every
* corner, as a product's board would (see the .param line below).
*
* Printed (raw, at 868 MHz): zin_re_ohm, zin_im_ohm (Z_in), vrfin_re, vrfin_im
* (v(RFIN) per volt of EMF), vsrcm_re, vsrcm_im (the match's input per volt of
* EMF), match_l_nh, match_c_ff, match_q (the match as simulated), i_m1_na
* (M1's DC current out of RFIN), and from a sweep
* 600-1200 MHz: the frequency of the largest v(RFIN) and the -3 dB band.
* rf_post.py turns them into the rows' figures (pondwake/rf.py).
.include $ROOT/cells/det.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/trig.spice
.include $ROOT/cells/ladder.spice
.include $ROOT/benches/nodeset_rf.inc
.option itl1=500
.param f0=868e6 qind=20
* L-match, designed for Z_in at tt: the schematic run of this bench at tt
* (signoff sim ... rf --corner tt, schematic) gave Z_in = 63.1 - j12665 ohm, i.e.
* 2.54 Mohm || 14.5 fF (M1's 1/g_s ~ UT / 10.7 nA with its source
* junctions and gate overlap); `python3 -m pondwake.rf 63.1132 -12664.6`
* gives L = 158.6 nH, C = 198.1 fF: L resonates the pin's 14.5 fF and, with
* its own loss (Q w0 L = 17.3 kohm, far below 2.54 Mohm, so the inductor's Q
* sets the gain), leaves a node of ~17 kohm that the series C steps down to
* 50 ohm; gain 9.27 V/V of EMF. Rounded to three digits (159 nH, 198 fF:
* S11 -33 dB at tt); the nearest stock parts, 160 nH and 0.20 pF, would give
* S11 -15 dB and 9.17 V/V (computed, pondwake/rf.py network).
.param lm=159n cm=198f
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
* the ladder at the nominal codes (8, 8), as in the macro's benches
XL VDD 0 VH VREF VL VDD 0 0 0 VDD 0 0 0 ladder
XD VDD 0 RFIN IDET PORB PRESET DET det
XO VDD 0 DET IOTA PORB PRESET AMP ota
* AMP's load: the trigger's input network and the comparator's input gate
XT VDD 0 AMP TRIG VREF ITRIG trig_in
CTG TRIG 0 10f
* the macro's wire loads on DET, AMP and TRIG (cells/pondwake.spice)
CW_DET DET 0 3f
CW_AMP AMP 0 3f
CW_TRIG TRIG 0 2f
* 50 ohm source, EMF 1 V AC
Vs SRC 0 dc 0 ac 1
Rsrc SRC SRCM 50
* off-core L-match
Cm SRCM RFX {cm}
Lm RFX 0 {lm}
RQm RFX 0 {qind*6.283185307*f0*lm}
Vri RFX RFIN dc 0 ac 0
.control
set num_threads=1
op
* the match as simulated (rf_post.py checks the gain against it)
let lm_nh = 1e9 * @lm[inductance]
let cm_ff = 1e15 * @cm[capacitance]
let qv = @rqm[resistance] / (2 * pi * 868e6 * @lm[inductance])
echo "match_l_nh = $&lm_nh"
echo "match_c_ff = $&cm_ff"
echo "match_q = $&qv"
let im1 = -1e9 * i(vri)
echo "i_m1_na = $&im1"
echo "det_v = $&v(det)"
echo "vg_v = $&v(xd.xcore.vg)"
* the working state: the load on (DET within 0.8 V of VDD) and M1 conducting
let opok = (v(det) gt (v(vdd) - 0.8)) and (im1 gt 1)
ac lin 1 868meg 868meg
let zin = v(rfin) / i(vri)
let zr = real(zin)
let zi = imag(zin)
let vr = real(v(rfin))
let vi = imag(v(rfin))
let sr = real(v(srcm))
let si = imag(v(srcm))
if op1.opok
  echo "zin_re_ohm = $&zr"
  echo "zin_im_ohm = $&zi"
  echo "vrfin_re = $&vr"
  echo "vrfin_im = $&vi"
  echo "vsrcm_re = $&sr"
  echo "vsrcm_im = $&si"
else
  echo "operating point not the working one (DET $&op1.v(det) V, M1 $&op1.im1 nA): no figures"
end
ac lin 601 600meg 1200meg
let gm = mag(v(rfin))
meas ac gpk max gm
meas ac fpk max_at gm
let g3 = gpk / sqrt(2)
meas ac flo when gm=g3 rise=1
meas ac fhi when gm=g3 fall=last
let fpm = fpk / 1e6
let bwm = (fhi - flo) / 1e6
echo "gain_peak_mhz = $&fpm"
echo "gain_band_mhz = $&bwm"
.endc
.end
