Design notes
============

Each entry is a design failure met while building the circuit, with its cause and the fix.

Trim switches sized at the wrong virtual-ground level
-----------------------------------------------------

The transmission gates of the trim banks were first sized for a virtual ground of 0.66 V, the top of its range. At ss, -40 C and 1.08 V the gate is weakest in the middle of the range (0.52 to 0.56 V), where the NMOS and the PMOS are both close to off. A 1 µm by 1 µm gate measured 121 kΩ there against 23 kΩ at 0.66 V. The PMOS bulk is now tied to the virtual ground to remove its body effect, the PMOS is 1.9 times as wide as the NMOS, and both are sized for 0.38 ns of switch R times C over the whole range (hand runs of each bank at the slow corner).

Bias current moved with the supply
----------------------------------

The first constant-gm reference moved its output by 9.5% between 1.08 and 1.32 V. Longer devices barely helped, because the halo-implanted lv NMOS keeps a low output resistance even at L = 2 µm (about 4% per 0.1 V of drain voltage at 4 µm by 2 µm). A cascode on the NMOS pair, biased from a diode stacked on the reference diode, brought the supply sensitivity down to 2%.

Longer switches leaked more
---------------------------

An L = 0.18 µm NMOS in the transmission gate gave a lower on-resistance and more than twice the leakage of L = 0.13 µm, because the halo raises the threshold at the shortest length. The trim switches stay at 0.13 µm.

ngspice names
-------------

A two-argument ``max`` is predefined in this ngspice set-up, so ``max(vector)`` fails with an arity error, and the benches use ``vecmax``. A ``.param`` named ``ln`` collides with the logarithm and gives a formula error, so no parameter is named after a built-in function.
