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

opamp1 gain short of 60 dB
--------------------------

The first cut of opamp1 gave 57 to 59 dB. The lv devices have an Early voltage near 2 V even at L = 2.4 to 5 µm in moderate inversion, so each stage gave only about 30 dB, and a cascode does not fit at 1.08 V with a PMOS second stage. A cross-coupled PMOS pair of about 1/100 of the second-stage device now cancels about half of the first-stage output conductance. The current sink was lengthened to 4 µm and the common-mode sense resistors raised to 300 kΩ, which gave 66 dB at tt (opamp1 bench).

Flicker noise of the gain-boost pair
------------------------------------

The cross-coupled pair was first drawn at 0.75 µm by 0.5 µm and raised the input noise from 9.8 to 11.1 µVrms with its flicker noise. At 4.5 µm by 3 µm, with the same W/L, the total fell back to 9.6 µVrms (noise bench, tt).

Slow common-mode loop
---------------------

The first CMFB drove the whole first-stage loads and gave 49 degrees of margin, because the large load gates put a pole near the common-mode crossover. The loads are now split into a fixed long part and a small part driven by the CMFB, and the sense capacitors were raised to 200 fF, which gave 58 degrees at tt.

False DC gain from the injection run
------------------------------------

Taking the op-amp gain from the voltage-injection run gave 96 to 99 dB with a 1/f slope at low frequency, because the integrator has no DC feedback and the injected voltage drives the load through the output impedance while the input difference goes to zero. The gain is now taken from a separate run driven from the integrator input.

Phase unwrapped on the wrong branch
-----------------------------------

In the opamp2 bench the resonator closes a DC loop, so the unwrapped phase started on the wrong branch and gave -288 degrees. The margins are now taken from the wrapped phase, with 360 degrees subtracted where it is positive.

Comparator memory
-----------------

With the NAND SR latch loading the StrongARM outputs directly, a slow input ramp switched at -0.49 mV going up and +0.49 mV going down, so the previous decision favoured a change. A NAND PMOS with its drain at the held level presents another gate capacitance than one with its drain at VDD. Two inverters per side now sit between the latch and the SR latch, and the trip point moves by less than 0.011 mV with the direction (hand runs at tt).

DAC driver high and low resistance apart
----------------------------------------

A PMOS to NMOS width ratio of 2.4, taken from single-finger 1 µm devices, gave DAC path 1 a 25% difference between its high and low on-resistance at slow, because the four-finger NMOS is about 8% stronger per µm. A ratio of 2.6 keeps the difference within 17% at every corner.

Retimer and driver edge skew
----------------------------

Q rose in 284 ps and fell in 361 ps, because CK came one inverter after CKN and the slave gate's PMOS opened late. CK and CKN now both come from the buffered clock, CKN through an always-on pass gate, which gives 396 and 401 ps. The DAC pre-driver added 56 ps more, because its NMOS gate swings to VDD while its PMOS sees only VREFP. A PMOS of 4.4 times the NMOS width balances it at tt.

Measure windows in control mode
-------------------------------

``$&(expression)`` is not evaluated in the from and to arguments of a control-mode ``meas``, so the comparator bench computes its window limits into vectors first. Every measured vector is set to -1 before its measure, because a failed measure keeps the previous cycle's value.

Integrators railed at the start of the whole-modulator run
-----------------------------------------------------------

The operating point of the whole modulator put integrator 2 at -1.17 V differential, because only the comparator closes the integrators' DC loop. The loop took about 3 µs to recover, close to the 4 µs after which the mean is counted. The modulator bench now starts both integrators at their output common mode with ``.ic``.

Operating points of the op-amp benches
--------------------------------------

The opamp1 and noise benches drive the resonator inputs from a fixed source, so neither integrator had any DC feedback, and the gain from opamp1's input to opamp2's output was about 1e6. Every operating point fell back to a transient one, mostly at trim code 31. With opamp1's Miller capacitors cut, that fallback left a broken operating point, so the planted fault crashed the bench instead of giving a failing phase margin. A 1 GΩ servo across the capacitors gave a DC loop gain of only 0.02 and did not help, and nodesets helped only some cases. The benches now close each integrator at DC only, with 10 MΩ (integrator 1) or 20 MΩ (integrator 2) in series with 1e12 H, which is 6 TΩ at 1 Hz, the first point of every sweep. Every operating point now converges, the figures moved by less than 0.003 dB and 0.001 degrees at tt, slow and fast, and the planted fault gives -18 degrees at tt (opamp1 bench, hand runs of a patched copy).

Loop gain crossing 0 dB twice
-----------------------------

Once the opamp1 sweep ran to 10 GHz, the integrator's loop gain crossed 0 dB twice, upward near 1 kHz and downward at the crossover. Taking the last crossing of either direction worked only while the downward one came last, and a wrapped phase could hide a lag beyond 360 degrees. The bench now takes the last falling crossing and the unwrapped phase.

PSRR servo inside the measured band
-----------------------------------

The PSRR bench held its integrators at DC with 1 MΩ servos, which also put a pole near 20 kHz and changed the integrator by about 2% and 11 degrees at 100 kHz. A 1e12 H inductor in series keeps the DC hold and opens the servo at 100 kHz. The worst mismatch sample moved by 0.07 dB.

Timestep too small at the reference node
----------------------------------------

Whole-modulator runs stopped with a timestep too small at the reference node: at the fast corner with input common modes of 0.7 and 0.5 V, and in mismatch sample 4 at tt. The bench's 100 pF decoupling sat on the reference behind 2 Ω, a stiff 0.2 ns pole next to the DAC drivers' current steps. A 1 TΩ shunt on every node (``rshunt``) was tried first and let the 0.7 V run finish, but CI then stopped on the other two. With 1 Ω of ESR in series with each decoupling capacitor, all three runs finish with no shunt, and give the same means as before (-0.1635%, -0.164% and +0.028% FS, hand runs of the CI decks). The shunt is no longer in the bench.

Ideal bias currents in the op-amp benches
-----------------------------------------

The op-amp, PSRR and noise benches first fed each op-amp 10 µA from an ideal source, which hid the spread of the constant-gm reference (6.4 µA at slow, 14.6 µA at fast). With the real bias block in the benches, opamp1's GBW at slow fell from 58.6 to 41.0 MHz, its CMFB margin at fast from 56.1 to 55.1 degrees, and opamp2's GBW at slow to 39.5 MHz, below its 40 MHz target (hand runs of the opamp1 and opamp2 benches at tt, slow and fast). Every locked row is still met. The benches now use the bias block, and the opamp2 GBW shortfall is on the pending list.

Comparator offset from its wiring
---------------------------------

The first drawn comparators decided positive for every input up to 10 mV at tt in the extracted netlist, while the schematic decided 1 mV of either sign in equal times. Each input sits behind 24 kΩ and about 20 fF, so a kick from the rising clock edge decays over roughly one decision time and acts as an input step. The clock column and the tail strap coupled 0.1 fF more to INN than to INP, which gave about 8 mV of offset (fitted from the decision times at 10 and 30 mV). Clock columns that crossed the RSTB track but not the SETB track did the same on the latch nodes. In a hand run, 1 fF of clock coupling on SETB alone left the comparator without a decision at 30 mV. The input gates are now contacted under the NMOS row, and INP and INN run there on Metal3 between VSS shields, with equal lengths and stubs. The clock runs under the VSS rail and up both cell edges, and the tail strap covers both input gates. Every Metal2 column is also stretched to cross both tracks of each mirrored pair of nets. The residual offset is about 0.5 mV at tt and slow, estimated from the difference between the two signs' decision times (comparator_alone bench, hand runs).

Comparator decision time after extraction
-----------------------------------------

The drawn comparator carries 73 fF of wiring, of which 15 fF sits on each of SETB and RSTB and 9.5 fF on each of XP and XN. Most of it is in the Metal2 columns, which run the full height of the routing channel so that mirrored nets see the same tracks. At slow the decision for 1 mV takes 3.24 ns extracted against 1.50 ns for the schematic without wire estimates (comparator_alone bench), and 3.55 ns in the feedback chain bench. Both stay far inside the 20 ns limit and the 5 ns of the timing budget.
