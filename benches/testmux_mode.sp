* testmux_mode: run mode against test mode, thresholds and the currents into
* VREF and TRIG with the test pins at either rail (R9, R23)
*
* Eight copies of the trigger's neighbourhood, each in one state, solved in
* one .op: the ladder at the nominal code 8/8 fed I_LAD into VH, the test mux,
* the trigger's input network (Cc from AMP, held at 0.5 V, the restore to
* VREF, the ITRIG diode; the comparator's input gate as 10 fF) and the
* macro's wire loads on VH, VREF, VL and TRIG. The bias block is left out:
* I_LAD and I_B are ideal sources at the bias block's own figures at the
* corner (benches/bias_corner.inc), as its core's gate G made every .op with
* it fall back to the transient op at ss_cold; op_post.py fails the run when
* the .op fell back. PRESET = 0 (reset released). The comparator's logic is
* left out: its gates on TRIG, VH and VL carry fA.
* States: run mode (TEST = 0) with ATB0 and ATB1 at 0 V or VDD, the four
* combinations (r00, r01, r10, r11); test mode (TEST = 1) with ATB0 read by
* a voltmeter that draws nothing and ATB1 forcing TRIG at ATB0's reading
* through 1 kohm (tm, the trim sweep's centre), at 0 V (t0) or at VDD (t1);
* and tm with the tester's 10 Gohm read-out on ATB0 (tr, printed apart).
* Measured:
* - the thresholds as the ladder sets them: hi = VH - VREF and lo = VREF - VL
*   in run mode, against hi = VH - ATB0 and lo = ATB0 - VL in test mode (the
*   tester forces TRIG relative to its reading of VREF); vth_diff_mv is the
*   largest |run - test| over the four run states (tm as test), both sides;
*   vth_diff_tester_mv the same with the 10 Gohm read-out (tr). TRIG's own
*   rest in run mode (the restore's offset, trig_rest_mv of the idle bench)
*   is printed as vth_diff_trig_mv: the same with hi = VH - TRIG, lo = TRIG
*   - VL in run mode.
* - i_vref_pa: the largest |current| into VREF from the mux over the four
*   run states and t0, t1; i_trig_pa: the largest |current| into TRIG from
*   the mux over the four run states (in test mode the mux drives TRIG by
*   design). Read through 0 V sources. The restore's current into VREF is
*   printed apart (i_vref_restore_test_pa, t0 and t1): with TRIG forced to a
*   rail it carries its saturation current, a property of the trigger; the
*   trim sweeps keep TRIG within 40 mV of VREF.
.include $ROOT/cells/ladder.spice
.include $ROOT/cells/testmux.spice
.include $ROOT/cells/trig.spice
.include $ROOT/benches/bias_corner.inc
.option itl1=500
Vdd VDD 0 {vdd}
Vpre PRESET 0 0
Vamp AMP 0 0.5
Vt0 T0 0 0
Vt1 T1 0 {vdd}
* one state: VREFM is the mux's VREF port and VREFX the restore's, each
* joined to the ladder's VREF through a 0 V source outside; TRIGM is the
* mux's TRIG port, joined to TRIG the same way
.subckt mode VDD TEST PRESET AMP ATB0 ATB1 VH VREF VL TRIG VREFX VREFM TRIGM
Iilad VDD VH {ilad}
Iitrig VDD ITRIG {ib}
XL VDD 0 VH VREF VL VDD 0 0 0 VDD 0 0 0 ladder
XT VDD 0 AMP TRIG VREFX ITRIG trig_in
XM VDD 0 TEST PRESET VREFM TRIGM ATB0 ATB1 testmux
CTG TRIG 0 10f
CW_VH VH 0 3f
CW_VREF VREF 0 5f
CW_VL VL 0 3f
CW_TRIG TRIG 0 2f
CA0 ATB0 0 5f
CA1 ATB1 0 5f
.ends mode
* run mode, ATB0 / ATB1 at 0 V or VDD
Xr00 VDD T0 PRESET AMP T0 T0 vh_r00 vr_r00 vl_r00 tr_r00 vx_r00 vm_r00 tm_r00 mode
Vr_r00 vr_r00 vx_r00 0
Vm_r00 vr_r00 vm_r00 0
Vt_r00 tr_r00 tm_r00 0
Xr01 VDD T0 PRESET AMP T0 T1 vh_r01 vr_r01 vl_r01 tr_r01 vx_r01 vm_r01 tm_r01 mode
Vr_r01 vr_r01 vx_r01 0
Vm_r01 vr_r01 vm_r01 0
Vt_r01 tr_r01 tm_r01 0
Xr10 VDD T0 PRESET AMP T1 T0 vh_r10 vr_r10 vl_r10 tr_r10 vx_r10 vm_r10 tm_r10 mode
Vr_r10 vr_r10 vx_r10 0
Vm_r10 vr_r10 vm_r10 0
Vt_r10 tr_r10 tm_r10 0
Xr11 VDD T0 PRESET AMP T1 T1 vh_r11 vr_r11 vl_r11 tr_r11 vx_r11 vm_r11 tm_r11 mode
Vr_r11 vr_r11 vx_r11 0
Vm_r11 vr_r11 vm_r11 0
Vt_r11 tr_r11 tm_r11 0
* test mode: ATB0 read out (no load), ATB1 at ATB0's reading through 1 kohm
Xtm VDD T1 PRESET AMP a0_tm a1_tm vh_tm vr_tm vl_tm tr_tm vx_tm vm_tm tm_tm mode
Vr_tm vr_tm vx_tm 0
Vm_tm vr_tm vm_tm 0
Vt_tm tr_tm tm_tm 0
Bf_tm f_tm 0 V = v(a0_tm)
Rf_tm f_tm a1_tm 1k
* test mode: ATB1 at 0 V and at VDD
Xt0 VDD T1 PRESET AMP a0_t0 T0 vh_t0 vr_t0 vl_t0 tr_t0 vx_t0 vm_t0 tm_t0 mode
Vr_t0 vr_t0 vx_t0 0
Vm_t0 vr_t0 vm_t0 0
Vt_t0 tr_t0 tm_t0 0
Xt1 VDD T1 PRESET AMP a0_t1 T1 vh_t1 vr_t1 vl_t1 tr_t1 vx_t1 vm_t1 tm_t1 mode
Vr_t1 vr_t1 vx_t1 0
Vm_t1 vr_t1 vm_t1 0
Vt_t1 tr_t1 tm_t1 0
* test mode with the tester's 10 Gohm read-out on ATB0
Xtr VDD T1 PRESET AMP a0_tr a1_tr vh_tx vr_tx vl_tx tr_tx vx_tx vm_tx tm_tx mode
Vr_tx vr_tx vx_tx 0
Vm_tx vr_tx vm_tx 0
Vt_tx tr_tx tm_tx 0
Rt_tr a0_tr 0 10G
Bf_tr f_tr 0 V = v(a0_tr)
Rf_tr f_tr a1_tr 1k
.control
set num_threads=1
op
* thresholds (mV): test mode against ATB0's reading
let hit = 1000 * (v(vh_tm) - v(a0_tm))
let lot = 1000 * (v(a0_tm) - v(vl_tm))
let hix = 1000 * (v(vh_tx) - v(a0_tr))
let lox = 1000 * (v(a0_tr) - v(vl_tx))
echo "hi_test_mv = $&hit"
echo "lo_test_mv = $&lot"
let dv = vector(4)
let dx = vector(4)
let dg = vector(4)
let ir = vector(6)
let it = vector(4)
let k = 0
foreach s r00 r01 r10 r11
  let hir = 1000 * (v(vh_$s) - v(vr_$s))
  let lor = 1000 * (v(vr_$s) - v(vl_$s))
  let hig = 1000 * (v(vh_$s) - v(tr_$s))
  let log = 1000 * (v(tr_$s) - v(vl_$s))
  echo "state $s: hi $&hir mV, lo $&lor mV; against TRIG: hi $&hig mV, lo $&log mV"
  let a = abs(hir - hit)
  let b = abs(lor - lot)
  let dv[k] = a + (b - a) * (b gt a)
  let a = abs(hir - hix)
  let b = abs(lor - lox)
  let dx[k] = a + (b - a) * (b gt a)
  let a = abs(hig - hit)
  let b = abs(log - lot)
  let dg[k] = a + (b - a) * (b gt a)
  * currents into VREF from the mux and from the restore, into TRIG from the
  * mux: each 0 V source's branch current runs out of the ladder's VREF (or
  * out of TRIG) into the block
  let ir[k] = abs(1e12 * i(vm_$s))
  let it[k] = abs(1e12 * i(vt_$s))
  let irs = -1e12 * i(vm_$s)
  let irr = -1e12 * i(vr_$s)
  let its = -1e12 * i(vt_$s)
  echo "state $s: into VREF $&irs pA from the mux, $&irr pA from the restore; into TRIG $&its pA from the mux"
  let k = k + 1
end
let ir[4] = abs(1e12 * i(vm_t0))
let ir[5] = abs(1e12 * i(vm_t1))
foreach s tm t0 t1 tx
  let irs = -1e12 * i(vm_$s)
  let irr = -1e12 * i(vr_$s)
  echo "state $s: into VREF $&irs pA from the mux, $&irr pA from the restore"
end
let i4 = -1e12 * i(vr_t0)
let i5 = -1e12 * i(vr_t1)
let irst = abs(i4) + (abs(i5) - abs(i4)) * (abs(i5) gt abs(i4))
echo "i_vref_restore_test_pa = $&irst"
let vd = vecmax(dv)
let vdx = vecmax(dx)
let vdg = vecmax(dg)
let imr = vecmax(ir)
let imt = vecmax(it)
echo "vth_diff_mv = $&vd"
echo "vth_diff_tester_mv = $&vdx"
echo "vth_diff_trig_mv = $&vdg"
echo "i_vref_pa = $&imr"
echo "i_trig_pa = $&imt"
.endc
.end
