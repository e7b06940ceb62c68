Design review
=============

The plan of LOWMIBQ was reviewed before design work, by working concrete cases through it at the
worst corner with real loads. Findings R1 to R12 come from the first review ("Design review of
the plan", sections Serious and Minor), S1 to S3 from the second review of the plan, and D1 to
D10 from the review of the first cut ("Review of the first cut, and of the plan for the drawn
core and the model"). Every fix keeps the specification's limits as they are. Status says
whether the fix is in the netlists and the layout (built) and whether the test or run that
covers it exists yet (pending). Figures in Status are from the sign-off run of 2026-12-25
(make signoff, 09:23 to 10:07 UTC) with the core drawn and extracted, from ``signoff sim ota``
of the same day for the MI-OTA's margins, and from ``make crossings`` (30 mismatch samples for
the cold DC gain rows) with the core extracted, also of that day.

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
     - built, row met (76.5 uW at tt)
     - power row, tests/test_power.py (known resistor, loaded vcm source)
   * - R2
     - The gm basis was off by two (η about 0.13, unsplit pair), giving f0 near 10 kHz.
     - serious
     - MI-OTA tails at Iset/2, OTA4 at Iset, C sized from the OTA block run's gm.
     - built, row met (f0 4911 Hz at tt)
     - ota bench, f0_typ row
   * - R3
     - The offset budget left out the input pair, whose ΔVth reaches the input about 25 times
       larger, so 3σ reached 89 to 96 mV.
     - serious
     - Input pair of 50 um² a side, degeneration scaled with it, sinks of 190 um².
     - built, rows met (offset 3σ −66.5 to +64.5 mV, worst at slow; offset_hot −76.9 to +81.2 mV at slow and 70 C)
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
     - built; margin short of the 30 mV budget at fast (14.8 to 25.8 mV, ota bench), listed in signoff/pending
     - ota bench margin print for OTA1 and OTA2 (smallest vds − vdsat at Iset 1, 4 and 8 uA), ac bench print for OTA3 and OTA4, ``make crossings``
   * - R7
     - The locked corners pair MOS and MIM so that they cancel, so the worst f0 (+24.7 % and
       −22.4 %) was never run.
     - serious
     - f0 centred at 4.92 kHz at tt, both pairings run by ``make crossings``, a crossing that
       misses becomes a locked corner.
     - built, crossings run and recorded (f0 5454 Hz at ss MOS with bcs MIM at 0 C, 4487 Hz at ff MOS with wcs MIM at 70 C)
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
     - C2 20 % below C1/2 (12 against 30 units of 37.0 um, no spare units): besides OTA3's
       pole, every OTA's finite gain adds to the lift.
     - built, rows met (Q 3σ −2.87 to +0.14 % at every corner, func_typ 24.0 dB)
     - q_err, q_err_hot, q_err_cold, func_typ
   * - R10
     - The start-up figure had no basis, and a first crossing of the band would pass it.
     - minor
     - settle_ms is the last exit from the ±20 mV band in a run of at least 300 ms, failing
       while vo is outside or drifting.
     - built, row met (0.111 to 0.116 ms)
     - startup row
   * - R11
     - The loop bench could not open OTA3's loop inside the product.
     - minor
     - lowmibq_open brings OTA3's feedback input out as fb, and lowmibq joins it to vo.
     - built, row met (90.0° or more)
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
       conducts alike both ways. The tone bench extrapolates its DC levels to a zero time step,
       because the integration error of the tone is larger than the effect.
     - built, row met (−0.013 dB at tt, +0.005 dB at fast)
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
     - built, row met (f0 4911 Hz at tt), crossings recorded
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
     - built (sign-off run 44 minutes of wall time, 110 of its 227 summed run-minutes in 157 ac runs)
     - the wall time of .ci/run on a clean clone, in the closing note of the issue
   * - D4
     - The model's C1 and C2 must follow the cap corner.
     - serious
     - The model bench measures the capacitance of v1, v2 and vo at the corner by simulation.
     - built; model_f0 met at every corner (−1.02 % at slow, −0.55 % at tt, −0.72 % at fast,
       sign-off run inside the clean-clone CI run of 2026-12-25), with C1, C2 and the vo node
       read by an sp analysis at the corner
     - model_f0 at every corner; the model bench requires the capacitance readings at 2.5, 5
       and 10 kHz to agree within 2 %. A known-answer test of the capacitance reading at a cap
       corner is not built
   * - D5
     - Q left the Butterworth shape at the low end of the tuning range (+20.8 % at ff, 70 C,
       Iset 1 uA).
     - serious
     - The divider's weight fell and lagged across the stacks' corner. A ground-leg stack to
       vcm beside the bulk's own capacitance, 1 pF plates and 3u/1u pseudo-resistor pairs;
       shown by ``make divider_weight`` (design notes, "Q away from Butterworth at the low end
       of the tuning range and when hot").
     - built (q_err_tuning −4.11 to −1.46 % at every corner; ``make crossings`` −0.63 % at ff, 70 C and Iset 1 uA)
     - the project's row q_err_tuning at every corner, the ac bench's flatness print,
       ``make crossings``, ``make divider_weight``
   * - D6
     - The locked rows left Q and offset unjudged at 70 C on tt and ss, where the first cut
       read Q −10.49 % (3σ) at tt.
     - serious
     - The lock holds q_err at every corner, q_err_hot, q_err_cold and offset_hot; the circuit
       is mended at the cause (D5).
     - built (q_err −2.87 to +0.14 %, q_err_hot −3.17 to −0.40 %, offset_hot −76.9 to +81.2 mV, all 3σ)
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
     - built; ``make demo`` ran 2 min 51 s of wall time here (2026-12-25), above the aim of
       about a minute: the func run's transient with the extracted core takes about 155 s alone
     - the unit tests, ``make demo`` timed in the closing note of the issue
