# nastrel

nastrel is a hard macro for the pipelined-SAR ADC of a column-parallel image sensor on SKY130
(sky130A). It is a PVT-stabilized open-loop dynamic residue amplifier with a gain of 3.0, placed
between two SAR stages in every column. The residue is sampled on capacitors, amplified by a
capacitively degenerated (CDL) core and held through the next stage's sampling switch on its
200 fF capacitor DAC. A replica of the core amplifies a small step taken from the sampled supply
into two ramps, and a voltage-to-time converter (V2T) with two identical detector pairs starts
the core when the ramp difference crosses one threshold and stops it at a second one. Step and
thresholds are fractions of the sampled supply and replica and core follow the same CDL law, so
the window tracks the core's optimum time, and one production trim of the replica's load sets
the gain to 3.0.

```
            clk   pd                 trim_start trim_ovr trim_in[4:0]
             |     |                        |       |       |
         +---v-----v----+             +-----v-------v-------v------+
 start,  |  phase_gen   |             |  trim FSM (SystemVerilog)  |--> trim_code[4:0], trim_done
 stop -->+--+---+---+---+             +--^-----------+------+------+
 (v2t)      |   |   |  phases            | cmp       |code  |cal_en, cal_neg
 in_p/n  +--v---v-+ |  +-----------+  +--+--------+  |      |
 cal_p/n>| sampler|-+->| cdl_core  |->| strongarm |<-+------+---- tgt_p/n (3 Vcal)
         +--------+ |  +-----+-----+  +-----------+  |
                    |        +--> out_p/n (200 fF CDAC per side)
 iref -->+------+   |  +-----------+  +-----------+  |
         | bias |---+->| replica   |->|   v2t     |<-+ code[4:0], half
         +------+ vbn  +-----------+  +-----+-----+
                  vbp   v_s step  ramps     +--> start, stop (to phase_gen)
```

## Pins

The analog part is the subcircuit `nastrel` in spice/nastrel.spice. The trim FSM (rtl/trim_fsm.sv)
is synthesised logic beside it and drives the code and calibration pins.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| clk | in | 20 MHz sample clock, high phase first; reset and tracking in the high phase |
| iref | in | 10 uA reference current into the pin |
| in_p, in_n | in | residue, about 0.9 V common mode, up to 140 mVpp differential |
| cal_p, cal_n | in | calibration step Vcal (60 mV differential), sampled in the trim |
| tgt_p, tgt_n | in | target 3 Vcal, subtracted in the comparator |
| out_p, out_n | out | held residue times 3.0 into the next stage's sampling switch (a transmission gate of nfet_01v8_lvt 4/0.15 and pfet_01v8 8/0.15, closed from 10 ns after the rising clock edge until 1 ns after the next one) and its 200 fF capacitor DAC per side; every whole-circuit gain figure and the trim range below are taken with this load, and the gain at a given code depends on it (a bare 200 fF raises it, a larger switch lowers it); the next stage must open its sampling switch within 1 ns of the rising clock edge, and the output reset starts 2 ns after it |
| pd | in | power-down, holds the reset state with the bias off; after pd falls the held output is not valid for many clock cycles, while vbn recharges from iref and then vbp comes down |
| c0 to c4, ch | in | trim code (code 16 nominal, about 1.4% of gain a code around it; codes 0 and 31 give -25% and +18% of the code-16 gain at typical, `span` and `gain` benches in the CI run below, extracted core) and the half-code capacitor used by the searches |
| cal_en, cal_neg | in | trim mode, and the crossed second search |
| cmp | out | comparator decision in the trim, strobed at each rising clock edge on the output held up to that edge; it crossed half the supply 1.4 to 2.2 ns after the edge in the production trims at typical, 1.8 V and 25 C (scratch copies of the `trim` bench's runs with cmp recorded, extracted core, samples 1 to 12 and no mismatch), settles within 3.6 ns at every corner (strongarm_resolve, comparator bench, schematic), and holds until the next edge; the FSM reads it at the following rising edge, so a trial of three cycles is judged on its second (v2t schematic) |

The FSM's own pins are clk, rst_n, pd, trim_start, trim_ovr, trim_in[4:0], cmp, trim_code[4:0] and
trim_done. `make trim` runs the production trim, which takes 37 clocks. Each search ends on the half
code below its crossing, and the FSM stores the code at or below the mean of the two crossings,
less a term for the bend of the gain over the codes, because the trim reads the gain about 0.4%
low (doc/design_notes.rst, production trim one code high).

## Contents

| path | contents |
|---|---|
| spice/ | one hand-written subcircuit a block (sampler, cdl_core, replica, v2t, strongarm, phase_gen, bias) and the top netlist nastrel.spice with estimated wire loads |
| rtl/ | the trim FSM (trim_fsm.sv), its d_cosim wrapper (trim_cosim.sv) and its build (build.mk) |
| bench/ | ngspice decks and Tcl command benches, one a figure of the specification, on the whole-circuit harness (harness.spice, controls.spice) |
| tcl/measure.tcl | measurement code of the benches: figures, trim search, held gain, THD, peak error |
| tests/ | tcltest tests of the measurement code, the FSM's Icarus bench and the d_cosim smoke test, with planted faults in tests/faults |
| layout/ | Magic Tcl scripts of the drawn blocks from the kit's device generators (cdl_core.tcl), the netlist step that puts the kit's junction models back into the core's extraction (extract.tcl with lvs.toml), and the layout pictures (picture.tcl) |
| signoff/ | the signoff configurations (nastrel.toml for the whole macro, cdl_core.toml for the drawn core), the locked limits and the pending list |
| doc/ | design review, design notes, waveform and layout pictures |

## Use

| command | what it does |
|---|---|
| `make` | builds the FSM's cosimulation library and runs the whole circuit at typical, printing its gain and held outputs |
| `make test` | runs every test; the last line is `N passed, N failed` |
| `make trim` | runs the production trim at typical and prints the code and the clocks it took |
| `make layout` | draws the layouts into build/layout and writes the core's simulated netlist |
| `make pictures` | writes doc/CELL.png of each drawn block (needs `$PYTHON_EXE` with the klayout module) |
| `make trim_seeds` | runs the production trim at typical on 12 fixed mismatch seeds and prints each seed's gain at the stored code and one code either side; a gain outside trim_gain's 2.955 to 3.045 ends it with an error |
| `make mismatch` | trims on 20 fixed mismatch seeds at typical and prints each seed's gain at -20 C, 25 C and 85 C |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges (bench/crossings.toml) |
| `make signoff` | runs `signoff run signoff/nastrel.toml` |

The project needs ngspice 45 (with d_cosim), Verilator, Icarus Verilog, tclsh 8.6 with tcltest,
Magic, netgen and KLayout, the sky130A PDK under `$PDK_ROOT`, and the `signoff` command, the project's sign-off tool. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in signoff/pending.

## Results

Figures from `signoff run signoff/nastrel.toml` in `.ci/run` on a clean clone of commit 0f1f95f
on 8 cores, which ended SIGNOFF OPEN for nastrel and cdl_core and SIGNOFF PASS for v2t in 12.8
minutes. cdl_core is simulated from its drawn layout (Magic's extraction with the kit's junction
models put back, layout/extract.tcl), every other block from its schematic. The drawn v2t passes
DRC and LVS and its block row but is judged on its own in signoff/v2t.toml, because its
extraction fails in the whole circuit (see below). The specification's limits are in
signoff/nastrel.limits.toml.

| row | limit | result | corners | source |
|---|---|---|---|---|
| function_typical | 2.76 to 3.24 | 2.997 at code 16 | tt | extracted core, `function` |
| function_corners | 2.52 to 3.48 | 2.913 to 2.997 at code 16 | tt, slow, fast | extracted core, `function` |
| gain_trimmed | 2.88 to 3.12 | 2.913 to 3.055, with the code that the production trim stores: 16 (tt, slow and fast) | one production trim a corner at 1.8 V and 25 C, 9 supply and temperature points | extracted core with the FSM cosimulated, `gain` |
| thd | at most -55 dBc | -69.1 dBc at tt, -74.9 dBc at fast, -49.9 dBc at slow (missed) | tt, slow, fast | extracted core, `thd` |
| ripple_error | at most 1 mV | 1.87 to 3.15 mV (missed) | slow, fast, 2 seeds | extracted core, `ripple` |
| offset_sigma | at most 6 mV | 1.63 mV | tt, 20 seeds | extracted core, `offset` |
| trim_clocks | at most 48 | 37 | tt, 3 seeds | extracted core with the FSM cosimulated, `trim` |
| trim_gain | 2.955 to 3.045 | 2.983 to 3.001 (codes 12, 16 and 15); `make trim_seeds` 2.977 to 3.002 on seeds 1 to 12 | tt, 3 seeds | extracted core with the FSM cosimulated, `trim` |
| supply_current | at most 120 uA | 102.8 uA | tt | extracted core, `power` |
| trim_span_down | at most -16% | -22.9% to -30.5% (code 0 against code 16) | tt, slow, fast | extracted core, `span` |
| trim_span_up | at least 15% | +16.3% to +21.5% (code 31 against code 16) | tt, slow, fast | extracted core, `span` |
| noise (stretch) | at most 200 uV rms | 260 to 404 uV rms, an estimate from every sampled kT/C, the core's channel noise and the V2T's gain noise | tt, slow, fast | extracted core, `noise` |
| model_gain, model_thd, logic_bench, logic_reset, flow_* | | not built yet | | |

The project's own rows are in signoff/nastrel.toml. Memory (14 uV at most), the latest stop
(43.0 ns at most), the sampler's pedestal and gain rows and the comparator's resolution time (3.6
ns at most), idle current and input fraction are met, and linearity is met at fast and at slow
with 1.9 V. Missed are linearity at slow with 1.7 V (-0.48%), the supply step (1.38 to 2.03 mV and
133 to 192 ps), the V2T rows
(delays of 4.0 to 4.3 ns, a stop-start difference of 1.7 to 1.9 ns, a trip drift of -18.6 to
-20.8 mV), the sampler's tracking at slow with the drawn core as its load (11.5 time constants
against 12), and the comparator's decisions with real drivers (0 to 2 wrong of 12).

| drawn block | area | DRC | LVS | block row (extracted) | configuration |
|---|---|---|---|---|---|
| cdl_core | 198.4 um by 77.4 um | no errors | refused by signoff's match for the schematic's kit junction models (listed as a tool row); matched without them by layout/extract.tcl | cdl_core_gain 3.31 to 3.35 (limit 2.52 to 3.48) | signoff/cdl_core.toml, SIGNOFF OPEN |
| v2t | 160.8 um by 80.7 um | no errors | match | v2t_carry_step 1.05 to 1.30 (limit 0.5 to 1.5), with the code-31 stop 47.7 to 48.8 ns into its cycle; in the whole circuit its code-16 window is longer than the schematic's, so the gain at code 16 lies above the function rows' limits and the production trim ends at the bottom codes, so function, gain_trimmed and the trim fail with it | signoff/v2t.toml, SIGNOFF PASS |

Rows not met and parts not built are listed with their reasons in signoff/pending, and
doc/design_notes.rst records the design failures met so far, the attempts on each missed row,
the mismatch and crossings runs (`make mismatch`, `make crossings`) and the CI duration.
doc/function_tt.png shows the phases, the replica's ramps and the outputs of a `function` run
at typical (extracted core), written by doc/waveforms.tcl (which needs gnuplot), and
doc/cdl_core.png and doc/v2t.png show the layouts (`make pictures`).
