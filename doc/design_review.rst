Design review
=============

The plan was reviewed before design work by reading it against the specification and
working concrete cases by hand and with behavioural Python models of the loop equations.
No circuit was simulated in that review. A second reading of the plan later added the
cases C1 and C2. The first circuit was then read as netlists and waveforms, and the plan for
the model, the logic flow and the drawn array was read against it, which added R9 to R16.
The plan for the drawn comparator and OTA1 added R17 and R18.
Each case below is kept with its fix and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a1 = 0.5 the first integrator swings to 0.83 to 0.86 V differential at -3 dBFS.
       OTA1 gain falling from 66 dB at zero output to 50 dB there gives HD3 of -66 to
       -76 dBc and an SNDR of 66 to 74 dB in the loop model, while a model fed one gain
       figure reports 79 dB.
     - serious
     - a1 = 0.25 (Cf1 = 3.2 pF) with second-integrator coefficients b2 = 2 and c2 = 1, so
       v1 stays within 0.43 V differential. OTA1 gain must stay within 4 dB of its
       zero-output value over +/-0.25 V a side.
     - ota1_ac gain curve at every corner (own row ota1_gain_curve). The model will take
       the curve A(v1) and is pending.
   * - R2
     - A pfet_01v8 input pair at VCMI = 0.5 V needs about 1.2 V of source-gate voltage at
       ss, 1.62 V and -40 C, which puts its source above VDD, so both OTAs lose their tail.
     - serious
     - pfet_01v8_lvt input pairs, sized from gm/ID tables of that device.
     - ota1_ac and ota2_ac at the slow corner, dc_quarter_all.
   * - R3
     - At the same corner a complementary switch of standard devices does not conduct
       around mid-rail, where the inputs and references sit.
     - serious
     - Every analog switch uses nfet_01v8_lvt and pfet_01v8_lvt.
     - switch_ron from 0.3 to 1.5 V at every corner (own row switch_ron), int1_settle at
       the slow corner, dc_quarter_all.
   * - R4
     - Three mux2 levels and a latch take up to 3.65 ns at the slow Liberty corners, and
       the d_cosim output delay defaults to 1 ns, so the DWA path reaches 5.25 to 6.0 ns
       against 5.0 ns.
     - serious
     - All d_cosim and bridge delays set to 1 ps, inverting mux levels, unbuffered ports,
       STA at ss_n40C_1v60 and ss_100C_1v60 with the larger delay kept.
     - dwa_path at every corner. The routed-logic slack row dwa_setup is pending.
   * - R5
     - With the buffer latch inside a zero-delay d_cosim and all delay after it, a late
       decision still reaches the DAC in simulation but not in silicon, and an unresolved
       comparator leaves the fed-back code one step from the reported one.
     - serious
     - The delay is split at the latch (q delayed before d_cosim, d after), and the output
       code is the count of ones in the latched d.
     - dwa_path at 1 uV overdrive at every corner (own row dwa_path_1uv). dc and startup
       read the code from d.
   * - R6
     - Clearing the buffer at reset feeds back code 0 while the loop runs, so v1 clips
       within two cycles, and a start-up row on common mode alone passes a loop that
       never recovers.
     - serious
     - rst_n sets the buffer to code 4 (d = 8'h0F). The startup row also requires the
       codes to stay within 4 +/- 1 with zero input.
     - startup at every corner and the Icarus reset test dwa_reset.
   * - R7
     - The loop overloads before full scale. Unclipped, 0 dBFS drives v2 to 2 to 3.3 FS and
       a 1.2 FS DC input never recovers.
     - minor
     - The datasheet gives the maximum stable amplitude and the peak SNDR, and the model
       clips each integrator at its OTA's measured swing (swing_v of the ota1_dc and ota2_dc
       decks).
     - The model's overload-and-recovery test in tests/test_model.py (1.2 FS for 200 cycles,
       then zero, codes back within 4 +/- 1 for 16 cycles within 32 cycles).
   * - R8
     - The ladder taps paired as (j, 9 - j) named taps that do not exist and centred one
       pair 62.5 mV off VCM.
     - minor
     - Comparator m takes refp = t[m] and refn = t[7 - m], a threshold of (2m - 7) x 62.5 mV.
     - quantizer threshold run at typical (own row quantizer_thresholds).
   * - C1
     - Phase margin was checked only in the integrate-phase network. In the sampling phase
       OTA2 loses Cs2 and the DAC units from its summing node, so its feedback factor rises
       from about 0.24 to 0.8 and its loop gain-bandwidth about five times. A two-pole
       amplifier with 60 degrees in the integrate phase has about 30 degrees there.
     - serious
     - ota1_ac and ota2_ac simulate both networks with their loads. pm_deg and cm_pm_deg are
       the lower of the two phases.
     - ota1_pm, ota1_cm_pm, ota2_pm, ota2_cm_pm and the own rows ota1_pm_sampling and
       ota2_pm_sampling.
   * - C2
     - A P unit with 0.4 fF of bottom-plate coupling to sumn acts as 99.6 fF, a 0.35%
       deviation, yet a bench that reads only the current into its own summing node sees
       equal units.
     - serious
     - array_ac holds both summing nodes and defines each unit's capacitance as the current
       into its own side minus the current into the opposite side.
     - array_match, and the tests of the array measurement with a coupled unit.
   * - R9
     - OTA2's integrate-phase loop crossed unity near 8 MHz with the eight comparators' gates
       (about 166 fF a side) as load, so int2 settled to only 3 to 4% in 60 ns, a residue
       that depends on the step and that a model with one settling figure a phase cannot
       carry.
     - serious
     - The sampled quantizer takes the comparators off v2 while int2 integrates, OTA2 runs
       at OTA1's currents with a smaller input pair, and the bottom-plate switches of Cs2 are
       four times wider.
     - int2_settle (1 V step, quantizer as load) at slow at -40 and 85 C (own row
       int2_settle) and at every corner (own row int2_settle_all), at most 0.1%.
   * - R10
     - Inside the loop each decision pulled v2's common mode from 0.90 to 0.43 V and cut its
       differential value by 31%, because the signal pairs drew their channel charge from v2.
       The quantizer's gain in the loop was about 0.2 and a -6 dBFS sine gave 47 dB SNDR.
     - serious
     - Each comparator samples v2 on its own 100 fF capacitors, whose plates hold the ladder
       taps while int2 integrates and are released before the latch fires, so no kick
       reaches v2. One input pair serves and the tap capacitors are gone. The latch is reset
       while its gates are cleared, so no decision carries into the next.
     - The dc run's in-loop threshold figure at every corner (own row inloop_thresholds, at
       most LSB/4), the quantizer driven by int2 (own rows quantizer_thresholds and
       quantizer_spread), and the comparator bench's range check.
   * - R11
     - Each model run reruns its block decks; a quantizer deck of 19 bisection passes makes a
       model run take at least 4 CPU minutes and CI overruns its 30 minutes.
     - serious
     - Short block decks (the threshold search makes at most 12 steps a comparator with
       KLU), the model compiled once in the build, one model run timed and held to 2 CPU
       minutes, and the model fault aimed at a row without samples.
     - The model bench and ``make cpu`` on it (cpu_s of one model run against 2 CPU minutes),
       and CI's wall time.
   * - R12
     - The thresholds came from a quantizer driven through 50 ohm, where the kick dies at
       once, while the loop's v2 carries the kick, and the accumulated-code agreement row
       cannot see a wrong threshold.
     - serious
     - The quantizer bench drives the comparators from int2 itself. OTA2's gain sweep is to
       reach past +/-0.35 V a side, and the agree run gets own rows on the decisions and on
       the replayed integrator states.
     - The quantizer bench (driven by int2), the ota2_dc deck (swept to its 40 dB edge, past
       +/-0.5 V a side), and the agree bench's own rows agree_decisions and agree_replay at
       every corner.
   * - R13
     - The DWA path was timed into 10 fF with 0.15 ns bridge edges, while each d line drives
       a dac_driver and its wire, about 27 fF, and the 1 uV path came near 5 ns with the
       d_cosim lag.
     - serious
     - The SDC loads each d port with 26 fF (16 fF of driver pin, charge over swing at
       ff, 1.98 V, 85 C, and 10 fF of wire) and the ports stay unbuffered. The bridge edge is
       the Liberty output transition at that load, the latch delay gives back half of it,
       and the largest d_cosim lag of each run is added to the path figures.
     - dwa_path at 1 mV and 1 uV at every corner (rows dwa_path and dwa_path_1uv) and the
       tests of the path measurement.
   * - R14
     - The flow bench would rewrite spice/dwa_delays.spice while other benches read it.
     - serious
     - The flow writes its delays into its own folder and a [[rebuilt]] entry holds the
       committed file equal to it.
     - ``make dwa-flow`` runs flow/dwa_flow.sh into build/flow before signoff, and the
       [[rebuilt]] entry compares spice/dwa_delays.spice with build/flow/dwa_delays.spice,
       because signoff judges [[rebuilt]] before any bench runs.
   * - R15
     - The plan sized unit mismatch from an older MIM model (0.40% a unit); the combined
       library that is simulated gives about 0.07%.
     - minor
     - The spread rows are sized from the simulated library.
     - array_spread (cdac1, at most 0.11%) and array2_spread (cdac2, at most 0.22%), five
       samples at every corner.
   * - R16
     - The input switch's on-resistance at slow varies from 12.8 kohm at VCM to 2.0 and
       3.8 kohm at +/-0.35 V, a sampling lag that varies by about 1 ns, an HD3 near
       -76 dBc for a -3 dBFS sine at 100 kHz, which falls in band only for inputs below
       33 kHz.
     - minor
     - None for the binding rows. The figure goes to the datasheet, and a wider switch is
       the cure if a mode needs it.
     - switch_ron at every corner (own row switch_ron).
   * - R17
     - OTA1's 16 devices are 184 fingers. Extracted one device a finger, they add about 170
       devices to the whole modulator's 750, and the whole runs and CI pass their CPU and
       wall-time budgets (10 CPU minutes a whole run, 30 minutes and 180 CPU minutes for CI).
       Merging the fingers into m= copies instead would give every copy one mismatch draw at
       one finger's sigma, as the kit's mismatch goes as 1/sqrt(l w mult) and m= leaves mult
       at 1.
     - serious
     - Both drawn blocks are extracted flat by Magic with parallel devices merged, all
       capacitance kept, and given to signoff through each cell's extracted key
       (layout/extract.tcl, layout/merge_fingers.py). A merged device carries the fingers'
       total width and nf, never m=. .ci/run runs the configurations side by side.
     - ``make cpu`` at 8e28686 and the clean-clone CI run of 58bc2d8 written in the README,
       which measured the dc run at 14.9 CPU minutes, a model run at 2.71 CPU minutes (1.74
       at c9f61a2, as the machine's speed moved) and CI at 32.7 minutes and 216.4 CPU
       minutes, all four budgets pending; signoff's match of the merged netlist against the
       schematic; the OTA1 offset samples on the merged netlist set beside the schematic's in
       the design notes.
   * - R18
     - A StrongARM's offset is set by the balance of its integration nodes. An input pair
       drawn with one side's drain on both outer strips puts 1 to 3 fF (12 to 40%) more on
       that drain, 20 to 160 mV at v2, and one cell serves all eight comparators, so every
       threshold moves together.
     - serious
     - Each pair device has its drain on its middle strip; the latch, SR latch and the four
       capacitors are drawn as mirror images about the cell's axis, so set_drain and
       reset_drain, and set_bar and reset_bar, match within 0.5% in the extracted cell.
     - The comparator bench on the extracted cell (signoff/comparator.toml), which prints
       the four node capacitances and their differences in percent; quantizer_thresholds,
       quantizer_spread and inloop_thresholds on the drawn comparator in the robsig run.
   * - R19
     - Benches fed ibias 10.95 uA, with 1 Mohm beside the source. At exactly 10 uA int1
       settled to 0.096 % at slow, 85 C.
     - serious
     - Exact 10 uA. OTA1 takes 12.5 uA, with 40 um bias resistors.
     - int1_settle at slow, both temperature ends.
