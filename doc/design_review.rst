Design review
=============

The plan was reviewed before design work by reading it against the specification and
working concrete cases by hand and with behavioural Python models of the loop equations.
No circuit was simulated in that review. A second reading of the plan later added the
cases C1 and C2. Each case below is kept with its fix and the run or test that covers it.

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
     - startup at every corner. The Icarus reset test dwa_reset is pending.
   * - R7
     - The loop overloads before full scale. Unclipped, 0 dBFS drives v2 to 2 to 3.3 FS and
       a 1.2 FS DC input never recovers.
     - minor
     - The datasheet will give the maximum stable amplitude and the peak SQNR, and the model
       clips each integrator at its OTA's measured swing.
     - The model's overload-and-recovery test (1.2 FS for 200 cycles, then zero), pending
       with the model.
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
