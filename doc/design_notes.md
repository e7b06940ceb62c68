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

With C2 7.7% below C1/2 the filter's Q read 7.6% high at tt, and C2 was set further below C1/2
to cancel the lift. That hid its cause, OTA3's pole, which moved Q with the vo load; the section
"Q set by the output follower's pole" gives the fix, with C2 back at C1/2 (14 units against 28).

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

The rest was the simulator's. ngspice does not carry the current of a nonlinear junction
capacitance as the time derivative of a charge, so a periodic swing leaves a mean current that
grows with the time step and with the square of the tone's frequency. Driven at 0.5 V ± 50 mV and
20 kHz, an n-well junction of the divider's size carried −0.32 pA at 1 us steps and −0.16 pA at
0.5 us, where a linear capacitor carried none, and an sg13_lv_pmos junction did the same. The
method (gear, trapezoidal, first-order gear), the tolerances (reltol 1e-3 to 1e-5, vntol 1e-3 to
1e-9) and device bypass made no difference, and steps of 0.98, 1 and 1.02 us gave errors in
proportion to the step. At tt the bulks are held only by the 16 GOhm stacks, and those currents
moved vo by −10.0 mV after 30 ms at 1 us steps. The first tone bench therefore ran 30 ms at 1 us
and at 0.5 us and extrapolated to a zero step, up to 25 minutes a run.

The tone bench now starts the tone at the operating point and runs 2 ms at 0.05 us steps. It
reads the shift over the last five tone periods, and gives no figure if vo moves by more than
50 uV/ms. On one netlist (schematic, 2026-12-25) the same 2 ms window read −0.220, −0.166 and
−0.138 dB at tt at steps of 0.2, 0.1 and 0.05 us, so the step's error at 0.05 us is about
−0.03 dB at tt and −0.008 dB at fast. At fast the bulks settle in about 0.45 ms and the figure is
complete (−0.005 dB against +0.0045 dB extrapolated from the 30 ms runs). At tt they settle in
about 10 ms, so the 2 ms run reads only the start of their shift: −0.138 dB against +0.048 dB
from the settled, extrapolated runs, about a tenth of the ±2 dB limit apart. A settled run at tt
without extrapolation would need about an hour. The row's text says so.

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

## Q set by the output follower's pole

The sign-off run of the landed filter read Q within 1.4 % of 0.7071 at tt, but C2/C1 was 12/30
units, so the specification's formula gave about 0.63. OTA3 drove vo with one divider input a
side, and its unity-gain frequency (42.0 kHz, loop bench at tt, schematic) lifted the magnitude at
the −90° point by about 11 %, so Q followed the vo load and iset3. The shortest run that shows it
is the ac bench at tt with the vo load as a parameter (schematic, 2026-12-25):

| Circuit | Q error, 2 pF | Q error, 10 pF | f0, 2 pF | OTA3 unity gain (loop bench) |
|---|---|---|---|---|
| C1 30, C2 12 units, OTA3 one input a side | −1.34 % | +14.19 % | 5011 Hz | 42.0 kHz |
| C1 28, C2 14, OTA3 three inputs a side | +1.56 % | +6.83 % | 5109 Hz | 119.4 kHz |
| C1 28, C2 14, OTA3 two MI-OTAs, three inputs a side | +0.71 % | +3.24 % | 5076 Hz | 214.0 kHz |

Joining OTA3's spare inputs to v2 and fb triples its bulk weight, and with it gm3, but that gave
2.8 times the first unity-gain frequency. A second MI-OTA on the same bulks and bias lines, in
parallel, doubles gm3 again for 8 uW at Iset 4 uA, and brings OTA3's pole to 5.1 times the first.
Both OTAs' input plates on v2 and fb move with their bulks, so they load v2 and vo less than the
one plate of the first cut did. C2 is now 14 units against 28 for C1, and the unit is 36.4 um for
f0 near 4.92 kHz at tt with the core extracted (4937 Hz in the sign-off run). With iset3 at 1 uA
and the other pins at 4 uA the ac bench reads a Q error of +4.69 % at tt (`make loads`, core
extracted), where the landed filter read +20.6 %; with 10 pF on vo as well it reads +12.65 %.

## OTA1's offset and its contributors

The output offset is OTA1's input offset. scripts/offset_parts.py (`make offset_parts`) steps a
source in series with each gate of the MI-OTA in turn by 10 mV, reads the change of the output
current with the output held at vcm, and refers each device's spread from the kit's mismatch
coefficients (3.9 mV um nmos and 2.2 mV um pmos in threshold, 0.5 and 0.33 % um in mobility) to
vin through the OTA's dc transconductance. σ of OTA1's input offset, in mV, with each pair's
share:

| Sizes | Corner | σ | Sinks | Input pair | Loads | Tails | Rest |
|---|---|---|---|---|---|---|---|
| sinks 16u/12u, loads 18u/5u | tt | 23.67 | 19.49 | 9.94 | 8.81 | 1.92 | below 0.6 |
| sinks 16u/12u, loads 18u/5u | slow, 70 C | 31.99 | 25.92 | 13.70 | 12.48 | 2.62 | below 0.9 |
| sinks 16u/12u, loads 18u/5u | fast | 21.34 | 17.37 | 9.28 | 7.99 | 1.80 | below 0.6 |
| sinks 32u/24u, loads 36u/10u | tt | 14.54 | 9.78 | 9.72 | 4.20 | 1.81 | below 0.6 |
| sinks 32u/24u, loads 36u/10u | slow, 70 C | 21.04 | 13.76 | 14.33 | 6.33 | 2.63 | below 1.0 |
| sinks 32u/24u, loads 36u/10u | fast | 13.80 | 9.05 | 9.45 | 3.98 | 1.77 | below 0.6 |

The first rows are of the landed sizes (1 mV steps, 2026-12-25), and the sinks were two thirds of
the variance. The sinks and loads are now four times the area at the same W/L, so their vdsat
and the stacks' margins stay as they were (ota bench, within 1.3 mV at every corner), and the
last rows come from `make offset_parts` on the final netlist (2026-12-25). The sign-off run reads
the offset's 3σ at slow and 70 C as −61.6 to +63.6 mV (30 samples), where the landed filter read
−76.9 to +81.2 mV, in line with 3 x 21.04 mV. At slow and 0 C the operating point with a
degeneration gate moved failed, so the record leaves that corner out; the degeneration's share
is below 0.01 mV at the other three. The input pair is now as large a term as the sinks; a
further cut would join OTA1's spare divider inputs to vin and vo, which triples its weight, with
its tails scaled down to keep gm1, and that needs a bias branch of its own for OTA1 and OTA2.

## Sinks and loads drawn as matched pairs

The kit's lv MOS is not width-additive across fingers: a 16u/12u nmos carries 19.94 uA as one
finger and 17.51 uA as two at vgs 0.45 V and vds 0.3 V (tt), while two separate single-finger
8u/12u devices in parallel carry exactly the 17.51 uA of one device with ng=2 (plain ngspice run).
The sinks and loads are therefore ng=2 in the schematic and drawn as two single fingers each, in
an A B B A row on the OTA's axis, and every nmos on a vbn line of the bias tree is the same ng=2
device so the tree's ratios hold. At the larger sizes each 16u/24u sink finger is 24.7 um wide,
so a pair of fingers between two ties left N+ about 26 um from a tie (LU.b); the row now has a
ptap column beside every finger, and the load row an n-well tie column on the axis (LU.a).

## THD over mismatch at the headroom corner

At DC vo = vcm + Vos1, so a part's offset eats the output stacks' swing. `make thd_mismatch`
runs the thd bench on 30 fixed-seed samples at slow (0.95 V, ss, wcs passives) at 0 C and at
70 C, each run printing its part's mean output under the signal beside its THD (schematic,
2026-12-25, final netlist). Every figure, THD in % and offset in mV:

| Sample | THD, 0 C | Offset, 0 C | THD, 70 C | Offset, 70 C |
|---|---|---|---|---|
| 1 | 0.592 | +24.1 | 0.646 | +39.6 |
| 2 | 0.337 | -18.5 | 0.987 | -18.7 |
| 3 | 0.425 | +1.3 | 0.472 | +7.8 |
| 4 | 0.411 | -12.1 | 0.433 | -14.0 |
| 5 | 0.406 | -18.4 | 0.464 | -22.0 |
| 6 | 0.432 | -11.2 | 0.679 | -17.4 |
| 7 | 0.535 | +9.8 | 0.456 | +16.9 |
| 8 | 0.336 | -31.8 | 2.297 | -39.0 |
| 9 | 0.396 | +1.1 | 0.649 | +5.2 |
| 10 | 0.315 | -33.7 | 1.321 | -40.9 |
| 11 | 0.333 | -20.7 | 1.215 | -16.0 |
| 12 | 0.385 | -15.0 | 2.435 | -14.3 |
| 13 | 0.624 | +30.2 | 0.658 | +39.4 |
| 14 | 0.450 | +7.3 | 0.473 | +12.3 |
| 15 | 0.385 | -9.0 | 0.564 | -8.3 |
| 16 | 0.360 | -5.1 | 1.369 | -4.8 |
| 17 | 0.349 | -14.4 | 1.427 | -15.8 |
| 18 | 0.422 | +4.1 | 0.578 | +3.7 |
| 19 | 0.367 | -6.0 | 0.624 | -3.6 |
| 20 | 0.628 | +19.5 | 0.505 | +16.2 |
| 21 | 0.391 | +1.2 | 0.758 | +6.5 |
| 22 | 0.357 | -22.1 | 1.885 | -20.0 |
| 23 | 0.410 | -8.9 | 0.436 | -10.4 |
| 24 | 0.329 | -23.0 | 1.325 | -32.1 |
| 25 | 0.347 | -15.0 | 1.434 | -13.3 |
| 26 | 0.469 | +9.0 | 0.451 | +10.9 |
| 27 | 0.397 | +4.2 | 0.631 | +10.4 |
| 28 | 0.363 | -6.1 | 1.053 | -11.1 |
| 29 | 0.423 | +11.1 | 1.228 | +13.6 |
| 30 | 0.494 | +11.3 | 0.413 | +12.1 |

At 0 C THD reads 0.315 to 0.628 % (σ 0.084), and it grows with a positive offset, which squeezes
the pmos side of the output stacks (0.62 % at +30 mV against about 0.4 % at zero). At 70 C it
reads 0.413 to 2.435 % (σ 0.558), 11 of the 30 samples above 1 %, and it barely follows the
offset; the nominal part reads 0.578 % there.

The cause at 70 C is OTA1's nmos output cascode xm8, which leaves saturation at the trough of
v1's swing. Sample 12's deck, rerun with every OTA's stack saved (schematic), puts v1's DC level
64 mV below vcm and its swing from −207 to +84 mV, and xm8's vds − vdsat from 11 mV at rest to
−90 mV at the trough, while OTA2's and OTA3's stacks go to −38 to −52 mV only at their peaks.
At DC OTA2 holds v1 = vo + Vos2, so v1's level is OTA2's input offset on top of vo's; over the 30
samples THD follows v1's DC level (correlation −0.89) far more than vo's (−0.58), and every
sample with v1 more than about 25 mV below vcm reads 1 % or more. In sample 12, zeroing OTA2's
mismatch group by group, its sinks give −24.3 mV of v1 − vo (−49.4 mV), its loads −14.0 mV and
its pair −12.6 mV. From 0 to 70 C the cascode's vgs falls 50 mV while vcn holds, so the folding
node rises 40 mV and xm8's low-side margin at vcm falls from 167 to 102 mV; at 0 C the pmos
cascode xm10 is the tighter one instead.

Three mends were tried on the schematic and not taken:
- a different vcp bias. One diode-connected 2u/10u or 1u/10u pmos at Iset/2 shrank the corner
  spread, but its drop followed Iset in strong inversion, and the diode-side cascode xm9 fell
  to −104 to −205 mV at fast and Iset 4 to 8 uA. A replica of the load in triode (w 2u to 18u,
  l 10u, gate on vcp) under a replica of the cascode (30u/3u) tracked the corners within about
  10 mV but not Iset: at w 6u xm12 sat 20 mV inside triode at Iset 1 uA, at w 4u xm9 fell to
  −61 mV at fast and 8 uA. Raising vcp left sample 12's THD unchanged (1.509 against 1.518 %),
  since the pmos side is not the cause at 70 C;
- wider vcn diodes, 2u/9u in place of 1.5u/9u, 31 mV lower vcn at slow and 70 C: samples 8, 10,
  12 and 16 read 1.33, 0.67, 1.52 and 0.77 % (from 2.30, 1.32, 2.43 and 1.37 %) and the nominal
  part 0.41 %, but the sinks' margin falls to 19 to 29 mV at tt and slow, below the 30 mV
  budget, and samples 8 and 12 still clip;
- 1.75u/9u diodes keep every sink margin at 31 mV or more, and read sample 12 at 1.85 %.
At slow and 70 C the sink's vdsat (185 mV) and the cascode's (128 mV) keep v1 above vcm − 162 mV
even with no sink margin, while sample 12's trough reaches vcm − 210 mV, so no bias alone can
mend it. The levers left are in the MI-OTA: sinks with a lower vdsat, or less input offset in
OTA2 (its sinks, loads and pair). The case stays open in signoff/pending.

## The model's gm fit and its distortion

A single power law in Iset read the model's f0 1.7 % high at Iset 1 and 8 uA and 1.6 % low at
4 uA. gm is now fitted as ln gm = a + b x + c x² in x = ln(Iset/4 uA) over the block runs at 1, 2, 4
and 8 uA, which leaves under 0.05 % at the four points. At tt the first fit also read
GM_EXP_TEMP = −15.3: OTA1's block run at 70 C and Iset 1 uA had converged to vbn1 near −8e13 V
with the pair off, and a fresh operating point gave the same state. With nodesets on the bias
tree's lines near their tt values it converges to 0.41 uS with the bulk 10.6 mV below vcm; the
block deck now sets them, steps Iset up at the first temperature and down at the second, and
requires every bulk within 30 mV of vcm and gm to rise 1.2 to 2.2 times at each doubling of
Iset. The block run of OTA3 drove one input of one MI-OTA, so GM3_RATIO read 1.00 after OTA3
became two MI-OTAs on every input, where the filter's own reading gives 6.0; each block run now
takes its OTA's wiring from the schematic files, and OTA3's block gm must agree with the gm read
in the filter within 5 %.

The model's tanh limit, fitted to the third harmonic of OTA1's block current (VLIN_V 2.4 to
5.2 V), gave a THD of 0.0001 to 0.0009 % against 0.29 to 0.45 % for the thd bench, because the
filter's distortion is not odd. With current probes on each OTA's output in a copy of the thd
deck, the second harmonic at vo at tt (426 uV) splits into OTA1's 454 uV and OTA2's 138 uV, 80°
apart, with the dividers and OTA3 below 40 uV. OTA1 sees 42 mV between its pins on about 147 mV
of common mode, and the bulk-driven pair's gm falls by about 13 % per volt of common-mode input,
so its current carries a vd·vc product; a common mode alone or a difference alone gives no
second harmonic, which is why a single-input run could not see it. At slow the folded-cascode
output adds third harmonic over its ±150 mV swing (0.126 % at vo). The model now carries a
common-mode slope of gm (GM_CM_PER_V) and a second- and third-order term in the output swing
(GO2_PER_V, GO3_PER_V2) for OTA1 and OTA2, each fitted per corner from the OTA1 block run.
`make model_thd` (schematic, 2026-12-25) reads the model's THD at 150 mV within −0.7 % of the
thd bench at tt (0.2896 against 0.2918 %), −11.2 % at slow (0.3557 against 0.4004 %) and −4.0 % at
fast (0.2739 against 0.2853 %). The model bench's filter deck goes straight to source stepping
for the operating points at the ends of the tuning range, where gmin stepping failed twice at
slow before source stepping found the point; its run at slow fell from 582 to 316 s.

## Solver tolerances

benches/surroundings.spice eases reltol and vntol to 1e-3 for every analysis, over the
configuration's reltol of 1e-4. With that line removed (a copy of the project, 2026-12-25, core
extracted) the ac bench's operating point converged at 70 C on tt, ss and ff, but at slow (0 C)
the ac and thd benches failed after about 13 minutes ("The operating point could not be simulated
successfully"), so the easing stays. `make tolerances` solves the thd, tone and ac benches again
at reltol 1e-4 and vntol 1e-6 at tt and at fast, in a copy of the project without the easing
(2026-12-25, core extracted), against the sign-off run of the same day:

| Figure | Corner | vntol 1e-6 | Eased (sign-off run) |
|---|---|---|---|
| thd_pct | fast | 0.288973 % | 0.288972 % |
| offset under the signal | fast | 3.4532 mV | 3.4533 mV |
| f0_hz | fast | 5313.6 Hz | 5313.6 Hz |
| q_err_pct, 10 pF | fast | 3.4335 % | 3.4334 % |
| dcgain_shift_db (tone) | fast | −0.0112 dB | −0.0089 dB |
| dcgain_shift_db (tone) | tt | −0.1532 dB | −0.1514 dB |
| ac and thd | tt | operating point failed | |

Where both converge the figures agree to the last digits printed, and the tone row's figure
moves by 0.002 dB against its ±2 dB; at tt the ac and thd benches' operating points fail without
the easing as they do at slow. The worst-offset mismatch sample was not solved again.

## Bulks after start-up, and the late deck at slow

The startup bench first required every bulk within 5 mV of its operating point at the end of the
300 ms run. In the sign-off run of 2026-12-25 (17:12 UTC) it gave no figure at slow: vo settled in
0.18 ms, but every bulk sat 21 to 25 mV low at 300 ms. The supply ramp charges each bulk through
its plates while the bulk's own capacitance (the pair's bulk terminals and the wells) holds it
back, so the bulks start low together and creep back with the stacks' time constant, about a
minute at slow. A common shift of both bulks of an OTA does not reach vo, while a difference
does, about four times over. The bench now requires every bulk within the ac bench's 30 mV and
the two bulks of each OTA within 5 mV of each other; at slow they read 25.2 mV and 1.5 mV.

In the same run the late deck stopped at slow 100 us into the supply ramp with the time step at
6.25e-17 s on the junction of OTA1's bp1 well, as the startup deck once did. It now takes the
startup deck's charge tolerance of 1e-18 C, and reads 0.0106 ms at slow.

## f0 against the supply

The ac bench read f0 +0.89% higher at 1.1 V than at 1.0 V, and 0.42% lower at 0.95 V, at tt
with ideal Iset sources (schematic runs of 2026-12-25, 21:00 UTC, with no mismatch). At slow it
read -0.21 and +0.74%, at fast -0.48 and +0.84%. Runs with one branch of the bias tree replaced
by an ideal sink gave the terms at tt. The tail-bias stack xmb1a/xmb1b made -0.47 and +0.87%,
because its drain sits at vbp, vdd less the tail diode's vsg, so its vds follows vdd one for one
and its current moves about 12% per volt. The input-gate replica's copies sit near triode and
gave +0.14 and -0.12%, against the stack. Pair, sinks, cascodes and wells gave the rest, -0.08
and +0.13%. f0 follows the tail current to about the 0.72 power.

Each stack now has an nmos cascode (40u/3u, gate on vcn) between it and the tail diode. At tt
the ac bench then reads +0.03 and +0.06%, at slow +0.32 and -0.16%, at fast -0.10 and +0.14%.
The stack's vds falls from about 0.33 to 0.19 V, so f0 at a fixed Iset drops by 1.4% at tt
(4963 against 5034 Hz, schematic). The Q error moves by at most 0.1 points, the offset by at most
2.3 mV and the output stacks' margins by at most 2.4 mV, and every bulk stays within 2.3 mV of
its divider value. At slow and 0.95 V the cascode sits 36 mV below
its own vdsat while the stack keeps 44 mV above its own, and the stack's current still holds
within 0.07% over the supply range. There, vbp is 0.28 V, and a 30 mV margin on both the stack
and its cascode would need about 0.33 V, so no size reaches both. These alternatives were also
run and not taken:

| Variant | Result |
|---|---|
| cascode 30u/3u | stack 29 mV above vdsat, cascode 22 mV below |
| cascode 30u/2u | the first operating point at slow was a false one |
| one sink unit with two tail-diode units, 8 uA more | stack 25 mV above, cascode 4 mV below |
| cascode gated from vbn | stacks 47 to 63 mV below vdsat, tails 7% low |
| stack of four units a side, four times the area | supply term only 0.63 times as large |

The same operating points read the input-gate replica's current at 1.81 uA at tt and 1.21 uA at
slow and 0.95 V, against the 2 uA that the bias tree aims at, because its copies xmg1 and xmg2
sit near triode (vds 0.04 to 0.16 V). The datasheet gives these figures for the current drawn
from vcm.

The cascodes' sources start from a nodeset at 0.2 V, because vcn is drawn from vbp and the
cascode closes a loop through it. Without it the operating point at slow and 0.95 V fell back to
source stepping (316 s against 69 s).

## Tracking bias

The tracking bias makes the unit current Iu from two shares into one pmos reference diode. The
iref share is two of the bias tree's xmref devices in series on the iref net, so it takes iref/2
without a second diode on that net. The PTAT share is a copy of a beta multiplier's current:
xmn1 12u/12u against xmn2 eight fingers of 12u/12u over rppd 0.5u/340u, about 0.39 uA at tt.
The PTAT share is 0.45 of Iu, and the reference's fingers (6.97 um against the units' 8 um)
scale the sum to Iu = 1 uA at tt and 27 C. Each output holds one always-on unit and groups of
1, 2, 4 and 8 units of 8u/8u at Iu/2, each unit with its own 8u/2u cascode, and the groups'
gates switch between the reference and vdd through transmission gates. A narrow cascode on
xmn2 holds its drain near 4 UT at 70 C, so Iptat bends down when hot as the filter's drift does;
with wide cascodes Iu ended 0.6% high at both 0 and 70 C.

The resistor was chosen from four candidates, each with its share set for equal errors at 0 and
70 C at tt against the aim from the filter's f0 at fixed Iset (records/track_resistor.toml,
track_bias into the bias tree at code 8, schematic, before the tail-bias cascodes). rppd alone
gave the smallest error at tt (+0.30 and +0.25%) and the smallest spread of Iu at 27 C over the
corners (0.948 to 1.059 uA), and was kept. A 25% share of rhigh lowered the worst corner error
from -1.06 to -0.87% but widened the spread.

The track_block bench (schematic, 2026-12-25) reads Iu 1.000, 0.905 and 1.114 uA at tt, slow and
fast, each at the corner's own temperature, every output monotonic over codes 2 to 16, at least
116 mV of vds - vdsat on the outputs at 0.95 V, Iu within 0.21 to 0.39% over the supply range,
2.01 uA of its own supply current at tt and 0.94 nA with en low (16.8 nA at fast and 70 C, about
7 nA of it the DAC's pmos leaking into the bias tree). Over 30 mismatch samples at tt Iu's 3 sigma
is 3.5% of its mean, most of it xmref's own mismatch, and iset1 against iset2 is 0.62%. The
block alone starts from a 10 us supply ramp within 21, 29 and 15 us at tt, slow and fast. The
start-up branch's injector carries nothing once the loop runs, while its sense branch keeps
about 40 nA.

The track bench sets the temperature inside the deck with `option temp`. A separate ac run of
the tracked filter at tt with the corner's temperature at 70 C read 5016.5 Hz, where
the track bench's 70 C case read 5016.5 Hz in its run at tt (both schematic, 2026-12-25), so the
option reaches the kit's models.

The sign-off rows judge code 8. `make track_sweep` (2026-12-25, 22:35 UTC, core extracted) ran
codes 2 and 16 at every corner:

| Corner | Code | f0 at 0, 27, 70 C (Hz) | Drift at 0 and 70 C | Supply at 0.95 and 1.1 V | Q error |
|---|---|---|---|---|---|
| tt | 2 | 1616, 1616, 1640 | -0.02, +1.45% | -0.08, +0.27% | +1.74% |
| tt | 16 | 7996, 7999, 7967 | -0.03, -0.39% | -0.97, +0.68% | +1.33% |
| slow | 2 | 1419, 1417, 1444 | +0.12, +1.87% | +0.05, +0.13% | +1.81% |
| slow | 16 | 6984, 6852, 6589 | +1.91, -3.84% | -2.14, +0.94% | +0.95% |
| fast | 2 | 1871, 1874, 1890 | -0.12, +0.90% | -0.17, +0.31% | +1.84% |
| fast | 16 | 9218, 9260, 9304 | -0.46, +0.47% | -0.57, +0.52% | +1.78% |

The supply figures are taken against 1.0 V at 27 C. At code 16 and slow, f0 follows the supply
and falls when hot, because at Iset 8 uA and 0.95 V the tail-bias stacks sit 37 mV below vdsat.
Code 2 runs high when hot at tt and slow, since the PTAT share was set at code 8. Both cases stand
in signoff/pending.

The tracked startup deck's wake case (en low for 1 ms at tt) first stopped with the time step
at 2.5e-17 s on a bulk well junction: at en's rise with 1 us edges, and at en's fall with 10 and
200 us edges, although the deck already held the startup deck's charge tolerance. A truncation error
factor of 1 in place of 7 takes it through (0.015 ms at tt), and the supply ramps at slow and
fast still settle (0.138 and 0.100 ms). Nodesets on the tracking bias's inner nodes, taken from
a tt run, made the tracked filter's operating point at slow slower (7.1 against 1.6 minutes)
and were left out.

In the CI run of 22:47 UTC the model bench stopped at slow: its tracked deck's operating point at
0 C failed dynamic gmin, true gmin and source stepping, with NaN on the DAC's nodes, while the
track bench's own 0 C case in the same run failed both gmin steppings and then converged by
source stepping. The model bench now compares the tracked filter at 27 C at every corner's
process and supply, where the operating point converged at slow in a trial of the same deck. The
same run's late deck stopped at slow 0.1 ms into the supply ramp on OTA1's bulk well junction
(time step 6.25e-17 s), as it did before its charge tolerance was set; the tail-bias cascodes
changed the ramp, and a truncation error factor of 1, which takes the tracked startup deck
through the same junction when en falls, gives 0.0105 ms at slow (signoff sim, core extracted).

## CPU time of the sign-off run

The first cut's sign-off run spent 87% of 325 CPU-minutes in 187 ac runs, each solving three
operating points with gmin stepping. The ac bench now solves one operating point and one sweep
from 10 uHz, the stack nodes start from .nodeset values in pseudo_res, and the two configurations
run side by side. The landed filter's CI run then took 36 to 41 minutes, because the tone row's
two 30 ms transients (up to 25 minutes each) and the dr bisection (13 to 17 minutes) started after
the ac runs. The tone bench now runs 2 ms from the operating point, and the dr bench three
transients in place of eight, so the lock's order (dynamic_range and model_f0 first) starts the
long runs beside the ac runs.

`python3 scripts/run_times.py` reads each run's time from the sign-off run's folders: its
folder's last write less its deck's write. The table is from the sign-off run inside the
clean-clone CI run of 2026-12-25, 22:47 to 23:30 UTC (.ci/run, 2558 s of wall time, commit
"Tracking bias: ..."), which had the 8 cores to itself, with the fault runs' folders counted as
"run":

| Bench | Runs | Minutes, summed | Longest run (s) |
|---|---|---|---|
| ac (lowmibq) | 160 | 100.0 | 354 (slow_sample_1) |
| model (lowmibq) | 3 | 28.4 | 1188 (slow) |
| track (lowmibq) | 3 | 17.2 | 547 (slow) |
| model (fault) | 3 | 16.1 | 420 (slow) |
| tone (lowmibq) | 2 | 15.8 | 493 (fast) |
| track_startup (lowmibq) | 4 | 11.4 | 394 (slow) |
| loop (lowmibq) | 3 | 10.4 | 493 (slow) |
| late (lowmibq) | 3 | 7.4 | 170 (fast) |
| func (lowmibq) | 3 | 6.5 | 151 (slow) |
| startup (lowmibq) | 3 | 6.5 | 155 (slow) |
| track_block (lowmibq) | 33 | 5.4 | 35 (slow) |
| thd (lowmibq) | 3 | 5.1 | 127 (slow) |
| tune (lowmibq) | 3 | 4.8 | 122 (slow) |
| dr (lowmibq) | 1 | 4.6 | 278 (tt) |
| noise (lowmibq) | 3 | 1.9 | 60 (slow) |
| ac (fault) | 1 | 0.6 | 37 (tt) |
| ac (lowmibq_core) | 1 | 0.5 | 27 (tt) |
| power (lowmibq) | 1 | 0.4 | 27 (tt) |
| track_block (fault) | 1 | 0.1 | 8 (tt) |
| all | 234 | 243.0 | |

The tune bench's operating points now go straight to source stepping (122 s at slow, against
597 s in the run before). The tracked rows added about 34 run-minutes, and the model bench at
slow grew from 325 to 1188 s: its filter deck alone took 710 s of CPU, and its tracked deck's
operating point failed there after every stepping (Tracking bias, above). The model fault's
three model-bench runs (up to 420 s) start last and set the end, so that CI run took 42.6
minutes against the aim of 30, and the run summed 243 run-minutes, a floor of 30 minutes on 8
cores before the order of the runs.

The clean-clone CI run of 2026-12-25 23:47 to 2026-12-26 00:31 UTC (commit "Late deck at slow ...", 44.0 minutes, SIGNOFF PASS) (commit "Late deck at slow takes a truncation error factor of
1 ...") ran with the model bench's tracked comparison at 27 C and the late deck's mend. Its
sign-off runs summed 226 run-minutes without the fault runs, with the model bench at slow
863 s, the track bench at slow 579 s and the tone run at fast 570 s the longest; the model
fault's three model-bench runs again start last and set the end, and the CI run took 44.0 minutes (2642 s) against the aim of 30.
