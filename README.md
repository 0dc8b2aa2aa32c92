# Robsig

Robsig is a second-order, 9-level switched-capacitor delta-sigma modulator for SKY130 (sky130A)
at 1.8 V. It converts a +/-1.0 V differential input at a 6.4 MHz clock for a 100 kHz band
(OSR 32), and its 8-unit capacitor feedback DAC is linearised by data weighted averaging (DWA).
It is meant to run from 1.62 to 1.98 V over -40 to 85 C. The target is 72 dB SNDR at the worst
corner with mismatch, within 2.5 mW.

Two delaying integrators are built around fully differential folded-cascode OTAs with
switched-capacitor common-mode feedback. A flash quantizer of eight StrongARM comparators reads
the second integrator against a res_high_po ladder. Its thermometer code is rotated by the DWA
logic (SystemVerilog, run in ngspice through d_cosim and Verilator) and drives the eight units
of the first integrator's array, which sample the input in the sampling phase and feed back in
the integrate phase, and the eight DAC units of the second integrator.

```
            cdac1 (8+8 x 100 fF)            cdac2 (0.4 pF + 8 x 25 fF a side)
 vin ──►  [sample / DAC] ─► int1 ─ v1 ─► [sample / DAC] ─► int2 ─ v2 ─► quantizer ─ q[7:0]
           ▲                ota1, Cf1 3.2 pF   ▲            ota2, Cf2 0.2 pF   8 comparators │
           │                cmfb               │            cmfb               + ladder      │
           │                                   │                                             ▼
           └──────── dac_driver x 8 ◄──────────┴───────────── d[7:0] ◄── DWA (rtl/dwa.sv) ◄──┘
                      (ph2d & d)                                         shifter, pointer, latch
 clk ─► clkgen ─► ph1 ph1d ph2 ph2d          ibias ─► bias ─► OTA, CMFB and clock biases
```

The loop is v1[n+1] = v1[n] + 0.25 (u[n] - y[n]), v2[n+1] = v2[n] + 2 v1[n] - y[n],
y[n] = Q(v2[n] / 0.5), with y counted in full scale. The output code is the count of ones
in the latched d[7:0], which is the code that was fed back.

## Results

All figures are from the schematic, in one run of `signoff run signoff/robsig.toml` at the
three corners (tt: 1.8 V, 27 C; slow: ss, 1.62 V, -40 C, high R and C; fast: ff, 1.98 V,
85 C, low R and C). The worst corner is given. No layout is drawn yet and the model is not
built, so no figure comes from an extracted layout or from the model.

| row | bench | limit | worst | corner |
|---|---|---|---|---|
| DC input at 0.25 FS, mean output, typical | dc | 0.24 to 0.26 FS | 0.250 FS | tt |
| the same at every corner | dc | 0.23 to 0.27 FS | 0.250 FS | all three |
| power at 1.8 V, 27 C | dc | at most 2.5 mW | 0.541 mW | tt |
| start-up, cycles to settled common mode and codes 4 +/- 1 | startup | at most 32 | 15 | all three |
| OTA1 DC gain with its integrator load | ota1_ac | at least 60 dB | 66.7 dB | fast |
| OTA1 gain drop over +/-0.25 V a side (own row) | ota1_ac | at most 4 dB | 1.47 dB | slow |
| OTA1 phase margin, lower of both phases | ota1_ac | at least 60 deg | 76.3 deg | fast |
| OTA1 common-mode loop phase margin, lower of both phases | ota1_ac | at least 45 deg | 75.1 deg | slow |
| OTA2 lowest gain over +/-0.3 V a side (own row) | ota2_ac | at least 60 dB | 64.6 dB | fast |
| OTA2 phase margin, lower of both phases | ota2_ac | at least 60 deg | 79.8 deg | slow |
| OTA2 common-mode loop phase margin, lower of both phases | ota2_ac | at least 45 deg | 72.3 deg | slow |
| int1 settling error 60 ns into the integrate phase (schematic array) | int1_settle | at most 0.05% | 0.0184% | slow, 85 C |
| largest unit deviation of the array (schematic, no routing) | array_ac | at most 0.25% | 0% | all three |
| DWA path at 1 mV overdrive | dwa_path | at most 5 ns | 3.54 ns | slow |
| DWA path at 1 uV overdrive (own row) | dwa_path | at most 5 ns | 3.90 ns | slow |
| non-overlap gap | dwa_path | at least 5 ns | 6.06 ns | fast |
| integrate phase width (own row) | clkgen | at least 65 ns | 69.4 ns | slow |
| bottom-plate switch on-resistance, 0.3 to 1.5 V (own row) | switch_ron | at most 20 kohm | 16.8 kohm | slow |
| comparator, 1 mV resolved (own row) | comparator | at most 1.2 ns | 0.89 ns | slow |
| quantizer threshold error (own row) | quantizer | at most 2 mV | 74.0 mV, unmet | tt |

The comparator row was run separately with `signoff sim signoff/robsig.toml comparator` at each
corner, on the schematic. A whole
160-cycle run (dc) takes 422 to 452 CPU seconds on one thread at the three corners, within the
10-minute budget (`make cpu` reads it from the logs).

Unmet and unbuilt items are listed in signoff/pending: the quantizer threshold error, the
model rows, the DWA logic bench, reset test and flow, the drawn array and the planted faults.

## Use

Two commands do all the set-up and the main work:

```
make typical     # builds the DWA logic and runs the whole modulator at typical (bench dc)
make test        # builds the DWA logic and runs the tests of the measurement scripts
```

`make signoff` runs `signoff run signoff/robsig.toml` and prints the pending list,
`make cpu` reports the CPU time of the whole-modulator runs from their logs, and
`make tables` rebuilds the gm/ID and delay tables in tables/.

The project needs these tools on the PATH: `signoff` (the sign-off command, which judges
every bench against the limits), ngspice 45 with XSPICE and `vlnggen`, Verilator, Yosys and
OpenSTA (for the DWA delays, `make delays`), GNU make and Python 3.11 with pytest (and NumPy
for the tables). `.ci/run` installs the Python packages in build/venv.

Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has
every failing item on the pending list in signoff/pending, which CI prints.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one subcircuit a file: the leaf blocks, the levels int1, int2, quantizer and robsig, and the d_cosim wrapper of the DWA logic |
| rtl/ | the DWA logic and its d_cosim wrapper |
| benches/ | ngspice decks, one for each bench of signoff/robsig.toml |
| measure/ | measurement scripts run after the decks (codes, power, settling, start-up, array, path timing, CPU time) |
| flow/ | the OpenSTA script that writes spice/dwa_delays.spice |
| tables/ | gm/ID and delay tables and their generator |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes and the design review |
| tests/ | tests of the measurement scripts, with their inputs in tests/cases/ |
