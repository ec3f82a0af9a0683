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
     - notch_block bench: +A+o and −A+o give A (−0.09% at tt) and o alone gives 0 (0.3 µV at tt). The
       channel command prints the step between consecutive flagged rate outputs (rate_step_pct). Neither
       gates CI yet, because sign-off goals take row figures only (pending row review_gates), and the
       channel does not convert yet (pending rows convert_tt and convert).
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
     - channel command: crosstalk at the trim code that the corner's own trim run chooses (row convert),
       not measured yet because the channel does not convert. The drive-phase sweep in 1° steps is not
       built yet. Both stand in signoff/pending.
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
       channel command asserts rst_n inside a window and prints the step between the flagged outputs after
       it, which gates nothing yet (pending rows review_gates and convert_tt).
   * - 8
     - The clamped CSA load was given as both 35 pF and 50 pF. With 50 pF, R·Ccds fell below 5.7 × Tp/2 at
       code 0 on the wcs corner.
     - minor
     - Ccds is 56 pF per side.
     - gain_trim prints the chosen code and its margin to codes 0 and 31 at each corner.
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
