* trig_net: the trigger's input network under a pattern-shaped source (R3)
*
* Six copies of the trigger's input network (cells/trig.spice, trig_in: Cc
* 4.5 pF from AMP into TRIG, the two balanced PMOS restore units to VREF, the
* ITRIG diode that biases them), each with the comparator's input gate (10 fF)
* and the macro's wire load (2 fF) on TRIG, each fed its own ITRIG from an
* ideal source at the bias block's current at the corner
* (benches/bias_corner.inc). VREF is an ideal source at the ladder's level at
* the corner (the ladder at code 8/8 fed I_LAD of bias_corner.inc: 500 mV tt,
* 555 mV ss_cold, 453 mV ff_hot), so VREF's own movement (R4, the link bench)
* is not in these figures. The comparator's logic and the test mux are left
* out: their leaks on TRIG (~50 fA at ff_hot) set TRIG's rest, which the idle
* bench's trig_rest_mv bounds.
* AMP is an ideal source: the OTA's output for a Manchester frame modelled as
* pulses of +A and -A about its rest level, with first-order edges (50 us time
* constant, the OTA's upper corner), after a 16 ms silence (TS):
* - frame copies XF1 (A = 150 mV, the step at 10 mV) and XF3 (A = 300 mV): a
*   16-bit pattern 1011 0011 1000 1101, bit 1 = (+A, -A), bit 0 = (-A, +A),
*   500 us a bit, i.e. runs of one and two half-bits (250 us and 500 us
*   pulses), repeated NREP times (8 ms each);
* - probe copies XP1, XN1 (+150, -150 mV) and XP3, XN3 (+300, -300 mV): AMP
*   steps by A at TS (same edge) and stays.
* The run starts from the .op of the rest state (no uic); op_post.py fails
* the run when ngspice fell back to its transient op.
* Figures:
* - tau_pos_ms, tau_neg_ms (A = 150 mV), tau_pos_300_ms, tau_neg_300_ms: the
*   1/e time of TRIG's decay after a held positive or negative pulse: from
*   the peak of |TRIG - VREF| after the edge to the time it has fallen to
*   peak/e (large-signal: the restore saturates beyond ~100 mV);
*   tau_ratio_150, tau_ratio_300: tau_pos / tau_neg; tau_ratio (printed by
*   benches/trig_net_post.py): the larger of ratio and 1/ratio over both
*   amplitudes.
* - trig_rest_mv: TRIG - VREF averaged over the last 1 ms of silence.
* - trig_mean_mv, trig_mean_300_mv: TRIG - VREF averaged over the last
*   pattern repetition (the frame's mean relative to VREF).
* - trig_shift_mv, trig_shift_300_mv: the largest excursion of TRIG's mean
*   from its rest over the frame: the mean over each repetition of TRIG -
*   VREF less the source's own deviation (AMP - its rest level; Cc/(Cc +
*   C_TRIG) = 0.998, so the remainder is the restore's charge on Cc) less
*   trig_rest_mv, per repetition into shifts.txt; benches/trig_net_post.py
*   prints the signed largest at each amplitude and trig_drift_mv, the
*   largest magnitude of both (the row).
* - amp_mean_mv: AMP's own mean over the last repetition (a check that the
*   source is DC-free there).
.include $ROOT/cells/trig.spice
.include $ROOT/benches/bias_corner.inc
* VREF at the corner (the ladder's level with I_LAD at code 8/8)
.param vrefv={vdd < 1.14 ? 0.555 : (vdd > 1.26 ? 0.453 : 0.500)}
* AMP's rest level (the OTA's output sits near VREF; Cc is linear, so its
* level does not enter the figures)
.param ampv=0.5
Vdd VDD 0 {vdd}
Vref VREF 0 {vrefv}
* one copy of the network: its own ITRIG source and TRIG's loads
.subckt tnet VDD AMP TRIG VREF
Iitrig VDD ITRIG {ib}
XT VDD 0 AMP TRIG VREF ITRIG trig_in
CTG TRIG 0 10f
CW_TRIG TRIG 0 2f
.ends tnet
* --- the sources. GATE: 0 in the silence, 1 from TS = 16 ms. PAT: the
* pattern's half-bits as +-1 with 1 us transitions, repeating every 8 ms from
* t = 0 (TS is two repetitions, so the frame starts at the pattern's start);
* its first point is the last half-bit's level, so the repetition is seamless
Vgate GATE 0 PWL(0 0 16m 0 16.001m 1)
Vpat PAT 0 PWL(0u -1 1u 1 250u 1 251u -1 750u -1 751u 1 1250u 1 1251u -1
+ 1500u -1 1501u 1 1750u 1 1751u -1 2250u -1 2251u 1 2500u 1 2501u -1
+ 2750u -1 2751u 1 3250u 1 3251u -1 3500u -1 3501u 1 3750u 1 3751u -1
+ 4000u -1 4001u 1 4250u 1 4251u -1 4750u -1 4751u 1 5000u 1 5001u -1
+ 5250u -1 5251u 1 5500u 1 5501u -1 5750u -1 5751u 1 6250u 1 6251u -1
+ 6500u -1 6501u 1 6750u 1 6751u -1 7250u -1 7251u 1 7750u 1 7751u -1
+ 8000u -1) r=0
* the frame: PAT gated, then the OTA's first-order edge (50 us)
Bfr FR0 0 V=v(PAT)*v(GATE)
Rfr FR0 FR 50k
Cfr FR 0 1n
* the probe step: GATE with the same edge
Rst GATE ST 50k
Cst ST 0 1n
Vamp AMP0 0 {ampv}
EF1 AF1 AMP0 FR 0 0.15
EF3 AF3 AMP0 FR 0 0.30
EP1 AP1 AMP0 ST 0 0.15
EN1 AN1 AMP0 ST 0 -0.15
EP3 AP3 AMP0 ST 0 0.30
EN3 AN3 AMP0 ST 0 -0.30
XF1 VDD AF1 TF1 VREF tnet
XF3 VDD AF3 TF3 VREF tnet
XP1 VDD AP1 TP1 VREF tnet
XN1 VDD AN1 TN1 VREF tnet
XP3 VDD AP3 TP3 VREF tnet
XN3 VDD AN3 TN3 VREF tnet
.control
set num_threads=1
save v(vref) v(amp0) v(af1) v(af3) v(tf1) v(tf3) v(tp1) v(tn1) v(tp3) v(tn3)
let nb = 1e9 * @i.xf1.iitrig[dc]
echo "ib_na = $&nb"
* from the .op of the rest state: TS = 16 ms of silence, then 75 repetitions
tran 10u 616m 0 100u
* --- tau: the 1/e time of each probe, from its peak after the edge (mV, ms)
let dp1 = 1000 * (v(tp1) - v(vref))
let dn1 = -1000 * (v(tn1) - v(vref))
let dp3 = 1000 * (v(tp3) - v(vref))
let dn3 = -1000 * (v(tn3) - v(vref))
meas tran pkp1 max dp1 from=16m to=18m
meas tran tkp1 max_at dp1 from=16m to=18m
let thp1 = pkp1 / exp(1)
meas tran tep1 when dp1=thp1 fall=1 from=tkp1
meas tran pkn1 max dn1 from=16m to=18m
meas tran tkn1 max_at dn1 from=16m to=18m
let thn1 = pkn1 / exp(1)
meas tran ten1 when dn1=thn1 fall=1 from=tkn1
meas tran pkp3 max dp3 from=16m to=18m
meas tran tkp3 max_at dp3 from=16m to=18m
let thp3 = pkp3 / exp(1)
meas tran tep3 when dp3=thp3 fall=1 from=tkp3
meas tran pkn3 max dn3 from=16m to=18m
meas tran tkn3 max_at dn3 from=16m to=18m
let thn3 = pkn3 / exp(1)
meas tran ten3 when dn3=thn3 fall=1 from=tkn3
let taup1 = 1000 * (tep1 - tkp1)
let taun1 = 1000 * (ten1 - tkn1)
let taup3 = 1000 * (tep3 - tkp3)
let taun3 = 1000 * (ten3 - tkn3)
let rat1 = taup1 / taun1
let rat3 = taup3 / taun3
echo "trig_peak_pos_mv = $&pkp1"
echo "trig_peak_neg_mv = $&pkn1"
echo "tau_pos_ms = $&taup1"
echo "tau_neg_ms = $&taun1"
echo "tau_pos_300_ms = $&taup3"
echo "tau_neg_300_ms = $&taun3"
echo "tau_ratio_150 = $&rat1"
echo "tau_ratio_300 = $&rat3"
* --- the frame: TRIG - VREF (mV), and the same less the source's deviation
let d1 = 1000 * (v(tf1) - v(vref))
let d3 = 1000 * (v(tf3) - v(vref))
let s1 = d1 - 1000 * (v(af1) - v(amp0))
let s3 = d3 - 1000 * (v(af3) - v(amp0))
let a1 = 1000 * (v(af1) - v(amp0))
meas tran rest1 avg d1 from=15m to=16m
meas tran rest3 avg d3 from=15m to=16m
meas tran mean1 avg d1 from=608m to=616m
meas tran mean3 avg d3 from=608m to=616m
meas tran amean avg a1 from=608m to=616m
* the mean of each repetition k (from 16 ms + k 8 ms), less the rest
let nrep = 75
let sh1 = vector(75)
let sh3 = vector(75)
let k = 0
while k < nrep
  let ta = 16e-3 + k * 8e-3
  let tb = ta + 8e-3
  set tas = "$&ta"
  set tbs = "$&tb"
  meas tran ms1 avg s1 from=$tas to=$tbs
  meas tran ms3 avg s3 from=$tas to=$tbs
  let sh1[k] = ms1 - rest1
  let sh3[k] = ms3 - rest3
  let k = k + 1
end
* the shifts per repetition, one table (benches/trig_net_post.py picks the
* largest of each and the row's figure)
let f1 = sh1[0]
let f3 = sh3[0]
* in a plot of their own, so the table has their 75 rows and no time scale
set tp = $curplot
setplot new
let w1 = {$tp}.sh1
let w3 = {$tp}.sh3
wrdata shifts.txt w1 w3
setplot $tp
echo "trig_rest_mv = $&rest1"
echo "trig_mean_mv = $&mean1"
echo "trig_mean_300_mv = $&mean3"
echo "trig_shift_16b_mv = $&f1"
echo "trig_shift_16b_300_mv = $&f3"
echo "amp_mean_mv = $&amean"
.endc
.end
