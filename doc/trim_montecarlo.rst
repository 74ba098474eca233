Trim Monte Carlo
================

The trim procedure was run over 30 seeds at each corner on captures made by the model with that corner's block simulations (extracted core and comparator), through ``make trim-montecarlo``. Each seed draws its own noise sequences and stimulus phase. The true RC scale at code 16 is the target unity-gain frequency over the one that the integrator_ugf bench measures at code 16, and each picked code pair was simulated on the transistors (integrator 1 extracted, integrator 2 schematic). 3 sigma is taken as the absolute mean plus three standard deviations. The run used the procedure of commit 6faec71, and no seed was refused.

.. list-table::
   :header-rows: 1

   * - Corner
     - true rc1, rc2
     - rc1 mean, sigma, 3 sigma (%)
     - rc2 mean, sigma, 3 sigma (%)
     - codes picked (seeds)
     - trimmed error, integrator 1, 2 (%)
   * - tt
     - 1.0726, 1.0220
     - -2.38, 0.10, 2.69
     - -2.26, 0.64, 4.19
     - 14 16 (25), 14 17 (4), 14 15 (1)
     - -3.12, -2.15 / -4.03 / -0.19
   * - slow
     - 1.2862, 1.2241
     - -2.72, 0.16, 3.20
     - -2.34, 0.80, 4.73
     - 5 8 (18), 5 7 (9), 6 8 (3)
     - -1.91 or -4.17, -3.13 or -0.83
   * - fast
     - 0.8800, 0.8389
     - -2.75, 0.10, 3.06
     - -2.74, 0.78, 5.08
     - 25 27 (14), 25 28 (13), 25 29 (2), 25 26 (1)
     - -3.03, -1.96 / -3.51 / -5.02 / -0.35

Both estimates miss the 2% design target at 3 sigma at every corner. The bias of -2.3 to -2.8% is common to both integrators and all seeds, and is what the procedure's single gain and single lag for both op-amps leave when the integrators lag 5.8 and 4.4 ns and opamp2 has 53 dB against opamp1's 67 dB. The spread on rc2 adds 0.6 to 0.8% at one sigma. Nine of the 90 fits pick a code pair that leaves a unity-gain frequency outside ±4%: code 17 for integrator 2 at tt (4 seeds, -4.03%), code 6 for integrator 1 at slow (3 seeds, -4.17%) and code 29 for integrator 2 at fast (2 seeds, -5.02%). The CI rows use seeds 1 and 2 for the captures and pass at every corner, so they do not show this spread.
