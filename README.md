# Betwixt-sum

Betwixt-sum is one charge-domain compute-in-memory column in IHP SG13G2 for 0.9 to 1.1 V and 0 to
85 C. Sixteen weight cells each hold one bit in a 6T latch and switch the bottom plate of their own
MIM unit capacitor (24.6 fF) from VREF (0.5 V) to ground when weight and activation are both 1. The
charge lands on a 440 fF feedback capacitor of a charge amplifier, so the output rises from the base
level VBASE (0.25 V) by 28 mV for every such row. The step is the capacitor ratio times VREF and does
not depend on transistor gain.

The read-out is a bulk-driven three-stage Miller OTA with a triode-MOS gm-boost load, after the
bulk-driven three-stage OTA of the Sakarya University Journal of Science 24(5), 2020 (sections 2 and
3). Its second stage is cascoded so that boost node A sits at the load's level at every supply, and
the reset switch has a half-size dummy. A 5-bit current-steering DAC in the boost load cancels the
read-out's offset. Its unit current comes from a bulk-driven replica of the input pair driven by a
resistor fraction of VREF - VBASE, so that one code is a fixed voltage at OUT from 0 to 85 C. The code
is found once at production test by a rounded binary search in SystemVerilog (`rtl/bx_ctrl.sv`) on a
preamplified StrongARM comparator, fused, and driven back on the TRIM pins. The column powers down
between bursts with its weights kept, and a one-shot boost brings the bias back within the first
reset phase after wake.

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
areas and estimated wire loads. No figure comes from a model yet.

![read-out layout](doc/layout_readout.png)

| row | limit | typical (tt) | worst corner | status |
|---|---|---|---|---|
| function_typ: whole column at tt, wrong results | 0 | 0 | | met |
| function: whole column at every corner | 0 | 0 | 1 at ff (clean-clone run of 8964721; `doc/failures.md`) | missed, open |
| mac_error_typ: MAC error after trim, counts 0 to 16 | 0.25 step | 0.064 step | | met |
| mac_error: every corner | 0.4 step | 0.064 step | 0.116 step at sf | met |
| zero_error: trimmed zero-count error, 20 mismatch samples | 7 mV | worst 2.75 mV | | met |
| offset_pretrim: zero-count offset before trim (reported) | | sigma 8.4 mV | | reported |
| wake: PD release to OUT within 0.25 step at count 8 | 1000 ns | 307 ns | 688 ns at ss | met |
| wake_fast (stretch) | 400 ns | 307 ns | 688 ns at ss (tt and fs met) | missed |
| phase_margin: read-out loop, worse of reset and compute | 55 deg | 80.5 deg | 73.3 deg at sf | met |
| startup: ramp end to operating point | 2000 ns | 4.5 ns | 95.5 ns at ss | met |
| supply_current: active, 1.0 V | 120 uA | 60.6 uA | | met |
| pd_current: power-down at ff, 1.1 V, 85 C | 200 nA | | 160.8 nA at ff | met |
| noise: integrated output noise, .noise estimate (stretch) | 1000 uV | 2569 uV | 2873 uV at fs | missed |
| model_error and the five logic rows | | | | not built, open |

Rows of the project, in the same run:

| row | limit | typical (tt) | worst corner | status |
|---|---|---|---|---|
| offset_untrimmed: zero count at mid code before trim, no mismatch | 7 mV (aim 5) | 0.9 mV | 2.3 mV at fs | met |
| trim_handoff: DAC code other than TRIM_CODE after the hand-off, 20 samples | 0 | 0 | | met |
| comparator_decisions, read at the CLKD edge | 0 | 0 | 0 | met |
| comparator_ready: decision ready before CLKD | 5 ns | | 8.3 ns at ff | met |
| comparator_kickback (stretch) | 1 mV | | 0.066 mV at ff | met |
| comparator_offset: sigma of 20 samples | 2.0 mV | 1.42 mV | | met |
| wake_code0, wake_code31: wake at the ends of the trim range | 1000 ns | 279, 324 ns | 686 ns at ss, 696 ns at fs | met |
| dac_lsb: DAC step at OUT | 2.9 to 3.5 mV | 3.23 mV | 3.13 mV at ss, 3.38 mV at ff | met |
| dac_dnl, dac_monotonic | 0.5 LSB, 0 | 0.034 LSB, 0 | 0.037 LSB at ff | met |
| dac_range_low, dac_range_high | 45 mV | 49.3, 50.8 mV | 47.8, 49.2 mV at ss | met |
| round_trim, round_cases: rounded search about a code boundary | 0 wrong, 4 judged | 0 wrong, 6 judged | | met |
| ctrl_wake_reset: logic as kit gates cleared after wake | 0 | | 0 at ff | met |
| junction_charge: pair's bulk charge at count 16 | 0.02 step | | 0.024 step at fs | missed after three attempts, open |
| readout_phase_margin (`signoff/readout.toml`, extracted) | 55 deg | 80.5 deg | 62.7 deg at ss with bcs passives | met |

The figures come from `signoff run signoff/betwixt.toml` on 2026-12-25 (the junction row from `signoff
sim signoff/betwixt.toml mac --corner fs` and `--corner ff` of the same day, the start-up row from
`signoff sim signoff/betwixt.toml startup` once the column benches started from an unpowered bench, and
the last row from `signoff run signoff/readout.toml`). The read-out is extracted in every one of them,
and the other blocks are their schematics. The drawn core measures 97 x 206 um (18949 um2) and adds 645
fF of wiring. The read-out loop in detail (tt, extracted, loop bench): A0 74 dB, compute crossover 5.4
MHz, input pair V_SD 178 mV, source-well forward bias 262 mV at rest and up to 375 mV while the plates
fall (mac bench). The trimmed transfer at tt has an offset of 1.7 mV and a gain error of -0.6%. The open
rows and parts are listed in `signoff/pending` with their reasons, the design failures met so far in
`doc/failures.md`, and the review's cases with their tests in `doc/design_review.rst`.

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
| TRIM_CODE[4:0], TRIM_DONE | out | result of the search, held until PD or a new search |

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

The main job simulates the whole column at the typical corner and prints the transfer of every
sample (weights read back one row at a time, then popcounts after trim):

    make column

The tests build the trim logic (Verilator through `ngspice vlnggen`, Yosys to kit standard cells) and
the read-out layout, run the unit tests of the project's scripts, check the generated files against
their generators, measure LU.b and the wide-line spaces on the drawn core with the project's own
script (`make rules`), and run `signoff run` on every configuration in `signoff/`:

    make test

`.ci/run` runs the same from a clean clone; it took 2588 s (43 minutes) on 8 cores in the clean-clone run of commit b2abf26, with nothing else running.

Records too long for CI are make targets that write their result into `doc/`, with the command and
the date. All four were run on 2026-12-25, with the read-out extracted and the other blocks from their
schematics:

- crossings: every row met at ss, at ff with 0.9 V and at the two crossings of passives against
  transistors (loop, comparator, DAC, start-up and wake benches); the slowest wake is 704 ns (code 31,
  ff at 1.1 V with wcs passives), so the stretch row wake_fast is missed there as well.
- drift: 20 seeds trimmed at 25 C and 1.0 V, then run at fs (85 C, 0.9 V) and ss (0 C, 0.9 V): all 40
  runs finished, none over mac_error's 0.4 step (worst 0.281 step at fs), and 9 have an offset at
  count 0 over the budget's 0.07 step drift term (worst 0.104 step; the figure also holds the trim
  residual).
- zero-seeds: 10 draws of another seed at tt, none stopped, worst trimmed zero-count error 4.16 mV.
- readback-seed: no read-back error on any of CI's first six draws at tt, the sixth with +23.8 mV
  before trim (code 10 found and fused).

| target | record | what it runs |
|---|---|---|
| `make crossings` | `doc/crossings.md` | loop, comparator, DAC, start-up and wake benches at ss, at ff with 0.9 V, and with the passives against the transistors |
| `make drift` | `doc/drift.md` | 20 mismatch seeds trimmed at 25 C and 1.0 V on fs and ss, then counts 0 and 16 at fs (85 C, 0.9 V) and ss (0 C, 0.9 V) |
| `make zero-seeds` | `doc/zero_seeds.md` | the zero bench on mismatch seeds of another draw than CI's (10 by default, `ZERO_SEEDS=N`) |
| `make readback-seed` | `doc/readback_seed.md` | the column bench on CI's first six mismatch seeds, the sixth with +23.8 mV before trim |

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; `bx_trim_dac.spice` is generated by `scripts/gen_trim_dac.py` |
| layout/ | the KLayout script that draws the read-out core; `make layout` writes `build/gds/bx_readout.gds` |
| rtl/ | trim logic, its reset synchroniser and the co-simulation wrapper |
| bench/ | ngspice decks, one a figure; `bench/common/` holds the macro wrapper, the shared column stimulus, bench sources and loads; `bench/stimulus/` holds vector files generated by `scripts/stimulus.py` |
| scripts/ | generators, the gate netlister, the mac command bench, the layout rule measurement and the drift table |
| signoff/ | configurations (`betwixt.toml` for the column, `readout.toml` for the drawn core), the specification's locked limits, and the open list |
| tests/ | unit tests of the scripts; `tests/cases/` writes the rule script's GDS cases, `tests/faults/` holds the planted faults |
| mk/ | make fragments for the logic, the layout and the records |
| doc/ | design review table, design failures, records and the layout picture |
