* tracking bias: Iu from a share of iref and a share of a beta multiplier, copied to four pins by a 4-bit dac
.subckt track_bias vdd vss iref en code3 code2 code1 code0 iset1 iset2 iset3 iset4

* enable and code inverters
* minimum-length nmos here and in every off switch, because the long lv nmos
* leaks about 1 nA at vgs 0 and the short one a few pA
xmen enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
xmep enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmi0n code0b code0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmi0p code0b code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmi1n code1b code1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmi1p code1b code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmi2n code2b code2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmi2p code2b code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmi3n code3b code3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmi3p code3b code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* beta multiplier
* Iptat = n UT ln(8) / R, about 0.39 uA over rppd; W/L = 1 keeps the pair near
* moderate inversion, where Iptat bends least over temperature
xmn1 ngate ngate vss vss sg13_lv_nmos w=12u l=12u
xmn2 ndrain ngate nsource vss sg13_lv_nmos w=96u l=12u ng=8
xr nsource vss vss rppd w=0.5u l=340u
* a narrow cascode holds xmn2's drain a little below xmn1's, near 4 UT at
* 70 C, so Iptat bends down when hot as f0's drift does; with a wide one
* Iptat is straight and Iu ends about 0.6% high at both 0 and 70 C
xmn2c pgate ncas ndrain vss sg13_lv_nmos w=2u l=8u
* long pmos, so the copy into xmn1 moves 0.02 per volt of vds
xmp1 ngate pgate vdd vdd sg13_lv_pmos w=16u l=16u ng=2
xmp2 pgate pgate vdd vdd sg13_lv_pmos w=16u l=16u ng=2

* nmos cascode bias
* five of xmref's devices in series carry iref/5 at xmref's vgs, so the share
* sinks sit at the iref net's level and the iref share matches xmref
xmpb ncas pgate vdd vdd sg13_lv_pmos w=8u l=16u
xmnc ncas ncas nb vss sg13_lv_nmos w=4u l=8u
xmb1 nb nb nb1 vss sg13_lv_nmos w=4u l=4u
xmb2 nb1 nb nb2 vss sg13_lv_nmos w=4u l=4u
xmb3 nb2 nb nb3 vss sg13_lv_nmos w=4u l=4u
xmb4 nb3 nb nb4 vss sg13_lv_nmos w=4u l=4u
xmb5 nb4 nb vss vss sg13_lv_nmos w=4u l=4u

* pmos cascode bias
* long narrow diode 0.67 V below vdd, so at 0.95 V the output mirrors and
* their cascodes keep about 0.3 V each
xmpd pcas pcas vdd vdd sg13_lv_pmos w=0.5u l=30u
xmpks pcas en pcas_on vss sg13_lv_nmos w=0.5u l=0.13u
xmpk pcas_on ngate vss vss sg13_lv_nmos w=6u l=12u

* start-up
* with the loop at zero xmsd holds sense low, kick rises and xminj pulls the
* pmos gates down; once the loop runs xmps lifts sense and the injector is off
* xmsd's own current, about 40 nA taken from xmps, flows as long as the loop runs
xmps sense pgate vdd vdd sg13_lv_pmos w=8u l=16u
xmsd sense iref sensel vss sg13_lv_nmos w=0.5u l=20u
xmse sensel en vss vss sg13_lv_nmos w=0.15u l=0.13u
xmsu sense en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmkn kick sense vss vss sg13_lv_nmos w=0.15u l=0.13u
xmkp kick sense vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xminj pgate kick injector vss sg13_lv_nmos w=0.15u l=0.13u
xminjs injector en vss vss sg13_lv_nmos w=0.15u l=0.13u

* power-down
xmoff1 pgate en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmoff2 ngate enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xmoff3 ncas enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xmoff4 pcas en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmoff5 ref en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* shares
* two of xmref's devices in series give iref/2
* the off switches sit under the cascodes, where a small switch still turns on
xmi1 imid iref vss vss sg13_lv_nmos w=4u l=4u
xmi2 idrain iref imid vss sg13_lv_nmos w=4u l=4u
xmis idrain en iswitch vss sg13_lv_nmos w=1u l=0.13u
xmic ref ncas iswitch vss sg13_lv_nmos w=8u l=8u
* a copy of xmn1 gives Iptat
xms sdrain ngate vss vss sg13_lv_nmos w=12u l=12u
xmss sdrain en sswitch vss sg13_lv_nmos w=1u l=0.13u
xmsc ref ncas sswitch vss sg13_lv_nmos w=4u l=8u

* reference
* two fingers of 6.97u against the units' 8u, so Iu is 1.14 times the summed
* shares and the PTAT share is 0.45 of Iu at 27 C
xmr ref ref vdd vdd sg13_lv_pmos w=13.94u l=8u ng=2

* group gates
* wide switches, because the gate lines sit only 0.46 V above vss at slow and
* minimum ones there settled in 80 us and left the gates 1 mV off the reference
xmt0n gate0 code0 ref vss sg13_lv_nmos w=2u l=0.13u
xmt0p gate0 code0b ref vdd sg13_lv_pmos w=4u l=0.13u
xmu0 gate0 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmt1n gate1 code1 ref vss sg13_lv_nmos w=2u l=0.13u
xmt1p gate1 code1b ref vdd sg13_lv_pmos w=4u l=0.13u
xmu1 gate1 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmt2n gate2 code2 ref vss sg13_lv_nmos w=2u l=0.13u
xmt2p gate2 code2b ref vdd sg13_lv_pmos w=4u l=0.13u
xmu2 gate2 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmt3n gate3 code3 ref vss sg13_lv_nmos w=2u l=0.13u
xmt3p gate3 code3b ref vdd sg13_lv_pmos w=4u l=0.13u
xmu3 gate3 code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* output 1
* a unit is one 8u/8u finger at Iu/2, 0.40% sigma of its current; groups of 1,
* 2, 4 and 8 units keep the finger, each with a cascode of its own, so every
* unit sees the same drain at every code
xm1a d1a ref vdd vdd sg13_lv_pmos w=8u l=8u
xm10 d10 gate0 vdd vdd sg13_lv_pmos w=8u l=8u
xm11 d11 gate1 vdd vdd sg13_lv_pmos w=16u l=8u ng=2
xm12 d12 gate2 vdd vdd sg13_lv_pmos w=32u l=8u ng=4
xm13 d13 gate3 vdd vdd sg13_lv_pmos w=64u l=8u ng=8
xc1a iset1 pcas d1a vdd sg13_lv_pmos w=8u l=2u
xc10 iset1 pcas d10 vdd sg13_lv_pmos w=8u l=2u
xc11 iset1 pcas d11 vdd sg13_lv_pmos w=16u l=2u ng=2
xc12 iset1 pcas d12 vdd sg13_lv_pmos w=32u l=2u ng=4
xc13 iset1 pcas d13 vdd sg13_lv_pmos w=64u l=2u ng=8

* output 2
xm2a d2a ref vdd vdd sg13_lv_pmos w=8u l=8u
xm20 d20 gate0 vdd vdd sg13_lv_pmos w=8u l=8u
xm21 d21 gate1 vdd vdd sg13_lv_pmos w=16u l=8u ng=2
xm22 d22 gate2 vdd vdd sg13_lv_pmos w=32u l=8u ng=4
xm23 d23 gate3 vdd vdd sg13_lv_pmos w=64u l=8u ng=8
xc2a iset2 pcas d2a vdd sg13_lv_pmos w=8u l=2u
xc20 iset2 pcas d20 vdd sg13_lv_pmos w=8u l=2u
xc21 iset2 pcas d21 vdd sg13_lv_pmos w=16u l=2u ng=2
xc22 iset2 pcas d22 vdd sg13_lv_pmos w=32u l=2u ng=4
xc23 iset2 pcas d23 vdd sg13_lv_pmos w=64u l=2u ng=8

* output 3
xm3a d3a ref vdd vdd sg13_lv_pmos w=8u l=8u
xm30 d30 gate0 vdd vdd sg13_lv_pmos w=8u l=8u
xm31 d31 gate1 vdd vdd sg13_lv_pmos w=16u l=8u ng=2
xm32 d32 gate2 vdd vdd sg13_lv_pmos w=32u l=8u ng=4
xm33 d33 gate3 vdd vdd sg13_lv_pmos w=64u l=8u ng=8
xc3a iset3 pcas d3a vdd sg13_lv_pmos w=8u l=2u
xc30 iset3 pcas d30 vdd sg13_lv_pmos w=8u l=2u
xc31 iset3 pcas d31 vdd sg13_lv_pmos w=16u l=2u ng=2
xc32 iset3 pcas d32 vdd sg13_lv_pmos w=32u l=2u ng=4
xc33 iset3 pcas d33 vdd sg13_lv_pmos w=64u l=2u ng=8

* output 4
xm4a d4a ref vdd vdd sg13_lv_pmos w=8u l=8u
xm40 d40 gate0 vdd vdd sg13_lv_pmos w=8u l=8u
xm41 d41 gate1 vdd vdd sg13_lv_pmos w=16u l=8u ng=2
xm42 d42 gate2 vdd vdd sg13_lv_pmos w=32u l=8u ng=4
xm43 d43 gate3 vdd vdd sg13_lv_pmos w=64u l=8u ng=8
xc4a iset4 pcas d4a vdd sg13_lv_pmos w=8u l=2u
xc40 iset4 pcas d40 vdd sg13_lv_pmos w=8u l=2u
xc41 iset4 pcas d41 vdd sg13_lv_pmos w=16u l=2u ng=2
xc42 iset4 pcas d42 vdd sg13_lv_pmos w=32u l=2u ng=4
xc43 iset4 pcas d43 vdd sg13_lv_pmos w=64u l=2u ng=8
.ends track_bias
