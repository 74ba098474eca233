Design delay
============

K0 and K1' are derived from the Taylor expansion of H(s)exp(s tau) at one delay, the design delay. It is 0.64 T (``DESIGN_DELAY`` in ``mudlin.loop``), the delay at which the ideal loop's worst SNDR is highest over every corner's real delays, a clock duty of 45 to 55% and the trim residue. The typical effective delay of 0.583 T (``mudlin.loop.effective_delay``) is still printed as a figure, but no component is derived from it any more.

.. list-table::
   :header-rows: 1

   * - Quantity
     - At the design delay, 0.64 T
     - At the typical delay, 0.583 T
   * - K0
     - 1.165
     - 1.044
   * - K1'
     - 2.140
     - 2.083
   * - Rdac2 per side (XRDP, XRDN, rppd 0.5 µm wide)
     - 292 kΩ, 574.85 µm
     - 300 kΩ, 590.67 µm
   * - K0 resistor per side (XRKP, XRKN, rppd 0.5 µm wide)
     - 429 kΩ, 845.03 µm
     - 479 kΩ, 942.97 µm
   * - worst SNDR of the ideal loop over the cases below
     - 71.51 dB
     - 70.63 dB

K2' and every other component are unchanged. You can repeat the sweep with ``python3 -m mudlin.design_delay``, which prints the corner timings, the check of the equivalent loop and the sweep table, and names the best design delay. It takes about 22 minutes on two cores.

Real delays
-----------

The DAC takes the new bit at the falling clock edge plus the retimer and driver delay, so its edge comes duty + t_dac/T periods after the decision. The K0 path sees that edge alone. Integrator 2's lag is added on the K1' path, and the lags of both integrators on the K2 path. The real loop is therefore not the ideal loop at any single delay. It has the same sampled pulse response, however, as the ideal loop run at the K2 path's delay

   tau = duty + (t_dac + lag1 + lag2) / T

with K0 raised by K1' lag1 / rc2, the lag taken in periods. At that delay every sample after the first matches, and the raise restores the first. When each lag is modelled as a first-order pole instead of a delay, the two pulse responses differ by at most 0.012 in the first sample (about 2) and by less than 0.001 in the later ones, at every timing below. The loop tests hold that check. The sweep runs ``mudlin.loopsim`` on this equivalent loop.

Each lag is the excess phase of the integrator's response at 4 MHz, divided by 2π times 4 MHz. The lags were measured at trim codes 0, 16 and 31 and input common modes of 0.5 and 0.7 V. At every corner the longest pair came at code 0 with 0.5 V and the shortest at code 31 with 0.7 V, and the sweep takes those two points.

.. list-table::
   :header-rows: 1

   * - Corner
     - Retimer and DAC driver delay (ns)
     - Integrator 1 lag (ns)
     - Integrator 2 lag (ns)
     - tau at 45% duty (T)
     - tau at 55% duty (T)
   * - tt, 1.2 V, 27 C
     - 0.567
     - 5.26 to 6.74
     - 4.29 to 4.53
     - 0.612 to 0.639
     - 0.712 to 0.739
   * - slow (ss, wcs passives, 1.08 V, -40 C)
     - 0.900
     - 1.05 to 7.66
     - 5.22 to 5.76
     - 0.565 to 0.679
     - 0.665 to 0.779
   * - fast (ff, bcs passives, 1.32 V, 85 C)
     - 0.406
     - 4.66 to 6.04
     - 3.49 to 3.70
     - 0.587 to 0.612
     - 0.687 to 0.712

The retimer and DAC driver delay is ``dac_delay_ns`` of the comparator bench (``signoff sim signoff/mudlin.toml comparator --corner C --samples 0``), which simulates the extracted comparator with the schematic retimer and DAC driver. The lags come from hand runs of a patched copy of the integrator bench deck that ``signoff sim signoff/mudlin.toml integrator --corner C --samples 0`` writes, with opamp1, network1 and trim_bank1 extracted and integrator 2 and the summer from their schematics. Its control section was replaced by an AC run from 1 to 8 MHz at each code and common mode. The patched deck is not part of the project.

.. list-table::
   :header-rows: 1

   * - Integrator 1 / integrator 2 lag (ns)
     - tt
     - slow
     - fast
   * - code 0, 0.5 V
     - 6.74 / 4.53
     - 7.66 / 5.76
     - 6.04 / 3.70
   * - code 0, 0.7 V
     - 6.58 / 4.51
     - 7.39 / 5.74
     - 5.93 / 3.69
   * - code 16, 0.5 V
     - 5.88 / 4.37
     - 6.78 / 5.41
     - 5.18 / 3.56
   * - code 16, 0.7 V
     - 5.71 / 4.36
     - 3.06 / 5.39
     - 5.10 / 3.55
   * - code 31, 0.5 V
     - 5.43 / 4.30
     - 6.30 / 5.24
     - 4.73 / 3.49
   * - code 31, 0.7 V
     - 5.26 / 4.29
     - 1.05 / 5.22
     - 4.66 / 3.49

These lags were measured with the opamp1 of 2.5 pF Miller capacitors, whose own gain crossed 0 dB at 47.0 MHz at tt, so 1.42 over 2π times its GBW gives 4.8 ns against the 5.9 ns measured at code 16. The repaired opamp1 (2.2 pF) shortens integrator 1's lag by 0.6 to 0.8 ns at the codes of the trim bench, to 5.23 ns at tt and code 16 (clean-clone CI of 1237c41), and the sweep below has not been repeated with the shorter lags. The model bench's worst SNDR, which uses the measured lags, is 71.72 dB at tt with the design delay kept at 0.64 T. The opamp1 bench at tt put integrator 1's loop crossover at 23.6 MHz at code 0, which corresponds to 6.75 ns, so the extracted integrator's noise gain is near 2.9. At code 31 its crossover of 43.8 MHz corresponded to 3.63 ns against the 5.26 ns measured here, and that difference is not explained. Integrator 2's lags agree roughly with opamp2's loop crossover at tt (32.5 to 36.7 MHz, which corresponds to 4.3 to 4.9 ns).

At slow with 0.7 V, codes 16 and 31 are the exception. There integrator 1's lag grows from 0.56 ns at 1 MHz to 1.91 ns at 8 MHz (code 31), while at every other point it moves by less than 0.4 ns over that range. The cause was not looked into. The code 31 point sets the worst case at every design delay up to 0.635 T.

Sweep
-----

Each design delay was judged by the worst SNDR over 576 cases. These are four tones (7, 21, 42 and 63 kHz at -6 dBFS, on odd coherent bins of a 65,536-cycle record taken after 1,024 cycles), the 18 timings of the table above (three corners, two operating points, three duties), RC scales of 0.98 and 1.02 for each integrator, and two seeds of the input noise. The noise is a normal sequence with one value a period and a sigma of (10 µV / 0.25 V) times the square root of the OSR, which is 3.2e-4 full scale. A check over 2^20 periods gave 10.05 µVrms in the band.

.. list-table::
   :header-rows: 1

   * - Design delay (T)
     - K0
     - K1'
     - Worst SNDR (dB)
     - Seed 7 / seed 8 (dB)
     - Worst case
   * - 0.56
     - 0.997
     - 2.060
     - 69.85
     - 69.85 / 69.96
     - slow, code 31, 0.7 V, 55%, 7 kHz
   * - 0.57
     - 1.017
     - 2.070
     - 70.02
     - 70.27 / 70.02
     - slow, code 31, 0.7 V, 55%, 21 kHz
   * - 0.58
     - 1.038
     - 2.080
     - 69.90
     - 69.90 / 70.15
     - slow, code 31, 0.7 V, 55%, 7 kHz
   * - 0.583 (typical)
     - 1.044
     - 2.083
     - 70.63
     - 70.63 / 70.79
     - slow, code 31, 0.7 V, 55%, 21 kHz
   * - 0.59
     - 1.059
     - 2.090
     - 70.76
     - 70.76 / 70.77
     - slow, code 31, 0.7 V, 55%, 21 kHz
   * - 0.60
     - 1.080
     - 2.100
     - 70.95
     - 70.95 / 70.97
     - slow, code 31, 0.7 V, 55%, 42 kHz
   * - 0.61
     - 1.101
     - 2.110
     - 71.08
     - 71.09 / 71.08
     - slow, code 31, 0.7 V, 55%, 7 kHz
   * - 0.615
     - 1.112
     - 2.115
     - 71.14
     - 71.50 / 71.14
     - slow, code 31, 0.7 V, 55%, 63 kHz
   * - 0.62
     - 1.122
     - 2.120
     - 71.11
     - 71.39 / 71.11
     - slow, code 31, 0.7 V, 55%, 21 kHz
   * - 0.625
     - 1.133
     - 2.125
     - 71.28
     - 71.59 / 71.28
     - slow, code 31, 0.7 V, 55%, 42 kHz
   * - 0.63
     - 1.143
     - 2.130
     - 71.31
     - 71.67 / 71.31
     - slow, code 31, 0.7 V, 55%, 42 kHz
   * - 0.635
     - 1.154
     - 2.135
     - 71.41
     - 71.41 / 71.66
     - slow, code 31, 0.7 V, 55%, 7 kHz
   * - 0.64 (chosen)
     - 1.165
     - 2.140
     - 71.51
     - 71.58 / 71.51
     - slow, code 0, 0.5 V, 55%, 42 kHz
   * - 0.645
     - 1.176
     - 2.145
     - 71.33
     - 71.33 / 71.34
     - fast, code 0, 0.5 V, 45%, 42 kHz
   * - 0.65
     - 1.186
     - 2.150
     - 71.44
     - 71.44 / 71.81
     - slow, code 31, 0.7 V, 45%, 63 kHz
   * - 0.655
     - 1.197
     - 2.155
     - 71.29
     - 71.29 / 71.45
     - fast, code 0, 0.5 V, 45%, 63 kHz
   * - 0.66
     - 1.208
     - 2.160
     - 70.96
     - 71.36 / 70.96
     - fast, code 31, 0.7 V, 45%, 63 kHz
   * - 0.67
     - 1.229
     - 2.170
     - 71.00
     - 71.00 / 71.36
     - fast, code 31, 0.7 V, 45%, 42 kHz
   * - 0.68
     - 1.251
     - 2.180
     - 71.05
     - 71.05 / 71.16
     - tt, code 31, 0.7 V, 45%, 42 kHz
   * - 0.69
     - 1.273
     - 2.190
     - 70.85
     - 70.95 / 70.85
     - tt, code 0, 0.5 V, 45%, 63 kHz
   * - 0.70
     - 1.295
     - 2.200
     - 70.53
     - 70.53 / 71.07
     - fast, code 31, 0.7 V, 45%, 63 kHz
   * - 0.71
     - 1.317
     - 2.210
     - 70.90
     - 70.94 / 70.90
     - fast, code 0, 0.5 V, 45%, 42 kHz
   * - 0.72
     - 1.339
     - 2.220
     - 70.51
     - 70.53 / 70.51
     - fast, code 0, 0.5 V, 45%, 42 kHz

The rows at 0.01 T steps come from the default run, and the rows at 0.615 to 0.655 T in between from ``python3 -m mudlin.design_delay --first 0.615 --last 0.655 --step 0.01``. Both use the same seeds, and the rows they share agree to the last digit.

Choice
------

The worst case rises from 69.9 dB at 0.56 T to 71.51 dB at 0.64 T and falls to 70.5 dB at 0.72 T. Below the peak the slow corner at code 31, 0.7 V and 55% duty limits it, and above the peak the short timings at fast and tt with 45% duty do. From 0.625 to 0.655 T the worst case stays within 0.23 dB, less than the two seeds differ at one design delay (up to 0.37 dB). 0.64 T is the best point and the middle of that plateau, so it was chosen. It gains 0.9 dB of worst-case SNDR over the typical 0.583 T.

These figures are for the ideal loop with the equivalent delays. The summer's pole with the comparator input (about 0.5 ns, 0.008 T on every path), the finite gain of the op-amps, the comparator offset and clipping are not in the sweep.
