# LOWMIBQ

LOWMIBQ is a 1 V, current-tuned, second-order gm-C low-pass filter for IHP SG13G2, built as the
anti-alias stage of a wearable biopotential channel. Its corner is 5 kHz with a Butterworth Q of
0.7071, tuned by four bias currents from 1 to 8 uA. The four OTAs are multiple-input bulk-driven
PMOS pairs, each input reaching an n-well bulk through a cap_cmim divider that is shunted by MOS
pseudo-resistors. The filter runs from one supply of 0.95 to 1.1 V over 0 to 70 C, with signal
ground at mid-rail (vcm). Every circuit is hand-written SPICE under spice/, except the C array's
netlist, which scripts/gen_c_array.py types out; all are simulated with sg13_lv MOS, cap_cmim and
the kit's n-well junction data. The core (OTA1, OTA2, C1 and C2) is drawn from the kit's PCells
by layout/lowmibq_core.py, and every sign-off row runs with it extracted. model/lowmibq.sv is a
real-number SystemVerilog model of the filter for the chip's top-level simulations, with gm(Iset,
T) and its distortion terms fitted at each corner by the model bench (scripts/model_bench.py);
doc/datasheet.md is the reference manual.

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

OTA1 and OTA2 integrate onto the grounded C1 and C2. OTA3 buffers v2 onto vo with its inverting
inputs (fb) tied to vo inside lowmibq; it is two MI-OTAs in parallel with v2 and fb on every
input, so its pole sits far above f0 and Q follows C2/C1 rather than the vo load. The transfer
is vo/vin = gm1 gm2 / (s² C1 C2 + s C1 gm2 + gm1 gm2), so 2π f0 = sqrt(gm1 gm2 / (C1 C2)) and
Q = sqrt(gm1 C2 / (gm2 C1)), with C2 = C1/2 (14 and 28 units). OTA4 gives the transadmittance
copies io1 and io2.

## Results

Limits are the specification's locked rows and the project's own rows. Every figure below is
from the sign-off run inside the clean-clone CI run of 2026-12-25, 22:47 to 23:30 UTC (.ci/run,
commit "Tracking bias: ..."), with the core (OTA1, OTA2, C1 and C2) drawn by
layout/lowmibq_core.py and extracted, inside a filter whose OTA3, OTA4, bias tree and tracking
bias are the schematic. signoff's own table calls these rows "met on the schematic", since those
other blocks have no layout; its runs hold the extracted core (the run folders' cells.spice).
That run ended SIGNOFF FAIL: the model bench and the late deck stopped at slow, so the rows of
the model and late_bias had no figure at slow, and the model fault could not be judged. Both were
mended, and their rows' figures are from the clean-clone CI run of 2026-12-25 23:47 to 2026-12-26 00:31 UTC (commit "Late deck at slow ...", 44.0 minutes, SIGNOFF PASS). lowmibq_core signed off
alone in both runs with zero DRC errors, an LVS match, core_f0_typ 4866 Hz and the layout
fault caught.

| Row | Limit | Figure | Corners of the run |
|---|---|---|---|
| f0_typ | 4750 to 5250 Hz at tt | 4866 Hz | tt |
| f0 | 3750 to 6250 Hz | 4266 (slow, 70 C) to 5552 Hz (fast, 0 C) | every corner at 0 and 70 C |
| q_err | within ±10 %, 3σ of 30 samples | −0.42 to +1.82 % | every corner, 30 samples each |
| q_err_hot | within ±10 %, 3σ of 30 samples at 70 C | −0.12 to +1.42 % | tt and slow at 70 C |
| q_err_cold | within ±10 % at 0 C | +1.07 to +1.75 % | every corner at 0 C |
| dcgain_hot | within ±2 dB of the 500 Hz gain, 3σ at 70 C | −0.66 (slow) to +0.20 dB | tt and slow at 70 C, 30 samples each |
| dcgain_hot_fast | as dcgain_hot, on fast | −0.12 to +0.20 dB | fast, 30 samples |
| offset | within ±90 mV, 3σ of 30 samples | −50.3 (slow) to +48.1 mV (fast) | every corner, 30 samples each |
| offset_hot | within ±90 mV, 3σ at 70 C | −61.8 to +63.8 mV (slow) | tt and slow at 70 C |
| thd | at most 1 % at 150 mV peak, 1 kHz | 0.30 to 0.40 % (slow) | every corner |
| noise | at most 3 mV rms, 10 Hz to 5 kHz | 0.29 to 0.42 mV rms (fast) | every corner |
| power | at most 160 uW at tt, Iset 4 uA | 84.5 uW | tt |
| func_typ | 20 kHz tone at least 22 dB below the 1 kHz tone | 24.3 dB | tt |
| func | 1 kHz tone gain within ±1 dB | −0.32 (fast) to −0.19 dB | every corner |
| follower_pm | OTA3 loop phase margin at least 60° | 81.7 (fast) to 82.8° | every corner |
| startup | vo settled within 20 mV in at most 100 ms, every bulk within 30 mV and each OTA's two bulks within 5 mV at 300 ms | 0.107 to 0.197 ms (slow) | every corner |
| model_f0 | real-number model f0 within ±3 % of the transistors at Iset 4 uA | −0.73 (fast) to −0.10 % | every corner |
| tune_ratio (stretch) | f0 at Iset 8 uA over f0 at Iset 1 uA at least 4 | 4.77 (slow) to 4.93 | every corner |
| tune_monotonic (stretch) | f0 rises at every Iset step | rises at every step | every corner |
| dynamic_range (stretch) | at least 40 dB at tt | 54.0 dB | tt |
| tone_dcgain (own row) | DC gain shift within ±2 dB under a 100 mV, 20 kHz tone | −0.150 (tt) to −0.011 dB | tt and fast |
| q_err_tuning (own row) | Q within ±10 % at Iset 1 and 8 uA | −3.70 (fast) to +1.23 % | every corner |
| q_err_10pf (own row) | Q within ±10 % with 10 pF on vo | +3.30 to +3.70 % | every corner |
| f0_10pf (own row) | f0 within 3750 to 6250 Hz with 10 pF on vo | 4616 (slow) to 5189 Hz | every corner |
| late_bias (own row) | vo settled within 20 mV at most 100 ms after late bias | 0.0105 (slow) to 0.0112 ms | every corner |
| model_f0_iset1 (own row) | model f0 within ±3 % of the transistors at Iset 1 uA | −2.18 (fast) to −0.14 % | every corner |
| model_f0_iset8 (own row) | model f0 within ±3 % of the transistors at Iset 8 uA | −0.44 (fast) to −0.01 % | every corner |
| q_formula_err (own row) | sqrt(gm1 C2 / (gm2 C1)) within ±5 % of 0.7071 | +1.27 to +1.57 % | every corner |
| model_track_f0 (own row) | tracked model f0 at code 8 and 27 C within ±3 % of the transistors | −0.81 (slow) to +0.19 % | every corner's process and supply |
| track_drift (own row) | tracked f0 at code 8 within ±2 % of its 27 C value at 0 and 70 C | +0.40 (fast) to +0.89 % (tt), without the stacks' inner-well junctions; with them, fast fails | every corner's process, supply and passives |
| track_supply (own row) | tracked f0 at code 8 within ±1 % from 0.95 to 1.1 V | +0.24 % | tt |
| track_f0_typ (own row) | tracked f0 at code 8 within 4750 to 5250 Hz | 4874 Hz | tt |
| track_f0 (own row) | tracked f0 at code 8 within 3750 to 6250 Hz, 0 to 70 C | 4289 (slow) to 5643 Hz (fast) | every corner |
| track_q (own row) | tracked Q within ±10 %, 0 to 70 C | +1.07 to +1.74 % (fast) | every corner |
| track_startup (own row) | vo and the iset pins settled within 100 ms of a supply ramp | 0.100 to 0.138 ms (slow) | every corner |
| track_wake (own row) | vo and the iset pins settled within 100 ms of en's rise | 0.015 ms | tt |
| track_iu_typ (own row) | Iu within 0.95 to 1.05 uA | 1.000 uA | tt |
| track_iu_spread (own row) | Iu's sigma/mean at most 0.0167 (3σ within 5 %) | 0.0115 | tt, 30 samples |
| track_iset12_spread (own row) | iset1 against iset2 within ±3 %, 3σ | −0.64 to +0.61 % | tt, 30 samples |
| track_dac_monotonic (own row) | every output rises with every code from 2 to 16 | rises | every corner |
| track_extra_current (own row) | tracking bias's own supply current at most 4 uA | 1.72 (slow) to 2.39 uA (fast) | every corner |

The corners are tt (1.0 V, 27 C), slow (ss, 0.95 V, 0 C, wcs passives) and fast (ff, 1.1 V,
70 C, bcs passives), with the temperature ends that each row names. The CI run of 22:47 UTC took
42.6 minutes of wall time (2558 s) on 8 cores and the one of 23:47 UTC 44.0 minutes (2642 s),
both against the aim of 30, and both configurations of the second ended SIGNOFF PASS with every
fault caught. The clean-clone CI run of 2026-12-26, 10:58 to 11:49 UTC (commit "Documents: vcm's
current ...", no bench changed) took 50.8 minutes (3049 s) and ended SIGNOFF PASS on both
configurations.

With 10 pF on vo Q reads +3.30 to +3.70 %. With iset3 at 1 uA and the other pins at 4 uA the
ac bench read +4.69 % at tt (`make loads`, 2026-12-25, 18:14 UTC, core extracted, before the
tail-bias stacks gained their cascodes), where the
landed filter read +13.9 % and +20.6 %; with both at once it reads +12.65 %, so the datasheet
allows iset3 below 4 uA only with 2 pF on vo. THD
on 30 mismatch samples (`make thd_mismatch`, schematic) reads 0.32 to 0.63 % at slow and 0 C but
0.41 to 2.43 % at slow and 70 C, with 11 samples above 1 %; that case is open in
signoff/pending. signoff/pending also holds two 'tool:' rows and the output stacks' margin budget
at fast, each with its reason. `make crossings SAMPLES=0` (2026-12-25, 18:40 UTC, core extracted,
nominal parts) ran the ac bench at the ten corner crossings that the configured corners leave
out: f0 4502 Hz (ff MOS, wcs MIM, 70 C) to 5716 Hz (ff, 0 C), Q error −1.08 to +1.84 %, DC gain
within −0.10 to +0.27 dB, every ac row met; OTA3's and OTA4's output stacks keep 13.6 to 25.1 mV
of vds − vdsat at the four fast crossings, short of the plan's 30 mV budget.

The drawn core, 149,071 um² (308.7 x 482.9 um, from the layout script's build), with OTA1 above
the common-centroid C array and OTA2 its mirror image below:

![layout of lowmibq_core](doc/img/layout.png)

## Tracked filter

`lowmibq_track` (spice/lowmibq_track.spice) is the filter with the tracking bias
(spice/track_bias.spice) on its four iset pins, so its f0 is set by a code and held over
temperature, except at fast once the stacks' inner-well junctions, which no netlist carries, are
added: there the drift fails ±2 %. At a fixed Iset the OTAs' gm falls as the die warms and f0
drops by about 7.6 % from 0 to 70 C. The tracking bias sums a share of iref and a share of a
weak-inversion beta multiplier's PTAT current over an rppd resistor into a unit current Iu, which
rises by about +1600 ppm/K, and copies it to every iset pin through a current DAC as
Iset = code · Iu / 2. Iu is 1 uA at tt and 27 C, so codes 2 to 16 give Iset 1 to 8 uA, the range
that the filter is signed off for. The DAC's outputs are cascoded, and each tail-bias stack of the
bias tree has a cascode, so f0 holds within a few tenths of a percent over the supply range. The
beta multiplier has its own start-up branch, and en low turns every branch of the tracking bias
off.

```
 iref --> iref share (iref/2) ---------------+
                                             +--> Iu --> DAC (code3..code0) --> iset1..iset4 --> lowmibq
 beta multiplier over rppd --> PTAT share ---+
 start-up branch, en
```

The code pins carry a binary word, and code = word + 1, because one unit of every output is
always on. Word 0 (code 1, Iset 0.5 uA) lies below the signed-off range and must not be used.

| Code | Word (code3..code0) | Iset at Iu = 1 uA | f0 at tt, 27 C |
|---|---|---|---|
| 2 | 0001 | 1 uA | 1616 Hz |
| 8 | 0111 | 4 uA | 4874 Hz |
| 16 | 1111 | 8 uA | 7999 Hz |

Codes 2 and 16 are from `make track_sweep` (2026-12-25, 22:35 UTC, core extracted), code 8 from
the clean-clone CI run's track bench at tt (core extracted). The plot shows f0 against temperature at tt for the tracked filter at codes 2, 8 and
16 and for the filter on fixed Iset sources of 1, 4 and 8 uA, from the same runs:

![f0 against temperature, tracked and on fixed Iset](doc/img/track.png)

Ports of the subcircuit `lowmibq_track`, in order.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 0.95 to 1.1 V |
| vss | supply | ground |
| vin | input | signal input, taken about vcm |
| vcm | input | signal ground at vdd/2, from an external source |
| vo | output | low-pass output about vcm, for a load of 2 pF |
| io1 | output | current +gm4 (vo − vcm) |
| io2 | output | current −gm4 (vo − vcm) |
| iref | input | reference current of the bias tree and of the tracking bias, sunk from vdd, 1 uA |
| en | input | enable, active high at vdd level; low turns the tracking bias off |
| code3 | input | word bit 3, static at vdd or vss |
| code2 | input | word bit 2 |
| code1 | input | word bit 1 |
| code0 | input | word bit 0 |

## Usage

The project needs `signoff` (the sign-off command), ngspice 45 with OSDI, Icarus Verilog (iverilog
and vvp, with -g2012), python3 (3.11 or later) with the klayout module, make and the IHP SG13G2
kit under `$PDK_ROOT/ihp-sg13g2`. The datasheet plots and their tests use matplotlib, which
`make unit` installs from PyPI into build/venv-plot.

```
make demo
make test
```

`make demo` is the main job: it draws the core, then runs the ac bench (with 2 and with 10 pF on
vo) and the func bench at tt side by side with the core extracted, and prints f0 (`f0_hz`), the
Q error (`q_err_pct`) and the passband gain (`gain_1k_db`); it took 1 min 59 s here on
2026-12-25 (19:20 UTC), most of it the func run's transient. `make test` passes the tests: it checks the generated C array netlist, draws the
core, measures the drawn rules of the specification (LU.b and the wide-metal spacings) with
scripts/rules.py, runs the project's own unit tests, then `signoff run` on each configuration
in signoff/, and prints signoff/pending once. Only `SIGNOFF PASS` on the last line of a sign-off run
means that a design is signed off; `SIGNOFF OPEN` means that everything that fails is listed in
signoff/pending, and `SIGNOFF FAIL` that something unlisted failed.

| Target | Action |
|---|---|
| `make unit` | the project's own tests alone |
| `make layout` | build/layout/lowmibq_core.gds from layout/lowmibq_core.py, with the bulk wells' area and edge |
| `make rules` | LU.b and the wide-metal spacings on the drawn core |
| `make plot` | doc/img/layout.png from the built GDS |
| `make signoff` | `signoff run` on each configuration side by side, then signoff/pending |
| `make crossings` | the ac bench at the corner crossings outside CI, with the core extracted, recorded with failures in build/crossings/summary.txt (`SAMPLES=N` sets the mismatch samples of the cold DC gain runs, 30 by default) |
| `make inner_wells` | the schematic's ac and tune benches at every corner with and without the stacks' inner well junctions |
| `make divider_weight` | OTA1's divider weight and Q with the mended divider and the first cut's |
| `make model_records` | on the real-number model, with the parameters fitted in the last sign-off run: THD against amplitude at 1 kHz, f0 over 0 to 70 C at Iset 1, 2, 4 and 8 uA, in build/records/model |
| `make datasheet_plots` | doc/img/response.png, tuning.png, noise.png and thd.png from the last sign-off run and the model's record, and track.png with make track_sweep's runs, drawn with matplotlib |
| `make loads` | the ac bench at tt with 2 and 10 pF on vo, and with iset3 at 1 uA and the other pins at 4 uA, core extracted |
| `make thd_mismatch` | the thd bench on 30 mismatch samples at slow and at slow and 70 C, each run printing its part's offset, core extracted (`SAMPLES=N`) |
| `make offset_parts` | OTA1's input offset split into its matched pairs at tt, slow, slow and 70 C, and fast, by scripts/offset_parts.py |
| `make model_thd` | the model's THD at 150 mV against the thd bench's at every corner, in build/model_thd/table.md |
| `make track_sweep` | the tracked filter's track bench at codes 2 and 16 at every corner, and the ac bench at tt on fixed Iset of 1, 4 and 8 uA at 0, 27 and 70 C, core extracted (`JOBS=N` parallel runs) |
| `make tolerances` | thd, tone and ac at tt and fast solved again at reltol 1e-4 and vntol 1e-6, in a copy of the project without the benches' eased tolerances |
| `make venv-plot` | the virtual environment with matplotlib |
| `make clean` | removes build/ |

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
