Design review
=============

The plan of the channel was reviewed before design work by reviewers who had not taken part in it and
who saw only the specification and the plan. Every finding came with a failing case. The table gives
each finding, its severity, the fix that the design carries, and the test or run that covers it. Where a
covering check does not gate CI yet, the entry says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - A notch of the form (s[n] − s[n−1])/2 never rectifies: at a steady +300 °/s the samples alternate
       +0.42 V and −0.42 V, so the rate output is a 1.9 kHz square wave with zero mean.
     - serious
     - Each notch keeps its + and − samples on separate capacitors and outputs (s₊ − s₋)/2. The
       sequencer gives each notch its own sample + and sample − phases.
     - notch_block bench: +A+o and −A+o give A and o alone gives 0 (project rows notch_rectify and
       notch_offset). The channel command holds consecutive flagged rate outputs within 1% of full scale
       (project row rate_consecutive).
   * - 2
     - The end of the notch sample, the rise of phii and the notch update shared one clock edge. With
       200 ps of buffer skew, Cint starts to discharge before the sample ends.
     - serious
     - phii and the notch update start half a clock after the sample ends.
     - sequencer_sim: the bench measures the gap from each sample's fall to the rise of phii and of the
       update. The planted fault phii_overlaps_sample must fail it.
   * - 3
     - A claimed 6° delay of the distributed rppd line would have shifted the window and leaked 10.5% of
       full-scale quadrature into rate. The kit's rppd lumps its capacitance at the ends, so one instance
       shows no delay.
     - serious
     - No window correction. The line delivers all of its charge to Cint before the notch samples 11 µs
       after the window ends. R is built from at least 8 series rppd segments.
     - channel command: crosstalk at the trim code that the corner's own trim run chooses, at both ends
       of the clock phase tolerance (row convert, every corner). ``make drive_phase`` sweeps the rate
       angle in 1° steps at tt and records the quadrature null in ``records/drive_phase.txt``.
   * - 4
     - The zero-rate budget turned 6 °/s into 8 mV at nominal gain, but the row is judged before trim at
       the slow corner, where the gain is 0.71 to 0.76 of nominal.
     - serious
     - Before trim means the default code. The output budget is 6.1 mV. The zro bench divides by the
       sensitivity that it measures in the same run.
     - tests/test_channel_measure.py: a record with 6.0 mV of offset at 0.941 mV per °/s reads 6.38 °/s,
       which the row rejects. zro row at the slow corner over 10 mismatch samples.
   * - 5
     - A trim search inside CI needed 36 to 72 whole-channel transients and CI came to over 200
       CPU-minutes.
     - serious
     - The code is chosen from one two-output run at 27 °C and 1.2 V by the trim law, then one gain run at
       the point. Range uses a block bench.
     - The README's run table gives the CPU time that each bench took in the last sign-off run.
   * - 6
     - The reset states are feedback loops without a margin row. With Ccds clamped, a 50 kΩ switch gives
       about 19° of phase margin.
     - serious
     - The loop benches cover every configuration, reset states included. The phir1 on-resistance times
       the input capacitance stays below 20 ns at the slow corner.
     - csa_loop, integrator_loop and notch_loop print one margin for each configuration. startup prints
       the peak CSA output during the held reset (ramp_peak_mv).
   * - 7
     - The first outputs after a release mix a fresh sample with one from before it, and drdy flags them.
     - serious
     - An output is updated only when both of its samples were taken after the release. range75 and trim
       change only while rst_n is low.
     - sequencer_sim checks the first drdy of each kind after a release at power-up and in mid-frame. The
       channel command asserts rst_n inside a window, and the project row rate_consecutive holds the step
       between consecutive flagged rate outputs within 1% of full scale at every corner.
   * - 8
     - The clamped CSA load was given as both 35 pF and 50 pF. With 50 pF, R·Ccds fell below 5.7 × Tp/2 at
       code 0 on the wcs corner.
     - minor
     - Ccds is 56 pF per side.
     - gain_trim prints R·Ccds in half drive periods at the chosen code, the code, and its margin to codes
       0 and 31 at every point of the gain row.
   * - 9
     - The full-scale charge was taken as 157.5 fC, but the electrodes sit at vcm, so it is
       18 fF × (8.75 V − vcm).
     - minor
     - R·Cint is sized from 8.75 V − vcm.
     - gain_trim prints the untrimmed gain error and the code margin at each corner.
   * - 10
     - The CSA headroom at 1.08 V and −10 °C, with vcm shared by the input pair and the output, could not
       be closed by hand.
     - open
     - Left to the CSA design, which chooses vcm and the input pair type together.
     - csa_loop and startup rows at ss_1p08V_m10C.

Review of the first whole channel
---------------------------------

The first whole channel on transistors was run and read at the typical and slow-cold corners: its
netlists, benches, measurement scripts, a reduced chain with the bench sensor, and the CPU time of a
frame.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 11
     - The bench sensor made its current with ``ddt(C(t)·V)``, which ngspice does not integrate to the
       right charge under a variable time step. With the channel's clock edges it delivered 1.77 times
       the full-scale charge, and the channel read −0.767 V for +300 °/s.
     - serious
     - Each electrode's moving charge is a voltage across 1 pF, copied into the electrode by an F
       source. The rate reverses over a 5 µs ramp inside a CSA reset, because a step of charge is an
       impulse of current.
     - Row sensor_charge (the sensor bench, with clock edges, at every corner). convert_tt.
   * - 12
     - The CDS-referenced window integral is −(2 sin x + π cos x)/ω, and the chain was drawn without the
       sign, so +300 °/s read −0.40 V.
     - serious
     - The integrator takes the CSA outputs crossed. A positive rate gives a positive ratep − raten.
     - convert_tt, with the rate reversed inside the run, so a sign error reads −200%.
   * - 13
     - The startup row could not fail: it judged each signal against its own final mean, from an
       operating point, with phir1 held, and a record stuck at the rail read 0 µs.
     - serious
     - Absolute bands around v(vcm) and zero differential, the CSA and CMFB started from zero, and rst_n
       released after the ramp.
     - startup at every corner. tests/test_settle_measure.py, whose stuck-at-rail case must fail.
   * - 14
     - The crosstalk figure saw only rate leaking into quadrature, at an exact clock phase, with the
       quadrature matrix off.
     - serious
     - Runs with full-scale quadrature, with clk at both ends of its phase tolerance, and with qc_en high.
     - convert at every corner: the worst of the channel deck and full-scale rate and full-scale
       quadrature with the rate charge at 55.5° and 59.5° after the clock edge. The channel deck carries
       full-scale quadrature with qc_en high (qc_sign 1, code 22) and prints the quadrature left. The
       qcomp bench and its rows check each bit and the sign of the matrix.
   * - 15
     - rst_n had no synchronizer, so a release near a rising edge could start the frame a clock late.
     - serious
     - A two-flop synchronizer. Frame clock 0 is the third rising clk edge after rst_n rises.
     - sequencer_sim releases rst_n just before and just after a rising edge and in mid-frame, and
       checks the first drdy of each kind (row sequencer_bench).
   * - 16
     - The integrator's loop bench loaded each output with 2 pF instead of the notch input networks.
     - serious
     - Load each configuration with both notch cells in their phases, sample phase included. With
       that load the reset loop kept 55.7° at ss_1p08V_m10C, so the Cint reset switches were doubled.
     - integrator_loop (pm_integrator, pm_integrator_cm) at every corner and at the crossed corners.
   * - 17
     - The CSA loop and noise benches ended the Ccds far plates on an ideal node, without the vcm
       switches and the bias block's vcm network.
     - serious
     - Both benches, and csa_cm and csa_input_cm too, load the CSA with the integrator cell (vcm
       switches, clamp and resistor line) at the typical code and take vcm from the bias cell.
     - csa_loop (pm_csa, pm_csa_cm), noise and csa_cm (csa_common_mode) at every corner.
   * - 18
     - The noise figure left out the integrator's R, the notch's sampled kT/C and the clamp's kT/C.
     - minor
     - The figure is the root-sum-square of the CSA and the integrator's R from .noise and the sampled
       kT/C of the notch, Cint reset and the clamp, with the CSA noise frozen by the clamp, each printed,
       with each range's own notch term.
     - noise on both ranges at every corner.
   * - 19
     - A frame of the whole channel took 15 to 24 CPU-minutes, so the gain and zero-rate rows could not
       run in CI.
     - serious
     - gear integration at reltol 1e-3 with xtrtol 3 or 4, the notch logic moved into the sequencer, the
       CMFB clock switched only on edges where other phases switch, no transistor receivers on clk and
       rst_n, and a shorter power-up in the benches.
     - The README's run table, from the CI run's own ngspice logs. csa_cm prints the CSA's output
       common-mode error with the new CMFB clock, and startup shows its power-up.
   * - 20
     - The CSA's feedback bias transistor sits across Cf, so the levelling capacitor cannot level its
       drain-source voltage.
     - minor
     - The wording is corrected. The circuit changes only if the hot corner shows an input common-mode
       shift.
     - csa_input_cm at every corner prints the input common mode against 0 to 300 °/s (project row
       csa_input_common_mode, at most 10 mV). The shift is a fraction of a millivolt, because the bias
       transistor is cut off, so the circuit is unchanged.
   * - 21
     - The leaf cells were written by Python generators, and in xschem they were grids of devices.
     - minor
     - The .sch files are the sources. The generators are gone.
     - tests/test_schematics.py reads every .sch file: every MOS has junction areas and every cell
       netlists with no missing symbol.
   * - 22
     - The trim covered the locked corners with about one code of slack and was centred low: on a reduced
       chain ff_1p32V_90C asked for code 32.2, past the end stop. The trim law's exponent of 0.93 also
       understated the gain's sensitivity to R at the ends.
     - serious
     - Rmid is 3.7% higher (11.5 MΩ), so ss_1p08V_m10C and ff_1p32V_90C ask for codes near 1 and 30.
       The law uses the exponent measured from code 14 to each end code (0.923 up, 0.979 down). The
       typical code is 12.
     - gain at every corner and at both supply and temperature extremes, with the wanted code and its
       margin to codes 0 and 31 printed by gain_trim.
   * - 23
     - Quadrature leaks into rate at about 1.75% of full scale a degree of clock phase, so the clock
       phase that the design states must stay within about ±2°.
     - minor
     - The README states the clock phase: the rate charge peaks 57.1° after a rising clk edge, within
       ±2°, centred on the quadrature null that the drive-phase sweep finds at tt (57.17°).
     - convert at every corner with full-scale rate and full-scale quadrature at both ends of the
       tolerance. ``make drive_phase`` records the null at tt.

Review of the plan against the specification
--------------------------------------------

A second reading of the plan and the specification found the cases below. Nothing was simulated for it.
Each case was then run on the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 24
     - The user releases rst_n to set the demodulation angle, but frame clock 0 is a rising clk edge, so
       the release moves the angle only in steps of 11.25°. The remainder is the phase of clk against
       the drive, which was specified nowhere. A clock whose nearest edge is 5.6° off leaks 9.8% of the
       quadrature into rate, while the benches place their ideal clock exactly.
     - serious
     - The README specifies the phase of the rising clk edges against the rate charge with a ±2°
       tolerance, and says that rst_n only selects the edge and should be released near a falling edge.
     - convert at every corner with the clock at both ends of the tolerance.
   * - 25
     - No bench enabled the quadrature matrix with quadrature present, so a qc_sign wired to one polarity
       or an open qc[4] passed every row. The phase of the primary signal and the polarity of qc_sign
       were not given.
     - serious
     - The primary signal is in phase with the drive displacement, 90° before the rate charge. qc_sign
       high couples primn into inp and primp into inn and cancels positive quadrature.
     - qcomp at every corner (rows qcomp_bits, qcomp_sign, qcomp_off, qcomp_left_pos and
       qcomp_left_neg), with the planted faults qcomp_bit4_open and qcomp_sign_same. The channel deck
       runs with full-scale quadrature and qc_en high.
   * - 26
     - The CSA's feedback bias transistor sits across Cf, so the levelling capacitor cannot hold its
       drain-source voltage small, and uneven conduction at full-scale swing would move the input common
       mode with amplitude.
     - minor
     - None. The bias transistor's gate sits 0.32 to 0.55 V below the input, so it is cut off over the
       whole swing, and the input common mode moves by a fraction of a millivolt.
     - csa_input_cm at every corner (project row csa_input_common_mode).

Review of the signed-off channel
--------------------------------

The channel signed off at 817fd75 was read and run again in copies: its benches, the drawn core and its
extraction, the model, the sequencer's flow and the datasheet, and the CPU time that sign-off takes. The
findings below belong to the benches and the sign-off's cost. The findings of the same review about
drive alignment, the gain's drift, the integrator and the layout are taken up with that work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 27
     - qcomp_bits turned the CSA output into charge through the nominal 1 pF Cf, but the extracted core
       adds about 24 fF across each Cf. At ss_1p08V_m10C the largest bit read 0.46 LSB from nominal,
       almost all of it conversion error, with 0.04 LSB left to the limit.
     - serious
     - The qcomp bench calibrates its conversion in the same run with 16 units of the kit's MIM model,
       with no switch or wiring, driven like the matrix. The reference follows the capacitor corner as
       the matrix's units do, so the row judges the matrix and not Cf. The limit is unchanged.
     - qcomp_bits at every corner (0.0083 LSB at tt), with the planted faults qcomp_bit4_open and
       qcomp_sign_same. The calibration's arithmetic has tests with known charges.
   * - 28
     - The trim law's exponents were fitted before the core was drawn, so at ff_1p32V_90C the code it
       chose (30) read −1.25% at 27 °C and 1.2 V, and the printed margin to code 31 was wrong.
     - serious
     - The exponents were fitted again on the drawn core (0.9709 up, 0.9631 down), from runs that end at
       the first rate output, as the trim run does. ff_1p32V_90C now takes code 29. The channel command
       prints the gain error at the trim point at the chosen code.
     - Project row trim_point (within ±2%, one code) at every corner from the channel command, and the
       gain row's 12 points with gain_trim's wanted code and margins.
   * - 29
     - The noise estimate left out the integrator amplifier's wideband noise that the notch samples and
       the notch amplifier's offset-storage noise, took the CSA at f_d where the window and notch weigh
       f_d/3, and took the kT/C terms at nominal capacitors and code 12 at every corner.
     - minor
     - The noise bench runs three .noise decks and prints each term: the CSA through the window's and
       notch's transfer, R over one window, the integrator amplifier at the notch sample with its real
       load, the notch amplifier at offset storage and at the charge transfer, and every kT/C term at
       the corner's capacitors and at the code that the trim law gives for the corner.
     - noise on both ranges at every corner (worst 5.29e-3 °/s/√Hz in the CI run of 9aa7b90, against
       0.04). The term arithmetic has tests with known spectra.
   * - 30
     - The startup row's differential half could not fail: no mismatch and phir1 held kept it at
       microvolts, the figure was clamped at 0 µs, and no railed or latched start was tried.
     - serious
     - The row runs on a block deck of the bias, CSA and CMFB with the integrator's input network,
       started from 0 V, from the outputs at opposite rails both ways, both at vdd and from the CMFB
       control at each rail. The worst settling time is judged unclamped, and a project row takes two
       mismatch samples at ss_1p08V_m10C.
     - startup at every corner and startup_mismatch, with the planted fault cmfb_precharge_swapped.
       The settling measurement's tests include a record stuck at a rail and a missing start state.
   * - 31
     - Sign-off took 268 CPU-minutes by the shell's count and 152 minutes of wall time on two cores, past
       CI's two hours. gain_trim repeated a 138-clock trim run at each of a corner's four points, and
       every whole-channel run held its time step at 0.1 µs.
     - serious
     - Short steps only through power-up (a decaying sine holds the step down for the first 50 µs), a
       trim run that ends at the first rate output, the crosstalk cases of each clock-phase end folded
       into one run, and cheaper block benches. No corner, point, sample, range, phase end or fault was
       dropped and no limit moved.
     - ``taskset -c 0,1 bash .ci/run`` in a fresh clone of 9aa7b90: passed in 62 minutes of wall time
       and 122.5 CPU-minutes, in the README's run table.
   * - 46
     - The 180 CPU-minute budget had no reserve for the alignment runs and the blocks drawn next.
     - serious
     - The speed work aims at 140 CPU-minutes for the whole CI run. Start-up from many states runs on a
       block deck. .ci/run prints the CPU time of the whole run, children included, and of every bench.
     - The README's run table.
   * - 47
     - The run table took each run's CPU time from ngspice's Total analysis time, which is elapsed time
       and covers only the last analysis of a deck (226 s against 113 s of CPU beside a busy loop).
     - minor
     - Every ngspice run records its own process's user and system time in its log, from the deck's
       control block or from the runner's wait on the process. The table reads that line and keeps the
       analysis time apart as elapsed time. A run without the line fails the table.
     - The tests of the CPU table and of the CPU line, one of which runs ngspice and compares the line
       with the time that the parent sees.

Faults found in the signed-off channel
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 48
     - On ±75 °/s the idle Cint units coupled the outputs into vcm, the CMFB reference: 42.6° at ff_1p32V_90C.
     - serious
     - Idle units on their own divider.
     - integrator_loop, broken at the fold-source gates.
   * - 49
     - The documents let any rising edge start the frame, and said each output updates once a frame.
     - serious
     - Edge and update rate stated.
     - Datasheet, README.
   * - 50
     - The CSA's sink row left the upper parts of its 27 to 54 µm NMOS fingers more than 20 µm from a
       substrate tie (LU.b), which no check in CI flagged.
     - serious
     - Tie strips between the row's devices, and the tail drawn in three units.
     - The latch-up check of the drawn cells in CI, and its planted case sink_row_ties_missing.
