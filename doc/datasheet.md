# Brace-Rate sense channel datasheet

Brace-Rate is the sense channel of a vibratory MEMS gyroscope, delivered as transistor-level IP in IHP
SG13G2 on sg13_lv devices. It turns the Coriolis charge of two sense electrodes into a differential rate
voltage and a differential quadrature voltage with a pseudo-continuous-time readout. A charge-sensitive
amplifier (CSA) runs continuously and is reset once per slot, a gated integrator integrates its output
over half a drive period, and a switched-capacitor notch at fs/2 takes the difference of two windows of
opposite sign, which removes offset and 1/f noise. One channel serves one axis, and a two-axis interface
uses two. Each output is updated at fs = 2/(3Tp), 3.8 kHz at a 5.7 kHz drive.

```
 inp ─┬─[qcomp]─ primp/primn      phir1          phir2        phii, range75, trim[4:0]
 inn ─┘             │               │              │                 │
      └──────────── CSA ── outp/n ── Ccds ── clamp ── R(trim) ── integrator ──┬── notch (rate) ── ratep/raten
                     │                                                        └── notch (quad) ── quadp/quadn
                   cmfb                 bias (ibias, vcm)        sequencer (clk, rst_n) drives every phase
```

## Operating conditions

| Quantity | Value |
|---|---|
| Supply vdd | 1.08 to 1.32 V |
| Temperature | −10 to 90 °C |
| Drive frequency f_d | 5.7 kHz (the figures below are at this frequency) |
| Reference clock clk | 32 × f_d (182.4 kHz), phase locked to the drive, edges of a few ns |
| Bias current into ibias | 10 µA |
| Sensor | two electrodes of 1 pF at rest, moving ±9 fF in opposition at 300 °/s, 1.5 pF parasitic capacitance on each input, proof mass at 8.75 V |
| Full scale | ±300 °/s (range75 low) or ±75 °/s (range75 high), 147 fC differential at 300 °/s |
| Primary signal | 0.4 V peak differential on primp − primn, in phase with the drive displacement |
| Output load | up to 2 pF on each output pin |
| Output scale | 0.4 V differential at full scale on either range |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | sense electrodes |
| primp, primn | analog in | primary signal for quadrature compensation |
| clk | digital in | reference clock |
| rst_n | digital in | sequencer reset, asserted at once and released through a two-flop synchronizer |
| ibias | analog in | 10 µA bias current into the pin |
| range75 | digital in | 0 selects ±300 °/s, 1 selects ±75 °/s |
| trim[4:0] | digital in | gain trim, R = Rmid (1 + 0.02 (code − 16)); code 12 is the typical one |
| qc_en, qc_sign, qc[4:0] | digital in | quadrature compensation, (code + 1) × 15.625 fF from each primary pin into a CSA input |
| ratep, raten | analog out | rate; a positive rate gives a positive ratep − raten |
| quadp, quadn | analog out | quadrature, at the rate's scale |
| drdy | digital out | high for one clock after each valid output update |

range75, trim and the quadrature compensation pins are static. Change them only while rst_n is low.

## Using the channel

### Start-up

Hold rst_n low while the supply, ibias and clk come up and while the proof-mass bias ramps to 8.75 V.
While rst_n is low the CSA, the clamp and the integrator are held in reset and the common-mode feedback
keeps running. The CSA settles within 50 µs of the end of a 100 µs ramp, from 0 V and from its outputs or
its common-mode control at either rail (in simulation it settles before the ramp ends, about 25 µs after
the supply comes up). Release rst_n near a falling clk edge. Frame clock 0 is the third rising clk edge
after the release, so the release selects the edge on which the frame starts, which must be the one given
under Clock phase. An output is updated only when both of its samples were taken after the release. The
first rate update is flagged by drdy at frame clock 76 and the first quadrature update at frame clock
100. After that each output is updated every 48 clocks, and rate and quadrature updates alternate 24
clocks apart, so drdy flags a rate update at frame clocks 76, 124, 172 and so on, and a quadrature update
24 clocks after each.

### Clock phase

The demodulation angle is set by the phase of clk against the drive. Lock clk so that the rate charge
peaks 57.1° of drive after a rising clk edge, within ±2°. Release rst_n so that frame clock 0, the
third rising clk edge after the release, is the rising edge that the peak of a positive rate's charge
on inp − inn follows by 57.1° of drive. Every other rising edge of the drive period gives another
demodulation angle, and the outputs are then wrong. Near that angle each degree of error moves
about 1.77% of full scale from one output into the other, so the crosstalk figures below are given at
both ends of the ±2°.

### Gain trim

Choose one trim code for each part at 27 °C and 1.2 V. R goes as 1 + 0.02 (code − 16), and the gain
goes as R to the power −0.971 when the code rises and −0.963 when it falls, because a longer R·Ccds
droops more. Measure the gain error e (in %) at code 12 on the first flagged rate output after a release
with full-scale rate, which the notch already frees of offset. The wanted code is
16 + (0.92 (1 + e/100)^(1/x) − 1)/0.02, with x = 0.971 for e above zero and 0.963 below, rounded and
held inside 0 to 31. The exponents were fitted on the drawn core against that reading, at the two end
corners. The gain then stays within the limits below over supply and temperature.

### Quadrature compensation

With qc_en high, the matrix couples (code + 1) × 15.625 fF from each primary pin into a CSA input.
qc_sign high couples primn into inp and primp into inn, which cancels a quadrature charge on inp − inn
in phase with primp − primn. qc_sign low cancels the opposite sign. Full-scale quadrature (147 fC)
needs code 22 at tt. The units are cap_cmim and the sensor's capacitance does not follow the process,
so the code that cancels a given quadrature follows the capacitor corner (21 at ss_1p08V_m10C and 25 at
ff_1p32V_90C). Choose it for each part, with the trim.

## Performance

Every row of the specification is met at its corners in the CI run of commit 9190d69, made on two
cores. The table is made by `scripts/results_table.py` from `build/signoff/brace_rate/spec/table.md` of
that run, which `signoff run signoff/brace_rate.toml` writes. Where is the corner (and supply,
temperature, range or mismatch sample) of the worst figure, and the margin is the distance from the least
or greatest figure to the nearer limit, in the row's unit. The CSA and its CMFB are simulated from their
extracted layout (capacitance only) in every bench that contains them, and the other blocks from their
schematics with junction areas and estimated wire loads. signoff prints "on the schematic" for every row
of this configuration, because the channel's other blocks are not drawn. The model and linearity rows
compare the real-number model with the transistors, and the sequencer rows come from its routed
standard-cell layout.

| Row | Limit | Worst | Unit | Where | Margin | Status |
|---|---|---|---|---|---|---|
| Input-referred noise, 1 to 300 Hz, both ranges (estimate from .noise at the drive frequency) | at most 0.04 | 0.0052863 | dps/rtHz | ff_1p32V_90C range75=0 | 0.0347 | met on the schematic |
| Input-referred noise, stretch | at most 0.03 | 0.0052863 | dps/rtHz | ff_1p32V_90C range75=0 | 0.0247 | met on the schematic (stretch) |
| Gain at +-300 dps against nominal, over supply and temperature, trimmed at 27 C and 1.2 V | at least -5, at most 5 | 2.017 | % | tt temp=-10 vdd=1.08 | 2.98 | met on the schematic |
| Gain ratio of the +-75 and +-300 dps ranges | at least 3.96, at most 4.04 | 3.9814 |  | ff_1p32V_90C | 0.0214 | met on the schematic |
| Gain ratio of the ranges, fixed-seed mismatch at every corner | at least 3.96, at most 4.04 | 3.9802 |  | ff_1p32V_90C sample 6 | 0.0202 | met on the schematic |
| Zero-rate output on the +-300 dps range, quadrature zero, before trim, mismatch at 1.08 V, slow, -10 C | at least -6, at most 6 | 2.0386 | dps | ss_1p08V_m10C sample 6 | 3.96 | met on the schematic |
| Phase margin of the CSA loop | at least 55 | 77.63 | deg | ss_1p08V_m10C | 22.6 | met on the schematic |
| Phase margin of the CSA common-mode loop | at least 55 | 63.43 | deg | ss_1p08V_m10C | 8.43 | met on the schematic |
| Phase margin of the integrator amplifier loop | at least 55 | 60.32 | deg | ss_1p08V_m10C | 5.32 | met on the schematic |
| Phase margin of the integrator common-mode loop | at least 55 | 96.82 | deg | ff_1p32V_90C | 41.8 | met on the schematic |
| Phase margin of the notch amplifier loop | at least 55 | 73.48 | deg | ss_1p08V_m10C | 18.5 | met on the schematic |
| Phase margin of the notch common-mode loop | at least 55 | 72.13 | deg | ff_1p32V_90C | 17.1 | met on the schematic |
| Supply current, averaged over a frame in a transient | at most 0.9 | 0.33114 | mA | tt | 0.569 | met on the schematic |
| Rate gain of the whole channel against nominal, at its typical trim code | at least -5, at most 5 | 0.8723 | % | tt | 4.13 | met on the schematic |
| Crosstalk between the rate and quadrature outputs at full-scale input | at most 5 | 4.0645 | %FS | ff_1p32V_90C | 0.936 | met on the schematic |
| CSA settled after the 8.75 V proof-mass ramp with both resets held | at most 50 | -73.488 | us | ss_1p08V_m10C | 123 | met on the schematic |
| Rate gain of the real-number model against the transistors | at least -2, at most 2 | 0.7451 | % | ff_1p32V_90C | 1.25 | met on the schematic |
| DC linearity over +-300 dps (model) | at most 0.1 | 0.05989 | %FS | ff_1p32V_90C | 0.0401 | met on the schematic (stretch) |
| Self-checking bench of the phase sequencer against its reference model | at most 0 | 0 |  | tt | 0 | met |
| Outputs left unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | met |
| Setup slack at the slow corner, 5% derate | at least 0 | 99.642 | ns | tt | 99.6 | met |
| Hold slack at the fast corner, 5% derate | at least 0 | 0.1402 | ns | tt | 0.14 | met |
| Routing and DRC violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | met |
| Phase pulses shorter than a quarter clock, or unknown, across 160 releases of rst_n on the routed netlist with slow and fast delays | at most 0 | 0 |  | tt | 0 | met |
| Bench sensor: full-scale charge against 18 fF x (8.75 V - v(in)), with the channel's clock edges | at least -1, at most 1 | -0.034801 | % | tt | 0.965 | met on the schematic |
| Consecutive flagged rate outputs of one input agree, the first ones after a reset inside a window included | at most 1 | 0.36166 | %FS | ff_1p32V_90C | 0.638 | met on the schematic |
| Notch block: samples +A+o and -A+o give an output of A | at least -1, at most 1 | -0.43576 | % | ff_1p32V_90C | 0.564 | met on the schematic |
| Notch block: o alone gives no output | at least -0.5, at most 0.5 | -0.068891 | mV | ff_1p32V_90C | 0.431 | met on the schematic |
| CSA settled after the 8.75 V proof-mass ramp with both resets held, from every start state, fixed-seed mismatch | at most 50 | -73.486 | us | ss_1p08V_m10C sample 1 | 123 | met on the schematic |
| CSA output common mode against vcm over two running frames of the CMFB clock | at most 20 | 8.0148 | mV | ss_1p08V_m10C | 12 | met on the schematic |
| CSA input common mode at the end of the window, largest shift from zero to full-scale rate | at most 10 | 0.387 | mV | ss_1p08V_m10C | 9.61 | met on the schematic |
| Quadrature matrix: charge of each qc bit and of the always-on unit, both qc_sign settings, against (code + 1) x 15.625 fF x 0.4 V, calibrated in the same run | at least -0.5, at most 0.5 | -0.021876 | LSB | ff_1p32V_90C | 0.478 | met on the schematic |
| Quadrature matrix: charge of all 32 units with qc_sign high over that with qc_sign low (half a unit in 32 is 1.6%) | at least -1.015, at most -0.985 | -0.99992 |  | tt | 0.0149 | met on the schematic |
| Quadrature matrix: charge coupled with qc_en low | at least -0.5, at most 0.5 | -0.0014571 | LSB | tt | 0.499 | met on the schematic |
| Quadrature left at the CSA input at the best code, full-scale positive quadrature, qc_sign high | at least -3, at most 3 | -2.0885 | %FS | ss_1p08V_m10C | 0.912 | met on the schematic |
| Quadrature left at the CSA input at the best code, full-scale negative quadrature, qc_sign low | at least -3, at most 3 | 2.0884 | %FS | ss_1p08V_m10C | 0.912 | met on the schematic |
| Gain error at 27 C and 1.2 V at the trim code that the law chose for the corner | at least -2, at most 2 | 0.8723 | % | tt | 1.13 | met on the schematic |

The drawn core is judged on its own in `signoff run signoff/csa_core.toml` (SIGNOFF PASS in the same
run): zero DRC errors, an LVS match for csa and cmfb, and the CSA loop on the extracted core alone.

| Row | Limit | Worst | Unit | Where | Margin | Status |
|---|---|---|---|---|---|---|
| Phase margin of the extracted CSA core with its feedback network, loaded as in the channel | at least 55 | 77.63 | deg | ss_1p08V_m10C | 22.6 | met |

## Gain over supply and temperature

The gain row takes one trim code for each process corner from a run at 27 °C and 1.2 V and then
measures the full-scale gain at both ends of the supply and temperature range. The table and
the plot come from the gain_trim command in the CI run of 9190d69 (whole channel, extracted core).

| Corner | Code (law asked) | Margin to code 0 / 31 | R·Ccds (Tp/2) | −10 °C 1.08 V | −10 °C 1.32 V | 90 °C 1.08 V | 90 °C 1.32 V |
|---|---|---|---|---|---|---|---|
| tt | 12 (12.48) | 12.48 / 18.52 | 6.5 to 6.6 | +2.02% | +0.66% | −0.06% | −1.34% |
| ss_1p08V_m10C | 1 (1.01) | 1.01 / 29.99 | 6.0 to 6.1 | +1.22% | −0.07% | −0.62% | −1.91% |
| ff_1p32V_90C | 29 (29.17) | 29.17 / 1.83 | 7.2 to 7.3 | +1.52% | +0.19% | −0.63% | −1.88% |

![Gain error after trim against temperature](plots/gain_temperature.png)

*Gain error after trim at each corner and supply, from the gain_trim runs of the CI run of 9190d69
(whole channel with the extracted core). The grey lines are the ±5% limits.*

## Rate and quadrature

The channel command runs the whole channel at each corner's trim code: rate gain, consecutive outputs
after a reset inside a window, full-scale quadrature cancelled by the matrix, and full-scale rate and
quadrature together with the clock phase 2° early and 2° late, each input reversed at its own clocks so
that both leaks come out free of offset. The crosstalk row is the worst of these. The figures come from
the CI run of 9190d69 (whole channel, extracted core).

| Figure | tt | ss_1p08V_m10C | ff_1p32V_90C |
|---|---|---|---|
| Trim code | 12 | 1 | 29 |
| Gain error at 27 °C and 1.2 V at that code | +0.87% | +0.03% | +0.29% |
| Rate gain error at the corner | +0.87% | +1.32% | −1.74% |
| Crosstalk at 57.1° (channel deck) | 0.02% FS | 0.31% FS | 0.53% FS |
| Rate into quadrature at 55.1° / 59.1° | 3.40 / 3.65% FS | 3.71 / 3.38% FS | 2.92 / 3.93% FS |
| Quadrature into rate at 55.1° / 59.1° | 3.39 / 3.66% FS | 3.70 / 3.38% FS | 2.79 / 4.06% FS |
| Quadrature left with qc_en high, qc_sign 1, code 22 | 1.95% FS | −6.84% FS | 10.50% FS |
| Largest change of a held output over one hold | −0.29 mV | −0.27 mV | −0.80 mV |
| Consecutive rate outputs | 0.24% FS | 0.19% FS | 0.36% FS |

## Transfer curve and linearity

The real-number model (`rtl/model/`) takes its parameters from block runs at each corner and runs in
Icarus with the real sequencer. Its full-scale rate gain is compared with the whole channel's at the same
corner and code 12, and its DC transfer over ±300 °/s gives the linearity. The curvature that it carries
is fitted to block runs at reltol 1e-3, so take the linearity as a bound rather than a precise figure.

| Corner | Model gain (mV per °/s) | Transistor gain (mV per °/s) | Model against transistors | Linearity (% FS) | csa_v_per_fc | cint_300 | r_mid | far_cap | notch_gain |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.3473 | 1.3432 | +0.31% | 0.0347 | 0.9718 mV/fC | 3.3457 pF | 11.149 MΩ | 0.747 pF | 0.9994 |
| ss_1p08V_m10C | 1.0370 | 1.0357 | +0.12% | 0.00473 | 0.8861 mV/fC | 3.6776 pF | 12.210 MΩ | 0.749 pF | 0.9993 |
| ff_1p32V_90C | 1.7834 | 1.7702 | +0.75% | 0.0599 | 1.0753 mV/fC | 3.0146 pF | 10.103 MΩ | 0.746 pF | 0.9956 |

![Transfer curve and deviation from the best straight line](plots/transfer.png)

*DC transfer of the model at code 12 and its deviation from the best straight line in % of full scale,
from the linearity runs of the CI run of 9190d69 (model, with parameters from block runs on the
extracted core).*

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is
an estimate from `.noise` runs of the blocks. The CSA's output noise, with the sensor and parasitic
capacitances in place, is weighed by the transfer of the window and the notch, which passes it mainly at
f_d/3 and f_d. To it are added the integrator's R over one window, the integrator amplifier's wideband
noise at the notch sample with its real load, the notch amplifier's noise frozen at offset storage and
at the charge transfer, the sampled kT/C of the notch, the Cint reset and the CDS clamp at the corner's
own capacitors, and the CSA noise that the clamp freezes. The worst estimate is 0.0053 °/s/√Hz
(ff_1p32V_90C, ±300 °/s range) against 0.04, and the stretch goal of 0.03.

![Noise terms](plots/noise_terms.png)

*Input-referred noise terms and their total at each corner on both ranges, from the noise runs of the CI
run of 9190d69 (estimate from `.noise` and kT/C, extracted core).*

## Stability

Every feedback loop is broken without moving its DC point and measured in each configuration that it
takes: the CSA with phir1 closed and open and with the clamp and window loads, the integrator with phii
closed and open on both ranges, the notch in sample and hold, and each common-mode loop. The plot shows
the least margin of each loop at each corner, and the drawn core alone (pm_core).

![Phase margins](plots/loop_margins.png)

*Least phase margin of each loop at each corner, over the configurations that it takes there, from the
loop benches of the CI run of 9190d69
(extracted CSA core, the integrator and notch from their schematics). The red line is 55°.*

## Layout of the CSA core

The CSA (csa) and its switched-capacitor common-mode feedback (cmfb) are drawn by one Magic script,
`layout/csa_core.tcl`, from the kit's device generators. The input pair is split into four 16 µm units a
side, placed ABBAABBA between shorted dummies inside a substrate guard ring. The PMOS fold sources, the
PMOS and NMOS cascodes and the sinks are interleaved the same way, each row between dummies. Cf and the
levelling capacitors of both sides stand side by side, the two 10 pF compensation capacitors are split
into two units each and placed as a square with each side on a diagonal, and the CMFB's refresh
capacitors form a square over their switches. Every port is labelled on metal in the top cell.

A tie runs under every row. In the rows whose fingers are tall (the PMOS fold sources and cascodes, and
the NMOS sinks, tail and bias devices with fingers of 27 to 54 µm), a tie strip also stands between
neighbouring devices, and the tail's twelve fingers are drawn as three units of four, so that every part
of the diffusion lies within the kit's latch-up distance of 20 µm from a contacted tie of its own kind
(LU.a in the well, LU.b in the substrate). The sign-off command's drawn checks do not hold a layout to
that distance part by part, so `make latchup` does, in CI. In the CI run of 9190d69 (drawn layout):

| Cell | Farthest P+ in NWell from a well tie (LU.a) | Farthest N+ in the substrate from a substrate tie (LU.b) |
|---|---|---|
| csa | 6.8 µm | 17.5 µm |
| cmfb | 1.7 µm | 9.0 µm |

| Cell | Area | Wiring capacitance (extracted) |
|---|---|---|
| csa | 76,687 µm² | 3,341 fF |
| cmfb | 34,990 µm² | 867 fF |

*Areas and extracted wiring capacitance as signoff reports them in `signoff run signoff/csa_core.toml`
of the CI run of 9190d69.*

Note that the wiring capacitance includes the gate area that Magic counts as poly over substrate. The
extracted csa adds about 24 fF between each input and its feedback node, in parallel with Cf, so the
drawn core's gain is about 2.4% below the schematic's. The trim takes that up, and Rmid is centred for
the drawn core.

![CSA core layout](plots/csa_core.png)

*The drawn core, csa on the left and cmfb on the right, from `build/layout/csa_core.gds` of the CI run
of 9190d69, drawn by `scripts/plot_layout.py` as `make layout_plot` runs it.*

The integrator, notches, bias and quadrature matrix are not drawn. They are simulated from their
schematics with junction areas and estimated wire loads.

## Sequencer

The sequencer (`rtl/sequencer.sv`) makes every phase from clk and rst_n. It goes through the kit's stock
OpenROAD flow to sg13g2_stdcell by `flow/sequencer.sh`, which times the routed design at the slow
(1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners with a 5% derate.

| Figure | Value |
|---|---|
| Setup slack, slow corner, 5% derate (worst path: the rst_n input, bounded at 100 ns) | 99.64 ns |
| Hold slack, fast corner, 5% derate | 0.140 ns |
| Routing and flow violations | 0 |
| Glitches across 160 releases of rst_n, slow and fast delays | 0 |
| Standard cells | 349 |

The two CMFB toggle registers that keep the CMFB clock running while rst_n is low have no reset. The
reset test on the synthesized netlist runs once for each of their four power-up states, and every output
is known in each.

## Real-number model

`rtl/model/channel_model.sv` is a real-number model of the channel with the pins of the IP, for a system
simulation of the interface. Instantiate it with clk, rst_n and the static pins, and drive `rate_dps`
and `quad_dps` (quadrature as the rate in °/s with the same charge). `rate_v` and `quad_v` are the
differential outputs in volts, and drdy is the sequencer's. Its block parameters default to the typical
corner and can be overridden with `defparam`. The model bench takes them from block runs at each corner
(CSA charge gain and curvature, input common mode, R and Ccds at the code, the resistor line's
capacitance on the far plate of Ccds, Cint and its curvature on both ranges, and the notch gain).

Note that in runs of the model at tt made while it was built (not part of CI, on the schematic core), its
quadrature null sat near 58.3° of drive against 57.17° on the transistors, so at 57.1° it showed about 2%
of full scale of rate in the quadrature output where the channel deck shows well under 1%. The CSA's phase lag at the drive frequency (about 0.45°), which the model leaves out, accounts
for part of the difference. Use the transistor figures for crosstalk.

## Known limits

- Only the CSA core is drawn. The integrator, notches, bias and quadrature matrix are simulated from
  their schematics, so every row except pm_core is judged on a channel that is partly schematic.
- The quadrature matrix's bits are judged against 16 units of the kit's MIM model at the same corner,
  so qcomp_bits shows the matrix's decode, switches and units, not the capacitor corner. The matrix is
  still a schematic, so its units are the kit's model and the row shows little until it is drawn.
- The gain row reads the gain from two rate outputs, the second with the newer window reversed. The
  two outputs come from the notch's two feedback capacitors, whose offsets differ by up to about 1 mV,
  so the figure carries up to about 0.4% of that difference. The first output alone reads 0.2 to 0.3%
  higher.
- The code that cancels full-scale quadrature follows the capacitor corner (21 at ss_1p08V_m10C, 22 at
  tt, 25 at ff_1p32V_90C). Choose it for each part.
- The noise figure is an estimate from `.noise` and kT/C, because ngspice has no periodic noise
  analysis.
- The recorded sweeps are `records/crossings.txt` (every block bench at five crossed corners, made at commit 001cb89 with the drawn core; every block bench met every row at every crossed corner except qcomp at fast transistors with slow passives, where one transient stopped with a time step too small)
  and `records/drive_phase.txt` (the quadrature null at 57.17° at tt, made at commit 1ac09e7 on the
  schematic core and not run again since the core was drawn).
