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
of the whole circuit took 12 s. With 0.1 ns the gain moved by 0.15% and a cycle takes about 5 s,
with 0.25 ns it moved by 0.3% and with 0.5 ns by 2.7%. All whole-circuit benches use 0.1 ns.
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

Simulation time
---------------

A 50 ns cycle of the whole circuit takes about 6 s of one core at a 0.1 ns largest step (the
``function`` bench's four cycles take 27 s with the model load), and 8 to 11 s in the trim bench,
where ngspice tightens the truncation error once the logic bridges are in the deck.

CI duration
-----------

On 8 cores the whole of ``.ci/run`` takes about 28 minutes, of which ``signoff run`` spends 1434 s
in its spec check (attempt 2, schematic). The longest single runs
are a ripple run (11.7 minutes), a THD run (9.5 minutes) and a trim run (7.2 minutes), all under
full load and all over the plan's 6-minute budget a run. The 27 trimmed-gain runs, each with its
own search, take about 3.3 minutes each.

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
