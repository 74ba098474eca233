Design review
=============

The plan was reviewed before any circuit was designed, by reading and by ideal-loop calculations. A second review of the plan followed with three more cases (R1 to R3), a review of the first circuit with seven (C1 to C7), a review of the later work (L1 to L6), a review of the drawn core (D1 to D6), whose six cases are all entered here, and a case found by a later run (G1). This table keeps every finding, the fix in the design, and the test or run that covers it. A covering test marked pending is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Coefficients derived at T/2 while the real loop adds the retimer delay and each integrator's lag, about 0.55 to 0.6 T in all. The ideal loop then fell below 70 dB at the slow corner.
     - serious
     - K0 and K1' are derived at the design delay of 0.64 T (case L1). opamp2 has a 40 MHz GBW target as well. The model carries each corner's DAC delay and integrator lags.
     - ``tests/test_loop.py`` checks the derivation at 0.5 T and 0.6 T against the sampled pulse response of the designed NTF. The opamp2 bench prints ``gbw_mhz``. The ``sndr`` row of the model bench at every corner.
   * - DR2
     - Integrator 2 at 0.1 V per unit reached ±480 mV per side at RC 0.82 with +0.25 FS DC and clipped at the fast, hot, 1.08 V crossing.
     - serious
     - Integrator 2 carries 0.05 V per unit. The resonator T network is worth 2.49 MΩ.
     - The modulator bench prints ``swing1_mv`` and ``swing2_mv``. The crossing runs, including the whole modulator at ff, 85 C and 1.08 V, are in ``doc/crossings.rst`` (``make crossings``). ``tests/test_overload.py`` runs the model at 1.2 FS with both swings at 1 V and checks that both integrators sit clipped from then on, and ``make overload`` finds where integrator 2 starts to clip at each corner (0.99 to 1.00 FS, overload document).
   * - DR3
     - The SNDR margin was taken from the best tone. At the worst tone, 20 µVrms gives 69.3 to 69.9 dB.
     - serious
     - Noise design limit of 10 µVrms. SNDR is the worst of four tones.
     - Noise bench. The ``sndr`` row of the model bench, the worst of four tones at three duties.
   * - DR4
     - opamp1 flicker noise with 100 µm² input devices gave 13.6 µVrms in total.
     - serious
     - Input devices of at least 450 µm² each and long low-gm loads. GBW and phase margin are measured with the larger input capacitance.
     - Noise bench from 10 Hz, and the opamp1 bench.
   * - DR5
     - The +0.25 FS mean budget left out the resonator's finite DC gain, opamp1's gain, the T network and the common-mode current through mismatched Rin and Rdac1.
     - serious
     - Larger input pair, T network arm of 500 kΩ with its shunt leg bridged between the sides, Rdac1 built from four units of Rin.
     - Rows ``bitstream_mean_typical``, ``bitstream_mean`` and ``bitstream_mean_mismatch`` (modulator bench).
   * - DR6
     - The op-amp load depended on the trim code, and a 55 degree margin at code 16 fell to about 47 degrees at code 7.
     - serious
     - Trim switches on the virtual-ground side, unselected units tied to a reference (REF, a third of the DAC swing), so the output carries the whole bank at every code.
     - opamp1 and opamp2 benches at codes 0 and 31, the worse printed.
   * - DR7
     - Code 31 gave +29.1%, short of ±30%.
     - minor
     - C(code) = Cnom (0.68 + 0.02 code).
     - Integrator bench (``code_table_error_pct``, run with ``make bench BENCH=integrator``, not in CI because no locked row reads it).
   * - DR8
     - The comparator was to be drawn but had no analog configuration, so its DRC and LVS would never run.
     - minor
     - The comparator gets its own analog configuration with its decision row.
     - ``signoff/comparator.toml`` of kind analog: DRC, LVS and ``comparator_decision`` on the extracted comparator alone (``benches/comparator_alone.sp``).
   * - DR9
     - CI time came to about 200 CPU-minutes.
     - minor
     - The model bench is split from the agreement bench, and the integrator bench sweeps codes with alterparam in one deck.
     - CI wall time printed by ``.ci/run``.
   * - DR10
     - The BIT buffer was supplied from the reference.
     - minor
     - The BIT buffer is in the retimer, supplied from VDD.
     - The modulator bench loads BIT with 1 pF.
   * - DR11
     - Inputs near full scale overload the single-bit loop.
     - minor
     - Full scale stays the DAC level. The stable input range and the recovery from a 1.2 FS step go in the datasheet.
     - ``make overload`` (model at tt, slow and fast after trim): stable range 0.97 FS at every corner, recovery from a 1.2 FS step within 20, 18 and 51 cycles. The overload document and the datasheet's Overload section hold the figures and what a user sees above full scale.
   * - R1
     - The trim capture can't tell loop delay from RC error. A part at 0.65 T with nominal RC gives the pulse response 1.876, 2.95, 3.95, which a loop at 0.60 T with RC1 = 0.976 and RC2 = 0.926 also gives, scaled by 1.106. A procedure that assumes 0.60 T then leaves integrator 2 about 7% low.
     - serious
     - The trim procedure must take captures at two known codes, fit the delay together with both RC scales, use no corner parameter, and be tested with a delay offset of 3 ns.
     - ``tests/test_loop.py`` reproduces the sequence. ``mudlin/trim.py`` fits both RC scales, the delay and the op-amps from captures at codes 16 and 8 and then 24 and 31, using the drawn banks' code tables and the poles' change with the code, and ``tests/test_trim.py`` checks it with a 3 ns late delay and a 55% duty clock. The ``integrator1_ugf_trimmed`` and ``integrator2_ugf_trimmed`` rows at every corner.
   * - R2
     - The op-amp rows were measured at one common mode. At ss, -40 C and 1.08 V a virtual ground of 0.50 V leaves about 0.17 V for the tail.
     - serious
     - The opamp1, PSRR and noise benches run at input common modes of 0.5 and 0.7 V (virtual grounds of 0.50 and 0.66 V) and print the worse.
     - opamp1, opamp1_psrr and noise benches.
   * - R3
     - A 55% duty clock moves the falling edge by 3.1 ns, which the loop never sees in any row, and which can cost 1.2 to 1.8 dB.
     - serious
     - The model's SNDR bench must run at 45, 50 and 55% duty at each corner and print the worst.
     - The modulator bench takes a ``duty`` parameter. The model bench runs every tone at 45, 50 and 55% duty and prints the worst.
   * - C1
     - opamp1 gain falls to 55.8 dB at ff, 85 C and 1.08 V with a 0.7 V input common mode, because the input pair keeps only 0.15 V of drain headroom under a 0.66 V virtual ground.
     - serious
     - Repaired at the third attempt. M7 and M8 are twice as wide at about 140 µA, which lowers their source-gate voltage and gives the input pair its drain headroom, and the input pair is 192 µm by 4 µm. The fixed loads take their reference from a tail finger held near the tail voltage by a cascode driven from a PMOS follower of the tail, so no device of the reference sits on the inputs. Extracted, the gain is 62.0 dB at fast with 1.08 V, 64.3 dB at tt and 68.0 dB at slow with 1.08 V. The two earlier attempts, and why they were dropped, are in the design notes.
     - Rows ``opamp1_gain_supply`` and the other three ``*_supply`` rows of ``signoff/mudlin.toml`` (1.08 and 1.32 V at every corner), run on the extracted core with ``signoff sim signoff/mudlin.toml opamp1 --samples 0`` at tt, slow and fast.
   * - C2
     - Margins too thin to survive extraction: CMFB phase margin 55.1 degrees and phase margin 57.3 degrees at fast, GBW 41.0 MHz at slow.
     - serious
     - Nulling resistors raised from 1 to 1.5 kΩ, and the sense capacitors from 200 to 600 fF. Extracted, the phase margin is 62.2 degrees at fast and the CMFB margin 61.5 degrees, and GBW is 44.5 MHz at slow.
     - opamp1 rows on the extracted opamp1 at every corner, and ``core_phase_margin`` in ``signoff/core.toml``.
   * - C3
     - The op-amp benches opened the CMFB loop by altering the inner device ``xamp1.xrl``, which an extraction renumbers.
     - serious
     - opamp1 and opamp2 bring the common-mode sense (CMS) and the CMFB gate (CMG) out as ports, which integrator1 and integrator2 join. The benches break the loop between those ports.
     - opamp1, opamp2 and core benches on the extracted opamp1.
   * - C4
     - Idle trim units tied to VSS leaked 0.5 to 0.63 µA per side out of the virtual ground at fast, which gave up to 0.44 mV of input offset in 10 mismatch samples at code 0.
     - minor
     - Idle plates tied to REF, a third of the DAC1 swing from a divider in network1. The offset fell to at most 0.009 mV (schematic) and 0.005 mV (extracted trim bank).
     - ``trim_leakage`` bench at fast with 10 mismatch samples (``make bench BENCH=trim_leakage CORNER=fast``, no locked row).
   * - C5
     - The whole-modulator transient took 331 to 447 s in CI, with 186 time points a period and about 8 ms a point.
     - minor
     - Not repaired. The time goes to the device evaluation at the points within 2.5 ns of each clock edge. trtol 14 with a 5 ns step cap took 0.77 of the time at tt, but let five extracted-core decks stop (case D1), so the bench is back at trtol 7 with a 2 ns cap. With the core extracted it takes 557 s at tt with six runs at once.
     - Analysis time in the modulator run logs. ``modulator_time`` in ``signoff/pending``.
   * - C6
     - Four benches each rebuilt both integrators and their servos.
     - minor
     - One included fixture, ``benches/integrators_fixture.inc``.
     - opamp1, opamp1_psrr, opamp2 and noise benches.
   * - C7
     - opamp1's output common mode sat 20 to 36 mV below VDD/2 (up to 89 mV at slow with 1.32 V, extracted).
     - minor
     - Partly repaired. The diode-loaded CMFB pair must absorb the current mismatch between the tail half and the fixed loads. With the loads referenced to a tail finger that follows the tail (case C1), the extracted error is -25.3 to +26.2 mV, against up to -89 mV before. The follower tracks the tail with a slope of about 0.7 and moves with the supply through its body effect, so the ±20 mV design target is still missed after three recorded attempts.
     - The opamp1 bench prints ``out_cm_error_mv``. ``opamp1_output_cm`` in ``signoff/pending``.
   * - L1
     - A 55% duty clock moves the DAC edge 3.1 ns later, and coefficients derived at the typical delay lose the margin that trim residue and noise need.
     - serious
     - The design delay is the one that maximises the worst-tone SNDR of the ideal loop over every corner's extracted delays and 45 to 55% duty: 0.64 T, with K0 = 1.165 and K1' = 2.140. The extracted integrators lag more than the GBW alone gives, which is why it lies above the 0.61 T first estimated. Only Rdac2 (292 kΩ) and the summer's K0 resistor (429 kΩ) changed.
     - ``python3 -m mudlin.design_delay`` and the design delay document, ``tests/test_loop.py`` (netlists at the design delay, lagged loop against its equivalent), the ``sndr`` row at 45, 50 and 55% duty.
   * - L2
     - Two captures of 8,192 bits bound any estimator to 1.0 to 1.45% at one sigma on each RC scale, so a few percent of parts would miss the 4% row.
     - serious
     - Captures of 65,536 bits with a -12 dBFS tone at 100 kHz, which gave the lowest spread of the stimuli tried, and integrator 2 moved from code 8 to code 31 between them, four times integrator 1's step. The fit lets each op-amp pole follow the code. On model captures with the extracted op-amps, 30 seeds a corner gave at most 0.68% on rc1 and 1.44% on rc2 at 3 sigma, and every picked code pair left both unity-gain frequencies within ±2% (commit 357e97a). An earlier fit that held each pole from one code to the other gave 2.7 to 3.2% and 4.2 to 5.1% from a common bias of -2.3 to -2.8% (design notes).
     - ``make trim-montecarlo`` (30 seeds a corner on the model), ``tests/test_trim.py``, the two trimmed rows.
   * - L3
     - The agreement row cannot fail: a stable single-bit loop's DC mean is the input over the DAC level whatever its dynamics. Models with RC -20%, delay 0.65 T, K0 +30% or no resonator all agreed within 0.1% FS.
     - serious
     - The locked row stays. The agreement bench also prints both integrators' peaks from the transistors and from the model, and asks whether each transistor peak lies within the band of the model's peaks over 21 inputs within ±0.1% FS of +0.25 FS, because a DC input's limit cycle makes a single run's peaks jump by up to 12%. In the clean-clone CI of 0dc25d0 the means agreed within 0.03% FS at every corner, and every peak lay inside its band except integrator 1's at tt, 6.0% below the band's median (design target ``agreement_peaks_tt`` in ``signoff/pending``, design notes).
     - ``model_agreement`` row (agreement bench at tt, slow and fast). ``tests/test_agreement.py``: models with integrator 1's RC 10% high or low, integrator 2's 10% high and both 10% high or low put the stand-in's peaks outside their band. The model with integrator 2's RC 10% low does not, and stays in as a listed miss (``agreement_peaks_rc2`` in ``signoff/pending``).
   * - L4
     - CI time: fifteen whole-modulator transients, the trim and model benches at three corners and the trim fault come to more than 30 minutes on 8 cores.
     - serious
     - Partly repaired. The tests run beside the sign-off, the trim and model benches run their block simulations and model records three at a time, and the op-amp, PSRR and noise benches converge directly instead of through gmin stepping (the Miller-cap fault no longer runs into the 30-minute time-out). The clean-clone CI of 1c723b0 took 1854 s, before the last of these, with the fifteen modulator transients at 594 to 755 s each with eight at once, most of the CPU time. The clean-clone CI of 2839c7e took 1505 s and 176 CPU-minutes, with the same transients at 517 to 593 s, so the host's load moves the wall time by several minutes. Merged fingers gained about 10% on them and moved a timestep stop into one deck, so they were taken back (design notes). With the agreement bench's three transients added, the project's CI of 0dc25d0 took 1319 s, and a clean clone of 67346e4 1530 s and 172 CPU-minutes on 8 cores, with the modulator decks at 462 to 569 s (case D6).
     - CI wall time printed by ``.ci/run``. ``modulator_time`` in ``signoff/pending``.
   * - D1
     - Five of the fifteen extracted-core modulator decks stopped with a timestep too small in the first step after a rising clock edge, the same five at the same times in two CI runs.
     - serious
     - The Newton solve of that step fails and ngspice cannot retry it with the PSP devices. A 1 nS shunt on every node and gmin of 1 nS each still stopped a deck. With ngspice's default truncation check (trtol 7) and a 2 ns step cap, all fifteen decks finish, on the netlists of both design delays, at the configuration's reltol with the 20 µs run and 256 counted bits.
     - ``bitstream_mean``, ``bitstream_mean_typical`` and ``bitstream_mean_mismatch`` rows. The attempts are in the design notes.
   * - L5
     - The Miller-cap fault patched the schematic alone, which the extracted rows no longer see.
     - serious
     - The fault patches ``spice/opamp1.sp`` and the layout script together and rebuilds the GDS with ``make layout``, so LVS still matches and the extracted op-amp loses both capacitors. The layout fault (``rin_wrong_side.patch``) joins the P input resistor to the N virtual ground.
     - The faults check of ``signoff/mudlin.toml`` (``spec:opamp1_phase_margin``) and of ``signoff/core.toml`` (``lvs``).
   * - L6
     - The CMFB margin row was met by 0.1 degree at fast, and a few femtofarads of extraction would break it.
     - minor
     - See C2. The extracted CMFB margin is 61.5 degrees at fast.
     - ``opamp1_cmfb_phase_margin`` on the extracted opamp1.
   * - D2
     - The bias bench ramped VDD in 10 µs only, and at tt and fast the currents settled before VDD reached 90%, so the row printed 0. Runs with other ramps all started: at slow 1.68 µs after 100 ns, 1.64 µs after 1 µs, 1.27 µs after 10 µs and 0 after 1 ms.
     - minor
     - The bias bench takes the ramp as a parameter and runs 30 µs past it. The row runs at 100 ns, the worst ramp found: 1.04, 1.68 and 0.87 µs at tt, slow and fast in the clean-clone CI of 0dc25d0. ``make crossings`` also runs a 1 ms ramp at each crossing (``bias_ramp_1m`` in the crossing table).
     - ``bias_startup`` row at tt, slow and fast, and the crossing table.
   * - D3
     - values.csv of the models configuration labels every row "schematic", although its run folders simulate the extracted opamp1, network1, trim_bank1 and comparator, while the analog configurations label theirs "layout".
     - minor
     - Checked: in the clean-clone CIs of 209bf4b and 0dc25d0 every row of ``signoff/mudlin.toml`` is labelled "schematic" and printed "met on the schematic", while each run folder's cells.spice holds those four cells as Magic extracted them with their wiring capacitors. The signoff command is not changed. The case stands in ``signoff/pending`` as ``netlist_label``, a row whose reason starts with 'tool:', and the source column of the results table, which ``doc/write_results.py`` takes from its own table of each bench's netlists, says which rows read the extracted cells.
     - ``signoff/pending`` (``netlist_label``), the results table in the README and the datasheet.
   * - D4
     - The n-well of the trim PMOS switches sits on the virtual ground (1711 µm² and 243 µm of perimeter a bank) and is not in the capacitance-only extraction.
     - minor
     - ``spice/trim_well1.sp`` estimates it from the kit's isolbox junction (ddnwpsub), as the kit has no plain n-well diode: 181 fF a side at tt, 163 fF at slow and 182 fF at fast, with 0.013 pA of leakage at 27 C and 31 pA at 85 C. One instance sits on each virtual ground in integrator1, the op-amp benches' fixture and the core bench. opamp1's phase margin at fast rose from 57.3 to 58.0 degrees and the core's from 57.2 to 57.9 degrees, the CMFB margin moved by less than 0.1 degree and the gain and GBW did not change (hand runs, design notes). The CI of 0dc25d0 gave 57.97 degrees (opamp1) and 57.85 degrees (core) at fast.
     - opamp1 rows and ``core_phase_margin`` in ``signoff/core.toml``.
   * - D5
     - layout/mudlin_layout.py drew four cells and the integrator1 placement in about 1,500 lines.
     - minor
     - ``layout/drawing.py`` holds the shared helpers, and comparator.py, network1.py, trim_bank1.py, opamp1.py and integrator1.py draw one cell each, called by ``layout/build.py``. The built GDS held the same shapes as before the split (compared cell by cell), and the four planted fault patches were rebased on the new files.
     - ``make layout``, ``signoff/core.toml`` and ``signoff/comparator.toml`` (DRC and LVS of every drawn cell).
   * - D6
     - CI time: the fifteen whole-modulator decks took 400 to 540 s each with eight at once, and the agreement bench adds three more. The extracted opamp1 carries 121 transistor instances against 24 in its schematic, because the extraction makes one device a finger.
     - minor
     - Merged fingers were tried first (tally 121 to 24 devices on opamp1, 34 to 25 on trim_bank1 and 34 to 27 on the comparator, 373 to 251 PSP instances a modulator deck). They gained about 10% on the transients and one deck stopped, so they were taken back, and the tally stands in the design notes. The agreement transient runs 12 µs (64 cycles of start-up and 128 counted) against the modulator bench's 20 µs, and the comparator bench, which every command bench runs first, caps its step at 50 ps instead of a fixed 10 ps, four times faster with delays within 15 ps. The project's CI of 0dc25d0 took 1319 s with the three agreement transients added and failed only on a pending row that the crossed-bits fault no longer needed (design notes). In a clean-clone run of the same commit the fifteen modulator decks took 541 to 605 s and the agreement transients 310 to 334 s of analysis, eight at once; its CPU tally was not printed, because .ci/run stops at a failed check before the tally. A clean clone of 67346e4 with an empty HOME ran green in 1530 s of wall time and 171 min 17 s of user CPU time plus 43 s of system time, with the modulator decks at 462 to 569 s and the agreement transients at 289 to 310 s, and ended SIGNOFF PASS on all three configurations. A clean clone of 3b0bd3e gave the same figures in 1786 s and 200 CPU-minutes, with the decks at 580 to 654 s, so the 30 minutes hold with a margin of minutes.
     - CI wall time and CPU tally printed by ``.ci/run``.
   * - G1
     - opamp1's own gain crossed 0 dB at 37.6 MHz at slow with 85 C. The bench's driven gain counted C1's current.
     - serious
     - Gate return ratio over feedback factor. Miller capacitors 2.2 pF, second stage 1.75 times, nulling resistors 1.6 kΩ.
     - ``opamp1_gbw_temperature``, ``opamp1_gbw_crossings``.
