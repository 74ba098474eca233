# Mudlin

Mudlin is a current-sense front end for IHP SG13G2 microcontrollers. It digitises the voltage across an off-chip shunt (±250 mV differential full scale, input common mode 0.5 to 0.7 V) into a 16 MHz bitstream, aiming at 70 dB SNDR over 125 kHz. The converter is a fully differential, second-order, single-bit continuous-time delta-sigma modulator with a resistive input and an oversampling ratio of 64. The comparator decides on the rising clock edge and a retimer drives the DAC on the falling edge, so the loop delay is about half a period. The excess loop delay is compensated in the s-domain: a direct path of gain -K0 feeds the quantizer, and K0 and K1' come from the Taylor expansion of H(s)exp(s tau) at the effective delay, which restores the designed noise transfer function. Each integrator has a 5-bit cap_cmim trim bank that covers -32% to +30% of its capacitor.

```
 INP/INN ─ Rin ─┬─[ integrator 1 ]── R12 ─┬─[ integrator 2 ]── summer ─[ comparator ]─ SR ─[ retimer ]─┬─ BIT
                │  opamp1, C1+trim1       │  opamp2, C2+trim2      ▲   (rising edge)        (falling)  │
                ├── Rdac1 ◄─ DAC1 ◄───────┼── Rdac2 ◄─ DAC2 ◄──────┼── K0 ◄─ DAC0 ◄──────────────────────┘
                └── Rr ◄── integrator 2 output (resonator)
```

## Results

Every figure below comes from the schematic (transistors with estimated wire loads, no layout yet), from one run of the named bench through `signoff sim signoff/mudlin.toml BENCH --corner CORNER`. The worst of trim codes 0 and 31 and input common modes 0.5 and 0.7 V is printed where the bench sweeps them.

| figure | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| bitstream mean error at +0.25 FS, untrimmed, worst of common modes 0.5, 0.6 and 0.7 V (% FS) | ±1.5 | -0.14 | -0.11 | -0.16 | modulator |
| power (mW) | 1.6 at tt | 0.97 | 0.64 | 1.43 | modulator |
| integrator 1 / 2 peak swing per side, common mode 0.6 V (mV) | | 198 / 89 | 152 / 68 | 295 / 154 | modulator |
| opamp1 gain (dB) | 60 | 66.2 | 68.1 | 65.9 | opamp1 |
| opamp1 GBW (MHz) | 40 | 49.2 | 58.6 | 45.7 | opamp1 |
| opamp1 phase margin (deg) | 55 | 61.1 | 66.9 | 57.8 | opamp1 |
| opamp1 CMFB phase margin (deg) | 55 | 57.8 | 60.0 | 56.1 | opamp1 |
| opamp1 differential PSRR, 10 mismatch samples (dB) | 46 | 73.3 | 71.8 | 75.0 | opamp1_psrr |
| opamp2 phase margin / CMFB phase margin (deg) | 55 | 72.2 / 63.8 | 77.0 / 63.8 | 69.3 / 63.5 | opamp2 |
| comparator decision, 1 mV (ns) | 20 at slow | 0.92 | 1.74 | 0.67 | comparator |
| bias start-up after VDD at 90% (µs) | 10 | 0 | 1.27 | 0 | bias |
| input-referred noise, 10 Hz to 125 kHz, estimated from .noise (µVrms) | 20 | 9.6 | 8.6 | 10.5 | noise |

The SNDR, trimmed integrator and model agreement rows are not built yet, and the core is not drawn yet. Every open item is listed in `signoff/pending`, which CI prints.

## Use

You need ngspice, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off.

| command | does |
|---|---|
| `make` | runs the whole modulator at typical and prints the bitstream mean and power |
| `make check` | runs the pytest tests, then `signoff run` on each configuration in `signoff/` |
| `make bench BENCH=opamp1 CORNER=slow` | runs one bench at one corner while designing |

CI runs `.ci/run`, which installs what it needs, calls `make check` and prints the open items and its own wall time.

## Layout of the project

| folder | holds |
|---|---|
| `spice/` | one subcircuit a file: the leaves and the levels above (integrator1, integrator2, mudlin) |
| `benches/` | one ngspice deck a bench |
| `mudlin/` | Python: loop coefficients and component values, bitstream mean |
| `signoff/` | `mudlin.toml`, the locked `mudlin.limits.toml`, and `pending` |
| `tests/` | pytest tests, `faults/` with planted faults |
| `doc/` | datasheet, design review, design notes |
