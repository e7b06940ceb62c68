# Design notes

Each entry is a failure met while designing LOWMIBQ, with its cause and the fix. Figures name the
bench, the corner and the netlist that gave them: the schematic, or the filter with its core
drawn and extracted.

## Bulks pulled below their divider value

The first MI-OTA had a 50 um wide input pair and one anti-parallel pseudo-resistor pair per
divider input. At fast and 70 C the bulks sat 36 to 50 mV below vcm and gm collapsed. The drain
of each input device sits inside its bulk well, and its p+ to n-well junction leaks about
0.5 to 1 pA per um of drain width at 70 C into the high-impedance bulk. The pair is now
20u/2.5u with two fingers sharing one drain (about 10 pA at 70 C), and each pseudo-resistor is a
stack of four anti-parallel sg13_lv_pmos pairs of 3u/1u with their bodies on the bulk, low
enough in resistance to hold that current to a few mV.

## Operating point at gmin 1e-18

With gmin at 1e-18 S the filter's operating point failed at tt (27 C and 0 C) and at slow with
the default iteration limit, in gmin stepping and in source stepping alike. The bulks, v1, v2
and the pseudo-resistor stack nodes have conductances near 1e-12 S or less, and Newton's updates
on them stall at tens to hundreds of uV. The iteration limit is raised to 1000 in the sign-off
options, and every deck eases reltol and vntol to 1e-3: with vntol at 1e-4 or below, the
operating point at slow still failed, and one of eight mismatch samples of the ac bench at slow
and 70 C failed in the dc sweep that read the DC gain. The ac bench now reads the DC gain as the
small-signal gain at 10 uHz, far below every bulk's corner, which needs no second operating
point. The kit's series resistances of the n-well junction (5e5 and 1e4 Ohm) are left out of
nwell_junction: they drop nothing at these currents, and their inner nodes stalled the solver at
slow. abstol at 1e-14 or 1e-15 made the operating point fail at slow too. Every deck switches the
transient fallback off with `optran 1 1 1 0 0 0`, which keeps gmin and source stepping, so an
operating point that fails ends the run.

## Passband gain 0.88

The first whole filter with 10u/1u cascodes and degeneration at m = 1/2 read a flat gain of
0.88 (about -1.1 dB) from DC to 1 kHz. The follower OTA3 and the integrator OTA1 had a voltage
gain of only about 9 from their input pins. The kit's lv NMOS has an Early voltage near 3 V
whatever its length (gds/Id about 0.3 per volt at l = 3u and at l = 12u), so the folded
cascode's output resistance stayed near 25 MOhm. The cascodes are now 30u/3u and the
degeneration devices 40u/2.5u (m = 2), which raises gm from 0.58 to 0.98 uS in the OTA block run
and the gain to about 25, for a passband gain near 0.96 (-0.34 dB).

## Q lift larger than planned

With C2 7.7% below C1/2 the filter's Q read 7.6% high at tt: besides the pole of OTA3, the
finite gain of every OTA adds to the lift. C2 is now 12 units against 28 for C1 (14% below
C1/2), with the unit trimmed for f0.

## gm basis

The plan's gm of 1.8 uS at Iset 4 uA was about three times too high. Through the divider
(attenuation 0.88 from the well and pair capacitance) the MI-OTA gives 0.67 uS at m = 1/2 and
0.98 uS at m = 2, so C1 and C2 together are about 68 pF.

## n-well junction not accepted by the sign-off command

signoff reads the schematic's subcircuits and takes only the kit's listed devices and cells; the
kit's ddnwpsub diode is in neither, so nwell_junction failed with "has no .subckt ddnwpsub".
nwell_junction now carries the kit's ddnwpsub values at xd = 0 in its own diode cards, and the
bulk-junction test compares their capacitance with the kit's ddnwpsub run in plain ngspice.

## THD and DC gain spread from the pseudo-resistors

The first sign-off run read THD 3.97% at fast (limit 1%) and a DC gain spread of -3.5 to
+3.3 dB (3 sigma of 30 samples) at slow and 70 C. With the pseudo-resistors replaced by linear
640 MOhm resistors, the thd bench at fast read 0.28%, so the stacks were the cause. At 70 C they
carry much of each divider's current at 1 kHz. All their bodies sat on the bulk well, so the
devices at the input end took the whole input swing as body bias and their conductance bent
with the signal, and the small 3u/1u devices spread the DC weights. Each pseudo-resistor is now
eight anti-parallel pairs of 6u/2u, each pair in its own n-well tied to its input-side node.
The thd bench at fast reads 0.50%, and the ac bench at slow and 70 C reads a DC gain spread of
-0.41 to +0.36 dB (3 sigma of 10 samples). The stack's resistance doubled, so the bulks sit
about 7 mV below their divider value at 70 C, and the pair wells' junctions load the bulks,
which cost 3% of f0 before the unit was trimmed again.

## Bias tree

The lv NMOS current grows faster than its width (an 8u/12u copy of a 16u/12u diode carries
0.40 of its current, not 0.5), so every ratio in the tree uses devices of one finger width,
stacked in series where a fraction is needed. The tails then carry 0.49 to 0.50 of Iset at
every corner. The cascode biases vcn and vcp are plain MOS diodes fed from each OTA's own Iset:
every sizing search preferred no series rhigh, so the only rhigh left is the short link from
each iset pin to its vbn line. The smallest vds - vdsat of the output stacks reads 42 to 69 mV at
tt and 40 to 54 mV at slow over Iset 1 to 8 uA (ota bench), but only 14.7 to 25.7 mV at fast,
short of the 30 mV design target. At fast the mirror load's two devices share about 35 mV.

## OTA4 dividers

With one divider per bulk, the split pair of mibd_ota2 carries twice the device capacitance on
each bulk, and gm4 was only 0.84 of gm. mibd_ota2 now has two dividers in parallel on each bulk,
which restores gm4 to within 0.5% of gm and loads vo with 1 pF instead of 0.5 pF.

## DC shift under a stopband tone

The tone bench (vin at vcm + 20 mV with a 100 mV peak 20 kHz tone, against the same without the
tone) read a DC gain shift of -9.3 dB at tt and -1.35 dB at fast against the project's ±2 dB.
Two causes were found.

The pair with both wells on x did not conduct alike both ways, so a tone across it gave a DC
current that moved the bulk. In a run of one divider at tt, with the MI-OTA's two bulk devices
on fixed terminals and the tone on one input, the bulk moved -1.94 mV with that pair and
+0.06 mV with the pair that has each device in its own well on its conducting source. The
pseudo-resistor is now built from the second pair. With it the thd bench at fast reads 0.22%
(0.50% before). The new wells put one device well on each bulk through each stack, which costs
4% of f0 (4906 to 4702 Hz at tt); the C unit is 35.1 um (35.9 before), and the ac bench at tt
reads 4913 Hz.

The rest was the simulator's. The integration of the tone leaves a DC error on the bulks that
grows with the time step. With linear 16.3 GOhm resistors in place of the stacks, OTA1's bulk at
tt read -2.99, -1.48 and -0.68 mV after 30 ms at steps of 1, 0.5 and 0.25 us, and vo -9.12,
-4.67 and -2.39 mV. Tighter tolerances (reltol 1e-4, vntol 1e-6, abstol 1e-15) gave the same
figures at 1 us; the trapezoidal method gave -4.01 mV on the bulk. The error falls in
proportion to the step, so the tone bench runs at 1 us and 0.5 us and extrapolates the DC levels
to a zero step (2 x fine - coarse): from the two pairs of figures above, the extrapolated vo is
-0.22 and -0.11 mV. With the pseudo-resistor stacks, vo read -9.44 mV at 1 us and -4.87 mV at
0.5 us, or -0.31 mV extrapolated.

## Operating points that failed at slow under mismatch

The first sign-off run after the pair change lost 10 of 30 mismatch samples of the ac bench at
slow (0 C): gmin stepping and source stepping both stalled near 0.61 V of supply, with the
bulks moving by 2 mV between iterations. In a copy of sample 11, `srcsteps=100` did not help,
while a node shunt of 1e15 Ohm and raised iteration limits each converged; the shunt changes the
circuit, so the sign-off options raise itl1 and itl6 to 5000 instead. Samples 14, 15, 18, 20
and 21 then converged too, and so did every ss run of `make crossings`, which had failed the
same way.

## Start-up run stopped at slow

The startup bench at slow stopped 5.3 us into the supply ramp with the time step at 6e-17 s on
the well junction of OTA1's vin pseudo-resistor. Raising the transient iteration limit (itl4 50
or 200) did not help; a charge tolerance of 1e-18 C did, and the startup deck now sets it. vo
then settles in 0.121 ms at slow (signoff sim startup, 2026-12-25).

## Q away from Butterworth at the low end of the tuning range and when hot

The first cut's `make crossings` (2026-12-25) read a Q error of +20.8% at ff MOS, 1.1 V, 70 C
and Iset 1 uA (f0 1514 Hz), and its sign-off run read Q −9.33% mean (3σ down to −10.49%) at tt
and 70 C. The cause is the divider's weight, which was neither flat nor in phase across the
pseudo-resistor stacks' corner, and when hot that corner comes within a decade of f0. The bulk
carries a capacitance of its own (the pair's bulk terminals and the wells on the net) with no
conductance beside it, so above the corner the plates share the signal with it while below it
the stacks share it without it, and the junctions of the stacks' inner wells made each stack an
RC line. The shortest run that shows it is `make divider_weight`: OTA1's bulk against vin in the
whole filter (schematic), with the first cut's divider (0.5 pF plates, no ground leg, stacks of
6u/2u pairs with the junctions of their wells) in place of the mended one in all four OTAs, at
Iset 4 uA unless the row gives another:

| Divider | Corner | Weight at 10 uHz | at 5 kHz | Phase, least and most | f0 | Q error |
|---|---|---|---|---|---|---|
| first cut | ff, 1.1 V, 70 C, Iset 1 uA | 0.323 | 0.213 | −12.5 to +3.1° | 1325 Hz | +17.9% |
| mended | ff, 1.1 V, 70 C, Iset 1 uA | 0.244 | 0.286 | 0 to +4.7° | 1877 Hz | −0.85% |
| first cut | tt, 70 C | 0.285 | 0.238 | −7.9 to +3.0° | 4073 Hz | −14.1% |
| mended | tt, 70 C | 0.221 | 0.290 | 0 to +7.9° | 4804 Hz | −1.49% |

The fix, chosen by these runs among the review's three levers: a ground leg, a fourth stack
from the bulk to vcm with no plate, so that the bulk's own capacitance has a conductance beside
it; plates of 1 pF in place of 0.5 pF, which halve that capacitance against the divider; and
pairs of 3u/1u in place of 6u/2u, whose smaller wells shrink the junction at every stack node.
The weight still changes across the corner, but it no longer lags, and both integrators change
alike, so Q holds while f0 moves. With the drawn core extracted, the sign-off run of 2026-12-25
reads Q within −4.11 to −1.46% at Iset 1 and 8 uA at every corner (the project's row
q_err_tuning), −3.17 to −0.40% (3σ) at 70 C on tt and slow, and −2.87 to +0.14% (3σ) at every
corner. `make crossings` with the core extracted (2026-12-25) reads −0.63% at ff MOS,
1.1 V, 70 C and Iset 1 uA, and −2.05 to +0.59% at all ten crossings, and the ac bench's flatness
print (the largest gain from 100 Hz to 2 kHz against the gain at 100 Hz) reads no rise above
0.0001 dB there. The stacks' inner wells carry no junction in any netlist, because the drawn
core's extraction keeps none; `make inner_wells` records what they move (signoff/pending,
the 'tool:' row inner_well_junctions).

## Cascodes drawn as two fingers

The first sign-off run with the extracted core read THD 1.073% at slow (limit 1%), where the
schematic read 0.527% (signoff sim thd --schematic, slow). With every extracted wiring
capacitance removed from a copy of the run, THD still read 0.94%, so the devices differed. The
operating points of the two runs differed at OTA1's and OTA2's load nodes p1 and p2 (about 56 mV
lower in the extraction) and at the folding nodes f1 and f2 (16 mV lower). The layout script drew
the nmos cascodes (30u/3u), the pmos cascodes (30u/3u) and the loads (18u/5u) as two fingers,
while the schematic has them as one. The kit's lv MOS model is not additive in width: at
vgs 0.4 V and vds 0.5 V at tt, a 30u/3u nmos carries 101 uA as one finger and 86 uA as two, and
a 30u/3u pmos at vsg 0.4 V carries 0.80 uA as one finger and 2.71 uA as two (a plain ngspice run
of the three devices). LVS merges parallel fingers, so it matched. A copy of the schematic with
the six devices at two fingers reproduced the extraction's p1 (599.7 mV) and f1 (186.1 mV). The
layout now draws them as single fingers, as the schematic has them, with the rows 30 um tall and
three n-well tie columns in the pmos row so that every P+ area stays within 20 um of a tie
(LU.a). The extracted core's thd then reads 0.479% at slow (signoff sim thd, slow).

## Operating points that failed with the extracted core

The first sign-off run with the extracted core lost one mismatch sample of the ac bench at slow
(sample 28) and the tune bench's step to Iset 2 uA at slow: their operating points failed in
source stepping. The sign-off options raise itl2 from its default of 50 to 1000, which each of
the two runs needed (at itl2 = 300 both still failed); the tune bench at slow then ran 426 s.

## Nodesets on an extracted netlist

signoff renames the extracted core's inner nets after their position (well_125_39_...), so no
deck can name a stack node in a .nodeset, and a .nodeset on a node that is absent, written with
a {parameter} value, ends the run. The stack nodes' nodesets therefore sit in pseudo_res itself
(the schematic of OTA3's and OTA4's stacks), and the extracted stacks converge without them.

## Drawn core: rule and LVS failures

The first drawings of the core, made before the sign-off run of the extracted core, met these;
each place was redrawn until drc and lvs passed:
- TM1.b (TopMetal1 space) at the corners of the C array's dummy ring, and between a tie's
  TopMetal1 via pad and the v2 bus.
- LVS found vcm shorted to a bn net, and the wiring at the short was redrawn.
- The kit's via_stack PCell stopped with a TypeError when called from the script, so vias are
  drawn by coordinate (via() in the script).
- After the taller rows of the single-finger cascodes, LVS left the mirrored bn dividers' bulk
  open: their Metal2 riser no longer reached the lane that joins the stacks' bulk ends, and now
  runs from the lane. V2.b flagged a tie column's Via2 0.11 um from another Via2 on the same
  net; the column moved to share that riser.

## The model bench's measurements

The model takes C1, C2 and the vo node's capacitance from a simulation at the corner, because
cap_cmim follows the cap corner while the netlist holds only unit sizes. An ac current probe
did not serve: at 1 MHz, where the OTAs' conductances are small against the capacitances, the
extracted C array read 2% low through its series resistance, and near f0 with the other nodes
free the loops through vo swamped the reading. The bench uses ngspice's sp analysis at 2.5, 5
and 10 kHz, which reads each node with the others held at ac ground, and requires the three
readings to agree within 2%. vo's own admittance alone moved by 32% from 2.5 to 10 kHz at fast,
because OTA3's bulk dividers lead by several degrees at 70 C; Im(Y33 + Y32)/ω, which takes in
OTA3's feedback from vo to v2's port, moves by 0.2%.

The block runs change the temperature with `option temp` inside .control and no reset, since a
reset brings back the header's .temp; a control loop variable named temp clashes with the option.
`meas sp` ended ngspice 45 with a segmentation fault, so the filter's f0 comes from an ac analysis
beside the sp analysis, two operating points of about 30 s each at tt.

The model's f0 is read from its simulated response on a grid of tones about an expected f0. With
the grid centred on the transistors' f0, the planted fault in OTA2's bias branch moved the
filter's f0 to about 6.6 kHz while the model stayed near 4.9 kHz, outside the grid, and the bench
gave no figure. The grid is now centred on the model's own ideal f0, gm over 2π sqrt(C1 C2).

## CPU time of the sign-off run

The first cut's sign-off run spent 87% of 325 CPU-minutes in 187 ac runs, each solving three
operating points with gmin stepping. The ac bench now solves one operating point and one sweep
from 10 uHz, the stack nodes start from .nodeset values in pseudo_res, and the two configurations
run side by side. The table is read from the folders of the sign-off run of 2026-12-25 (make
signoff, 09:23 to 10:07 UTC, extracted core): each run is one ngspice thread, and its time is
its log's last write less its deck's write. The 8 cores carried up to 8 runs of lowmibq at once,
the core's configuration beside them and, in the first 15 minutes, up to two runs outside the
sign-off run, so these are wall times of runs that shared cores, upper bounds on their CPU time.

| Bench | Runs | Minutes, summed | Longest run (s) |
|---|---|---|---|
| ac | 157 | 110.4 | 242 |
| tone | 2 | 47.9 | 1491 (fast) |
| dr | 1 | 17.2 | 1032 (tt) |
| late | 3 | 10.5 | 219 |
| tune | 3 | 9.0 | 257 (slow) |
| func | 3 | 8.0 | 172 |
| startup | 3 | 7.8 | 169 |
| thd | 3 | 7.0 | 147 |
| loop | 3 | 5.3 | 164 |
| noise | 3 | 2.3 | 53 |
| power | 1 | 0.8 | 50 |
| lowmibq_core's ac | 1 | 0.6 | 37 |
| all | 183 | 226.8 | |

The run took 44 minutes of wall time. The ac runs came first; the tone run at fast started 18
minutes in and ran 25 minutes, the last 10 of them alone. signoff starts the runs in the order of
the rows, the locked rows first, so the tone runs of the project's row tone_dcgain follow the ac
runs whatever the order of the benches in the configuration (a run with the tone bench listed
first, the clean-clone CI run of 2026-12-25, started the ac runs first all the same). That CI run
took 45.7 minutes of wall time (.ci/run, 2742 s), against the aim of 30: its sign-off run spent
16 minutes in the ac runs, then the tone runs at tt and fast (about 24 minutes each) and the
dr run (17 minutes) set the end. Its figures equal those of the run above, value for value.
The clean-clone CI run with the model bench (2026-12-25, 12:24 UTC) took 39.2 minutes: the model
bench ran 94 s at tt, 197 s at slow and 96 s at fast, the tone runs 1071 s at most and the dr
run 783 s, and the 157 ac runs summed to 101 minutes, all while sharing the 8 cores.
