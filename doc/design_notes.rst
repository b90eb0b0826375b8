Design notes
============

Design failures met while building the first whole circuit and its second design, each with its
cause and fix. Figures are from the schematic at the typical corner, in runs of the named bench
while the circuit was being built, unless a note says otherwise.

Static current in reset
-----------------------

The first core tied the NMOS and PMOS drains of each half to one node, and that node was reset to
vcm. In reset the gates hold their bias while the sources sit on the rails, so each half conducted
about 7 uA from vdd to vss, and the difference of the NMOS and PMOS currents flowed into vcm. The
supply current reached 99 uA and vcm fell to 0.50 V. The drains were split, each device reaches
the output through its own amplify switch, and in reset each drain is clamped to its own source
rail. Nothing conducts in reset now. The supply current was then 72.5 uA, and it is 100.6 uA with
the stiffer vcm and the higher bias current described below (``power`` bench, typical, schematic).

Incomplete reset of the PMOS bias plates
----------------------------------------

The PMOS gate plates were reset to vbp (about 0.86 V) through a transmission gate of
minimum-width regular devices. At mid-supply neither device is well on, and the time constant on
the 0.85 pF gate node was longer than the reset phase. About 7% of the previous cycle's gate
excursion remained, so a -35 mV sample after a +35 mV one came out 4.5 mV low at the output. The
switch now uses nfet_01v8_lvt with a matching pfet, and two samples of one input agree within
0.3 mV at the output whatever came before.

Trim bank capacitors not multiplied
-----------------------------------

The trim bank was written with the MIM model's ``mult`` parameter, which the kit's ngspice model
does not apply to the capacitance, so every bit was a single 2.6 fF unit and the 32 codes moved the
gain by 2.7% in all. The bank now multiplies with the instance's ``m``.

Amplify window inverted
-----------------------

The amplify driver chain had one inversion too many, so the core amplified through reset and
stopped at the start of the window. The chain was corrected and its polarity is read on the
waveforms of the ``function`` bench.

Late phases
-----------

The delay stages (long-channel inverters) are about 0.2 ns each at typical, twice the first
estimate, so reset ended 0.7 ns and the amplify edge 1.9 ns after the falling clock edge. The
chains were shortened: reset now ends about 0.35 ns after the edge, tracking 0.3 ns later and the
amplify edge at about 1.2 ns.

Simulator time step
-------------------

ngspice takes the transient step given to ``tran`` as its largest step. With 20 ps a 50 ns cycle
of the whole circuit took 12 s, so the first benches bounded the step at 0.1 ns and kept the
default truncation error (trtol=7, reltol=1e-3). Against a reference run with reltol=3e-5 and a
0.05 ns bound, that setting put single held samples up to 0.36 mV input-referred off and moved
the code-16 gain by 0.3% (a 17-cycle copy of the ripple deck at slow, code 9, seed 1, and the
``function`` deck at typical and slow, schematic). Such errors are a third of the ripple limit.

Every whole-circuit deck now sets trtol=1 in bench/harness.spice and bounds the step at 1 ns.
Held samples then stay within 0.05 mV input-referred of the reference and the gain within 0.02%,
for about the same number of Newton iterations (1700 a cycle at slow). Looser settings were
tried on the same deck and rejected: trtol of 1.5 to 3, a larger chgtol, gear integration, a
smaller xmu and device bypass saved up to 70% of the iterations but moved single samples by 0.1
to 6 mV, because a detector trip or a latch decision then lands in a different step.

A first transient also stopped at 4 ns with "timestep too small" on a node held only through
off switches and capacitors, and ``rshunt=1e12`` (a 1 Tohm path to ground on every node) cured
it without changing any figure by more than 20 uV.

Common-mode level sinking at the slow corner
--------------------------------------------

vcm came from two regular PMOS diodes carrying about 0.1 uA. At ss, 1.7 V and -20 C they hardly
conduct, and every output reset returned the outputs' common-mode offset to vcm, so vcm fell
from 0.85 V to 0.78 V over nine cycles and was still falling. Most of that charge came from the
replica, which kept amplifying from stop to the end of the period and drove its ramps far from
vcm. The replica now stops with the core's stop latch (phase ``ampr``), and vcm comes from two
lvt PMOS diodes (5 uA at typical, 1.7 uA at the slow corner). vcm now settles within 30 mV of
vdd/2 at every corner (``settle`` probe runs, not kept as a bench).

Comparator load on the outputs
------------------------------

The comparator's hold switches connect its sampling capacitors to the outputs only in the trim,
but their junctions and the gates of their half-width dummies load the outputs in every cycle.
With them the gain at code 16 fell from 3.04 to 2.67 (``function`` bench, typical). Both
degeneration capacitors, the replica's batteries, the detector threshold and the bias current
were scaled by 1.12 together, which restores the core's optimum gain and its optimum time and
keeps the replica in step, and code 16 gives 3.00 again.

Mid-supply reset switches
-------------------------

At ss, 1.7 V and -20 C the regular NMOS of a transmission gate at about 0.82 V has little
overdrive and the PMOS almost none. The replica's ramps were still 70 mV from vcm at the end of
the 25 ns reset, so every cycle started from a different point. Every switch that works near
mid-supply (output and ramp resets, the replica's common plate, the input-plate short and the
sampled-supply shorts) now has an lvt NMOS.

Input-plate short too late at the slow corner
---------------------------------------------

The core's input plates were shorted on the amplify edge, the same edge that starts the replica,
and the core started about 0.8 ns later through the start copy. At ss, 1.7 V and -20 C the plates
had not met when the core started, so the gates saw 37 mV for a 70 mV input and 17 mV for
35 mV. The plates are now shorted by their own phase ``shc``, two delay stages after tracking
ends, through a wider lvt gate. At typical the gates see 0.92 of the plate step before the core
starts, and twice the input gives twice the gate step within 0.1%.

Open at the slow corner
-----------------------

At ss, 1.7 V and -20 C the first complete circuit expanded: a 70 mV input is amplified 8.9% more
than a 35 mV one (``lin`` probe at code 16, schematic), where typical shows -0.38% and fast
+0.07%. The THD bench gives -31 dBc there (``thd`` bench, slow, code 11). The gate steps are
proportional within 1.5% at the start of amplification, so most of the expansion arises in the
core during amplification. The stop detector adds 2.6 to 3.3 ns of delay on its slow ramp
(``v2t`` bench), and that delay does not track the optimum time over temperature. The trimmed
gain at 1.7 V and -20 C was 2.80 against 3.0 at 1.8 V and 25 C (``gain`` bench, slow). The
common-mode compensation below reduced the expansion to 3.0%, and the table at the end keeps the
figures of both attempts.

Output common mode during amplification
---------------------------------------

The outputs leave reset at vcm, but when the amplify switches closed, each PMOS drain (clamped to
vdd in reset) fell and each NMOS drain (clamped to vss) rose, and through the floating gate
network and batteries the NMOS currents surged at the start. Both outputs fell by about 30 mV in
the first 1.5 ns and the held outputs ended 45 to 60 mV below vcm. A 16 fF capacitor from each
NMOS gate to the PMOS drain of the same half (32 fF in the replica) cancels the kick: the held
common mode is now within 10 mV of vdd/2 at every corner (0.844 V at slow, 0.895 V at typical,
0.941 V at fast, ``function`` bench, schematic). The capacitors also slowed both circuits, so
the bias current was raised by 1.45 (vbn diode from 30.5 um to 21 um), which brings the window
back to 10.5 ns at typical.

Bench read-out after the next stage's switch
--------------------------------------------

The harness first read the held residue from the next stage's capacitors after their switch had
opened. The charge of that switch (a bench device, kit transmission gate of 4 um and 8 um) added
2.5% to the differential value, in proportion to the signal. The benches now read the macro's
outputs 0.1 ns before the switch opens, which is the value the next stage keeps.

Figures printed twice by ngspice
--------------------------------

ngspice prints a ``meas`` result once in its own format and once more through ``print``, with a
different number of digits. The figure reader compared the two as text and stopped the first
trimmed-gain run with a conflict. It now compares numbers, and tests/measure.test holds the case.

Residue sources in the harness
------------------------------

The harness made the residue with two E sources written as expressions of ``v(res)``. Under the
start-up file that signoff gives ngspice (``ngbehavior=hsa``) these cost as much as a sixth of a
whole-circuit run: the 17-cycle ripple copy (schematic) took 78 s with them and 67 s with linear
controlled sources around a 0.9 V source, at the same iterations and the same inputs. The harness
now uses the linear form.

Comparator strobe delay switching in every cycle
------------------------------------------------

The nine delay stages of the comparator strobe ran from the stop latch, so they switched twice in
every cycle although the strobe is used only in the trim. In the 17-cycle ripple copy (schematic)
they took 7% of the Newton iterations and 12% of the time, and they drew switching current. The
chain now starts from ``hld``, which stays low outside the trim, so the strobe still comes about 2
ns after stop in the trim, one gate later than before. The supply current fell from 100.6 uA to 98.5
uA and the trim rows are unchanged (``power`` and ``trim`` benches in the signoff run below,
schematic). The chain was removed later, when the strobe moved to the
rising clock (see the note on the production trim two codes low).

Quiet ripple samples on a moving supply
---------------------------------------

The ripple source was a PWL that started at (0, 0) and reached its first level of -25 mV at 250 ns,
so ngspice ramped the supply through the four quiet samples, and the fourth followed the first edge.
In the 17-cycle copy (schematic) the fourth quiet sample came out 4 mV above the first three at the
output. The supply is now held flat until 5 ns after the fifth rising edge, after the fourth quiet
sample has been taken, and steps by half the ripple to its first level there.

Second replica and V2T
----------------------

The second design reads the replica with two identical detector pairs instead of one
single-ended stop detector and a start copy. Each pair has an auto-zeroed, current-starved
inverter on each ramp, with its threshold injected from the sampled supply (pulled down by ``ta``
on the rising ramp, pushed up by ``tb`` on the falling one), and a comparator between the two
inverter outputs. The core amplifies from the start pair's edge to the stop pair's edge. Four
failures were met on the way to it, each in scratch copies of the whole circuit at typical,
1.8 V and 25 C (schematic).

* The first cut released the detectors with the other reset switches. The replica's outputs dip
  by 25 to 30 mV in common mode in the first 1.5 ns after the amplify edge, which pushed both
  inverters of a pair the same way, and the pairs fired 3.7 ns (start) and 6 ns (stop) after
  their ideal crossings. The detectors are now released by ``thr``, two long-channel stages
  after the amplify edge (1.3 to 1.8 ns over the corners), and the thresholds go in at the same
  edge. This is the one release that does not come on the reset edge. The window is then the
  time between two crossings measured from the same point of the ramp.
* The first inverters had only a current-source load. A 20 mV common-mode kick from the
  auto-zero switches' charge at the release drove both inverters of a pair towards the same
  rail, where they moved only at their 2 uA starving current, and the pairs fired 3.7 ns and
  4 ns late. Each inverter now has a diode beside its current source for a gain of about 4, and
  each auto-zero switch a half-width dummy.
* An NMOS input pair in the comparator left its tail at 0.07 V, because the inverters' trip
  points sit at 0.6 to 0.85 V, and the comparator took 2.5 ns. It now has lvt PMOS inputs.
* With PMOS inputs the comparator's output rises only to its tail node, 1.0 V at the fast
  corner, where a plain inverter is at its threshold. At fast the stop pair fired early and the
  gain at code 16 was 2.44. The first buffer inverter is now skewed to switch near 0.5 V, and the
  gain at fast came back to 2.98.
* Four starved inverters and two comparator tails at the bias diode's 5.75 uA raised the supply
  current to 136 uA. The detector bias is now 4 uA (``power`` bench, typical, schematic: 118 uA,
  and 103 uA with the replica below).

Replica ramp bent by its own output conductance
-----------------------------------------------

The first replica of the second design ran at twice the core's current with 6.2 pF batteries
and a 20 mV step. Its ramp difference fell in slope from about 75 mV/ns after the release to 18
mV/ns at the stop threshold, a ratio of about 3.5 against the 1.5 that the delay budget assumes.
With the ramps held by 20 pF (drains nearly fixed), the replica's current still fell to 0.54 of
its value over 8 ns, so the batteries give a time constant of about 20 ns, not six core windows.
The rest of the bend came from the ramps' swing of about 180 mV a side against 10 mV at the gates,
through the pairs' output conductance. The window also changed by 16% from 1.7 to 1.9 V at 25 C
(scratch runs at typical, code 16, schematic).

The replica was given half the core's width and bias current (0.7 of the retuned core's, see the
note on the reach of the trim bank) with the same batteries, a 30 mV differential step at 1.8 V
(5 fF step capacitors on 0.25 pF gates) and a heavier ramp load (an 8 fF bank unit a code), so the
ramps swing only about four times the step. The slope ratio from the start to the stop threshold is
1.35 to 1.5, and with the thresholds lowered to about 35 mV and 170 mV of ramp difference the held
gain at code 16 changed by 0.3% from 1.7 to 1.9 V at 25 C (scratch runs at typical, schematic).

Core gain over temperature with a proportional window
-----------------------------------------------------

Before the core's amplify and reset switches became lvt gates, a window forced from a bench
source in proportion to absolute temperature (7.89 ns at 25 C) gave a held gain of 2.894 at
-20 C, 3.071 at 25 C and 3.155 at 85 C, so the core's optimum time did not follow temperature
while the replica's window did within 1.5% (scratch runs at typical, 1.8 V, code 16, schematic).
With the lvt switches of the core described below and the second replica, the held gain at code
16 stays within -0.8% to +3.0% of its 1.8 V, 25 C value over the nine supply and temperature
points at typical, -1.2% to +1.2% at slow and -0.4% to +3.8% at fast (scratch runs of the held
gain, untrimmed, schematic). The ``gain`` bench in the signoff run below gives the trimmed figures.

Simulator mode and the time a cycle
-----------------------------------

signoff starts ngspice with ``ngbehavior=hsa`` for the kit. In that mode every MOSFET gets its
own copy of its binned model. A 100 ns run of the whole circuit took 11.3 s with it and 8.7 s
without it, for the same 3206 to 3223 Newton iterations and the same held outputs to the last
printed digit at typical (scratch runs, schematic). The benches run with the start-up file that
signoff writes, so this is part of the time of every whole-circuit run in CI.

V2T block bench
---------------

The ``v2t`` bench drives both detector pairs from the replica and the bias at code 16, with the
phases through kit inverters (the detector release through the phase generator's own lag stage)
and each output loaded by a copy of its latch. It reads each pair's delay from its ideal crossing
to its output edge at three supplies and three temperatures. The ideal crossing is where the
difference of the pair's two inverter inputs comes back to its value at the release (10% of
``thr``), because each inverter trips at the input it was auto-zeroed to and the ramps already
move while the detectors are auto-zeroed. Thresholds and trips are read as ramp difference above
its value at the release. Two cycles a point at a 20 ps step bound and reltol=1e-4 agreed with a
5 ps reference within 1 ps of delay and 0.06 mV of trip drift on the first cut of the second
V2T (scratch copies, typical, schematic). The bench's first version started with the clock low,
so the operating point was taken with every reset switch open, vcm came out at 0.42 V and the
ramps at slow were three times slower than in the whole circuit. The clock now starts high. The
measurement has tests on ideal stand-ins for the bias, replica and V2T (tests/v2t.test), with
known delays, slopes and drifts of both signs and two cases that must fail.

On the landed design the pairs take 4.48 to 4.67 ns at the worst point of each corner, the stop
pair is 2.05 to 2.44 ns slower than the start pair, and each pair's trip moves by -16.0 to
-18.5 mV from -20 C to 85 C (``v2t`` bench in the signoff run below, schematic). On the first
cut of the second V2T, with the replica at twice the core's current, the start pair's first stage
took 0.29 ns, its comparator 1.11 ns to bring its output to 0.5 V and the buffer 0.35 ns, while
the stop pair's comparator took 2.15 ns (scratch run with the inner nodes saved, typical, 1.8 V,
25 C, schematic). Raising the detector bias from 3.6 uA to 17.6 uA shortened the start delay only
from 2.05 ns to 1.29 ns, and on ideal linear ramps of 10, 20, 40 and 80 mV/ns the start delay was
2.72, 2.25, 1.86 and 1.60 ns. The comparator's output follows its input difference over a wide
range, so the delay is set by how fast the first-stage outputs move, the ramp's slope times a
gain, and a slower ramp at the stop threshold gives a longer delay. The trip drift is mostly that
delay times the ramp's slope, which both change with temperature. On ideal ramps of equal slope
the two pairs differed by only -0.03 to +0.08 ns, so the pairs themselves match. A detector with
a regenerative comparator, and a start threshold far enough from the release that the start
pair's falling-ramp inverter has recovered from its kick, is the next step. A mirrored (pmos
input) inverter on the falling ramp was tried and removed the trip drift (-1.6 and +0.2 mV at
typical) but left the delays at 3.0 and 5.1 ns (scratch copy of the ``v2t`` bench, schematic).

Amplify switches in a dead zone
-------------------------------

The drains reached the outputs through regular transmission gates (nfet 2/0.15 with pfet
4/0.15) at mid-supply. At ss, 1.7 V and -20 C such a gate measures 11 kohm at 0.8 V, 30 kohm at
0.85 V and 80 kohm at 0.9 V, so the drains swung away from the outputs and coupled back into the
floating gates through their overlap. In an 11.25 ns window at the slow corner the held gain at
70 mV was 3.5% above that at 35 mV (forced-window probe: a copy of the whole circuit with the
core's amplify window driven from a source through two kit inverters, schematic). The switches
are now lvt gates (nfet_01v8_lvt 4/0.15 with pfet_01v8_lvt 10/0.35), at most 1.6 kohm from
0.85 V to 1.0 V in that corner. From 1 ns after the amplify edge the largest drop from a drain to
its output is 27.6 mV at slow, 7.8 mV at typical, 5.3 mV at fast and 7.0 mV at ff, 1.7 V, 85 C
(forced-window probe, +/-35 mV and +/-70 mV samples, schematic). The drains start at their rails
by design, so the first few hundred picoseconds are the drains charging, not a drop. A 3/0.15
and 6/0.35 pair still dropped 48 mV 1 ns into the window at slow, where the early current is
about 16 uA. The replica's amplify switches are lvt gates too.

Floating plates and the supply
------------------------------

At the slow corner a +50 mV supply step 3 ns into the window moved the shorted plates by 13.6 mV
and the held output by -1.94 mV input-referred (forced-window probe, first circuit, schematic).
With the amplify switches' gates and wells moved to a quiet copy of the supply the error fell to
-0.19 mV, with the sampler and the plate short moved it fell only to -1.36 mV, and with every
supply terminal of the core moved it was -0.12 mV. Most of the error came from the dead zone
above, whose resistance follows the gate drive. The plates were second: their 86 fF to vdd came
from the three nfet dummies with their gates at vdd (51 fF), the n-well of the short's pfet
(10 fF), the short's nfet gate (8 fF) and the sampler's pfets (17 fF), against 1.08 to 1.33 pF to
other nodes, and the deep n-well junction under the sampler's p-wells was not in the netlist.

Each side of the sampler is now one tub: the nfets in an isolated p-well, the dummy pfets in the
n-well ring and the deep n-well, all tied to the plate, so the well junctions load the plate
towards the substrate rather than vdd. The nfets are 14/0.15 and the main pfets 1/0.15, because
a pfet conducts nothing at 0.9 V in the slow corner. The plate short is two body-tied lvt nfets
of 3/0.15, one in a tub on each plate, and its pfet is gone. The counts, from a small AC run with
every terminal at its operating point 3 ns into the window, are below (capacitance to other
floating nodes counts as quiet).

.. list-table::
   :header-rows: 1

   * - Node
     - To vdd / to other nodes, slow
     - Same, fast
   * - s_p, s_n, first circuit
     - 86.2 / 1330 fF (14 times)
     - 86.2 / 1077 fF (11.5 times)
   * - s_p, s_n
     - 15.4 / 1309 fF (84 times)
     - 16.1 / 1026 fF (63 times)
   * - gpp, gpn
     - 1.85 / 695 fF
     - 1.79 / 560 fF
   * - spp, spn
     - 1.29 / 739 fF
     - 1.19 / 593 fF

The half-width dummies of the two calibration paths have their gates on tc_b and tx_b, at vdd
through the whole of normal operation, and alone they would hold the plates at 28 to 37 times. A
latch in the sampler, set by ti and reset by tc or tx, drives them in the trim only. The held
gain through the calibration path moved by 0.06% against ungated dummies.

A short of nfets alone draws its channel charge from the plates, and the gates rose by about
50 mV, which cost 4.5% of gain against an ideal short and would follow the supply. A pfet of
3.5/0.15 in each tub ring, driven by sh_b, takes the charge back. The kick is +2.3 mV at typical,
+2.0 mV at slow and -0.1 mV at fast (sampler bench with a read-out added, schematic).

With these changes a 50 mV step anywhere in a forced window gives 0.15 to 0.40 mV
input-referred at slow and fast, and the whole floating network still moves by 8% to 10% of the
step (forced-window probe, schematic). With every supply terminal of the sampler, core,
comparator and the next stage's switch on quiet copies, 0.15 to 0.30 mV remained, and that path
is not found yet. The kit's combined library has no n-well to substrate diode model. The PMOS
pairs' wells are carried as sky130_fd_pr__model__parasitic__diode_pd2nw, the nearest model
there, and the tubs' deep n-wells as sky130_fd_pr__model__parasitic__diode_ps2dn.

Memory
------

The first circuit kept 1.88 mV of output memory at the slow corner between a +35 mV sample after
+70 mV and one after -70 mV, with the NMOS gate plates 0.36 mV apart at the end of reset. Their
reset switches (regular nfets of 0.84/0.15, 5.8 kohm at vbn in that corner) had not finished,
and the output reset (36 kohm at 0.95 V) had not brought the outputs and the next stage's
capacitors back to vcm. The gate-plate switches are now lvt (0.7 and 0.45 kohm in that corner),
and the output reset is an lvt pair (3/0.15 and 6/0.35, at most 2.7 kohm). In the forced-window
probe the output memory is then 2.6 uV at slow and 8.2 uV at fast, and every floating node is back
within 2 uV of its reset value. Those figures compare two runs that differ only in the earlier
sample, because vcm still settles by about 1 mV a cycle in the first cycles at fast.

Sampler bench with the core as its load
---------------------------------------

The sampler bench held the core's gates with ideal sources and drove its phases as ideal edges.
It now drives every phase through kit inverters and loads the sampler with the core and the bias
block, and the first circuit then settled to only 6.7 time constants at slow with 362 uV left at
the end of track. The plates track into the gate plates through the coupling capacitors, so the
gate-plate switches set the settling as much as the sampler does, and they are now 3/0.15 and
4/0.15. The pedestal figures are read in two periods where reset ends after tracking, so that
they keep their meaning of charge injection on the whole plate capacitance. In the macro's order
the floating gates take a common-mode step of -18 mV at typical, printed as gate_cm_mv.

Optimum time of the core
------------------------

With the amplify window forced at tt and 1.8 V, the ratio of the held gains at 70 mV and 35 mV
crosses 1 at 3.93 ns (gain 2.05) at -20 C, 4.83 ns (gain 2.14) at 25 C and 6.55 ns (gain 2.33) at
85 C, with the bias of the first circuit (forced-window probe, windows of 2 to 15 ns, schematic).
The core therefore reaches a gain of 3.0 only well past its optimum time, where a 70 mV sample is
compressed by 0.25% to 0.45% against a 35 mV one. The optimum gain is set by the degeneration
capacitors. With 1.48 times their area the optimum came at 6.0 ns with a gain of 2.96 (10 uA
reference) and at 8.68 ns with 3.11 (7.5 uA).

That retune was tried on the second design in scratch copies: degeneration capacitors of
19.3 um, a vbn diode of 26 um (0.38 uA/um, for about 8 ns), and a lighter ramp load to keep the
window. The ramp then reached the start threshold 1.5 to 2 ns after the detectors' release, while
the start pair's inverter on the falling ramp was still recovering from its threshold kick, and
the window jumped by up to 14% between neighbouring supply points (tt, code 16, nine points,
schematic). Moving the start threshold later pushed stop past 45 ns at 85 C, so that retune was
not kept. The core was retuned later through its pair widths instead, which leaves the replica's
current and the ramp's timing alone (see the note on the reach of the trim bank).

Comparator with real drivers and inputs
---------------------------------------

This note describes the comparator with its strobe about 2 ns after stop, as it was until the
strobe moved to the rising clock (next note). The comparator bench drove its phases through kit
inverters, took its strobe from hld through a kit copy of the phase generator's nine delay
stages then in use, placed the held outputs on the
next stage's 200 fF capacitors behind the core's open amplify switches and the next stage's
switch, and loaded cmp with a flip-flop input and its wire. It decided 2 of its 12 periods wrongly
at typical, 6 at slow (with no resolution time, because the smallest input is among them) and 1
at fast (``strongarm`` bench, schematic), where the bench with ideal drive had none.

The comparator draws charge from the held outputs 1.4 to 1.9 ns before it isolates its gates (the
phase generator's strobe delay, ff to ss at 1.8 V). The outputs sit behind the next stage's
switch, which at ss, 1.7 V and -20 C is 12 kohm at 0.95 V and 0.8 kohm at 0.75 V, so equal
disturbances on the two outputs recover at different rates and reach the gates as a difference.
Its sign follows cal_neg, so the mean of the two searches does not cancel it. The left plates
sample the target at 0.9 V common mode while the outputs sit at vcm (0.847 V at 1.7 V), and this
53 mV step gave +10 mV at the gates at slow. In scratch copies of the bench at slow an ideal vcm
at 0.9 V left 3.3 mV, an ideal vcm at 0.847 V gave 10.1 mV, the next stage's switch replaced by
1 ohm left 2.5 mV, and both together with the target at vcm's common mode left 0.22 mV. The
flip-flop load, ideal phases and the target source made no difference. At 1.8 V the step is 2 to
4 mV, but the hold switches' charge still leaves 0.3 to 0.6 mV at the gates.

Hold switches at 0.3 of their width, with 29 fF capacitors keeping the output load, and a strobe
1.1 ns later inside the block gave 0.045, 0.119 and 0.005 mV at the gates and no wrong decision
at typical and fast with the decisions at 1.8 V and 25 C, but still 2 at slow, and they raised
the trimmed codes by one to two (``trim`` bench, typical, gains 3.021 to 3.051, one seed above
3.045), so the block keeps its earlier sizes. The fix needs a vcm at the target's common mode
or a target sampled at vcm, and a strobe that leaves the outputs time to settle. In the CI run
of commit 05c3fe7 (schematic core) the production trim met its rows with this comparator (37
clocks, gain 2.980 to 3.019). The comparator rows are judged at each corner's own supply and
temperature.

Production trim two codes low
-----------------------------

The gain bench used to find its code with a binary search on the held gain, which picks code 16
at every corner. Run with the code that the production trim stores (the trim FSM cosimulated, as
the trim bench runs it, at 1.8 V and 25 C, then the nine supply and temperature points with that
code), typical stored code 14 and the gain fell to 2.8736 at 1.9 V and -20 C against the 2.88 of
gain_trimmed (``gain`` bench, tt, on the circuit of commit fa06c28, extracted core).

In scratch copies of the whole circuit at 1.8 V and 25 C with the code held (extracted core),
the held output keeps moving after stop. At typical, code 16 and 60 mV in normal operation it
peaks at 191.0 mV 4.5 ns after stop and falls to 183.7 mV at the next rising edge, while the
core's drains slew to their rails behind the open amplify switches (an n drain reaches 20 mV 6 ns
after stop, a p drain is still rising at the edge). The comparator isolated its gates 1.7 ns after
hld, when the output stood about 2% above what the next stage takes. From the gate difference at
isolation at codes 15 and 17 in both searches, the comparator flipped at a held output, read just
before the edge, of +175.95 and -176.89 mV at typical, +178.96 and -179.97 mV at ss and +175.57
and -176.44 mV at ff, against 180 mV either way. Both searches acted on a target too small, by
1.7% to 2.5% at typical and ff and by 0.0% to 0.6% at ss, and the mean of the two does not cancel
an error of the same sign. With the
comparator's hold, strobe and plate reset driven from ideal sources in the scratch copy (strobe
0.3 ns after the rising edge, hold until 1 ns after it, plate reset from 2 ns after it to the
falling clock), it flipped at +180.01 and -179.99 mV at typical.

The comparator therefore now judges the held output at the rising clock, as the next stage takes
it. The phase generator's arm latch is set by hld at stop and cleared once the clock is low again
with hld low, the strobe is the clk pin and arm through a NAND2 and an inverter, and the
comparator isolates its gates 0.22 to 0.29 ns before rst rises; two delay stages hold hld's fall
back until 1.0 to 1.4 ns after the edge (tt, ss and ff at 1.8 V and 25 C). The FSM is unchanged:
at the rising edge that ends a trial's third cycle it reads the decision strobed one edge earlier on
the trial's second cycle, where it read the third before, and the trim still takes 37 clocks. The
nine-stage strobe delay is gone.

The comparator's plate reset had to move as well. On the output reset, opening after rst, the
plates stored 180.9 mV of the 180 mV target: rst releases the core and the replica, whose kick on
vcm reaches the plates as a difference through the reset switches' unequal resistance on the
0.99 V and 0.81 V sides. Opened from the clk pin through a NAND3, pfets first, they stored 181.3
mV. With the nfets two gates after clk falls and the pfets three, about when rst falls, they
store 180.21 mV at typical, 180.00 mV at ss and 180.45 mV at ff, and the comparator flips at
+180.19 and -180.13 mV (tt), +179.80 and -179.72 mV (ss) and +180.48 and -180.45 mV (ff).
Reset switches of half the width stored 179.97, 179.92 and 180.04 mV and flipped at +179.93 and
-179.85 (tt), +179.69 and -179.62 (ss) and +180.07 and -180.07 mV (ff), but the comparator bench
then decided 2 of 12 periods wrongly at fast where the full width gives none, and resolved in 4.36
ns at slow against the 4 ns of strongarm_resolve, so the block keeps the full width. The strobe and
the plate reset hang on the clk pin, so ckb and ck, which time the core, carry no extra load: a
plate-reset gate of 2 um and 8 um on ckb had delayed rst by 135 ps at the rising edge and 174 ps
at the falling one (scratch, typical). The
plate switches no longer load rst, which now falls 19 ps earlier, and at typical the held output at
code 16 with 60 mV (normal operation, scratch) fell from 183.60 to 183.13 mV.

With these phases the comparator bench decides 2 (typical), 2 (slow) and 0 (fast) of its 12
periods wrongly, against 2, 6 and 1 before, and resolves in 1.99, 3.61 and 1.43 ns (``strongarm``
bench, one run a corner, schematic). The production trim stored code 17 at typical and fast and
16 at slow, and gain_trimmed gave 2.984 to 3.087 (tt), 2.913 to 3.055 (slow) and 2.998 to 3.079
(fast) over the nine points (``gain`` bench, one run a corner, extracted core). At typical the
straight search crossed 180 mV at code 14.97 and the crossed search at 17.6, a mean of 16.3; the
straight search's trial at code 15 read 180.07 mV just below the comparator's trip of 180.19 mV
and ended at 15.0 rather than 14.5, and the FSM's rounded mean of the two floored searches gave
17 (scratch copy of the gain bench's trim with cmp and the gates recorded). ``.ci/run`` on a
clean clone of commit f21c5b1 gave the same codes and gains: gain_trimmed 2.913 to 3.087 over the
27 points, function 2.913 to 2.997 at code 16, trim_gain 3.001 to 3.036, and the comparator rows
as above, with resolution met at every corner.

With this comparator the production trim on mismatch seeds 1 to 3 ended at codes 13, 16 and 16 with
gains of 3.023, 3.001 and 3.036 (``trim`` bench, typical, 37 clocks each, extracted core), where it
ended at 20, 16 and 18 before. The seeds are not the same samples as before: the kit draws each
device's mismatch in netlist order, and the phase generator, which comes first in the top netlist,
gained devices. In a two-transistor deck with mismatch on, one more device ahead of a transistor
moved that transistor's drain current from 0.83 uA to 0.25 uA on the same seed.

Supply memory in the bias levels
--------------------------------

On the first circuit a supply move was still seen cycles later. At ss, 1.7 V and -20 C, code 16
and 70 mV input, a 50 mV move to 1.75 V made 3 ns after a rising edge put the held output of that
cycle 2.4 mV input-referred above a run held at 1.75 V from the start, the next cycle 0.8 mV and
the third 0.3 mV, and stop came 0.70, 0.30 and 0.11 ns early. 22 ns after the move vcm was still
13.5 mV and ibias 10.4 mV short of their steady values, and vbn stood 2.6 mV above its own. With
vbn, vbp, vcm and ibias from ideal sources that follow the supply, the first cycle was within
0.06 mV and 6 ps of its steady copy, and with vcm, ibias or vbn alone made ideal 1.6 to 2.1 mV
remained (scratch copies of the whole circuit with the bias block replaced, first circuit,
schematic). vcm now holds half of its capacitance to vdd and half to vss, so a supply step moves
it by half at once, as its diode divider does in the steady state. The ripple record moves the
supply by 50 mV every 68.5 ns, so this memory is likely a large part of the ripple figures.

Gain drift after the operating point
------------------------------------

At ss, 1.7 V and -20 C the first circuit had not reached its periodic state after ten cycles. In
a 12-cycle run of two cycles at +35 mV and two at -35 mV in turn (code 16, schematic), the gain
from the second samples fell from 3.147 to 3.136 and then 3.127 over successive groups of four
cycles, and vcm still fell by 0.05 to 0.1 mV a cycle. In the ``held`` bench this drift added
0.4% to the linearity figure when the 70 mV samples were read before the 35 mV ones, so the bench
centres the reads of both gains on the same cycle. Benches that compare samples taken far apart
in one run, such as the ripple record against its quiet samples or the later probes of the trim
search, may carry the same drift, which has not been checked.

Whole-circuit rows for the window
---------------------------------

Five project rows are judged at slow and fast on the whole circuit. The ``held`` bench (11
cycles at code 16) reads linearity (the held gain at 70 mV over that at 35 mV, from the second of
two samples of each level) and memory (a zero input after three cycles at +70 mV against after
two at -70 mV). The ``supply_step`` bench runs a 50 mV step with a 1 ns edge at three places in
the window (0.5 ns after start, the middle, 0.5 ns before stop), toward the middle of the supply
range and back, each case in its own run against steady copies at both supplies, because a run of
several cases in a row carried the earlier moves into the later ones. The ``stop_time`` bench
reads stop at code 31 from the rising clock edge. A zero-height edge moves stop by 20 ps and the
held output by 0.007 mV input-referred (null run at fast, scratch, first circuit), which is the
supply-step bench's floor.

On the first circuit these benches gave a linearity of +3.31% at slow and -0.17% at fast, a
memory of 0.73 mV at slow, a supply-step error of 1.80 mV (slow) and 0.66 mV (fast), a stop shift
of 348 ps and 415 ps, and a latest stop of 42.86 ns (slow) and 39.11 ns (fast) (``held``,
``supply_step`` and ``stop_time`` benches, schematic). The second design's figures are in the
table at the end.

Supply step on the second design
--------------------------------

With the second replica and V2T but the first core, a +50 mV step in the middle of the window at
slow moved stop by -257 ps and the held output by -2.94 mV input-referred. With the V2T alone on
a quiet copy of the supply stop moved by +223 ps, with the replica alone on it by -175 ps, and
with the V2T, the replica and the bias on it by -107 ps, the held error being -2.42 mV (scratch
copies, slow, code 16, 70 mV, each against its own steady run, schematic). The V2T's share is
therefore the largest part of the stop shift, and the core's of the held error, which the core
changes above address.

Noise estimate
--------------

The noise bench first counted only the input plates' kT/C and the core's channel noise. It now
takes the bias of a whole-circuit cycle at code 16 and 70 mV, freezes copies of the core, the
replica and the detectors there, and adds in power every sampled kT/C that reaches the output
(the input plates, the gate bias plates through their coupling ratio, the batteries and the output
reset), the core's channel noise over the window from .noise, and the V2T's gain noise at full
scale (the replica's kT/C and channel noise against its step, and the detectors' auto-zero kT/C
and noise over the ramp's slope, referred through the window to a gain error at 70 mV). It is an
estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.
At typical the terms are 90.7 uV (input plates), 48.5 uV (gate plates), 73.6 uV (batteries),
56.3 uV (output reset), 124.6 uV (core channel) and 135.0 uV (V2T gain: replica kT/C 74.6 uV,
replica channel 71.8 uV, detectors 86.6 uV), 230 uV in all against the 200 uV stretch target
(``noise`` bench, typical, schematic). The gate plates add less than their own kT/C would,
because the bias switches open before the input switches, so each gate keeps one charge of
variance kT times its total capacitance. In the same run the core's gates see 0.80 to 0.82 of
the plate step, where the first circuit's plate short gave 0.92. The estimate has tests on ideal
stand-ins (tests/noise.test). In the CI run below the total is 230 uV at typical, 212 uV at
slow and 274 uV at fast (schematic).

On the drawn core the devices are renumbered and split into fingers, so their currents cannot
be probed. The frozen copy of the core therefore holds its gates, outputs and plates at the
whole circuit's mid-window levels, and for a first operating point its four sources as well,
each through 1 milliohm. The currents in these holds are the input devices' currents. They are
then fed into the sources and the holds are raised to 1 Tohm, so that in .noise the batteries
still degenerate the pairs. The copy reproduces the transient's sources within 4 uV and its
drains within 1.2 mV (slow). The detectors' nodes are reached under their nested names
(xstart.xp) and under the flat names of an extraction (xstart_xp). With steps of up to 1 ns the
start latch flipped early at the fast corner (next note), and the fast figure came out 272 uV
instead of 298 uV; the bench now takes steps of at most 0.1 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic core (uV rms)
     - Extracted core (uV rms)
   * - typical
     - 226
     - 230
   * - slow
     - 205
     - 198
   * - fast
     - 298
     - 305

At code 16 the extracted core's gain in this bench is 2.87 at typical, against 3.07 on the
schematic, because the coupling ratios fall from 0.81 to 0.78 (nmos) and 0.76 (pmos), and the
V2T terms, referred through the gain, grow with it (``noise`` bench, code 16, 70 mV, 0.1 ns
steps, v2t schematic).

Step bound and the start latch
------------------------------

With the transient step bounded at 1 ns, the start latch in phase_gen flipped at the fast
corner while its set input was still low and start_b still high, so the window began about
1 ns early. In the ``function`` deck of the fast corner the fourth start came at 180.78 ns with a
1 ns bound and at 181.82 to 181.83 ns with 0.5, 0.25 and 0.1 ns bounds, and the gain at code 16
was 2.820 against 2.715, 2.714 and 2.713 (scratch copies of the deck, extracted core). At
typical and slow the four bounds agreed within 0.1% (2.8227, 2.8216 and 2.8211 at typical for 1,
0.5 and 0.1 ns; 2.8023, 2.8037 and 2.8023 at slow). Every whole-circuit bench now bounds the
step at 0.5 ns, which cost 5% more time than 1 ns in the fast deck (42 s against 40 s), where
0.1 ns cost 40%. The fast-corner figures of earlier CI runs were taken with the 1 ns bound.

Simulation time
---------------

The trim searches of the ``gain``, ``thd`` and ``ripple`` benches first ran every probe as its
own ngspice run, which spent about 8 s loading models and expanding the netlist before its
three cycles. The search now keeps one ngspice in pipe mode and runs as one transient. Each probe
sets the code on the control sources 1 ns after a rising edge, while the previous sample is
held, and takes a warm-up cycle at +35 mV, one sample at +35 mV and one at -35 mV, as a fresh
run does. At typical, code 13 gave 3.00511 in the search and 3.00478 in a fresh run (``gain``
bench, typical, 1.8 V, 25 C, schematic).

The ripple bench still takes its stop and reset-release times from a separate quiet run before
it writes its supply waveform. Setting that waveform inside a running session was tried: ngspice
took the new PWL values after ``alter`` but set no breakpoints at its corners, so the 1 ns edges
were stepped over (in an RC test deck the source read 0.24 V halfway through a 1 V to 0 V edge),
and the session was kept to the search.

Alone, a cycle of the whole circuit (schematic) costs about 4 s at a 1 ns step bound (the
``function`` bench's four cycles take 17 s with the model load, and the 78 cycles of a ripple record
take 335 s at slow), and the trim bench's cycles with the cosimulated FSM about 5 s. On 8 cores
under the whole signoff load a cycle costs 5.6 to 6.3 s.

CI duration
-----------

``signoff run signoff/nastrel.toml`` on this tree took 18.9 minutes on 8 cores and 137
CPU-minutes, with the benches above (attempt 2 of the run time, schematic). The longest runs
were the ripple runs (508 to 594 s: a search of 15 cycles, a quiet run of 3 and a record of 77),
the THD runs (429 to 432 s: a search of 15 cycles and a record of 65), the trim runs (262 to
270 s) and the trimmed-gain runs (up to 128 s each). The ripple and THD runs are still over the
plan's 6 minutes a run. ``.ci/run`` on a clean clone of the same tree then took 20.8 minutes and
146 CPU-minutes, with the same figure in every row. Its ripple runs took 559 to 637 s, its THD
runs 528 to 545 s, its trim runs 282 to 298 s and its trimmed-gain runs up to 143 s, so a cycle
cost up to 7 s there. The records of the ripple and THD runs are fixed by the specification and
the plan, and at 1700 iterations a cycle they need 40% to 45% less time a cycle to fit, which the
settings above could not give without moving samples by more than the ripple limit allows. The
first attempt's runs took 7 to 12 minutes, with 28 minutes for the whole of ``.ci/run``.

The second design costs more a cycle. In the same six-cycle deck at typical the first circuit
took 9878 Newton iterations and 34.8 s of transient, the second 12750 iterations and 62.4 s
(10.4 s a cycle, scratch runs under signoff's start-up file, schematic), so there are 29% more
iterations, most of them at the detectors' release and decisions, and each costs 39% more with
the detectors, the sampler's tubs and the carried junctions. ``.ci/run`` on a clean clone of
this tree (commit 05c3fe7) then took 43.9 minutes and 251 CPU-minutes and ended SIGNOFF OPEN with
105 tests passed and none failed. Its function runs took 42 to 51 s, the trimmed-gain runs about
4.5 to 5 minutes, the THD runs 15 to 16 minutes and the ripple runs 17.5 minutes and more, and
one ripple run at slow (seed 1) did not finish within its bench's 20-minute limit, so it gave
no figure. The other whole-circuit benches took 2 minutes or less. Both the CI time and the run
time are now well over the plan's budget, and the per-cycle cost of the detectors is the first
thing to win back.

``.ci/run`` on a clean clone of commit 866f95e, with the drawn core in the whole circuit and the
0.5 ns step bound, took 43.9 minutes and 283 CPU-minutes. Its ripple runs took 16.3 to 17.5
minutes and all four finished within the bench's 30 minutes, its THD runs 12.7 to 13.5 minutes,
its trim runs 8.8 to 9.4 minutes, its trimmed-gain runs about 3.5 minutes and its function runs
46 s. The configurations of the drawn blocks took 17 s (cdl_core) and 45 s (v2t).
``.ci/run`` on a clean clone of commit 90e4abf, with the planted fault moved to the trim bank
and the same figures in every row, took 43.1 minutes and 265 CPU-minutes and ended SIGNOFF OPEN
for all three configurations, with 134 tests passed and none failed. Its ripple runs took 14.7
to 15.8 minutes, its THD runs 11.7 to 12.0 and its trim runs 8.2 to 8.4.

``.ci/run`` on a clean clone of commit 9cc6321, with the retuned core, one ``gain`` run a corner
that trims once and prints its nine points, and the ``span`` bench, took 29.5 minutes and 192
CPU-minutes (user plus system time of all children, ``/usr/bin/time -v``) on 8 cores and ended
SIGNOFF OPEN for nastrel and cdl_core and SIGNOFF PASS for v2t, with 148 tests passed and none
failed. Read from the run folders, the benches of nastrel.toml took 186 minutes of simulation:
ripple 54 (four runs of 12.7 to 15.5 minutes), THD 36 (11.8 to 12.2 each), trim 24 (7.6 to 8.0),
gain 21 (6.4 to 7.5, against 70 of 167 minutes for the 27 runs of one search each in the review's
record), offset 12, span 9, strongarm 7, held 7, supply_step 5, v2t 5 and the rest under 3 each.
The trim runs took 10.7 to 11.4 s a cycle under that load. CI therefore stays over the 150
CPU-minutes, and the ripple and THD runs over the 6 minutes a run, as listed in signoff/pending. ``.ci/run`` on
a clean clone of commit 6622b2d, which changed only documents, gave the same figures in every row
in 30.1 minutes and 197 CPU-minutes, and on commit d9f7041, again only documents, in 32.7 minutes
and 211 CPU-minutes.

``.ci/run`` on a clean clone of commit f21c5b1, with the comparator strobed at the rising clock and
each ``gain`` run starting with a production trim, took 13.1 minutes and 74.5 CPU-minutes on the
8 cores of another machine, ended SIGNOFF OPEN for nastrel and cdl_core and SIGNOFF PASS for v2t,
and passed 148 tests with none failed. Read from the run folders, its ripple runs took 4.6 to 5.1
minutes, its THD runs 4.0 to 4.2, its gain runs 3.8 to 3.9 (a trim of 2.2 to 2.4 minutes and nine
points each), its trim runs 2.3 and its comparator runs 1.2, and the benches of nastrel.toml took
70 minutes of simulation: ripple 19.4, THD 12.5, gain 11.5, trim 6.9, offset 4.6, strongarm 3.4,
span 3.0, v2t 2.2, held 1.9, supply_step 1.8 and the rest under 1 each. This machine is faster than the one
of the earlier runs: here the gain bench's trim on the circuit of commit fa06c28 took 125 s in a
scratch run beside other simulations, where the trim runs of commit 9cc6321 took 7.6 to 8.0
minutes in CI on the earlier machine. On this machine CI fits the 150 CPU-minutes and every run
the 6 minutes; on the slower machine that has not been shown, and each gain run now carries a
trim. On commit eeed726, which changed only documents and the pending list, ``.ci/run`` gave the
same figures in every row in 13.9 minutes and 80.0 CPU-minutes, on commit a4a51a4 (comments
and documents only) in 13.4 minutes and 76.6 CPU-minutes, and on commit 44f5cc7 (documents only)
in 12.8 minutes and 73.5 CPU-minutes, with bench shares read from its run folders (first to last
file written in each run, so a little short) of ripple 19.2, THD 11.1, gain 11.1, trim 7.8, offset
3.9, strongarm 3.5, span 3.1, v2t 2.2, held 2.1, supply_step 2.1 and the rest under 1 each, 69
minutes of simulation in all.

``.ci/run`` on a clean clone of commit 0f1f95f, with the FSM that keeps the code at or below its
corrected mean, took 12.8 minutes and 73.0 CPU-minutes on the same machine, ended SIGNOFF OPEN for
nastrel and cdl_core and SIGNOFF PASS for v2t, and passed 160 tests with none failed. Its ripple
runs took 4.6 to 5.2 minutes and the benches 69 minutes of simulation: ripple 19.1, THD 11.6, gain
11.1, trim 6.9, offset 4.3, strongarm 3.4, span 3.3, v2t 2.2, supply_step 2.0, held 1.9 and the
rest under 1 each. On commit 0e34905, documents only, ``.ci/run`` gave the same figures in every
row in 11.9 minutes and 67.6 CPU-minutes. On commit 2a0225e, which drops the FSM's clamp on the
stored code (the corrected mean never exceeds 31.75 codes), it gave the same figures again in 13.1
minutes and 71.3 CPU-minutes, with bench shares of ripple 18.3, THD 11.3, gain 11.0, trim 6.4,
offset 4.6, strongarm 3.3, span 2.8, v2t 2.2, held 1.9, supply_step 1.9 and the rest under 1
each, 66 minutes of simulation in all.

Wiring capacitance of the first core layout
-------------------------------------------

The first complete cdl_core layout ran every net on one metal 3 track across the whole 180 um
row, kept the pmos pair's dummies in the wells of spp and placed the amplify switches at the far
ends of the row. Its held gain for +/-35 mV after the 7.88 ns window was 2.23 at typical, 2.31
at slow and 2.08 at fast, against 3.46, 3.41 and 3.43 on the schematic (``cdl_core`` block
bench, extracted and schematic), with about 13 mV of output offset. In a scratch copy of the
extracted netlist the gain was 3.49 with every wiring capacitor removed and 3.30 with only those
of the four drains removed (typical). The drains reach the outputs during amplification, so
their wiring adds directly to the 200 fF load. The dummies gave spp 48 fF to vss against 31 fF
on spn, and the gate tracks of opposite phase lay side by side (21 fF between gnp and gnn).

The amplify switches and clamps now stand between the two pairs. Every pmos pair unit has its
own n-well on its source and the dummies sit in wells on vdd. Tracks are grouped by the phase of
their nets with vss shields between groups, the pair units have several fingers with the drain
inside, and the contact columns carry local interconnect only, with one contact to metal 1 at
their top. The extracted gain is 3.16 at typical, 3.21 at slow and 3.03 at fast, with 746 fF of
wiring (``signoff run signoff/cdl_core.toml``, Magic's extraction without the junction models).

Magic reads a device cell that an earlier run left on disk, and the generator then draws over
it. A build over old cells kept the former metal 1 columns and gave 2.678 instead of 2.768 in
the ``function`` bench (typical, extracted core), so the layout script empties its own cell
folder first.

Junction models of the drawn core
---------------------------------

The tubs of the plate short and the n-wells of the pmos pair carry the kit's junction models in
the schematic at their drawn sizes (43.8 um2 and 27 um for each tub's deep n-well, 68.5 um2 and
47.7 um for the two wells of each pmos source, measured on the n-well and deep n-well shapes of
build/layout/cdl_core.gds with KLayout). The schematic first carried 121.6 um2 and 100.8 um for
each source, four wells of the dummies' width, where the layout draws two wells of the pair's
width on each source; the retune of the core corrected it. Magic draws no device for a well
junction and extracts it as linear area capacitance to the substrate, 120 aF/um2, which gives
8.2 fF for one source's wells where the kit's model gives 24.5 fF at 1.2 V, and 5.3 fF for a tub
where it gives 20.2 fF at 0.9 V (ac analysis of the models at typical, scratch deck). signoff's own
match counts the models as devices and refuses the layout, which is listed in signoff/pending.
layout/extract.tcl therefore matches the layout against the schematic without the four models
(``signoff extract`` on layout/lvs.toml), puts them back into the extracted netlist at their
drawn sizes and takes Magic's 120 aF/um2 under each of them off the net's capacitance to vss.
That netlist is the one that signoff simulates for cdl_core, and the same match catches the
planted layout fault.

Planted circuit fault on the drawn core
---------------------------------------

The planted circuit fault wired the core's degeneration capacitors to their own halves in
spice/cdl_core.spice. Once the whole circuit simulated the core's extraction, signoff refused
the patched schematic as the source of that extraction ("build/layout/cdl_core.spice is not an
extraction of this cell"), so the function run gave no value, which is no catch (``.ci/run`` on
commit 866f95e). The fault now swaps the gates of the trim bank's bit-3 and bit-4 switches in
spice/v2t.spice, a block that the whole circuit still simulates from its schematic. The
``function`` bench then gives 2.647 at typical against the 2.76 of function_typical (scratch
clone, extracted core). A patch that wires the replica's batteries to their own halves was tried
first, but the ramps then never part, no start or stop is measured, and the run gives no value
either. The core's own slip is covered by the layout fault.

Whole circuit with the drawn core
---------------------------------

With the extracted core and its wire loads taken out of the top netlist, the ``function`` bench
gives 2.823 at typical at code 16 with the junction models put back, and 2.788 at typical, 2.794
at slow and 2.783 at fast with Magic's extraction alone, against 2.965, 3.019 and 3.023 with the
schematic core (other blocks schematic). The drains' wiring loads the outputs during
amplification, so the trim moves to higher codes. The held outputs carry about 4 mV of offset at
typical (1.4 mV input-referred), because the drains of the n half carry 2 to 4 fF more wiring
than those of the p half.

The core's block bench loads each output with 200 fF alone, so its schematic gain at typical
(3.46) lies 17% above the whole circuit's at code 16 (2.965, ``function``, schematic), whose
outputs also carry the next stage's switch and the comparator's hold switches.

Sampler with the drawn core
---------------------------

The sampler bench loads the sampler with the real core, which is now the extracted one. Its
plates carry about 80 fF of wiring, 22 to 25 fF of it to vss, and at slow the tracking time
constant grew from 2.08 ns to 2.21 ns, so the input settles in 11.46 time constants against the
12 of the sampler_track_taus row and leaves 12.3 uV against the 10 uV of sampler_settle
(``sampler`` bench, slow, extracted core). Typical and fast still meet every sampler row. A
wider input switch adds junction and dummy capacitance on the same plates, so the plate wiring
of the core layout is the first thing to shorten.

The trim also moved with the drawn core. With the core's gain about 5% lower at a given window,
the nominal code was 26 at typical and 31, the top of the range, at fast with 1.7 V (gain 2.960
at 85 C and 2.995 at -20 C, ``gain`` bench, extracted core, before the retune of the core).

The production trim then misses trim_gain. In CI it ended at codes 23, 25 and 26 with gains of
2.851, 2.950 and 2.935 on seeds 1 to 3, where the gain search of ``make mismatch`` needs codes 31,
28 and 30 for the same seeds (``trim`` bench, typical, 37 clocks each, extracted core). In a
scratch copy of the seed-1 deck with the code read at the edges of cal_neg, the straight search
ended at code 15 and the final code was 23, so the crossed search ended at 31, the top of the
range. Offset moves the two searches apart by the same amount in opposite directions, and the
rounded mean cancels it only while neither search runs out of codes. With the schematic core the
same seeds trimmed to codes 15, 27 and 16 with gains of 2.980 to 3.019. The retune described in
the note on the reach of the trim bank brought the nominal code back to 16.

V2T layout
----------

The v2t is drawn by layout/v2t.tcl from the kit's device generators and wired by channels:
metal 2 stubs from the transistors, metal 4 stubs from the capacitors, metal 3 tracks and
metal 4 links. The trim bank fills three rows of 1.9 um units, the p half on the left and the n
half a mirror image, with the fixed ramp capacitors at the centre of the middle row. The unit
tops reach metal 4 straps, and each trim switch sits under its own units between the second and
third rows. The two detector pairs are drawn alike, each under its own capacitors. The layout
passes DRC and LVS (88 devices, 17 ports) and extracts 559 fF of wiring on 13428 um2
(``signoff run signoff/v2t.toml``).

Failures met while drawing it:

* The first layout had 1481 MIM-to-metal 3 spacing errors (capm.11, 1.34 um), n-well spacing
  errors between pmos groups and metal 3 pieces under the minimum area. Units are now 1.3 um
  apart, the first track is 2 um from a capacitor row, each group of one body gets one well, and
  no track is shorter than 0.8 um.
* Magic loaded the cells of an earlier run and drew over them, which shorted every port. The
  script now empties its own cell folder first.
* On the first extraction no start edge was found at code 0 (typical). Detector nodes carried 45
  to 60 fF, for example 53.5 fF on xstart_yp, 20.6 fF of it to xstart_yn, from tracks that ran
  to links beyond the rows. Links now go between the pins wherever only transistor rows lie
  between their channels, and the tracks are filled shortest net first, nearest the devices.
* The ramps carried 105 to 112 fF and the windows grew by about 2 ns, because the bank tops ran
  on channel tracks beside the bottom-plate tracks. Metal 4 straps over the rows brought this to
  80 fF.
* With the edge search stretched by 12 ns (scratch copy, typical, extracted), the step at the
  15 to 16 carry was 1.71 mean code steps. The small bits carried more bottom-plate wiring per
  unit (3.3 fF for b0p against 1.7 fF a unit on b4p), and the b4 link ran beside the ramp link.
  With each switch under its own units and the side links 3 um clear of the ramp links, the step
  came to 1.14 (typical), 1.00 (slow) and 1.22 (fast), against 0.94, 0.91 and 0.98 on the
  schematic.

The v2t_carry_step row was first unmet, because on the extracted layout the code-31 stop came
50.40 ns (typical), 51.36 ns (slow) and 50.93 ns (fast) into its cycle, after the next clock edge,
against 42.71, 43.28 and 42.79 ns on the schematic (``v2t_bank`` bench, signoff run and schematic
runs, 8.8 um fixed ramp capacitors). In scratch copies of that typical run with groups of wiring
capacitance removed, the code-31 stop came at 42.72 ns with no wiring, 45.91 ns without the
detectors' inner-node wiring, 48.55 ns without the ramp wiring, 49.17 ns without the detector-input
wiring and 49.60 ns without the bottom-plate wiring. The detector's first stage and comparator run
at about 1 uA a branch, so 8 to 11 fF on yp, yn, za and z delays both pairs by several nanoseconds,
and the stop pair more, on the flatter ramp at V2. The detector inputs also carry the bottom plates
of the 7.6 um input capacitors, about 6 fF each, and the ramps 80 fF of wiring against the 10 fF
estimate of the top netlist. With the 6 um fixed capacitors of the note on the reach of the trim
bank the code-31 stop comes 47.72 ns (typical), 48.81 ns (slow) and 48.01 ns (fast) into its cycle
and the carry step is 1.21, 1.05 and 1.30 mean code steps (signoff/v2t.toml in ``.ci/run`` on a
clean clone of commit 9cc6321, extracted v2t), so the row is met, while the stop still comes later
than the 45 ns that the whole circuit allows.

With both blocks drawn in the whole circuit, as the top netlist instantiates them (code pins
static, each output through the next stage's switch to 200 fF), more than the code-31 stop fails.
Its code-16 window is longer than the schematic's, so the gain at code 16, held at the clock edge,
lies above the limits of function_typical and function_corners at tt, slow and fast, and the
production trim, which looks for 3.0, ends at the bottom codes. Function, gain_trimmed and the trim
fail with it.
The window is long and the stop late because the detector, at about 1 uA a branch, cannot carry
its wiring (the runs with groups of wiring removed above), and its speed already misses the
v2t_delay row. nastrel.toml therefore keeps the v2t schematic with its estimated wire loads until
the detector is redesigned, and the drawn v2t is judged by its own configuration.

Trimmed gain over mismatch
--------------------------

``make mismatch`` trims the whole circuit at typical, 1.8 V and 25 C on each of 20 fixed
mismatch seeds (signoff's samples 1 to 20) and measures that seed's code at -20 C, 25 C and 85 C,
three cycles a point (the ``gain`` bench with ``GAIN_TEMPERATURES``, schematic, 21 runs in 26
minutes on four cores). Nineteen seeds stay inside the 2.88 to 3.12 of gain_trimmed at all
three temperatures. Seed 3 reaches 3.130 at 85 C and misses. The codes range from 9 to 26 (sigma
4.5 codes), and the spread over temperature from 0.41% to 4.89% of 3.0.

.. list-table::
   :header-rows: 1

   * - Seeds
     - Codes
     - Gain at -20 C
     - Gain at 25 C
     - Gain at 85 C
   * - 1 to 20
     - 9 to 26
     - 2.897 to 3.032
     - 2.980 to 3.038
     - 2.951 to 3.130

The misses come from the start pair, not from the trim bank. On seed 1 the search read 2.980 at
code 15 and 3.069 at code 16, a step of four mean codes, and fresh runs at codes 14, 15 and 16
(scratch copies of the seed's deck with the amplify edges measured) showed the stop moving by
0.21 and 0.23 ns a code while the start moved by +0.08 ns and then -0.62 ns. On seed 3 at 85 C
the start in the -35 mV cycle came 0.1 to 1.2 ns later than in the +35 mV cycle of the same run
at codes 16 to 18, so the window and the gain change from cycle to cycle. The bank's own
mismatch is too small for either: with the kit's 2.8% um over the root of the area, one 1.9 um
unit has 1.5%, and the step at the major carry has a sigma of about 0.2 of a code. This is the
start pair's recovery from its threshold kick (see the optimum-time note above), which mismatch
moves closer to the release. It waits for the same faster, regenerative detector.

With the drawn core (its extraction with the junction models, the v2t still schematic, a 0.5 ns
step bound) the same target gave codes 19 to 31 (26 without mismatch), because the drains'
wiring lowers the core's gain at a given window by about 5%. Nineteen seeds stay inside the row
with spreads of 0.26% to 4.19%. Seed 14 needs more than code 31 and reaches only 2.871 at 25 C
and 2.809 at 85 C, and five seeds end at code 31, so the trim range has no room left at the top
(21 runs in 31 minutes on four cores beside other simulations). Moving the range down by a
larger fixed ramp capacitor would make the code-31 stop later, which already misses at the fast
corner with 1.7 V, so the core's drain wiring is the first thing to win back.

.. list-table::
   :header-rows: 1

   * - Core
     - Codes
     - Gain at -20 C
     - Gain at 25 C
     - Gain at 85 C
     - Seeds outside
   * - schematic
     - 9 to 26
     - 2.897 to 3.032
     - 2.980 to 3.038
     - 2.951 to 3.130
     - seed 3 (3.130 at 85 C)
   * - extracted
     - 19 to 31
     - 2.920 to 3.027
     - 2.871 to 3.008
     - 2.809 to 3.083
     - seed 14 (2.871 at 25 C, 2.809 at 85 C, code 31)
   * - extracted, retuned
     - 11 to 25
     - 2.889 to 3.068
     - 2.976 to 3.018
     - 2.904 to 3.193
     - seeds 3, 5, 12 and 15 (3.128, 3.126, 3.121 and 3.193 at 85 C)

With the retuned core of the note on the reach of the trim bank (commit 77a7c85, extracted core),
the codes are 11 to 25 and no seed reaches either end of the range (21 runs on four cores beside
other simulations). Sixteen seeds stay inside the row. Seeds 3, 5, 12 and 15 leave it at 85 C, with
spreads of 4.6% to 10.1%, and the widest spread grew from 4.9% to 10.1%, because at the core's
optimum time the gain follows a window error about twice as steeply as before. Seed 15 reads 2.889
at -20 C and 3.193 at 85 C. The production trim of the ``trim`` bench ends on codes 20, 16 and 18
for seeds 1 to 3, where this gain search picks 20, 17 and 20.

Reach of the trim bank
----------------------

The ``span`` bench runs the whole circuit at codes 0, 16 and 31 with the code pins static, two
settling cycles at zero and one held sample each at 0, +35, -35, +70 and -70 mV, and takes the
least-squares slope as the gain. On the circuit of commit 90e4abf it gave 2.436, 2.818 and 3.066
at typical, so code 0 reached -13.6% and code 31 +8.8% of the code-16 gain, where the bank must
span 16% either way (``signoff sim`` of the ``span`` bench at typical on commit c0e1812, whose
circuit is that of 90e4abf, extracted core, v2t schematic). The
windows were 5.41, 7.92 and 10.46 ns.

With the core's window forced from a bench source through kit inverters (scratch copy of the
whole circuit on 90e4abf, extracted core, typical, code 16), the held gain was 1.84 at 3 ns, 2.36 at 5 ns, 2.70 at 7 ns,
2.94 at 9 ns, 3.11 at 11 ns and 3.23 at 13 ns. These follow the CDL law A = 2 A_opt W / (t + W)
within 0.5%, with A_opt = 2.09 and t = 3.8 ns (2.32 and 4.9 ns at slow, 1.98 and 3.9 ns at
fast). With the loads of the drawn outputs the core's optimum gain was therefore 2.1, and the
window reached a gain of 3.0 only at about twice the core's optimum time, where the gain's
logarithmic slope against the window is 1/(1 + W/t), about 0.33 instead of 0.5 at the optimum.
The fixed part of the window (the fixed ramp capacitors, the detector inputs and the stop pair's
extra delay) was worth about 34 codes, so the bank moved the window only from 0.68 to 1.32 times
its code-16 length. Both together gave the -14% and +9%.

Three changes mend it. The degeneration capacitors are 1.65 times larger (20.68 um, drawn as
units of 10.34 um), which brings the optimum gain near 3.0 on the loaded outputs. The input pairs
are 0.7 times as wide (21 um and 42 um, fingers of 5.25 um), which lowers the core's current and,
with the larger capacitors, lengthens its optimum time by about 2.3 times onto the window. The
replica keeps its devices and its current, so the window does not move with the core, unlike the
earlier retune through vbn (see the optimum-time note). The fixed ramp capacitors are 6 um
instead of 8.8 um, so the code-16 window falls from 7.9 ns to 6.3 ns at typical and the bank moves
it from 0.62 to 1.38 times that length. The sizes came from scratch runs on the extracted netlist
with the devices' sizes edited, which gave the following spans at code 31.

.. list-table::
   :header-rows: 1

   * - Fixed capacitor, degeneration area, pair width
     - Code 31 at typical
     - At slow
     - At fast
   * - 7 um, 1.46, 0.79
     - +14.9%
     - +17.9%
     - +13.3%
   * - 7 um, 1.62, 0.65
     - +17.0%
     - +20.3%
     - +15.1%
   * - 6 um, 1.60, 0.70
     - +17.9%
     - +21.4%
     - +16.0%

With the layout redrawn and extracted, the ``span`` bench gives the figures below (``.ci/run`` on
a clean clone of commit 9cc6321, extracted core, v2t schematic with its estimated wire loads).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at codes 0, 16 and 31
     - Code 0 against 16
     - Code 31 against 16
     - Windows (ns)
   * - typical
     - 2.248, 3.008, 3.556
     - -25.3%
     - +18.2%
     - 3.88, 6.29, 8.69
   * - slow
     - 2.029, 2.902, 3.530
     - -30.1%
     - +21.6%
     - 3.63, 6.06, 8.55
   * - fast
     - 2.313, 2.996, 3.486
     - -22.8%
     - +16.3%
     - 4.35, 6.82, 9.35

Each corner's gain search at 1.8 V and 25 C now ends on code 16, and at typical the search read
2.966, 3.008 and 3.047 at codes 15, 16 and 17, about 1.4% of gain a code (``gain`` bench in the
same run). In that run the latest stop is 43.01 ns (fast, 1.7 V), THD is -68.2 dBc at typical and
-72.7 dBc at fast, gain_trimmed spans 2.920 to 3.063 over its 27 points, cdl_core_gain is 3.31 to
3.35, the supply current 103.3 uA and the offset sigma 2.00 mV, up from 1.69 mV with the narrower
pairs. Linearity is met at fast and at slow with 1.9 V (-0.10% to -0.06%) and missed at slow with
1.7 V (-0.46%), where it was +0.11% before and 1.9 V missed instead (-0.58%).

Three rows that were already missed came out worse. At the optimum the gain follows the window
with a logarithmic slope of about 0.5 instead of 0.33, on a window 20% shorter, so each
picosecond of stop shift costs about twice the gain error it did, while the stop shift for a
50 mV supply step hardly changed (127 to 196 ps against 128 to 213 ps). The supply-step error is
1.38 to 2.05 mV (0.70 to 1.01 mV before), the ripple error 1.84 to 3.14 mV (1.28 to 2.55 mV) and
the noise estimate 258 to 402 uV (198 to 305 uV), whose V2T term grows the same way.

THD at slow fell from -53.83 dBc to -49.98 dBc, with the second and fifth harmonics at -53.6 and
-53.1 dBc (the deck of an earlier run of the same circuit repeated in a scratch folder with its
waveforms kept, code 16). With the window forced (scratch copy, extracted core, code 16) and 100 ohm in place of
the next stage's switch, the held-gain linearity (70 mV against 35 mV) crosses zero near 9 ns at
typical, 8.7 ns at slow and 6.5 ns at fast. Typical stays within 0.2% from 4 ns to 8 ns, but slow
is +0.62% at 6 ns, because the CDL law bends more as the thermal voltage falls. With the real
switch the linearity at slow is -0.80% at 4 ns, -0.19% at 6 ns, +0.97% at 8 ns and +1.67% at
10 ns, so the switch compresses at short windows and expands at long ones, where it leaves the
output ahead of its capacitor (a regular pfet nearly off near 1 V, an lvt nfet with 0.7 V of gate
drive). With ideal amplify switches the slow figures are +1.8% to +2.1%, so the amplify switches
are not the cause.

Held-output sweeps at slow over nine levels up to 70 mV (scratch copies, extracted core unless named, code 16)
separate the terms. The even part of the output at 70 mV is 0.85 mV with the real switch and 0.23 mV with
100 ohm in its place, and on the schematic core, whose halves are identical, it is -0.34 mV with
the real switch and 0.00 mV without it, so the second harmonic comes from the next stage's switch
acting on the two outputs. A THD estimate from a fifth-order fit of the sweep gives -49.6 dBc
against the -49.98 dBc of the ``thd`` bench, and -67.7 dBc at typical against -68.2 dBc. The odd
part is a balance: the held-gain linearity at slow with 1.7 V is -0.02% with a 92.3 um2 well on
each pmos source, -0.46% with the drawn 68.5 um2 and -0.99% with none, and in the sweep half or
one and a half times the area of the common-mode compensation capacitors gives -1.4% or +1.7%
with THD estimates of -45 dBc. A trial with 0.88 times this degeneration, 1.11 times these pairs
and 5 um fixed ramp capacitors put the window at slow at 5.65 ns and gave -0.80% and -48.1 dBc.
None of these reaches the -55 dBc of the row, so the slow THD waits on the next stage's switch at
the held common mode, which sits above vcm on the drawn core, and on a window that sits nearer the
core's optimum at the cold corner.

Production trim one code high
-----------------------------

``make trim_seeds`` runs the production trim at typical on signoff's mismatch samples 1 to 12 and
reads the gain at the stored code and at one code either side (the ``trim`` bench with
``TRIM_NEIGHBOURS``, extracted core, 12 runs in about 9 minutes on four cores). With the FSM of
commit 76fd6d7, which stored the code nearest the mean of its two searches, sample 8 ended at code
21 with a gain of 3.061 against the 3.045 of trim_gain, nine samples stored the code above the one
whose gain lies nearest 3.0, and the trimmed gains averaged 3.027.

Scratch copies of these twelve trims, and of one without mismatch, recorded the held output, the
code and cmp (extracted core, as every run of this note). With search ends a and b in half codes, the mean of the two crossings is (a + b + 1)/4
codes, and it lay 0.03 to 1.28 codes (0.46 on average) above the code at which the residue gain
crosses 3.0. Four errors add up there, all of the same sign:

* The trim reads the gain low. At code 16 without mismatch the held outputs for +60 and -60 mV
  averaged 179.59 mV in magnitude through the calibration path in trim mode and 179.99 mV through
  the residue path in normal operation, 0.22% apart, because vcm sat 4 to 8 mV lower in trim mode
  for most of the cycle before the window and the window came 30 ps shorter. With an ideal source
  in place of vcm for every block the two agreed within 0.05% and the stops within 5 ps, and with
  one on the comparator's vcm pin alone they still differed by 0.19%. The comparator's plates also
  pull the held outputs' common mode toward the target's before the output reset returns it to
  vcm, which is the likely path of the rest, though it was not isolated. Over the 12 samples the
  mean of the two searches' crossings of 180 mV lay -0.01 to +0.36 code above the residue path's
  crossing of 3.0.
* The comparator tripped at held outputs of 179.8 to 180.6 mV in magnitude (the mean over both
  searches, bracketed by their decisions), 0.3 mV above the target on average, which moves both
  searches up by about 0.17 code.
* The gain step shrinks from about 0.042 a code at code 12 to 0.035 at code 21 (the gains one
  code either side of the 12 stored codes), by 1/50 of itself a code, and the held outputs in
  the searches shrink by about 1/75 a code. Offsets move the two searches D codes apart, up to
  20.5 at sample 8, whose comparator tripped 10 mV from the target, and on a gain curve whose
  step shrinks by k of itself a code their mean lies about k D squared over 8 codes above the
  crossing of 3.0.
* The FSM rounded a mean that fell halfway between two codes up, 0.125 code on average.

Without mismatch the trim stored code 17 at tt and fast and 16 at slow, while code 16 gives the
gain nearest 3.0 at all three (2.996, 2.985 and 2.988 at 1.8 V and 25 C against 3.038, 3.029 and
3.025 at code 17, held runs in scratch copies of the ``gain`` bench).

The FSM now takes the bend term off the mean with k = 1/64, which is (a - b) squared over 2048
codes with a and b in half codes, and keeps the code at or below the result rather than the
nearest, which takes half a code off the 0.3 to 0.5 code that the other three errors add. The 1/64
and the half code come from the runs on samples 1 to 12 above. The low reading of the trim stays in
the circuit, since it needs the held outputs' common mode at vcm or a stiffer vcm.

With this FSM ``make trim_seeds`` ends inside 2.955 to 3.045 on all 12 samples, at 2.977 to 3.002
with a mean of 2.990, and stores the code nearest 3.0 on 11 of them (sample 10 stores 16, 2.977,
where 17 gives 3.015). On signoff's second draw of samples (``--seed 2``, samples 20001 to
20012), which played no part in choosing the 1/64 and the half code, all 12 end inside, at 2.970
to 3.017 with a mean of 2.995, and nine store the nearest code (two store the code below it and
one the code above). Without mismatch the trim stores code 16 at tt, slow and fast, and
gain_trimmed gives 2.944 to 3.047 (tt), 2.913 to 3.055 (slow) and 2.970 to 3.045 (fast) over the
nine points (``signoff sim`` of the ``gain`` bench, one run a corner, extracted core), against
2.984 to 3.087, 2.913 to 3.055 and 2.998 to 3.079 with the old FSM. ``.ci/run`` on a clean clone
of commit 0f1f95f gave the same gain_trimmed figures, and trim_gain 2.983, 3.001 and 2.996 at codes
12, 16 and 15 on samples 1 to 3.

Crossings of the ranges
-----------------------

``make crossings`` runs the shortest bench of each block (``sampler``, ``strongarm``, ``v2t``
with the replica, ``held`` for the core in the whole circuit, ``stop_time`` for phase_gen and the
V2T at code 31, ``power`` for the bias) at four corners of bench/crossings.toml: slow (ss, 1.7 V,
-20 C, high passives), ff at 1.7 V and 85 C with low passives, ss at 1.7 V and -20 C with low
passives, and ff at 1.9 V and 85 C with high passives (schematic, one run a bench and corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - ff, 1.7 V, 85 C, low
     - ss, 1.7 V, -20 C, low
     - ff, 1.9 V, 85 C, high
   * - linearity (%)
     - -1.62
     - -1.23
     - -0.91
     - -0.39
   * - memory (uV)
     - 0.7
     - 0.4
     - 0.0
     - 0.3
   * - stop at code 31 (ns)
     - 44.68
     - 45.59
     - 43.27
     - 45.57
   * - V2T delay, worst (ns)
     - 4.66
     - 4.67
     - 5.05
     - 4.32
   * - V2T delay difference, worst (ns)
     - 2.05
     - 2.44
     - 2.50
     - 2.09
   * - sampler tracking (time constants)
     - 12.1
     - 16.7
     - 15.1
     - 14.7
   * - comparator wrong decisions
     - 0
     - 0
     - 1
     - 0
   * - supply current (uA)
     - 91.6
     - 110.5
     - 90.3
     - 127.5

Three cases are new. The latest stop comes 0.6 ns after the 45 ns allowed with ff devices at
85 C and 1.7 V, with either set of passives, while the fast corner at 1.9 V gives 43.59 ns. The
stop_latest row is therefore judged at 1.7 V and 1.9 V of both its corners, and the linearity and
memory rows with it, since linearity is also worse at 1.7 V (-1.23% against -0.29% at 1.9 V).
With ss devices and low passives the comparator bench decided one period of the smallest input
wrongly, so no resolution time was measured. The sampler, the memory and the V2T's figures keep
the values of the corners. The supply current reaches 126.1 uA at the fast corner itself (a
separate ``power`` run) and 127.5 uA with high passives, over the 120 uA that the specification
sets at typical only.

With the retuned core and the 6 um fixed ramp capacitors (``make crossings`` on commit 77a7c85,
extracted core, other blocks schematic), the figures are the following. Linearity and the latest
stop are given at 1.7 V and 1.9 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - ff, 1.7 V, 85 C, low
     - ss, 1.7 V, -20 C, low
     - ff, 1.9 V, 85 C, high
   * - linearity (%)
     - -0.46, -0.06
     - -0.07, -0.10
     - -0.80, -0.12
     - +0.00, -0.08
   * - memory (uV)
     - 13.6
     - 14.1
     - 5.0
     - 15.5
   * - stop at code 31 (ns)
     - 42.66, 40.69
     - 43.01, 41.26
     - 41.33, 39.52
     - 44.87, 43.11
   * - V2T delay, worst (ns)
     - 4.26
     - 4.05
     - 4.55
     - 3.85
   * - V2T delay difference, worst (ns)
     - 1.69
     - 1.91
     - 2.07
     - 1.67
   * - sampler tracking (time constants)
     - 11.5
     - 15.5
     - 14.1
     - 13.9
   * - comparator wrong decisions
     - 6
     - 0
     - 4
     - 2
   * - supply current (uA)
     - 91.3
     - 109.9
     - 90.2
     - 126.7

The latest stop now falls inside 45 ns at every crossing, with 0.13 ns to spare at ff, 1.7 V,
85 C and high passives. Linearity misses at 1.7 V with ss devices at -20 C, by -0.46% with high
passives (the slow corner, see the note on the reach of the trim bank) and by -0.80% with low
passives, which is listed in signoff/pending. The comparator figures come from its bench with
real drivers (see the comparator note).

Rows still missed
-----------------

Attempt 1 is the first complete circuit, run whole by ``signoff run`` on the schematic. Attempt 2
adds the common-mode compensation and the 1.45 times higher bias current, also run whole by
``signoff run`` on the schematic. Attempt 3 is the second design (the replica at half the core's
width, two detector pairs, the lvt switches and tubs of core and sampler, the split vcm), run
whole by ``signoff run`` on the schematic. Its run had other simulations beside it, so its run
times are not the CI figures. The circuit of attempt 2 was also run whole once more with changed
benches (quiet ripple samples on a flat supply, trtol=1 with a 1 ns step bound, the comparator
strobe delay gated), which is no new attempt because its core, replica and detector were
unchanged. It gave 2.845 to 3.075 for gain_trimmed, -36.4 dBc for THD at slow, 2.51 to 2.84 mV
for the ripple and 3.37 to 4.45 mV of trip drift.

.. list-table::
   :header-rows: 1

   * - Row
     - Attempt 1
     - Attempt 2
     - Attempt 3
     - Cause as far as it is known
   * - gain_trimmed
     - 2.814 at slow, 1.7 V, -20 C; the other 26 points 2.912 to 3.079
     - 2.812 at typical, 1.7 V, -20 C and 2.840 at slow, 1.8 V, -20 C; the other 25 points
       2.911 to 3.035
     - met, 2.966 to 3.094 over the 27 points
     - the amplify switches' dead zone and the old stop detector (attempts 1 and 2)
   * - thd
     - -32.1 dBc at slow; -60.5 dBc or better at typical and fast
     - -36.5 dBc at slow; -62.0 dBc at best
     - -45.2 dBc at slow; -62.2 dBc at best
     - the core reaches a gain of 3.0 only well past its optimum time, and compresses at slow
       (linearity -1.62%); the retune of the degeneration capacitors waits for a faster detector
   * - ripple_error
     - 2.44 to 3.10 mV at slow and fast
     - 2.54 to 3.02 mV
     - 1.81 to 4.68 mV in three runs (the fourth did not finish in CI)
     - supply memory in the bias levels and the V2T's share of the supply step (stop moves by
       188 to 193 ps for a 50 mV step)
   * - v2t_trip_drift
     - 4.1 to 5.5 mV from -20 C to 85 C
     - 3.4 to 4.5 mV
     - -16.0 to -18.5 mV, now each pair's trip above the ramp at the release
     - the detector delay times the ramp's slope, which both change with temperature
   * - linearity
     -
     -
     - -1.62% at slow; met at fast (-0.29%)
     - the core runs past its optimum time
   * - supply_step_error
     -
     -
     - 0.98 to 2.02 mV
     - the core's floating network still follows 8% to 10% of a step, and the window moves
   * - supply_step_stop
     -
     -
     - 188 to 193 ps
     - mostly the V2T (see the supply-step note)
   * - v2t_delay, v2t_delay_difference
     -
     -
     - 4.48 to 4.67 ns; 2.05 to 2.44 ns
     - the comparator stage follows its input slowly, and the stop pair sees a slower ramp

The same design with the drawn core in the whole circuit (``.ci/run`` on a clean clone of commit
866f95e, extracted core, other blocks schematic, 0.5 ns step bound) is no new attempt on these
rows, because no circuit changed. It gave -53.83 dBc for THD at slow (-57.44 at typical, -60.88
at fast), 1.28 to 2.55 mV for the ripple, -0.58% and -0.33% of linearity at 1.9 V with +0.11% and
-0.16% at 1.7 V, 0.70 to 1.01 mV and 128 to 213 ps for the supply step, and 2.939 to 3.058 for
gain_trimmed. It also missed three rows that the schematic core met: trim_gain (2.851 to 2.950,
see the trim note), and sampler_track_taus and sampler_settle at slow (see the sampler note).

Attempt 4 is the retune of the core and the fixed ramp capacitors in the note on the reach of the
trim bank, run whole by ``.ci/run`` on a clean clone of commit 9cc6321 (extracted core, other
blocks schematic). The latest stop is met there, and THD is met at typical and fast. The rows
still missed gave -49.98 dBc for THD at slow, -0.46% of linearity at slow with 1.7 V, 1.84 to
3.14 mV for the ripple, 1.38 to 2.05 mV and 127 to 196 ps for the supply step, -18.6 to -20.8 mV
of trip drift, detector delays of 4.03 to 4.26 ns and a delay difference of 1.69 to 1.91 ns. With
the core at its optimum time the gain follows the window about twice as steeply, so the ripple and
supply-step errors now rest on the detector's stop shift, and THD and linearity at slow on the
next stage's switch and on how closely the window follows the core's optimum at the cold corner.

The comparator's strobe at the rising clock (the note on the production trim two codes low) is no
new attempt on these rows. In ``.ci/run`` on a clean clone of commit f21c5b1 they gave -49.90 dBc
for THD at slow (-69.07 at typical, -74.94 at fast), -0.48% of linearity at slow with 1.7 V, 1.87
to 3.15 mV for the ripple, 1.38 to 2.03 mV and 133 to 192 ps for the supply step, and the same
V2T and sampler figures as before.
