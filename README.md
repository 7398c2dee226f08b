# Betwixt-sum

Betwixt-sum is one charge-domain compute-in-memory column in IHP SG13G2 for 0.9 to 1.1 V and 0 to
85 C. Sixteen weight cells each hold one bit in a 6T latch and switch the bottom plate of their own
MIM unit capacitor (24.6 fF) from VREF (0.5 V) to ground when weight and activation are both 1. The
charge lands on a 440 fF feedback capacitor of a charge amplifier, so the output rises from the base
level VBASE (0.25 V) by 28 mV for every such row. The step is the capacitor ratio times VREF and does
not depend on transistor gain.

The read-out is a bulk-driven three-stage Miller OTA with a triode-MOS gm-boost load, after the
bulk-driven three-stage OTA of the Sakarya University Journal of Science 24(5), 2020 (sections 2 and
3). A 5-bit current-steering DAC in the boost load cancels the read-out's offset. Its code is found
once at production test by a binary search in SystemVerilog (`rtl/bx_ctrl.sv`), fused, and driven back
on the TRIM pins. The column powers down between bursts with its weights kept.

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

Every figure below comes from the schematic (transistor level, junction areas and estimated wire
loads), simulated in ngspice by `signoff`. The run that made the table is named under it. Nothing is
drawn or extracted yet, and no figure comes from a model.

| row | limit | typical (tt) | worst corner | status |
|---|---|---|---|---|
| function_typ: whole column at tt, wrong results | 0 | 0 | | met |
| function: whole column at every corner | 0 | 0 | 16 at ff (1 at ss) | missed, open |
| mac_error_typ: MAC error after trim, counts 0 to 16 | 0.25 step | 0.189 step | | met |
| mac_error: every corner | 0.4 step | 0.189 step | 0.314 step at fs | met |
| zero_error: trimmed zero-count error, 20 mismatch samples | 7 mV | worst 9.5 mV, 2 of 20 over | | missed, open |
| offset_pretrim: zero-count offset before trim (reported) | | sigma 12.4 mV | | reported |
| wake: PD release to OUT within 0.25 step at count 8 | 1000 ns | 673 ns | 683 ns at fs | met |
| wake_fast (stretch) | 400 ns | 673 ns | 683 ns at fs | missed |
| phase_margin: read-out loop, worse of reset and compute | 55 deg | 69.0 deg | 60.9 deg at ss | met |
| startup: ramp end to operating point | 2000 ns | 36 ns | 660 ns at ss | met |
| supply_current: active, 1.0 V | 120 uA | 54.1 uA | | met |
| pd_current: power-down at ff, 1.1 V, 85 C | 200 nA | | 161 nA at ff | met |
| noise: integrated output noise, .noise estimate (stretch) | 1000 uV | 2215 uV | 2666 uV at fs | missed |
| model_error, logic rows | | | | not built, open |

Project rows: comparator_decisions (wrong held decisions, 0 at every corner) and ctrl_wake_reset
(the trim logic as kit gates is held in reset for two CLKD edges after wake and comes up cleared,
0 errors at ff).

The figures come from one run of `.ci/run` on a clean clone on 2026-12-25, which runs
`signoff run signoff/betwixt.toml` (about 25 minutes on 8 cores). The read-out
loop figures in detail (tt, from the loop bench): A0 61.2 dB, compute crossover 5.3 MHz, phase margin
69.0 deg in reset and 84.9 deg in compute, input pair V_SD 170 mV, source-well forward bias 263 mV.
The open rows and parts are listed in `signoff/pending` with their reasons, and the design failures
met so far in `doc/failures.md`.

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
TRIM, and TRIM_MODE is lowered.

## Running

`signoff` is a tool that this project needs; it is installed on the design machines and is not part
of the repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is on the open list, `signoff/pending`, which the test command prints.

The main job simulates the whole column at the typical corner and prints the transfer of every
sample (weights read back one row at a time, then popcounts after trim):

    make column

The tests build the trim logic (Verilator through `ngspice vlnggen`, Yosys to kit standard cells),
run the unit tests of the project's scripts, check the generated files against their generators, and
run `signoff run` on every configuration in `signoff/`:

    make test

`.ci/run` runs the same from a clean clone.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; `bx_trim_dac.spice` is generated by `scripts/gen_trim_dac.py` |
| rtl/ | trim logic, its reset synchroniser and the co-simulation wrapper |
| bench/ | ngspice decks, one a figure; `bench/common/` holds the macro wrapper, bench sources and loads; `bench/stimulus/` holds vector files generated by `scripts/stimulus.py` |
| scripts/ | generators, the gate netlister and the mac command bench |
| signoff/ | configuration, the specification's locked limits, and the open list |
| doc/ | design review table and design failures |
