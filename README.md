# Mudlin

Mudlin is a current-sense front end for IHP SG13G2 microcontrollers. It digitises the voltage across an off-chip shunt (±250 mV differential full scale, input common mode 0.5 to 0.7 V) into a 16 MHz bitstream, aiming at 70 dB SNDR over 125 kHz. The converter is a fully differential, second-order, single-bit continuous-time delta-sigma modulator with a resistive input and an oversampling ratio of 64. The comparator decides on the rising clock edge and a retimer drives the DAC on the falling edge, so the loop delay is about half a period. The excess loop delay is compensated in the s-domain: a direct path of gain -K0 feeds the quantizer, and K0 and K1' come from the Taylor expansion of H(s)exp(s tau) at the effective delay, which restores the designed noise transfer function. Each integrator has a 5-bit cap_cmim trim bank that covers -32% to +30% of its capacitor.

```
 INP/INN ─ Rin ─┬─[ integrator 1 ]── R12 ─┬─[ integrator 2 ]── summer ─[ comparator ]─ SR ─[ retimer ]─┬─ BIT
                │  opamp1, C1+trim1       │  opamp2, C2+trim2      ▲   (rising edge)        (falling)  │
                ├── Rdac1 ◄─ DAC1 ◄───────┼── Rdac2 ◄─ DAC2 ◄──────┼── K0 ◄─ DAC0 ◄──────────────────────┘
                └── Rr ◄── integrator 2 output (resonator)
```

## Results

The core (opamp1, network1 and a trim bank on each side) and the comparator are drawn, pass DRC in the PDK's KLayout deck and LVS against their subcircuits, and are judged on their capacitance-only extraction in `signoff/core.toml` and `signoff/comparator.toml`, which both end in SIGNOFF PASS. The models configuration `signoff/mudlin.toml` simulates all four drawn leaves extracted, so every opamp1, PSRR, noise, mean, power and comparator row is judged on the extracted netlists. Its benches run with a 1e10 Ω shunt from every node to ground, because the extraction leaves each poly resistor's body as a net with only capacitors (see the design notes). Each figure below names the run that made it. The benches print the worst of trim codes 0 and 31 and of input common modes 0.5 and 0.7 V where they sweep them.

| figure | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| core loop phase margin, drawn core alone, fixed next-stage load (deg) | 55 | 62.5 | 73.0 | 57.2 | extracted, `signoff run signoff/core.toml` on the third opamp1 repair |
| opamp1 gain (dB) | 60 | 66.7 | 68.0 | 66.1 | extracted, hand runs of `signoff sim signoff/mudlin.toml opamp1 --samples 0` after the third opamp1 repair |
| opamp1 GBW (MHz) | 40 | 68.2 | 60.7 | 80.8 | extracted, the same runs |
| opamp1 phase margin (deg) | 55 | 62.5 | 72.9 | 57.3 | extracted, the same runs |
| opamp1 CMFB phase margin (deg) | 55 | 65.6 | 68.4 | 63.2 | extracted, the same runs |
| opamp1 gain at 1.08 V (dB) | 60 | 64.3 | 68.0 | 62.0 | extracted, the same runs |
| opamp1 output common mode against VDD/2, worst (mV) | | -17.9 at 1.32 V | -25.3 at 1.32 V | 26.2 at 1.08 V | extracted, the same runs; outside the ±20 mV design target, listed in `signoff/pending` |
| opamp1 differential PSRR (dB) | 46 | 92.1 | 91.4 | 92.8 | extracted, clean-clone CI run of a5448fa |
| opamp1 differential PSRR, worst of 10 mismatch samples (dB) | 46 | 75.2 | | | extracted, clean-clone CI run of a5448fa (sample 2) |
| input-referred noise, 10 Hz to 125 kHz, estimated from .noise (µVrms) | 20 | 9.56 | 8.62 | 10.32 | extracted, clean-clone CI run of a5448fa |
| comparator decision, 1 mV, comparator alone (ns) | 20 at slow | 1.34 | 3.24 | 0.91 | extracted, `signoff/comparator.toml` (slow) and `signoff sim` (tt, fast) |
| comparator decision in the feedback chain (ns) | 20 at slow | | 3.55 | | extracted comparator, comparator bench |
| bitstream mean error at +0.25 FS, untrimmed (% FS) | ±1.5 | -0.059 (-0.053 at 0.5 V, -0.065 at 0.7 V) | -0.049 at 0.5 V, -0.055 at 0.7 V | -0.072 at 0.5 V, -0.090 at 0.7 V | extracted, `signoff sim signoff/mudlin.toml modulator` of the final netlists and the clean-clone CIs of a9c1b71 and 1c723b0, same figures (all fifteen decks finished) |
| the same, worst of 8 mismatch samples at tt (% FS) | ±1.5 | -0.191 (sample 2), range -0.191 to +0.154 | | | extracted, the same run |
| the same at ff, 85 C, 1.08 V, worst of common modes 0.5 to 0.7 V (% FS) | ±1.5 | | | see `doc/crossings.rst` | crossing run, `make crossings` |
| power (mW) | 1.6 | 0.849 | | | extracted, the tt modulator run above |
| whole-modulator analysis time at tt (s) | 300 (plan budget) | 557 | | | extracted, the same run with six runs at once (594 to 755 s over the fifteen decks in the clean-clone CI of 1c723b0, eight at once beside the tests); listed in `signoff/pending` |
| integrator 1 unity-gain frequency after trim, against target (%) | ±4 | -1.18 (code 13) | -1.91 (code 5) | +0.18 (code 23) | extracted core at the codes that the trim procedure picks from two model captures, `signoff sim signoff/mudlin.toml trim` at commit 357e97a (tt, slow and fast together) and the clean-clone CI of 1c723b0, same figures |
| integrator 2 unity-gain frequency after trim, against target (%) | ±4 | -0.19 (code 15) | -0.83 (code 7) | +1.31 (code 25) | schematic integrator 2 at the picked codes, the same run |
| SNDR after trim, worst of four tones at 45, 50 and 55% duty, -6 dBFS (dB) | 70 (stretch 74) | 72.69 (24.9 kHz, 45%) | 71.97 (63.0 kHz, 55%) | 71.90 (24.9 kHz, 50%) | model, with parameters from block simulations of the extracted core at that corner and noise from .noise, `signoff sim signoff/mudlin.toml model` at commit 357e97a and the clean-clone CI of 1c723b0, same figures |
| trim RC estimate over 30 seeds of model captures, 3 sigma (%) | 2 (design target) | 0.38 (rc1), 1.13 (rc2) | 0.68, 0.89 | 0.57, 1.44 | model captures, `make trim-montecarlo` at commit 357e97a, every picked code within ±2% (trim Monte Carlo document) |
| trim bank leakage offset at code 0 (mV) | | | | 0.000 | extracted, `signoff sim signoff/mudlin.toml trim_leakage --corner fast --samples 0` (0.005 worst of 10 mismatch samples, hand run) |

CI judges every locked row of `signoff/mudlin.toml` on these netlists and prints the figures in its log (`build/signoff/mudlin/spec/values.csv`). `doc/crossings.rst` holds every crossing run. The model agreement row is not built yet. Every open item is listed in `signoff/pending`, which CI prints.

## Use

You need ngspice, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off.

| command | does |
|---|---|
| `make` | runs the whole modulator at typical and prints the bitstream mean and power |
| `make check` | runs the pytest tests, then `signoff run` on each configuration in `signoff/` |
| `make bench BENCH=opamp1 CORNER=slow` | runs one bench at one corner while designing |
| `make layout` | draws opamp1, network1, trim_bank1, the comparator and the integrator1 placement into `build/layout/` |
| `make crossings` | runs the block benches at the crossings of the supply, temperature and passive ranges and writes `doc/crossings.rst` |

CI runs `.ci/run`, which installs what it needs, calls `make check` and prints the open items, its own wall time and the CPU time of what it started. A clean clone of 2839c7e with an empty HOME took 1505 s and 176 CPU-minutes on 8 cores, and one of 1c723b0 1854 s.

## Layout of the project

| folder | holds |
|---|---|
| `spice/` | one subcircuit a file: the leaves and the levels above (integrator1, integrator2, mudlin) |
| `benches/` | one ngspice deck a bench |
| `mudlin/` | Python: loop coefficients and component values, bitstream mean |
| `layout/` | the klayout.db script that draws the core and the comparator |
| `signoff/` | `mudlin.toml` (kind models), `core.toml` and `comparator.toml` (kind analog), their locked limits, and `pending` |
| `tests/` | pytest tests, `faults/` with planted faults |
| `doc/` | datasheet, design review, design notes, crossing table, layout pictures |
