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

Loop coefficients
-----------------

The loop filter is a chain of two integrators with distributed feedback and a resonator. The NRZ prototype H(s) = K1/s + K2/s² with K1 = 1.5 and K2 = 1 gives the noise transfer function (1 - 1/z)², and the resonator moves its zeros to 72 kHz. The feedback reaches the integrators after an effective delay tau, made up of half a period, the retimer and driver delay, and the lag of the integrators. The coefficients that restore the prototype's sampled pulse response follow from the Taylor expansion of H(s)exp(s tau) (Na, Kim, Yang and Kim, Estimating Non-Ideal Effects within a Top-Down Methodology for the Design of Continuous-Time Delta-Sigma Modulators, section III, equations 4 to 6):

* K0 = K1 tau + K2 tau²/2
* K1' = K1 + K2 tau
* K2' = K2

The real loop cannot use the typical delay. The K0 path sees only the DAC edge, the K1' path also sees integrator 2's lag, and the K2 path sees both integrators' lags, which on the extracted integrators are about twice what the op-amp GBW alone gives. Over the corners and a clock duty of 45 to 55%, the effective delay spans 0.565 to 0.779 T. K0 and K1' are therefore derived at the design delay of 0.64 T, which maximises the worst-tone SNDR of the ideal loop over all those delays (``python3 -m mudlin.design_delay``, see the design delay document). ``python3 -m mudlin.loop`` prints the typical effective delay, the design delay and every resistor and capacitor, and the tests hold the netlists to it.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - retimer and DAC driver delay
     - 0.57 ns at tt, 0.90 ns at slow, 0.41 ns at fast
     - comparator bench, ``dac_delay_ns``, extracted comparator
   * - integrator lags
     - 5.8 and 4.4 ns at tt, code 16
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

You pick the codes with the trim procedure, ``python3 -m mudlin.trim STIMULUS CAPTURE_A CAPTURE_B``. Make two captures of exactly 65,536 bits each, the first with TRIM1 at 16 and TRIM2 at 8 and the second with TRIM1 at 24 and TRIM2 at 31, while the input carries a tone of -12 dBFS (0.25 FS) at 100 kHz. The stimulus file gives the tone as ``name = value`` lines (dc, amplitude, frequency_hz, phase_rad, period_s), with the phase at the rising clock edge of the first captured bit. A capture file starts with ``# codes TRIM1 TRIM2`` and holds one bit, 0 or 1, a line. The procedure fits both integrators' RC scales, the loop delay and the op-amps to both captures together and prints ``trim1`` and ``trim2``. It refuses a missing, short, garbled or inverted capture, and one from an unstable loop, with a message and exit code 1, and then gives no code.

.. list-table::
   :header-rows: 1

   * - Corner
     - TRIM1, TRIM2
     - Integrator 1, 2 unity-gain frequency after trim
   * - tt
     - 13, 15
     - -1.18%, -0.19%
   * - slow
     - 5, 7
     - -1.91%, -0.83%
   * - fast
     - 23, 25
     - +0.18%, +1.31%

The codes come from model captures with each corner's block simulations, and the frequencies from the extracted integrator 1 and the schematic integrator 2 at those codes (trim bench, ``signoff sim signoff/mudlin.toml trim`` at commit 357e97a). Over 30 seeds of model captures a corner, the procedure's RC estimates stay within 0.7% (integrator 1) and 1.5% (integrator 2) of the truth at 3 sigma, and every code pair it picks leaves both unity-gain frequencies within ±2% (``make trim-montecarlo``).

Whole-modulator waveform
------------------------

.. image:: modulator_tt.png

The plot shows the first 6 µs of the modulator bench at tt with +0.25 FS DC and both codes at 16, on the schematic, from the CI sign-off run. It was made by ``doc/plot_modulator.py`` from that run's ``states.txt`` and ``bit.txt``. The integrators start at their common mode, swing out while the loop acquires, and settle within about 1 µs. The bitstream mean is taken from 4 µs on. In a separate hand run of the same deck over 2 µs, every DAC1 edge came 0.56 to 0.57 ns after a falling clock edge.

Layout
------

The core (opamp1, network1 and a trim_bank1 on each side, placed as integrator1) and the comparator are drawn by ``layout/mudlin_layout.py`` with the PDK's PCells, and ``make layout`` writes their GDS to ``build/layout/``. Each leaf keeps its own cell and passes DRC in the PDK's KLayout deck and LVS against its own subcircuit (``signoff run signoff/core.toml`` and ``signoff/comparator.toml``). Every row of the specification that reads a drawn leaf simulates its capacitance-only extraction.

.. image:: layout_core.png
   :width: 45%

.. image:: layout_comparator.png
   :width: 50%

In the core, the fixed C1 units and both banks' trim units are one cap_cmim unit, drawn as abutting arrays inside one ring of dummy units. The Rin and Rdac1 units of both sides are interleaved in one row with dummies at its ends. opamp1 sits above the array. Its devices are placed in mirrored rows with the input pair as a cross-quad inside a substrate ring, and each net runs in its own Metal3 column on each side, in mirrored order. The comparator is symmetric about its vertical axis, with its input pair in one ABBA row. ``make pictures`` redraws these figures from the built GDS.
