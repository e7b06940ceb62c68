* multiple-input bulk-driven OTA with two output copies, tails at Iset
.subckt mibd_ota2 vdd vss vcm inp1 inp2 inp3 inn1 inn2 inn3 outp outn bp bn vg vbp vbn vcn vcp

* input dividers, two per bulk
* each bulk carries twice mibd_ota's device capacitance, so twice the divider
* keeps the attenuation and gm4 equal to mibd_ota's gm, while the weights
* and the bulk corner stay as they are
xdp inp1 inp2 inp3 vcm bp mibd_div
xdp2 inp1 inp2 inp3 vcm bp mibd_div
xdn inn1 inn2 inn3 vcm bn mibd_div
xdn2 inn1 inn2 inn3 vcm bn mibd_div

* tails, Iset each as two units of mibd_ota's tail, so one vbp serves both
xm3 s1 vbp vdd vdd sg13_lv_pmos w=6u l=10u
xm3b s1 vbp vdd vdd sg13_lv_pmos w=6u l=10u
xm4 s2 vbp vdd vdd sg13_lv_pmos w=6u l=10u
xm4b s2 vbp vdd vdd sg13_lv_pmos w=6u l=10u

* bulk-driven pair split in halves, each half mibd_ota's input device
* m1 and m2 feed the outp copy, m1c and m2c the outn copy
xm1 f1 vg s1 bp sg13_lv_pmos w=20u l=2.5u ng=2
xm1c f1c vg s1 bp sg13_lv_pmos w=20u l=2.5u ng=2
xm2 f2 vg s2 bn sg13_lv_pmos w=20u l=2.5u ng=2
xm2c f2c vg s2 bn sg13_lv_pmos w=20u l=2.5u ng=2

* source degeneration, twice mibd_ota's so m stays 2
xm1sd s1 vg x bp sg13_lv_pmos w=40u l=2.5u ng=2
xm2sd x vg s2 bn sg13_lv_pmos w=40u l=2.5u ng=2
xm1sdc s1 vg xc bp sg13_lv_pmos w=40u l=2.5u ng=2
xm2sdc xc vg s2 bn sg13_lv_pmos w=40u l=2.5u ng=2

* outp copy as mibd_ota: diode side at d1, output on the m2 side
* sinks and loads with mibd_ota's two fingers, so both OTAs use one device
xm5 f1 vbn vss vss sg13_lv_nmos w=32u l=24u ng=2
xm6 f2 vbn vss vss sg13_lv_nmos w=32u l=24u ng=2
xm7 d1 vcn f1 vss sg13_lv_nmos w=30u l=3u
xm8 outp vcn f2 vss sg13_lv_nmos w=30u l=3u
xm9 d1 vcp p1 vdd sg13_lv_pmos w=30u l=3u
xm10 outp vcp p2 vdd sg13_lv_pmos w=30u l=3u
xm11 p1 d1 vdd vdd sg13_lv_pmos w=36u l=10u ng=2
xm12 p2 d1 vdd vdd sg13_lv_pmos w=36u l=10u ng=2

* outn copy with the sides swapped: diode side at d2c, output on the m1c side
xm5c f1c vbn vss vss sg13_lv_nmos w=32u l=24u ng=2
xm6c f2c vbn vss vss sg13_lv_nmos w=32u l=24u ng=2
xm7c outn vcn f1c vss sg13_lv_nmos w=30u l=3u
xm8c d2c vcn f2c vss sg13_lv_nmos w=30u l=3u
xm9c outn vcp p1c vdd sg13_lv_pmos w=30u l=3u
xm10c d2c vcp p2c vdd sg13_lv_pmos w=30u l=3u
xm11c p1c d2c vdd vdd sg13_lv_pmos w=36u l=10u ng=2
xm12c p2c d2c vdd vdd sg13_lv_pmos w=36u l=10u ng=2
.ends mibd_ota2
