Design notes
============

Design failures met while building the first whole circuit, each with its cause and fix. Figures
are from the schematic at the typical corner, in runs of the named bench while the circuit was
being built, unless a note says otherwise.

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
schematic).

Quiet ripple samples on a moving supply
---------------------------------------

The ripple source was a PWL that started at (0, 0) and reached its first level of -25 mV at 250 ns,
so ngspice ramped the supply through the four quiet samples, and the fourth followed the first edge.
In the 17-cycle copy (schematic) the fourth quiet sample came out 4 mV above the first three at the
output. The supply is now held flat until 5 ns after the fifth rising edge, after the fourth quiet
sample has been taken, and steps by half the ripple to its first level there.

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

Rows still missed
-----------------

Attempt 1 is the first complete circuit, run whole by ``signoff run`` on the schematic. Attempt 2
adds the common-mode compensation and the 1.45 times higher bias current, also run whole by
``signoff run`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Attempt 1
     - Attempt 2
     - Cause as far as it is known
   * - gain_trimmed
     - 2.814 at slow, 1.7 V, -20 C; the other 26 points 2.912 to 3.079
     - 2.812 at typical, 1.7 V, -20 C and 2.840 at slow, 1.8 V, -20 C; the other 25 points
       2.911 to 3.035
     - the stop detector's delay on its slow ramp drifts with temperature, and at -20 C the gain
       moves with the supply by up to 6%
   * - thd
     - -32.1 dBc at slow; -60.5 dBc or better at typical and fast
     - -36.5 dBc at slow; -62.0 dBc at best
     - at slow, 1.7 V, -20 C the whole circuit stops before its optimum time and expands (a
       70 mV input gains 3.0% more than a 35 mV one at code 16, against 9% at attempt 1)
   * - ripple_error
     - 2.44 to 3.10 mV at slow and fast
     - 2.54 to 3.02 mV
     - not analysed yet
   * - v2t_trip_drift
     - 4.1 to 5.5 mV from -20 C to 85 C
     - 3.4 to 4.5 mV
     - the starved first stage recovers slowly from the threshold kick, and the delay scales
       with absolute temperature; a second auto-zeroed stage is the planned fix

The circuit of attempt 2 was run whole once more with the benches changed as described above
(quiet ripple samples on a flat supply, trtol=1 with a 1 ns step bound, the comparator strobe
delay gated). This is no new attempt on these rows, because the core, replica and detector are
unchanged. gain_trimmed gave 2.845 at typical, 1.7 V, -20 C and 2.847 at slow, 1.8 V, -20 C, the
other 25 points 2.924 to 3.075. THD gave -36.4 dBc at slow, -60.4 dBc at typical and -63.2 dBc at
fast. ripple_error gave 2.51 to 2.84 mV and the trip drift 3.37 to 4.45 mV (the signoff run in
the CI duration note, schematic).
