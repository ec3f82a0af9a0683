# Brace-Rate

Brace-Rate is the sense channel of a vibratory MEMS gyroscope, as transistor-level IP in IHP SG13G2 on
sg13_lv devices (1.08 to 1.32 V, −10 to 90 °C). It turns the Coriolis charge of two sense electrodes into
a differential rate voltage and a quadrature voltage with the pseudo-continuous-time readout described in
"An Interface for a 300°/s Capacitive 2-Axis Micro-Gyroscope with Pseudo-CT Readout" (Aaltonen, Speeti,
Saukoski and Halonen, ISSCC 2009, paper 20.3, section on the secondary readout). A charge-sensitive
amplifier (CSA) runs continuously and is reset once per slot, a gated integrator integrates its output
over half a drive period, and a switched-capacitor notch at fs/2 rectifies pairs of opposite-sign samples.
Rate and quadrature windows alternate, and each output is updated at fs = 2/(3Tp) = 3.8 kHz.

```
 inp ─┬─[qcomp]─ primp/primn      phir1          phir2        phii, range75, trim[4:0]
 inn ─┘             │               │              │                 │
      └──────────── CSA ── outp/n ── Ccds ── clamp ── R(trim) ── integrator ──┬── notch (rate) ── ratep/raten
                     │                                                        └── notch (quad) ── quadp/quadn
                   cmfb                 bias (ibias, vcm)        sequencer (clk, rst_n) drives every phase
```

## Results

Every row of the specification is met at its corners, with the CSA and its common-mode feedback drawn
and extracted, and so are the project's own rows. After one trim code chosen at 27 °C and 1.2 V for each
process corner, the gain stays within −1.9% and +2.0% of nominal at both ends of the supply and
temperature range. The real-number model reads +0.12% to +0.75% above the transistors on the full-scale
rate gain, and the sequencer is routed in sg13g2_stdcell with no violation and positive slack at its
slow and fast corners. The datasheet (`doc/datasheet.md`) gives the same figures as a user guide, with
plots.

The table is made by `scripts/results_table.py` from `build/signoff/brace_rate/spec/table.md` of
`signoff run signoff/brace_rate.toml` in the two-core CI run of commit 9190d69 described under Run
table. The margin is the distance from the least or greatest figure to the nearer limit, in
the row's unit. The CSA and CMFB are the extracted layout (capacitance only) in every bench that contains
them; the other blocks are schematics, which is why signoff calls the rows met "on the schematic". The
model and linearity rows come from the model, and the sequencer rows from its flow.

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

The noise row's words, "estimate from .noise at the drive frequency", belong to the locked limits. The
estimate now weighs the CSA over the frequencies that the window and the notch pass and adds the sampled
terms, as the Benches table says.

The drawn core alone, from `signoff run signoff/csa_core.toml` in the same run (SIGNOFF PASS, with zero
DRC errors and an LVS match for csa and cmfb). The latch-up check of the same run (`make latchup`) found
every part of the diffusion of csa and cmfb within 20 µm of a contacted tie of its own kind, the
farthest 17.5 µm from a substrate tie in csa:

| Row | Limit | Worst | Unit | Where | Margin | Status |
|---|---|---|---|---|---|---|
| Phase margin of the extracted CSA core with its feedback network, loaded as in the channel | at least 55 | 77.63 | deg | ss_1p08V_m10C | 22.6 | met |

The gain row's 12 points in the same run, each trimmed at 27 °C and 1.2 V by the gain_trim command:

| Corner | Code (law asked) | Margin to code 0 / 31 | R·Ccds (Tp/2) | −10 °C 1.08 V | −10 °C 1.32 V | 90 °C 1.08 V | 90 °C 1.32 V |
|---|---|---|---|---|---|---|---|
| tt | 12 (12.48) | 12.48 / 18.52 | 6.5 to 6.6 | +2.02% | +0.66% | −0.06% | −1.34% |
| ss_1p08V_m10C | 1 (1.01) | 1.01 / 29.99 | 6.0 to 6.1 | +1.22% | −0.07% | −0.62% | −1.91% |
| ff_1p32V_90C | 29 (29.17) | 29.17 / 1.83 | 7.2 to 7.3 | +1.52% | +0.19% | −0.63% | −1.88% |

The channel command in the same run, at each corner's trim code. The crosstalk runs take full-scale
rate and full-scale quadrature together at each end of the clock-phase tolerance:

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

The model command in the same run, at code 12, and the linearity command's largest deviation from the
best straight line over ±300 °/s (model, 25 points):

| Corner | Model gain (mV per °/s) | Transistor gain (mV per °/s) | Model against transistors | Linearity (% FS) | csa_v_per_fc | cint_300 | r_mid | far_cap | notch_gain |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.3473 | 1.3432 | +0.31% | 0.0347 | 0.9718 mV/fC | 3.3457 pF | 11.149 MΩ | 0.747 pF | 0.9994 |
| ss_1p08V_m10C | 1.0370 | 1.0357 | +0.12% | 0.00473 | 0.8861 mV/fC | 3.6776 pF | 12.210 MΩ | 0.749 pF | 0.9993 |
| ff_1p32V_90C | 1.7834 | 1.7702 | +0.75% | 0.0599 | 1.0753 mV/fC | 3.0146 pF | 10.103 MΩ | 0.746 pF | 0.9956 |

The matrix's units are cap_cmim and the bench sensor's capacitance is fixed, so the code that cancels
full-scale quadrature follows the capacitor corner: the qcomp bench finds 22 at tt, 21 at
ss_1p08V_m10C and 25 at ff_1p32V_90C. Choose it for each part.

The qcomp bench calibrates its conversion from CSA output to charge in the same run with 16 units of the
kit's MIM model, so the qcomp_bits row judges the matrix against the kit's capacitor at the same corner
and not the extracted core's Cf, which the layout makes about 2.9% larger.

The gain row reads each point from two rate outputs, the second with the newer window reversed. The two
outputs come from the notch's two feedback capacitors, whose offsets differ by up to about 1 mV, so a
point carries up to about 0.4% of that difference.

## Quick start

On a fresh machine with the tools listed below, run the whole channel at the typical corner with

    make channel

and the tests, with every sign-off configuration, with

    bash .ci/run

`make channel` builds the netlists, the sequencer and the drawn core and runs the channel bench through
`signoff sim`, printing each deck of the bench as it starts and ends, with its CPU time, and signoff's
summary at the end. It takes about 4 minutes on an idle 8-core machine. `.ci/run` installs the Debian
packages that it uses, builds everything from source, runs the measurement tests, checks the latch-up
distance of the drawn cells, runs `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`. Other targets: `make layout` draws the CSA core, `make latchup` checks its latch-up
distance, `make layout_plot` and `make plots SIGNOFF_RUN=<folder>` remake the pictures in `doc/plots/`
from a sign-off run's records, `make bench BENCH=<name> CORNER=<corner>` runs one bench, and
`make crossings` and `make drive_phase` run the long sweeps that are recorded in `records/`.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic, KLayout (its Python module
draws the layout picture and measures the latch-up distance, and the flow merges its GDS with it), Yosys
with its built-in slang front end, OpenROAD with the OpenROAD flow scripts at `$FLOW_HOME`, the IHP
SG13G2 kit under `$PDK_ROOT`, Python 3 with matplotlib, and the sign-off command `signoff`. `signoff` is
the project's sign-off: it runs the benches at the specification's corners, checks the drawn core's DRC,
LVS and extraction, and holds each figure to its row. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | sense electrodes |
| primp, primn | analog in | primary signal for quadrature compensation, 0.4 V peak differential at the drive frequency, in phase with the drive displacement: primp − primn peaks 90° of drive before the charge of a positive rate on inp − inn |
| clk | digital in | reference clock, 182.4 kHz (32 times the drive frequency), phase locked to the drive as described under Timing |
| rst_n | digital in | sequencer reset, asserted at once and released through a two-flop synchronizer |
| ibias | analog in | 10 µA bias current into the pin |
| range75 | digital in | 0 selects ±300 °/s, 1 selects ±75 °/s |
| trim[4:0] | digital in | gain trim, R = Rmid (1 + 0.02 (code − 16)); code 12 is the typical one |
| qc_en, qc_sign, qc[4:0] | digital in | quadrature compensation: qc_en high couples (code + 1) × 15.625 fF from each primary pin into a CSA input. qc_sign high couples primn into inp and primp into inn, which cancels quadrature charge on inp − inn in phase with primp − primn; qc_sign low cancels the opposite sign. Full-scale quadrature (147 fC) needs code 22 at tt |
| ratep, raten | analog out | rate, 0.4 V differential at full scale on either range; a positive rate gives a positive ratep − raten |
| quadp, quadn | analog out | quadrature, same scale |
| drdy | digital out | high for one clock after each valid output update |

range75, trim and the quadrature compensation pins are static and must change only while rst_n is low.
The channel's SPICE top (`spice/brace_rate.spice`) needs the global parameter `vdd`, which sets the high
level of the sequencer's bridge into the phase drivers.

## Timing

A frame is 96 clocks (3Tp) and holds four slots of 24 clocks: rate +, quadrature +, rate −,
quadrature −. Each window starts 270° of drive after the one before, so slots 0 and 2 see the rate
component with opposite signs and slots 1 and 3 see the quadrature component. Phases that must not
overlap change on opposite clock edges. In the table, n is the rising edge n of the slot and n.5 the
falling edge after it.

| Phase | High | Purpose |
|---|---|---|
| phir1 | 0.5 to 4 | CSA reset |
| phir2 | 0 to 8 | CDS clamp; its fall opens the window of Tp/2 (clocks 8 to 24) |
| phii | 2.5 to 7.5 | Cint reset |
| sp, sm | 0.5 to 2 | the notch of the kind whose window just ended samples onto its + or − capacitors |
| xp, xm | 3 to 4 | that notch transfers a + and a − sample into its feedback capacitor |
| sela, selb | 2.5 of one update to 2.5 of the next | feedback capacitor a or b in the loop, alternating on every update of that notch |
| topa, topb, clra, clrb | with the selects | top plate of the idle feedback capacitor cleared, then joined to the summing node to store the amplifier offset |
| drdy | 4 to 5 | a valid output update has ended |
| cm1, cm2 | on edges 0 to 5 of every slot, every clock while rst_n is low | CMFB refresh banks |

The CMFB banks hand over only on clock edges where other phases switch anyway and never inside a
window, so the phase drivers stay quiet for most of each slot. While rst_n is low they refresh on every
clock for a fast power-up.

The clock must be phase locked to the drive so that the rate charge peaks 57.1° of drive after a rising
clk edge, within ±2°. That angle is the quadrature null at tt (57.17° in `records/drive_phase.txt`, from
the schematic), and near it each degree of error leaks about 1.77% of full scale from one output into the
other. The windows are placed for 57.5°, and the null found on the schematic sits 0.3° earlier. Release
rst_n so that frame clock 0, the third rising clk edge after rst_n rises (the release passes two flops),
is the rising edge that the peak of a positive rate's charge on inp − inn follows by 57.1° of drive.
Every other rising edge of the drive period gives another demodulation angle, and the outputs are then
wrong. Release it away from a rising edge (near a falling edge) so that the edge is known. While rst_n is
low, phir1, phir2 and phii are high, drdy is low, and the outputs are not held: a reset puts both notches
on their first feedback capacitor. An output is updated only when both of its samples were taken after
the release, so the first rate update is flagged at frame clock 76 and the first quadrature update at
100.

## Blocks

Each block is one xschem leaf cell, except where an amplifier has a leaf of its own. The channel top
(`spice/brace_rate.spice`) connects them, with the sequencer in Icarus through d_cosim and kit
standard-cell inverters driving every phase and, where a transmission gate needs it, its complement. The
integrator takes the CSA outputs crossed, because the window integral of the CDS-referenced CSA output
is −(2 sin x + π cos x)/ω times the rate amplitude. Currents are from the block benches at tt,
each including the block's 10 µA bias input.

| Block | Cells | Current at tt | Main sizes |
|---|---|---|---|
| CSA | csa (drawn) | 104 µA | NMOS input pair 64/1 µm in 8 fingers at 30 µA each, Cf 1 pF, MOS feedback bias 0.3/10 µm with 1 pF levelling capacitor, reset switches 16/32 µm, 10 pF on each output |
| CMFB | cmfb (drawn) | none | switched capacitor, 2 pF sense and two 8 pF refresh banks per side, refreshed on the reset edges of every slot |
| Bias | bias | 57.5 µA | four 10 µA PMOS outputs, vcm from 2 × 90 kΩ rppd with 10 pF |
| Quadrature compensation | qcomp | none | 32 units of 15.63 fF cap_cmim with sign and enable |
| Integrator | integrator, int_amp | 102.2 µA | Ccds 56 pF, R of 9 rppd segments with Rmid 11.24 MΩ and the 5-bit trim, Cint 4 × 0.835 pF, Cint reset switches 16/32 µm, folded-cascode amplifier with continuous-time CMFB, vidle for the idle Cint units from 2 × 90 kΩ rppd (6.7 µA) |
| Notch (two) | notch, notch_amp | 50 µA each | four 0.5 pF sample capacitors and two 1 pF feedback capacitors per side, switches only (the sequencer makes every switch phase), two-stage Miller amplifier into 2 pF |
| Sequencer | rtl/sequencer.sv | | two-flop reset synchronizer, frame counter with rising- and falling-edge halves of every phase, and the notches' feedback-capacitor toggles |

The CSA's feedback ends (fbp, fbn) are ports so that its loop bench can break the loop; the channel ties
them to the outputs.

## Verification

Every figure below names the run that made it. The CSA and CMFB come from their extracted layout
(capacitance only) wherever a bench contains them, and the other blocks from schematic netlists (xschem
leaf cells with junction areas and estimated wire loads). The model and linearity rows come from the
real-number model with parameters from block runs at the same corner.

### Benches

| Bench | Kind | What it shows | Rows |
|---|---|---|---|
| sensor | deck, bench sensor alone | full-scale charge against 18 fF × (8.75 V − v(in)) with clock edges in the run | sensor_charge |
| channel | command, whole channel | the corner's trim code from a run at 27 °C and 1.2 V that ends at the first rate output, then side by side at that code: the channel deck (rate gain, rst_n asserted inside a window, the rate reversed later, full-scale quadrature cancelled by the matrix at qc_sign 1 and code 22, and the change of each held output between its update and the next), one run at each end of the clock-phase tolerance (2° early and 2° late) with full-scale rate and full-scale quadrature together, each reversed and restored at its own clocks so that both leaks come out free of offset, and, away from 27 °C and 1.2 V, a gain run there at the chosen code. The crosstalk figure is the worst of the nominal case and the four leaks | convert_tt, convert, rate_consecutive, trim_point |
| gain_trim | command, whole channel | trim code from a run at 27 °C and 1.2 V that ends at the first rate output, the code the trim law asked for and its margin to codes 0 and 31, R·Ccds at that code from a DC run of the resistor line, then the gain at each supply and temperature extreme from two rate outputs, the second with the newer window reversed | gain |
| zro | command, whole channel | zero-rate output at the typical code over 10 mismatch samples, divided by the sensitivity of the same run | zro |
| supply | command, whole channel | supply current averaged over one frame | idd |
| startup | deck, bias, CSA and CMFB with the integrator's input network | CSA settling after the proof-mass ramp with both resets held, from six start states (0 V, the outputs at opposite rails both ways, both outputs at vdd, the CMFB control at each rail), judged against v(vcm) and zero differential. The figure is the latest settling time after the ramp ends, negative where every state settles before it | startup, startup_mismatch |
| csa_cm | deck, bias, CSA and CMFB with the integrator cell as load | worst output common-mode error over two frames of the running CMFB clock | csa_common_mode |
| csa_input_cm | deck, bias, CSA, CMFB, integrator and bench sensor | CSA input common mode at the end of the window at 0 to 300 °/s, and its largest shift from zero rate | csa_input_common_mode |
| qcomp | command, bias, CSA, CMFB and qcomp with the bench sensor and primary | charge at the CSA input, one slot a case in two transients: the matrix off, each bit and the always-on unit alone with each qc_sign, all 32 units with each qc_sign, and the best code for each sign of full-scale quadrature. The conversion from CSA output to charge is calibrated in the same run with 16 units of the kit's MIM model driven like the matrix, so Cf and its layout strays drop out | qcomp_bits, qcomp_sign, qcomp_off, qcomp_left_pos, qcomp_left_neg |
| range | deck, integrator | gain ratio of the two ranges, also over mismatch | range_ratio, range_ratio_mismatch |
| noise | command, three .noise decks | input-referred noise on both ranges, the root-sum-square of these terms, each printed: the CSA weighed by the window's and the notch's transfer (at f_d/3 and f_d), the integrator's R over one window, the integrator amplifier's wideband noise at the notch sample with its real load, the notch amplifier's noise frozen at offset storage and at the charge transfer, the sampled kT/C of the notch, Cint reset and the Ccds clamp at the corner's own capacitors and at the code that the trim law gives for the corner, and the CSA noise frozen when the clamp opens, taken at two pivot thresholds of the solver, which must agree within 0.1% | noise, noise_stretch |
| csa_loop, integrator_loop, notch_loop | deck, .ac | loop gain and phase margin in every configuration each loop takes. The CSA is loaded by the integrator cell at the typical code with vcm from the bias cell, and the integrator by both notch cells in their phases, with vcm and its bias currents from the bias cell. The integrator's common-mode loop is broken at the fold-source gates, where every common-mode path meets | pm_* |
| notch_block | deck, notch | +A+o and −A+o give A, o alone gives 0 | notch_rectify, notch_offset |
| model | command, block runs, Icarus and the whole channel | the model's parameters from block runs at the corner (CSA charge gain and curvature, input common mode, R and Ccds at the code, the far-plate capacitance of the resistor line, Cint and its curvature on both ranges, the notch gain), the model's full-scale rate gain in Icarus, and the whole channel's at the same corner and code 12 | model |
| linearity | command, block runs and Icarus | the model's DC transfer over ±300 °/s in 25 points, and its largest deviation from the best straight line | linearity |
| sequencer_sim | command, Icarus | self-checking bench against the reference table in `tests/cases`; the bench around the channel model, with full-scale rate of both signs and three releases of rst_n, checking every flagged output; the reset test on the RTL and on the synthesized netlist, once for each power-up state of the two CMFB toggle registers that have no reset | sequencer_bench, sequencer_reset |
| sequencer_flow | command, OpenROAD flow | the sequencer through the kit's stock flow to sg13g2_stdcell, timed after routing at the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners with a 5% derate, the router's and the flow's violations, and a glitch test of the routed netlist with its slow and fast delays across 160 releases of rst_n | sequencer_setup, sequencer_hold, sequencer_route, sequencer_glitches |
| core_loop (csa_core) | deck, .ac | the CSA loop bench on the extracted core alone | pm_core |

The rows sensor_charge, rate_consecutive, trim_point, startup_mismatch, notch_rectify, notch_offset,
csa_common_mode, csa_input_common_mode and the five qcomp rows are the project's own, in `signoff/brace_rate.toml`. They
hold the checks that the design review asks for, and sequencer_glitches is the project's row for the
hand-over from the reset CMFB clock to the running one.

Eight planted faults are patches that signoff applies to a copy, each of which must fail its row. A
ninth, sink_row_ties_missing, leaves out the substrate ties between the devices of the CSA's sink row;
the latch-up check's tests apply it to a copy of the layout script, draw csa from it and require LU.b to
fail on all 15 devices of the row.

| Fault | Slip | Caught by |
|---|---|---|
| phii_overlaps_sample | the Cint reset rises while a notch still samples | sequencer_bench |
| cm_toggle_stops_late | the reset CMFB clock stops on the running flag instead of the synchronized release, so its last pulse starts on frame clock 0, where the running banks take over | sequencer_glitches |
| notch_miller_decimal | the notch amplifier's Miller capacitors drawn 4.1 µm square instead of 41 µm | pm_notch |
| qcomp_bit4_open | the decode of qc[4] left open | qcomp_bits |
| qcomp_sign_same | both qc_sign settings select the same primary line | qcomp_sign |
| cint_unit_shorted | one Cint unit of the ±300 °/s bank shorted by a wrong label; it also moves the model's cint_300 | range_ratio |
| cmfb_precharge_swapped | one refresh bank of the drawn CMFB precharged with vcm and vbp swapped, so the CSA settles 77 mV from vcm | startup |
| pair_unit_wrong_side (csa_core) | one unit of the drawn input pair drained into the other side of the fold | LVS of csa |

The bench sensor makes each electrode's moving charge as a voltage across a 1 pF capacitor and copies
that capacitor's current into the electrode with an F source, because a `ddt()` term in a B source is not
charge-conserving under a variable time step. The rate reverses or stops over a 5 µs ramp at clock 2 of a
slot, while the CSA is held in reset, because a step of charge is an impulse of current. The bench clock
has 1 ns edges through 200 Ω, and its period is 182.4 kHz rounded to a 2^-40 s grid, because ngspice's
pulse source loses the end of some edges when the period does not divide exactly.

The whole-channel benches start from an operating point taken with rst_n low and a few large nodes
(vcm, the CSA outputs, the Ccds plates and the resistor line) held at vdd/2 by `benches/channel_start.spice`.
The proof mass then ramps to 8.75 V in the first 41 µs while rst_n is still low. The channel commands
refuse a run whose operating point falls back to ngspice's transient operating point, because that
fallback runs the d_cosim sequencer ahead of the analog time. Power-up is the only part of a
whole-channel run that needs short time steps: a 250 kHz sine across 1 pF, dying away by about 50 µs,
holds the step down there, and the step is free after it. A whole-channel run that still stops with a
time step too small is run once more with xtrtol 1, and the command's log says so. The startup bench
starts its first state from 0 V with the supply stepping on under `uic`, and the other five from an
operating point with the CSA outputs and the CMFB control held at the state. Nodes
held only by capacitors and open switches get 1 TΩ to ground (`rshunt`), which leaks under 1 pA. Every
run uses gear integration at reltol 1e-3, and the transients `set xtrtol=3`. ngspice has no periodic noise analysis and its devices are silent in transient, so the
noise figure is an estimate from `.noise` and says so.

Two longer runs are make targets that record their output, failures included, in `records/`.
`make crossings` runs every block bench once at five corners that cross the locked ones (slow
transistors at 1.32 V and 90 °C, fast at 1.08 V and −10 °C, fast at 1.08 V and 90 °C, fast transistors
with slow passives, slow transistors with fast passives), judged against the same rows, in
`records/crossings.txt`. In the record made at commit 001cb89, with the drawn core, every row of every
block bench is met at every crossed corner except the qcomp rows at fast transistors with slow passives,
where one of the 16 transients stopped with a time step too small 6 µs into its run (see
`doc/failures.md`), so those rows were not measured there. Slow transistors with fast passives give the
least phase margins (pm_integrator 59.89°, pm_csa_cm 62.48°, pm_notch 69.73°), and fast transistors at
1.08 V and 90 °C the worst range ratio (3.9748). `make drive_phase` runs full-scale rate at tt with the clock phase moved from
−3° to +3° in 1° steps and interpolates the quadrature null, in `records/drive_phase.txt`. That record was made at commit 1ac09e7 on
the schematic core and has not been run again since the core was drawn.

### Run table

CI's limit is two hours of wall time on the machine it gets, which may have only two cores. The run of
record is `time taskset -c 0,1 bash .ci/run` in a fresh clone of commit 9190d69 with the shared folder
beside it, an empty HOME and CI set, on an otherwise idle 8-core machine. signoff takes its number of
workers from the CPU affinity, and the channel command runs as many decks side by side as the affinity
allows, at most three. That run passed in 65 min 1 s of wall time and took 127.7 CPU-minutes (user
126 min 31.4 s plus system 1 min 11.6 s by `time`; 7,591 s plus 72 s by `.ci/run`'s own count of its
children), with both configurations at SIGNOFF PASS and an empty `signoff/pending`. An 8-core run of
72d64eb, before the sink row was redrawn, passed in 23 min 8 s and 151.2 CPU-minutes; with eight runs
sharing the machine each run took more CPU.

The same command on 5ae84d8, whose circuits and benches are those of 9190d69 and whose figures were the
same, took 74 min 13 s and 146.4 CPU-minutes on the same kind of machine: its supply bench alone took
101.5 CPU-s against 76.3 here, with the same deck, so the CPU time of one deck varied by a third between
two runs on this kind of machine, each alone on it. Against the two-core run of 1c3cb99 (128.3
CPU-minutes), the start-up deck's tighter tolerance costs its runs 199.2 CPU-s against 161.7.

Of the 127.7 CPU-minutes, the ngspice runs of brace_rate's rows took 109.9, those of its planted faults
10.4 and the drawn core's loop bench 0.4. The rest is the sequencer's flow and Icarus runs, the DRC, LVS
and extraction of the drawn core, the latch-up check, the build, the tests and signoff itself. The
longest chains (a gain point's two transients, the channel command's trim run followed by its decks) set
a floor of a few minutes however many cores there are.

Each ngspice run records the user and system time of its own process at the end of its log, and
`scripts/cpu_table.py` adds them up. ngspice's own "Total analysis time" is elapsed time, and it counts
only the last analysis of a deck that runs several, so it is kept in the last column for comparison
only. A frame is 96 clocks of 182.4 kHz, and the clocks are those of the transients whose stop time the
deck states (power-up included). In this run two gain points (ff_1p32V_90C at −10 °C, at 1.08 V and
1.32 V) stopped with a time step too small, at 202 µs and 0.15 µs, and went through with xtrtol 1, so
gain_trim counts those points twice. The qcomp bench's matrix run at ss_1p08V_m10C stopped the same way
and ran again with its step capped at 0.1 µs. The rows, by bench:

| Bench | ngspice runs | CPU s in all | CPU s a run | clocks simulated | CPU s a clock | CPU min a frame | elapsed s (ngspice's analysis time) |
|---|---|---|---|---|---|---|---|
| channel | 14 | 1904.6 | 136.0 | 2553 | 0.746 | 1.19 | 2903.2 |
| csa_cm | 3 | 35.7 | 11.9 | not a transient of known length | |  | 33.9 |
| csa_input_cm | 3 | 135.5 | 45.2 | not a transient of known length | |  | 33.1 |
| csa_loop | 3 | 24.7 | 8.2 | not a transient of known length | |  | 4.8 |
| gain_trim | 38 | 2128.4 | 56.0 | 3006 | 0.705 | 1.13 | 2083.5 |
| integrator_loop | 3 | 71.9 | 24.0 | not a transient of known length | |  | 11.5 |
| linearity | 15 | 129.6 | 8.6 | 98 | 0.155 | 0.25 | 122.2 |
| model | 18 | 476.3 | 26.5 | 513 | 0.655 | 1.05 | 789.4 |
| noise | 24 | 53.9 | 2.2 | not a transient of known length | |  | 20.3 |
| notch_block | 3 | 19.5 | 6.5 | not a transient of known length | |  | 18.8 |
| notch_loop | 3 | 24.0 | 8.0 | not a transient of known length | |  | 22.8 |
| qcomp | 7 | 196.2 | 28.0 | not a transient of known length | |  | 192.3 |
| range | 27 | 73.5 | 2.7 | not a transient of known length | |  | 62.5 |
| sensor | 3 | 4.7 | 1.6 | 192 | 0.0247 | 0.04 | 4.4 |
| startup | 5 | 199.2 | 39.8 | not a transient of known length | |  | 51.9 |
| supply | 1 | 76.3 | 76.3 | 111 | 0.69 | 1.10 | 75.0 |
| zro | 10 | 1038.9 | 103.9 | 1381 | 0.752 | 1.20 | 1024.5 |
| all benches (109.9 CPU min) | 180 | 6592.9 | | | | | 7454.0 |

The planted faults, each rerun at every corner:

| Bench | ngspice runs | CPU s in all | CPU s a run | clocks simulated | CPU s a clock | CPU min a frame | elapsed s (ngspice's analysis time) |
|---|---|---|---|---|---|---|---|
| cint_unit_shorted | 3 | 7.8 | 2.6 | not a transient of known length | |  | 6.5 |
| cmfb_precharge_swapped | 3 | 189.8 | 63.3 | not a transient of known length | |  | 29.6 |
| notch_miller_decimal | 3 | 21.2 | 7.1 | not a transient of known length | |  | 20.6 |
| qcomp_bit4_open | 6 | 138.8 | 23.1 | not a transient of known length | |  | 135.9 |
| qcomp_sign_same | 8 | 263.7 | 33.0 | not a transient of known length | |  | 259.3 |
| all benches (10.4 CPU min) | 23 | 621.4 | | | | | 452.0 |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, and the project's MOS symbols with junction areas |
| `layout/` | the Magic Tcl script that draws the CSA core (csa and cmfb) |
| `spice/` | the channel top above the leaf cells |
| `rtl/`, `tb/` | the sequencer in SystemVerilog, the real-number channel model (`rtl/model/`), and their benches and reset tests |
| `flow/` | the sequencer's OpenROAD flow script, its configuration, constraints and timing script |
| `benches/` | ngspice decks of every bench |
| `scripts/` | measurements that the benches' commands and post-processing use |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurements (`tests/cases` holds inputs written here, `tests/faults` the planted faults) |
| `doc/` | the datasheet, the design review table, the record of design failures, and the plots (`doc/plots/`) |
| `records/` | output of the long sweeps, failures included |
