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
          +------+  v1         +------+  v2         +------+
 vin -->--|+     |------+------|+     |------+------|+     |------+---------> vo
       +--|- OTA1|      |   +--|- OTA2|      |   +--|- OTA3|      |
       |  +------+     C1   |  +------+     C2   |  +------+      |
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
OTA3 buffers v2 onto vo as a unity-gain follower. The transfer is

vo/vin = gm1 gm2 / (s² C1 C2 + s C1 gm2 + gm1 gm2),

so 2π f0 = sqrt(gm1 gm2 / (C1 C2)) and Q = sqrt(gm1 C2 / (gm2 C1)). Each OTA's gm follows its
own bias current, so f0 follows Iset while Q depends only on the ratio of gm1 to gm2. OTA4
gives two transadmittance copies of the output, io1 = +gm4 (vo − vcm) and io2 = −gm4 (vo − vcm).

The core (OTA1, OTA2, C1 and C2) is drawn from the kit's PCells, with OTA1 above a
common-centroid C array and OTA2 its mirror image below. It measures 312.9 x 486.5 um
(152,226 um²).

![layout of lowmibq_core](img/layout.png)

## Ports

Ports of the subcircuit `lowmibq`, in order.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 0.95 to 1.1 V |
| vss | supply | ground |
| vin | input | signal input, taken about vcm |
| vcm | input | signal ground at vdd/2, from an external source |
| vo | output | low-pass output about vcm, for a load of 2 pF |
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
| Load capacitance on vo | | 2 | | pF |

## Electrical characteristics

Every figure in this section but the model_f0 row comes from one sign-off run, `make signoff` of 2026-12-25 at
10:07 UTC (commit "Cascodes and loads of the drawn MI-OTA as single fingers"). In each run of it
the core is the extraction of its drawn layout, while OTA3, OTA4 and the bias tree are the
schematic, since they have no layout. The Runs column names the run folders under
build/signoff/lowmibq/spec/ that give the minimum, the typical and the maximum figure.

The runs share these test conditions. All four iset pins carry the same current, 4 uA unless the
row names another, and iref carries 1 uA. Each of these current sources has 100 MΩ beside it
from vdd. vcm is driven from an ideal vdd/2 source through 1 kΩ, and vin is driven through
10 kΩ. vo is loaded with 2 pF to ground, and io1 and io2 with 10 kΩ each to vcm.

The corners are tt (1.0 V, 27 C), slow (ss MOS, wcs passives, 0.95 V, 0 C) and fast (ff MOS, bcs
passives, 1.1 V, 70 C), and a row may add the other end of 0 to 70 C. Typ is the tt corner at
27 C with no mismatch. Where a row has mismatch samples, its minimum and maximum are the mean
minus and plus 3σ of 30 samples.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Runs (min, typ, max) | Netlist |
|---|---|---|---|---|---|---|---|---|
| Natural frequency f0 | every corner at 0 and 70 C | 4238 | 4911 | 5722 | Hz | 4750 to 5250 at tt, 3750 to 6250 elsewhere | ac/slow_temp_70, ac/tt, ac/fast_temp_0 | extracted core |
| Q error against 0.7071 | every corner, tt and slow also at 70 C, 30 samples each, and every corner at 0 C | −3.17 | −1.40 | +0.14 | % | ±10 | ac/slow_temp_70_sample_*, ac/tt, ac/fast_sample_* | extracted core |
| Q error at the ends of the tuning range | worse of Iset 1 and 8 uA, every corner | −4.11 | −1.46 | −1.46 | % | ±10 | tune/fast, tune/tt, tune/tt | extracted core |
| DC gain against the 500 Hz gain | 70 C, tt, slow and fast, 30 samples each | −0.77 | −0.03 | +0.31 | dB | ±2 | ac/slow_temp_70_sample_*, ac/tt, ac/tt_temp_70_sample_* | extracted core |
| Gain at 1 kHz | transient two-tone run, every corner | −0.42 | −0.30 | −0.30 | dB | ±1 | func/fast, func/tt, func/tt | extracted core |
| 20 kHz tone below the 1 kHz tone | transient two-tone run, tt | | 24.0 | | dB | at least 22 | func/tt | extracted core |
| Output offset vo − vcm | vin at vcm, untrimmed, every corner, tt and slow also at 70 C, 30 samples each | −76.9 | +1.7 | +81.2 | mV | ±90 | ac/slow_temp_70_sample_*, ac/tt, ac/slow_temp_70_sample_* | extracted core |
| THD | 150 mV peak at 1 kHz, every corner | 0.30 | 0.30 | 0.48 | % | at most 1 | thd/fast, thd/tt, thd/slow | extracted core |
| Output noise | integrated from 10 Hz to 5 kHz, every corner | 0.38 | 0.42 | 0.48 | mV rms | at most 3 | noise/slow, noise/tt, noise/fast | extracted core |
| Dynamic range (stretch) | rms input at 1 % THD over the output noise, tt | | 52.1 | | dB | at least 40 | dr/tt | extracted core |
| Supply power | idle, iset and iref currents counted as drawn from vdd, tt | | 76.5 | | uW | at most 160 | power/tt | extracted core |
| Tuning ratio (stretch) | f0 at Iset 8 uA over f0 at Iset 1 uA, every corner | 4.60 | 4.67 | 4.71 | | at least 4 | tune/slow, tune/tt, tune/fast | extracted core |
| Tuning monotonic (stretch) | f0 at Iset 1, 2, 4 and 8 uA, every corner | | rises at every step | | | rises at every step | tune/tt, tune/slow, tune/fast | extracted core |
| OTA3 loop phase margin | 2 pF load, every corner | 90.0 | 90.0 | 90.2 | ° | at least 60 | loop/tt, loop/tt, loop/fast | extracted core |
| Start-up time | vo within 20 mV of its operating point after a 10 us ramp of supply, vcm and bias, every corner | 0.111 | 0.114 | 0.116 | ms | at most 100 | startup/fast, startup/tt, startup/slow | extracted core |
| Settling after late bias | iset and iref arrive 100 ms after the supply, vo within 20 mV, every corner | 0 | 0.008 | 0.008 | ms | at most 100 | late/slow, late/tt, late/tt | extracted core |
| DC gain shift under a stopband tone | vin at vcm + 20 mV with a 100 mV peak, 20 kHz tone, tt and fast | −0.013 | −0.013 | +0.005 | dB | ±2 | tone/tt, tone/tt, tone/fast | extracted core |
| Model f0 against the transistors | real-number model's f0 at Iset 4 uA against the transistors' at the same corner, parameters from that corner's block runs | −1.02 | −0.55 | −0.55 | % | ±3 | model/slow, model/tt, model/tt of the CI run | model against extracted core |

Rows marked stretch are the specification's stretch goals. The model_f0 row comes from the
sign-off run inside the clean-clone CI run of 2026-12-25 (12:24 UTC, commit "Real-number model
of the biquad ..."), whose other figures equal those above value for value. It reads −0.55 % at
tt, −1.02 % at slow and −0.72 % at fast.

### f0 against Iset

All four iset pins are stepped together. The figures come from the tune runs of the same
sign-off run (tune/tt, tune/slow and tune/fast), with the core extracted. The tune bench reads
f0 from its own sweep, so its figures at 4 uA differ from the ac bench's by less than 1 Hz.

| Iset (uA) | tt, 27 C (Hz) | slow, 0 C (Hz) | fast, 70 C (Hz) |
|---|---|---|---|
| 1 | 1699 | 1599 | 1832 |
| 2 | 2940 | 2763 | 3167 |
| 4 | 4910 | 4604 | 5305 |
| 8 | 7940 | 7348 | 8622 |

## Typical characteristics

The plots are drawn by scripts/plot_datasheet.py (`make datasheet_plots`) from the data files
that the ac, tune and noise benches write into their run folders, here those of the sign-off run
inside the clean-clone CI run of 2026-12-25 (12:24 UTC), whose figures equal those of the table
above. Each plot's title names its run folders and netlist. The THD plot is drawn from the
model's record.

### Magnitude response

vo/vin from 10 Hz to 20 kHz at Iset 4 uA, from the ac bench. The gain at 20 kHz is −24.3 dB at
tt, −25.5 dB at slow and −22.9 dB at fast.

![magnitude response at the three corners](img/response.png)

### Tuning

f0 against Iset at the three corners, from the tune bench. The figures are those of the table
above.

![f0 against Iset at the three corners](img/tuning.png)

### Output noise

Output noise density at vo from 10 Hz to 5 kHz at Iset 4 uA, from the noise bench. At 1 kHz it
reads 4.7 uV/sqrt(Hz) at tt and slow and 6.1 uV/sqrt(Hz) at fast.

![output noise density at the three corners](img/noise.png)

### THD against input amplitude (model)

THD of vo at 1 kHz against the input's peak amplitude, from the real-number model at tt with the
parameters that the model bench fitted at tt in the CI run above (`make model_records`, step
100 ns). The model's distortion comes from the tanh limit of each OTA, whose linear range
VLIN_V is a parameter left at 0.15 V and not fitted to the transistors. At 150 mV the model reads
0.25 % at tt, 0.30 % at slow and 0.19 % at fast, where the transistors' thd row reads 0.30 %,
0.48 % and 0.30 %.

![THD against amplitude, model](img/thd.png)

| Amplitude (mV peak) | 100 | 150 | 200 | 300 |
|---|---|---|---|---|
| THD at tt, model (%) | 0.11 | 0.25 | 0.45 | 1.13 |
| THD at slow, model (%) | 0.13 | 0.30 | 0.55 | 1.37 |
| THD at fast, model (%) | 0.08 | 0.19 | 0.36 | 0.88 |

### f0 over temperature (model)

f0 from the real-number model over 0 to 70 C, with all four iset pins at one current and each
corner's fitted parameters (`make model_records`, the same run). Against the transistors the
model agrees within the model_f0 row at 4 uA, and reads 2.2 to 3.6 % high at 1 and 8 uA (tune
runs above at each corner's own temperature), because gm(Iset) is fitted as one power law.

| Corner | Temperature (C) | 1 uA (Hz) | 2 uA (Hz) | 4 uA (Hz) | 8 uA (Hz) |
|---|---|---|---|---|---|
| tt | 0 | 1805 | 3021 | 5060 | 8483 |
| tt | 27 | 1747 | 2924 | 4896 | 8205 |
| tt | 70 | 1668 | 2790 | 4673 | 7832 |
| slow | 0 | 1646 | 2741 | 4566 | 7612 |
| slow | 27 | 1582 | 2635 | 4390 | 7318 |
| slow | 70 | 1497 | 2492 | 4151 | 6919 |
| fast | 0 | 2032 | 3412 | 5733 | 9646 |
| fast | 27 | 1964 | 3298 | 5542 | 9321 |
| fast | 70 | 1872 | 3143 | 5282 | 8883 |

## Real-number model

model/lowmibq.sv models the filter for the chip's top-level simulations, with the ports of
lowmibq as real values (volts and amperes). Two integrator states on C1 and C2 are driven by
gm1 (vin − vo) and gm2 (v1 − vo), OTA3 is a follower with its pole gm3/CO, and each OTA's gm
follows gm(Iset, T) = GM_REF_S (Iset/4 uA)^GM_EXP_ISET (T/T_ref)^GM_EXP_TEMP behind a tanh limit of
its linear range. The passband gain and the DC offset are parameters, io1 and io2 are the
copies ±gm4 (vo − vcm), and the integration step is the parameter STEP_NS. Below VDD_MIN_V the
states rest at vcm. The model bench fits the parameters at each corner from the OTA block runs
at Iset 1, 2, 4 and 8 uA and the two ends of 0 to 70 C, and measures the capacitances of v1, v2
and vo in the filter at that corner; each run writes them to model_params.json in its folder.

| Parameter | tt | slow | fast | Unit |
|---|---|---|---|---|
| C1_F | 63.21 | 69.44 | 56.98 | pF |
| C2_F | 25.96 | 28.50 | 23.43 | pF |
| CO_F | 5.77 | 6.11 | 5.43 | pF |
| GM_REF_S | 1.2421 | 1.2724 | 1.2081 | uS |
| TEMP_REF_C | 27 | 0 | 70 | C |
| GM_EXP_ISET | 0.742 | 0.734 | 0.747 |  |
| GM_EXP_TEMP | -0.348 | -0.417 | -0.359 |  |
| GM3_RATIO | 1.0000 | 0.9997 | 1.0000 |  |
| GM4_RATIO | 0.9999 | 0.9998 | 0.9997 |  |
| GAIN | 0.9728 | 0.9720 | 0.9599 |  |
| VOS_V | 1.89 | -0.74 | 4.67 | mV |

## Integration notes

**vcm.** vcm must come from a source outside the IP, at vdd/2. It is the signal ground of vin,
vo, io1 and io2. Through the dividers it sets the DC level of every input bulk, and through the
bias tree's replica input device it sets the input gate bias. Every figure above was taken with
vcm driven through 1 kΩ.

**Bias pins.** iset1 to iset4 and iref take currents sunk from vdd, that is, each external
current source runs from vdd into its pin. iref is 1 uA. Each iset pin sets the gm of its own OTA
over 1 to 8 uA, and f0 scales with the four currents together by a factor of 4.60 to 4.71 over
that range. Q depends on the ratio of gm1 to gm2, so iset1 and iset2 must track each other. The
characterization always drives the four iset pins with one current, and other combinations are
not characterized. The bias currents count towards the supply power (about 17 uW of the
76.5 uW at tt, 1.0 V and Iset 4 uA).

**Load.** vo drives 2 pF, the sample capacitor of the next stage. OTA3's pole is gm3 over the
capacitance at vo, and its loop keeps a phase margin of 90.0 to 90.2° with that load. io1 and
io2 are current outputs and were loaded with 10 kΩ to vcm. vo carries an untrimmed offset of up
to ±81 mV (3σ) from vcm, which a DC-coupled next stage must allow for.

**Start-up.** With supply, vcm and bias currents ramping up together in 10 us, vo settles within
20 mV of its operating point in 0.111 to 0.116 ms. The bulk bias through the pseudo-resistors
starts by itself. If iset and iref arrive 100 ms after the supply, vo settles within 0.008 ms of
their arrival.
