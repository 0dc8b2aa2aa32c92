# Design notes

Failures met on the way to the first circuit, with their cause and fix. Figures are from
schematic runs of `signoff sim` at the corner named.

## Amplifiers
- OTA1 first cut gave 57.2 dB at tt against the 60 dB row. The l=0.5 input pair loaded the
  folding node and the l=0.35 low-threshold PMOS cascode had a gm/gds near 13. We moved the
  input pair to l=1, the sinks to l=2 and both cascodes to l=1, which gives 69.1 dB at tt and
  66.7 dB at fast (ota1_ac).
- Lengthening the sinks moved the output common mode by -26 mV, because the CMFB replica no
  longer had the sinks' current density. The replica is now one finger of the sinks (w=4 l=2)
  in both OTAs.
- The first OTA2 had 14.6 mV of common-mode offset. Its tail and load mirrors had 3 um fingers
  against a 5 um diode, so the ratios were about 10% off. Every mirror now uses equal fingers.
- OTA1 lost 4.2 dB of gain at +/-0.25 V a side at slow, and OTA2 fell to 60.5 dB at +/-0.3 V
  at ss, 1.62 V, 85 C, because the cascodes ran out of headroom. The cascodes now run at a
  gm/ID of 15 to 16 and the PMOS sources at 0.5 uA/um, so they tolerate the smaller drop.
- OTA2 sees the gates of eight comparators, 166 fF a side while they evaluate, which is about
  five times the first estimate. Its integrate-phase loop crosses unity near 8 MHz, so int2
  settles to only 3 to 4% in 60 ns. This is a linear gain error on b2 and c2, which the loop
  shapes. It is left for the corner work, where the model will take it from the block runs.

## Whole modulator
- The first DC run averaged 4.5 codes instead of 5. The bench moved each input pin by
  FS/2 x 0.5 V instead of FS x 0.5 V, so the input was 0.125 FS. The source now moves each
  side by 0.5 V per unit of full scale.
- The 160-cycle run with the SPARSE solver and the 1 ns step ceiling that `.tran 1n` implies
  advanced about 1.65 us of simulated time a CPU minute, so the whole run would have taken
  about 15 CPU minutes, over the 10-minute budget. On a 20-cycle copy of the run, the KLU solver
  took 60 s, a 5 ns step ceiling 68 s, and both together 51 s, with the same codes. The
  whole-modulator decks now use both, and the whole dc run at tt took 414 s.
- The d_cosim model of the DWA logic cannot step back when the analog solver rejects a time
  step, so ngspice warns "XSPICE time is behind vtime". In the tt dc run of `signoff run
  signoff/robsig.toml` this happened 35 times in 160 cycles, with the logic at most 0.35 ns
  ahead of the analog time, and twice in the dwa_path run at slow. An input edge in that
  window can reach the logic up to 0.35 ns late. The DWA path keeps 1.46 ns of margin at
  slow, so we leave it, and the path figures carry that uncertainty.

## Quantizer
- The first quantizer resolved its outer thresholds at +/-78 mV instead of +/-437.5 mV at tt
  (quantizer bench). When the tails switch on, the reference pairs draw channel charge from
  ladder taps of about 8 kohm with 5 fF of wire, and the taps moved by up to 360 mV before the
  latch decided. A static preamplifier in front of a single-pair latch was tried and
  reverted, because its pairs saturate beyond about +/-70 mV. A 2 pF MIM capacitor on each
  tap holds the kick to a few millivolts, and the thresholds are now -510 to +512 mV.
- The remaining error is a scale of about 1.15 that grows slightly with the threshold. The
  comparator alone, with ideal sources, resolves its +/-0.5 V threshold within 10 mV. In the
  quantizer the eight comparators kick the shared input by about 33 mV differentially while
  the decoupled taps move by a few millivolts. We take this to be the cause, since the signal
  and reference pairs then decide at different common modes and the threshold scales with the
  ratio of their overdrives. The own row quantizer_thresholds (2 mV) stays pending. A sampled
  reference (the input and tap difference stored on capacitors in the sampling half) or an
  input buffer are the candidate fixes. The loop sees the error as a quantizer gain of about
  0.87, which a second-order loop with a 9-level quantizer tolerates.
- The dual-pair comparator decides correctly with each input anywhere in VCM +/- 0.35 V only
  while both inputs keep the same common mode. The outer comparators fail when the common
  mode moves about 90 mV off VCM (comparator bench, range_failures), because the threshold
  scales with the ratio of the two pairs' overdrives. The CMFB holds v2 within 10 mV of VCM
  in the modulator.
- The ladder first used w=0.35 units, where the kit's res_high_po head resistance of about
  700 ohm left little of the 1 kohm for the body. The units are now w=2.85 l=7.5.

## Clock generator and DWA path
- The first dwa_path run stopped with "Timestep too small" at clock edges. Ideal sources drove
  bare gates there (the 50 ohm clock and inputs into a few fF, and the dac_bridge outputs into
  the driver gates). Tolerances, gear integration and a PWL clock did not help. The bench now
  loads the clock pin with 50 fF and the comparator inputs with 0.5 pF a side, as the second
  integrator does, and the DWA wrapper gives each d output the 1 kohm drive resistance of a
  logic gate.
- The gap was 3.3 ns at fast, 4.1 ns at tt and 5.9 ns at slow, below the 5 ns row. A series
  switch between the ramp current source and the ramp capacitor dumped the source's channel
  charge, larger than the 122 fF ramp, onto the ramp. The sources now feed their ramps
  directly and the clear transistors sink their current, which gives 6.1 to 7.8 ns. The same
  change lifted the guard from ph2d to ph1 from about 0.5 ns to 2.4 to 3.2 ns. The clock
  generator now draws 54.5 uA at tt, since each 10 uA ramp current flows while its ramp is
  held clear.
- The DAC driver's enable edge was 0.297 ns at tt against 0.3 ns, so it would have failed at
  slow. Its NAND now has 4 um nfets and 6 um pfets, and the edge is at most 0.167 ns at slow.
- Two instances of the d_cosim library in one deck crash ngspice ("Duplicate value 1 in
  cm_irreversible"). Every deck has exactly one DWA instance.
