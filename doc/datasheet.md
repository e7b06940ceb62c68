# LOWMIBQ datasheet

LOWMIBQ is a second-order gm-C low-pass filter for IHP SG13G2, intended as the anti-alias stage
of a wearable biopotential channel. It runs from one supply of 0.95 to 1.1 V. Its response is
Butterworth (Q 0.7071) with a natural frequency of 5 kHz at a bias current of 4 uA, and the
natural frequency is tuned by four bias currents from 1 to 8 uA. The four OTAs are
multiple-input bulk-driven PMOS pairs, each input reaching an n-well bulk through a cap_cmim
divider that is shunted by MOS pseudo-resistors. Signal ground is vcm, at mid-rail, and every
signal is taken about it.

## Block diagram

```
          +------+  v1         +------+  v2         +----------+
 vin -->--|+     |------+------|+     |------+------|+         |--+---------> vo
       +--|- OTA1|      |   +--|- OTA2|      |   +--|- OTA3 x2 |  |
       |  +------+     C1   |  +------+     C2   |  |+---------+  |
       |                |   |                |   |   fb ----------+
       +----------------+---+----------------+---+--------- vo ---+
                       vss                  vss                   |
                                                        +------+  |
                                                vcm ----|-     |--+-- io1 = +gm4 (vo - vcm)
                                                   vo --|+ OTA4|----- io2 = -gm4 (vo - vcm)
                                                        +------+
 iset1..iset4, iref --> bias tree --> tail, sink, cascode and input-gate biases of each OTA
```

OTA1 integrates gm1 (vin − vo) onto the grounded C1, OTA2 integrates gm2 (v1 − vo) onto C2, and
OTA3 buffers v2 onto vo as a unity-gain follower. OTA3 is two MI-OTAs in parallel with v2 and vo
on every input, so its unity-gain frequency (about 214 kHz at tt with 2 pF on vo) sits far above
f0 and Q follows C2/C1. C1 is 28 and C2 is 14 units of 36.4 um. The transfer is

vo/vin = gm1 gm2 / (s² C1 C2 + s C1 gm2 + gm1 gm2),

so 2π f0 = sqrt(gm1 gm2 / (C1 C2)) and Q = sqrt(gm1 C2 / (gm2 C1)). Each OTA's gm follows its
own bias current, so f0 follows Iset while Q depends on the ratio of gm1 to gm2 and of C2 to C1;
OTA3's pole still lifts Q by a few percent, more with a larger vo load or a smaller iset3. OTA4
gives two transadmittance copies of the output, io1 = +gm4 (vo − vcm) and io2 = −gm4 (vo − vcm).

The core (OTA1, OTA2, C1 and C2) is drawn from the kit's PCells, with OTA1 above a
common-centroid C array and OTA2 its mirror image below. It measures 308.7 x 482.9 um
(149,071 um²). The sinks and the loads of each MI-OTA are drawn as common-centroid A B B A rows
of single fingers on the OTA's axis.

![layout of lowmibq_core](img/layout.png)

## Ports

Ports of the subcircuit `lowmibq`, in order.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 0.95 to 1.1 V |
| vss | supply | ground |
| vin | input | signal input, taken about vcm |
| vcm | input | signal ground at vdd/2, from an external source that supplies 1.2 to 1.8 uA into the pin at tt and slow, and more than 1.8 uA at fast |
| vo | output | low-pass output about vcm, for a load of 2 to 10 pF |
| io1 | output | current +gm4 (vo − vcm) |
| io2 | output | current −gm4 (vo − vcm) |
| iset1 | input | bias current of OTA1, sunk from vdd, 1 to 8 uA (4 uA nominal) |
| iset2 | input | bias current of OTA2, as iset1 |
| iset3 | input | bias current of OTA3, as iset1 |
| iset4 | input | bias current of OTA4, as iset1 |
| iref | input | reference current of the bias tree, sunk from vdd, 1 uA |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 0.95 | 1.0 | 1.1 | V |
| Temperature | 0 | 27 | 70 | C |
| Bias current iset1 to iset4 | 1 | 4 | 8 | uA |
| Reference current iref | | 1 | | uA |
| Signal ground vcm, from an external source | | vdd/2 | | V |
| Current drawn from vcm (input-gate replica), tt and slow | 1.2 | 1.8 | | uA |
| Load capacitance on vo | | 2 | 10 | pF |

The current drawn from vcm is from schematic operating points at 1.0 V, tt and at 0.95 V, slow
(design notes, f0 against the supply). At fast the pin draws more than 1.8 uA, as a run outside
the project's records found; no run of the project measures it.

## Electrical characteristics

Every figure in this section comes from the sign-off run inside the clean-clone CI run of
2026-12-25, 22:47 to 23:30 UTC (commit "Tracking bias: ..."), except the model's rows and the
late-bias row, which come from the clean-clone CI run of 2026-12-25 23:47 to 2026-12-26 00:31 UTC (commit "Late deck at slow ...", 44.0 minutes, SIGNOFF PASS), since the first stopped at slow on
those benches. In each run
the core is the extraction of its drawn layout, while OTA3, OTA4 and the bias tree are the
schematic, since they have no layout. The Runs column names the run folders under
build/signoff/lowmibq/spec/ that give the minimum, the typical and the maximum figure.

The runs share these test conditions. All four iset pins carry the same current, 4 uA unless the
row names another, and iref carries 1 uA. Each of these current sources has 100 MΩ beside it
from vdd. vcm is driven from an ideal vdd/2 source through 1 kΩ, and vin is driven through
10 kΩ. vo is loaded with 2 pF to ground unless the row names 10 pF, and io1 and io2 with 10 kΩ
each to vcm.

The corners are tt (1.0 V, 27 C), slow (ss MOS, wcs passives, 0.95 V, 0 C) and fast (ff MOS, bcs
passives, 1.1 V, 70 C), and a row may add the other end of 0 to 70 C. Typ is the tt corner at
27 C with no mismatch. Where a row has mismatch samples, its minimum and maximum are the mean
minus and plus 3σ of 30 samples.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Runs (min, typ, max) | Netlist |
|---|---|---|---|---|---|---|---|---|
| Natural frequency f0 | every corner at 0 and 70 C | 4266 | 4866 | 5552 | Hz | 4750 to 5250 at tt, 3750 to 6250 elsewhere | ac/slow_temp_70, ac/tt, ac/fast_temp_0 | extracted core |
| Natural frequency f0, 10 pF on vo | every corner | 4616 | 4863 | 5189 | Hz | 3750 to 6250 | ac/slow_cload_10p, ac/tt_cload_10p, ac/fast_cload_10p | extracted core |
| Q error against 0.7071 | every corner, tt and slow also at 70 C, 30 samples each, and every corner at 0 C | −0.42 | +1.23 | +1.82 | % | ±10 | ac/*_sample_*, ac/tt, ac/tt_sample_* | extracted core |
| Q error, 10 pF on vo | every corner | +3.30 | +3.70 | +3.70 | % | ±10 | ac/slow_cload_10p, ac/tt_cload_10p, ac/tt_cload_10p | extracted core |
| Q error at the ends of the tuning range | worse of Iset 1 and 8 uA, every corner | −3.70 | +1.23 | +1.23 | % | ±10 | tune/fast, tune/tt, tune/tt | extracted core |
| Q from sqrt(gm1 C2 / (gm2 C1)) against 0.7071 | gm and node capacitances measured by the model bench, every corner | +1.27 | +1.39 | +1.57 | % | ±5 | model/slow, model/tt, model/fast | extracted core |
| DC gain against the 500 Hz gain | 70 C, tt, slow and fast, 30 samples each | −0.66 | −0.04 | +0.20 | dB | ±2 | ac/slow_temp_70_sample_*, ac/tt, ac/fast_sample_* | extracted core |
| Gain at 1 kHz | transient two-tone run, every corner | −0.32 | −0.19 | −0.19 | dB | ±1 | func/fast, func/tt, func/tt | extracted core |
| 20 kHz tone below the 1 kHz tone | transient two-tone run, tt | | 24.3 | | dB | at least 22 | func/tt | extracted core |
| Output offset vo − vcm | vin at vcm, untrimmed, every corner, tt and slow also at 70 C, 30 samples each | −61.8 | +1.1 | +63.8 | mV | ±90 | ac/slow_temp_70_sample_*, ac/tt, ac/slow_temp_70_sample_* | extracted core |
| THD | 150 mV peak at 1 kHz, every corner | 0.30 | 0.30 | 0.40 | % | at most 1 | thd/fast, thd/tt, thd/slow | extracted core |
| Output noise | integrated from 10 Hz to 5 kHz, every corner | 0.29 | 0.34 | 0.42 | mV rms | at most 3 | noise/slow, noise/tt, noise/fast | extracted core |
| Dynamic range (stretch) | rms input at 1 % THD over the output noise, tt | | 54.0 | | dB | at least 40 | dr/tt | extracted core |
| Supply power | idle, iset and iref currents counted as drawn from vdd, tt | | 84.5 | | uW | at most 160 | power/tt | extracted core |
| Tuning ratio (stretch) | f0 at Iset 8 uA over f0 at Iset 1 uA, every corner | 4.77 | 4.93 | 4.93 | | at least 4 | tune/slow, tune/tt, tune/fast | extracted core |
| Tuning monotonic (stretch) | f0 at Iset 1, 2, 4 and 8 uA, every corner | | rises at every step | | | rises at every step | tune/tt, tune/slow, tune/fast | extracted core |
| OTA3 loop phase margin | 2 pF load, every corner | 81.7 | 82.4 | 82.8 | ° | at least 60 | loop/fast, loop/tt, loop/slow | extracted core |
| Start-up time | vo within 20 mV of its operating point after a 10 us ramp of supply, vcm and bias, every bulk within 30 mV and each OTA's two bulks within 5 mV at 300 ms, every corner | 0.107 | 0.176 | 0.197 | ms | at most 100 | startup/fast, startup/tt, startup/slow | extracted core |
| Settling after late bias | iset and iref arrive 100 ms after the supply, vo within 20 mV, every corner | 0.0105 | 0.0110 | 0.0112 | ms | at most 100 | late/slow, late/tt, late/fast | extracted core |
| DC gain shift under a stopband tone | vin at vcm + 20 mV with a 100 mV peak, 20 kHz tone, 2 ms from the operating point, tt and fast | −0.150 | −0.150 | −0.011 | dB | ±2 | tone/tt, tone/tt, tone/fast | extracted core |
| Model f0 against the transistors, Iset 4 uA | parameters from that corner's block runs, every corner | −0.73 | −0.10 | −0.10 | % | ±3 | model/fast, model/tt, model/tt | model against extracted core |
| Model f0 against the transistors, Iset 1 uA | as above | −2.18 | −0.14 | −0.14 | % | ±3 | model/fast, model/tt, model/tt | model against extracted core |
| Model f0 against the transistors, Iset 8 uA | as above | −0.44 | −0.13 | −0.01 | % | ±3 | model/fast, model/tt, model/slow | model against extracted core |

Rows marked stretch are the specification's stretch goals. The Q error holds within ±10 % for a vo
load up to 10 pF with iset3 at 4 uA, and for iset3 down to 1 uA with 2 pF (+4.69 % at tt, `make
loads`, 2026-12-25, 18:14 UTC, core extracted); with 10 pF and iset3 at 1 uA together it reads
+12.65 % at tt, outside the limit, so iset3 must not be set below 4 uA with a vo load above 2 pF.
At tt and 27 C the tone row's 2 ms run reads only the start of the bulks' shift, which settles in
about 10 ms there (about 0.19 dB short of a settled run); at fast the bulks settle within the run.

THD on 30 mismatch samples (`make thd_mismatch`, schematic, 2026-12-25) reads 0.32 to 0.63 % at
slow and 0 C, growing with a positive output offset, and 0.41 to 2.43 % at slow and 70 C, where 11
of the 30 samples exceed 1 %. The nominal part reads 0.58 % at slow and 70 C. That case is not
yet mended and is listed in signoff/pending.

### f0 against Iset

All four iset pins are stepped together. The figures come from the tune runs of the same
sign-off run (tune/tt, tune/slow and tune/fast), with the core extracted. The tune bench reads
f0 from its own sweep, so its figures at 4 uA differ from the ac bench's by less than 1 Hz.

| Iset (uA) | tt, 27 C (Hz) | slow, 0 C (Hz) | fast, 70 C (Hz) |
|---|---|---|---|
| 1 | 1621 | 1548 | 1749 |
| 2 | 2858 | 2722 | 3062 |
| 4 | 4865 | 4615 | 5216 |
| 8 | 7993 | 7393 | 8599 |

## Typical characteristics

The plots are drawn with matplotlib by scripts/plot_datasheet.py (`make datasheet_plots`) from
the data files that the ac, tune and noise benches write into their run folders, here those of
the `make signoff` run of 2026-12-25, 17:12 UTC, whose ac, tune, noise and model figures equal
those of the CI run above value for value. Each plot's title names its run folders and netlist. The THD plot is
drawn from the model's record.

### Magnitude response

vo/vin from 10 Hz to 20 kHz at Iset 4 uA, from the ac bench. The gain at 20 kHz is −24.2 dB at
tt, −25.3 dB at slow and −23.1 dB at fast.

![magnitude response at the three corners](img/response.png)

### Tuning

f0 against Iset at the three corners, from the tune bench. The figures are those of the table
above.

![f0 against Iset at the three corners](img/tuning.png)

### Output noise

Output noise density at vo from 10 Hz to 5 kHz at Iset 4 uA, from the noise bench. At 1 kHz it
reads 3.8 uV/sqrt(Hz) at tt, 3.7 uV/sqrt(Hz) at slow and 5.4 uV/sqrt(Hz) at fast.

![output noise density at the three corners](img/noise.png)

### THD against input amplitude (model)

THD of vo at 1 kHz against the input's peak amplitude, from the real-number model at tt with the
parameters that the model bench fitted at tt in the clean-clone CI run of 2026-12-25 23:47 to 2026-12-26 00:31 UTC (commit "Late deck at slow ...", 44.0 minutes, SIGNOFF PASS)
(scripts/model_records.py on that run's folders, as `make model_records` runs it, step 100 ns). The model's distortion terms (the common-mode slope of gm and the output-swing
terms of OTA1 and OTA2) are fitted at 150 mV, where the model reads 0.30 % at tt, 0.37 % at slow
and 0.28 % at fast against 0.30, 0.40 and 0.30 % for the transistors' thd row. The model has no
clipping: above about 200 mV the transistors' THD rises faster, and the dr run reaches 1 % at
0.24 V peak at tt, where the model reads about 0.48 % (between its 200 and 300 mV points).

![THD against amplitude, model](img/thd.png)

| Amplitude (mV peak) | 100 | 150 | 200 | 300 |
|---|---|---|---|---|
| THD at tt, model (%) | 0.20 | 0.30 | 0.40 | 0.60 |
| THD at slow, model (%) | 0.24 | 0.37 | 0.52 | 0.89 |
| THD at fast, model (%) | 0.19 | 0.28 | 0.38 | 0.57 |

### f0 over temperature (model)

f0 from the real-number model over 0 to 70 C, with all four iset pins at one current and each
corner's fitted parameters (scripts/model_records.py, the same run). Against the transistors the
model agrees within −2.18 to −0.01 % at Iset 1, 4 and 8 uA at each corner's own temperature
(model rows above).

| Corner | Temperature (C) | 1 uA (Hz) | 2 uA (Hz) | 4 uA (Hz) | 8 uA (Hz) |
|---|---|---|---|---|---|
| tt | 0 | 1672 | 2952 | 5031 | 8276 |
| tt | 27 | 1619 | 2859 | 4873 | 8016 |
| tt | 70 | 1548 | 2733 | 4657 | 7660 |
| slow | 0 | 1545 | 2731 | 4607 | 7417 |
| slow | 27 | 1486 | 2626 | 4429 | 7131 |
| slow | 70 | 1405 | 2484 | 4189 | 6743 |
| fast | 0 | 1848 | 3259 | 5582 | 9283 |
| fast | 27 | 1791 | 3158 | 5408 | 8994 |
| fast | 70 | 1712 | 3020 | 5171 | 8599 |

## Tracked filter

lowmibq_track is lowmibq with the tracking bias on its four iset pins. The tracking bias sets
every Iset to code · Iu / 2 from one unit current Iu, made of a share of iref and a share of a
weak-inversion beta multiplier's PTAT current over rppd, so that f0 holds from 0 to 70 C in the
netlists signed off, which leave out the stacks' inner-well junctions (below the table). Iu is
1 uA at tt and 27 C and rises by about +1600 ppm/K. One unit of each output is always on, and
the pins code3 to code0 add binary groups, so code = word + 1 and words 1 to 15 give codes 2 to
16, Iset 1 to 8 uA. Word 0 (code 1, 0.5 uA) lies below the characterized range. The DAC's
outputs are cascoded, and so are the bias tree's tail-bias stacks, so f0 holds over the supply
range. The beta multiplier carries its own start-up branch. With en low every branch of the
tracking bias is off, and the filter's bias currents with it.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss, vin, vcm, vo, io1, io2 | | as in lowmibq |
| iref | input | reference current of the bias tree and of the tracking bias, sunk from vdd, 1 uA |
| en | input | enable, active high at vdd level |
| code3 to code0 | input | the word, static at vdd or vss levels |

The figures below are from the sign-off run inside the clean-clone CI run of 2026-12-25, 22:47
UTC (commit "Tracking bias: ..."), with the core extracted. The track bench runs the ac analysis
at code 8 at each corner's process, supply and passives at 0, 27 and 70 C, and at 27 C at 0.95,
1.0 and 1.1 V.

| Parameter | Condition | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| f0 at 27 C | code 8 | 4874 | 4289 | 5620 | Hz |
| f0 farthest from 5 kHz over 0 to 70 C | code 8 | 4863 | 4289 | 5643 | Hz |
| Drift of f0 over 0 to 70 C, the larger end | code 8 | +0.89 | +0.77 | +0.40 | % |
| Q error, worst over 0 to 70 C | code 8 | +1.35 | +1.07 | +1.74 | % |
| f0 at 0.95 or 1.1 V against 1.0 V, the larger | code 8, 27 C | +0.24 | +0.07 | +0.29 | % |
| Iu at the corner's temperature | | 1.000 | 0.905 | 1.114 | uA |
| Own supply current of the tracking bias | en high | 2.01 | 1.72 | 2.39 | uA |
| Supply current of the tracking bias | en low | 0.94 | 0.12 | 16.8 | nA |
| Start-up from a 10 us supply ramp | vo within 20 mV, pins within 1 mV | 0.112 | 0.138 | 0.100 | ms |
| Settling after en rises | en low for 1 ms | 0.015 | | | ms |

Over 30 mismatch samples at tt, Iu's sigma is 1.15 % of its mean and iset1 against iset2 reads
−0.64 to +0.61 % (mean and 3 sigma) at code 8.

Codes 2 and 16 are recorded by `make track_sweep` (design notes, Tracking bias). At code 16 and
slow the drift reaches −3.84 % and f0 falls 2.14 % from 1.0 to 0.95 V, because the tail-bias
stacks leave saturation at Iset 8 uA and 0.95 V. At code 2 the drift reaches +1.87 % at slow.

These figures leave out the junctions to the substrate of the pseudo-resistor stacks' inner and
input-end n-wells, which no netlist carries (the 'tool:' row inner_well_junctions in
signoff/pending). With those junctions the drift at fast fails the ±2 % of track_drift, as a run
outside the project's records found; no run of the project has put them in the tracked filter.

![f0 against temperature, tracked and on fixed Iset](img/track.png)

## Real-number model

model/lowmibq.sv models the filter for the chip's top-level simulations, with the ports of
lowmibq as real values (volts and amperes). Two integrator states on C1 and C2 are driven by
OTA1 and OTA2, OTA3 is a follower with its pole gm3/CO, and io1 and io2 are the copies
±gm4 (vo − vcm). Each OTA's gm follows

ln gm(Iset, T) = ln GM_REF_S + GM_EXP_ISET x + GM_CURV_ISET x² + GM_EXP_TEMP ln(T/T_ref), with
x = ln(Iset/4 uA),

and its current is gm [(1 + GM_CM_PER_V vc) VLIN_V tanh(vd/VLIN_V) + GO2_PER_V u² + GO3_PER_V2 u³],
where vd is its differential input, vc its common-mode input about vcm and u its output about
vcm (the u terms for OTA1 and OTA2). The passband gain and the DC offset are parameters, and the
integration step is the parameter STEP_NS. Below VDD_MIN_V the states rest at vcm. The model
bench fits the parameters at each corner from the OTA block runs at Iset 1, 2, 4 and 8 uA and the
two ends of 0 to 70 C, a 150 mV, 1 kHz run of OTA1 with the filter's own inputs and output swing,
and measures the capacitances of v1, v2 and vo in the filter at that corner; each run writes them
to model_params.json in its folder. The table gives those of the clean-clone CI run of 2026-12-25 23:47 to 2026-12-26 00:31 UTC (commit "Late deck at slow ...", 44.0 minutes, SIGNOFF PASS).
The model
is compiled with `-I model`, because lowmibq.sv includes lowmibq_parameters.svh.

| Parameter | tt | slow | fast | Unit |
|---|---|---|---|---|
| C1_F | 57.17 | 62.80 | 51.53 | pF |
| C2_F | 29.39 | 32.20 | 26.58 | pF |
| CO_F | 5.89 | 6.16 | 5.62 | pF |
| GM_REF_S | 1.2510 | 1.2978 | 1.1991 | uS |
| TEMP_REF_C | 27 | 0 | 70 | C |
| GM_EXP_ISET | 0.741 | 0.718 | 0.752 |  |
| GM_CURV_ISET | -0.0375 | -0.0491 | -0.0313 |  |
| GM_EXP_TEMP | -0.338 | -0.415 | -0.334 |  |
| GM3_RATIO | 5.999 | 5.994 | 5.997 |  |
| GM4_RATIO | 0.9999 | 0.9987 | 0.9995 |  |
| VLIN_V | 2.59 | 2.38 | 5.06 | V |
| GM_CM_PER_V | -0.1309 | -0.1255 | -0.1346 | 1/V |
| GO2_PER_V | 0.00862 | -0.01065 | 0.01017 | 1/V |
| GO3_PER_V2 | -0.0238 | -0.1761 | -0.0069 | 1/V² |
| GAIN | 0.9786 | 0.9785 | 0.9658 |  |
| VOS_V | 0.95 | 0.44 | 3.44 | mV |

model/lowmibq_track.sv holds the model with the tracking bias in front of it. Its ports are
those of lowmibq_track, with en as a logic input and the word as the 4-bit input code. Every
Iset is en ? (code + 1) · Iu(T) / 2 : 0, with Iu(T) = IU_A (1 + IU_TC1_PER_K dT + IU_TC2_PER_K2
dT²) and dT = T − 27 C, through Iu at 0, 27 and 70 C of the track_block run at the corner. Iu
does not follow iref, which the fit takes as 1 uA. With en low the filter model rests at vcm with
no output current, and an unknown level on en or code turns the outputs to NaN. The model bench
compares the tracked model with the tracked filter's transistors at code 8 and 27 C at each
corner's process and supply (row model_track_f0), and reads −0.25 % at tt, −0.81 % at slow and
+0.19 % at fast. The tracked filter's operating point at slow
and 0 C failed gmin and source stepping in the model bench's deck, while it converges at 27 C.

| Parameter | tt | slow | fast | Unit |
|---|---|---|---|---|
| IU_A | 1.000 | 0.948 | 1.059 | uA |
| IU_TC1_PER_K | 1.666e-3 | 1.688e-3 | 1.522e-3 | 1/K |
| IU_TC2_PER_K2 | −2.84e-6 | −0.45e-6 | −7.04e-6 | 1/K² |

## Integration notes

**vcm.** vcm must come from a source outside the IP, at vdd/2. It is the signal ground of vin,
vo, io1 and io2. Through the dividers it sets the DC level of every input bulk, and through the
bias tree's replica input device it sets the input gate bias. Every figure above was taken with
vcm driven through 1 kΩ.

**Bias pins.** iset1 to iset4 and iref take currents sunk from vdd, that is, each external
current source runs from vdd into its pin. iref is 1 uA. Each iset pin sets the gm of its own OTA
over 1 to 8 uA, and f0 scales with the four currents together by a factor of 4.77 to 4.93 over
that range. Q depends on the ratio of gm1 to gm2, so iset1 and iset2 must track each other.
iset3 sets OTA3's pole: with 2 pF on vo it may go down to 1 uA, but with 10 pF it must stay at
4 uA or more (see the notes below the table of electrical characteristics). Other combinations
of the pins are not characterized. The bias currents count towards the supply power (about
17 uW of the 84.5 uW at tt, 1.0 V and Iset 4 uA).

**Load.** vo drives 2 to 10 pF, the sample capacitor of the next stage. OTA3's pole is gm3 over
the capacitance at vo, and its loop keeps a phase margin of 81.7 to 82.8° with 2 pF. The figures
assume a steady load: the kick-back of a sampling next stage and vo's resettling after it are not
simulated, and are the next stage's to budget. io1 and io2 are current outputs and were loaded
with 10 kΩ to vcm. vo carries an untrimmed offset of up to ±64 mV (3σ) from vcm, which a
DC-coupled next stage must allow for.

**Start-up.** With supply, vcm and bias currents ramping up together in 10 us, vo settles within
20 mV of its operating point in 0.107 to 0.197 ms. The bulk bias through the pseudo-resistors
starts by itself, but the bulks' common level starts low and creeps back with the stacks' time
constant: at slow it is still 21 to 25 mV low at 300 ms, while each OTA's two bulks agree within
0.25 mV, so vo is not moved. If iset and iref arrive 100 ms after the supply, vo settles within
0.011 ms of their arrival.
