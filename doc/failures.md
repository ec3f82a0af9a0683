# Design failures

Each entry gives what failed, its cause and the fix. Entries are in the order they were found.

## Notch output wrong after two updates of one kind

The first notch used a set/reset latch to choose the feedback capacitor for each update. When two
updates of the same kind came in a row, the second used the capacitor that still held the output, and
one output was wrong. This happens at half of all reset releases, because the first rate update after a
release always follows a − sample.

Fix: a toggle flip-flop swaps the feedback capacitors on every update, whatever its kind. The toggle
now lives in the sequencer, one for each notch. A hand run of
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
1.35 frames, and after the power-up fixes added devices a frame took about 17 CPU-minutes, so the gain
and zero-rate sweeps had to run outside CI. Three quarters of the time points fell within 30 ns of a clock
edge, and each point evaluated about 700 PSP transistors.

Fixed in these steps, each measured on the trim point or the channel bench at tt:

- gear integration at reltol 1e-3 with `set xtrtol=3`, in place of reltol 1e-4: 6.1 CPU-minutes a frame.
- The notch's toggle, select and ready logic moved from transistor gates into the sequencer, which now
  drives every notch switch phase through one kit inverter (the channel went from 698 to about 530
  transistors), and the CMFB banks hand over only on edges where other phases already switch: 3.4.
- The transistor receivers on clk and rst_n removed. The pins feed the sequencer's bridge with a 5 fF
  load, because the receiver switching at every clock edge cost about a quarter of the time: 2.3 to 2.6
  CPU-minutes a frame at the three corners in runs of their own.
- The first CI run with these changes measured 3.4 CPU-minutes a frame at tt, because eight runs shared
  the machine's cores. The whole-channel benches then started their frame at clock 12 instead of 20,
  because a reset clock, with the CMFB refreshed on both edges, costs twice a running one. 5 ns clock
  edges saved another 7% but stopped runs at power-up (see below), so the clock keeps 1 ns edges.

KLU, a larger maximum step, looser abstol and vntol were tried and gave little or
nothing. xtrtol 4 took 7% less CPU at tt and moved the first rate output of the trim point by 0.08 mV,
but it stopped the supply bench at power-up and the channel at ss_1p08V_m10C and ff_1p32V_90C with a
time step too small, so the decks stay at xtrtol 3. xtrtol 5 stopped at power-up too.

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

## Start-up row could not fail

The startup bench judged each CSA output against its own final mean, started the CSA from its operating
point and held phir1 for the whole run, so it read 0 µs whatever happened, and a record stuck at a rail
read 0 µs as well.

Fix: the bench starts every node from 0 V, releases rst_n after the ramp, and judges the output common
mode against v(vcm) within ±20 mV and the differential output against zero within ±1.5 mV (1% of the
full-scale swing). Both must hold for the last 50 µs of the record, or the script exits non-zero. The row
still reads 0 µs at every corner, now as a measurement: the CSA enters both bands 7 to 22 µs after
power-up, well before the ramp ends. With the CMFB sense capacitors removed in a copy of the netlist, the
common mode went to −247 mV at ff_1p32V_90C and the script failed.

The common-mode band was first 10 mV and failed at ff_1p32V_90C. The CMFB leaves a steady clock-rate
sawtooth on the common mode (peaks of 2.9 mV at tt, 5.5 mV at ss and 11.8 mV at ff over the last 50 µs,
with no trend), so the band is 20 mV, which still leaves more than 150 mV of the output range for a
full-scale swing.

## Lost clock edges stopped whole-channel runs

With the startup bench releasing rst_n after the ramp, runs stopped with "time reversal" errors from the
sequencer's co-simulation. ngspice's pulse source loses the end of a rising edge when n periods round to
less than n times the period (edges 14, 15, 28 and 29 of 182.4 kHz), the solver steps over the whole
1 ns edge, and d_cosim is left ahead of the analog time. A five-line deck with only the clock showed it.

Fix: the bench clock's period is 182.4 kHz rounded to a 2^-40 s grid, 0.25 ps short, in every bench. No
run since has reported a time reversal, and the channel command fails a run that does, as it fails on
every other ngspice error.

## Notch transfer switches leaked held charge at 90 °C

With the notch logic moved into the sequencer, the first schedule left the transfer switches on the
summing nodes through the hold. Their junction leakage at ff_1p32V_90C moved the held output, and
notch_block read −0.461% of gain and 0.444 mV of settling.

Fix: the transfer pair is on only from clock 3 to 4 of the update slot. notch_block then read −0.440% and
0.337 mV at ff_1p32V_90C.

## CMFB refreshed once a slot let the common mode drift

The first reduced CMFB clock refreshed each bank once a slot and broke one bank before the other made.
A bank leaving with no other connected stepped the common mode by about −7 mV, because its switch charge
landed on the 4 pF of sense capacitance alone, and with one bank holding, gate leakage drifted the common
mode 0.87 mV a clock. csa_cm read 30.8 mV at ff_1p32V_90C.

Fix: the banks hand over on six edges of every slot where other phases already switch, and both banks
hold through the window. csa_cm reads 3.5, 5.7 and 11.6 mV at tt, ss_1p08V_m10C and ff_1p32V_90C, against
2.8, 5.6 and 12.5 mV with the old every-clock refresh.

## Whole-channel runs stopped at power-up with 5 ns clock edges

With 5 ns edges on the bench clock, the CI run stopped the trim point at ss_1p08V_m10C (at 9.3 µs) and
the channel at ff_1p32V_90C (at 16.6 µs) with a time step too small at the supply node, in the first
clocks of the power-up with rst_n held. A 2 µs ramp on the supply let the ff_1p32V_90C case run, but the
next CI run stopped the trim point at ss_1p08V_m10C at 16.9 µs in the same way. xtrtol 4 and KLU had
stopped at the same instant before, so the power-up is close to the limit of what the solver converges
on. The cause inside the channel is not found yet.

Fix: the bench clock is back to 1 ns edges and the supply steps on as before, the setting with which
every corner ran through in CI. The 5 ns edges had saved about 7% of the CPU time.

## Whole-channel start conditions missed the MIM capacitor nodes

The gain point at ff_1p32V_90C, 27 °C, 1.2 V and trim code 31 stopped at 7.6 µs with a time step too
small at the supply node. A run of the same deck saving every node showed vcm at 0.01 V after 10 ps and
0.29 V after 7 µs, although the start conditions set it to vdd/2. The kit's cap_cmim puts 55 mΩ between
its top-plate pin and the capacitor's own node, and that inner node started at 0 V and pulled the pin
down in the first step. Every whole-channel run had therefore started from nearly 0 V on vcm, the CSA
outputs and the Ccds plates.

Fix: the start conditions also set the inner node of every MIM capacitor whose top plate is on one of
those nets. The same run then went through power-up. The earlier stops with 5 ns clock edges happened in
the same first clocks and may have had this cause, but they were not run again.

## Trim range centred low

At 27 °C and 1.2 V with code 14, the gain was +35.65% at ff_1p32V_90C and −23.7% at ss_1p08V_m10C. Code 31
at ff gave +1.44% and code 0 at ss +6.75%, so the gain goes as R to the power −0.923 on the way up and
−0.979 on the way down (the longer R·Ccds droops more). The trim law then asked for code 32.4 at ff, past
the end stop, and 2.2 at ss.

Fix: every segment of the resistor line is 3.7% longer, for Rmid 11.5 MΩ, and the trim law uses the
measured exponent of each direction. ff then asks for code 30.5 and the typical code becomes 12 (tt asks
for 12.6 and takes 13).

## Integrator reset loop at 55.7° with the notches as its load

With both notch cells loading the integrator in their phases instead of 2 pF, the reset configuration
of the ±300 °/s range kept 55.72° of phase margin at ss_1p08V_m10C, and 1.3° less with fast passives at
the same corner. The Cint reset switches set the feedback factor in reset.

Fix: the Cint reset switches are twice as wide (16 µm NMOS, 32 µm PMOS). integrator_loop reads 60.41° at
ss_1p08V_m10C.

## Whole-channel power-up stopped at ff_1p32V_90C, −10 °C

In the first CI run with the gain row in sign-off, the gain point at ff_1p32V_90C, −10 °C, 1.32 V and code
30 stopped at 4.45 µs with a time step too small at the supply node. The runs started under `uic` from
the start conditions alone, so the CSA's folding nodes and bias started at 0 V. vcm, dragged through the
Ccds and their vcm switches by the CSA outputs, sagged from 0.76 to 0.44 V, the folding nodes sat at 0 V
for 3 µs and then rose by 0.8 V in 0.4 µs, and the solver gave up in that step. The same run with a
smaller maximum step went through.

Fix: the whole-channel decks other than startup take an operating point with rst_n low and the start
nodes held, and start the transient from it. The operating point converged by gmin stepping, and the same
point, the earlier ff_1p32V_90C case at code 31 and a mismatch sample of zro at ss_1p08V_m10C ran through
power-up. The channel commands refuse a run whose operating point falls back to the transient one.

## CSA compensation capacitors too large for one MIM

The schematic's 10 pF compensation capacitors (81.6 µm square) break the kit's largest MIM area of
5625 µm² (MIM.g), which the first drawn CSA failed in DRC.

Fix: each is drawn as two 57.7 µm units, placed in a square of two rows with each side's units on a
diagonal. LVS adds parallel MIM areas, so the schematic keeps one device.

## PMOS rows of the CSA past the latch-up distance

The PMOS fold sources have 40 µm fingers and the cascodes 20 µm fingers. With one well tie below each row,
the top of each finger lay more than 20 µm from a tie, and DRC flagged LU.a.

Fix: an ntap strip stands between neighbouring units in every PMOS row, joined to the tie below.

## Narrow long devices crowded by the MOS generator

The feedback bias devices (0.3 and 0.15 µm wide, 10 µm long) came out of the kit's Magic generator with
their gate contact's metal1 0.08 µm from the source and drain pads (M1.b), and with pads under the metal1
area rule (M1.d).

Fix: the layout script moves the gate contact of devices narrower than 1 µm out to 0.5 µm from the gate,
and lengthens every source and drain pad on metal1 by 0.5 µm.

## Dummy straps too close on a shared supply track

When the CSA's cascode rows were given shorted dummies, DRC flagged two Metal2 notches of 0.2 µm against
the 0.21 µm of M2.b. The left dummy of each cascode row straps its middle stripe down to the supply track
of the channel below, and the left dummy of the row below straps its gate up to the same track 0.5 µm
away. The two via pads came 0.2 µm apart (vss under the NMOS cascodes, vdd under the PMOS cascodes).

Fix: both cascode rows start 0.5 µm further right. The pads now lie 0.7 µm apart under the NMOS cascodes,
and on top of each other under the PMOS cascodes.

## Channel model 1.7% above the transistors at tt

The first channel model took R from a DC run of the resistor line, Ccds, Cint and the CSA's charge gain
from block runs, and read 1.73% above the whole channel's rate gain at tt and code 12. The range deck
showed the same gap on the integrator alone: 0.4046 V on transistors against 0.4127 V from the model's
window integral. A small-signal run of the integrator at the drive frequency gave the cause. The rppd
line carries about 2.3 pF of distributed capacitance, and a third of it loads the far plate of Ccds
(0.76 pF with the clamp switches, 1.36% of Ccds), so Ccds divides the CSA output before R sees it and the
droop is slower by the same share.

Fix: the model's integrator carries that far-plate capacitance, which the model bench measures at each
corner with the model_far_plate deck. The charge that the line still holds at the end of the window
reaches Cint after the clamp closes, so the integral keeps R alone. The model then read 0.37% above the
transistors at tt.

## Output tracks beside the CSA inputs

With the drawn core in the channel, the gain at 27 °C and 1.2 V came out about 4% below the schematic's,
so ff_1p32V_90C asked for trim code 27 instead of 30 and ss_1p08V_m10C for code −0.3, past the end stop.
The extracted csa had 43 fF between fbn and inp and 47 fF between fbp and inn. That coupling is in
parallel with Cf (1 pF). Three metal3 channels carried an input track right beside its feedback track.

Fix: the tracks of those channels were reordered so that a supply or bias track stands between every
input track and every feedback track. The coupling fell to 24 fF and 23 fF, and DRC, LVS and pm_core
still pass. Where the remaining coupling lies was not traced, and it still adds about 2.4% to Cf,
which the trim takes up.

## Time step too small with the drawn core

The first CI run with the extracted CSA and CMFB stopped twice with a time step too small: the gain point
at ss_1p08V_m10C, 90 °C, 1.08 V, 4.37 µs into its power-up (at node vdd), and the csa_input_cm run at
150 °/s at tt, at 6.73 µs (at node ibias). Both had run on the schematic. Every stop seen came in the
first 7 µs after the held operating point is let go. A run of the gain point with 10 ns steps showed no
fast event there (the proof-mass ramp and the notch amplifiers' start-up circuits move smoothly), and
which settings got through its first 40 µs was not predictable: with a 0.25 µs step cap it stopped at
4.40 µs, with xtrtol 1 it went through, and with both it stopped at 4.29 µs.

Fix: the whole-channel decks cap the time step at 0.1 µs (it could grow to 1 µs before), and
csa_input_cm too. Both stopped runs went through with the cap. A whole-channel run made by a command
bench that still stops with a time step too small is run once more with xtrtol 1 in a folder of its own,
and the command's log says so; a second stop fails.

## Trim off centre with the drawn core

With the extracted core the gain at 27 °C and 1.2 V fell by about 2.4%, because the layout adds about
24 fF between each CSA input and its feedback node, in parallel with Cf. The trim law then asked for code
11.3 at tt, 0.28 at ss_1p08V_m10C and 28.5 at ff_1p32V_90C, so the slow corner sat 0.28 code from the
end stop while the fast one had 2.5 codes to spare.

Fix: every segment of the integrator's resistor line was shortened by the same 2.24%, which takes Rmid
from 11.5 to 11.24 MΩ. By the trim law that moves the three wanted codes to about 12.3, 1.1 and 29.9,
about one code inside each end stop, and code 12 stays the typical one.

## qcomp stopped at a crossed corner

In `make crossings` at commit 001cb89, one of the 16 qcomp transients at ff_1p32V_90C with wcs passives
stopped with a time step too small 6.07 µs into its run (at node ibias), the same start-up stop that the
csa_input_cm deck met with the drawn core. The other four crossed corners, and the three locked ones in
CI, ran. Not fixed here: the qcomp deck does not yet cap its time step as csa_input_cm does, and the
record keeps the failure.

## Sign-off too slow for a two-core machine

The sign-off of 19aef90 took 268 CPU-minutes by the shell's count of the whole CI run, and 152 minutes
of wall time when run on two cores, past CI's two hours. Most of it was whole-channel transients, and
several block benches had a time step held far below what their waveforms need: the range deck's 20 ns
print step capped every step, csa_cm and csa_input_cm capped theirs at 0.1 µs and 0.25 µs, and qcomp ran
16 transients a corner. The run table also took each run's CPU time from ngspice's own analysis time,
which is elapsed time and counts only the last analysis of a deck (integrator_loop read 4.5 s against
41.7 CPU seconds of the process).

Fix: every ngspice run now records the CPU time of its own process, and the benches were made cheaper
one by one without dropping a corner, point, sample or case. The entries below give each bench's figure
before and after at tt.

## Range, csa_cm and csa_input_cm time steps

The range bench's step was capped by its 20 ns print step. It may now grow to 0.5 µs, and the ratio reads
3.98712 at tt against 3.98711, in 5 CPU seconds a run against 53.5. csa_cm may step 2 µs between clock
edges and reads 5.2270 mV at tt against 5.2248, in 20 CPU seconds against 24.

csa_input_cm first tried a 1 µs step limit with short steps only through its first 50 µs. At 300 °/s the
input common mode then read 605 mV from its zero-rate value at tt, with the CSA swing 5% short, so the
run was no longer a valid record. With a 0.5 µs limit the shift reads 0.362 mV at tt against 0.369,
0.387 mV at ss_1p08V_m10C (0.39 before) and 0.302 mV at ff_1p32V_90C, in 88 CPU seconds at tt against 148.

## Quadrature matrix judged through the nominal Cf

qcomp_bits turned the CSA output into charge with the nominal 1 pF Cf, but the extracted core adds about
24 fF across each Cf, so the effective Cf reads 1.029 pF. At ss_1p08V_m10C the largest bit read 0.46 LSB
from nominal, almost all of it conversion error, with 0.04 LSB left to the limit.

Fix: the bench calibrates its conversion in the same run with 16 units of the kit's MIM capacitor model,
with no switch or wiring, driven from the primary pins like the matrix. The reference follows the
capacitor corner as the matrix's units do, so the row judges the matrix (its decode, switches and units
against the kit's capacitor at that corner) and not Cf. An absolute reference would read the largest bit
about 1.6 LSB off at the capacitor corners with a perfect matrix. qcomp_bits now reads 0.0083 LSB at tt
(0.447 before), −0.0056 at ss_1p08V_m10C and −0.0219 at ff_1p32V_90C. The sign ratio is now taken from all
32 units at code 31, as the row states, and reads −0.99992 at tt against −1.00016. The bench runs two
transients a corner instead of 16, in about 55 to 65 CPU seconds against 164.

Three bench faults were found on the way. Static pins changed at clock 0.8 to 1.0 of a slot, just after
the CSA reset begins, stopped several runs with a time step too small at ibias; the pins now change at
clock 2.5, the ibias pin carries 1 pF as a real pin would, and a stopped transient is run once more with
a 0.1 µs step limit. The quadrature reversal never happened, because a top-level parameter named
t_reverse passed to the bench sensor took the subcircuit's own default instead (renamed quad_flip). A
unit measured in the slot after a calibration slot read 1.2% low, so the calibration comes last.

## Start-up row could not fail (second time)

The startup row still judged the whole channel started from 0 V with phir1 held and no mismatch, where
the differential half stays at microvolts, and the figure was clamped at 0 µs. No railed or latched
start was tried.

Fix: the row runs on a block deck of the bias, CSA and CMFB with the integrator's input network, with
the proof mass ramped under reset. It starts from six states: 0 V, the outputs at
opposite rails both ways, both outputs at vdd, and the CMFB control at each rail. The figure is the latest
time, over all six, at which both the common mode (against v(vcm)) and the differential output enter
their bands, counted from the end of the ramp and not clamped, so it is negative when the outputs settle
before the ramp ends. With the specification's 100 µs ramp (see the entry on the ramp below) it reads
−76.23 µs at tt (0 before), −73.49 µs at ss_1p08V_m10C and −76.25 µs at ff_1p32V_90C. The worst state
is the CMFB control starting at 0 V. A project row, startup_mismatch, takes two mismatch samples at
ss_1p08V_m10C (−73.48 µs). With a 40 µs ramp the differential error reached 1.1 mV of its 1.5 mV band
in one sample. The planted fault cmfb_precharge_swapped swaps the precharge levels of one CMFB refresh
bank in the layout script, and the CSA then settles 77 mV from vcm, so the row fails. A CMFB sense
capacitor joined to the wrong output was tried first and did not fail the row: every state still
settled within 25 µs.

## Notch block operating point through the transient fallback

notch_block's operating point converged only through ngspice's transient fallback, which started the
feedback capacitors from whatever state that run left. The deck now holds the summing nodes and outputs
for the operating point. notch_rectify reads −0.05883% at tt against −0.05762 and −0.43576% at
ff_1p32V_90C against −0.44003, because feedback capacitor b now starts uncharged at vcm.

## Noise estimate missing terms

The noise figure took the CSA at f_d, left out the integrator amplifier's wideband noise that the notch
samples and the notch amplifier's noise frozen at offset storage, and took every kT/C term at nominal
capacitors and code 12.

Fix: the noise bench is a command that runs three small .noise decks and prints each term. The CSA is
weighed by the exact transfer of the window and the notch, which puts it at f_d/3 and f_d; below f_d
its noise rises faster than 1/f, 2.05 times the f_d value at f_d/3 at tt and 2.8 times at ff. The
integrator amplifier is taken with its real load at the notch sample, the notch amplifier at offset
storage and at the charge transfer, and every kT/C term at the corner's own capacitors and at the code
that the trim law gives for the corner from the bench's own gain. The worst figure rises from 3.83e-3 to
5.29e-3 °/s/√Hz (ff_1p32V_90C, ±300 °/s), against 0.04. ngspice's own integrated per-device totals were
wrong here (3e5 V for single transistors), so the script sums the device spectra itself and checks them
against ngspice's total within 0.1%.

## Whole-channel benches

Every whole-channel run held its time step at 0.1 µs because power-up had stopped with a time step too
small, and gain_trim made a 138-clock trim run at each of a corner's four points. The channel command ran
five decks a corner, 1,037 clocks in all.

Fix, with the figures at tt before and after:
- A 250 kHz sine across 1 pF, dying away by about 50 µs, holds the step down through power-up only.
  Breakpoints every 0.1 µs were tried first and did not: the gain point at ss_1p08V_m10C, 90 °C, 1.08 V
  still stopped at 4.2 µs, also with xtrtol 1, and the one at ff_1p32V_90C, −10 °C, 1.08 V at 0.16 µs.
  With the sine both ran through, in 25 to 35% less CPU time than with breakpoints. The tt crosstalk run
  at 55.1° still stops at 0.195 µs and goes through on its xtrtol 1 rerun, so zro and supply now run
  through the same rerun as the other whole-channel commands.
- The trim run ends just after the first flagged rate output (89 clocks instead of 138), which the notch
  already frees of offset. The gain row keeps its two-output runs: their second output read 1.08 mV (tt),
  0.72 mV (ss) and 1.26 mV (ff) at 27 °C and 1.2 V, so a first-output gain lies 0.18 to 0.31% above the
  two-output one, more than a negligible change.
- Each clock-phase end of the crosstalk is one run with full-scale rate and full-scale quadrature, the
  rate reversed at frame clocks 26 and 122 and the quadrature at 74 and 170, and each leak is half the
  difference of the first and third outputs of its kind. A first design with one reversal of each input
  put the first outputs' gain and the offset difference of the notch's two feedback capacitors into the
  leaks, up to 0.5% FS at ff. The old separate runs had the same fault, smaller: each leak came from two
  outputs on different feedback capacitors, whose offsets differ by 0.7 to 1.4 mV, which read one phase
  end about 0.14% FS high and the other as much low. At tt the 59.1° end reads 3.65 and 3.66% FS (rate
  into quadrature, quadrature into rate) against 3.52 and 3.51, and the 55.1° end 3.40 and 3.39 against
  3.54 and 3.53.
- Figures that did not move: convert_tt +0.872% (+0.87 before), quadrature left 1.950% FS (1.95), hold
  change −0.292 mV (−0.29), consecutive rate outputs 0.236% FS (0.24), gain at −10 °C and 1.08 V +2.018%
  (+2.02), idd 0.32443 mA (0.32443), model +0.309% (+0.31), zro sample 6 1.9648 °/s (1.9679).

## Trim law missed at the fast corner

The trim law's exponents (0.923 up, 0.979 down) were fitted on the schematic core. With the drawn core,
ff_1p32V_90C took code 30 and read −1.25% at 27 °C and 1.2 V.

Fix: the exponents were fitted again on the drawn core against the trim run's first-output reading,
from code 12 to the chosen code at ff_1p32V_90C (+36.07% to −1.25% at code 30) and ss_1p08V_m10C
(−23.12% to +0.03% at code 1): 0.9709 up and 0.9631 down. ff_1p32V_90C now asks for 29.17, takes code 29
and reads +0.29% at the trim point, and its gain points move up by about 1.5%. The channel command prints
the gain error at the trim point, held within ±2% by the project row trim_point.

## CPU line lost in the model's block runs

The model and linearity commands run notch_block.sp as one of their block decks, through their own deck
preparation. notch_block.sp had gained the `$ROOT` line that records its CPU time, which that
preparation did not fill in, so ngspice stopped the deck with "ROOT: no such variable" and both rows
would have had no figure. It was found in a run of the linearity bench at tt, and the sign-off run then
under way was stopped. The block preparation now fills in the project root, with a test.

## Planted CMFB fault not counted as caught

The first sign-off run with the new start-up bench failed its faults check: with
cmfb_precharge_swapped applied, settle_measure found the common mode 77 mV from vcm at the end of the
record and exited with an error, so the row had no figure. signoff counts a fault as caught only when a
row goes from met to missed, not to "not measured".

Fix: a state that is still outside its bands at the end of the record now gives the least settling
time it can have, the record's end less the 50 µs hold, counted from the ramp end. The deck runs 100 µs
past the ramp, so that least time is above the row's 50 µs, and settle_measure refuses a record too
short for that. With the fault, every state reads 54.7 µs at tt and the row is missed. Without it the
figures are unchanged.

## Start-up bench ramped faster than the specification

The block deck that replaced the whole-channel start-up bench ramped the proof mass over 40 µs, as the
whole-channel benches do, while the specification states a ramp of 100 µs, which the old bench used.
The two-core CI run of 9aa7b90 ran it so (−13.55 µs at ss_1p08V_m10C). It was found when the datasheet
was brought up to date after that run.

Fix: the ramp runs from 1 to 101 µs, the CMFB clock keeps running every clock until frame clock 0 at
clock 20, and the record ends 100 µs after the ramp (37.5 clocks). signoff sim of the startup bench at
the three corners gives −76.23, −73.49 and −76.25 µs, the mismatch row −73.48 µs, and with
cmfb_precharge_swapped applied the row is missed at 54.7 µs at tt.

## Start-up bench stopped under the planted fault at the fast corner

An 8-core CI run of 04f7c8e failed its faults check. With cmfb_precharge_swapped applied, the
startup run at ff_1p32V_90C stopped with a time step too small at ibias 0.9 µs after the phases start
(110.5 µs), so that corner had no figure and signoff did not count the fault as caught, although tt and
ss missed the row. The same stop at ibias had been met in the qcomp bench, whose pin carries 1 pF.

Fix: the start-up bench loads the ibias pin with 1 pF too, as a pad would. With the fault the row is
missed at all three corners (54.67 µs); without it the figures are unchanged (−76.23, −73.49 and
−76.25 µs). In a `signoff sim` that ran the mismatch row at every corner, one mismatch sample at
ff_1p32V_90C still stopped at 6.5 µs into power-up; sign-off runs that row at ss_1p08V_m10C only, where
both samples ran. The stop is not fixed.

## Integrator common-mode loop closed through vcm on ±75 °/s

integrator_loop took vcm from an ideal source through 1 kΩ and broke the common-mode loop between
cmsense and cmin. On ±75 °/s the idle Cint units tied the outputs, about 2.5 pF a side, to vcm, which is
also the reference of the integrator's CMFB. In the channel that closed a second common-mode path of
the opposite sign, through vcm into the gate of M13, which neither the ideal source nor the break could
show. With vcm from the bias cell and the break moved to the fold-source gates, pm_integrator_cm read
42.58° at ff_1p32V_90C and 52.64° at tt against 55°.

Fix: the idle units' free plates sit on vidle, a divider inside the integrator that feeds nothing else,
sized as the vcm divider so that the open idle switches on ±300 °/s see almost no drain-source voltage.
The bench keeps the bias cell and the break at the fold-source gates. The margin is now 96.82°, 97.18°
and 97.78° at the three corners (`signoff sim`, schematic).

## Noise figure made by the solver on ±75 °/s after vidle

The 8-core CI run of 5f86bc4, the first with vidle, missed the noise row at ff_1p32V_90C on
±75 °/s with 67.309 °/s/√Hz. Its frozen term came from the CSA's wideband noise with Ccds clamped,
which read 1.818 V rms. That sweep showed a peak of 179 µV/√Hz at 604 MHz, from devices of the
integrator amplifier. The peak was the sparse solver's error, not the circuit's: it was gone when the
same sweep started at 100 MHz instead of 7.6 kHz (the solver keeps the pivot order of a sweep's first
point), gone at a relative pivot threshold of 1e-2 or 0.1 instead of 1e-3, and gone with 10 pF added on
vidle. An .ac run with KLU was smooth at 561 MHz where the sparse solver jumped by 30 dB at vidle. Both
integrator loops in that state (clamped, Cint reset, ±75 °/s) had 112.6° (common mode) and 77.5°
(differential) on a hand-run Tian probe.

Fix: the noise deck takes its analyses at a pivot threshold of 1e-2 and repeats the clamped sweep at
0.1; the noise command fails when the two differ by more than 0.1%. The clamped noise is 54.64 µV at
both thresholds, and the row reads 0.0037091 °/s/√Hz at ff_1p32V_90C on ±75 °/s (`signoff sim noise`,
schematic); ±300 °/s is unchanged at 0.0052863.

## Loop-margin plot showed the last configuration, not the least

The datasheet's phase-margin plot is captioned as the least margin of each loop at each corner, but the
plot script kept the last figure that the values file gave for each corner, and a loop bench gives one
figure for each configuration. In the plot made from the CI run of 9aa7b90 the integrator's bars stood
near 88° to 93° (its last configuration, sampling on ±75 °/s), while the same run's table gave 60.37° at
ss_1p08V_m10C as the least. Found while the plot was remade for vidle.

Fix: the margin plot takes the least figure at each corner, and the reader of single figures fails when a
place has more than one, with tests in both orders.

## NMOS sink row of the CSA past the latch-up distance

The sinks, tail and bias devices of the CSA stand in one row with fingers 27 to 54 µm tall and a
substrate tie only below the row. The upper part of every device in the row lay more than 20 µm from a
tie, against the kit's rule LU.b for N+ Activ outside NWell: 13 parts on `build/layout/csa.gds` of
commit af2f827, centred 31.6 µm and 45.1 µm up. The sign-off command's drawn checks passed that layout,
and so did the kit's KLayout deck run in full (292 rules, density left out), whose LU.b flags only a
device that touches no grown tie at all.

Fix: a substrate tie strip stands between neighbouring devices of the row, as the well ties do in the PMOS
rows, and the tail's twelve fingers are drawn as three units of four so that no point of a unit lies more
than about 17 µm from the strips beside it. `make latchup` holds every part of the diffusion of csa and
cmfb to 20 µm of a contacted tie of its own kind (LU.a and LU.b) and runs in CI; the farthest part now
lies 17.5 µm from a substrate tie in csa (`make latchup`, drawn layout).

## Start-up bench stopped at tt after the sink row was redrawn

The two-core CI run of 666a72e, the first with tie strips in the CSA's sink row, failed the startup row
at tt: from both outputs high the transient stopped at 6.41 µs with a time step too small, reported at
ibias, so the row had no figure at tt and signoff could not count cmfb_precharge_swapped as caught. At
that moment nothing switches; the CSA is leaving its railed state and its tail and fold nodes rise at
about 2 V/µs. A hand run of that state alone stopped at the same time, and ran through with a relative
tolerance of 1e-4, a maximum step of 0.1 µs or the trapezoidal method, so the stop came from the
solver's step control at the configuration's 1e-3, which the redrawn extraction had moved onto it.

Fix: the start-up deck runs at a relative tolerance of 1e-4. At tt every start state now runs, the row
reads −76.234 µs as before the layout change (`signoff sim startup --corner tt`, extracted core). A
hand run of the deck at tt took 44 CPU-seconds, where the startup runs of the CI run of 1c3cb99 took 32
on average.
