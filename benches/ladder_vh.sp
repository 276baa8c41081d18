ladder_vh: VH - VREF of the ladder alone at code 8/8
* ladder alone: VH - VREF at the nominal code 8/8 (TH3 = TL3 = 1), 2 nA into VH
* The bias's ladder current I_LAD = 2 I_B is fed as an ideal 2 nA here (bench
* only); the code pins are static CMOS levels. Prints vh_vref_mv and vref_vl_mv.
VDD vdd 0 {vdd}
VSS vss 0 0
IL 0 vh 2n
VTH3 th3 0 {vdd}
VTH2 th2 0 0
VTH1 th1 0 0
VTH0 th0 0 0
VTL3 tl3 0 {vdd}
VTL2 tl2 0 0
VTL1 tl1 0 0
VTL0 tl0 0 0
XL vdd vss vh vref vl th3 th2 th1 th0 tl3 tl2 tl1 tl0 ladder
.control
set num_threads=1
op
let vhr = 1000*(v(vh)-v(vref))
let vrl = 1000*(v(vref)-v(vl))
let vr = 1000*v(vref)
echo "vh_vref_mv = $&vhr"
echo "vref_vl_mv = $&vrl"
echo "vref_mv = $&vr"
.endc
.end
