# Design failures

Each entry gives what failed, its cause and the fix. Entries are in the order they were found.

## Notch output wrong after two updates of one kind

The first notch used a set/reset latch to choose the feedback capacitor for each update. When two
updates of the same kind came in a row, the second used the capacitor that still held the output, and
one output was wrong. This happens at half of all reset releases, because the first rate update after a
release always follows a − sample.

Fix: a toggle flip-flop swaps the feedback capacitors on every update, whatever its kind. A hand run of
update −, no update +, update − gave outputs within 0.5 mV of 0.42 V.

## Notch gain error at 90 °C from PMOS junction leakage

With transmission gates on the capacitor top plates and summing nodes, PMOS junction leakage at
ff_1p32V_90C discharged the held charge and gave −0.9% of gain error.

Fix: NMOS-only switches (L = 0.3 µm) on those nodes. The error at ff is now −0.44%, which still comes from
junction leakage over the 263 µs hold and is not closed.

## Notch offset over budget

Without offset storage the amplifier's offset reached the output twice, with 1.3 mV σ against a budget of
2.8 mV at 3σ.

Fix: during each sample phase the idle feedback capacitor's top plate joins the summing node and stores
the offset. Eight mismatch samples at tt now give 0.44 mV σ.

## CSA common mode low at 90 °C

Gate leakage of the large PMOS current sources on the CMFB control node (about 1.3 nA at 90 °C)
discharges the switched-capacitor sense capacitors between refreshes. In transient the CSA output common
mode sits 25 mV below vcm at ff_1p32V_90C (5 mV at tt).

Largely fixed by the power-up fix below, whose refresh every clock from 8 pF banks holds the sense
capacitors closer to their charge: the mean offset at ff_1p32V_90C is now about −7 mV.

## Whole-channel operating point did not converge

The first whole-channel runs failed at the operating point: nodes held only by capacitors and open
switches (notch top plates, integrator line nodes) made the matrix singular, and the transient operating
point stopped with a time step too small.

Fix: the whole-channel decks set `rshunt=1e12`, which gives every node 1 TΩ to ground. The operating
point then converges by source stepping. The leakage it adds is under 1 pA.

## Whole-channel CPU time far above the plan

A frame of the whole channel was planned at one CPU-minute. The first complete channel took 783 CPU-s for
1.35 frames, about ten times the plan. Three quarters of the time points fall within 30 ns of a clock edge
(50 to 70 points an edge), and each point evaluates about 570 PSP transistors. Tolerances (`trtol`,
`reltol`) and slower clock and bridge edges did not reduce the number of points, and the kit capacitor's
series resistor was ruled out in a diagnostic run.

Open. KLU cut the analysis time by about a third, but the operating point of the final netlists does not
converge with it, so it was taken out again. The whole-channel decks now use a 1 µs maximum step. After
the power-up fixes added devices, a frame takes about 17 CPU-minutes. The gain and zero-rate sweeps run
outside CI because of it, and the item stands in `signoff/pending`.

## CSA common mode stuck low after power-up

Started from an unpowered state, the CSA's output common mode stayed 0.2 V below vcm for over 60 µs. In
the first nanoseconds the CMFB control node is pulled toward vdd through the gate capacitance of the
current sources while the outputs stay near 0 V, so the 2 pF sense capacitors start with about 0.4 V of
wrong charge. A 1 pF refresh every second clock removed only 30% of that error each time, and the
refresh kicks slowed vcm as well.

Fix: two 8 pF refresh banks per side, one sharing on each CMFB phase, so the sense capacitors are
refreshed every clock and each refresh leaves a fifth of the error, with larger share switches to keep the
common-mode margin. The vcm divider went from 2 × 120 kΩ to 2 × 90 kΩ. From an unpowered start the common
mode is within 5 mV of vcm at 20 µs at every corner.

## Integrator outputs at the rail after power-up

Started from an unpowered state, the integrator's outputs went to the upper rail and recovered over
hundreds of microseconds. Two causes: each 60 MΩ rhigh sense resistor of the CMFB has about 1 pF to the
substrate at each end, so the sense node followed only a third of a fast common-mode move and held the
error on its bypass capacitors with a 45 µs time constant; and the far plates of Ccds had no common-mode
reference, so wrong charge there pulled the summing nodes down through R in each window.

Fix: switches from the Ccds far plates to vcm during phir2, and switches with 2 MΩ from the outputs to the
sense node during phii, which clear the error in every reset. With rst_n holding the resets, the outputs
settle within 9 µs of power-up at every corner.

## Notch output low after power-up

In hold the notch's summing nodes have no DC path, so their common mode is the charge left on the active
feedback capacitor. After power-up that charge could leave them low: the input pair ran out of tail
current and the second stage pulled the outputs, and with them the summing nodes, further down. Started
from an unpowered state the outputs sat at 0 V.

Fix: a start-up circuit in the output amplifier senses the summing-node common mode, and when it falls
about 0.13 V below vcm it ties both summing nodes to vcm, with hysteresis and a 4 µs release delay. It
never fires in normal operation (its node stays below 1 mV in notch_block at every corner). From every
start tried, the outputs are within 11 mV of vcm by 20 µs.

## Sequencer counted every clock edge twice in the channel

In the whole channel the sequencer's phases ran at the wrong clocks (the first drdy at frame clock 50)
and the CMFB clock stopped, so the CSA's common mode stayed 0.2 V low for 150 µs in the start-up bench.
The bridge from the clock receiver into d_cosim had a threshold band (0.45 to 0.65 V), and for the few
picoseconds that each edge spent inside it the bridge reported an unknown level. Verilog counts 0 to x
to 1 as two rising edges, so every count advanced twice and the CMFB divider toggled back to where it
was. The sequencer's own bench, which drives clean levels, could not see this.

Fix: the bridge has one threshold (0.55 V) and no unknown band.

## Whole channel converts with the wrong sign and too much gain

The first whole-channel run at tt, at the typical code 14, flagged its outputs at the right frame clocks
(76, 100 and 124) but read −0.767 V for the first full-scale rate output, against about +0.40 V, and
−0.58 V on the quadrature output with no quadrature input. The CSA's differential output grew to 2.3
times the sense charge by the end of the window.

There were two causes, and neither was in the transistors.

- The bench sensor made each electrode's current as `ddt(C(t)·V)` in a B source. ngspice divides each
  step's change by the previous step's length and does not undo it on a rejected step, so the integral
  of that current is not the charge once the time step collapses at clock edges. With the channel's
  clock edges it delivered 1.77 times the full-scale charge plus an offset.
- The CDS-referenced window integral is −(2 sin x + π cos x)/ω times the rate amplitude, and the chain
  was drawn without that minus sign, so a positive rate gave a negative output.

Fix: the sensor makes each electrode's moving charge a voltage across a 1 pF capacitor and copies that
capacitor's current into the electrode with an F source, and the integrator takes the CSA outputs
crossed. The sensor bench (row sensor_charge) reads the full-scale charge within 0.04% of
18 fF × (8.75 V − v(in)) with clock edges in the run; the old sensor read +8.4% in the same deck. The
trim point at tt and code 14 then read +398.9 mV for +300 °/s (−0.47% from nominal) and 1.8 mV on the
quadrature output.

## Rate reversal stopped the run with the new sensor

With the charge on a capacitor, a rate that changes sign in one step is a step of charge, so an impulse
of current. The trim point, which reversed the rate at frame clock 84 where the rate charge was near
its peak, stopped with a time step too small at the reversal.

Fix: the sensor ramps the rate to its new value over 5 µs, and every bench reverses or stops the rate at
slot clock 2, while the CSA is held in reset and no window is open.
