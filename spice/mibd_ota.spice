* multiple-input bulk-driven OTA, one output, tails at Iset/2
.subckt mibd_ota vdd vss vcm inp1 inp2 inp3 inn1 inn2 inn3 out bp bn vg vbp vbn vcn vcp

* input dividers
xdp inp1 inp2 inp3 vcm bp mibd_div
xdn inn1 inn2 inn3 vcm bn mibd_div

* tails, Iset/2 each from the tree's pmos diode at equal density
* 60 um2 in strong inversion, so their mismatch stays near 0.7 percent
* vdsat about 0.3 V leaves 0.15 V to spare at 0.95 V
xm3 s1 vbp vdd vdd sg13_lv_pmos w=6u l=10u
xm4 s2 vbp vdd vdd sg13_lv_pmos w=6u l=10u

* bulk-driven pair, each in its own well (bp, bn)
* 50 um2 a side: the pair's dVth reaches the input about 25 times larger
* w is kept to 20 um because the drain junction leaks out of the well
* (about 0.5 pA per um of drain at 70 C), and two fingers share one drain
xm1 f1 vg s1 bp sg13_lv_pmos w=20u l=2.5u ng=2
xm2 f2 vg s2 bn sg13_lv_pmos w=20u l=2.5u ng=2

* source degeneration, m = 2 of the pair's W/L
* lighter than the paper's 1/2 because the OTA's voltage gain, not its
* linearity, limits the passband gain: 1.7 times the gm of m = 1/2
xm1sd s1 vg x bp sg13_lv_pmos w=40u l=2.5u ng=2
xm2sd x vg s2 bn sg13_lv_pmos w=40u l=2.5u ng=2

* folding sinks at Iset
* 770 um2 each: at 190 um2 their mismatch was two thirds of the offset's
* variance; w/l is kept, so vdsat stays near 0.15 V for the swing at 0.95 V
* ng=2 because they are drawn as two single 16u fingers each, A B B A, and the
* lv model's current is not additive across finger widths
xm5 f1 vbn vss vss sg13_lv_nmos w=32u l=24u ng=2
xm6 f2 vbn vss vss sg13_lv_nmos w=32u l=24u ng=2

* nmos cascodes
* the lv nmos keeps an early voltage near 3 V at any length, so l = 3u
* buys only a third more output resistance; w keeps vdsat near 0.11 V
xm7 d1 vcn f1 vss sg13_lv_nmos w=30u l=3u
xm8 out vcn f2 vss sg13_lv_nmos w=30u l=3u

* low-voltage cascode pmos mirror load, diode side at d1
xm9 d1 vcp p1 vdd sg13_lv_pmos w=30u l=3u
xm10 out vcp p2 vdd sg13_lv_pmos w=30u l=3u
* 360 um2 each, vdsat near 0.12 V at Iset/2; at 90 um2 they were the third
* offset term
* ng=2 as drawn, two single 18u fingers each, A B B A
xm11 p1 d1 vdd vdd sg13_lv_pmos w=36u l=10u ng=2
xm12 p2 d1 vdd vdd sg13_lv_pmos w=36u l=10u ng=2
.ends mibd_ota
