Trim Monte Carlo
================

The trim procedure was run over 30 seeds at each corner on captures made by the model with that corner's block simulations (extracted core and comparator), through ``make trim-montecarlo``. Each seed draws its own noise sequences and stimulus phase. The true RC scale at code 16 is the target unity-gain frequency over the one that the integrator_ugf bench measures at code 16, and each picked code pair was simulated on the transistors (integrator 1 extracted, integrator 2 schematic). 3 sigma is taken as the absolute mean plus three standard deviations. The run used the procedure and model of commit 357e97a, with captures at codes 16 and 8 and then 24 and 31, and no seed was refused.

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
     - -0.01, 0.12, 0.38
     - -0.04, 0.36, 1.13
     - 12 15 (22), 13 15 (8)
     - +0.89 or -1.18, -0.19
   * - slow
     - 1.2862, 1.2241
     - -0.37, 0.10, 0.68
     - +0.32, 0.19, 0.89
     - 4 7 (19), 4 6 (9), 5 6 (1), 5 7 (1)
     - +0.53 or -1.91, -0.83 or +1.58
   * - fast
     - 0.8800, 0.8389
     - +0.26, 0.10, 0.57
     - -0.04, 0.47, 1.44
     - 23 26 (25), 23 25 (4), 23 27 (1)
     - +0.18, -0.35 / +1.31 / -1.96

Both estimates meet the 2% design target at 3 sigma at every corner, and every one of the 90 picked code pairs leaves both unity-gain frequencies within ±2%, against the ±4% of the trimmed rows. The worst residue comes from the code step, not from the estimate.

Earlier runs
------------

The procedure of commit 6faec71 took one gain and one lag for both op-amps, held each lag from one capture code to the other, and captured at codes 16 and 24 on both integrators. It put rc1 2.4 to 2.8% and rc2 2.3 to 2.7% low on average, with 3 sigma of 2.69 to 3.20% and 4.19 to 5.08%, and 9 of its 90 picked pairs left a trimmed unity-gain frequency outside ±4% (worst -5.02% at fast). The design notes give the cause. A run of commit ea99aea, which tied integrator 2's pole to integrator 1's, met the target too (rc1 at most 0.46% and rc2 at most 1.54% at 3 sigma), but left rc2 0.58% low at slow and 0.92% high at fast on average.
