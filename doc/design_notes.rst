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

Idle trim units leaked out of the virtual ground
------------------------------------------------

Idle trim plates were tied to VSS, so each idle NMOS switch sat at zero gate-source voltage with its drain on the virtual ground. At fast that leaked 0.5 to 0.63 µA per side, and the mismatch of the two banks' leakage gave up to 0.44 mV of input offset in 10 mismatch samples at code 0 (``trim_leakage`` bench, 0.25 mV is 0.1% FS). Idle plates are now tied to REF, a third of the DAC1 swing (0.33 V) from a divider of Rin units in network1, so every idle switch has a negative gate-source voltage. The same bench gave 6 nA per side and at most 0.009 mV of input offset. The divider draws 17 µA from the DAC driver, which moves the mean at +0.25 FS by about +0.07% FS.

Slow whole-modulator transient
------------------------------

The modulator bench took 444 s of analysis time at tt, with 186 time points a clock period and about 8 ms a point. Most points sit within 2.5 ns of the two clock edges, where the comparator regenerates and the DAC drivers switch, and the configuration's reltol of 1e-4 made those steps small. The 1 ns print step also capped every step between the edges. A transient at reltol 1e-3 with a 5 ns step cap took 218 s at tt in a hand run, with the same mean within 0.001% FS and peak swings 2% lower. In a clean-clone CI run these settings, with KLU and without the reference decoupling, stopped 2 of 23 modulator runs with a timestep too small at ``refp`` (slow with a 0.5 V common mode, and mismatch sample 6 at tt). The bench is back at the configuration's reltol, the 1 ns step and the decoupled reference of the last landed CI, so the run time is not improved yet.

Truncation limit of the whole-modulator transient
-------------------------------------------------

At the configuration's settings (reltol 1e-4, gear, and the 1 ns print step as the step cap) the modulator bench takes 180 time points a clock period at tt, with 4.1 Newton iterations a point, and one attempted point in five is rejected (``rusage all`` over the first 6 µs). The matrix holds 1852 equations, because every rppd unit adds a thermal node, and 9097 non-zeros. Loading the 244 PSP and 116 r3_cmc devices takes 84% of the analysis time, the factorization 9%, and the solve and the truncation check 2% each, so the run time follows the number of iterations. About 125 points a period fall within 2.5 ns after the two clock edges, at steps of 10 to 100 ps while the comparator, the retimer and the DAC drivers switch. The other 55 sit at the 1 ns cap. About 30 of those points fall during the two 0.5 ns clock edges themselves, where each of the clock source's four breakpoints a period restarts the step at 50 ps and first order. Everything outside the load, the factorization, the solve and the truncation check, output of the nine saved vectors included, takes 2.5% of the time, and the operating point converges by dynamic gmin stepping in about 1 s.

The steps at the edges are set by the truncation error of the small charges, those of the logic gates and of the extracted comparator's capacitors, which lie below chgtol (1e-14 C). Loosening only the larger charges (trtol 28 with chgtol 2.5e-15) still left 143 points a period. Loosening the small charges is also what stops runs. With trtol 200, chgtol 1e-13 or chgtol 1e-12, the tt run stopped with a timestep too small at ``refp`` within 6 µs, and trtol 28 with a 2 ns cap stopped the slow run at a 0.5 V common mode after 16 µs. Each stop came after steps of 0.1 to 0.2 ns in the first 1.3 ns after a rising clock edge, and Newton then failed at every shorter step down to 2.5e-21 s. ``refp`` is only the first free node that the convergence check reads, so the name does not locate the cause. At chgtol 1e-13, itl4 = 100 and KLU stopped at the same time, while 10 Ω of ESR on the decoupling or gmin = 1e-10 let that run finish. The 10 Ω ESR did not save the runs at trtol 200 or chgtol 1e-12, so it is no fix.

reltol 1e-3 gives as few points as trtol 70 (110 a period), but it also loosens the Newton check, and the integrator states left the reference run by millivolts within 2.6 µs. trtol 70 at reltol 1e-4 followed the reference bit for bit over the same 6 µs. KLU roughly halves the factorization, which saves 4% of the time, and a 5 ns cap alone saves 8% of the iterations, because points between the edges converge in fewer iterations.

The bench now sets trtol to 14, twice the default, and caps the step at 5 ns, with the configuration's reltol and the sparse solver. Its bitstream follows the reference bit for bit over all 316 periods at tt.

The two tt runs below ran side by side on the same machine, so their times compare. The reference is a direct ngspice rerun of the run folder that ``signoff sim signoff/mudlin.toml modulator --corner tt --samples 0`` wrote with the old bench, and the new bench ran through ``signoff sim signoff/mudlin.toml modulator --corner tt --at vcm=0.6 --samples 0``.

=====================  ==========  ===========  ===========  ==============  ========  =========  =========
tt                     analysis s  points       iterations   mean_error_pct  power_mw  swing1_mv  swing2_mv
=====================  ==========  ===========  ===========  ==============  ========  =========  =========
reltol 1e-4, 1 ns      646         57 691       238 188      -0.0563         0.98269   201.17     90.53
trtol 14, 5 ns         494         37 160       184 348      -0.0563         0.98267   201.18     90.58
=====================  ==========  ===========  ===========  ==============  ========  =========  =========

The run takes 0.77 of the reference's iterations and time, so the 331 to 447 s of analysis time in CI should come to about 255 to 345 s, which is within the 5-minute budget at tt only on a lightly loaded runner. trtol 28 took 0.65 of the reference, but it stopped the slow run and lowered both peak swings by 2%, because its trajectory left the reference's in the first microsecond.

The new setting finished the two cases that stopped in CI with the faster settings, and fast at 0.7 V and slow at 1.32 V, each through ``signoff sim`` at the named corner with ``--samples 0`` (mismatch sample 6 as a direct rerun of the tt deck with the kit's mismatch libraries and seed 6). The analysis times are from the same shared machine as the table above.

===============================  ==========  ==============  ========  =========  =========
run                              analysis s  mean_error_pct  power_mw  swing1_mv  swing2_mv
===============================  ==========  ==============  ========  =========  =========
slow, vcm 0.5 V                  487         -0.0113         0.65653   135.75     61.36
fast, vcm 0.7 V                  383         -0.1019         1.4535    358.75     214.88
slow, 1.32 V                     447         -0.0113         0.84695   141.67     63.11
tt, mismatch sample 6            427         -0.0361         0.97587   198.00     83.10
===============================  ==========  ==============  ========  =========  =========

The old settings were rerun on the same two decks as the first and last rows. Mismatch sample 6 kept its bitstream bit for bit, with the same mean, 0.02% more swing1 and 0.1% less swing2. At slow with a 0.5 V common mode the bitstreams split at 12.3 µs, the mean moved from -0.0089 to -0.0113% FS and swing1 by 0.03%, but swing2 fell by 3.0% (from 63.25 mV), because the old run's largest peak of integrator 2 came at 14.7 µs, after the split. Up to the split the peaks agree within 1%. A peak taken over a run that ends on another bitstream moves by a few percent, so you should compare swings only between runs whose bitstreams agree.

Vias off the 5 nm grid in the passive arrays
--------------------------------------------

The first GDS of network1 and trim_bank1 failed the offgrid rule for Via3 (272 and 72 places), because the rows of vias along a wire were spaced by an even division of its length. Every via and contact of these cells is now centred on the 5 nm grid, and both cells pass the kit's deck (``signoff run`` with drc on a configuration of the two cells).

Edge dummies of the unit MIM arrays
-----------------------------------

The ring of dummy units around the C1 and trim arrays has its TopMetal1 on the array's own output net, so that the output plate can leave the array over the ring. Each dummy's bottom plate is also tied to that net, through a row of TopVia1 on a Metal5 extension outside the ring, or through a short Metal4 stub for the spare unit of trim_bank1. LVS then drops every dummy as shorted (17 a side in network1, 23 in trim_bank1), so you must not add them to the subcircuits. Note that the extracted netlists keep them, with both plates on one net.

Fringe capacitance of the drawn units
-------------------------------------

The extraction adds 2.7 to 2.9 fF of wiring capacitance from the top plate to each unit's bottom plate, on top of the 156.2 fF of the cap_cmim model. C1 grows by 92 fF a side and every trim bit by about the same share, so the integrator 1 unity-gain frequency at code 16 falls from 1.947 to 1.914 MHz at tt (integrator bench, schematic against drawn). The code table follows the units, with a worst error of 1.91% drawn against 1.96% schematic. Bit 0 carries about 4 fF more than its share, because its plate line runs under the spare dummy and the bottom row of the ring.

Extracted trim banks slow the integrator bench
----------------------------------------------

With network1 and trim_bank1 extracted, the integrator bench took 5 min 11 s at tt against 32 s on the schematics. The extraction splits every switch into one device per finger (31 units give over 400 transistors a bank) and adds about 660 coupling capacitors. This is over the one-minute budget of a block bench and is not fixed yet.

Trim switches redrawn with a few tall fingers
---------------------------------------------

The switch gates of trim_bank1 are static, so their gate resistance does not matter, and each switch is now drawn with at most four fingers up to 96 µm tall. Every bit keeps the total width and length of its devices, so its on-resistance is unchanged. The extracted bank holds 34 transistors and 122 wiring capacitors instead of about 413 transistors and 660 capacitors. With network1 and trim_bank1 extracted, the integrator bench now takes 58 s at tt, against 5 min 11 s before and 32 s on the schematics. The unity-gain frequency of integrator 1 at code 16 is 1.915 MHz and the worst code-table error is 1.90% (integrator bench, tt). The trim_leakage bench at fast with 10 mismatch samples gave 6.5 to 7.1 nA per side and at most 0.0053 mV of input offset, against 4.4 nA and 0.0010 mV with the old fingers. The SUM side of the NMOS switches now carries more junction area and perimeter in the netlist, which is the likely cause.

===============================  ======  ======  ======  ======  ======
fingers x height (µm)            bit 4   bit 3   bit 2   bit 1   bit 0
===============================  ======  ======  ======  ======  ======
PMOS                             4 x 96  2 x 96  1 x 96  1 x 48  1 x 24
NMOS                             4 x 52  2 x 52  1 x 52  1 x 26  1 x 13
idle NMOS                        2 x 16  1 x 16  1 x 8   1 x 4   1 x 2
===============================  ======  ======  ======  ======  ======

The inverters stay at one finger. Note that the switches now stand 186 µm tall under the array, against 34 µm before, while the bank keeps its width of 110 µm, so it still abuts network1 at the array.

Tall PMOS fingers beyond the latch-up distance
----------------------------------------------

With the n-well tap only under the PMOS row, the kit's deck flagged LU.a in five places, because the tops of the 96 µm fingers lie more than 20 µm from the tap. Each PMOS now has a vertical ntap1 strip beside it over its full height, and the bank passes DRC and LVS again. The vertical strips stop 0.3 µm short of the horizontal tap and are joined to it on Metal1, because overlapping tap cells put their contacts too close together (Cnt.b, CntB.b2).

n-well on the virtual ground
----------------------------

The PMOS switches sit in an n-well tied to SUM. Its junction to the substrate is not in the C-only extraction, so neither its capacitance nor its leakage is simulated. The well is 1711 µm^2 with a perimeter of 243 µm in each bank (1248 µm^2 before the redraw).

Core placement
--------------

integrator1 places network1 at the origin, the N-side trim_bank1 at (204, 0) and the P-side one mirrored about the y axis at (-1.85, 0), so that their TopMetal1 plates abut into OUTP and OUTN inside one dummy ring. opamp1 is placed above the array, centred on it, with its position taken from its bounding box and its port labels. The leaves are wired with straight routes on Metal3 to Metal5, as follows.

.. list-table::
   :header-rows: 1

   * - net
     - route
   * - OUTP, OUTN
     - Metal4 from the op-amp column down to the dummy strip over the array, Via4 onto its Metal5
   * - SUMP, SUMN
     - the outer C1 stripe extended on Metal4 to the inverting input column, SUMN to the mirrored INP column on the right, so both routes have the same shape
   * - SUMP, SUMN to the banks
     - Metal5 from each bank's SUM trunk to the network1 riser, just below the array
   * - CM
     - Metal4 from the CMG column bottom across to the CMS column
   * - VDD, VSS
     - from the op-amp columns around the P bank on Metal4 and Metal5 to buses under both banks
   * - REF
     - Metal5 from network1 to a stub beside each bank's REF rail
   * - T0 to T4
     - Metal5 buses under both banks

integrator1 passes the kit's DRC deck (a throw-away analog configuration of integrator1 alone). LVS with the four cells fails in opamp1 only, because its stick layout has other device sizes than spice/opamp1.sp, and that schematic still holds its wire estimates and lacks the CMS and CMG ports. signoff compares integrator1 flat, so it reports the same opamp1 differences under XAMP. In the flat extraction the C1 bottom plates reach the gates of the input pair and the bulks of the trim PMOS on each side, and the 40 dummy units of each side are shorted, as expected.

Comparator offset from its wiring
---------------------------------

The first drawn comparators decided positive for every input up to 10 mV at tt in the extracted netlist, while the schematic decided 1 mV of either sign in equal times. Each input sits behind 24 kΩ and about 20 fF, so a kick from the rising clock edge decays over roughly one decision time and acts as an input step. The clock column and the tail strap coupled 0.1 fF more to INN than to INP, which gave about 8 mV of offset (fitted from the decision times at 10 and 30 mV). Clock columns that crossed the RSTB track but not the SETB track did the same on the latch nodes. In a hand run, 1 fF of clock coupling on SETB alone left the comparator without a decision at 30 mV. The input gates are now contacted under the NMOS row, and INP and INN run there on Metal3 between VSS shields, with equal lengths and stubs. The clock runs under the VSS rail and up both cell edges, and the tail strap covers both input gates. Every Metal2 column is also stretched to cross both tracks of each mirrored pair of nets. The residual offset is about 0.5 mV at tt and slow, estimated from the difference between the two signs' decision times (comparator_alone bench, hand runs).

Comparator decision time after extraction
-----------------------------------------

The drawn comparator carries 73 fF of wiring, of which 15 fF sits on each of SETB and RSTB and 9.5 fF on each of XP and XN. Most of it is in the Metal2 columns, which run the full height of the routing channel so that mirrored nets see the same tracks. At slow the decision for 1 mV takes 3.24 ns extracted against 1.50 ns for the schematic without wire estimates (comparator_alone bench), and 3.55 ns in the feedback chain bench. Both stay far inside the 20 ns limit and the 5 ns of the timing budget.

opamp1 gain at fast, 85 C and 1.08 V
------------------------------------

At ff, 85 C and 1.08 V with an input common mode of 0.7 V, opamp1 gave 55.8 dB against 62.2 dB at 0.5 V (opamp1 bench, ``--corner fast --at vdd=1.08``). The virtual ground sits at 0.66 V there, set by the input resistors, and the first-stage outputs sit one M7 source-gate voltage (0.48 V) below VDD, at 0.60 V. The input pair was left with 0.154 V across it against a saturation voltage of 0.149 V, and its output conductance rose to 57 µS. The cross-coupled pair cancels only 22 µS, so the first stage gave 26 instead of 53. The fixed loads M3 and M4 were close to the edge as well (0.09 V above saturation). Note that the lv NMOS gives a gm/gds of only 30 to 50 at any length from 0.5 to 8 µm (hand runs at tt, 1 µA per square), so the input pair's output conductance cannot be lengthened away and the drain headroom is what has to be restored.

Runs of a first repair on the schematic showed that each of these helps the gain at that point: the second stage at about 140 µA instead of 200 µA (M9 of 160 µm by 4 µm), which lowers the M7 source-gate voltage by about 50 mV and raises the second-stage gain, an input pair of 120 µm by 4 µm, whose higher gate voltage leaves more drain headroom than 192 µm by 2.4 µm at the same area, and wider fixed loads (80 µm by 6 µm) at a lower overdrive. With these and the slow CMFB path below, the gain was 64.6 dB at that point (trim code 0, the code 31 run did not finish) and 77.6 dB at slow, but the GBW at slow fell to 32.5 MHz, so the Miller capacitors must be resized.

Output common mode below VDD/2
-------------------------------

The output common mode sat 20 to 42 mV below VDD/2 at the locked corners, 82 mV below at ss, -40 C and 1.32 V, and 39 mV above at ff, 85 C and 1.08 V (opamp1 bench over the corners and the crossings). The CMFB pair has diode loads, so it must be unbalanced by the whole current mismatch between the tail half and the fixed loads, which reaches 3 to 7 µA with the input common mode through the tail's output conductance. That needs 25 to 40 mV at its input, and the loop gain does not reduce it because the mismatch enters ahead of it.

A slow second CMFB path was tried. A PMOS-input pair with an NMOS mirror compares the sensed common mode with VDD/2 and drives the gates of the fixed loads, whose gate capacitance integrates it. The error fell to between -0.6 and -4 mV at every corner and crossing. It also made the operating point hard to find: every analysis needed gmin stepping, and some runs fell back to a transient operating point that failed or ran for over 20 minutes (fast with 1.08 V, and slow with the second stage at 200 µA). This change is not in the netlist yet.

Second repair of the gain and the output common mode
----------------------------------------------------

A second repair was drawn and extracted but is not in the netlist. M7 and M8 went to 160 µm by 0.5 µm at about 140 µA (M9 of 160 µm by 4 µm), which lowers their source-gate voltage by about 70 mV, the input pair to 192 µm by 4 µm (768 µm², about 30 mV more gate-source voltage), the fixed loads to 96 µm by 6 µm at a lower overdrive, M11 and M12 to 3.5 µm by 3 µm, the nulling resistors to 2.4 kΩ and the sense capacitors to 1 pF. The fixed loads took their reference from one tail finger (XMBP) whose drain was held at the tail's voltage by a replica pair, one eighth of M1 and M2 with their gates on the two inputs, so that the loads followed the tail current over the input common mode and the supply. On the schematic this gave 62.1 dB at ff, 85 C and 1.08 V, output common-mode errors of -13 to +7 mV, 9.56 µVrms of noise at tt and 393 µA of supply current at tt, and the extracted core passed ``signoff run signoff/core.toml`` with a 59.0 degree core margin.

With it the opamp1 bench fell into a transient operating point at trim code 31 at tt with 1.08 V, at slow and at fast with the extracted core, and at fast on the schematic, where ngspice then stopped on NaN node voltages. A copy of the fast schematic deck with the replica pair taken out (XMBP's drain back on PB) found all four operating points by direct Newton in 10 s, against two transient fallbacks and 41 s with the pair. The pair stacks the load reference on the inputs, so during the Newton iterations the load current depends on the input common mode through XMBP whenever XMBP leaves saturation, and that loop is what the stepping cannot follow. Without the pair the output common mode was 81 mV below VDD/2 at fast, which is no repair of C7. The netlist and layout went back to the first design, which converges at every corner with the shunt of the entry on the extracted core's operating point. A repair must give the load reference its tracking without tying it to the inputs, for example from the tail node itself through a follower.

Before that, M11 and M12 at 4.5 µm by 3 µm with the wider M7 cancelled 101% of the first-stage output conductance at ss, -40 C and 1.32 V, so the first stage was bistable on its own (104.7 dB of gain there and transient operating points). The ratio is largest cold and at 1.32 V, where the input pair has the most drain voltage, so it must be checked there after any change to M7, M11 or the input pair.

Third repair of the gain and the output common mode
---------------------------------------------------

The third repair keeps the sizes of the second (M7 and M8 160 µm by 0.5 µm at about 140 µA, the input pair 192 µm by 4 µm, the fixed loads 96 µm by 6 µm, M11 and M12 3.5 µm by 3 µm, 2.4 kΩ nulling resistors, 1 pF sense capacitors). XMBP, one tail finger, now feeds the PB diode through a cascode XMRC (2 µm by 2 µm) whose gate is driven by a PMOS source follower XMRF from TAIL, biased with 2.5 µA by XMPF from PB. RT then sits 5 to 45 mV above TAIL at tt and follows it with a slope of about 0.7, and no gate of the reference sits on the inputs. The CMFB pair must absorb the mismatch ΔI between the tail half and the fixed loads, which costs 2ΔI/gm at its input. The runs give about 9 mV per µA, and a tail finger's output conductance of about 5 µS over the 0.5 V between PB and TAIL gave the 7 µA and the 81 mV of the untracked version.

Schematic results (opamp1 bench, ``signoff sim`` with a throw-away configuration of the schematics, both supply variants) are 62.0 dB of gain at ff, 85 C and 1.08 V, at least 65 MHz of GBW, at least 59.7 degrees of margin, at least 66 degrees of CMFB margin, and output common-mode errors of -25.3 mV (slow with 1.32 V, 0.5 V input) to +26.2 mV (fast with 1.08 V, 0.7 V input). The common-mode error is therefore still outside ±20 mV. About 15 mV of it is the input common mode, because the follower tracks TAIL with a slope below one, and about 15 mV is the supply, through the body effect of XMRF. The crossings, noise, PSRR and the extracted op-amp were not run on this version.

Failures met on the way, each at trim code 31 with a 0.7 V input common mode:

* An NMOS diode from a follower node into TAIL held RT within 8 mV of TAIL, but the operating point fell into a transient one at tt with 1.32 V, with and without its own PMOS bias branch. The diode's current also came out of the input pair and had to be given back by a smaller M5.
* XMPF with its gate on CMC loaded the CMFB gate, so the CMFB margin fell by 10 degrees to 53 degrees at fast.
* A 200 kΩ resistor feeding the follower converged, but its current moved with VDD and the error spread to 46 mV.
* XMRF in its own n-well on GR removed the supply term, but the operating point failed at fast with 1.32 V.
* The PMOS follower fed from a separate bias branch (XMBF, XMPD) failed at slow with 1.32 V. With XMPF on PB instead, every point of the opamp1 bench at tt, slow and fast converges with gmin stepping alone.

Common-mode margin and the tail current
---------------------------------------

With the tail raised from 80 to 120 µA, the CMFB phase margin fell from 48.5 to 38.9 degrees at fast, and halving the fast CMFB path lowered it further to 34.7 degrees (opamp1 bench, hand runs of the variants). The output common mode reaches the virtual grounds through the integrating capacitors, moves the tail node through the input pair, and the tail's output conductance (64 µS at 120 µA) feeds that back into the first-stage outputs with the sign of positive feedback. The margin depends on the ratio of that conductance to the CMFB transconductance. The sense capacitors help because the CMFB gate capacitance forms a lag with the sense resistors: 400 fF instead of 200 fF gave 6 degrees and 1 pF gave 9 degrees at fast.

Finger width moved the tail current
-----------------------------------

The first opamp1 layout drew the tail as fingers of 20 µm against the 10 µm finger of the bias diode, and the input pair, M7 and M9 with wider fingers than their schematics. The extracted op-amp's output common mode sat 111 mV above VDD/2 at fast against -13 mV on the schematic. Swapping devices one at a time in the schematic showed that the tail alone gave +129 mV, because the PSP model's current at a given gate voltage depends on the finger width, so the mirror ratio was no longer 8. Every device is now drawn with the finger width of its schematic, and the extracted figure is within a few millivolts of the schematic's.

Extracted margins of opamp1
---------------------------

With the layout's wiring, the common-mode margin fell from 55.1 to 51.9 degrees at fast and the differential margin to 55.4 degrees (opamp1 bench, extracted opamp1, network1 and trim_bank1). The sense capacitors went from 200 to 600 fF, which puts a lead against the lag of the CMFB gate, and the nulling resistors from 1 to 1.5 kΩ, which moves the left-half-plane zero near 65 MHz. Extracted, the margins are now 62.2 and 61.5 degrees at fast and 66.6 and 63.4 degrees at tt.

Operating point of the extracted core
-------------------------------------

With the extracted core, the op-amp bench's operating point failed gmin and source stepping at code 31 and an input common mode of 0.7 V (slow with 1.32 V), the noise bench's failed at fast with a singular matrix at a node of opamp1's sense chain, and the transient operating point that ngspice falls back on ran into a timestep too small or for over 10 minutes. The all-schematic netlist converges at every point. The opamp1 crossing run at ss, -40 C and 1.32 V met the same failure.

The cause is in the extraction. Magic gives the body of every rppd unit a net of its own, which touches only the body's wiring capacitors (20 such nets in opamp1, 86 in network1), and the simulated netlist ties each of them to ground through 1e15 Ω. Those nodes leave the circuit matrix almost singular. In a copy of the fast noise deck, 1 GΩ from each of those nets to VSS let the operating point converge in 7 s, and so did ngspice's ``rshunt`` option of 1e10 Ω on every node, in 1 s. The models configuration now runs every bench with ``rshunt=1e10``. On the extracted opamp1 at slow it moved the gain by 0.004 dB, the GBW by 0.003 MHz, both phase margins by less than 0.005 degrees and the output common mode by 0.1 mV (opamp1 bench with and without it, same layout). With it, the opamp1 bench converged at slow with 1.32 V and the noise bench at fast, which both failed before. The bodies' capacitance stays in the netlist on those nets.

Reference decoupling and the extracted core
-------------------------------------------

With network1 and trim_bank1 extracted, the modulator bench stopped twice with a timestep too small at ``refp``, at 8.7 and 9.3 µs, and a point took about three times as long. Removing the bench's 100 pF reference decoupling let a hand run finish, and KLU halved the time a point (3 µs runs, 88.8 s with the default solver against 49.6 s), because the extracted coupling capacitors fill the circuit matrix. The same settings still stopped 2 of 23 runs in CI on the schematic core, so they were taken out again (see the entry on the slow transient).

Core placement with an asymmetric op-amp
----------------------------------------

The integrator1 placement found opamp1's right INP column by mirroring its left INN column about the centre of the op-amp's bounding box. Once opamp1 had bias devices on its left side only, its columns no longer mirrored about that centre. The columns now keep mirrored places on both sides even where one side leaves a column unused, and the placement mirrors about the op-amp's own axis.

Crossing runs with the extracted core
-------------------------------------

``make crossings`` with all four drawn leaves extracted and the 1e10 Ω shunt measured the opamp1 bench at ss, -40 C and 1.32 V, which had stopped before. Two runs gave no figure. The modulator at ff, 85 C and 1.08 V with a 0.6 V common mode stopped with a timestep too small at ``refp`` after 2.82 µs, with the bench's trtol of 14 and its 5 ns step cap, while the 0.5 and 0.7 V runs finished with -0.099 and -0.157% FS. This is the failure that the entry on the truncation limit describes for looser settings, so trtol 14 does not remove it on the extracted core. The noise bench at ss with bcs passives, -40 C and 1.08 V failed gmin and source stepping and was stopped after 30 minutes in a transient operating point. Both were mended later, as the entries on Newton after the rising clock edge and on the noise operating point at slow describe. Note that these runs shared the machine with runs of the second opamp1 repair that hung in transient operating points, so their times are longer than on a quiet machine.

In the clean-clone CI run on the extracted core, three of the 15 modulator runs stopped in the same way within 2 µs (fast with a 0.5 V common mode, tt with 0.7 V, and mismatch sample 6 at tt), and the runs that finished took 890 to 1020 s of analysis time each with eight at once. The mean rows were then listed in ``signoff/pending``. The same CI run's noise bench at slow failed its operating point (gmin and source stepping, then a transient operating point that stopped with a timestep too small), so ``input_noise`` was listed there as well. The run ended SIGNOFF FAIL for ``signoff/mudlin.toml`` after 1963 s of its spec check, with ``signoff/core.toml`` and ``signoff/comparator.toml`` in SIGNOFF PASS.

After the third opamp1 repair, the current check and the reference without decoupling, ``make crossings`` gave a figure in all 29 runs and met every row. The modulator at ff, 85 C and 1.08 V gave -0.098% FS at a 0.6 V common mode and -0.092% FS worst of 0.5 and 0.7 V, each run taking 760 to 790 s of analysis time with five to seven runs on the machine.


Newton after the rising clock edge
----------------------------------

The modulator runs that stopped on the extracted core all stopped at a rising clock edge: tt with a 0.7 V common mode at 2.135 µs, mismatch sample 6 at 3.26 µs, both on the edge's first breakpoint, and fast with 0.5 V at 2.26019 µs, 0.19 ns into the edge. Each time Newton failed at every step length from the normal one down to 6.25e-21 s, which points at the convergence check, not at the circuit's dynamics. Direct reruns of the CI decks, cut short after the stop, gave the following.

==========================  =============  ============  ============
option added to the bench   tt, vcm 0.7 V  fast, 0.5 V   sample 6
==========================  =============  ============  ============
none                        stops          stops         stops
itl4 = 40                   stops
gmin = 1e-10                finishes       finishes      stops
abstol = 1e-10              finishes       finishes      finishes
==========================  =============  ============  ============

The bench now checks device currents to 0.1 nA (``abstol`` 1e-10 against the default 1 pA), which is 1e-4 of the 6 µA that the input resistors carry at +0.25 FS, the configuration's reltol. Over the full 20 µs at tt it gave the same bitstream and mean as the CI run without it (-0.0522% FS), 0.98340 mW against 0.98340 mW, and peak swings of 195.62 and 89.16 mV against 195.61 and 89.12 mV (direct rerun of the CI deck, 49 042 points, 513 s with eight runs on the machine). With it, the ff, 85 C, 1.08 V crossing at a 0.6 V common mode, which stopped at 2.82 µs before, finished with -0.1066% FS and 1.151 mW (``signoff sim`` of the crossing configuration with ``--at vcm=0.6``).

Noise operating point at slow
-----------------------------

With the extracted network1, the noise bench's operating point failed gmin and source stepping at slow and at ss with bcs passives, -40 C and 1.08 V (0.7 V common mode), and ngspice's transient operating point then stopped on NaN node voltages. Copies of the slow deck with opamp1's schematic and the extracted network1 failed, and with network1's schematic and the extracted opamp1 converged, so network1's 86 capacitor-only nets are the cause. Removing their capacitors, a 1 GΩ shunt instead of 10 GΩ, or 1000 Newton iterations instead of 100 (``itl1``) each let the operating point converge, and gmin = 1e-10 or more gmin and source steps did not. The integrator fixture now allows 1000 iterations, which changes no circuit: the noise is 8.741 µVrms at slow and 8.160 µVrms at the ss, bcs, -40 C, 1.08 V crossing (``signoff sim`` of the noise bench, the crossing through its configuration under build/crossings).

Charge tolerance with the current check loosened
------------------------------------------------

Since the stops at ``refp`` that the entry on the truncation limit ascribes to looser settings were lifted by the current check, chgtol 1e-13 was tried again with it. At tt it halved the points (24 290 against 49 042 for 20 µs) and took 0.56 of the iterations, with a mean of -0.0490% FS against -0.0522%. The first decision at 10 ns sees a zero input, so the two bitstreams split there, and the peak swings (188.7 and 85.3 mV) are not comparable. A least-squares fit of each integrator's change over a clock period to the two DAC bits of the period and both states gave the same coefficients within 0.1% for the DAC and cross terms, with 24 µV of residual against 15 µV. But the slow run at a 0.5 V common mode stopped at 1.449 µs, 2 ns after a rising edge while the comparator was regenerating, and with abstol 1e-9 as well five of the 15 CI decks stopped (slow at 0.5 and 0.7 V, fast at 0.7 V, tt and mismatch sample 3). With the comparator's schematic in place of its extraction, the slow deck ran past the stop, and KLU stopped it earlier (0.76 µs). The charge tolerance stays at its default, trtol at 14, and the whole-modulator transient stays over its 5-minute budget (``modulator_time`` in ``signoff/pending``). trtol 28 with the new current check took 0.84 of the iterations at tt, not enough alone to meet it.

Reference without decoupling
----------------------------

The current check of 0.1 nA was not enough on its own. Direct reruns of all 15 CI decks with it stopped two more at rising clock edges (slow with a 0.7 V common mode at 8.70 µs, mismatch sample 8 at 4.1975 µs). On the sample 8 deck, the comparator's schematic in place of its extraction let the run pass the stop, and so did the reference's 100 pF decoupling made 1 pF, while the trapezoidal method stopped at the same time. The specification gives the modulator a clean reference from the bench, so the bench now drives VREFP and VREFN through 2 Ω with no capacitor. With that and the current check, the five decks that had stopped (tt with 0.7 V, fast with 0.5 V, mismatch samples 6 and 8, slow with 0.7 V) all ran past their stops (direct reruns cut short after the stop). With chgtol 1e-13 added, four of five decks still stopped, so the charge tolerance stays at its default.

Third repair on the extracted core
----------------------------------

With the third repair drawn and extracted, ``signoff sim signoff/mudlin.toml opamp1 --samples 0`` gave the figures below, each the worst of codes 0 and 31 and input common modes 0.5 and 0.7 V. Every operating point converged without a transient fallback. The noise bench gave 9.56 µVrms at tt and 10.32 µVrms at fast, and ``opamp1_psrr`` 92.1 dB at tt.

==================  =======  =======  ==========  ================  =================
corner, supply      gain dB  GBW MHz  margin deg  CMFB margin deg   output CM mV
==================  =======  =======  ==========  ================  =================
tt, 1.2 V           66.7     68.2     62.5        65.6              -12.4
tt, 1.08 V          64.3     66.3     63.0        65.6              10.2
tt, 1.32 V          69.1     69.8     61.8        65.6              -17.9
slow, 1.08 V        68.0     60.7     72.9        68.4              -14.9
slow, 1.32 V        74.3     65.1     62.5        68.1              -25.3
fast, 1.32 V        66.1     80.8     57.3        63.2              9.1
fast, 1.08 V        62.0     77.5     58.2        63.3              26.2
==================  =======  =======  ==========  ================  =================

The slow corner's own supply is 1.08 V and the fast corner's 1.32 V, so those rows are also the corners' nominal runs.

Stops after the clock edges remain
----------------------------------

The clean-clone CI run of 82645db, with the third opamp1 repair, the current check and the reference without decoupling, still stopped five of its 15 modulator runs with a timestep too small at ``refp``: slow with a 0.5 V common mode at 5.95 µs, fast with 0.7 V at 18.1 µs, and mismatch samples 2, 7 and 8 at tt at 12.3, 14.1 and 3.135 µs. The ten that finished gave -0.077 to +0.170% FS and took 950 to 1150 s each with eight runs at once. Each of the settings that lifted one stop earlier (the current check, the reference without decoupling) only moved the trajectory, so a stop came at another edge of another deck. On the sample 8 deck, gmin = 1e-9, the schematic of opamp1 in place of its extraction and the schematic of the comparator each let the run pass 3.135 µs, which points at no single block. Newton fails at the first point after the edge's breakpoint and then at every shorter step, so the run cannot go on. The cause is not found, and ``bitstream_mean`` and ``bitstream_mean_mismatch`` are listed in ``signoff/pending`` again with the runs that stopped.

Newton failure after the rising clock edge
------------------------------------------

The five extracted-core decks that stopped in CI were rerun directly from their run folders, and each stopped at the same time as in CI. Mismatch sample 8, the shortest, stops at 3.135 µs and sample 2 at 12.3225 µs, both exactly on the breakpoint at the start of a rising clock edge, so Newton fails in the first step into the edge, while the circuit is still quiet. The last accepted point of sample 8 shows every logic net at a rail, the comparator in reset with its tail at 0.47 V, and 10.8 mV at the comparator input. The failure is a Newton iteration that does not settle, not a slow one: with 500 iterations a step (``itl4``) the deck stops at the same time. A copy of the deck with 796 inert behavioural sources, which changed the time points from 0.58 ns on, also stopped at 3.135 µs, so the stop is tied to that edge and not to the exact step sequence before it.

A conductance of 1 nS from nets to ground, switched on 10 fs after the breakpoint so that the state at the breakpoint is unchanged, let the step converge when it was placed on every net, on the comparator's nets (even on one of them, its tail) or on integrator 2's nets, and did not when it was placed on integrator 1's 548 nets. Such a small change deciding the outcome points at a discontinuity in a device evaluation that the Newton iterates bounce across, which cannot be located further without the simulator's iterates. Once that first solve fails, ngspice retries at an eighth of the step with the PSP and r3_cmc devices evaluated at the failed iterate, because its OSDI load has no predictor, so every retry fails down to 6.25e-21 s and the run is lost. The bench must keep the first solve from failing.

Three settings were run over the CI decks (direct reruns, core and comparator extracted, before the design delay moved to 0.63 T).

===========================================  ============================================  ==========================
setting of the modulator bench               decks that stopped                            decks not run
===========================================  ============================================  ==========================
none (trtol 14, 5 ns step cap)               5 of 15 (CI of 82645db and 4b9ea69)
rshunt 1e9, a 1 nS shunt on every node       1 of 6 (fast, 0.5 V, at 2.51 µs, which had    9, after the first stop
                                             finished without it)
gmin 1e-9                                    1 of 5 (sample 2 at 12.3225 µs, as without    10, after the first stop
                                             it)
trtol 7 with a 2 ns step cap                 0 of 15
===========================================  ============================================  ==========================

The bench now keeps ngspice's default truncation check and caps the step at 2 ns, which makes the steps into each edge shorter and leaves the configuration's reltol, the 20 µs run and the 256 counted bits as they were. At tt it gave -0.0522% FS, 0.8482 mW and peak swings of 195.9 and 87.5 mV, against -0.0522% FS and 0.848 mW with the old setting, and it took about 15% more analysis time (851 s against 745 s for the tt deck with the shunt, both with five to eight runs on the machine). The five decks that had stopped gave -0.0897 (fast, 0.7 V), -0.0345 (slow, 0.5 V), -0.1860, +0.0123 and +0.0892% FS (samples 2, 7 and 8). Note that these runs used the resistors of the 0.583 T design delay, and each change of the circuit moves every trajectory, so only a CI run of the present netlists shows whether any deck still stops. ``benches/rerun_stopped.py`` reruns every stopped deck of a signoff run with another step setting and prints its mean.

Integrator lag twice the GBW figure
-----------------------------------

The extracted integrators lag 5.8 ns (integrator 1) and 4.4 ns (integrator 2) at tt and code 16, measured from their phase at 4 MHz (``integrator_ugf`` bench), against 3.3 ns from the noise gain of 1.42 over 2 pi times opamp1's open-loop GBW of 68.2 MHz. The op-amp bench puts integrator 1's loop crossover at 23.6 MHz at code 0, which matches the measured lag, so the op-amp's input capacitance and its sense load halve the loop bandwidth. A model with a single pole at the open-loop GBW would have run the loop about 4 ns early. The model therefore puts each op-amp's pole where it gives its integrator the measured lag, and keeps the DC gain of the op-amp bench. The same lags moved the design delay from the 0.61 T first estimated to 0.64 T (see the design delay document).

Trim estimate and the code table
--------------------------------

The trim procedure's only handle on the delay against the RC scales is the known capacitance ratio between its two captures, at codes 16 and 24. The bank adds 0.02 of the nominal capacitance a code, but the fixed part is larger than 0.68 of it, because wiring and the op-amp's input sit in parallel with the fixed units. The integrators' unity-gain frequencies at the two codes stand 1.1512 to 1.1523 apart on integrator 1 and 1.1566 to 1.1569 on integrator 2 at tt, slow and fast (``integrator_ugf`` bench, extracted core), not 1.16. With the nominal table the procedure put rc1 4.8% and rc2 2.8% low even on model captures with ideal op-amps, no offset and no noise, and the delay at 0.467 T against 0.509 T. With fixed parts of 0.733 and 0.700, read from those ratios, the same captures gave -0.05% and +0.36% and 0.510 T. The procedure and its tests now use these tables.

On model captures with the extracted op-amps (the trim bench's captures, two seeds a corner), rc1 still comes out 2.3 to 2.8% low and rc2 1.8 to 4.0% low, and the codes picked from them leave the trimmed unity-gain frequencies 1.9 to 3.1% below target. The procedure fits one gain and one lag for both op-amps, while the extracted integrators lag 5.8 and 4.4 ns and opamp2 has only 53 dB of gain against opamp1's 67 dB, which is the likely cause. On loops whose op-amps match, a Monte Carlo over 30 seeds gave 3 sigma of at most 0.47% on rc1 and 1.5 to 2.5% on rc2. On the model with the extracted op-amps, ``make trim-montecarlo`` gave 2.7 to 3.2% on rc1 and 4.2 to 5.1% on rc2, and 9 of 90 fits left a trimmed unity-gain frequency outside ±4% (see the trim Monte Carlo document). Separate gains and lags for the two op-amps in the fit, or a higher opamp2 gain, are the next levers.

Trim bias from the lag's change with the code
---------------------------------------------

The common bias of -2.3 to -2.8% on both RC scales came from the integrators' lags, not from the op-amps' unequal gains. Fits of the same tt model captures (extracted core, seeds 1 to 5) were run with parts of the op-amp model given. With every op-amp figure given, rc1 and rc2 came out within 0.4% of the truth. With integrator 1's lag held from code 16 to code 24, as the procedure did, the bias came back, and with the lag allowed to follow the code it went away, even with one gain and one lag for both op-amps. The extracted integrator 1 lags 5.79 ns at code 16 and 5.52 ns at code 24 (tt), because the op-amp's input and wiring capacitance divide its feedback less as the capacitor grows. The fit saw that change as part of the capacitance step between the captures, which is its only handle on the delay against the RC scales.

The fit now lets each integrator's lag follow 1 + P/C, with P of 0.62 and 0.11 of the code-16 capacitance read from the lags at codes 16 and 24 at tt, slow and fast, and it ties opamp2's inverse gain (4.75 times) and integrator 2's lag (0.76 times) to opamp1's and integrator 1's. Refitting the 90 captures of the earlier Monte Carlo gave rc1 within -0.38 to +0.13% on average with 0.10 to 0.15% of sigma, and rc2 within -0.19 to -0.04% with 0.73 to 1.04%. The spread on rc2 was still above the 2% design target at 3 sigma, because the captures changed both capacitors by the same step and the delay trades against rc2. Moving integrator 2 from code 8 to code 31 between the captures, with integrator 1 still at 16 and 24, brought rc2's sigma from 0.75% to 0.27 to 0.39% on the Python loop with the extracted op-amps' figures (12 seeds a corner), without a refused fit at the slow and fast RC scales. With integrator 2's pole tied to integrator 1's at 0.70, the model Monte Carlo then left rc2 0.58% low at slow and 0.92% high at fast on average, where the true ratio is 0.79 and 0.64, so the fit now takes both poles. ``make trim-montecarlo`` at commit 357e97a gave at most 0.68% on rc1 and 1.44% on rc2 at 3 sigma, and every picked code pair within ±2% (see the trim Monte Carlo document).

The crossed-bits fault of trim_bank1 (gate lines of bits 0 and 2 swapped) went uncaught with the new procedure. The codes that it picks from the CI captures, 13, 5 and 23 for integrator 1 at tt, slow and fast, set both bits, and then the swap changes nothing. A trim bench run on a patched copy gave -1.18, -1.91 and +0.18%, all within the limit. That fault then stood as a listed miss, and a second slip of the same bank is caught: the floor plan gives bit 2's column to bit 1, so bit 1 switches six units and bit 2 none, which put integrator 1 at +7.47% at tt and +11.41% at slow (patched copy, trim bench).

Model integrators slower than the transistors
---------------------------------------------

The model took each integrator's measured unity-gain frequency as the rate of its RC and then put the op-amp's pole below it, so the pole slowed the model's integrator a second time. Its unity-gain frequency fell 7.6 to 8.8% below the transistors' on integrator 1 and 2.6% on integrator 2, and its lag at 4 MHz 9% short, at tt, slow and fast (``integrator_ugf`` bench figures put through the model's integrator equations). The trim rows did not see it, because the procedure found the same rate that the model had been given and the codes brought that rate, the measured frequency, to target. The SNDR runs did, because their integrators ran that much slow. The model now sets each integrator's op-amp-free frequency and pole so that its integrator shows exactly the measured unity-gain frequency and lag (``mudlin/integrator.py``), and the trim procedure fits the RC scales that the unity gain shows, op-amps included, which are what the trimmed rows measure. The poles are then 9 to 12% slower than the measured lags, and the fit's pole table was read again from them.

With the integrators at their measured speed and the codes picked on the unity-gain RC scales, the model bench gave 72.69, 71.97 and 71.90 dB at tt, slow and fast (commit 357e97a), against 71.54, 71.74 and 71.19 dB before.

Merged fingers for the whole-modulator runs
-------------------------------------------

Magic makes every finger a device, so the extracted opamp1 carries 121 PSP instances against 24 in its schematic, and device evaluation is most of a whole-modulator run. Commit 26d0355 gave the models configuration its own netlists of opamp1, trim_bank1 and the comparator, made from signoff's extraction by dropping the devices whose four terminals share one net and merging fingers that share model, length, gate, bulk and the pair of source and drain nets into one device with the summed width, areas and perimeters and ng set to the count, every wiring capacitor kept. The tally fell from 121 to 24 devices on opamp1 (4 dummies), from 34 to 25 on trim_bank1 and from 34 to 27 on the comparator (2 dummies), and a modulator deck from 373 to 251 PSP instances.

On the merged opamp1 the opamp1 bench at tt gave 66.68 dB, 70.4 MHz, 62.0 degrees and 67.4 degrees of CMFB margin, against 66.68 dB, 68.2 MHz, 62.5 and 65.6 degrees finger by finger, and the noise bench 9.56 µVrms on both. The fifteen modulator decks took 403 to 455 s of analysis with six at once (``signoff sim signoff/mudlin.toml modulator -j 6``), against 431 to 509 s with eight at once finger by finger in the clean-clone CI of a9c1b71, so the gain was about 10%. One deck stopped: fast with a 0.7 V common mode, with a timestep too small at 0.635 µs, in the first step after a rising clock edge. Any one of the three cells put back finger by finger let that deck run past the stop, as every change to the trajectory has done before. The finger-by-finger netlists finished all fifteen decks in two clean-clone CI runs, so the merge was taken back (commit 63df2f7) and CI time is cut elsewhere. Its tally stands as the record of the attempt.

Planted faults in the clean-clone CI
------------------------------------

The clean-clone CI of a9c1b71 failed its faults check twice. The trim fault's ``make layout`` died because both faults' builds ran at once and the PDK's PCell loader writes and deletes fixed file names in the temporary folder, so one build deleted the other's file. The layout script now gives the loader a temporary folder of its own, and two builds started together both finished (hand run). The Miller-cap fault's opamp1 bench at slow failed gmin and source stepping on the patched, extracted op-amp, fell into a transient operating point and ran past the 30-minute time-out, which voids the row at every corner, although tt and fast gave failing margins. That case was listed in ``signoff/pending``.

The opamp1 bench's direct Newton solve did not converge at slow even on the sound op-amp. With only the fixture's six nodesets, the bias block and both op-amps cycled for all 1000 iterations (the bias block's kick node swung between 0.78 and 1.47 V against a solution of 7 mV), and dynamic gmin stepping then found the point by a narrow path that the patched netlist, whose devices and nodes are numbered differently, missed. About 5% of cold solves failed under small shifts of supply and temperature, and the bench makes 24 solves a run. Nodesets on the bias block's and both op-amps' inner nets, written in vdd and vcm and within about 0.1 V of the solution at every corner and supply, now let every solve converge directly, and the transient operating point is switched off, because it cannot settle the servo inductors and only ran into the time-out. The sound op-amp's figures are unchanged at tt, slow and fast at both supplies, and the patched op-amp gives phase margins of -31.4, -28.6 and -33.5 degrees from the CI's run folders, in 6 to 21 s each. The opamp2 bench took every one of its solves through gmin stepping too, and the PSRR and noise benches some, so the nodesets now sit in the integrator fixture that all of them include. The 58 figures of the opamp1, opamp2, PSRR and noise benches over every corner, supply and sample came out within 1.4e-5 of the CI of 1c723b0, and the four benches ran in 31 s.

Integrator peaks at a DC input
------------------------------

A DC bitstream mean agrees whatever the loop's dynamics (design review L3), so the agreement bench also compares both integrators' peaks. At +0.25 FS DC the loop runs a limit cycle, and its peaks over the 128 counted cycles jump with tiny changes of the input. On the model at slow, peaks over inputs 0.249 to 0.251 FS in 0.0001 FS steps lay between 262 and 291 mV on integrator 1 and 131 and 145 mV on integrator 2, except at exactly 0.25 FS, where the loop locked into a cycle with 312 and 152 mV. The transistors' means sit about 0.05% FS from the model's, so a single model run at 0.25 FS is not the transistors' pattern. The first hand runs compared single runs and put the model's peaks -4.4 to -6.7% (tt) and +5.8 to +9.3% (slow) from the transistors' for that reason.

The bench therefore runs the model at 21 inputs within ±0.1% FS of 0.25 and asks whether each transistor peak lies within the band of the model's peaks. In the agreement tests, a stand-in for the transistors (the sound model at 0.2495 FS) lies inside the sound model's band, and outside the band of models with integrator 1's RC 10% high or low, integrator 2's 10% high, or both 10% high or low. A model with integrator 2's RC 10% low is not told apart, because at a DC input integrator 2's peak is held by the comparator loop and moves by only a few percent with rc2, while its band spans -9 to +10%. That case stays in the tests as a listed miss. The transient runs 64 cycles of start-up and 128 counted cycles, 12 µs against the modulator bench's 20 µs, because the transistors' peaks in the first 2 µs still carry the start-up.

N-well of the trim switches
---------------------------

The PMOS switches of trim_bank1 have their bulk on the virtual ground, and the drawn bank's well on SUM covers 1711 µm^2 with 243 µm of perimeter (NWell merged in the built GDS). The capacitance-only extraction does not see its junction to the substrate. The kit has no model of a plain n-well on the substrate, so the estimate uses the outer junction of its isolbox (ddnwpsub in the kit's diode library, at zero spacing), whose corner sections carry no spread for it. With the virtual ground at 0.58 V (0.50 to 0.66 V over the input common mode) it gives 181 fF a side at tt, 163 fF at slow and 182 fF at fast, and 0.013 pA of leakage at 27 C and 31 pA at 85 C.

The subcircuit trim_well1 holds the estimate, and one instance sits on each virtual ground in integrator1, in the op-amp benches' integrator fixture and in the core bench. The extra capacitance lowers opamp1's loop crossover by 2 to 3%, so its phase margin at fast rose from 57.3 to 58.0 degrees and the core's from 57.2 to 57.9 degrees. The CMFB margin moved by less than 0.1 degree, and the DC gain and GBW did not change (opamp1 and core benches at tt, slow and fast, hand runs at commit d3dcd58 with the well added). Even if one side's whole leakage were differential, it would be 0.31 µV at the input (1.2e-4% FS), about 200 times below the idle trim switches' leakage. The configuration's rshunt of 1e10 Ω already draws about 58 pA from each virtual ground, so the benches can't resolve the well's leakage. The whole modulator at slow with the well gave -0.0509 and -0.0568% FS at 0.5 and 0.7 V (hand run of the modulator bench at 5d83426's netlists), against -0.0489 and -0.0548% FS without it.

Bias start-up and the supply ramp
---------------------------------

The bias bench ramped VDD in 10 µs only, and at tt and fast the currents settled before VDD reached 90%, so the row printed 0. The ramp is now a parameter of the bench, and the row runs at 100 ns, the worst ramp found: 1.68 µs at slow, 1.04 µs at tt and 0.87 µs at fast (hand runs at commit 0e94c15). A 1 ms ramp gives 0 at every corner, and the crossing table holds it as bias_ramp_1m.

CI time with the agreement bench
--------------------------------

The agreement bench adds three whole-modulator transients, and signoff starts them last, after the fifteen modulator decks, because their row comes last. Two levers keep CI within 30 minutes without touching the modulator bench's step settings. The agreement transient is 12 µs against the modulator bench's 20 µs (281 s alone at slow). The comparator bench, which every trim, model and agreement bench runs first and which set the trim bench's critical path, capped its step at a fixed 10 ps over 510 ns. It now caps the step at 50 ps and lets the truncation check shorten it at the edges. It runs four times faster (12 s against 49 s at slow), and every delay agrees within 15 ps (1%) at tt and slow. Merged fingers, the lever that design review D6 names, were tried and taken back (see above).

Crossed-bits fault caught again
-------------------------------

With the trim switches' n-well on the virtual grounds, the procedure's estimate of rc1 at slow moved to 1.2797 and its pick for integrator 1 from code 5 to code 4 (clean-clone CI of 0dc25d0), which left the slow row at +0.53% against -1.91% before. Code 4 sets bit 2 alone, so the crossed gate lines of bits 0 and 2 turn it into code 1 and put integrator 1 at +8.43% at slow, outside the limit. The faults check of that CI caught it and failed only on the pending row that still listed it as a miss, and the row is removed. The catch rests on the code that the procedure picks: at tt and fast the picks (13 and 23) set both bits and the slip still changes nothing there (-1.19 and +0.18% in that run).

Model against transistors at a DC input, from CI
------------------------------------------------

The agreement bench in the clean-clone CI of 0dc25d0 gave mean agreements of +0.0026, -0.0234 and +0.0081% FS at tt, slow and fast. Both transistor peaks lay inside the model's band at slow and fast, and integrator 2's at tt, but integrator 1's peak at tt, 314.1 mV, lay 6.0% below the band's median of 334.1 mV, outside the band of -3.8 to +2.6%.

Integrator 1's peak on the model moves in proportion to its unity-gain frequency (±5% gave 313 and 341 mV at tt), so a 6% gap could be an RC error. It reads otherwise. A copy of the model's testbench that writes both states every 100 ps (a scratch run, not kept) was run on the three parameter files of that CI, and the states were set against the transistors' over the 128 counted cycles. The time means agree: integrator 1 105.8 against 105.1 mV at tt, 106.7 against 106.4 at slow and 105.2 against 104.2 at fast (the transistors' differential output has the opposite sign), and integrator 2 within 0.2 mV at slow and fast and 6.5 mV at tt. These means are set by the loop's coefficients. The peak-to-peak swings differ both ways: the transistors' integrator 1 swings 5% less than the model's at tt, 18% more at slow and 6% more at fast. An RC error would move the swing the same way at every corner. The shape of the limit cycle at a DC input, with the peaks it leaves, depends on the pattern that the loop locks into, and the band over 21 nearby inputs does not hold every pattern. The tt case stays in ``signoff/pending`` as a design target (agreement_peaks_tt).

Model bench time
----------------

The model bench ran in 217 s of CPU and 90 s of wall time at slow, alone on the machine with its three block runs at once (``benches/model_bench.py`` rerun by hand on the slow header and netlist of the clean-clone CI of 0dc25d0). That is within the plan's 8 minutes of one thread at one corner, and under the 5 minutes that signoff/pending held it to, against 5 min 1 s at commit cff33f5. Its comparator bench, which it runs first, is four times faster since the step change above, and gave the same 71.978 dB. The model_bench_time row is removed.

CI time and CPU tally with every bench
--------------------------------------

A clean clone of 67346e4, with ../shared beside it and an empty HOME, ran ``.ci/run`` green in 1530 s of wall time on 8 cores. The run's CPU tally was 171 min 17 s of user time and 43 s of system time. The fifteen modulator decks took 462 to 569 s of analysis each, eight at once beside the tests, the three agreement transients 289 to 310 s, the spec check 1329 s and the faults check 151 s, and the pytest tests (140 passed, one listed miss) ran beside the sign-off in 211 s. Before the agreement bench, the clean-clone CI of 209bf4b took 1356 s and 159 CPU-minutes, so the three agreement transients and the agreement bench's 21 model runs a corner added 174 s of wall time and 13 CPU-minutes after the comparator bench's step change. The plan's estimate was about 150 CPU-minutes at 5 minutes a transient. Every figure came out as in the clean-clone run of 0dc25d0, whose decks took 541 to 605 s and whose wall time came to about 1650 s.

A clean clone of 3b0bd3e, the final tree of that change, ran green in 1786 s with a tally of 199 min 8 s of user time and 51 s of system time, and gave every figure and verdict of the run of 67346e4. Its modulator decks took 580 to 654 s and its agreement transients 333 to 370 s, 14 to 25% longer for the same netlists, and the pytest tests took 281 s against 211 s. The same work has now taken 1530 to 1786 s in clean clones, so CI is within its 30 minutes with a margin of minutes only, and the whole-modulator transient remains the lever (modulator_time in the pending list).

opamp1 GBW with slow devices when warm
--------------------------------------

The opamp1 bench read the open-loop gain as v(out)/v(sum) with the input driven and integrator 1 closed. C1 then carries current from the driven summing node straight into the output, and the ratio counts it as op-amp gain, so the bench printed 60.7 MHz at slow where the op-amp's own gain crossed 0 dB at 41.6 MHz, and it ran slow devices only at -40 C. The bench now takes the differential return ratio at the input gates (voltage and current injection) and divides it by the feedback factor v(sum)/v(out), read in the same deck with a current driven into the outputs and the input quiet. At 1 Hz this gives the same DC gain as before. Two rows hold the GBW at 27 and 85 C at every corner, and at 1.08 and 1.32 V as well. They missed at first: 37.63 MHz at slow with 85 C and 1.08 V, 38.83 MHz at 27 C and 39.92 MHz at 85 C and 1.32 V (extracted core, code 0).

At code 0 the idle trim units load each output with about 5 pF, which puts the second pole onto the nulling resistor's zero near 30 MHz. The gain then falls at 20 dB a decade to its unity crossing, and |A| f at 2 MHz, which is gm of M1 over Cc, gave 36.6 MHz at slow, the same at -40 and 85 C. The constant-gm bias holds gm of M1 over temperature, but with slow devices and wcs passives gm falls and Cc grows by 10%. The attempts, on the schematic at slow with 85 C against the phase margin at fast with -40 C and 1.32 V, where the margin is least:

====================================================  ===========  ======================  ==============================
change                                                GBW (MHz)    phase margin change     output common mode, worst
====================================================  ===========  ======================  ==============================
none                                                  39.5         59.7 deg                26.2 mV
tail current 9/8, loads to match                      42.4         -5.2 deg                29.2 mV
input pair 240 µm wide                                42.2         -4.5 deg                28.9 mV
Miller capacitors 2.3 pF                              40.0         -3.7 deg                26.2 mV
nulling resistors 3.0 kΩ                              48.6         -21.6 deg               26.2 mV
second stage at 1.25 times the current                48.3         -9.9 deg                26.2 mV
2.2 pF, second stage at 1.75 times, 1.6 kΩ            44.0         +4.5 deg                26.2 mV
====================================================  ===========  ======================  ==============================

The tail and the input pair raise gm of M1, but both move the output common mode by more than a tenth of the listed miss (opamp1_output_cm), so they were left out. A larger second stage alone or a larger nulling resistor lifts the gain above the zero and puts the loop crossover where the resistor's own pole with the first-stage node takes the phase. Lower Cc raises gm over C, and a second stage with 1.75 times the current, with the nulling resistor cut to 1.6 kΩ, moves both poles clear of the crossover. M7 and M9 keep their finger widths (M9 drawn as two rows of 7 fingers). With 20 µm fingers on M7 the output common mode moved to -31.5 mV, and with 35 µm fingers on M9 the current changed.

Extracted, in the clean-clone CI of dcf0f8d, the GBW is 42.39 MHz worst (slow, 85 C, 1.08 V), 44.95 MHz at the slow corner, and |A| f at 2 MHz is 41.25 MHz there. The phase margin is 58.09 deg at fast (57.85 deg at 1.08 V, 61.45 deg at -40 C and 1.32 V in a hand run), the common-mode margin 59.60 deg, the gain 62.38 dB at fast with 1.08 V and the core's margin 57.89 deg. The output common mode, the noise and the PSRR did not move. Power at tt rose from 0.849 to 1.099 mW, because each second-stage branch now carries about 240 µA. The extracted opamp1 has 157 transistor instances against 121, and the fifteen modulator decks took 553 to 709 s against 462 to 654 s.

Integrator 1 lags 0.6 to 0.8 ns less than before (5.23 ns at tt and code 16 against 5.87 ns), so the model's worst SNDR moved from slow (71.98 dB) to tt at 45% duty (71.72 dB). The slow trim pick moved from code 4 to code 5, which sets bits 0 and 2 together, so the crossed-bits fault was missed again and went back into ``signoff/pending``, until the substrate ties of the entry below moved the tt pick.

With this op-amp the CI of dcf0f8d stopped two transients with a timestep too small at a rising clock edge: the fast modulator deck at a 0.5 V common mode at 18.51 µs (refp) and the slow agreement transient at 9.76 µs (the n-well estimate on integrator 1's virtual ground). The same decks with KLU as the linear solver, and nothing else changed, all finished, fifteen modulator decks in 614 to 661 s and three agreement transients in 379 to 402 s with eight at once (``signoff sim`` of both benches on the working tree), with the same mean at tt (-0.0547% FS). Both decks now solve with KLU. It gives no time here, and the cause of the failed Newton solve (design review D1) is still not found.

The clean-clone CIs of 1237c41 and 5c5be85 ran green with every figure the same, in 1668 and 1785 s of wall time and 190 and 204 CPU-minutes, against 172 and 200 for the two runs of the tree before the repair. The fifteen modulator decks took 515 to 652 s and 586 to 718 s, and the three agreement transients 331 to 360 s and 339 to 354 s. The 18 new opamp1 runs take about 2.3 CPU-minutes, and the rest of the rise comes from the larger extracted opamp1 in every whole-modulator deck.

Tall NMOS fingers beyond the latch-up distance
----------------------------------------------

The transmission-gate NMOS of trim_bank1 stand 52 µm tall (26 µm at bit 1) with the substrate tap only below them, so the upper parts of bits 1 to 4 lay up to 54 µm from a tie, against the 20 µm of the kit's rule LU.b: four places in each bank, eight in integrator1. The sign-off's DRC passed the bank, because the kit's main deck flags an N+ shape only when no part of it comes within 20 µm of a tie, and its other deck has no LU.b. A check of each part of the N+ active found them.

Each NMOS now has a vertical ptap1 strip beside it over its full height, as each PMOS has its ntap1, joined to the horizontal tap on Metal1. The strip stops 0.4 µm short of the horizontal tap: at 0.3 µm the pSD between the two was narrower than pSD.b allows. The bank keeps its area, and passes DRC and LVS in core.toml. ``tests/test_latchup.py`` measures every part of the N+ active of every drawn cell against 20 µm, and stands in for the rule in the sign-off (``latchup_each_part`` in ``signoff/pending``). In the extracted bank the strips add 4.3 fF from SUM to VSS (12.1 to 16.4 fF, C-only extraction of core.toml).

Those 4.3 fF moved the opamp1 figures by at most 0.015 degrees and 0.005 MHz, and the trim procedure's pick for integrator 1 at tt from code 13 to code 12, which put the row at +1.46% against -0.64% (clean-clone CI of d1f3de5). Code 12 sets bits 2 and 3 and not bit 0, so the crossed gate lines of bits 0 and 2 turn it into code 9, and the faults check of that CI caught the crossed-bits fault with integrator 1 at +8.13% at tt. Its pending row is removed. The catch still rests on the pick: slow and fast keep codes 5 and 23, which set both bits. The model's worst SNDR moved from tt (71.72 dB at 45% duty) to fast (72.16 dB at 50% duty), and tt gave 72.72 dB. The crossing runs (crossings document, at 66c8e76), the trim Monte Carlo (at 357e97a) and the design-delay runs were not made again with the ties.

CI time on slower cores
-----------------------

The first clean-clone CI of the substrate ties ran on eight 2.0 GHz Xeon cores and failed after 61 min 46 s and 412 CPU-minutes. signoff stopped the tt deck, the tt deck at a 0.5 V common mode and seven of the eight mismatch samples at the modulator bench's 20-minute time-out. The decks that finished took 1137 and 1186 s of analysis, against 586 to 718 s for the same kind of deck in the clean-clone CI of 5c5be85, and the pytest tests took 568 s against 281 s. The netlists had not grown to match: a 3 µs tt deck took 234 s with the old extraction and 240 s with the ties on that machine. The time-out is now 40 minutes for the modulator bench and 30 for the agreement bench, which took about 12 minutes there.

The clean-clone CI of d1f3de5 ran green on eight AMD EPYC cores in 2475 s of wall time, with 262 min 10 s of user time and 1 min 6 s of system time. Its first eight modulator decks took 1066 to 1158 s, with ``make spectra`` and ``make overload`` running beside them in another checkout for 5 and 17 minutes, and the last seven 752 to 830 s. The three agreement transients took 359 to 397 s, the spec check 2253 s, the faults check 131 s and the pytest tests 385 s.

A clean clone of 9845307 ran green alone on the same machine in 2028 s of wall time, with 230 min 16 s of user time and 55 s of system time, and gave every figure and verdict of the run of d1f3de5. Its fifteen modulator decks took 686 to 763 s, the three agreement transients 350 to 402 s, the spec check 1832 s, the faults check 118 s and the pytest tests 281 s.

A clean clone of 4eeff48 ran ``.ci/run`` green pinned to two cores (``taskset -c 0,1``) in 6174 s of wall time, with 203 min 35 s of user time and 48 s of system time. signoff ran two modulator decks at once there, and they took 530 to 711 s each. The spec check took 5703 s, the faults check 357 s and the pytest tests 362 s. For its first 37 minutes a clean clone of 114a94f ran beside it on the other six cores, and that run was green in 2224 s and 214 CPU-minutes, with decks of 564 to 727 s and every figure unchanged. 114a94f draws the same GDS as 4eeff48 (XOR of every layer of every cell). So CI ends within 120 minutes on two of these cores with 17 minutes to spare, and over its 30-minute aim on every run on this machine. The whole-modulator transient stays the lever (modulator_time in ``signoff/pending``).
