Mudlin datasheet
================

Mudlin converts the differential voltage across an off-chip shunt into a 16 MHz bitstream. A bitstream mean of +1 is +250 mV, so the mean of BIT, taken as +1 and -1, reads the input in units of full scale. The signal band is 125 kHz at an oversampling ratio of 64. A decimation filter is not part of this IP.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Value
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - VREFP, VREFN
     - reference
     - 1.0 V and 0 V, clean, from the board
   * - INP, INN
     - input
     - ±250 mV differential full scale, common mode 0.5 to 0.7 V, 10 kΩ to a virtual ground per side
   * - CLK
     - input
     - 16 MHz, 50% ± 5% duty, VDD levels
   * - TRIM1_0 to TRIM1_4, TRIM2_0 to TRIM2_4
     - input
     - static trim codes at VDD levels, bit 4 is the MSB, code 16 is untrimmed
   * - BIT
     - output
     - bitstream at VDD levels, 1 for a positive input, valid from 3 ns after the falling clock edge until the next falling edge

Operation
---------

The comparator decides on the rising edge of CLK. A flip-flop clocked on the falling edge holds the decision and drives all three feedback paths, DAC1 into integrator 1, DAC2 into integrator 2 and the direct path K0 into the summer at the comparator input. The DAC drivers run from VREFP and VREFN, so a change of VDD moves none of the loop coefficients. You should read BIT on the rising edge of CLK.

Offset is not trimmed, and every offset figure is untrimmed. The comparator's own offset is shaped by the loop and does not reach the mean, so the input offset is that of the integrator 1 network and op-amp. The bitstream mean at +0.25 FS with both codes at 16 stays within 0.2% FS of 0.25 at every corner, common mode and mismatch sample in the results table, which bounds the untrimmed offset together with the DAC gain error. The bias block starts by itself within 1.7 µs of VDD reaching 90% for supply ramps from 100 ns to 1 ms, so the bitstream is valid a few microseconds after power-up.

Loop coefficients
-----------------

The loop filter is a chain of two integrators with distributed feedback and a resonator. The NRZ prototype H(s) = K1/s + K2/s² with K1 = 1.5 and K2 = 1 gives the noise transfer function (1 - 1/z)², and the resonator moves its zeros to 72 kHz. The feedback reaches the integrators after an effective delay tau, made up of half a period, the retimer and driver delay, and the lag of the integrators. The coefficients that restore the prototype's sampled pulse response follow from the Taylor expansion of H(s)exp(s tau) (Na, Kim, Yang and Kim, Estimating Non-Ideal Effects within a Top-Down Methodology for the Design of Continuous-Time Delta-Sigma Modulators, section III, equations 4 to 6):

* K0 = K1 tau + K2 tau²/2
* K1' = K1 + K2 tau
* K2' = K2

The real loop cannot use the typical delay. The K0 path sees only the DAC edge, the K1' path also sees integrator 2's lag, and the K2 path sees both integrators' lags, which on the extracted integrators are 10 to 25% longer than the op-amp GBW alone gives. Over the corners and a clock duty of 45 to 55%, the effective delay spans 0.565 to 0.779 T. K0 and K1' are therefore derived at the design delay of 0.64 T, which maximises the worst-tone SNDR of the ideal loop over all those delays (``python3 -m mudlin.design_delay``, see the design delay document). ``python3 -m mudlin.loop`` prints the typical effective delay, the design delay and every resistor and capacitor, and the tests hold the netlists to it.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - retimer and DAC driver delay
     - 0.57 ns at tt, 0.90 ns at slow, 0.41 ns at fast
     - comparator bench, ``dac_delay_ns``, extracted comparator
   * - integrator lags
     - 5.2 and 4.4 ns at tt, code 16
     - integrator_ugf bench, phase at 4 MHz, extracted core
   * - design delay tau
     - 0.64 T
     - ``mudlin.loop.DESIGN_DELAY``
   * - K0, K1', K2'
     - 1.165, 2.140, 1.000
     - 
   * - g1, g2, resonator gr
     - 0.8, 1.25, 6.4e-4
     - 

.. list-table::
   :header-rows: 1

   * - Component, per side
     - Value
   * - Rin
     - 10 kΩ
   * - Rdac1
     - 40 kΩ, four units of Rin in series
   * - C1
     - 7.8125 pF at code 16, 34 fixed units and a 5-bit bank of 156 fF units
   * - R12
     - 125 kΩ
   * - Rdac2
     - 292 kΩ
   * - C2
     - 2 pF at code 16, 34 fixed units and a 5-bit bank of 40 fF units
   * - resonator T network
     - 500 kΩ arms, 336 kΩ bridged between the sides, 2.49 MΩ in all
   * - summer
     - 25 kΩ from integrator 2, 429 kΩ from DAC0

Integrator 1 carries 0.25 V differential per loop unit and integrator 2 carries 0.05 V.

Trim
----

Each integrator capacitor is C(code) = Cnom (0.68 + 0.02 code), so code 0 gives -32%, code 16 the nominal value and code 31 +30%. Every unit of the bank hangs from the op-amp output. A selected unit is switched to the virtual ground by a transmission gate, and an unselected unit is tied to REF, a third of the DAC1 swing made by a divider in network1, so the op-amp sees the same load at every code and every idle switch is reverse biased.

You pick the codes with the trim procedure, ``python3 -m mudlin.trim STIMULUS CAPTURE_A CAPTURE_B``. Make two captures of exactly 65,536 bits each, the first with TRIM1 at 16 and TRIM2 at 8 and the second with TRIM1 at 24 and TRIM2 at 31, while the input carries a tone of -12 dBFS (0.25 FS) at 100 kHz. The stimulus file gives the tone as ``name = value`` lines (dc, amplitude, frequency_hz, phase_rad, period_s), with the phase at the rising clock edge on which the comparator decided the first captured bit, one period before the edge that reads it. A capture file starts with ``# codes TRIM1 TRIM2`` and holds one bit, 0 or 1, a line. The procedure fits both integrators' RC scales, the loop delay and the op-amps to both captures together and prints ``trim1`` and ``trim2``. It refuses a missing, short, garbled or inverted capture, and one from an unstable loop, with a message and exit code 1, and then gives no code.

.. image:: trim_codes.png

The plot shows the codes that the procedure picks at each corner and both integrators' unity-gain frequencies at those codes against the ±4% limit. The codes come from model captures with each corner's block simulations, and the frequencies from the extracted integrator 1 and the schematic integrator 2 at those codes (trim bench, sign-off run named in the results below). Over 30 seeds of model captures a corner, the procedure's RC estimates stay within 0.7% (integrator 1) and 1.5% (integrator 2) of the truth at 3 sigma, and every code pair it picks leaves both unity-gain frequencies within ±2% (``make trim-montecarlo`` at commit 357e97a, before the opamp1 GBW repair, and not repeated since).

.. include:: results.rst

Model and transistors
---------------------

The SNDR rows come from the real-number SystemVerilog model (``model/``), which takes each corner's op-amp gains, integrator unity-gain frequencies and lags, comparator and DAC delays, swings and noise from block simulations of the extracted core in the same run. The agreement bench runs the whole modulator on transistors at +0.25 FS DC with both codes at 16 for 12 µs, and the model with that corner's parameters over the same 64 cycles of start-up and 128 counted cycles, without noise or comparator offset, which the transistors of one corner don't have in a transient. The model_agreement row compares their bitstream means. Because a DC mean agrees whatever the loop's dynamics, the bench also prints both integrators' peaks and asks whether the transistors' peaks lie within the band of the model's peaks over inputs within ±0.1% FS of 0.25. At a DC input the loop runs a limit cycle whose peaks jump by up to 12% for a 0.01% FS change of input, which is why a single model run is not compared.

The agreement bench in the clean-clone CI of d1f3de5 (core and comparator extracted, model with each corner's parameters from the same run) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - transistor mean
     - model mean
     - mean agreement
     - integrator 1 peak, transistors / model band median
     - integrator 2 peak, transistors / model band median
     - peaks in the model's band
   * - tt
     - 0.24944
     - 0.24932
     - -0.0120% FS
     - 338.9 / 338.4 mV (band -3.8 to +5.9%)
     - 163.5 / 167.4 mV (band -6.3 to +4.6%)
     - both
   * - slow
     - 0.24958
     - 0.24921
     - -0.0378% FS
     - 277.5 / 279.8 mV (band -6.3 to +12.5%)
     - 135.1 / 138.5 mV (band -6.5 to +10.4%)
     - both
   * - fast
     - 0.24916
     - 0.24897
     - -0.0191% FS
     - 469.1 / 452.9 mV (band -12.3 to +5.1%)
     - 246.0 / 238.9 mV (band -16.7 to +7.5%)
     - both

The means agree within 0.04% FS at every corner, against the row's ±1.5%, and every transistor peak lies inside the model's band.

A model whose integrator 1 RC is 10% high or low, or both integrators' 10% high or low, or integrator 2's 10% high, puts the transistors' peaks outside its band in the agreement tests, while its mean still agrees. A 10% error of integrator 2's RC alone toward a faster integrator is not shown by the peaks at a DC input, and that case stays listed in the tests.

Spectrum and input level
------------------------

.. image:: model_spectrum.png

.. image:: sndr_level.png

The plots come from the model at fast, the corner with the lowest SNDR in the results, at the codes that the trim procedure picks there, 23 and 26 (``make spectra SPECTRA_CORNER=fast`` at commit d1f3de5, which picks the model bench's worst tone and duty itself, plotted by ``doc/plot_datasheet.py``). The tone at 7.32 kHz and 50% clock duty is the worst of the model bench's twelve cases at fast in the clean-clone CI of d1f3de5, and at -6 dBFS it gives 72.16 dB over 32,768 bits, the figure of the SNDR row. For the same tone, duty and record length, the model with ideal blocks and K0 and K1' from the design delay of 0.64 T gives 73.43 dB of SQNR with its whole loop delay at 0.64 T and 73.63 dB at 0.5 T (hand runs of the model at commit 4eeff48). The .noise estimate at fast, 10.32 µVrms, alone allows 78.7 dB for a -6 dBFS tone, so the budget gives 72.3 to 72.4 dB over that span of delays. The model's 72.16 dB lies 0.13 to 0.28 dB below it, which is left to the real blocks (finite op-amp gain, the trim's residual error, the comparator's offset and delay). That split was not measured. The third harmonic, at 22.0 kHz, sits at -89.8 dBFS, 84 dB below the tone, and the second at -96.8 dBFS (peak bins of the Hann-windowed spectrum). Integrated over 10 kHz windows, the in-band noise is lowest near the resonator's notch, -93 to -96 dBFS from 60 to 80 kHz, against -85.5 to -92 dBFS from 10 to 60 kHz, which hold the harmonics, and -80.4 dBFS from 120 to 130 kHz. Above the band the shaped noise rises 24.5 dB from 0.3 to 1.1 MHz, about 43 dB a decade, and flattens toward half the clock rate. The SNDR peaks at 73.09 dB at -5 dBFS and falls to 72.48 dB at -3 dBFS, 70.48 dB at -2 dBFS, 65.07 dB at -1 dBFS and 44.75 dB at full scale, where the loop overloads. It crosses 0 dB near -79.5 dBFS, so the dynamic range is 79.5 dB, read to a few dB because the points below -60 dBFS scatter about the unit slope.

Overload
--------

Full scale is the DAC level, so the single-bit loop cannot follow a DC input at or above it. The figures come from the model with each corner's parameters at its trimmed codes, with noise and the comparator's three-sigma offset (``make overload`` at commit d1f3de5). The stable input range is 0.97 FS (242.5 mV) at tt, slow and fast. Within it the bitstream mean follows the input within 1% FS and neither integrator reaches its swing. The mean's error grows with the input, from -0.15% FS at 0.5 FS to -0.9% FS at 0.97 FS, and at 0.98 FS it passes 1% FS, before any integrator clips at tt and fast and with integrator 2 at its swing 0.5% of the time at slow. Integrator 2 starts to clip at 0.99 FS (tt), 0.98 FS (slow) or 1.00 FS (fast). At exactly full scale the mean reads 0.983 to 0.985 FS, with integrator 2 at its swing 41 to 52% of the time. At 1.1 and 1.2 FS the bitstream is all ones and both integrators sit at their swings, so the output only tells you that the input is over range. After a step from 1.2 FS back to 0.5 FS, both integrators' peaks and every 256-bit mean are back within 5% and 1% FS of their steady values within 38 cycles at tt, 40 at slow and 28 at fast (2.38, 2.5 and 1.75 µs). The overload document holds the tables and the sweep (``make overload``).

Whole-modulator waveform
------------------------

.. image:: modulator_extracted.png

The plot shows the modulator bench at tt with +0.25 FS DC and both codes at 16, with the core and the comparator extracted, from the sign-off run named in the results below. It was made by ``doc/plot_datasheet.py`` from that run's ``states.txt`` and ``bit.txt``. The integrators start at their common mode, swing out while the loop acquires, and settle within about 2 µs. The bitstream mean is taken from 4 µs on.

Layout
------

The core (opamp1, network1 and a trim_bank1 on each side, placed as integrator1) and the comparator are drawn by the scripts in ``layout/`` with the PDK's PCells, one file a cell and one for the integrator1 placement, and ``make layout`` writes their GDS to ``build/layout/``. Each leaf keeps its own cell and passes DRC in the PDK's KLayout deck and LVS against its own subcircuit (``signoff run signoff/core.toml`` and ``signoff/comparator.toml``). The PDK's deck checks the substrate-tie distance of LU.b shape by shape only, so ``tests/test_latchup.py`` measures every part of the N+ active of each drawn cell against its 20 µm; every part is within it. Every row of the specification that reads a drawn leaf simulates its capacitance-only extraction.

.. image:: layout_core.png
   :width: 45%

.. image:: layout_comparator.png
   :width: 50%

In the core, the fixed C1 units and both banks' trim units are one cap_cmim unit, drawn as abutting arrays inside one ring of dummy units. The Rin and Rdac1 units of both sides are interleaved in one row with dummies at its ends. opamp1 sits above the array. Its devices are placed in mirrored rows with the input pair as a cross-quad inside a substrate ring, and each net runs in its own Metal3 column on each side, in mirrored order. The comparator is symmetric about its vertical axis, with its input pair in one ABBA row. ``make pictures`` redraws these figures from the built GDS.
