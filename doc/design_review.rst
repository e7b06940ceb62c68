Design review
=============

The plan of LOWMIBQ was reviewed before design work, by working concrete cases through it at the
worst corner with real loads. Findings R1 to R12 come from the first review ("Design review of
the plan", sections Serious and Minor), S1 to S3 from the second review of the plan, and D1 to
D10 from the review of the first cut ("Review of the first cut, and of the plan for the drawn
core and the model"), F1 to F9 from the review of the landed filter ("Review of the landed filter
with its core drawn"), E1 to E7 from the review of the plan for the tracking bias and the
modes, which later work builds, and G1 from a review of the documents after the tracking bias.
Every fix keeps the specification's limits as they are. Status says whether the fix is in the
netlists and the layout (built) and whether the test or run that covers it exists yet (pending).
Figures in Status are from the sign-off run of 2026-12-25 (make signoff, 17:12 to 17:57 UTC)
with the core drawn and extracted, from ``signoff sim ota`` of the same day for the MI-OTA's
margins, and from ``make crossings`` with the core extracted, also of that day
(``make crossings SAMPLES=0``, 18:40 UTC, without the mismatch samples of the cold DC gain rows).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 10 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Status
     - Covered by
   * - R1
     - The power bench counted the 250 uA of a 1 kΩ vcm divider, so p_uw read about 365 uW.
     - serious
     - vcm has its own bench source, and p_uw is vdd times the current of the IP's supply source,
       which also feeds the iset and iref sources.
     - built, row met (84.8 uW at tt)
     - power row, tests/test_power.py (known resistor, loaded vcm source)
   * - R2
     - The gm basis was off by two (η about 0.13, unsplit pair), giving f0 near 10 kHz.
     - serious
     - MI-OTA tails at Iset/2, OTA4 at Iset, C sized from the OTA block run's gm.
     - built, row met (f0 4937 Hz at tt)
     - ota bench, f0_typ row
   * - R3
     - The offset budget left out the input pair, whose ΔVth reaches the input about 25 times
       larger, so 3σ reached 89 to 96 mV.
     - serious
     - Input pair of 50 um² a side, degeneration scaled with it, sinks of 770 um² and loads of
       360 um² (F4).
     - built, rows met (offset 3σ −47.2 to +46.2 mV; offset_hot −61.6 to +63.6 mV at slow and 70 C)
     - offset row (30 samples, every corner)
   * - R4
     - The default gmin of 1e-12 S outweighed the pseudo-resistors, so the bulk DC weight fell
       and vo railed at slow.
     - serious
     - gmin of 1e-18 S in every run.
     - built, check runs
     - ac bench bulk-level check (run void where a bulk is more than 30 mV off its divider value)
   * - R5
     - A failed operating point became a silent transient operating point, and rows were
       judged on it.
     - serious
     - The transient fallback is switched off in every deck, with .nodeset at vcm on the bulks,
       v1, v2 and vo.
     - built
     - every deck's ``optran 1 1 1 0 0 0``; a failed operating point ends the run and voids its figures
   * - R6
     - An rhigh cascode bias could not span slow to fast or follow Iset, so the sinks fell to
       2 UT at fast or the stack clipped at slow.
     - serious
     - Per-OTA low-voltage cascode bias from its own Iset copy, with a MOS ratio for the part
       that follows UT.
     - built; margin short of the 30 mV budget at fast (13.7 to 25.1 mV, ota bench), listed in signoff/pending
     - ota bench margin print for OTA1 and OTA2 (smallest vds − vdsat at Iset 1, 4 and 8 uA), ac bench print for OTA3 and OTA4, ``make crossings``
   * - R7
     - The locked corners pair MOS and MIM so that they cancel, so the worst f0 (+24.7 % and
       −22.4 %) was never run.
     - serious
     - f0 centred at 4.92 kHz at tt, both pairings run by ``make crossings``, a crossing that
       misses becomes a locked corner.
     - built, crossings run and recorded (f0 5505 Hz at ss MOS with bcs MIM at 0 C, 4502 Hz at ff MOS with wcs MIM at 70 C)
     - f0 rows, ``make crossings``
   * - R8
     - The n-well junction (about 40 fF a well, 2.4 % of f0) has no plain kit diode and is lost
       in extraction.
     - serious
     - nwell_junction from the kit's ddnwpsub data, placed one level above the well's owner on
       each bulk net, with the area and edge that the core's layout script prints. The
       extraction's gap is listed as a 'tool:' pending row.
     - built (schematic and extracted core); the inner stack wells' junctions are in no
       netlist, recorded by ``make inner_wells`` and named in the 'tool:' row
     - tests/test_bulk_junction.py, 'tool:' row in signoff/pending
   * - R9
     - OTA3's pole raises Q by about 4 %, and the two-tone rejection drops to 22.7 dB at
       f0 +5 %.
     - minor
     - First C2 20 % below C1/2, which hid the cause (F1); now OTA3's pole is raised instead and
       C2 is C1/2 (14 against 28 units of 36.4 um).
     - built, rows met (Q 3σ −0.43 to +2.00 % at every corner, func_typ 24.1 dB)
     - q_err, q_err_hot, q_err_cold, func_typ
   * - R10
     - The start-up figure had no basis, and a first crossing of the band would pass it.
     - minor
     - settle_ms is the last exit from the ±20 mV band in a run of at least 300 ms, failing
       while vo is outside or drifting.
     - built, row met (0.105 to 0.181 ms)
     - startup row
   * - R11
     - The loop bench could not open OTA3's loop inside the product.
     - minor
     - lowmibq_open brings OTA3's feedback input out as fb, and lowmibq joins it to vo.
     - built, row met (81.4° or more)
     - follower_pm, on lowmibq_open with its fb port
   * - R12
     - Budget numbers restated: about 90 uW of power, f0 spread +22/−20.5 % plus ±3.5 % from the
       MOS corner, DC gain 3σ about 1.55 dB at 0 C, pseudo-resistor σVth under 1.7 mV, core
       about 0.2 mm². Differential bulk leakage is not simulated, because the kit's diodes carry
       no mismatch.
     - minor
     - None, these are corrected budget figures.
     - no change
     - no test
   * - S1
     - A 100 mV, 20 kHz stopband tone makes the vin pseudo-resistor conduct more on average than
       the vcm ones. The bulk's DC weight shifts, so the DC gain moves by up to +3.9 dB with
       single pseudo-resistors.
     - serious
     - Eight anti-parallel pairs in series in each pseudo-resistor, each device in a well of
       its own on its conducting source, so that each pair sees an eighth of the tone and
       conducts alike both ways. The tone bench runs 2 ms at 0.05 us steps from the operating
       point, where the simulator's error of the tone stays within 0.03 dB (design notes).
     - built, row met (−0.151 dB at tt, −0.009 dB at fast)
     - tone bench, the project's row tone_dcgain at tt and fast
   * - S2
     - Bias currents that arrive 100 ms after the supply leave the bulks charged wrong while the
       OTAs are off, and the error then decays with the bulk time constant.
     - serious
     - None built. With the bias 100 ms late, vo sits 4 to 12 mV from its operating point
       when the bias arrives, so the bulks have not lost their charge, and vo settles within
       0.010 ms of the bias arriving at every corner.
     - not needed (the case does not occur), row met (at most 0.010 ms)
     - late bench, the project's row late_bias at every corner
   * - S3
     - The tt window of f0 that keeps both crossings inside ±25 % is only 4.89 to 4.95 kHz.
     - serious
     - C counts (and the unit size) aimed at 4.92 kHz at tt, and ``make crossings`` runs both
       pairings.
     - built, row met (f0 4937 Hz at tt), crossings recorded
     - f0_typ row, ``make crossings``
   * - D1
     - The core could not pass LVS while cells under it held simulation-only elements (well
       junctions with the project's own cards, wire loads).
     - serious
     - Every cell under the drawn core holds only kit devices. Each bulk well's junction, with
       the area and edge of every well on the net as the layout script prints them, sits on
       the core's bulk ports in lowmibq_open; the inner stack wells carry none in any netlist.
     - built; LVS match (and zero DRC errors; lowmibq_core SIGNOFF PASS)
     - lvs of lowmibq_core, tests/test_bulk_junction.py on the netlist that signoff simulates
       with the core extracted, ``make inner_wells`` (recorded)
   * - D2
     - Every ac row failed on the extracted core, because ac.sp probed OTA1 and OTA2 by device.
     - serious
     - Filter decks reach the core only through its ports and its labelled net v1. The ota
       bench prints the MI-OTA's output-stack margins at every corner, and the ac bench those of
       OTA3 and OTA4.
     - built; every filter deck runs on the extracted core in the sign-off run
     - the ac rows and every filter row, run with the core extracted
   * - D3
     - CI's time went to the ac bench's operating points (87 % of 325 CPU-minutes).
     - serious
     - One operating point and one sweep from 10 uHz a run, .nodeset on the stack nodes inside
       pseudo_res, the two configurations side by side, and each bench's CPU time recorded.
     - built (clean-clone CI run 31.5 minutes of wall time, 186 summed run-minutes, 95 of them
       in 160 ac runs; the aim of 30 minutes is missed by 1.5)
     - the wall time of .ci/run on a clean clone, in the closing note of the issue
   * - D4
     - The model's C1 and C2 must follow the cap corner.
     - serious
     - The model bench measures the capacitance of v1, v2 and vo at the corner by simulation.
     - built; model_f0 met at every corner (−0.67 to −0.03 %), with C1, C2 and the vo node
       read by an sp analysis at the corner
     - model_f0 at every corner; the model bench requires the capacitance readings at 2.5, 5
       and 10 kHz to agree within 2 %; tests/test_model_caps.py reads a network of known
       capacitances, cap_cmim units at a wcs and a bcs corner among them, with the same code
   * - D5
     - Q left the Butterworth shape at the low end of the tuning range (+20.8 % at ff, 70 C,
       Iset 1 uA).
     - serious
     - The divider's weight fell and lagged across the stacks' corner. A ground-leg stack to
       vcm beside the bulk's own capacitance, 1 pF plates and 3u/1u pseudo-resistor pairs;
       shown by ``make divider_weight`` (design notes, "Q away from Butterworth at the low end
       of the tuning range and when hot").
     - built (q_err_tuning −3.26 to +1.24 % at every corner; ``make crossings`` −1.08 % at ff, 70 C and Iset 1 uA)
     - the project's row q_err_tuning at every corner, the ac bench's flatness print,
       ``make crossings``, ``make divider_weight``
   * - D6
     - The locked rows left Q and offset unjudged at 70 C on tt and ss, where the first cut
       read Q −10.49 % (3σ) at tt.
     - serious
     - The lock holds q_err at every corner, q_err_hot, q_err_cold and offset_hot; the circuit
       is mended at the cause (D5).
     - built (q_err −0.43 to +2.00 %, q_err_hot −0.17 to +1.55 %, offset_hot −61.6 to +63.6 mV, all 3σ)
     - q_err, q_err_hot, q_err_cold, offset_hot
   * - D7
     - Bulk-end wells counted twice, once in pseudo_res and once on the bulk port.
     - minor
     - Each well has one owner: the bulk port's junction counts every well on the net, and
       pseudo_res carries none.
     - built
     - tests/test_bulk_junction.py
   * - D8
     - The planted circuit fault stopped reaching the integrators once the core was drawn.
     - minor
     - The fault shorts a unit of OTA1's tail-bias stack in the bias tree; a slip in the drawn
       core is the layout fault (a C2 unit wired to C1), which LVS catches.
     - built; both caught (tail_bias_stack_shorted fails f0_typ; c2_unit_on_c1 fails LVS)
     - the faults of lowmibq and lowmibq_core
   * - D9
     - The crossings ran through a runner of the project's own (scripts/spicerun.py).
     - minor
     - The crossings are corners of a configuration outside signoff/, run by ``signoff sim``;
       the runner is gone.
     - built, run and recorded (every ac row met at all ten crossings; the output-stack margin budget missed at the four fast ones, listed in signoff/pending)
     - ``make crossings``
   * - D10
     - R9 gave C2 wrongly, the late bench's measurement had no test, twelve decks repeated the
       same surroundings, and ``make demo`` ran every row's conditions at tt.
     - minor
     - R9 corrected; tests/test_late.py; benches/surroundings.spice included by every deck;
       ``make demo`` runs the nominal ac and func at tt alone.
     - built; ``make demo`` ran 1 min 59 s of wall time here (2026-12-25, 19:20 UTC), above the
       aim of about a minute: the func run's transient with the extracted core takes most of it
     - the unit tests, ``make demo`` timed in the closing note of the issue
   * - F1
     - Q was set by OTA3's pole, not by C2/C1 (12/30 units, sqrt 0.632): the ac bench at tt read
       a Q error of +13.9 % with 10 pF on vo and +20.6 % with iset3 at 1 uA.
     - serious
     - OTA3 is two MI-OTAs in parallel with v2 and fb on every input (unity-gain frequency 42.0
       to 214 kHz, loop bench at tt), C2 is 14 units against 28 for C1, and the unit is 36.4 um
       (design notes, "Q set by the output follower's pole").
     - built; rows met (q_err_10pf +3.27 to +3.74 %, f0_10pf 4651 to 5307 Hz, q_formula_err
       +1.24 to +1.58 %); ``make loads`` reads +4.69 % at tt with iset3 at 1 uA, and +12.65 %
       with 10 pF and iset3 at 1 uA together, which the datasheet excludes
     - rows q_err_10pf and f0_10pf at every corner, q_formula_err (the specification's formula
       from the model bench's gm and node capacitances), ``make loads`` (2 and 10 pF, iset3 at
       1 uA, recorded)
   * - F2
     - Offset and signal share the swing at slow, and THD was run on the nominal part alone.
     - serious
     - The offset was cut (F4); THD is recorded on 30 mismatch samples at slow and at
       slow and 70 C; the ota bench prints the output stacks' margins with the output at
       vcm ± 240 mV.
     - built and recorded; open at slow and 70 C, where 11 of 30 samples exceed 1 % THD
       (signoff/pending, thd_slow_hot_mismatch)
     - ``make thd_mismatch`` (recorded in the design notes), the ota bench's margin_high_mv and
       margin_low_mv
   * - F3
     - The model read 2.2 to 3.6 % high at Iset 1 and 8 uA, and its linear range VLIN_V was not
       fitted.
     - serious
     - gm(Iset, T) with a curvature term in ln Iset; VLIN_V and the model's distortion fitted
       per corner from an OTA block run.
     - built; rows met (model f0 −1.55 to −0.03 % at Iset 1, 4 and 8 uA); ``make model_thd``
       within −11.2 to −0.7 % of the thd bench at 150 mV (schematic)
     - rows model_f0_iset1 and model_f0_iset8 at every corner, ``make model_thd`` (recorded)
   * - F4
     - The sinks M5/M6 and loads M11/M12 were not drawn as matched pairs.
     - serious
     - Both pairs are ng=2 in the schematic and drawn as two single fingers each, A B B A on the
       OTA's axis, at four times the area (32u/24u and 36u/10u), which also cuts the offset.
     - built; LVS match, offset rows met (3σ −61.6 to +63.6 mV at slow and 70 C)
     - lvs of lowmibq_core, the offset rows, ``make offset_parts`` (recorded)
   * - F5
     - Every deck eased reltol and vntol to 1e-3, below the size of several figures.
     - serious
     - The easing stays, because without it the operating point at slow (0 C) fails for the ac
       and thd benches; thd, tone and ac are solved again at vntol 1e-6 at tt and fast.
     - recorded; the figures agree where both solutions converge
     - ``make tolerances`` (recorded in the design notes)
   * - F6
     - vcm sources about 2 uA into the input-gate replica, which the datasheet did not state.
     - minor
     - The datasheet states the vcm pin's current.
     - built
     - the datasheet's operating conditions
   * - F7
     - vo's load is a fixed 2 pF, while the next stage samples it; kick-back and resettling are
       not simulated.
     - minor
     - The datasheet states the loads that the figures hold for (2 and 10 pF); the sampling
       kick-back is the next stage's to budget and is not simulated here.
     - not simulated
     - rows q_err_10pf and f0_10pf
   * - F8
     - The startup row watched vo only, not the bulks it names.
     - minor
     - The startup bench also requires every bulk within 5 mV of its operating point at the end
       of the run, and prints the largest departure (bulk_final_mv).
     - built, row met (every bulk within 25.3 mV, each pair within 1.6 mV at slow)
     - startup row, tests/test_startup.py
   * - F9
     - The datasheet and notes still quoted 12 against 28 units.
     - minor
     - Counts corrected to the built array, 14 against 28 units.
     - built
     - the datasheet and design notes
   * - E1
     - A master-slave loop on a bulk-driven replica is set by the replica's own offset (σ of f0
       15 to 57 %).
     - serious
     - No loop on a small bulk step: the unit current is shaped open-loop from iref and a beta
       multiplier over rppd, whose error is a mirror offset against 60 to 90 mV.
     - built (track_bias.spice); Iu's σ is 1.15 % of its mean and iset1 against iset2 reads
       −0.64 to +0.61 % (3σ) at tt (30 samples, CI run of 2026-12-25, 22:47 UTC)
     - rows track_iu_spread, track_iset12_spread, track_f0_typ and track_f0
   * - E2
     - A tuning ratio of 8 drives Iset out of the signed-off range (up to 13.8 uA at fast and
       70 C, 0.58 uA at slow and 0 C).
     - serious
     - Iset is code · Iu / 2 with codes 2 to 16, so the OTAs see 1 to 8 uA at every corner.
     - built (code = word + 1 on four pins); at code 16 and slow f0 still moves 3.8 % over
       temperature and 2.1 % with the supply, open in signoff/pending
     - make track_sweep (codes 2 and 16 at every corner); the tracked tune bench that prints the
       tails' margin is not built and stands in signoff/pending
   * - E3
     - The bias tree's mirrors carry vdd into the tails (+1.7 % of f0 from 0.95 to 1.1 V at tt,
       core extracted).
     - serious
     - The DAC's outputs are cascoded; the present filter's supply sensitivity is measured first
       and the largest term mended.
     - built: the tail-bias stack made 98 % of the term at tt and is cascoded on vcn, which
       takes f0's supply term from -0.42/+0.89 % to +0.03/+0.06 % at tt with ideal Iset
       (schematic); the DAC's outputs are cascoded
     - the ac bench at 0.95, 1.0 and 1.1 V at each corner (design notes, f0 against the
       supply), row track_supply
   * - E4
     - After power-down, vo creeps with OTA1's offset over the stacks' time constant (about
       19 mV at 200 us for a part at the 3σ offset).
     - minor
     - The wake-up budget is held without mismatch, and the creep under mismatch is measured and
       stated.
     - not built (modes)
     - a wake bench, and a 30-sample run at tt and at slow and 70 C (recorded)
   * - E5
     - The band-pass peak is not 1 while C2 sits below C1/2.
     - minor
     - The Modes table gives the expected figures for the built C2/C1.
     - not built (modes)
     - the ac bench with each mode's wiring
   * - E6
     - The plan's budget table quoted stale unit counts and gm, which would have put the tracked
       f0 near 4.34 kHz.
     - minor
     - The table holds the built figures, and the DAC is sized from a block run.
     - built; the DAC's unit was sized from track_block runs on the built bias tree
     - row track_f0_typ
   * - E7
     - The new rows exceed the CI budget (about 54 more CPU-minutes on 233).
     - minor
     - One tracked run per corner in CI, sweeps as make targets, and the tone and dr runs made
       short.
     - tone and dr made short (dr 3 runs), the tune bench's operating points by source
       stepping alone; one track run per corner, codes 2 and 16 in make track_sweep
     - each bench's CPU time from the sign-off run's folders, in the design notes
   * - G1
     - vcm's current, 1.2 to 1.8 uA, held at tt and slow only; pending claimed every row holds
       with the inner-well junctions, but the tracked drift at fast fails.
     - minor
     - Documents narrowed.
     - built
     - datasheet's operating conditions and Tracked filter, README, signoff/pending
