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

Every figure below comes from one run of that command on the blocks as committed, with the
settling and quantizer decks starting from rest and the DWA logic delays of the routed design. The figures are from the schematic except
cdac1, which is the extracted layout (build/layout/cdac1.gds, extracted by Magic) wherever a
bench instantiates it, in array_ac and int1_settle. switch_ron simulates bare kit devices of the
cdac1 switch sizes.

| row | figure | limit | ss_hot | ff_low_hot | ff_cold | ss_passives_low | ff_passives_high | met |
|---|---|---|---|---|---|---|---|---|
| ota1_gain | ota1_ac.dc_gain_db | at least 60 dB | 68.22 | 64.47 | 69.70 | 66.74 | 70.32 | yes |
| ota1_gain_curve | ota1_ac.gain_drop_db | at most 4 dB | 3.47 | 2.12 | 0.347 | 0.851 | 1.1 | yes |
| ota1_pm | ota1_ac.pm_deg | at least 60 deg | 78.09 | 76.21 | 76.54 | 75.55 | 78.66 | yes |
| ota1_pm_sampling | ota1_ac.pm_samp_deg | at least 60 deg | 78.09 | 76.21 | 76.54 | 75.55 | 78.66 | yes |
| ota1_cm_pm | ota1_ac.cm_pm_deg | at least 45 deg | 80.55 | 84.13 | 84.98 | 77.05 | 84.48 | yes |
| ota2_gain | ota2_ac.gain_min_db | at least 60 dB | 63.28 | 61.18 | 68.23 | 64.65 | 68.36 | yes |
| ota2_pm | ota2_ac.pm_deg | at least 60 deg | 86.40 | 84.15 | 83.63 | 85.99 | 84.89 | yes |
| ota2_pm_sampling | ota2_ac.pm_samp_deg | at least 60 deg | 101.44 | 88.05 | 86.50 | 106.32 | 87.73 | yes |
| ota2_cm_pm | ota2_ac.cm_pm_deg | at least 45 deg | 72.89 | 82.25 | 80.73 | 72.91 | 77.94 | yes |
| int1_settle | int1_settle.error_pct | at most 0.05 % | 0.0331 | 0.00433 | 0.00161 | 0.00407 | 0.0109 | yes |
| int2_settle, int2_settle_all | int2_settle.error_pct | at most 0.1 % | 0.0215 | 0.00239 | 9.4e-05 | 0.000736 | 0.00476 | yes |
| array_match | array_ac.max_dev_pct | at most 0.25 % | 0.00448 | 0.00588 | 0.0059 | 0.00596 | 0.00446 | yes |
| array_spread | array_ac.sigma_pct | at most 0.11 % | 0.00435 | 0.00571 | 0.00574 | 0.00572 | 0.00434 | yes |
| array2_spread | array2_ac.sigma_pct | at most 0.22 % | 0 | 0 | 0 | 0 | 0 | yes |
| switch_ron | switch_ron.ron_max_ohm | at most 20000 ohm | 7904 | 4289 | 2517 | 16840 | 2826 | yes |
| ph2_width | clkgen.ph2_width_ns | at least 65 ns | 69.67 | 71.90 | 71.94 | 70.89 | 69.88 | yes |
| dwa_path | dwa_path.path_ns | at most 5 ns | 3.89 | 3.63 | 3.31 | 4.02 | 3.36 | yes |
| dwa_path_1uv | dwa_path.path_1uv_ns | at most 5 ns | 4.31 | 3.96 | 3.46 | 4.47 | 3.58 | yes |
| nonoverlap_gap | dwa_path.gap_ns | at least 5 ns | 7.47 | 5.48 | 5.72 | 6.26 | 7.7 | yes |
| comparator_regen | comparator.regen_1mv_ns | at most 1.2 ns | 0.998 | 0.738 | 0.43 | 1.13 | 0.48 | yes |
| quantizer_thresholds | quantizer.max_threshold_error_mv | at most 2 mV | 4.27 | 5.84 | 6 | 4.16 | 4.13 | no |
| quantizer_spread | quantizer.max_threshold_error_mv | at most 31.25 mV | 4.27 | 5.84 | 6 | 4.16 | 4.13 | yes |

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
- The quantizer thresholds miss 2 mV at every crossing corner, with 4.13 to 6.00 mV. The largest
  error is always at an outer threshold, which lies inside its nominal value (a gain of about
  0.987), and no bubble was seen. This is the pending row quantizer_thresholds. The search
  brackets are at most 2 mV wide, so each threshold is known to about +/-1 mV. (An earlier run,
  with brackets of up to 5 mV and the deck starting from the operating point, gave 2.96 to
  5.62 mV.)

Thin margins that still hold: comparator_regen at 1.13 ns against 1.2 ns at ss_passives_low,
ota1_gain_curve at 3.47 dB against 4 dB at ss_hot, and ota2_gain at 61.18 dB at ff_low_hot.

## Verdict

The run ends SIGNOFF FAIL on the one missed row, quantizer_thresholds. The configuration
holds none of the model, logic or lock items of signoff/robsig.toml, and it is not run in CI.
