# Betwixt-sum

Betwixt-sum is one charge-domain compute-in-memory column in IHP SG13G2 for 0.9 to 1.1 V and 0 to
85 C. Sixteen weight cells each hold one bit in a 6T latch and switch the bottom plate of their own
MIM unit capacitor (24.6 fF) from VREF (0.5 V) to ground when weight and activation are both 1. The
charge lands on the feedback capacitor of a charge amplifier (17 units and one of 3.3 x 3.3 um, 442
fF with the 7.1 fF that the drawn array adds between SUM and FB, most of it the units' own enclosure
fringe, which each weight cell's unit carries as well), so the output rises from the base level
VBASE (0.25 V) by 28 mV for every such row. The step is the capacitor ratio times VREF; the loop's
finite gain and SUM's load take about 0.4% of it at tt, which the size of the fractional unit gives
back.

The read-out is a bulk-driven three-stage Miller OTA with a triode-MOS gm-boost load, after the
bulk-driven three-stage OTA of the Sakarya University Journal of Science 24(5), 2020 (sections 2 and
3). Its second stage is cascoded so that boost node A sits at the load's level at every supply, and
the reset switch has a half-size dummy. A 5-bit current-steering DAC in the boost load cancels the
read-out's offset. Its unit current comes from a bulk-driven replica of the input pair driven by a
resistor fraction of VREF - VBASE, so that one code is a fixed voltage at OUT from 0 to 85 C. The code
is found once at production test by a rounded binary search in SystemVerilog (`rtl/bx_ctrl.sv`) on a
preamplified StrongARM comparator, fused, and driven back on the TRIM pins. The column powers down
between bursts with its weights kept, and a one-shot boost brings the bias back after wake, within
about 700 ns at the slowest corner.

```
 ACT[15:0] WL[15:0] BL BLB        VREF                         VBASE
     |        |      |             |                             |
 +---v--------v------v-------------v---+ SUM +-------------------v-------------+
 | 16 x bx_weight_cell                 +----->  bx_readout                   +--> OUT (500 fF ADC)
 |  6T latch, NAND3 on VREF, Cu        |     |  bias, bulk-driven OTA, Cf,    |      |
 +-------------------^-----------------+     |  reset switch, PD clamp        |      |
                     | EVAL                  +------^-------------^-----------+      |
 +-------------------+----+  RST STROBE CLKD        | A/B         | VPB              |
 | bx_phase               +---------------+  +------+-------------+----+  +----------v------+
 +--^---------------------+               |  | bx_trim_dac (5 bit)     |  | bx_comparator   |
    | CLK PD TRIM_MODE                    |  +-----------^-------------+  | StrongARM + NOR |
    |                                     v              | code           +--------+--------+
    |                       +-------------+--------------+----+   CMP              |
    |                       | reset synchroniser (VDD)        |<-------------------+
    |                       | bx_ctrl behind its PD header    |
    |                       +---------------------------------+
    |                        TRIM[4:0] in, TRIM_CODE[4:0] and TRIM_DONE out
```

## Results

The read-out core (bias, OTA, Cf, reset switch and its dummy, PD clamp) is drawn from the kit's
KLayout PCells by `layout/bx_readout.py`. It has no DRC error in the kit's deck and matches its
schematic in LVS, and every bench of `signoff/betwixt.toml` simulates its extracted netlist. The weight
cells, DAC, comparator, phase generator and logic are simulated from their schematics, with junction
areas and estimated wire loads. The real-number model `model/bx_column_rnm.sv` takes its parameters
from block runs at tt and is compared with one transistor column. The trim logic has a self-checking
Icarus bench around the model, an Icarus reset test and a run through the kit's stock OpenROAD flow.
The [datasheet](doc/datasheet.md) gives the electrical characteristics, timing and the trim procedure.

![read-out layout](doc/layout_readout.png)

| row | limit | typical (tt) | worst corner | status |
|---|---|---|---|---|
| function_typ: whole column at tt, wrong results | 0 | 0 | | met |
| function: whole column at every corner | 0 | 0 | 0 at every corner | met |
| mac_error_typ: MAC error after trim, counts 0 to 16 | 0.25 step | 0.071 step | | met |
| mac_error: every corner | 0.4 step | 0.071 step | 0.098 step at ff | met |
| zero_error: trimmed zero-count error, 20 mismatch samples | 7 mV | worst 3.11 mV | | met |
| offset_pretrim: zero-count offset before trim (reported) | | sigma 12.1 mV | | reported |
| wake: PD release to OUT within 0.25 step at count 8, worse of the two releases | 1000 ns | 544 ns | 690 ns at ss | met |
| wake_fast (stretch) | 400 ns | 544 ns | 690 ns at ss | missed |
| phase_margin: read-out loop, worse of reset and compute | 55 deg | 80.4 deg | 73.1 deg at sf | met |
| startup: ramp end to operating point | 2000 ns | 10.5 ns | 96.5 ns at ss | met |
| supply_current: active, 1.0 V | 120 uA | 60.6 uA | | met |
| pd_current: power-down at ff, 1.1 V, 85 C, VDD alone | 200 nA | | 160.8 nA at ff | met |
| model_error: model against transistors, counts 0 to 16 | 5 mV | 0.51 mV | | met (model) |
| noise: sampled output noise, .noise estimate (stretch) | 1000 uV | 1799 uV | 1844 uV at ss | missed |
| logic_bench: failed checks of the trim bench, 339 cases | 0 | 0 | | met (RTL and model) |
| logic_reset: unknown outputs after reset and after each release | 0 | 0 | | met (RTL) |
| flow_violations: routed trim logic, DRC and antenna | 0 | 0 | | met |
| setup_slack, hold_slack: slow and fast Liberty, 5% derate | 0 ns | | 4.36 ns, 0.18 ns | met |

Rows of the project, in the same run:

| row | limit | typical (tt) | worst corner | status |
|---|---|---|---|---|
| trim_repeat: the searches with every activation high and low give different codes | 0 | 0 | 0 at every corner | met |
| offset_untrimmed: zero count at mid code before trim, no mismatch (column bench) | 7 mV (aim 5) | 1.41 mV | 2.18 mV at fs | met |
| trim_handoff: DAC code other than TRIM_CODE after the hand-off, 20 samples | 0 | 0 | | met |
| comparator_decisions, read at the CLKD edge (tt, ss, ff) | 0 | 0 | 0 | met |
| comparator_ready: decision ready before CLKD (tt, ss, ff) | 5 ns | 10.5 ns | 8.3 ns at ff | met |
| comparator_kickback (stretch, tt, ss, ff) | 1 mV | 0.025 mV | 0.065 mV at ff | met |
| comparator_offset: sigma of 20 samples | 2.0 mV | 1.42 mV | | met |
| wake_code0, wake_code31: wake at the ends of the trim range | 1000 ns | 541, 548 ns | 688 ns at ss, 698 ns at fs | met |
| dac_lsb: DAC step at OUT (tt, ss, ff) | 2.9 to 3.5 mV | 3.23 mV | 3.13 mV at ss, 3.38 mV at ff | met |
| dac_dnl, dac_monotonic (tt, ss, ff) | 0.5 LSB, 0 | 0.034 LSB, 0 | 0.039 LSB at ff | met |
| dac_range_low, dac_range_high (tt, ss, ff) | 45 mV | 49.3, 50.8 mV | 47.8, 49.2 mV at ss | met |
| dac_half_unit: half unit in trim mode at mid code (tt, ss, ff) | -0.6 to -0.4 LSB | -0.562 LSB | -0.564 LSB at ff | met |
| round_trim, round_cases: rounded search about a code boundary | 0 wrong, 4 judged | 0 wrong, 6 judged | | met |
| ctrl_wake_reset: logic as kit gates cleared after wake | 0 | | 0 at ff | met |
| junction_charge: pair's bulk charge at count 16 | 0.02 step | | 0.025 step at fs | missed after three attempts, open |
| model_step: OUT per active row through sixteen weight cells (model bench) | 27.3 to 28.7 mV | 28.03 mV | | met |
| readout_phase_margin (`signoff/readout.toml`, extracted) | 55 deg | 80.4 deg | 62.6 deg at ss with bcs passives | met |

The figures come from the clean-clone run of `.ci/run` on commit aad2766 (2026-12-27), which runs
`signoff run` on `signoff/betwixt.toml` and `signoff/readout.toml`. The read-out is extracted in every
bench, and the other blocks are their schematics. model_error compares the model with the extracted
read-out and schematic blocks, the logic rows come from Icarus and the routed trim logic. The drawn
core measures 19038 um2 and adds 651 fF of wiring, 7.1 fF of it between SUM and FB. The read-out loop
in detail (tt, extracted, loop bench): A0 74 dB, compute crossover 5.2 MHz, input pair V_SD 178 mV,
source-well forward bias 262 mV at rest. Four planted faults are caught in the same run: a half unit
steered the wrong way (dac_half_unit), one feedback unit left out of the drawn array (model_step, 29.7
mV), the comparator's polarity inverted in the search (logic_bench), and SUM shorted to FB in the
read-out layout (LVS of `signoff/readout.toml`). The open rows and parts are listed in `signoff/pending` with their
reasons, the design failures met so far in `doc/failures.md`, and the review's cases with their tests
in `doc/design_review.rst`.

The trim search is judged by what it must do. In the column bench the search with every activation
high and the one with them low must see the same OUT - VBASE at every compare while they try the same
code (within 50 uV; 10.5 to 21.1 uV seen), and each search's code, once handed over, must leave a
count-0 residual within 3.75 mV (half the largest DAC step the dac_lsb row allows, plus the
comparator_offset limit). Two searches that part on a compare whose input lies on the comparator's
threshold are a tie, printed under trim_repeat. In this run the two searches find the same code at
every corner (at ff both 16, residuals -0.80 and -0.79 mV).

The trimmed transfer at each corner, the wake against the release instant and the parts of the noise
estimate are tabled in the datasheet. A late release in PD's window always loses the first compute
phase, and an early one makes it only where the bias has settled by the first RST opening. SUM is
then 0.9 to 8.7 mV short of its reset level at tt and up to 79 mV short at ss (code 0), which is the
open bias item in `signoff/pending`.

## Use

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.9 to 1.1 V; stays on in power-down, so the weights are kept |
| IREF | in | 1 uA from the bench, sunk into the column and not counted in the supply current |
| VREF | in | 0.5 V plate drive reference |
| VBASE | in | 0.25 V base level of OUT and reference of the comparator |
| CLK | in | 2.5 MHz, 50% duty, high for the reset phase |
| ACT[15:0] | in | activations, changed 40 to 180 ns after CLK rises |
| WL[15:0], BL, BLB | in | write port, one word line a row and the column's bit-line pair |
| PD | in | power-down, active high, changed 40 to 180 ns after CLK rises |
| TRIM_MODE | in | runs the trim search, changed in the same window as PD |
| TRIM[4:0] | in | fused trim code |
| OUT | out | VBASE + 28 mV x count at the end of each compute phase, sampled at CLK rise |
| TRIM_CODE[4:0], TRIM_DONE | out | result of the search, held until PD or a new search; supplied through the power-down header, so each drives a kit gate input and its wiring (20 fF); a pad or a tester reads them through a buffer |

PD must be pulsed once after power-on. The trim logic's reset synchroniser is cleared only by PD, so
without that pulse the search state and TRIM_DONE are undefined. After each release of PD the logic
stays in reset for two CLK cycles.

Trim runs at 25 C and 1.0 V with every activation low. TRIM_MODE is raised, the search takes six
clock cycles, and TRIM_DONE rises with the code on TRIM_CODE. The code is fused and driven back on
TRIM at least one clock before TRIM_MODE is lowered, because the DAC takes the TRIM pins as soon as
TRIM_MODE falls. The TRIM pins may change at any time outside trim mode; the sample after the next
reset phase is then right. Activations are ignored in trim mode, and a PD pulse during a search
clears it, so a search under way when PD falls starts again from the top.

## Running

`signoff` is a tool that this project needs; it is installed on the design machines and is not part
of the repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is on the open list, `signoff/pending`, which the test command prints.

The main job simulates the whole column at the typical corner, prints its figures, then the transfer
of every sample as a table (sample, expected, decoded and error in steps: weights read back one row at
a time against a count-0 sample, then popcounts after trim), about 10 minutes on one core:

    make column

The tests build the trim logic (Verilator through `ngspice vlnggen`, Yosys to kit standard cells) and
the read-out layout, run the unit tests of the project's scripts, check the generated files against
their generators, measure LU.b and the wide-line spaces on the drawn core with the project's own
script (`make rules`), lint the model in Verilator, and run `signoff run` on every configuration in
`signoff/`:

    make test

`.ci/run` runs the same from a clean clone, with at most six simulations at once. Its newest clean-clone
run, on commit 40d10df (2026-12-27) with an empty HOME and nothing else on the 8-core machine, was
green and took 78.5 minutes and 396.5 core-minutes (user 394.9, sys 1.3), with every figure as in the
run of aad2766 that the results above come from. The host was slow that day: the column bench at tt
took 1011 s against 555 s in the clean-clone run of 001edd9 that morning (50.3 minutes and 250.8
core-minutes), and each bench's runs took 1.5 to 1.9 times as long as there. At the speed of that
morning run the cuts since come to about 17 core-minutes (five zero runs, 11.8, and the fault's
rounding run, 9.4, for three DAC runs of about 1.4 each), so about 234 core-minutes, an estimate that
has not been run. Every reading is over the 180 core-minutes in which a 2-core machine would finish
inside CI's 120 minutes: on 2 cores the newest run would need about 198 minutes of CPU on each. The
clean-clone run of 9104dac took 44 minutes and 216.5 core-minutes, and earlier runs on other hosts
164.5 to 317, so the host moves the figure by up to a factor of two. Each bench's runs and the column
transient each simulates, which no host changes, with the minutes of the newest run (first to last
file of each run, added up):

| bench | runs | transient a run | minutes in all | longest run |
|---|---|---|---|---|
| zero | 20 | 4.4 us | 83.8 | 5.3 |
| column | 5 | 18.8 us | 83.3 | 17.2 |
| wake | 5 | 20.8 us | 81.4 | 16.8 |
| mac | 5 | 3.3 us at 0.5 ns, then 8.4 us | 51.5 | 11.9 |
| model, and again for its fault | 2 | column 8 us, blocks 3.2 and 6.8 us | 20.8 | 11.5 |
| pd | 1 | 13.2 us | 16.0 | 16.0 |
| round | 1 | 22.4 us | 13.4 | 13.4 |
| dac, and again at tt, ss and ff for its fault | 6 | 14.0 us, read-out and DAC only | 11.0 | 2.0 |
| startup | 5 | 2.1 us | 6.5 | 1.9 |
| supply | 1 | 5.2 us | 5.2 | 5.2 |
| comparator, comparator_offset, noise, loop | 33 | | 19.4 | 3.1 |
| flow, logic and its fault | 3 | | 2.3 | 1.9 |

The whole-column transient of the benches is 412 us, against 457 us before the zero bench gave up
its corner runs and the half-unit fault left the rounding bench, and 525 us in the run of abeedc5.
The rest is held by what the benches must show: 2 us of power-down before every wake, 10 us in the
power-down bench, a code fused one clock before trim mode ends, and every read-back and search cycle.
Faster solver settings were tried and stopped or moved runs (`doc/failures.md`). Every bench's time
limit is at least twice its longest run in the runs of aad2766 and 40d10df.

Records too long for CI are make targets that write their result into `doc/`, with the command and
the date. The circuit records run the read-out extracted and the other blocks from their schematics.
The crossings, zero-seeds and readback-seed records were run again on 2026-12-26 on the circuit that
this README describes, whose cells, layout and logic have not changed since commit 9654c5c:

- crossings: every row met at ss, at ff with 0.9 V and at the two crossings of passives against
  transistors (loop, comparator, DAC, start-up and wake benches). The slowest wake is 705 ns (code 31,
  ff at 1.1 V with wcs passives) and the thinnest phase margin 62.6 deg (ss with bcs passives), so
  the stretch row wake_fast is missed there as well.
- zero-seeds: 10 draws of another seed at tt, none stopped, worst trimmed zero-count error 2.69 mV.
- readback-seed: no read-back error on any of CI's first six draws at tt. Their offsets before trim
  run from -28.9 to +10.3 mV. The die at -28.9 mV was trimmed to code 31, the top of the range, with
  2.2 mV left, while the nominal DAC step would place it at code 25 (open note in `doc/failures.md`).

The drift record was run on 2026-12-26 on the circuit of commit 6cb5847: 20 seeds trimmed at 25 C
and 1.0 V on each of fs, ss, ff and sf, then run at that corner. All 80 runs finished, none over
mac_error's 0.4 step (worst 0.299 step at ff, a die trimmed to code 31), and 34 have an offset at
count 0 over the budget's 0.07 step drift term (the figure also holds the trim residual).

The model's yield record trims 10,000 model dies, whose offset before trim and comparator offset are
drawn with a fixed seed from the sigmas of 12.1 and 1.42 mV that the zero and comparator_offset
benches measured in the clean-clone run of bcc7f95. It is a model estimate: every die met zero_error
(worst 6.32 mV) and mac_error (worst 0.250 step), with the DAC step of the nominal die on every die.

| target | record | what it runs |
|---|---|---|
| `make crossings` | `doc/crossings.md` | loop, comparator, DAC, start-up and wake benches at ss, at ff with 0.9 V, and with the passives against the transistors |
| `make drift` | `doc/drift.md` | 20 mismatch seeds trimmed at 25 C and 1.0 V on fs, ss, ff and sf, then counts 0 and 16 at each corner |
| `make zero-seeds` | `doc/zero_seeds.md` | the zero bench on mismatch seeds of another draw than CI's (10 by default, `ZERO_SEEDS=N`) |
| `make readback-seed` | `doc/readback_seed.md` | the column bench on CI's first six mismatch seeds, then the zero bench on the same seeds |
| `make model-yield` | `doc/model_yield.md` | the model bench at tt for the parameters, then 10,000 model dies trimmed in one Icarus run |

`make plots` draws the datasheet's plots from the output folder of a `signoff run` (`PLOT_RUN`, by
default `build/signoff/betwixt/spec`) and needs the Python package matplotlib, and `make flow` runs the trim logic through the stock OpenROAD
flow alone, with its results under `build/flow`.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; `bx_trim_dac.spice` is generated by `scripts/gen_trim_dac.py` |
| model/ | the real-number SystemVerilog model of the column, `bx_column_rnm.sv` |
| flow/ | the trim logic's stock OpenROAD flow: configuration, SDC, hooks and the script that reads its reports |
| layout/ | the KLayout script that draws the read-out core; `make layout` writes `build/gds/bx_readout.gds` |
| rtl/ | trim logic, its reset synchroniser and the co-simulation wrapper |
| bench/ | ngspice decks, one a figure; `bench/common/` holds the macro wrapper, the shared column stimulus, bench sources and loads; `bench/stimulus/` holds vector files generated by `scripts/stimulus.py` |
| scripts/ | generators, the gate netlister, the mac and model command benches, the layout rule measurement, the drift table, the model yield record and the datasheet's plots |
| signoff/ | configurations (`betwixt.toml` for the column, `readout.toml` for the drawn core), the specification's locked limits, and the open list |
| tests/ | unit tests of the scripts; `tests/logic/` holds the trim logic's Icarus benches, `tests/cases/` writes the rule script's GDS cases, `tests/faults/` holds the planted faults |
| mk/ | make fragments for the logic, the layout, the flow, the model and the records |
| doc/ | datasheet, design review table, design failures, records, the layout picture and the plots |
