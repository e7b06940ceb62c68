* n-well to substrate junction of the wells on one net, for simulation only
* the MOS model has no well junction and the extraction keeps none, so the
* level above the cell that owns the wells places this on the net's port
* area (um2) and perimeter (um) are the totals of the net's drawn wells, and
* wells counts them for the kit's fixed corner term
* the cards carry the kit's ddnwpsub values at xd = 0 (well to substrate),
* typed in because the sign-off command takes no ddnwpsub from the kit
* the kit's series resistances are left out: at these currents they drop
* nothing, and their inner nodes stalled the solver at slow
.subckt nwell_junction well sub area=300 perimeter=70 wells=1

* leakage, bottom and edge
dbottom sub well nwsub_bottom area={area}
dedge sub well nwsub_edge area={perimeter} pj={perimeter}

* depletion capacitance, bottom and edge, plus the corner term
dcap sub well nwsub_cap area={area} pj={perimeter}
dcorner sub well nwsub_corner area=1e-10 pj={14.4*wells}

.model nwsub_bottom d tnom=27 level=1 tlevc=0 tlev=2 is=4.052e-18 n=1.01 ik=1.023e-9
+ xti=2.112 bv=94.7 nbv=6 tcv=-422.386e-6 isr=86e-18
.model nwsub_edge d tnom=27 level=1 tlevc=0 tlev=2 is=4.052e-18 n=1.01 jsw=17.26e-18
+ ik=1.023e-9 xti=2.112 bv=13.54 tcv=-747.415e-6 isr=10e-18 nbv=0.5
.model nwsub_cap d tnom=27 level=1 tlevc=0 tlev=2 is=1e-25 cj=70.13e-18 mj=0.3874
+ vj=0.3357 cjsw=471.3008e-18 mjsw=0.2842892 php=0.6372219 bv=262.7082 nbv=200
.model nwsub_corner d tnom=27 level=1 tlevc=0 tlev=2 jsw=1e-25 cjsw=389.8354e-18
+ mjsw=0.3029153 php=0.51 bv=213.2898 nbv=200
.ends nwell_junction
