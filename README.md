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

RESULTS_TABLE

RESULTS_RUN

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

`.ci/run` runs the same from a clean clone; it takes about CI_MINUTES minutes on 8 cores.

Records too long for CI are make targets that write their result into `doc/`:

| target | record | what it runs |
|---|---|---|
| `make crossings` | `doc/crossings.md` | loop, comparator, DAC, start-up and wake benches at ss, at ff with 0.9 V, and with the passives against the transistors |
| `make drift` | `doc/drift.md` | 20 mismatch seeds trimmed at 25 C and 1.0 V on fs and ss, then counts 0 and 16 at fs (85 C, 0.9 V) and ss (0 C, 0.9 V) |
| `make zero-seeds` | `doc/zero_seeds.md` | the zero bench on 40 more mismatch seeds |
| `make readback-seed` | `doc/readback_seed.md` | the column bench on eight mismatch seeds, with their offsets before trim |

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
