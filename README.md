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
T) fitted at each corner by the model bench (scripts/model_bench.py); doc/datasheet.md is the
reference manual.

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

OTA1 and OTA2 integrate onto the grounded C1 and C2, and OTA3 buffers v2 onto vo with its
inverting input (fb) tied to vo inside lowmibq. The transfer is
vo/vin = gm1 gm2 / (s² C1 C2 + s C1 gm2 + gm1 gm2), so 2π f0 = sqrt(gm1 gm2 / (C1 C2)) and
Q = sqrt(gm1 C2 / (gm2 C1)). OTA4 gives the transadmittance copies io1 and io2.

## Results

Limits are the specification's locked rows. Every figure below but model_f0 is from one sign-off run,
`make signoff` of 2026-12-25 at 10:07 UTC (commit "Cascodes and loads of the drawn MI-OTA as
single fingers"), with the core (OTA1, OTA2, C1 and C2) drawn by layout/lowmibq_core.py and
extracted, inside a filter whose OTA3, OTA4 and bias tree are the schematic. signoff's own table
calls these rows "met on the schematic", since those other blocks have no layout; its runs hold
the extracted core (the run folders' cells.spice). lowmibq_core signs off alone with zero DRC
errors, an LVS match and core_f0_typ met (SIGNOFF PASS in the same run).

| Row | Limit | Figure | Corners of the run |
|---|---|---|---|
| f0_typ | 4750 to 5250 Hz at tt | 4911 Hz | tt |
| f0 | 3750 to 6250 Hz | 4238 (slow, 70 C) to 5722 Hz (fast, 0 C) | every corner at 0 and 70 C |
| q_err | within ±10 %, 3σ of 30 samples | −2.87 to +0.14 % | every corner, 30 samples each |
| q_err_hot | within ±10 %, 3σ of 30 samples at 70 C | −3.17 to −0.40 % (slow) | tt and slow at 70 C |
| q_err_cold | within ±10 % at 0 C | −1.74 to −0.84 % | every corner at 0 C |
| dcgain_hot | within ±2 dB of the 500 Hz gain, 3σ at 70 C | −0.77 to +0.31 dB (slow) | tt and slow at 70 C, 30 samples each |
| dcgain_hot_fast | as dcgain_hot, on fast | −0.14 to +0.29 dB | fast, 30 samples |
| offset | within ±90 mV, 3σ of 30 samples | −66.5 to +64.5 mV (slow) | every corner, 30 samples each |
| offset_hot | within ±90 mV, 3σ at 70 C | −76.9 to +81.2 mV (slow) | tt and slow at 70 C |
| thd | at most 1 % at 150 mV peak, 1 kHz | 0.30 to 0.48 % (slow) | every corner |
| noise | at most 3 mV rms, 10 Hz to 5 kHz | 0.38 to 0.48 mV rms (fast) | every corner |
| power | at most 160 uW at tt, Iset 4 uA | 76.5 uW | tt |
| func_typ | 20 kHz tone at least 22 dB below the 1 kHz tone | 24.0 dB | tt |
| func | 1 kHz tone gain within ±1 dB | −0.42 (fast) to −0.30 dB | every corner |
| follower_pm | OTA3 loop phase margin at least 60° | 90.0 to 90.2° | every corner |
| startup | vo settled within 20 mV in at most 100 ms | 0.111 to 0.116 ms | every corner |
| model_f0 | real-number model f0 within ±3 % of the transistors at Iset 4 uA | −1.02 (slow) to −0.55 % (tt) | every corner, in the CI run below |
| tune_ratio (stretch) | f0 at Iset 8 uA over f0 at Iset 1 uA at least 4 | 4.60 (slow) to 4.71 | every corner |
| tune_monotonic (stretch) | f0 rises at every Iset step | rises at every step | every corner |
| dynamic_range (stretch) | at least 40 dB at tt | 52.1 dB | tt |
| tone_dcgain (own row) | DC gain shift within ±2 dB under a 100 mV, 20 kHz tone | −0.013 (tt) to +0.005 dB | tt and fast |
| q_err_tuning (own row) | Q within ±10 % at Iset 1 and 8 uA | −4.11 (fast) to −1.46 % | every corner |
| late_bias (own row) | vo settled within 20 mV at most 100 ms after late bias | 0 to 0.008 ms | every corner |

The corners are tt (1.0 V, 27 C), slow (ss, 0.95 V, 0 C, wcs passives) and fast (ff, 1.1 V,
70 C, bcs passives), with the temperature ends that each row names. The model_f0 row comes from
the sign-off run inside the clean-clone CI run of 2026-12-25 at 12:24 UTC (commit "Real-number
model of the biquad ..."), which gives every other figure above value for value; its verdict
is SIGNOFF PASS for lowmibq and for lowmibq_core, with both planted circuit faults and the
layout fault caught; that CI run took 39.2 minutes. signoff/pending holds two 'tool:' rows, the
output stacks' margin budget at fast and the known-answer test of the model bench's capacitance
reading, which is not built, each with its reason. `make crossings` (2026-12-25, core
extracted, 30 mismatch samples for the cold DC gain rows) ran the ac bench at ten corner
crossings that the configured corners leave out, both pairings of MOS and MIM corners and the
ends of the tuning range at slow and fast among them. Every ac row is met there: f0 4487 Hz
(ff MOS, wcs MIM, 70 C) to 5722 Hz, Q error −2.05 to +0.59 % (−0.63 % at ff, 70 C and Iset
1 uA, where the first cut read +20.8 %), DC gain within −0.42 to +0.42 dB. The output stacks of
OTA3 and OTA4 keep only 14.6 to 25.9 mV of vds − vdsat at the fast crossings, short of the
plan's 30 mV budget, which signoff/pending lists; it is not a row of the specification.

The drawn core, 152,226 um² (312.9 x 486.5 um, from the layout script's build), with OTA1 above the
common-centroid C array and OTA2 its mirror image below:

![layout of lowmibq_core](doc/img/layout.png)

## Usage

The project needs `signoff` (the sign-off command), ngspice 45 with OSDI, Icarus Verilog (iverilog
and vvp, with -g2012), python3 (3.11 or later) with the klayout module, make and the IHP SG13G2
kit under `$PDK_ROOT/ihp-sg13g2`.

```
make demo
make test
```

`make demo` is the main job: it draws the core, then runs the ac and func benches at tt side by
side with the core extracted, and prints f0 (`f0_hz`), the Q error (`q_err_pct`) and the
passband gain (`gain_1k_db`); it took 2 min 51 s here on 2026-12-25, most of it the func run's
transient. `make test` passes the tests: it checks the generated C array netlist, draws the
core, measures the drawn rules of the specification (LU.b and the wide-metal spacings) with
scripts/rules.py, runs the project's own unit tests, then `signoff run` on each configuration
in signoff/, and prints signoff/pending. Only `SIGNOFF PASS` on the last line of a sign-off run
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
| `make datasheet_plots` | doc/img/response.png, tuning.png, noise.png and thd.png from the last sign-off run and the model's record |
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
