Design review
=============

The plan was reviewed before any circuit was designed, by reading and by ideal-loop calculations. A second review of the plan followed with three more cases (R1 to R3). This table keeps every finding, the fix in the design, and the test or run that covers it. A covering test marked pending is not built yet and stands in ``signoff/pending``.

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
     - K0 and K1' are derived at the effective delay (``mudlin.loop.effective_delay``), 0.588 T from the typical delays. opamp2 has a 40 MHz GBW target as well.
     - ``tests/test_loop.py`` checks the derivation at 0.5 T and 0.6 T against the sampled pulse response of the designed NTF. The opamp2 bench prints ``gbw_mhz``. The model bench at every corner is pending.
   * - DR2
     - Integrator 2 at 0.1 V per unit reached ±480 mV per side at RC 0.82 with +0.25 FS DC and clipped at the fast, hot, 1.08 V crossing.
     - serious
     - Integrator 2 carries 0.05 V per unit. The resonator T network is worth 2.49 MΩ.
     - The modulator bench prints ``swing1_mv`` and ``swing2_mv``. Crossing runs and a model test with clipping are pending.
   * - DR3
     - The SNDR margin was taken from the best tone. At the worst tone, 20 µVrms gives 69.3 to 69.9 dB.
     - serious
     - Noise design limit of 10 µVrms. SNDR is the worst of four tones.
     - Noise bench. The model bench is pending.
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
     - Trim switches on the virtual-ground side, unselected units tied to VSS, so the output carries the whole bank at every code.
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
     - Pending until the comparator is drawn.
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
     - Overload bench, pending.
   * - R1
     - The trim capture can't tell loop delay from RC error. A part at 0.65 T with nominal RC gives the pulse response 1.876, 2.95, 3.95, which a loop at 0.60 T with RC1 = 0.976 and RC2 = 0.926 also gives, scaled by 1.106. A procedure that assumes 0.60 T then leaves integrator 2 about 7% low.
     - serious
     - The trim procedure must take captures at two known codes, fit the delay together with both RC scales, use no corner parameter, and be tested with a delay offset of 3 ns.
     - ``tests/test_loop.py`` reproduces the sequence. The trim procedure and its bench are pending.
   * - R2
     - The op-amp rows were measured at one common mode. At ss, -40 C and 1.08 V a virtual ground of 0.50 V leaves about 0.17 V for the tail.
     - serious
     - The opamp1, PSRR and noise benches run at input common modes of 0.5 and 0.7 V (virtual grounds of 0.50 and 0.66 V) and print the worse.
     - opamp1, opamp1_psrr and noise benches.
   * - R3
     - A 55% duty clock moves the falling edge by 3.1 ns, which the loop never sees in any row, and which can cost 1.2 to 1.8 dB.
     - serious
     - The model's SNDR bench must run at 45, 50 and 55% duty at each corner and print the worst.
     - The modulator bench takes a ``duty`` parameter. The model bench is pending.
