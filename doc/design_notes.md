# Design notes

Failures met on the way, with their cause and fix. Figures are from schematic runs of
`signoff sim` at the corner named, except where the extracted cdac1 array is named.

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
- OTA2 saw the gates of eight comparators, 166 fF a side while they evaluated, and its
  integrate-phase loop crossed unity near 8 MHz, so int2 settled to only 3 to 4% in 60 ns.
  With the sampled quantizer inputs the comparators leave v2 while int2 integrates, and the
  loop crossed unity at 13 MHz. The int2_settle bench (1 V step, quantizer as load) then gave
  0.9% at tt and 3.2% at slow, 85 C. OTA2 now runs at OTA1's currents (60 uA tail) with a
  smaller input pair, which gives 33 MHz at tt and 0.046 to 0.17% in the same bench.
- The remaining 0.17% at slow, -40 C settled with a 10 ns time constant, against the 4 ns that
  the OTA2 loop alone gives. The bottom-plate switches of Cs2 (nfet w=1, pfet w=2) have about
  13 kohm at VCM there, a 5 ns pole in series with 0.4 pF. They are now four times wider, and
  int2_settle gives 0.002 to 0.009% at slow.
- At the corner crossing ff, 1.62 V, 85 C, OTA2's lowest gain over +/-0.3 V a side was
  59.9 dB against 60 dB, because its cascodes, at OTA1's density, had about 0.27 V across them
  at the swing ends. The cascodes and their bias replicas are now twice as wide, which gives
  61.2 dB there, and the own row ota2_gain_low_hot keeps that case.

## Whole modulator
- The first DC run averaged 4.5 codes instead of 5. The bench moved each input pin by
  FS/2 x 0.5 V instead of FS x 0.5 V, so the input was 0.125 FS. The source now moves each
  side by 0.5 V per unit of full scale.
- The 160-cycle run with the SPARSE solver and the 1 ns step ceiling that `.tran 1n` implies
  advanced about 1.65 us of simulated time a CPU minute, so the whole run would have taken
  about 15 CPU minutes, over the 10-minute budget. On a 20-cycle copy of the run, the KLU solver
  took 60 s, a 5 ns step ceiling 68 s, and both together 51 s, with the same codes. The
  whole-modulator decks now use both, and the whole dc run at tt took 414 s.
- The sampled quantizer, the phr stage and OTA2 at OTA1's currents raised the whole run from
  about 430 to 610 time points a cycle, and the 160-cycle dc run took 585 to 830 CPU seconds
  with other runs on the machine. A 10 ns step ceiling and gear integration were both slower
  on a 24-cycle copy. The dc run now settles for 8 cycles instead of 16 and measures the 128
  that the specification asks for, 138 cycles in all. `make cpu` on an otherwise idle machine
  gives 7.63 CPU minutes for it at tt (2.49 for startup), and the runs of `signoff run
  signoff/robsig.toml` took 534 to 557 s at the three corners with five other runs beside them.
- The d_cosim model of the DWA logic cannot step back when the analog solver rejects a time
  step, so ngspice warns "XSPICE time is behind vtime". In the tt dc run of `signoff run
  signoff/robsig.toml` this happened 35 times in 160 cycles, with the logic at most 0.35 ns
  ahead of the analog time, and twice in the dwa_path run at slow. An input edge in that
  window can reach the logic up to 0.35 ns late. The path figures now include the largest lag
  of their own run.

## Quantizer
- The first quantizer resolved its outer thresholds at +/-78 mV instead of +/-437.5 mV at tt
  (quantizer bench). When the tails switched on, the reference pairs drew channel charge from
  ladder taps of about 8 kohm with 5 fF of wire, and the taps moved by up to 360 mV before the
  latch decided. A static preamplifier in front of a single-pair latch was tried and
  reverted, because its pairs saturate beyond about +/-70 mV. A 2 pF MIM capacitor on each
  tap held the kick to a few millivolts and left a scale error of about 1.15 (74 mV).
- Inside the loop that quantizer did much worse. In a whole run at typical each ph1d fall
  pulled v2's common mode from 0.90 V to about 0.43 V and cut its differential value by 31%
  while the comparators decided, because eight signal pairs drew their channel charge from
  v2 itself. The quantizer's gain in the loop was about 0.2. Each comparator now has its own
  100 fF sampling capacitors. While int2 integrates, their plates take the ladder taps and
  the input gates are cleared to VCM. In the sampling phase the gates float and the plates
  follow v2, and the plates are released on the ph1 fall, before the latch fires on ph1d.
  The kick then stays on the gates, one input pair serves, and the tap capacitors are gone.
  In the dc run at tt, v2's common mode stays within 0.90 to 0.91 V at the decisions and v2
  lies at most 0.0074 LSB outside the decided code's bin.
- With both plates released, the gates of the first cut had only their own few femtofarads
  to ground, so the channel charge of the pair pulled them down when the tail switched on. A
  hold capacitor on each gate keeps them up.
- The first sampled comparator lost a third of its decisions in the quantizer bench. The SR
  latch was reset when the StrongARM was precharged, because the latch node that rose first
  turned on the opposite latch nfet onto a drain still at 0 V and pulled the other latch node
  low. The drains are now precharged strongly and the latch nodes weakly, the SR latch only
  listens while ph2 is low, and the StrongARM is reset about 1.5 ns after ph2 rises (phr).
- ngspice still flipped SR latches at that reset with a 2 ns step ceiling and once in 86
  cycles with 1 ns. The same record was clean with 0.5 ns, with trtol=1 and with
  reltol=1e-4, and with breakpoints around the one failing reset, so these flips are
  numerical. The quantizer bench runs with a 0.5 ns ceiling. The dc runs keep 5 ns, and the
  in-loop threshold figure would show a flipped decision as v2 far outside its bin.
- The CI run of 4da2eb0 on the project's CI machine failed agree_decisions at tt with 3
  decisions against 2. Read on this machine, the agree run at tt with glibc's FMA and AVX2
  mathematics switched off (a stand-in for arithmetic that differs in the last bits) gave 2,
  and neither was near a threshold: in cycle 69 comparator 3 decided correctly with v2 30 mV
  under its threshold, then flipped 84.2 ns into the cycle, 5 ns into its hold, with ph2 still
  low and its gates steady at -20 mV. ngspice had just taken a 1.9 ns step and then a 0.46 ns
  one, and no node drove the latch, so the flip is numerical, as at the reset before. The
  in-loop row cannot see such a flip, since it lands on the comparator whose threshold v2 is
  nearest, here 0.24 LSB outside the bin. The whole runs (dc, agree, startup) now carry a
  breakpoint every 0.5 ns from 79 to 90.5 ns into each cycle (benches/marks.spice). In the
  first 72 cycles of the same stand-in run the marks left all eight latches unflipped through
  every hold, where one flipped without them, for 17% more accepted time points, 10% fewer
  rejected ones and 4.6% more analysis time (497 against 520 s, run by hand side by side). On
  the idle machine the 40-cycle startup run at tt took 257 s with the marks and 248 s without,
  side by side.
- The clean-clone CI run of 58bc2d8 took 32.7 minutes and 216.4 CPU minutes against 30.1 and
  204.0 for 8e28686 and ended with all four configurations SIGNOFF PASS. The dc runs took 1,502
  to 1,548 s against 1,293 to 1,380, startup 439 to 512 s against 381 to 437 and the agree
  transistor runs 1,396 to 1,464 s against about 1,305. agree_decisions gave 0 at every
  corner, the in-loop row 0.0102 LSB at slow and 0.001 at tt, and from cycle 18 of the agree
  run at tt v1 lay within -0.29 to 0.29 V and v2 within -0.37 to 0.38 V at the decisions, with
  both common modes within 7 mV of VCM (agree runs of b445809 at tt by `signoff sim`, whose
  transistor deck is that of 58bc2d8). The CI run of b445809 before it took 53.7 minutes
  with every whole run about twice as long (startup 852 to 897 s, against 257 s for the same
  deck on the idle machine afterwards), so that machine was slow during it.
- The released plates take part of the input switches' channel charge, which grows with the
  plate voltage, so the thresholds shrink by a few percent: +/-421 mV for +/-437.5 mV with an
  0.84 um pfet, 100 fF sampling and 50 fF hold capacitors, 5.9 mV worst error at tt with the
  smallest pfet, 200 fF sampling and 100 fF hold capacitors, and 4.7 mV with 400 fF sampling
  capacitors, when quantizer_thresholds (2 mV) was pending at 4.8 mV in CI. A quantizer
  gain of 0.987 does not matter to the loop, and the in-loop row holds LSB/4.
- Half-size dummy switches on the plates, clocked against the input switches and shorted
  across, take back the channel charge that the released plates kept. The kit's smallest
  width is 0.42 um, so the input switches went to 0.84 um to give the dummies half their
  size. The largest threshold error fell from 4.8 to 1.37 mV at tt (quantizer bench,
  schematic, `signoff sim signoff/robsig.toml quantizer --corner tt --samples 0`), within the
  2 mV row, and this is the circuit that was drawn.
- Clearing the gates to VREFP instead of VCM gave the pair more overdrive, but the pair then
  conducted in reset and coupled both gates through the floating tail, and the thresholds
  moved by up to 47 mV. The gates are cleared to VCM through a transmission gate, because the
  nfet alone left part of the last kick on the gates at slow, -40 C, and the comparator failed
  its alternating 1 uV decisions. With 200 fF sampling capacitors 0.6 of the input reaches
  the gates, and 1 mV is resolved in 1.01 ns at slow.
- A 12 um input pair (half the offset) slowed the latch to 1.27 to 1.45 ns at slow, over the
  1.2 ns row, and was reverted. The offset seen at v2 is cut instead by 400 fF sampling
  capacitors, so 0.76 of the input reaches the gates. The quantizer spread (five samples) is
  then 25 mV at three sigma against 31 mV.
- With 400 fF on the plates, the 0.42 um clear and tap switches left about 1 uV of each
  decision's kick when ph2 ended at slow, -40 C (a 22 ns time constant), and the comparator
  repeated its last decision at 1 uV. They are four times wider now.
- The SR latch side of the decision (gated buffer, then qb, then q) set the last 0.2 ns at
  slow. A 10 um tail and an SR latch twice as strong bring 1 mV to 1.08 ns there.
- The dual-pair comparator of the first circuit decided wrongly when the input common mode
  moved about 90 mV off VCM. The sampled comparator takes only the differences of the plates,
  and the comparator bench gives no wrong decision over VCM +/- 0.35 V.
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
- The DWA path was timed into 10 fF with 0.15 ns bridge edges. Each d pin draws 13.3 to 15.5 fF
  over a full swing (charge over swing, ph2d high, across the corners), so the SDC now loads the
  ports with 16 fF of pin and 10 fF of wire. The latch to d delay at ss_n40C_1v60 grew from
  1.053 to 1.239 ns and the d edge to 0.9 ns (0 to 100%).
- The bridge starts its ramp at the event while STA times d to the middle of its edge, which
  added half a ramp (0.45 ns) to the path, and the 1 kohm resistor behind the bridge slowed
  the Liberty edge a second time. The latch delay now gives back half the ramp and the
  resistor is 100 ohm.
- The logic can run up to 0.35 ns ahead of the analog time. measure.path reads the largest lag
  of each run from its log and adds it to the path figures.

## Drawn array
- The first Magic DRC run of layout/cdac1.py found psdm over the right top-plate switch (a sign
  slip in the mirrored block), metal pads under minimum area around the via stacks, li short
  of its contacts and a poly pad widened at the diffusion edge. All were drawn again.
- A via2 0.1 um from capm still failed Magic's capm.8, while KLayout found nothing. The vias sit
  0.2 um away now, inside a plate margin widened to 0.6 um.
- The summing-side wiring adds about 60 fF to each summing node (80 fF in the first cut with
  0.5 um lines 0.5 um apart), which raised int1's settling error at slow, 85 C from 0.018% on
  the schematic to 0.028% on the extracted array (0.03% in the first cut).
- The planted layout fault first ran a metal 3 tail as long as one plate under the opposite
  topn line, which moved the unit by only 0.18 to 0.23%. It now runs over two columns. A
  three-column tail reached the dummy ring's vcmi strap and shorted the unit, which is not a
  slip worth planting.

## Set-up
- On a fresh clone `make typical` stopped in layout/cdac1.py with "No module named 'gdstk'"
  and `make test` with "No module named pytest", because the Python packages had been
  installed by hand. Both commands now create build/venv from requirements.txt when it is
  missing and run its Python in every rule (mk/setup.mk), .ci/run reaches it through `make
  test`, and a missing program stops the run with one line that names it.

## Drawn comparator and OTA1
Both are drawn by Magic scripts that place the kit's device generators and draw their own
wires (layout/comparator.tcl, layout/ota1.tcl), extracted flat with capacitance only and
parallel devices merged (layout/extract.tcl, layout/merge_fingers.py), and given to signoff
through each cell's extracted key.
- The first extraction went through the generator subcells, and Magic counted diffusion shared
  across a subcell edge twice on some nets and once on their mirror images: reset_drain carried
  2.9 um2 of drain area against 2.03 um2 on set_drain. Each cell is now flattened before it is
  extracted, and the merged totals equal the finger-by-finger ones.
- The first drawn comparator tripped at +62 uV at tt, against 0.24 uV for the schematic, so an
  input alternating by 1 uV about zero never turned q over, and the comparator bench stopped
  with "q did not switch". Both benches now find the trip point first with a
  twelve-step successive approximation on the input and take each overdrive about it; they
  print it as trip_uv.
- The first drawn comparator resolved 1 mV in 1.42 ns at slow against 0.93 ns for the schematic
  (a short deck of one comparator on the extraction). Setting one group of extracted wiring
  capacitances to zero at a time gave back 0.23 ns for the latch nodes (5.8 fF each), 0.11 ns
  for the SR latch and outputs and 0.08 ns for evaluate (26.6 fF, most of it a metal 3 spine
  0.3 um from vss over 44 um, down to the NOR below the SR latch). The input pair, drawn as
  two 3 um fingers, was 0.11 ns slower than the schematic's one 6 um finger, since the kit's
  model is binned by finger width. Wider latch devices (twice: 0.12 ns slower), wider buffers
  (0.06 ns slower) and a wider tail (no change) did not help. Attempt 1 moved the NOR beside
  the tails, which halved evaluate to 13.6 fF: 1.17 ns. Attempt 2 made each pair device two
  6 um fingers at l = 0.35 (4.2 um2 against 3 um2, 3.8 mV sigma against 4.5 mV): 1.09 ns on
  the short deck. This is the drawn circuit.
- With the NOR on the reset side, evaluate, evaluate_mid, ph1d and phr couple 0.004 to
  0.006 fF more to gate_n, plate_n and set_bar than to their mirror nets, and the drawn
  comparator trips at about +0.33 mV at tt (+0.19 mV slow, +0.41 mV fast), against 62 uV before
  the move. That is a fifteenth of one sample's random offset (3.8 mV sigma at the gates) and
  moves all eight thresholds together.
- On the drawn comparator the quantizer thresholds shrank by about 0.45% at slow and 0.3% at
  tt and fast, a worst error of 2.05 mV at slow and 2.13 mV at fast against 1.24 mV at tt
  (quantizer bench with 0.5 mV brackets in place of 2 mV, run by hand on the extracted
  comparator; the quantizer_thresholds row is judged at tt). The half-size dummies took back
  too little of the switches' channel charge. Dummies of 0.5, 0.55, 0.6 and 0.7 um gave 1.72,
  1.71, 1.46 and 1.15 mV at slow, but 0.7 um overshot to 2.77 mV at tt and 3.23 mV at fast,
  and 0.5 um gave 0.48 mV at tt and 0.52 mV at fast. The dummies are 0.5 um now.
- At fast the first 1 uV decision after the operating point came out high at -1 uV, so the
  comparator bench saw no edge in cycle 1. From the second cycle on the decisions alternate.
  The bench now lets cycles 0 and 1 settle and times cycles 2 to 5.
- signoff holds a block's own configuration to benches in which every cell is drawn. The
  comparator bench took its phases from the clock generator and ota1_ac its bias and
  common-mode feedback from their blocks, so both rows were "met on the schematic" only. The
  comparator bench now runs on ideal phases with the clock generator's typical timing
  (ideal sources behind 50 ohm stalled the transient at the phr edge at slow; 200 ohm into the
  gate loads does not), and signoff/ota1.toml runs ota1_loop, OTA1 with an ideal 10 uA bias
  sink and the common-mode feedback block's capacitors. The robsig run keeps ota1_ac with the
  real blocks, and dwa_path and the quantizer bench keep the clock generator.
- OTA1's offset samples at tt on the merged extraction (ota_offset, five samples, `signoff
  sim signoff/robsig.toml ota_offset --corner tt`) are -1.06, 0.67, 2.56, -0.35 and -1.47 mV
  (sigma 1.61 mV), against -2.42, -0.21, -1.14, 2.15 and -1.24 mV (sigma 1.71 mV) on the
  schematic. The merged netlist lists its devices in another order, so each seed's draws land
  on other devices and the samples differ one by one, but the spread is the same: every
  merged device carries its fingers' total width, so its draw has the sigma of that area.
- With both blocks drawn the DWA path at slow is 3.95 ns at 1 mV and 4.47 ns at 1 uV
  (dwa_path, `signoff sim ... --corner slow --samples 0`), against 3.97 and 4.41 ns on the
  schematic before the pair and NOR changes.
- In a dc run at tt with both blocks drawn (138 cycles, 0.25 FS, v1 and v2 saved at every
  ph1d fall, run by hand from the bench's deck), from cycle 20 on v1 lies within 0.10 to
  0.18 V differential with its common mode at 0.896 to 0.898 V, and v2 within 0.03 to 0.30 V
  with its common mode at 0.906 V, moving by at most 18 mV within 5 ns of a decision. The
  plan's swings at -3 dBFS are 0.43 and 0.56 V, and the common modes 0.9 V.
- With both blocks drawn, the 138-cycle dc run at tt took 13.1 CPU minutes on an idle machine
  (788 s, `signoff sim signoff/robsig.toml dc --corner tt`, as `make cpu` runs it), over the
  10-minute budget; startup took 4.4 and the model run 1.4 minutes. On 30-cycle runs of the
  same deck, under the same load, the drawn cells cost 185 s against 182 s for the current
  schematics and 167 s for the comparator schematic of the last CI run, and a step ceiling
  of 7.5 or 10 ns in place of 5 ns saved at most 3%. Where the rest of the rise comes from
  is not yet found; the budget stands pending.
- The clean-clone CI run of commit 8574a63 took 35.1 minutes and 220.5 CPU minutes on 8 cores,
  against 30 minutes and 180 CPU minutes (30.3 minutes and 167 CPU minutes before the blocks
  were drawn). The comparator bench left the robsig run, since signoff/comparator.toml runs it
  on the drawn cell alone, which saved about 9.5 CPU minutes; the trip point searches added a
  run to every comparator and dwa_path run. No further cut was made, and both budgets stand
  pending with the dc run's.
- ngspice cuts the truncation tolerance trtol from 7 to 1 in any deck that holds XSPICE
  devices, and the whole runs hold the d_cosim DWA logic. With `set xtrtol=7` a dc run at tt
  took 518 CPU seconds with two other runs beside it, against 788 on an idle machine, with
  24,013 time points instead of 56,822 and the same mean (0.251953 FS), and the agree run at
  tt gave 0 disagreeing decisions and a 0.0069 LSB replay error. But inloop_thresholds read
  0.48 LSB: in cycle 45 the d lines changed 1.5 ns after ph2 rose, with the DWA latch closed,
  just after an "XSPICE time is behind vtime" event 85.4 ns into the cycle, near ph2's rise.
  d_cosim cannot take back a time step that ngspice rejects after the logic has run; at trtol
  1 the lag events of the last CI run fell 80.5 to 84.7 ns into the cycle, with one at 86.8 ns
  at slow. The startup run at slow also took 21 cycles instead of 16. The whole runs keep
  trtol at 1.
- On a 20-cycle copy of the dc run at trtol 1, 3,227 of 11,773 time points were rejected, at
  3.7 Newton iterations a point, and 73 of the 100 CPU seconds went to loading the matrix.
  An iteration limit of 40 (itl4) and device bypass left the counts unchanged, so the
  rejections are truncation-error rejections and not failed Newton solutions.
- The comparator and dwa_path benches capped the time step at 20 ps over every cycle, which
  gave about 390,000 time points a dwa_path run and 600 s a corner under CI's load. Only the
  clock edges that set the stored charges, the decision and the path behind it need the fine
  step, so a PWL source puts a breakpoint every 40 ps in two windows of each
  cycle (0.2 to 5.2 and 78.3 to 82.5 ns on the comparator bench's ideal phases; 0 to 6.5 and
  77.5 to 88.5 ns with the clock generator, to cover every corner), and the cap elsewhere is
  1 ns. A reset drops an alter, so dwa_path sets the marks again after each reset. Against
  the 20 ps runs, the paths moved by at most 0.02 ns, the 1 mV regeneration times by 0.2%,
  the 1 uV ones by 1.4% and the trip points by 2 uV at every corner (`signoff sim`, each
  bench at the three corners side by side), and each run took under a third of the time:
  about 190 s a dwa_path corner and 110 s a comparator corner.
- The model bench runs the quantizer deck for its terms at every corner and sample, and the
  quantizer bench ran the same deck again with the same seeds, which gave the same thresholds
  (11.0386 mV at tt sample 1 in both, for example): about 26 CPU minutes of CI twice over.
  The model bench now prints the quantizer figure, and the two quantizer rows read it.
- The model and agree benches ran their eight block decks one after another, about 130 s of
  wall time a model run, and the agree run's transistor deck after them. The block decks now
  run two at a time, the quantizer deck beside the rest, and the agree run's transistor deck
  beside them: a model run at tt took 88 s of wall time with the same figures and CPU time
  (`signoff sim`). The CPU time of a model run with its block decks is about 130 s (cpu_s of
  that run), over the 2-minute budget; the quantizer deck, which holds the drawn comparator
  eight times, takes most of it.
- The clean-clone CI runs of db9462f and fe09a1c took 35.9 and 34.3 minutes and 212 and 213
  CPU minutes, against 35.1 and 220.5 for 8574a63, although the cuts above took about 55 CPU
  minutes of runs out of CI. The unchanged whole runs, with the same number of time points,
  took 30 to 55% more CPU time than in the run of 8574a63 (dc at tt: 1,194 s for 56,739 points
  against 881 s for 56,822), and the same 20-cycle dc deck took 100 s at one time of this day
  and 140 s twenty minutes later, each beside two other runs, so the machine's speed moved by
  that much. In the run of fe09a1c the agree run at slow, which signoff starts after the
  startup runs because its row follows theirs, ended last (385 to 1,712 s of the robsig run),
  and the faults took 156 s after it. `make cpu` on the idle machine after that run gave
  15.8 CPU minutes for the dc run at tt, 6.9 for startup and 2.65 for a model run. The CI,
  dc and model budgets stand pending with these figures.
- The CI run of 03797d7 on another machine stopped in the comparator bench at tt and one more
  corner: "Timestep too small; time = 3.28125e-06, timestep = 1.25e-22", 21 periods into the
  input range run, whose marks were a repeating PWL of one point a period. ngspice folds the
  time back into a repeating pattern with a floor, and a time that lands an ulp short of the
  wrap sets the next breakpoint an ulp ahead; a step of about 1e-21 s does not converge. The
  same run here passed, but with glibc's FMA and AVX2 mathematics functions switched off
  (GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA) it stopped the same way at slow, 19 periods
  in. The comparator, dwa_path and quantizer decks now write their marks out for every cycle
  of the run as one vector, with no repeat, and the input range run takes none. With and
  without the switch, the comparator bench passed at all three corners with the figures of
  before (slow: 1.0564 and 1.5838 ns) and dwa_path at slow gave 3.9427 and 4.4572 ns
  (`signoff sim`); without it the quantizer deck gave 0.962 mV at tt and 2.323 mV at slow
  against 0.960 and 2.354 mV (run by hand on the cells of the fe09a1c CI run).
- In the CI run of fe09a1c the set-up took about 190 s before any configuration started, 150 s
  of it the DWA flow (ORFS on one thread), which started only after `make test`; the three
  drawn blocks' configurations then ran beside the first three minutes of the robsig run,
  which waits for the flow because signoff compares its [[rebuilt]] delays first. .ci/run now
  starts the flow in the background before the tests (it uses only the system's tools), starts
  the drawn blocks' configurations as soon as the builds are done (they need no flow), and
  starts the robsig run when the flow ends.
- The robsig run is a chain of its own: the agree runs start only when the startup runs end
  (384 to 394 s into it in the run of fe09a1c), take about 1,320 s, and the faults follow. On
  the 20-cycle copy of the dc run at tt, Gear integration in place of the trapezoidal rule took
  16,488 time points and 154 s against 11,773 and 110 s, so the runs keep the trapezoidal rule.
  Of a quantizer deck's 70 s at tt, about 5.5 s go to reading the kit's models and 6.4 s to
  the operating point and the reset that sets the CMFB start value, and 51.6 s to 7,386 time
  points, most of them at the clock edges (0 to 8 ns, 76 to 92 ns into each cycle).
- The clean-clone CI run of ff0f5a2 took 31.3 minutes and 208.7 CPU minutes against 34.3 and
  213.0 for fe09a1c. The flow ended and the robsig run started 2 minutes 34 s in (3 minutes 11 s
  before), the drawn blocks' configurations had ended by then but for the comparator's last 3 s,
  and the robsig run took 1,565 s
  for its rows (1,712 s) and 159 s for its faults. `make cpu` on the idle machine after it gave
  13.0 CPU minutes for the dc run at tt, 4.5 for startup and 1.93 for a model run (116 s, within
  its 2 minutes), against 15.8, 6.9 and 2.65 at fe09a1c on the same decks: the machine's speed
  moved by that much, and the model run's margin is thin. The dc and CI budgets stand pending.
- A clean-clone CI run of c280bbe with glibc's FMA and AVX2 mathematics functions switched off
  for every process (GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA), as a stand-in for a machine
  whose arithmetic differs in the last bits, ended with all four configurations SIGNOFF PASS in
  29.6 minutes and 192.4 CPU minutes. Its row figures matched those of the run of ff0f5a2 but
  for agree_decisions (0 against 1 at tt), the in-loop row (0.0017 against 0.0023 LSB at slow),
  the power and the 1 uV path in their fifth digits. The README keeps the figures of the run
  of ff0f5a2, which ran as CI runs.
- Both OTA1 faults planted a bias resistor slip in spice/ota1.spice, which the runs no longer
  simulate: signoff's match of the extraction against the patched schematic refused the run,
  so no row was measured. Each fault's build step now gives Rn the same length in the copy's
  extraction (tests/faults/drawn_rn_length.py), and at tt the slips give 34 dB of OTA1 gain and
  42.5 dB of model SNDR.
- The CI run of 739a8ed on the project's CI machine passed in 35.9 minutes against 31.3 for
  ff0f5a2 here, so the cuts below aim at the whole run and not only at a few minutes.
- On a 20-cycle copy of the dc deck at tt (run by hand, two decks side by side), the run took
  8,496 accepted and 3,217 rejected time points, about 425 a cycle, most of them within 8 ns
  of the clock's rise and from 78 to 88 ns into the cycle, where the clock generator, the
  comparators and the DWA outputs switch. Ideal sources on the four references in place of
  25 ohm and 100 pF left the count within 1%, so their decoupling does not set the step.
  Device bypass (`.option bypass=1`) took 4% and 14% off the analysis time in two paired runs,
  with about the same counts; it was not taken, since a bypassed device keeps its current for
  terminal changes within about 0.1% of its voltages, and the whole runs' comparators would
  then no longer decide as the quantizer deck's do, which the agree_decisions row compares.
- Moving half of the DWA latch delay into the d_cosim output delay, so that the cosimulation
  rarely cuts the time step, gave no "XSPICE time is behind vtime" event in those 20 cycles,
  but d0 to d7 then lost updates: unit 3 stayed low from cycle 5 on and v2 lay up to 12 LSB
  outside the decided code's bin. d_cosim posts its output in the step in which it ran, and
  when ngspice rejects that step the event is dropped and the logic does not post it again.
  With its 1 ps delay the output goes out in a re-run step that ends 0.33 ps after it. The
  DWA model keeps its 1 ps, and trtol stays at 1 as before.
- The agree run lets 16 cycles settle. Read again from the records of the CI run of 235292a
  with 8, the largest accumulated difference would be 4 codes at tt against 3, so the 16 stay.
- dwa_path with step marks every 80 ps in place of 40 ps took about 135 s a corner on a quiet
  machine, but its trip point moved by 8 uV at fast (410.8 against 402.9 uV), more than the
  1 uV overdrive taken about it, while the paths moved by at most 0.02 ns. The marks stay at
  40 ps.
- The DWA flow now routes on four threads: about 90 s against 145 s on one, with the same
  6_final.def byte for byte, so the robsig run started 1 minute 42 s and 2 minutes 3 s into the
  next two CI runs against 2 minutes 34 s. The startup run ends at 40 cycles in place of 48,
  eight beyond its row's bound: every corner settles by cycle 16, and the run has a sixth
  fewer cycles.
- signoff starts runs in the order of the rows, one job slot a core, and gives each fault a
  third of the slots. With half as many slots again as the cores (the clean-clone CI run of
  235292a) the agree runs started 33 to 59 s into the robsig run, beside the dc runs, but every
  run then did less work a CPU second: dc took 1,659 to 1,712 s and agree 1,665 to 1,734 s,
  the rows 1,782 s, and CI 32.9 minutes and 229.4 CPU minutes. The faults took 88 s in place
  of 159, since fold_bias_slip ran its three model corners side by side. With one slot more
  than the cores (c9f61a2) the faults kept their 88 s, the agree runs started when the
  dwa_path and startup runs ended (295 to 301 s in), and CI took 30.8 minutes and 201.5 CPU
  minutes; the dc runs took 1,277 to 1,374 s, against 1,052 to 1,161 s in the run of c280bbe,
  so this machine ran slower in that run. The whole-modulator runs at each corner, whose
  cycle counts are the rows' own, keep their length: they took 8,720 of the 12,090 CPU
  seconds of the run of c9f61a2 (the analysis times in their logs). `make cpu` on the idle
  machine after that run gave 14.3 CPU minutes for the dc run at tt (13.0 at ff0f5a2 on the
  same deck), 3.4 for the 40-cycle startup run and 1.74 for a model run. The clean-clone CI run
  of e5a1015, whose code is that of c9f61a2, took 29.0 minutes and 189.8 CPU minutes, its
  robsig rows 1,537 s and faults 78 s, and that of 29027e9, with the same code, 31.1 minutes and
  211.6 CPU minutes (rows 1,675 s, faults 77 s). The dc and CI budgets stand pending.
- In the agree run of that CI run, from cycle 18 on, v1 lay within -0.29 to 0.31 V and v2
  within -0.39 to 0.41 V differential at each decision, with their common modes within 11 mV
  of VCM at every corner (0.907 V at tt against 0.900 V): the plan's swings at -3 dBFS, 0.43
  and 0.56 V, scaled to the run's -6 dBFS.

## First integrator settling
- Every deck that used the bias block fed its pin from a 10 uA source with 1 Mohm beside it,
  and the clock generator's decks sank 10 uA with 1 Mohm to ground beside the sink. The pin
  then got 10 uA plus (VDD - V(ibias)) / 1 Mohm, 10.95 uA at slow and 85 C, above the 10 uA of
  the pin table. With the resistors taken out, int1_settle at slow, 1.62 V gave 0.0955 % at
  85 C against 0.05 % (0.0364 % with the resistor) and 0.0333 % at -40 C (`signoff sim
  signoff/robsig.toml int1_settle --corner slow --at temp=-40,85`, extracted cdac1 and OTA1).
- The largest step is slew-bound. When ph2d steps the bottom plates by 1 V, v1 is thrown to
  -0.88 V differential against its final 0.52 V, both summing nodes move by about 0.6 V, and
  OTA1 has to move the whole 0.8 pC through Cf1 at half its 60 uA tail, which took about 27 of
  the 60 ns (inner nodes plotted from a copy of that deck at slow, 85 C). The linear part
  (4.7 ns time constant) started too late.
- OTA1 now takes 12.5 uA from the bias block, five 2.5 um fingers against the diode's four, and
  its CMFB replica 6.25 uA, so its tail runs at 75 uA and the sinks keep the replica's density.
  OTA2 and the clock generator keep 10 uA through mirrors of the same fingers.
- Attempt 1 kept the 48 um bias resistors. Their drops rose by a quarter with the current, and
  OTA1's gain drop over +/-0.25 V a side at ss, 1.62 V, 85 C rose from 2.64 to 5.99 dB against
  4 dB (ota1_ac with `--at temp=85`; 2.35 dB at slow).
- Attempt 2 cut the resistors to 38.4 um, which keeps the drops of the 10 uA design. The sinks
  and loads then ran at a quarter more current density with the same drop, and the DC gain at
  fast fell from 65.1 to 63.1 dB, and to 61.1 dB at ff, 1.62 V, 85 C (63.2 dB at 10 uA).
  The 10 uA figures and the scan below come from copies of the ota1_ac deck with the bias
  block and the resistor lengths of the extraction edited.
- A scan of 38.4 to 46 um, NMOS and PMOS resistors together and apart, found no length that
  gives both 65 dB at fast and less than 3 dB of drop at ss, 1.62 V, 85 C. The resistors are
  40 um. ota1_ac on the redrawn OTA1 gives 64.1 dB at fast and a drop of 3.32 dB at ss,
  1.62 V, 85 C, and int1_settle 0.0112 % at slow, 85 C and 0.0062 % at -40 C. Keeping every
  margin of the 10 uA design would take sinks, loads and cascodes a quarter wider, which
  redraws most of OTA1.
- fold_bias_slip with Rn at 100 um left the model at 76.64 dB at fast (`signoff run
  signoff/robsig.toml --only faults`), so the fault was caught at tt and slow only. At 120 um
  the model bench on a patched copy gives 60.69 dB at fast and 22.20 dB at tt.
- At exactly 10 uA OTA2's lowest gain at ff, 1.62 V, 85 C is 60.28 dB against the 61.2 dB of
  the CI run of ff0f5a2, which fed it about 10.9 uA. The former bias block gives 60.31 dB in
  the same deck, so the pin current moved it, not the finger split.
- The clean-clone CI run of 8e28686 took 30.1 minutes and 204.0 CPU minutes and ended with all
  four configurations SIGNOFF PASS. int2_settle at slow, 85 C rose from 0.0427 to 0.0637 %, as
  OTA2 too now gets exactly 10 uA. In its agree runs, from cycle 18 on, v1 lay within -0.29 to
  0.31 V and v2 within -0.38 to 0.42 V differential at each decision, with the common modes
  within 12 mV of VCM at every corner. The two decisions at tt that the model's thresholds do
  not repeat (agree_decisions 2, its limit) had v2 0.21 and 0.25 mV above threshold 5.
- `make cpu` on the idle machine after that run gave 14.9 CPU minutes for the dc run, 5.5 for
  startup and 2.71 for a model run, against 14.3, 3.4 and 1.74 at c9f61a2. Paired model runs
  right after took 2.56 CPU minutes for e775977 and 2.44 for 8e28686, so the machine had slowed;
  the model budget now stands pending too.

## Model
- The model (model/robsig_model.sv around rtl/dwa.sv) takes its terms from the block decks of
  the same corner and seed: the eight thresholds from the quantizer bench, the unit ratios of
  both arrays from array_ac and array2_ac, each OTA's gain curve and swing from the ota1_dc and
  ota2_dc decks, each integrator's slew rate and time constant from its settling bench, and
  the input-referred noise from the noise deck. The time constant is the one that gives the
  settling bench's own error at 60 ns for its step and slew rate.
- A -3 dBFS sine run on transistors at tt (150 cycles, the dc deck with a sine source) holds
  |v1| to 0.40 V and |v2| to 0.51 V differential at the decisions, against 0.43 and 0.56 V in
  the loop plan and 0.415 and 0.537 V in the ideal model, and v2's common mode stays within
  5 mV of 0.90 V around each decision.
- The model first reset both integrators with rst_n. The circuit resets only the DWA logic, so
  the model's integrators now start at zero and keep integrating through reset.
- The first agree replay ran the model's integrators open loop from cycle 16 with the
  transistors' codes. int2 then drifted by about 0.4 mV a cycle, a bias that the loop removes,
  and reached 9 LSB. The replay now starts each cycle from the transistors' v1 and v2 and
  compares one cycle (0.022 LSB worst at tt).
- The transistors' integrator outputs start near ground and reach VCM after about 8 cycles,
  so the model and the transistors start the 128 compared cycles from different states, and
  the accumulated codes still agree within 2.
- The model bench ran the block decks by .include, and ngspice then ran the .control sections
  of the included gain sweep before the deck had set its variables. The bench now writes the
  project's own includes in place, as signoff does.
- The integrate-phase noise taken as OTA1's output noise over a1 came out 42 times too large,
  because it counts the part of v1 that follows the summing node and is never held. The noise
  deck reads the held charge through the reference pins instead.
- The kit's low-threshold switch models give 0.28 to 0.83 of kT/C. The sampling part of the
  noise is therefore never taken below 2kT/Cs1.
- The gain sweep inside ota2_ac out to the 40 dB edge took about 125 s a corner, because each
  operating point fell back to gmin stepping. The model's short decks step out from zero with
  `noopiter gminfactor=3`, which finds the same points in a fifth of the time.
- The settling decks started from the operating point and ran eight ordinary cycles before the
  step. Plotted at tt, -40 C, the operating point leaves int1's outputs and summing nodes near
  ground, and after eight cycles v1's common mode was still 0.80 V and the summing nodes' 0.80 V,
  against 0.90 and 0.50 V in the plan, so int1_settle's 0.00065 % and 82.5 V/us came from the
  wrong operating point. A start-up drive of behavioural sources and switches on the summing
  and CMFB nodes put them right, but it is an ideal element between the IP's blocks, and it
  went. The decks now start from .ic values at rest (outputs at VCM, summing nodes at VCMI,
  each CMFB node at its bias reference, read by an operating point of the same run, where the
  switched CMFB holds it once the outputs sit at VCM) and run two ordinary cycles. v1 then
  holds 0.90 V and the summing nodes 0.50 V through the step, int1_settle at tt gives 0.0017 %
  at -40 C and 0.0052 % at 85 C with 64 and 66 V/us, and a run takes about 10 s instead of
  58 s. int2_settle, already at its plan point, moved by less than 0.0001 %.
- The quantizer deck starts from the same state. Its search probed the comparators in turn and
  needed 40 cycles at tt for 2 mV brackets; it now searches two at a time, the outer two
  first, and probes the rest at the straight line through the thresholds found, which takes
  27 cycles at tt and 31 at fast without mismatch (thresholds within 1 mV of the 40-cycle
  search at tt) and 43 to 53 with mismatch at fast. One mismatch sample at fast ends with a 3.7 mV bracket after the 12 steps that
  a comparator is given.
- In the agree run at tt of the CI run of 8e28686 two decisions lay 0.21 and 0.25 mV above the
  model's threshold 5 and were decided under it. The search stops at 2 mV brackets and takes
  the middle, so a threshold can be 1 mV off, and at -6 dBFS about 0.25 decisions a millivolt
  land near each inner threshold. The agree bench now sets the quantizer deck's resolution
  line to 0.25 mV; the model bench keeps 2 mV. At 0.5 mV the search stalled at about 1 mV:
  with one comparator left it steps alone, and v2 landed 0.5 mV under its aim each time, since
  the fitted drift counts twice in two cycles. Each landing within 5 mV of its aim now sets
  that comparator's landing offset, which its aims take off once its bracket is 2 mV or
  narrower, and later landings come within about 0.1 mV. The agree search at tt then takes
  about 50 cycles. Applied to the records of the CI run of 8e28686 (dc and agree, 128
  decisions each), 0.25 mV thresholds at tt leave no decision disagreeing; 0.5 mV ones leave
  one dc decision at tt (0.006 mV on the wrong side) and one at slow (0.06 mV), none at fast.
  The search as it now stands, run by hand at tt and slow on the records of the CI run of
  b445809, leaves no agree decision disagreeing and one dc decision at tt 0.04 mV on the wrong
  side.
- The first cut carried the resolution to the control block through a voltage source, and
  applied the landing offset to every aim. In the CI run of b445809 the mismatch samples'
  searches then ended with brackets up to 27 mV wide and quantizer_spread rose from 21.2 to
  29.1 mV at slow (against 31.25). Run by hand on the header and cells of slow sample 3, the
  deck of 4da2eb0 gave 11.03 mV in 41 cycles, and the same deck with only the isolated source
  added gave 31.95 mV with a 56.5 mV bracket: the mismatch search turns on the last bits of
  the solution, so a figure of that row can move by that much on another machine. The
  resolution is now a control line that the agree bench rewrites, so the model bench's
  circuit is that of before, and its searches gave the 8e28686 figures again (11.03 mV at
  slow sample 3 and 8.90 mV at tt sample 3, run by hand).
- The model's loop coefficients were the drawn a1 = 0.25, b2 = 2 and c2 = 1. At slow the
  settling runs give int2 a 1.0345 V step where the drawn ratio gives 1 V, and int1 0.516 V
  for 0.5 V, about 3.5% more: the cap corners move the small units and the large feedback
  capacitors differently. a1 and c2 now come from the settling runs' start and final values,
  with the model's own finite-gain pole and scale undone, and b2 from c2 and the second array's
  sampling capacitance over its eight units.
- An agree run in a checkout without build/dwa ran the whole modulator with d_cosim unable to
  load the DWA library: ngspice printed the error and went on, d stayed at zero, and the loop
  ran to the rails. The rows missed, but a row could as well pass on such a run, so the model
  and agree benches now fail any deck whose log says that a library could not be loaded.
- The first CI run of the model, agree and flow benches took 30.9 minutes. signoff started the
  runs in the order of the rows, and the comparator bench, an own row near the end, started at
  19.7 minutes and took 6 minutes a corner, because its 5 ps print step also capped the time
  step. Its regeneration transient now caps the step at 20 ps, which gives the same 1 mV
  times within 0.3%, and the quantizer and comparator rows come first among the own rows. A
  1 ns cap on its input-range transient flipped latches at their reset in 9 of 70 decisions at
  fast, so that transient kept its 0.1 ns cap.
- Building the four parts side by side with `make -j 4` stopped the DWA flow at once: ORFS's
  make took the jobs of the calling make and asked for 2_1_floorplan.sdc before it was made.
  flow/dwa_flow.sh now calls ORFS without the caller's MAKEFLAGS, and the routed delays came
  out equal to the committed ones. The next CI run took 29.1 minutes.

## DWA logic flow
- signoff judges [[rebuilt]] before any bench runs and empties the run folders, so the flow
  cannot write the file that is compared in the same run. `make dwa-flow` runs the flow into
  build/flow before signoff, the [[rebuilt]] entry compares spice/dwa_delays.spice with
  build/flow/dwa_delays.spice, and the dwa_flow bench prints that run's figures.
- A latch that borrows shows zero setup slack in OpenSTA. The setup figure is the worst of the
  d port slacks, the flip-flop slacks and each latch's remaining borrow.
- The flow repairs against ss_n40C_1v60 and ff_n40C_1v95; ss_100C_1v60 is judged in the
  post-route STA, which takes the larger delay of the two slow corners.
- Two runs of the flow gave identical netlists, DEF and delays. q to latch D is 1.52 ns and
  latch D to d 1.35 ns after routing, over the plan's 1.4 and 0.8 ns segments, and the path
  still closes within 5 ns with the margin.
- The agree run's one-cycle replay holds int2 to 0.007 LSB at tt but misses by 0.24 LSB at slow
  and 0.23 LSB at fast. The error follows the DAC step (about 30 mV in cycles with code 1 or 7),
  so the model's fixed c2 = 8 Cd2 / Cf2 = 1 does not hold at the cap corners. With a1, b2 and
  c2 taken from the block runs (see Model), the agree run at slow gives 0.0076 LSB.
