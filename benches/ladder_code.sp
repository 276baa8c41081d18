* ladder_code: the threshold ladder at every code, with its trim switches (R8)
*
* The ladder (cells/ladder.spice) fed as in the macro: the bias block's I_LAD
* into VH, the bias's other outputs into NMOS diodes w=1u l=10u like the
* receiving blocks' inputs (as benches/bias_idet.sp). A real power-up (VDD
* 0 -> vdd in 10 us, uic, backward Euler), code 0 held 15 ms (the ladder's
* capacitors charge from I_LAD alone: VL still rose 9 mV between 5 and 6 ms
* at ss_cold), then codes 1..15
* on TH and TL together (one code pin source per bit drives TH_b and TL_b,
* static CMOS levels, 1 us edges), each held 3 ms: VREF's node (7.5 pF on
* R_L and the base diode, tau ~0.3-0.5 ms) settles within 10 uV. Each code is
* read 0.1 ms before the next edge (t_k = 14.9 ms + k * 3 ms):
* - VH - VREF (TH's threshold) and VREF - VL (TL's) at every code 0..15;
* - the step per code on each side, as mV and as a share of the mean step
*   (the mean LSB, (code 15 - code 0) / 15): no missing or negative step;
* - the drop across every closed switch (code bit 0: the PMOS shorts its
*   segment) at every code, as a share of the mean LSB's drop: that share is
*   R_on / R_LSB, which R8 asks <= 1/100 at ss 0 C 1.08 V with body effect
*   (each switch's bulk is its own segment end, as drawn).
* I_LAD (ilad_na) is read through a 0 V source at the end of code 15;
* vl_span_mv is how far VL moves over the codes.
.include $ROOT/cells/bias.spice
.include $ROOT/cells/ladder.spice
.option method=gear maxord=1
Vdd VDD 0 PWL(0 0 10u {vdd})
XB VDD 0 idet iota itrig vhb porb preset bias
Vih vhb vh 0
XD1 idet idet 0 0 sg13_lv_nmos w=1u l=10u
XD2 iota iota 0 0 sg13_lv_nmos w=1u l=10u
XD3 itrig itrig 0 0 sg13_lv_nmos w=1u l=10u
CL1 porb 0 5f
CL2 preset 0 5f
XL VDD 0 vh vref vl B3 B2 B1 B0 B3 B2 B1 B0 ladder
* the macro's wire loads on VH, VREF, VL (cells/pondwake.spice)
CW_VH vh 0 3f
CW_VREF vref 0 5f
CW_VL vl 0 3f
* code pins, bit b of the code on TH_b and TL_b: code 0 to 15 ms, code k
* from 15 ms + (k - 1) * 3 ms
Vb0 B0 0 PWL(0 0 15m 0 15.001m {vdd} 18m {vdd} 18.001m 0 21m 0 21.001m {vdd} 24m {vdd} 24.001m 0 27m 0 27.001m {vdd} 30m {vdd} 30.001m 0 33m 0 33.001m {vdd} 36m {vdd} 36.001m 0 39m 0 39.001m {vdd} 42m {vdd} 42.001m 0 45m 0 45.001m {vdd} 48m {vdd} 48.001m 0 51m 0 51.001m {vdd} 54m {vdd} 54.001m 0 57m 0 57.001m {vdd})
Vb1 B1 0 PWL(0 0 18m 0 18.001m {vdd} 24m {vdd} 24.001m 0 30m 0 30.001m {vdd} 36m {vdd} 36.001m 0 42m 0 42.001m {vdd} 48m {vdd} 48.001m 0 54m 0 54.001m {vdd})
Vb2 B2 0 PWL(0 0 24m 0 24.001m {vdd} 36m {vdd} 36.001m 0 48m 0 48.001m {vdd})
Vb3 B3 0 PWL(0 0 36m 0 36.001m {vdd})
.control
set num_threads=1
save v(vh) v(vref) v(vl) i(vih) v(xl.h3) v(xl.h2) v(xl.h1) v(xl.h0) v(xl.l0) v(xl.l1) v(xl.l2) v(xl.l3)
tran 10u 60m uic
* thresholds and switch drops (mV), switch b of each side
let dth = 1000 * (v(vh) - v(vref))
let dtl = 1000 * (v(vref) - v(vl))
let sh3 = 1000 * abs(v(vh) - v(xl.h3))
let sh2 = 1000 * abs(v(xl.h3) - v(xl.h2))
let sh1 = 1000 * abs(v(xl.h2) - v(xl.h1))
let sh0 = 1000 * abs(v(xl.h1) - v(xl.h0))
let sl0 = 1000 * abs(v(xl.l0) - v(xl.l1))
let sl1 = 1000 * abs(v(xl.l1) - v(xl.l2))
let sl2 = 1000 * abs(v(xl.l2) - v(xl.l3))
let sl3 = 1000 * abs(v(xl.l3) - v(vl))
let th = vector(16)
let vls = vector(16)
let tl = vector(16)
* worst closed-switch drop at each code, each side (mV)
let wh = vector(16)
let wl = vector(16)
let k = 0
while k < 16
  let tk = 14.9e-3 + k * 3e-3
  set ts = "$&tk"
  meas tran mth find dth at=$ts
  meas tran mtl find dtl at=$ts
  meas tran mvl find v(vl) at=$ts
  meas tran mh0 find sh0 at=$ts
  meas tran mh1 find sh1 at=$ts
  meas tran mh2 find sh2 at=$ts
  meas tran mh3 find sh3 at=$ts
  meas tran ml0 find sl0 at=$ts
  meas tran ml1 find sl1 at=$ts
  meas tran ml2 find sl2 at=$ts
  meas tran ml3 find sl3 at=$ts
  let th[k] = mth
  let tl[k] = mtl
  let vls[k] = mvl
  * bit b of k; a switch is closed (its segment shorted) where its bit is 0
  let c0 = 1 - (k - 2 * floor(k / 2))
  let c1 = 1 - (floor(k / 2) - 2 * floor(k / 4))
  let c2 = 1 - (floor(k / 4) - 2 * floor(k / 8))
  let c3 = 1 - floor(k / 8)
  let dh4 = vector(4)
  let dh4[0] = c0 * mh0
  let dh4[1] = c1 * mh1
  let dh4[2] = c2 * mh2
  let dh4[3] = c3 * mh3
  let dl4 = vector(4)
  let dl4[0] = c0 * ml0
  let dl4[1] = c1 * ml1
  let dl4[2] = c2 * ml2
  let dl4[3] = c3 * ml3
  let wh[k] = vecmax(dh4)
  let wl[k] = vecmax(dl4)
  let thk = th[k]
  let tlk = tl[k]
  let whk = 1000 * wh[k]
  let wlk = 1000 * wl[k]
  echo "code $&k: VH-VREF $&thk mV, VREF-VL $&tlk mV; worst closed switch $&whk uV (TH), $&wlk uV (TL)"
  let k = k + 1
end
meas tran ilad find i(vih) at=59.9m
let ilad_na = 1e9 * ilad
echo "ilad_na = $&ilad_na"
* VL (the base diode's level) over the codes: it moves with the current that
* the switch gates put into or take out of the string
let vlsp = 1000 * (vecmax(vls) - vecmin(vls))
echo "vl_span_mv = $&vlsp"
let c0h = th[0]
let c15h = th[15]
let c0l = tl[0]
let c15l = tl[15]
echo "vh_vref_code0_mv = $&c0h"
echo "vh_vref_code15_mv = $&c15h"
echo "vref_vl_code0_mv = $&c0l"
echo "vref_vl_code15_mv = $&c15l"
* steps: code k - code (k - 1), k = 1..15, both sides
let sth = th[1,15] - th[0,14]
let stl = tl[1,15] - tl[0,14]
let lsbh = (th[15] - th[0]) / 15
let lsbl = (tl[15] - tl[0]) / 15
echo "lsb_th_mv = $&lsbh"
echo "lsb_tl_mv = $&lsbl"
let smin = vecmin(sth)
let smin = smin + (vecmin(stl) - smin) * (vecmin(stl) lt smin)
let smax = vecmax(sth)
let smax = smax + (vecmax(stl) - smax) * (vecmax(stl) gt smax)
let pmin = 100 * vecmin(sth) / lsbh
let pl = 100 * vecmin(stl) / lsbl
let pmin = pmin + (pl - pmin) * (pl lt pmin)
let pmax = 100 * vecmax(sth) / lsbh
let pl = 100 * vecmax(stl) / lsbl
let pmax = pmax + (pl - pmax) * (pl gt pmax)
echo "ladder_step_min_mv = $&smin"
echo "ladder_step_max_mv = $&smax"
echo "ladder_step_min_pct = $&pmin"
echo "ladder_step_max_pct = $&pmax"
* worst closed-switch drop as a share of one mean LSB's drop (= R_on / R_LSB)
let dh = 100 * vecmax(wh) / lsbh
let dl = 100 * vecmax(wl) / lsbl
let dsw = dh + (dl - dh) * (dl gt dh)
let dswu = 1000 * vecmax(wh)
let dswu = dswu + (1000 * vecmax(wl) - dswu) * (vecmax(wl) gt vecmax(wh))
echo "ladder_sw_drop_uv = $&dswu"
echo "ladder_sw_drop_pct = $&dsw"
.endc
.end
