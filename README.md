# Mudlin

Mudlin is a current-sense front end for IHP SG13G2 microcontrollers. It digitises the voltage across an off-chip shunt (±250 mV differential full scale, input common mode 0.5 to 0.7 V) into a 16 MHz bitstream, aiming at 70 dB SNDR over 125 kHz. The converter is a fully differential, second-order, single-bit continuous-time delta-sigma modulator with a resistive input and an oversampling ratio of 64. The comparator decides on the rising clock edge and a retimer drives the DAC on the falling edge, so the loop delay is about half a period. The excess loop delay is compensated in the s-domain: a direct path of gain -K0 feeds the quantizer, and K0 and K1' come from the Taylor expansion of H(s)exp(s tau) at the effective delay, which restores the designed noise transfer function. Each integrator has a 5-bit cap_cmim trim bank that covers -32% to +30% of its capacitor.

```
 INP/INN ─ Rin ─┬─[ integrator 1 ]── R12 ─┬─[ integrator 2 ]── summer ─[ comparator ]─ SR ─[ retimer ]─┬─ BIT
                │  opamp1, C1+trim1       │  opamp2, C2+trim2      ▲   (rising edge)        (falling)  │
                ├── Rdac1 ◄─ DAC1 ◄───────┼── Rdac2 ◄─ DAC2 ◄──────┼── K0 ◄─ DAC0 ◄──────────────────────┘
                └── Rr ◄── integrator 2 output (resonator)
```

## Results

Every figure below comes from the schematic (transistors with estimated wire loads, no layout yet). They are the figures of the CI sign-off run (`make check` on a clean clone, `build/signoff/mudlin/spec/values.csv`), except where a row says otherwise. The benches print the worst of trim codes 0 and 31 and of input common modes 0.5 and 0.7 V where they sweep them.

| figure | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| bitstream mean error at +0.25 FS, untrimmed, common mode 0.6 V (% FS) | ±1.5 | -0.13 | | | modulator |
| the same, worst of common modes 0.5 and 0.7 V (% FS) | ±1.5 | -0.136 | -0.109 | -0.164 | modulator |
| the same, worst of 8 mismatch samples (% FS) | ±1.5 | -0.286 | | | modulator |
| power (mW) | 1.6 | 0.965 | | | modulator |
| integrator 1 / 2 peak swing per side, worst of the runs at that corner (mV) | | 198 / 89 | 153 / 67 | 296 / 163 | modulator, run log |
| opamp1 gain (dB) | 60 | 66.2 | 75.5 | 63.7 | opamp1 |
| opamp1 GBW (MHz) | 40 | 49.0 | 41.0 | 59.6 | opamp1 |
| opamp1 phase margin (deg) | 55 | 61.1 | 66.8 | 57.3 | opamp1 |
| opamp1 CMFB phase margin (deg) | 55 | 57.9 | 61.8 | 55.1 | opamp1 |
| opamp1 differential PSRR, worst of 10 mismatch samples (dB) | 46 | 75.3 | | | opamp1_psrr |
| opamp2 phase margin / CMFB phase margin (deg) | 55 | 72.2 / 63.8 | 73.8 / 65.3 | 71.2 / 62.5 | opamp2 |
| comparator decision, 1 mV (ns) | 20 at slow | | 1.74 | | comparator |
| bias start-up after VDD reaches 90% (µs) | 10 | 0 | 1.27 | 0 | bias |
| input-referred noise, 10 Hz to 125 kHz, estimated from .noise (µVrms) | 20 | 9.64 | 8.74 | 10.48 | noise |

Without mismatch the op-amp is exactly symmetric and the PSRR bench prints 220 to 240 dB, which is numerical residue, so only the mismatch row tells anything. The swing figures are project figures, read from the modulator runs' logs of the same CI run, because no locked row holds them. The SNDR, trimmed integrator and model agreement rows are not built yet, and the core is not drawn yet. Every open item is listed in `signoff/pending`, which CI prints.

## Use

You need ngspice, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off.

| command | does |
|---|---|
| `make` | runs the whole modulator at typical and prints the bitstream mean and power |
| `make check` | runs the pytest tests, then `signoff run` on each configuration in `signoff/` |
| `make bench BENCH=opamp1 CORNER=slow` | runs one bench at one corner while designing |
| `make layout` | draws opamp1, network1, trim_bank1, the comparator and the integrator1 placement into `build/layout/` |
| `make crossings` | runs the block benches at the crossings of the supply, temperature and passive ranges and writes `doc/crossings.rst` |

CI runs `.ci/run`, which installs what it needs, calls `make check` and prints the open items and its own wall time.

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
