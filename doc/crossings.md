# Corner crossings

The sign-off corners move process, supply, temperature and passives together (slow: ss, 1.62 V,
-40 C, res and cap high; fast: ff, 1.98 V, 85 C, res and cap low). Outside CI we also run each
block's shortest bench at five corners that break those pairings:

| corner | process | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_low_hot | ff | 1.62 V | 85 C | low |
| ff_cold | ff | 1.98 V | -40 C | low |
| ss_passives_low | ss | 1.62 V | -40 C | low |
| ff_passives_high | ff | 1.98 V | 85 C | high |

The configuration is crossings/crossings.toml. It holds the block benches of signoff/robsig.toml
with the same decks and scripts, and the rows that those benches print with the same bounds and
units. Every row runs at every crossing corner, with no mismatch samples.

## Running

```
make crossings CROSSINGS_CORES=3
```

This runs `signoff run crossings/crossings.toml -v -j 3 --out build/crossings/signoff` and keeps the
whole output in build/crossings/crossings.log. A failing row does not stop make. The target uses
4 cores unless CROSSINGS_CORES is given.

## Results

Every figure below comes from one run of that command on the circuit of commit 5027136, with
the bias pin fed exactly 10 uA, the settling and quantizer decks starting from rest and the DWA
logic delays of the routed design. The figures are from the schematic except cdac1, which is
the extracted layout (build/layout/cdac1.gds, extracted by Magic) wherever a bench instantiates
it, in array_ac and int1_settle. This configuration holds the comparator and OTA1 as
schematics, not as their drawn layouts. switch_ron simulates bare kit devices of the cdac1
switch sizes.

| row | figure | limit | ss_hot | ff_low_hot | ff_cold | ss_passives_low | ff_passives_high | met |
|---|---|---|---|---|---|---|---|---|
| ota1_gain | ota1_ac.dc_gain_db | at least 60 dB | 66.85 | 62.15 | 68.07 | 65.04 | 69.22 | yes |
| ota1_gain_curve | ota1_ac.gain_drop_db | at most 4 dB | 3.32 | 2.09 | 0.336 | 0.871 | 0.971 | yes |
| ota1_pm | ota1_ac.pm_deg | at least 60 deg | 77.78 | 75.83 | 76.10 | 75.06 | 78.43 | yes |
| ota1_pm_sampling | ota1_ac.pm_samp_deg | at least 60 deg | 77.78 | 75.83 | 76.10 | 75.06 | 78.43 | yes |
| ota1_cm_pm | ota1_ac.cm_pm_deg | at least 45 deg | 79.88 | 83.69 | 84.46 | 76.21 | 84.06 | yes |
| ota2_gain | ota2_ac.gain_min_db | at least 60 dB | 63.66 | 60.28 | 66.95 | 63.47 | 67.95 | yes |
| ota2_pm | ota2_ac.pm_deg | at least 60 deg | 86.21 | 84.00 | 83.48 | 85.88 | 84.79 | yes |
| ota2_pm_sampling | ota2_ac.pm_samp_deg | at least 60 deg | 100.42 | 87.71 | 86.19 | 107.65 | 87.46 | yes |
| ota2_cm_pm | ota2_ac.cm_pm_deg | at least 45 deg | 73.61 | 83.18 | 81.42 | 73.72 | 78.29 | yes |
| int1_settle | int1_settle.error_pct | at most 0.05 % | 0.0107 | 0.00396 | 0.0016 | 0.00326 | 0.00537 | yes |
| int2_settle, int2_settle_all | int2_settle.error_pct | at most 0.1 % | 0.0345 | 0.00475 | 0.00018 | 0.00122 | 0.0106 | yes |
| array_match | array_ac.max_dev_pct | at most 0.25 % | 0.00448 | 0.00588 | 0.0059 | 0.00596 | 0.00446 | yes |
| array_spread | array_ac.sigma_pct | at most 0.11 % | 0.00435 | 0.00571 | 0.00574 | 0.00572 | 0.00434 | yes |
| array2_spread | array2_ac.sigma_pct | at most 0.22 % | 0 | 0 | 0 | 0 | 0 | yes |
| switch_ron | switch_ron.ron_max_ohm | at most 20000 ohm | 7904 | 4289 | 2517 | 16840 | 2826 | yes |
| ph2_width | clkgen.ph2_width_ns | at least 65 ns | 69.22 | 71.50 | 71.39 | 70.59 | 69.04 | yes |
| dwa_path | dwa_path.path_ns | at most 5 ns | 3.60 | 3.41 | 3.19 | 3.68 | 3.23 | yes |
| dwa_path_1uv | dwa_path.path_1uv_ns | at most 5 ns | 3.89 | 3.64 | 3.31 | 4.03 | 3.36 | yes |
| nonoverlap_gap | dwa_path.gap_ns | at least 5 ns | 7.92 | 5.87 | 6.27 | 6.56 | 8.54 | yes |
| comparator_regen | comparator.regen_1mv_ns | at most 1.2 ns | 0.702 | 0.511 | 0.32 | 0.809 | 0.34 | yes |
| quantizer_thresholds | quantizer.max_threshold_error_mv | at most 2 mV | 0.99 | 0.557 | 0.937 | 1.29 | 3.54 | no |
| quantizer_spread | quantizer.max_threshold_error_mv | at most 31.25 mV | 0.99 | 0.557 | 0.937 | 1.29 | 3.54 | yes |

Without samples the array spreads show only the layout's systematic error (array_ac) or none at
all (array2_ac, schematic), so the sampled rows of signoff/robsig.toml still cover mismatch.

## Misses and repairs

- The first run of this configuration found OTA2 at 59.915 dB at ff_low_hot against 60 dB.
  An operating point at +0.3 V a side showed 0.27 V across the cascode of each swinging output
  against a saturation voltage of about 0.13 V, so their output conductance was about twice its
  value at zero output. The cascodes and their bias replicas are now twice as wide, which gives
  61.18 dB there, and the own row ota2_gain_low_hot of signoff/robsig.toml keeps the case.
- That first run also used an earlier comparator with 0.42 um clear switches. At
  ss_passives_low it repeated its last decision at 1 uV, because the clear switches left about
  1.2 uV of each decision's kick on the gates when ph2 ended, and the DWA path at 1 uV gave no
  value. The switches are four times wider, and the comparator row runs at every crossing.
- The earlier runs found the quantizer thresholds at 4.13 to 6.00 mV at every crossing, from a
  threshold gain of about 0.987 that the comparator's dummy switches on its plates now cancel.
  At 5027136 they miss 2 mV only at ff_passives_high, with 3.54 mV: threshold 5 lies at
  191.04 mV against 187.5 mV and threshold 4 at 59.72 mV against 62.5 mV, with no bubble. The
  search brackets there are 1.97 mV wide, so each threshold is known to about +/-1 mV. This
  case is not mended and stands in signoff/pending.
- The earlier runs fed the bias pin 10 uA with 1 Mohm beside the source, about 10.9 uA in all.
  At exactly 10 uA OTA2's lowest gain at ff_low_hot is 60.28 dB, against 61.18 dB before. The
  bias block's new finger split is not the cause: with the former bias block the same deck
  gives 60.31 dB. The own row ota2_gain_low_hot of signoff/robsig.toml holds this case.
- OTA1 now takes 12.5 uA with 40 um bias resistors (design notes, First integrator settling).
  Its gain drop at ss_hot is 3.32 dB, against 3.47 dB in the earlier run.

Thin margins that still hold: ota2_gain at 60.28 dB against 60 dB at ff_low_hot, ota1_gain_curve
at 3.32 dB against 4 dB at ss_hot, and nonoverlap_gap at 5.87 ns against 5 ns at ff_low_hot.

## Verdict

The run of 5027136 ends SIGNOFF FAIL on the one missed row, quantizer_thresholds at
ff_passives_high. The configuration holds none of the model, logic or lock items of
signoff/robsig.toml, and it is not run in CI.
