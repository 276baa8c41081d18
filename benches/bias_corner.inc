* bias_corner.inc: the bias block's output currents at each corner, for the
* .op benches whose circuit leaves the bias block out (its core's gate G made
* every .op with it fall back to the transient op at ss_cold). Chosen by the
* supply, which differs between the three corners: I_B (IDET, IOTA, ITRIG)
* and I_LAD from the bias alone after a 3 ms power-up into NMOS diodes w=1u
* l=10u and VH at 0.55 V (benches/bias_idet.sp's fixture, schematic):
* tt 0.969 / 1.795 nA, ss_cold 0.725 / 1.369 nA, ff_hot 1.573 / 2.826 nA
* (the ladder_code bench prints I_LAD from the bias feeding the ladder: 1.786
* / 1.341 / 2.824 nA). A change of the bias block must renew these figures.
.param ib={vdd < 1.14 ? 0.725e-9 : (vdd > 1.26 ? 1.573e-9 : 0.969e-9)}
.param ilad={vdd < 1.14 ? 1.369e-9 : (vdd > 1.26 ? 2.826e-9 : 1.795e-9)}
