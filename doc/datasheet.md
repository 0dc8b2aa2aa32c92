# Robsig datasheet

Robsig is a second-order, 9-level switched-capacitor delta-sigma modulator for SKY130 (sky130A).
It converts a +/-1.0 V differential input at a 6.4 MHz clock over a 100 kHz band (OSR 32) and
delivers a 9-level code (the count of ones in d[7:0]) each clock. The 8-unit capacitor feedback DAC
is linearised by data weighted averaging (DWA), whose logic is synthesised on sky130_fd_sc_hd.
Clock, references and bias come from outside the macro. All errors are untrimmed.

## Block diagram

```
            cdac1 (8+8 x 100 fF, drawn)       cdac2 (0.4 pF + 8 x 25 fF a side)
 vin ──►  [sample / DAC] ─► int1 ─ v1 ─► [sample / DAC] ─► int2 ─ v2 ─► quantizer ─ q[7:0]
           ▲                ota1, Cf1 3.2 pF   ▲            ota2, Cf2 0.2 pF   8 comparators │
           │                                   │                               + ladder      │
           └──────── dac_driver x 8 ◄──────────┴───────────── d[7:0] ◄── DWA logic ◄─────────┘
 clk ─► clkgen ─► ph1 ph1d ph2 ph2d phr      ibias ─► bias
```

The loop is v1[n+1] = v1[n] + 0.25 (u[n] - y[n]), v2[n+1] = v2[n] + 2 v1[n] - y[n] and
y[n] = Q(v2[n] / 0.5), with u and y in full scale. The quantizer decides on the falling edge of
ph1d, and the DWA logic rotates the thermometer code by its pointer into a latch that closes when
ph2 rises, so the code is at the DAC drivers within the 5 ns gap before the integrate phase.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vinp, vinn | input | differential input, +/-1.0 V full scale around VCM |
| vrefp, vrefn | input | references, VCM +/- 0.5 V |
| vcm | input | common mode, VDD / 2 |
| vcmi | input | integrator input common mode, 0.5 V |
| ibias | input | 10 uA bias current into the pin |
| clk | input | 6.4 MHz clock, high for the sampling half |
| rst_n | input | low clears the DWA pointer and holds code 4 |
| dwa_en | input | low holds the pointer at 0 (thermometer DAC) |
| d[7:0] | output | the units fed back; the code is their count, valid while ph2 is high |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V, single |
| temperature | -40 to 85 C |
| clock | 6.4 MHz |
| corners simulated | tt 1.8 V 27 C; slow: ss, 1.62 V, -40 C (85 C for settling), res and cap high; fast: ff, 1.98 V, 85 C, res and cap low |

## Results

Each figure names the run that made it and whether it comes from the model, a schematic or an
extracted layout. Three blocks are drawn and extracted by Magic (capacitance only): the cdac1
array, the comparator and OTA1, the last two with parallel devices merged into their total width;
the other blocks are schematics. "CI run" is the clean-clone CI run of commit 58bc2d8
(`.ci/run`, which ran `signoff run` on signoff/robsig.toml, signoff/cdac1.toml,
signoff/comparator.toml and signoff/ota1.toml at every corner, with the routed DWA logic delays;
all four ended SIGNOFF PASS); it gives the worst figure of each row. The model figures that no
row judges come from the nominal model bench runs of that CI run. The model and agree benches
run their block decks at the same corner and seed, and every bench feeds ibias exactly 10 uA.

| figure | limit | result | run | source |
|---|---|---|---|---|
| SNDR at -3 dBFS, worst corner and mismatch sample | at least 72 dB | 76.10 dB (fast, sample 3) | CI run, model | model |
| SNDR at -3 dBFS, nominal, worst corner | at least 72 dB (own row) | 76.92 dB (fast) | CI run, model | model |
| SNDR at -3 dBFS, typical | at least 76 dB (stretch) | 77.39 dB (tt) | CI run, model | model |
| SFDR, DWA on, 1 % unit mismatch injected | at least 85 dB (stretch) | 93.30 dB (tt) | CI run, model | model |
| SFDR, DWA off, 1 % unit mismatch injected |  | 61.44 dB (tt) | CI run, model | model |
| SNDR, DWA off, 1 % unit mismatch injected |  | 56.64 dB (tt) | CI run, model | model |
| peak SNDR and its level |  | 79.20 dB at -1.5 dBFS (tt) | CI run, model | model |
| maximum stable amplitude |  | -0.5 dBFS (every corner) | CI run, model | model |
| in-band input noise, .noise estimate |  | 40 uV rms (33 uV slow, 47 uV fast) | CI run, noise deck of the model bench | extracted cdac1 and OTA1; other blocks schematic |
| model against transistors, accumulated codes | at most 3 codes | 2 codes (tt) | CI run, agree | model beside the transistors, extracted cdac1, comparator and OTA1; other blocks schematic |
| agree run, decisions the model's thresholds do not repeat | at most 2 (own row) | 0 (every corner) | CI run, agree | model beside the transistors, extracted cdac1, comparator and OTA1; other blocks schematic |
| agree run, one-cycle integrator state error | at most 0.1 LSB (own row) | 0.0148 LSB (fast) | CI run, agree | model beside the transistors, extracted cdac1, comparator and OTA1; other blocks schematic |
| model run with its block decks, CPU time | 2 CPU minutes | 2.71 CPU minutes at tt (1.74 at c9f61a2) | `make cpu` at 8e28686, idle machine | model and block runs, extracted cdac1, comparator and OTA1; other blocks schematic |
| DC input at 0.25 FS, mean output | 0.24 to 0.26 FS (tt), 0.23 to 0.27 FS | 0.250 FS (tt), 0.252 FS (fast) | CI run, dc | extracted cdac1, comparator and OTA1; other blocks schematic |
| power at 1.8 V, 27 C | at most 2.5 mW | 0.766 mW | CI run, dc | extracted cdac1, comparator and OTA1; other blocks schematic |
| start-up to settled common mode and codes | at most 32 cycles | 16 cycles (slow) | CI run, startup | extracted cdac1, comparator and OTA1; other blocks schematic |
| OTA1 DC gain with its load | at least 60 dB | 64.1 dB (fast) | CI run, ota1_ac | extracted OTA1 |
| OTA1 phase margin, both phases | at least 60 deg | 74.6 deg (fast); 74.7 deg alone (signoff/ota1.toml) | CI run, ota1_ac and ota1_loop | extracted OTA1 |
| int1 settling at 60 ns, slow, -40 and 85 C | at most 0.05 % | 0.0112 % (slow, 85 C) | CI run, int1_settle | extracted cdac1 and OTA1 |
| unit deviation of the drawn array | at most 0.25 % | 0.0059 % (fast) | CI run, array_ac | extracted cdac1 |
| comparator, 1 mV resolved | at most 1.2 ns | 1.056 ns (slow); 1.58 ns at 1 uV | CI run, comparator (signoff/comparator.toml) | extracted comparator, ideal phases |
| comparator integration nodes, extracted | within 0.5 % (plan) | drains 12.36 fF, 0.003 % apart; latch nodes 15.48 and 15.46 fF, 0.12 % apart (tt) | CI run, comparator | extracted comparator |
| DWA path, 1 mV overdrive, routed logic delays | at most 5 ns | 3.94 ns (slow), 4.45 ns at 1 uV | CI run, dwa_path | extracted comparator, routed logic |
| non-overlap gap | at least 5 ns | 6.72 ns (fast) | CI run, dwa_path | schematic clock generator |
| DWA logic, routed, violations and slack | 0, at least 0 ns | 0 violations, setup 1.09 ns, hold 0.52 ns | CI run, dwa_flow (ORFS, sky130_fd_sc_hd) | routed logic |
| quantizer threshold error, typical | at most 2 mV | 1.03 mV (tt) | CI run, quantizer deck of the model bench | extracted comparator |
| quantizer threshold error, five samples, mean plus 3 sigma | at most 31.25 mV | 21.2 mV (slow) | CI run, quantizer deck of the model bench | extracted comparator |
| block areas |  | cdac1 5,559 um2; comparator 4,052 um2; OTA1 7,466 um2 | CI run, lvs | drawn blocks |

![Model spectrum](model_spectrum.png)

The plots are drawn by doc/plots.py from the nominal tt run of the model bench in the table.
The spectrum is the model at tt with 1 % unit mismatch injected, DWA on and off. With DWA off the
mismatch appears as harmonics and a raised floor in band. With DWA on it is moved to high
frequencies, and the in-band floor is set by quantization and noise.

![SNDR against input level](model_sndr_level.png)

The loop overloads above about -0.5 dBFS, so the datasheet gives the maximum stable amplitude
(the highest level at which the SNDR stays within 3 dB of its peak) instead of a full-scale SNDR.
The model clips each integrator at the output range that its OTA's DC sweep shows, and after
1.2 FS held for 200 cycles the codes return to 4 +/- 1 for good 6 cycles after the input
returns to zero, with the typed-in parameters of tests/test_model.py, whose bound is 32 cycles.

![OTA1 gain against output level](ota1_gain.png)

![cdac1 layout](cdac1_layout.png)

![Comparator layout](comparator_layout.png)

The comparator (4,052 um2 by signoff's lvs figure comparator.area_um2): the two 400 fF sampling
and 100 fF hold capacitors on top, the switches above them, the StrongARM and SR latch as mirror
images about the axis, and the evaluate NOR beside the right tail.

![OTA1 layout](ota1_layout.png)

OTA1 (7,466 um2, ota1.area_um2): from the top, in the order of layout/ota1.tcl, the PMOS loads
and cascodes, the NMOS cascodes and folding sinks, the input pair in two rows mirrored about the
tail rail, the tail source, the bias PMOS, the bias NMOS and the bias resistors, each group in
its own tap ring. The pictures are drawn by layout/plot.py
(`make layout-plot`).

## Noise

ngspice has no periodic noise analysis, so the noise is a .noise estimate. The noise deck holds
the clocks at DC in each phase of the first integrator, integrates the held charge from 100 Hz to
1 THz, and refers it to the input through the sampling capacitance. The sampling part is never
taken below 2kT/Cs1, because the kit's low-threshold switch models give only 0.3 to 0.8 of kT/C.
The second integrator's noise is not simulated; an estimate puts it at about a fifth of the
first integrator's in band. The model adds the per-sample variance as a seeded Gaussian sequence.

## Design decisions

- The published design this follows is third order. Second order was chosen for stability
  margin, because the 9-level quantizer and the 0.5 scaling of the second integrator keep the
  loop stable to about -0.5 dBFS with ample SQNR at OSR 32.
- Gain boosting was dropped. A folded cascode with long devices gives 64 to 70 dB over the
  corners, which the model shows is enough.
- OTA1 takes 12.5 uA from the bias block for the 10 uA at the pin, so its tail runs at 75 uA.
  The first integrator's largest step is slew-bound, and with a 60 uA tail it settled only to
  0.096 % in 60 ns at slow and 85 C (int1_settle at commit bee02db, extracted cdac1 and OTA1). Its 40 um cascode bias resistors balance the sinks'
  headroom at the fast corner against the output swing at ss, 1.62 V, 85 C.
- A rail-to-rail input was dropped. The input is sampled on bottom plates through
  complementary low-threshold switches, which conduct from 0.3 to 1.5 V at every corner.
- The split supply became a single 1.8 V supply (1.62 to 1.98 V). The OTAs, switches and
  logic all run from it, so the references and common modes sit inside that rail.

## Corner crossings

Each block's shortest bench was also run at ss 1.62 V 85 C, ff 1.62 V 85 C, ff 1.98 V -40 C and
with the passives opposite to the transistors (`make crossings` at commit 5027136), with the
comparator and OTA1 as schematics. Every figure is in doc/crossings.md. All rows held there
except the quantizer threshold error at ff, 1.98 V, 85 C with high R and C, 3.54 mV against
2 mV, which is listed below. The thinnest margin is OTA2's lowest gain at ff, 1.62 V, 85 C,
60.28 dB against 60 dB, the case that the own row ota2_gain_low_hot holds in CI.

## Listed misses

Every signoff row is met. Four budgets of the project's own are not, and one row misses at a
corner crossing outside CI. All stand in signoff/pending:

| item | figure | reason |
|---|---|---|
| dc run CPU time | 14.9 CPU minutes at tt against 10 (`make cpu` at 8e28686, idle machine, before the hold marks, which added 3.9% to the startup run in an idle side-by-side run; 14.3 at c9f61a2) | larger time steps saved at most 3%; trtol 7 saved a third but let the DWA logic change d with its latch closed; Newton limits changed nothing; Gear integration took 40% more time points; device bypass took 4 to 14% off but would let the whole runs' comparators decide unlike the quantizer deck's; a longer d_cosim delay lost DWA outputs |
| model run CPU time | 2.71 CPU minutes at tt against 2 (`make cpu` at 8e28686, idle machine; 1.74 at c9f61a2) | paired runs on the same machine gave 2.56 CPU minutes for the code before the bias change and 2.44 for 8e28686, so the machine's speed moved the figure; no cut was tried |
| CI wall time | 32.7 minutes in the clean-clone CI run of 58bc2d8 against 30 (30.1 for 8e28686, 29.0 to 31.1 for the code of c9f61a2) | the comparator and dwa_path benches step finely only near the clock edges, the quantizer deck runs once a corner and sample, block decks run two at a time, the DWA flow runs on four threads beside the tests with the drawn blocks' configurations ahead of the robsig run, the startup run ends at 40 cycles, and the faults run their corners side by side; the whole-modulator runs, whose cycle counts and corners are the rows' own, took 10,333 of the 12,985 CPU seconds of the run of 58bc2d8 (design notes) |
| CI CPU time | 216.4 CPU minutes against 180 (run of 58bc2d8; 204.0 for 8e28686) | as above |
| quantizer threshold error at ff, 1.98 V, 85 C, high R and C | 3.54 mV against 2 mV (`make crossings` at 5027136, schematic comparator, brackets of 1.97 mV) | not mended; the row holds at the other four crossings and in CI |
