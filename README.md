# Robsig

Robsig is a second-order, 9-level switched-capacitor delta-sigma modulator for SKY130 (sky130A)
at 1.8 V. It converts a +/-1.0 V differential input at a 6.4 MHz clock for a 100 kHz band
(OSR 32), and its 8-unit capacitor feedback DAC is linearised by data weighted averaging (DWA).
It is meant to run from 1.62 to 1.98 V over -40 to 85 C. The target is 72 dB SNDR at the worst
corner with mismatch, within 2.5 mW.

Two delaying integrators are built around fully differential folded-cascode OTAs with
switched-capacitor common-mode feedback. A flash quantizer of eight StrongARM comparators reads
the second integrator against a res_high_po ladder. Each comparator stores its two ladder taps
on its own 400 fF sampling capacitors while the second integrator integrates, then lets the
capacitors follow v2 in the sampling phase and releases them before it fires, so no decision
kicks v2 or the other comparators. Its thermometer code is rotated by the DWA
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
 clk ─► clkgen ─► ph1 ph1d ph2 ph2d phr      ibias ─► bias ─► OTA, CMFB and clock biases
```

The loop is v1[n+1] = v1[n] + 0.25 (u[n] - y[n]), v2[n+1] = v2[n] + 2 v1[n] - y[n],
y[n] = Q(v2[n] / 0.5), with y counted in full scale. The output code is the count of ones
in the latched d[7:0], which is the code that was fed back.

## Results

Every row figure comes from the clean-clone CI run of commit 58bc2d8 (`.ci/run`, 32.7 minutes
and 216.4 CPU minutes on 8 cores, both over their budgets of 30 minutes and 180 CPU minutes;
see below), which ran `signoff run` on signoff/robsig.toml (kind models), signoff/cdac1.toml,
signoff/comparator.toml and signoff/ota1.toml (kind analog) side by side at the three corners
(tt: 1.8 V, 27 C; slow: ss, 1.62 V, -40 C, high R and C; fast: ff, 1.98 V, 85 C, low R and C),
with the routed DWA logic delays. All four ended SIGNOFF PASS. The worst corner is given. Every
bench feeds the ibias pin exactly 10 uA, from which the bias block mirrors 12.5 uA to OTA1.

Three blocks are drawn, and every bench that holds one simulates its Magic extraction
(capacitance only): the cdac1 array (layout/cdac1.py), the comparator and OTA1 (Magic scripts,
extracted flat with parallel devices merged into their total width). The other blocks (OTA2,
CMFB, bias, cdac2, ladder, clock generator, DAC drivers) are schematics. The source column says
which drawn blocks a figure's bench holds. signoff/comparator.toml and signoff/ota1.toml hold
each drawn block alone: the comparator bench on ideal phases with the clock generator's typical
timing, and ota1_loop with an ideal 12.5 uA bias sink and the CMFB block's capacitors. The model
figures that no row judges (DWA off, peak SNDR, maximum stable amplitude, noise) come from the
model bench runs of the same CI run. doc/datasheet.md has the same table with those figures, the
model's plots and the layouts.

| row | bench | limit | worst | corner | source |
|---|---|---|---|---|---|
| DC input at 0.25 FS, mean output, typical | dc | 0.24 to 0.26 FS | 0.250 FS | tt | extracted cdac1, comparator, OTA1 |
| the same at every corner | dc | 0.23 to 0.27 FS | 0.252 FS | fast | extracted cdac1, comparator, OTA1 |
| power at 1.8 V, 27 C | dc | at most 2.5 mW | 0.766 mW | tt | extracted cdac1, comparator, OTA1 |
| v2 outside the decided code's bin (own row) | dc | at most 0.25 LSB | 0.0102 LSB | slow | extracted cdac1, comparator, OTA1 |
| start-up, cycles to settled common mode and codes 4 +/- 1 | startup | at most 32 | 16 | slow | extracted cdac1, comparator, OTA1 |
| OTA1 DC gain with its integrator load | ota1_ac | at least 60 dB | 64.1 dB | fast | extracted OTA1 |
| OTA1 gain drop over +/-0.25 V a side (own row) | ota1_ac | at most 4 dB | 1.45 dB | slow | extracted OTA1 |
| OTA1 phase margin, lower of both phases | ota1_ac | at least 60 deg | 74.6 deg | fast | extracted OTA1 |
| OTA1 common-mode loop phase margin | ota1_ac | at least 45 deg | 80.0 deg | slow | extracted OTA1 |
| OTA1 alone, phase margin in both phases (signoff/ota1.toml) | ota1_loop | at least 60 deg | 74.7 deg | fast | extracted OTA1, ideal bias |
| OTA2 lowest gain over +/-0.3 V a side (own row) | ota2_ac | at least 60 dB | 63.4 dB | fast | schematic |
| the same at ff, 1.62 V, 85 C (own row) | ota2_ac | at least 60 dB | 60.3 dB | fast, 1.62 V | schematic |
| OTA2 phase margin, lower of both phases | ota2_ac | at least 60 deg | 83.7 deg | fast | schematic |
| OTA2 common-mode loop phase margin | ota2_ac | at least 45 deg | 69.9 deg | slow | schematic |
| int1 settling error 60 ns into the integrate phase | int1_settle | at most 0.05% | 0.0112% | slow, 85 C | extracted cdac1, OTA1 |
| int2 settling error after a 1 V step, quantizer as load (own rows) | int2_settle | at most 0.1% | 0.0637% | slow, 85 C | extracted comparator |
| largest unit deviation of the drawn array, routing included | array_ac | at most 0.25% | 0.0059% | fast | extracted cdac1 |
| cdac1 unit spread, five samples (own row) | array_ac | at most 0.11% | 0.085% | fast | extracted cdac1 |
| cdac2 unit spread, five samples (own row) | array2_ac | at most 0.22% | 0.179% | fast | schematic |
| OTA1 input offset, five samples (own row) | ota_offset | within +/-8 mV | 2.54 mV | tt | extracted OTA1 |
| OTA2 input offset, five samples (own row) | ota_offset | within +/-45 mV | 2.85 mV | slow | schematic |
| DWA path at 1 mV overdrive, d_cosim lag included | dwa_path | at most 5 ns | 3.94 ns | slow | extracted comparator, routed logic |
| DWA path at 1 uV overdrive (own row) | dwa_path | at most 5 ns | 4.45 ns | slow | extracted comparator, routed logic |
| non-overlap gap | dwa_path | at least 5 ns | 6.72 ns | fast | schematic clock generator |
| integrate phase width (own row) | clkgen | at least 65 ns | 68.97 ns | slow | schematic |
| bottom-plate switch on-resistance, 0.3 to 1.5 V (own row) | switch_ron | at most 20 kohm | 16.8 kohm | slow | schematic |
| comparator alone, 1 mV resolved (signoff/comparator.toml) | comparator | at most 1.2 ns | 1.056 ns | slow | extracted comparator, ideal phases |
| quantizer threshold error, int2 driving (own row) | model (its quantizer deck) | at most 2 mV | 1.03 mV | tt | extracted comparator |
| quantizer threshold error, five samples, mean plus 3 sigma (own row) | model (its quantizer deck) | at most 31.25 mV | 21.2 mV | slow | extracted comparator |
| model SNDR at -3 dBFS, five samples | model | at least 72 dB | 76.10 dB | fast, sample 3 | model |
| model SNDR at -3 dBFS, nominal (own row) | model | at least 72 dB | 76.92 dB | fast | model |
| model SNDR, typical (stretch) | model | at least 76 dB | 77.39 dB | tt | model |
| model SFDR, DWA on, 1% unit mismatch (stretch) | model | at least 85 dB | 93.30 dB | tt | model |
| model against transistors, accumulated codes | agree | at most 3 codes | 2 codes | tt | model, extracted cdac1, comparator, OTA1 |
| decisions the model's thresholds do not repeat (own row) | agree | at most 2 | 0 | every corner | model, extracted cdac1, comparator, OTA1 |
| one-cycle integrator state error (own row) | agree | at most 0.1 LSB | 0.0148 LSB | fast | model, extracted cdac1, comparator, OTA1 |
| DWA logic bench failures, reset unknowns | dwa_bench, dwa_reset | 0 | 0, 0 |  | RTL |
| DWA logic routed: violations, setup and hold slack | dwa_flow | 0, at least 0 ns | 0, 1.09 ns, 0.52 ns |  | routed logic |
| cdac1 DRC (Magic full rules and the KLayout deck), LVS and extraction | signoff/cdac1.toml | clean, match | clean, 84 devices match |  | drawn cdac1 |
| comparator DRC, LVS and extraction; area | signoff/comparator.toml | clean, match | clean, 51 devices match; 308.5 fF of wiring; 4,052 um2 |  | drawn comparator |
| OTA1 DRC, LVS and extraction; area | signoff/ota1.toml | clean, match | clean, 19 merged devices match; 934.7 fF of wiring; 7,466 um2 |  | drawn OTA1 |

On the drawn comparator the comparator bench (extracted, CI run) gives set_drain and reset_drain
12.36 fF each (0.003% apart) and set_bar and reset_bar 15.48 and 15.46 fF (0.12% apart) at tt,
within the 0.5% of the plan, and a trip point 0.33 mV from zero at tt (0.19 mV slow, 0.41 mV
fast), which the benches find before they apply each overdrive about it.

The planted fault cascode_bias_slip (signoff/robsig.toml) drops OTA1's gain to 32.8 to 35.4 dB
and is caught by ota1_gain at every corner; layout_coupled_unit (signoff/cdac1.toml) moves one
unit of the drawn array by 0.33 to 0.44% and is caught by array_match at every corner.
fold_bias_slip moves OTA1's folding nodes up and narrows the range over which its gain holds,
and the model's SNDR falls to 18.3 to 60.6 dB over the corners, against the 72 dB of the
model_sndr_nominal row. Both OTA1 faults patch spice/ota1.spice and, through their build step,
the drawn OTA1's extraction, which the runs simulate. dwa_rotate_slip turns the middle shifter
stage the wrong way and dwa_bench counts 8,508 failures. All four faults were caught in the CI
run named above.

Each block's shortest bench was also run at five corner crossings outside CI (`make
crossings`), at commit 5027136, with the comparator and OTA1 as schematics; doc/crossings.md has
those figures. Every row held there but the quantizer threshold error at ff, 1.98 V, 85 C with
high R and C (3.54 mV against 2 mV), which stands in signoff/pending.

The dc, agree and startup runs are the whole modulator on transistors with the three drawn
blocks extracted and the d_cosim DWA logic, with a time step breakpoint every 0.5 ns through
the comparators' decision, hold and reset (benches/marks.spice), since a longer step once
flipped a held latch. `make cpu` on an idle machine, at commit 8e28686 after its CI run and
before those marks, gave 14.9 CPU minutes for the 138-cycle dc run at tt, over the 10-minute budget, 5.5
for the 40-cycle startup run, and 2.71 for a model run with its block decks, over its 2-minute
budget. The machine's speed moves these figures by half or more: the same command gave 14.3,
3.4 and 1.74 at c9f61a2, whose code is that of e775977, the last before the bias change, and
paired model runs right after this one took 2.56 CPU minutes for e775977 and 2.44 for 8e28686.
`make cpu` was not run again after the marks; on the idle machine the startup run at tt took
257 s with them against 248 s without, side by side. The clean-clone CI run of 58bc2d8 took
32.7 minutes and 216.4 CPU minutes (user and system time of `.ci/run` and all it started, GNU
time), against budgets of 30 minutes and 180 CPU minutes. The whole-modulator runs, whose
cycle counts and corners are the rows' own, took 10,333 of its 12,985 CPU seconds (the
analysis times in their logs). They keep ngspice's trtol of 1: at 7 the dc run took a third less time, but the DWA
logic once changed d with its latch closed. The cuts tried and kept are in the design notes
(Drawn comparator and OTA1). These four budgets and the quantizer miss at one corner crossing
are the unmet items in signoff/pending; every signoff row is met.

## Use

Two commands do all the set-up and the main work:

```
make typical     # draws and extracts the blocks, builds the DWA logic and runs the whole modulator at typical (bench dc)
make test        # builds the DWA logic and the model and runs the tests of the measurement scripts
```

Each creates build/venv from requirements.txt when it is missing and runs that venv's Python,
so a fresh clone needs only the programs listed below; a missing one stops the run with one
line that names it.

`make model` compiles the real-number model (model/robsig_model.sv around rtl/dwa.sv) with
Verilator into build/model. The model and agree benches of signoff/robsig.toml run it after
their block decks; `python3 doc/plots.py RUN_FOLDER` draws the datasheet plots from a model
bench run folder (it needs matplotlib). `make layout` draws the cdac1 array (layout/cdac1.py), the comparator and OTA1 (Magic scripts
layout/comparator.tcl and layout/ota1.tcl, which place the kit's device generators) into
build/layout, and extracts the comparator and OTA1 flat with Magic, capacitance only, parallel
devices merged into their total width (layout/extract.tcl, layout/merge_fingers.py); every
bench that holds one of the three simulates its extraction. `make layout-plot` draws the
layout pictures in doc/. `make signoff` runs `signoff run` on every configuration in signoff/
(robsig, cdac1, comparator, ota1) side by side and prints the pending list, `make cpu` reports the CPU time of the
whole-modulator runs from their logs and of one model run with its block decks, `make crossings` runs the block benches at the corner
crossings, and `make tables` rebuilds the gm/ID and delay tables in tables/.

The DWA logic has three checks of its own, which signoff runs as commands:

```
make dwa-bench   # Verilator self-checking bench of rtl/dwa.sv, prints failures = N
make dwa-reset   # Icarus power-up and reset test, prints unknowns = N
make dwa-flow    # ORFS on sky130hd, DRC and post-route STA into build/flow
```

`make dwa-flow` runs flow/dwa_flow.sh only when rtl/dwa.sv or a file of flow/ has changed,
and takes about two CPU minutes. It writes the violation count, the setup and hold slacks
and build/flow/dwa_delays.spice, the logic delays that every deck reads. signoff compares
its [[rebuilt]] files before any bench runs, so the flow must run before the robsig run (`make
signoff` and CI see to it; CI starts the flow first, beside the tests, and runs the drawn
blocks' configurations without it), and the dwa_flow bench only prints the figures of that run. After a
change to the logic, `make delays` copies the new delays to spice/dwa_delays.spice, which
is committed.

The project needs these tools on the PATH: `signoff` (the sign-off command, which judges
every bench against the limits), ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus
Verilog, OpenROAD-flow-scripts under $FLOW_HOME with OpenROAD, Yosys and OpenSTA (for the
DWA flow), Magic, netgen and KLayout (which draw and extract the comparator and OTA1, and which signoff
runs on the drawn blocks and the flow on the routed logic), GNU make and Python 3.11 with pytest, NumPy, gdstk and matplotlib (for the datasheet plots).
`.ci/run` installs the Python packages in build/venv.

Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has
every failing item on the pending list in signoff/pending, which CI prints.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one subcircuit a file: the leaf blocks, the levels int1, int2, quantizer and robsig, and the d_cosim wrapper of the DWA logic |
| rtl/ | the DWA logic and its d_cosim wrapper |
| layout/ | the gdstk script that draws the cdac1 array, the Magic scripts that draw the comparator and OTA1 and extract them, the finger merger, and the script that plots the layouts |
| benches/ | ngspice decks, one for each bench of the configurations, and the fixture of the whole-modulator decks |
| model/ | the real-number model and its testbench, the model and agree benches, their short block decks, and the FFT |
| measure/ | measurement scripts run after the decks (codes, in-loop thresholds, power, settling, start-up, array, path timing, CPU time) |
| flow/ | the ORFS configuration and script of the DWA logic, its DRC, violation count and post-route STA |
| tables/ | gm/ID and delay tables and their generator |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the configuration of the corner-crossing runs, which CI does not run |
| doc/ | the datasheet with its plots and the script that draws them, design notes, the design review and the corner crossings |
| tests/ | tests of the measurement and flow scripts, the DWA logic's bench and reset test in tests/dwa/, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
