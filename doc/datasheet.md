# Betwixt-sum compute-in-memory column

Betwixt-sum is one column of a charge-domain compute-in-memory macro in IHP SG13G2. It stores sixteen
weight bits and adds, as a voltage on OUT, the number of rows whose weight and activation are both 1.
Each row holds its bit in a 6T latch and owns a MIM unit capacitor Cu (4 x 4 um, 24.6 fF). During the
reset phase every bottom plate rests at VREF and the feedback capacitor Cf of a charge amplifier is
shorted, so OUT sits at VBASE. During the compute phase the plate of every row with weight and
activation 1 falls to ground, and its charge lands on Cf:

    OUT = VBASE + N x (Cu / Cf) x VREF = VBASE + N x 28 mV,   N = 0 to 16

The step is a capacitor ratio times the bench reference VREF and does not depend on a transistor gain.
Cf is built from 17 units of Cu's size, so that its perimeter share follows Cu's at every
capacitor corner, and one unit of 3.3 x 3.3 um, which gives back the 0.4% of the step that the
loop's finite gain and the load on SUM take at tt (442 fF in all). The output drives the 500 fF sampling capacitor of the
chip's column ADC, which samples at the rising edge of CLK.

The charge amplifier is a bulk-driven three-stage Miller OTA with a triode-MOS gm-boost load, after the
bulk-driven three-stage OTA of the Sakarya University Journal of Science 24(5), 2020 (sections 2 and
3). Its pMOS input pair is driven at the bulk, each device in its own n-well, with the gates biased from
a replica of pair and load. A 5-bit current-steering DAC in the boost load cancels the read-out's offset.
Its code is found once at production test by a binary search in the on-chip trim logic, which a
StrongARM comparator with a preamplifier drives. The tester fuses the code and drives it back on the
TRIM pins. The column powers down between inference bursts with its weights kept.

## Block diagram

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

| block | function |
|---|---|
| bx_weight_cell | 6T latch written through WL, BL and BLB; a NAND3 of weight, activation and EVAL, supplied from VREF, drives the bottom plate of the row's Cu |
| bx_readout | cascode bias mirror of IREF with a one-shot start-up boost, bulk-driven OTA, Cf, reset switch with a half-size dummy, clamp of OUT to VBASE in power-down |
| bx_trim_dac | 31 unit currents in binary groups steered to boost node A or B, and a half unit that goes to B in trim mode; the unit current comes from a bulk-driven replica transconductor driven by a resistor fraction of VREF - VBASE |
| bx_comparator | preamplified pMOS-input StrongARM against VBASE with a NOR latch, clocked only in trim mode |
| bx_phase | RST, EVAL, STROBE and CLKD from CLK, with PD and TRIM_MODE gating |
| bx_ctrl | trim search and DAC code select (synthesised kit standard cells), supplied through a pMOS header that is off in power-down, behind a two-flop reset synchroniser on the permanent supply |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.9 to 1.1 V; stays on in power-down, so the weights are kept |
| IREF | in | 1 uA reference current, sunk into the column |
| VREF | in | 0.5 V plate drive reference |
| VBASE | in | 0.25 V base level of OUT and reference of the comparator |
| CLK | in | 2.5 MHz, 50% duty; high for the reset phase, low for the compute phase |
| ACT[15:0] | in | activations |
| WL[15:0], BL, BLB | in | write port: one word line a row and the column's bit-line pair |
| PD | in | power-down, active high |
| TRIM_MODE | in | runs the trim search |
| TRIM[4:0] | in | fused trim code |
| OUT | out | VBASE + 28 mV x count at the end of each compute phase |
| TRIM_CODE[4:0], TRIM_DONE | out | result of the trim search, held until PD or a new search; supplied through the power-down header, so each drives a kit gate input and its wiring (20 fF); a pad or a tester reads them through a buffer |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 0.9 | 1.0 | 1.1 | V |
| junction temperature | 0 | 25 | 85 | C |
| IREF | | 1.0 | | uA |
| VREF | | 0.5 | | V |
| VBASE | | 0.25 | | V |
| CLK frequency, duty cycle 50% | | 2.5 | | MHz |
| load on OUT | | 500 | | fF |

Trim is run at 25 C and VDD = 1.0 V on every die. The code then holds over supply and temperature.

## Electrical characteristics

The figures come from the clean-clone run of `.ci/run` on commit aad2766 (2026-12-27), which runs
`signoff run` on `signoff/betwixt.toml` and `signoff/readout.toml`. It gave every figure of the run
of 34e98c6 to the digit, apart from the offset before trim without mismatch, which now comes from
the column bench, and the half unit, which that run did not measure. Every bench simulates the
read-out core (bias, OTA, Cf, reset switch, PD clamp) as extracted from its drawn layout, and the
weight cells, DAC, comparator and phase generator from their schematics with junction areas and
estimated wire loads. The trim logic is co-simulated
RTL, and kit standard cells in the power-down bench. The corners are tt (1.0 V, 25 C), ss (0.9 V,
0 C, wcs passives), ff (1.1 V, 85 C, bcs passives), sf (0.9 V, 0 C) and fs (0.9 V, 85 C). Mismatch is
run at tt with 20 fixed-seed samples. The trim code is found at 25 C and 1.0 V on each corner's
process and then held at the corner. The plots are drawn from the output of the run of 34e98c6 by
`make plots` (`scripts/datasheet_plots.py`).

| parameter | conditions | tt | worst | limit | source |
|---|---|---|---|---|---|
| step | Cu/Cf x VREF, model bench step run | 28.03 mV | | 27.3 to 28.7 mV | extracted read-out |
| MAC transfer error after trim | counts 0 to 16 | 0.071 step | 0.098 step (ff) | 0.25 step at tt, 0.4 step | extracted read-out |
| gain error after trim | line fitted over counts 0 to 16 | +0.05% | -0.35% (fs) | | extracted read-out |
| zero-count error after trim | 20 mismatch samples | | 3.11 mV | 7 mV | extracted read-out |
| zero-count offset before trim | 20 mismatch samples, sigma | 12.1 mV | | reported | extracted read-out |
| zero-count offset before trim, no mismatch | mid code, column bench | 1.41 mV | 2.18 mV (fs) | 7 mV | extracted read-out |
| wake-up | PD release to OUT within 0.25 step at count 8, worse of the window's ends | 544 ns | 690 ns (ss) | 1000 ns | extracted read-out |
| wake-up at fused codes 0 and 31 | as above | 541, 548 ns | 688 ns (ss), 698 ns (fs) | 1000 ns | extracted read-out |
| loop phase margin | column and ADC load, worse of reset and compute | 80.4 deg | 73.1 deg (sf) | 55 deg | extracted read-out |
| loop phase margin, read-out alone | `signoff/readout.toml`, with ss and bcs passives | 80.4 deg | 62.6 deg (ss, bcs) | 55 deg | extracted read-out |
| loop gain at dc, reset | | 74.1 dB | 70.6 dB (ff) | | extracted read-out |
| compute crossover | | 5.2 MHz | 4.9 MHz (fs) | | extracted read-out |
| start-up | supply ramp end to operating point, PD low | 10.5 ns | 96.5 ns (ss) | 2000 ns | extracted read-out |
| active supply current | 1.0 V, alternating counts, IREF excluded | 60.6 uA | | 120 uA | extracted read-out |
| power-down supply current | ff, 1.1 V, 85 C, VDD alone, IREF excluded, last 2 us of 10 us | | 160.8 nA | 200 nA | extracted read-out |
| output noise, sampled | estimate from .noise, see below | 1799 uV | 1844 uV (ss) | 1000 uV (stretch, missed) | extracted read-out |
| DAC step at OUT | tt, ss and ff | 3.23 mV | 3.13 mV (ss), 3.38 mV (ff) | 2.9 to 3.5 mV | extracted read-out, schematic DAC |
| DAC differential nonlinearity | tt, ss and ff | 0.034 LSB | 0.039 LSB (ff) | 0.5 LSB | extracted read-out, schematic DAC |
| DAC range about mid code | tt, ss and ff, low and high side | 49.3, 50.8 mV | 47.8, 49.2 mV (ss) | 45 mV | extracted read-out, schematic DAC |
| half unit in trim mode | tt, ss and ff, mid code, in DAC steps | -0.562 LSB | -0.564 LSB (ff) | -0.6 to -0.4 LSB | extracted read-out, schematic DAC |
| comparator offset | comparator alone, 20 mismatch samples, sigma | 1.42 mV | | 2.0 mV | schematic |
| comparator decision ready before CLKD | tt, ss and ff | 10.5 ns | 8.3 ns (ff) | 5 ns | extracted read-out, schematic comparator |
| comparator kickback on OUT and VBASE | tt, ss and ff | 0.025 mV | 0.065 mV (ff) | 1 mV (stretch) | extracted read-out, schematic comparator |
| charge through the pair's source-well junction | count 16, ff and fs | | 0.025 step (fs) | 0.02 step (missed, open) | extracted read-out |
| model against transistors | counts 0 to 16, code 16 | 0.51 mV | | 5 mV | model and extracted read-out |
| trim logic setup and hold slack | stock flow, slow 1.08 V and fast 1.32 V Liberty, 5% derate | | 4.36 ns, 0.18 ns | 0 ns | routed trim logic |

The trimmed transfer at each corner (mac bench, same run):

| corner | trim code | offset (mV) | gain error (%) | error (step) |
|---|---|---|---|---|
| tt | 17 | 1.75 | +0.05 | 0.071 |
| ss | 17 | 1.30 | +0.15 | 0.073 |
| ff | 17 | 2.74 | -0.34 | 0.098 |
| sf | 16 | -1.33 | +0.22 | 0.046 |
| fs | 17 | 1.12 | -0.35 | 0.042 |

![transfer and error over count](plot_transfer.png)

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in a transient. The compute-phase spectrum is weighted by the double sampling over the 190 ns
between the RST opening and the sample below 1/(6 x 190 ns) and counted in full above it, the reset
noise frozen at the RST opening enters with the measured gain from SUM, and the plate drivers (an
upper estimate from kT Cu at both instants) and the ADC's own kT/C on 500 fF are added. At tt the
four parts are 1198, 1332, 132 and 91 uV. The stretch row of 1 mV is missed by the reset and compute
noise of the read-out alone.

![loop gain in reset and compute](plot_loop_gain.png)

The loop gain is broken at OUT by Tian's method, with the units and the ADC load in place. Below
about 10 kHz the compute curves follow the bench's dc path, a 1e12 H inductor from SUM to FB that
gives the compute configuration its operating point and is in no cell.

## Timing

One result takes one CLK period of 400 ns. The rising edge of CLK ends the compute phase, and the ADC
samples OUT there. Between 8 and 30 ns later (12 ns at tt, 22 ns at ss, 9 ns at ff) RST closes, EVAL
falls and CLKD rises. The falling edge of CLK opens RST, and EVAL rises at least 3 ns later, so the
plates move only after the summing node is released. The compute phase then lasts about 190 ns to the
next CLK rise.

| signal | may change | reason |
|---|---|---|
| ACT[15:0] | 40 to 180 ns after CLK rises | EVAL has fallen by then, so no plate moves while the ADC samples |
| PD | 40 to 180 ns after CLK rises | the reset synchroniser and the phase generator see no edge near CLKD |
| TRIM_MODE | 40 to 180 ns after CLK rises | as PD |
| TRIM[4:0] | at any time outside trim mode | the sample after the next reset phase is right |
| WL[15:0], BL, BLB | one row at a time; BL and BLB set 10 ns before WL rises, WL high for 30 ns, rows 60 ns apart | as the column benches write, with PD high |

In trim mode the comparator is strobed at the CLK rise, holds its decision in its latch, and bx_ctrl
reads it at the CLKD edge. CLKD waits for the decision, so the decision is ready at least 5 ns before
the logic samples it.

### Power-down and wake

With PD high the bias branches, the OTA, the DAC, the comparator and the trim logic's supply are off,
RST stays closed and OUT is clamped to VBASE. The output stage's leakage is then drawn from VBASE,
and the power-down supply current leaves it out. The latches and the reset synchroniser stay on the
permanent supply. The reset phase in which PD falls is the first after wake, and the first compute
phase follows at the next CLK fall. Where PD falls in its window decides whether that first compute
phase is valid. Released 40 ns after a CLK rise (the window's start), the first RST opening comes
about 165 ns later. Released 180 ns after a rise, it comes 25 ns later, before the bias has settled,
so the first compute phase is always lost. Wake-up in ns after 2 us of power-down, count 8 applied (wake bench, the clean-clone run of `.ci/run` on commit aad2766 (2026-12-27)):

| corner | 40 ns, code 16 | 180 ns, code 16 | 40 ns, code 0 | 180 ns, code 0 | 40 ns, code 31 | 180 ns, code 31 |
|---|---|---|---|---|---|---|
| tt | 298 | 544 | 285 | 541 | 335 | 548 |
| ss | 690 | 550 | 688 | 548 | 693 | 554 |
| ff | 682 | 541 | 255 | 537 | 687 | 546 |
| sf | 349 | 537 | 674 | 534 | 680 | 541 |
| fs | 286 | 554 | 285 | 551 | 698 | 558 |

An early release makes the first compute phase only where the bias has settled by the first RST
opening. At ss, and at ff and sf for some codes, SUM is still short of its reset level there, and
that sample is lost as well (the open bias item in `signoff/pending`). The corner crossings record
(`doc/crossings.md`) gives 705 ns at ff with 1.1 V and wcs passives at code 31, the slowest seen.
The stretch aim of 400 ns is therefore missed.

![OUT after an early release at tt, ss and ff](plot_wake.png)

The plot shows OUT after PD falls 40 ns after a CLK rise at code 16. OUT leaves VBASE during the first
reset phase while the bias and the OTA start, and settles before the first sample that counts.

After each release of PD the trim logic stays in reset for two CLKD edges. PD must be pulsed once after
power-on, because the trim logic's synchroniser is cleared only by PD.

## Trim procedure

The trim search runs once a die at production test, at 25 C and VDD = 1.0 V, with IREF, VREF, VBASE
and CLK applied as in operation.

1. Power on, apply the references and CLK, and pulse PD high for at least one CLK period. Release PD
   40 to 180 ns after a CLK rise.
2. Hold every ACT pin low. Activations are ignored in trim mode, and the check in step 6 starts at
   count 0.
3. Raise TRIM_MODE 40 to 180 ns after a CLK rise, at least two CLK periods after PD was released.
4. Wait six CLK periods (2.4 us). The search takes one cycle to start and one cycle a bit, with the
   comparator deciding at each CLK rise on OUT against VBASE. A half DAC unit is steered to boost
   node B during the search, so the search rounds the residual offset to the nearest code.
5. Read TRIM_DONE, which must be high, and TRIM_CODE[4:0] through their buffers. Fuse the code and
   drive it on TRIM[4:0] at least one CLK period before TRIM_MODE falls, because the DAC takes the
   TRIM pins as soon as TRIM_MODE is low. Lower TRIM_MODE 40 to 180 ns after a CLK rise.
6. Check the result: after the next reset phase, sample OUT at count 0 (every ACT low) and at count 16
   (all weights 1, every ACT high). OUT - VBASE must lie within 7 mV at count 0, and the transfer
   within 0.25 step (7 mV) of VBASE + 28 mV x count.

TRIM_DONE that does not rise within six periods of TRIM_MODE means that the logic did not leave reset
(no PD pulse since power-on, or PD released less than two CLK periods earlier) or that TRIM_MODE was
lowered during the search. Pulse PD and repeat from step 3. A PD pulse during a search clears it, and
the next search starts from the top. A code of 0 or 31 means that the die's offset lies at or beyond
the end of the DAC's range (about 49 mV each way at tt). The check in step 6 decides: a die that
misses 7 mV at count 0 with code 0 or 31 is out of the trim range and is rejected.

## Real-number model

`model/bx_column_rnm.sv` is the column's model for chip-level simulation. It keeps the macro's pins,
with VDD, VSS, IREF, VREF, VBASE and OUT as `real`, adds OUT_VALID, and runs the synthesisable trim
logic `rtl/bx_ctrl.sv` behind its reset synchroniser, so the trim search runs on the model as on
silicon. It compiles in Icarus 13 and in Verilator 5. Its equations:

    compute:     OUT -> VBASE + Vos(code) + N x STEP_V x (1 + GAIN_ERROR) x VREF / 0.5 V
                 slewing at SLEW_V_PER_NS, then settling with TAU_NS
    reset:       OUT -> VBASE + Vos(code)
    offset:      Vos(code) = vos_mid + (code - 16 + h) x LSB_V,  h = HALF_UNIT in trim mode, 0 outside
    comparator:  CMP = (OUT - VBASE > vcmp_os) at the CLK rise in trim mode, read by bx_ctrl at CLKD
    power-down:  OUT = VBASE; OUT_VALID low until T_WAKE_NS after PD falls

The model bench (`scripts/model_bench.py`) measures every parameter at tt in short block runs with
the read-out extracted and the other blocks from their schematics, then runs the model and one
transistor column at code 16 over counts 0 to 16 on the same pin events. The parameters below are
measured in the clean-clone run of `.ci/run` on commit aad2766 (2026-12-27).

| parameter | measured at tt | default | meaning |
|---|---|---|---|
| STEP_V | 28.185 mV | 28.0 mV | Cu/Cf x VREF from the row unit and the extracted feedback array |
| GAIN_ERROR | -0.267% | 0 | takes the model's count-16 level to the step run's |
| TAU_NS | 29.5 ns | 29.5 ns | settling time constant in compute |
| SLEW_V_PER_NS | 6.35 mV/ns | 6.35 mV/ns | slew rate in compute |
| VOS_MID_V | -1.41 mV | -1.41 mV | OUT - VBASE at count 0, code 16 |
| LSB_V | 3.227 mV | 3.227 mV | DAC step at OUT |
| HALF_UNIT | -0.545 LSB | -0.5 LSB | shift of trim mode against normal operation |
| VCMP_OS_V | -0.023 mV | 0 | comparator input offset |
| T_WAKE_NS | 545 ns | 545 ns | PD release to a valid OUT at count 8, late release |
| T_RST_NS, T_CLKD_NS | 12.0, 11.9 ns | 12.0, 11.9 ns | RST closes and CLKD rises after CLK rises |
| T_OPEN_NS, T_EVAL_NS | 3.2, 5.3 ns | 3.2, 5.3 ns | RST opens after CLK falls, EVAL rises after RST opens |

With the measured parameters, the model and the transistor column agree within 0.51 mV over counts 0
to 16 (row model_error, 5 mV), and the step of 28.03 mV from the weight cells stands beside 28.02 mV
fitted on the transistor column. `make model-yield` trims 10,000 model dies with offsets drawn from
the measured sigmas (12.1 mV before trim, 1.42 mV for the comparator): every die meets 7 mV at count 0
and 0.4 step over the transfer (`doc/model_yield.md`). That record is a model estimate with the DAC
step of the nominal die, and the read-back record has a die whose DAC step was smaller
(`doc/failures.md`).

The trim logic's self-checking bench (`tests/logic/bx_trim_tb.sv`) runs the search on the model over
339 cases: offsets across the DAC's range and beyond, both sides of every code boundary, the tt case
of code 17 from +2.03 mV, PD raised inside a search and trim entered three times. Every code matched
the rounded code expected. The reset test (`tests/logic/bx_reset_tb.sv`) releases PD on and about a
CLKD edge and found no unknown output. It runs the RTL, because Icarus 13 does not compile the kit's
standard-cell models.

## Layout

The read-out core is drawn from the kit's PCells by `layout/bx_readout.py`. It measures 19038 um2,
has no DRC error in the kit's deck, matches its schematic in LVS, and adds 651 fF of wiring, 7.1 fF
of it between SUM and FB, most of that the feedback units' own fringe. The project's own check of the
latch-up tie distance gives 4.9 um against 20 um. The weight cells, DAC, comparator and phase
generator are not drawn yet.

![read-out core layout](layout_readout.png)

The trim logic goes through the kit's stock OpenROAD flow alone (`flow/`), with the reset
synchroniser kept as the column's two always-on flip-flops: 100 instances routed with no DRC or antenna
violation, worst setup slack 4.36 ns (CMP at the slow corner), hold slack 0.18 ns, recovery and
removal slack of rst_n 398.9 and 0.24 ns, and 18.7 ns of the 20 ns budget left on the path from
TRIM and TRIM_MODE to the DAC code. The kit's Liberty covers 1.08 V at its slow corner and 1.32 V at
its fast corner, not the column's 0.9 to 1.1 V, so the slack at 0.9 V has not been timed.
