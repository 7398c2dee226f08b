# Design failures

Each entry names the run that showed the failure, its cause and the fix. Open entries say so.

## Trim DAC loaded the bias line

The zero bench at tt ended its search at code 1 and left a 41 mV error. The first DAC used
4 x 24 um unit devices, so the 31.5 units put about 24 pF of gate on VPB, and the 1 uA branch took
microseconds to settle after power-down. Every compare of the search saw a DAC still moving. The units
are now 1 x 10 um (about 25 nA each), which leaves VPB settled within the first cycle after wake.

## Trim DAC step too large

With 1 x 6 um units the staircase of the zero bench at tt gave 5.2 mV a code instead of about 3 mV,
because narrow fingers do not mirror the 4 um fingers of the bias device at the ratio of W/L. The unit
length was raised to 10 um, which gives 3.1 mV a code (tt, zero bench staircase).

## Comparator reset kicked the summing node as RST opened

In the zero bench at tt the zero-count output after trim was 10 mV off, while the code under trial
stepped correctly. The strobe followed CLK, so the StrongARM was reset at the CLK fall, within a few
nanoseconds of RST opening. Its kick on OUT and on VBASE was frozen into Cf in trim mode only, which
shifted OUT by about 6 mV between trim mode and normal operation. The strobe now ends when RST has
closed, so the reset kick lands while the read-out is still in unity feedback. VBASE also gets a
500 fF filter capacitor in the column, which balances the comparator's kickback against the 500 fF
on OUT.

## Comparator latch at its balanced point

A NOR latch that has never been strobed sits at its balanced operating point in ngspice and draws
3.7 uA at tt and 21.7 uA at ff, which a real latch does not. The column benches set the latch with a
.nodeset, as they set every weight latch by a write before it is read. Open: the comparator has no
power-on state of its own.

## Operating point of the compute configuration

With RST low the summing node has only the reset switch's off-state as its dc path, and ngspice's
operating point does not converge. Its transient fallback returned a state that is not a dc solution
(OUT near the rail). The loop and noise benches close the loop at dc with a 1e12 H inductor between
SUM and FB, which is open at every analysis frequency. No cell contains it.

## Transient time step in the column benches

Every column bench stopped with "Timestep too small" at the first bit-line edge under
`method=gear reltol=1e-4`, after spending minutes on the first 20 ns. With gear at the default
relative tolerance the same benches run through. The bench reference current also moved from a
95 Mohm kit resistor to a pMOS mirror on its own rail, after the pd bench stopped at ff on that node.

## Read-back before trim at ff and ss

The full sign-off run (`signoff run signoff/betwixt.toml`) decoded the one-hot read-back one count
high at ff and one count low at ss, while every popcount after trim was right. A read-out bench at
count 0 and mid code (scratch, not committed) split the untrimmed offset into three parts. The static
part followed the second stage's drain voltage, which tracks VDD (0.43 V at ss, 0.78 V at ff), while the
load's drains sit near 0.3 V, so boost node A settled 4 to 12 mV away from the load's gate. The reset
switch's channel charge added 1 to 5 mV, and the DAC's starved switches added -14 mV at ss. The second
stage is now cascoded from a two-diode bias that puts its drain one gate voltage above ground, as the
load's drains are. A half-size dummy driven by the complement takes back the switch's charge. The DAC's
switches are the DAC's own repair. The read-back is also decoded against a count-0 sample taken after
the same wake.

## Trimmed zero-count error under mismatch

In the run of `.ci/run` two of 20 mismatch samples at tt ended 7.5 and 9.5 mV from VBASE after
trim, over the 7 mV row. The comparator's offset sigma was about 2 to 3 mV (eight seeds of a slow-ramp offset bench run by hand,
not committed) against the
1.5 mV planned, and its kickback was 3 to 7 mV; in the 9.5 mV sample a TRIM bit's edge was also lost at
the hand-off (see below). Fix: a preamplifier ahead of the StrongARM latch, which keeps the kickback off
OUT and VBASE (at most 0.07 mV at every corner), a comparator offset sigma of 1.42 mV over 20 seeds
(`comparator_offset` bench), and the fused code driven a clock before trim mode ends. The later full
`signoff run signoff/betwixt.toml` gives a worst trimmed zero-count error of 2.75 mV over the 20 samples.

## Power-down bench stopped at ff during the trim

With the trim logic as kit gates, the pd bench at ff stopped with "Timestep too small" at clock
edges during the trim search, with the error reported at the bench reference and at IREF. Gear with
tighter or looser tolerances, trap, rshunt, gmin, abstol, vntol and a larger iteration limit each
failed between 1.8 and 3.4 us. The bench no longer runs a trim before power-down: it powers the
column up, runs two cycles, powers down for 10 us and wakes, and the wake check looks at the reset
of the gate-level logic after its supply returns.

## Power-down current at ff

The pd bench at ff measured 206 nA over the last 2 us of power-down, over the 200 nA row. The trim
logic's header was a 4 um pMOS at minimum length, and in this kit the pMOS off-current falls with
channel length, while the nMOS off-current is lowest at minimum length. The header is now 2 x 0.5 um
and the DAC's local inverters use minimum-length nMOS, which gives 161 nA
(`signoff sim signoff/betwixt.toml pd --corner ff`).

## Bias slow after power-down

The wake bench at mid code took 657 to 683 ns at four corners, because the bias missed the first
compute phase. Grounding the mirror gate line NBX in power-down was the larger cause. At each wake it
shared its charge with NB, and the 1 uA bench current then took about 160 ns to restore NB, before PB
could start to fall. NB now stays on every mirror gate in power-down, and a one-shot boost sinks extra
current from PB and VPB for about 100 ns after PD falls. Two first versions of the boost were slower
than no boost. A long 10 uA boost device put 1 pF on NB, and footer switches under the mirror devices
drew channel charge from NB at wake. The boost device is now short, and the off device sits between
the cascode and the mirror, so the mirror channels stay inverted through power-down. The read-out
bench settles PB within 200 ns at every corner, and the power-down current of read-out, bias and DAC
stays at 45 nA at ff (scratch bench).

## Phase margin with slow transistors and fast passives

The loop bench at the crossing of mos ss with res and cap at bcs (`make crossings`) gave 49.8 deg in
reset against 59.9 deg at the locked ss corner, because the MIM compensation shrinks and the zero
resistor drops. The zero resistor of the Miller branch went from 14 to 30 um of rppd, which gives 61.7
deg there on the schematic and 59.7 deg on the extracted layout (signoff/readout.toml, corner ss_bcs).
The corner is kept as a row of the read-out's own configuration.

## A comparison in a bench redirected its output

The column bench computed the fused code with `let code = code * 2 + (bit > level)`. In ngspice's
control language `>` in a `let` line is an output redirection, so the line wrote a file and the code
was wrong. Only the echoed code used it. The benches now use `gt` and `lt` in `let` lines.

## Phase margin lost to coupling in the first layout

The first extracted read-out gave 45.5 to 51.2 deg in reset against 67.5 deg on the schematic at tt
(`signoff run signoff/readout.toml`). Metal3 tracks of BSTA and BSTB ran side by side to spines at the
far edge and coupled 21 fF, and the spines of the current-buffer nodes X and Y coupled 23 fF. The spines
now sit beside their terminals, the high-impedance nets get an empty track beside them, and the pair
row sits next to the load row. The extracted loop gives 69 to 77 deg at tt, ss and ff.

## Wide-line spaces that the kit's deck passes

A case drawn for the project's rule script showed that the kit's KLayout deck reports no M2.e for two
0.5 um Metal2 lines 0.23 um apart and no M5.f for two 12 um plates 0.59 um apart, while it reports a
wide line beside a narrow one. The first version of `scripts/layout_rules.py` measured the same way
and had the same gap. It now measures every space at which one side is wide, and it runs on the drawn
core in `make test`.

## Gain error of the extracted read-out

With the read-out simulated from its layout, the mac bench at tt gave a gain error of -5.1% and 0.75
step against -0.24% on the schematic (`signoff sim signoff/betwixt.toml mac --corner tt`). The
extracted netlist holds 21.6 fF between SUM and FB, mostly the Metal5 plate that all of Cf's bottom
plates share, under the TopMetal1 straps of SUM. That is 4.9% of Cf. The 3.7 um unit (21.1 fF) is no
longer placed, so Cf is 17 units plus the array's own wiring. The wiring does not follow the MIM corner,
so Cu/Cf moves by about 0.5% at the cap corners, against 0.27% with the full unit array.

## A TRIM bit's edge lost at the end of trim mode

In the CI run of the first cut, the zero bench's 9.5 mV sample ran its DAC on code 8 while TRIM_CODE
was 10. The bench raised SELECT, which drives the fused code onto TRIM, at the instant TRIM_MODE fell,
and the co-simulated logic evaluated its code select with TRIM_MODE low before one TRIM bit had crossed
its bridge, then never took that bit's later edge. Every bench now drives the fused code a clock before
TRIM_MODE falls, changes TRIM bits 5 ns apart, and counts a DAC code other than TRIM_CODE as an error
(row trim_handoff, 0 in all 20 samples of `signoff run signoff/betwixt.toml`). A smaller deck that
drives bx_ctrl_cosim's inputs from a d_source, TRIM_MODE falling and TRIM0 rising 0.2 ns later, kept
both edges (DAC bit 0 high at 190 ns), so the loss needs the analog bridges and was not reduced further:

```
d_cosim: TRIM_MODE falls and a TRIM bit rises 0.2 ns later
.model source d_source(input_file="lost_edge.vec")
Asource [clkd rstn cmp mode t4 t3 t2 t1 t0] source
Acore [clkd rstn cmp mode t4 t3 t2 t1 t0] [d4 d3 d2 d1 d0 c4 c3 c2 c1 c0 done] core
.model core d_cosim simulation="build/logic/bx_ctrl_cosim.so" delay=200p
Abridge [d0] [d0_a] bridge
.model bridge dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
R0 d0_a 0 1meg
.tran 0.1n 200n
.meas tran dac0 find v(d0_a) at=190n
.end
```

with `lost_edge.vec` holding the rows `0 0s 1s 0s 1s 0s 0s 0s 0s 0s`, `100n 0s 1s 0s 0s 0s 0s 0s 0s 0s` and
`100.2n 0s 1s 0s 0s 0s 0s 0s 0s 1s`.

## Solver stops at clock edges

After the comparator and phase generator were revised, the zero bench at tt stopped with "timestep too
small" at the last CLKD edge of the search, the column bench at ss at the first clock edge after wake,
the mac bench's trim run at sf in its operating point, and the pd bench at ff on the bench reference's
node RBIAS. HOLD, the inverted copy of a slow RC node, sits inside the regenerative loop of CLKD and
STROBE, and a slow HOLD let the loop flip within one time step; two more inverter stages now square it,
and the zero and rounding benches then ran through. The column at ss and the pd bench at ff still
stopped at the default tolerance, in nodes that did not move at that instant, and both ran through with
reltol=5e-4 (the zero bench had also passed with 1e-4). The configuration now sets reltol=5e-4, which
moved the zero bench's figures by under 0.01 mV, and the bench reference's IREF pin carries 20 fF of
wire, with which the pd bench at ff also ran past its stop.

## Junction charge at count 16 (open, three attempts)

The mac bench replays the node voltages of count 16's compute phase on a copy of the input pair's
SUM-side device and integrates its bulk current. At fs (85 C, 0.9 V) the charge is 0.024 step and at ff
0.017 step (`signoff sim signoff/betwixt.toml mac --corner fs`, and `ff`), against the 0.02 step that
the review set. SUM dips to 90 to 106 mV while the plates fall in 13 to 17 ns, and the source-well
junction reaches 340 to 360 mV of forward bias.

Attempts, each `signoff sim signoff/betwixt.toml mac --corner fs` on the schematic weight cell with the
read-out extracted, changing only the length of the two long devices of the plate driver's pull-down:

| plate driver | SUM minimum | peak forward bias | junction charge | mac_error |
|---|---|---|---|---|
| l = 2.5 um (as built, fall 13 to 17 ns) | 106 mV | 359 mV | 0.0244 step | 0.112 step (the last full `signoff run`) |
| l = 4 um (slower fall) | 129 mV | 345 mV | 0.0258 step | 0.158 step |
| l = 1.5 um (faster fall) | 81 mV | 374 mV | 0.0248 step | 0.098 step |

The same replay on the compute phases of other counts in the 4 um run gives 0.0026 step at count 0,
0.0088 at count 8 and 0.0258 at count 16, so nearly all of it comes with the charge step, not from the
resting bias. A run that saved OUT, SUM and the second stage over count 16's phase shows why the plate
edge hardly matters: OUT settles with a time constant of 35 to 40 ns and needs about 150 ns for its
440 mV, and SUM stays below its resting level for as long. The area of the dip is set by the loop's
speed in compute (the pair's bulk transconductance against the Miller capacitors), not by the plate's
fall: a slower fall makes the dip shallower and longer, a faster one deeper and shorter, and the
junction's charge stays between 0.024 and 0.026 step. What would move it is a faster compute loop
(more tail current, with the compensation redone for the reset loop's 55 deg at ss with bcs passives)
or less resting forward bias on the pair (its replica bias, R3); both reopen every row of the read-out
and its drawn layout. The plate driver stays at 2.5 um, and the row stays open at 0.024 step, its best
figure; the charge is inside mac_error at every corner (0.116 step at worst against 0.4).

## Operating point lost on mismatch draws, and a stimulus left dead (C12)

The first run of `make drift` stopped on its sixth ss sample: the mac bench's trim run (ss, 25 C,
1.0 V, mismatch seed 6) ended at the initial time point with "Transient op failed, timestep too
small", every node NaN, after dynamic gmin, true gmin and source stepping had all failed. The 39 other
runs passed, and `make zero-seeds` (10 more draws of the zero bench at tt) did not stop. Cause: the
operating point is taken with PD high, where the bias, the OTA, the DAC and the plate drivers carry
no current, so many nodes (the plate drivers' stacks, the OTA's inner nodes behind their footers, the
DAC's cut-off branches) are set only by femtoampere leakage, and Newton's method crawls there.
Copies of the failing deck (`op` only) converged with `itl1=300` in place of ngspice's default 100.

The second run, with `itl1=300`, finished, but two ss samples (12 and 14, at 0 C and 0.9 V) gave an
error of 16 steps: OUT sat at VBASE at counts 0 and 16. There the operating point still failed by
Newton, gmin and source stepping, and ngspice's fallback, a transient operating point, succeeded, but
the bench's digital sources then never started: the bridge that drives PD sat at its undefined
level, VDD/2, for the whole run, the buffer after it read that as high, and the column never left
power-down. The deck of sample 12 (`op` only, then 1.6 us) converged without the fallback with
`rshunt=1e14`, `rshunt=1e12` or `gmin=1e-11`, and not with `itl1` up to 3000, `itl6=1000` or more
source steps; samples 12 and 14 and the trim run of sample 6 all converge with `itl1=300
rshunt=1e14`. Fixes:

- `itl1=300 rshunt=1e14` in the `[spice]` options of `signoff/betwixt.toml` (taken out again, see
  below). A 1e14 ohm shunt carries 5 fA at 0.5 V, under the leakage that sets the power-down nodes;
  gmin was not raised, because it adds conductance across every junction.
- The benches whose figure would pass on a dead stimulus now need PD's release: the zero and supply
  decks tie their figures to a `when` measure of PD's falling edge (a figure that uses a failed
  measure is void), and the mac bench fails without it. The column, wake, pd and rounding benches
  already fail on a column left in power-down (read-back errors, no wake, wrong codes).

`make zero-seeds` and `make readback-seed` were recorded before these options; their runs had
converged without the fallback. The drift record was run again from the start, and lost two other
draws of its 40 runs (the table committed with 17f98b5): the trim run of fs seed 6 ended as the first one had (Newton,
gmin and source stepping, then the transient fallback, all failed), and the count run of ss seed 10
converged only by the fallback, left PD undefined, and was stopped by the new PD check instead of
printing an error of 16 steps. The options only move the failures to other draws.

The clean-clone run of `.ci/run` on commit 27f12d4, with `itl1=300 rshunt=1e14`, then missed the row
function at ff by one error: the column bench's first search found code 17 and its second, after PD
was raised in the middle of a search, code 16, while every earlier run with the default options had
found 17 twice. With no mismatch the ff offset lies near the boundary of codes 16 and 17, and the
options moved the comparator's decision there. Since the options only moved the operating point's
failures to other draws, they were taken out again, and the `[spice]` options are those of the last
green clean-clone run (`method=gear reltol=5e-4`). The PD checks stay.

Fix (commit 563e8dc): the column benches and the rounding bench start from an unpowered bench (the
pd bench has since gone back to its operating point, see the next entry). The
column's supply, the bench supply of the pin buffers and the clock buffer, and the reference sources
(the bench current, VREF, VBASE) rise together from 0 over 10 ns, done 10 ns before the first pin
event, with PD high from the first instant. Every source is then 0 at time 0, the operating point is
the trivial one (no stepping, no fallback), and the power-down state is reached by the transient from
a discharged column, as at a power-on. With the present options, a copy of ss seed 6's trim deck
still stops at the operating point as it was; with the ramp it runs through and finds code 10, and
ss seed 10's count deck converges at once and gives the figures of its fallback-free run. Ramping
only VDD was not enough: the operating point with the bench supplies on and the column off took the
fallback on ss seed 10's count deck, and PD's check was then passed by a stray crossing at 17 ns. So
every source ramps, PD's fall is looked for only after the first microsecond (it is released at
1.26 us or later), and the decks that took half the supply from its value at time 0 take it from the
final value. At tt the zero, mac, column, wake, supply, pd and rounding benches gave the figures of
the previous run (within 0.01 mV); start-up went from 11.5 to 4.5 ns (at ss from 161.5 to 95.5 ns), because the column's nodes now
start discharged instead of at the operating point with the bench on.
`make drift` was then run again from the start (`doc/drift.md`): all 40 runs finished, fs seed 6 and
ss seed 10 among them.

## Comparator threshold at ff on the nominal die's last compare (open)

The clean-clone run of `.ci/run` on commit 8964721, the first with the benches started unpowered,
missed the row function at ff by one error: the column bench's first search (every activation high,
restarted right after a wake) found code 17, and its second (activations low) found 16. Its pd bench
at ff also stopped with "timestep too small" at its second wake, with the error at the bench
reference's RBIAS.

Cause of the first, from copies of the ff deck with OUT, VBASE, STROBE, CMP and the DAC code written
out, once as committed and once with the sources constant as before: at the last compare of each
search the DAC is at code 17 and OUT sits 0.42 mV above VBASE in both decks and in both searches
(+0.418 and +0.420 mV, the same to 1 uV between the decks). The correct decision there is "high",
which drops the bit and gives 16: code 16 leaves 0.92 mV at OUT and code 17 2.46 mV (zero bench at
ff), so 16 is the rounded code. The comparator read that input low in both searches of the old start
and in the first search of the new one, and high in the second search of the new one. Its threshold
at ff therefore lies at about +0.42 mV, within the simulator's noise of this die's last input, and
any change of history moves the decision. The comparator bench checks decisions at +-1 and +-2 mV
only; its kickback is 0.07 mV and the bench's input error under 0.2 mV at ff. The offset sigma over
20 mismatch seeds is 1.42 mV, so on silicon this is a small part of the trim residual, but the row
asks for the same code from both searches and the nominal ff die sits on the threshold. The row
stays missed and open in `signoff/pending`; the next step is to find the comparator's systematic
offset at ff (its input pair sees OUT on one side and the VBASE network on the other) and bring it
under 0.1 mV. No attempt has been made yet.

The pd bench now starts from the operating point in power-down again (`bench_powerup=0`): its
figure is a leakage equilibrium, and its decks ran at every corner from that operating point before.
At ff it then gives 160.85 nA and passes the wake check, as before the ramp.

## Clean-clone run with lighter wire loads

The clean-clone run of `.ci/run` after the column's SUM and OUT wire estimates were cut to 15 and 5 fF
(on the argument that part of those nets now lies inside the drawn core) failed twice. Mismatch sample
11 of the zero bench stopped with "timestep too small" at 16.5 ns, at the first bit-line edge, and the
wake bench overran its 10-minute limit at every corner while records ran on the same machine. The
estimates are back at 25 and 10 fF, with which every one of the 20 samples ran in the full run before,
and the wake bench has 20 minutes.

## Column bench over its time limit

The clean-clone run of `.ci/run` on commit 1093b5f failed: the column bench had not finished at any
of its five corners after its 20 minutes. The drift record ran on three more cores at the same time
(load 11 on 8 cores), and the 1e14 ohm node shunts of the operating-point fix make a transient about
20% slower (the supply bench took 224 s before and 273 s after, at similar load). The column bench
had taken 675 s in the last full run. Fix: the column bench's limit is 30 minutes, and `.ci/run` is
run with nothing else on the machine (the shunts were later taken out, see the entry above).

## Drift table lost with one failed run

The first `make drift` wrote no table: `scripts/drift_table.py` read signoff's values.csv, which
holds no value of a row once any of its runs fails, so one stopped run out of 40 emptied the record,
and the make recipe left an empty `doc/drift.md`. Fix: the table reads the mac bench's own output in
each run's folder and lists a failed run with the reason it printed, and the recipe writes to
`build/records/` and moves the table into `doc/` only when it was made.

## Column benches with a coarser time step

To shorten CI, the column decks were tried with a 5 ns maximum step in place of 1 ns. The zero bench
at tt gave the same figures to 2 uV, but the column bench at tt lost the trim logic's state: with PD
low, the reset synchroniser's output fell at the CLKD edges at 14.01 us and 19.21 us and cleared
TRIM_CODE, so the first search read code 0 and the last hand-off fused 0. A copy with a 1 ns step and
the new pin drivers found 17 in both searches, and a copy with a 5 ns step and the old kit buffers
failed as the first did, so the step is the cause: steps of several nanoseconds across the
synchroniser flops' regeneration settle them in the wrong state. Overriding the trtol of 1 that
ngspice sets for XSPICE devices (`set xtrtol=7`, and 3) made the zero bench's search end at code 0
in the same way. Every column deck keeps the 1 ns step and the simulator's own trtol.

A 2 ns step was tried later. It kept the figures of the zero and column benches at tt within 2 uV
and the codes, and it took 14% off the zero and column runs and nothing off the mac bench's count
run, whose steps are set by the circuit. It also stopped the zero bench at tt ("timestep too small"
at 4.81 us) with the logic's 10 ps sense bridge, and, with the 100 ps bridge of the next entry, the
rounding bench at tt at 17.2 us, neither of which stops at 1 ns. The decks keep the 1 ns step.

## Zero bench with a short power-on

Releasing PD 80 ns after power-on instead of 1.26 us, to shorten the zero bench, moved the offset
before trim at tt from -1.44 mV to -2.82 mV while the trimmed error stayed at 1.80 mV. The bench
reference's 940 fF on RBIAS is charged by its own 1 uA and is still settling at that release, so
the column's bias follows it for over a microsecond. The zero bench keeps its power-on of 1.26 us.

The zero bench now follows the trim procedure: no weights are written (every activation is low, so
the plates stay on VREF whatever the latches hold), and its bench reference has 8 x 8 um on RBIAS
in place of 25 x 25 um, which settles within 300 ns of power-on. PD falls 460 ns after power-on,
and the sample before trim, the search and the hand-off keep their places after that release; the
trimmed sample is taken in the first compute phase after TRIM_MODE falls instead of the second.
At tt the offset before trim stayed at -1.4376 mV, the trimmed error moved from 1.7957 to 1.7743 mV
and the code stayed 17, over 13 cycles instead of 16. With the old filter and the new schedule the
offset before trim was -1.4715 mV, so the smaller filter is needed.

## Feedback capacitor wiring

With SUM's straps taken off the shared Metal5 plate (each unit on its own plate, the plates joined by
short Metal5 bridges away from SUM's TopMetal2 straps), the extracted wiring between SUM and FB fell
from 21.6 fF to 9.2 fF, not to the 2 fF aimed at. Single kit MIM cells extracted alone show 0.29 fF
each between the top plate and the unit's own Metal5 enclosure, 5.2 fF for 18 units before any wire
is drawn; the rest is fringe onto neighbouring plates (1.8 fF), the TopMetal2 links (1 fF), the
bridges (0.4 fF) and the reset switch (0.7 fF). Widening the pitch from 5.6 to 6.4 um saved 0.16 fF.
With the eighteenth unit drawn at 3.7 x 3.7 um as planned, Cf came to 449 fF with the wiring and
the mac bench's gain error to -2.52% at tt (error 0.340 step against mac_error_typ's 0.25). The
fractional unit is 2.8 x 2.8 um, which brings Cf with its wiring back to 17.86 Cu.

A kit MIM cell extracted alone shows 0.29 fF between its plates besides the device, none when its
Metal5 ends at the MIM edge and 0.62 fF with 2 um of enclosure: Magic applies its TopMetal1 fringe
rule to the top plate over its own enclosure, the field that the model's perimeter term (40 aF/um)
already holds, so every drawn unit is counted twice. The row unit of the weight cell now carries the
same 0.325 fF (the kit cell with its TopVia2 contact and TopMetal2 lead, extracted alone), so Cs/Cf
is a ratio of like units. The feedback units were redrawn 8 um apart in rows 12 um apart, with no
dummies, SUM on TopMetal2 straps and FB on Metal4 columns under the plates, and the fractional unit
is a MIM of 3.7 um again. The extracted SUM-FB capacitance fell from 9.0 to 7.28 fF, of which 5.87 fF
is the units' own fringe with contact and lead and 1.41 fF wiring (0.67 fF the reset switch's
risers). The mac bench's gain error was -0.93% at tt, -1.31% at ff and -0.82% at ss, and `make drift`
found two dies over mac_error's 0.4 step (seed 15, 0.434 step at fs and 0.420 at ff). The 3.7 um of
the bare ratio leaves out the loop's finite gain and SUM's load (-0.36% in the column built from
schematics alone) and the wiring (-0.3%), so the fractional unit is now 3.3 um: +0.05% at tt,
-0.34% at ff and +0.15% at ss (SUM-FB 7.13 fF). Ss lies within 0.15% of tt and ff does not
(-0.38%). The schematic column alone moves -0.18% from tt to ff, and the extracted fringe, fixed,
against the row unit's cparasitic, which follows the cap corner, adds about 0.14%. This is attempt
2; the ff aim stays open.

## Gain over corners (open, attempt 3)

Scratch decks of the column with the read-out schematic split the gain's move from tt to ff. Idle
plates sag during compute: the off device in an idle cell's pull-down stack is a long nmos, and the
kit's long nmos leaks about ten times more when hot (3.7 nA at ff and 85 C against 0.34 nA at
minimum length), which through the 190 kohm pull-up holds an idle plate 0.74 mV low at ff and
0.07 mV at tt, -0.15% of gain. The pair's source-well junction during the SUM dip takes about
-0.05%, the OTA's lower gain at ff (74.1 dB at tt, 70.6 dB at ff, loop bench) -0.02%, the settling
tail gives +0.03%, and the MIM's area and perimeter terms at bcs -0.007%. The extracted read-out
adds -0.14% for its fixed 5.87 fF of unit fringe against the row unit's cparasitic, which follows
the cap corner, and -0.04% for its 1.4 fF of wire.

Attempt 3 put the pull-down stack behind the plate resistor, so the nand3 drives the plate through
the one rhigh and every stack device is of minimum length (an idle plate then sags 0.002 mV at ff),
and held the row unit's 0.325 fF at every cap corner (`c={0.325f/cap_cpara}`), as the extraction
holds the feedback units' fringe. The mac bench with the read-out extracted gave -0.008% at tt,
-0.030% at ff, -0.099% at ss, -0.248% at fs and +0.18% at sf, so ff lies 0.022% and ss 0.091% from
tt, and each half alone leaves ff 0.17% and 0.20% from tt. The plate now falls faster (SUM's
minimum at ff 66 mV against 94 mV), and the junction charge rose from 0.0180 to 0.0187 step at ff
and from 0.0254 to 0.0256 at fs. The zero bench at tt (offset before trim 1.397 mV), wake at ss
(692 ns), noise at tt (1780 uV) and the column at tt ran as before, but the column bench at ss
stopped on "timestep too small" at 16.0037 us, 3.7 ns after a CLK rise in the second search, with
no node named, and at ff its two searches parted at the tie again. Small wire loads on the stack's
inner nodes (0.5 fF and 0.2 fF) moved the ss stop to 14.40 us and stopped the mac bench's trim run
at ff as well. The stop has the signature of the Newton runaway of the drift record: the new
nand3 output swings rail to rail in about 100 ps through minimum devices inside a 1 ns step.
Attempt 3 is not in the product.

## Power-down bench stop with the new pin drivers

The first clean-clone run with the pins driven through kit poly stopped the pd bench at ff with
"timestep too small" at 12.81 us, 0.75 us after its wake, with the trouble at the bench reference's
RBIAS, as the unpowered start of that bench had before. Copies of the ff deck ran through with the
kit buffers back (160.85 nA), with 2 kohm drivers (160.84 nA) and with 1 kohm drivers loaded by
20 fF of pin wiring each (160.85 nA). The drivers now carry that wiring load, which the macro's pins
have in any case.

## Bias after wake (open, attempt 1)

The column's bias sets the first compute phase after wake: at the first RST opening after a release
at ff with code 31, PB sat 9.8 mV low (the start-up boost pulls it below its level and it recovers
with a 60 ns time constant) and VG 66 mV high (its 1 uA replica branch settles with a 70 ns time
constant), so SUM froze 8.4 mV short of its reset level. Attempt 1 replaced the boost by replicas
of the PB, VPB and NS lines (repeated instances of each line's own devices, at its density) joined to
the lines through switches while a one-shot BST is high, repeated the VG branch (XMP4, XMN4, XMR,
XMN5) three times, put the cascode gates on IREF in power-down, and took back the mirrors' channel
charge on NB with dummies switched by PD and BSTB. On the schematic, at the first RST opening after
a 40 ns release with code 31, VG's error fell from +43 to -1.6 mV at ff and from -29 to -4.8 mV at
ss, and SUM's shortfall from 4.8 to 1.5 mV at ff and from 25 to 2.9 mV at ss. PB still dipped 3.5 mV
at ff as BST ended (switch charge and kicks on NB and IREF; a slower fall made it worse), and the
first sample after an early release at ss was still outside the band (wake 688 ns, as before). Drawn
and extracted (55 more devices, core 23833 um2 against 18949), it passed DRC and LVS, the loop at
every corner of the read-out configuration, start-up at ss (366 ns), power-down at ff (176.9 nA
against 160.8) and supply at tt (64.6 uA against 60.6), and gave wake 689 ns at ss and 534 ns at ff
with SUM 11.9 mV short at ss; its first ss wake run stopped on "timestep too small" until one row of
the layout was reordered. It is not in the product: the wake rows hold with the present bias for the
latest release of the window (689 ns at ss), and this circuit does not meet the undershoot and ss
settling it was built for, while it takes a quarter more area, 16 nA of the power-down margin and a
fragile ss run.

## Bias after wake (open, attempt 2)

The one-shot now gives way to a boost on PB and on VPB that watches its own line. A copy of the line's
diode, 35% wider than the density of a 1 uA reference sink on NB, is set against that sink, and the
shortfall is mirrored back onto the line (eight times on PB, four on VPB, where eight overshot), so
the boost fades as the line falls and ends a few mV above its level. The reference sinks switch at
the source and are held on NB in power-down, which takes back the 20 mV kick that the line mirrors'
channel charge gave NB at every wake. On the extracted layout, at the first RST opening after a 40 ns
release with code 31, PB was 1.3 mV high at ff with no undershoot (62 mV under before) and VG 13 mV
low (70 mV high before), and every early release at ff and tt passes its first sample (wake 536 ns at
ff against 680). At ss the bias arrives in about 80 ns and the OTA rails in the first reset phase,
because its load gate G, charged through MR1 and MR2, lags the tail and BSTA and BSTB overshoot, so
SUM froze up to 217 mV short (81 mV before) and the first sample still misses (wake 687 ns). With
every bias line forced to its level at release in a scratch deck the schematic OTA railed in the same
way, so what is left lies in the OTA. Power-down current rose by 2 nA and supply current by 2 uA,
and start-up at ss went from 95.5 to 192.5 ns. In the clean-clone run of commit ecb3f63, which
carried it, the comparator bench stopped at sf on "timestep too small" at 413 ns with the trouble at
IREF, the junction charge at ff rose from 0.018 to 0.043 step, and the run took 205 core-minutes.
Attempt 2 is not in the product.

## Bias after wake (open, attempt 3)

Attempt 3 changes both the bias and the OTA, because with every bias line ideal the present OTA
still rails in its first reset phase at ss (SUM 138 mV short). In bx_bias the PB, NS and VPB lines
each carry three branches instead of one (6, 6 and 3 uA) and the VG replica is repeated three times,
all as repeated instances at the same density, so every level is kept. The boost on PB watches its
line, as in attempt 2: a replica unit is set against a 1 uA sink on NB and the shortfall is mirrored
about 32 times onto PB, with a dead zone, on the boost's footer (alone it leaked 0.4 uA at ff); the
DLB one-shot boosts VPB only. The cascode gates stay on IREF in power-down, because grounding them
pulled IREF down at every wake, and a device gated by NB and switched by PD takes back the charge
that the NB mirrors push onto NB at wake (+33 mV at ff without it). In bx_ota, G, A and B are held
at VBASE in power-down, and a one-shot joins A and B to G for about 150 ns after the release. The
three-branch VPB line also brings the trim DAC's unit line down in time, which at ss had stayed at
VDD until about 140 ns after the release and set most of the old shortfall.

On the read-out schematic, SUM's shortfall at the first RST opening after an early release fell from
58.9 to 1.34 mV at ss, from 3.41 to 0.28 mV at tt and from 5.79 to 1.24 mV at ff; every early release
makes its first sample, so wake is 298, 281 and 272 ns at ss, tt and ff (688, 542 and 538 before) and
the stretch row wake_fast is met there. The rows wake_code0 and wake_code31 are then set by the late
releases (up to 550 ns), which still lose the first compute phase. PB still dips 10.2 mV at ff on the
way (-4.1 mV at the opening, VG +7.8 mV), against the aim of 2 mV. A wider NB device (7 um in place
of 5.5 um) brought that dip to 2.6 mV but stopped the pd bench at ff on "timestep too small" 9 ns after
a CLK rise. Supply current at tt rose from 60.6 to 75.7 uA, power-down current at ff from 160.8 to
175.8 nA and start-up at ss from 96.5 to 154.5 ns; the phase margin was 75.7 deg at ss and 78.6 deg at
ff, and the comparator bench at sf ran through. The 50 added devices are not drawn, so the extracted
read-out, which CI simulates, does not match this schematic, and they would add about 8% to the
time of every column bench. Attempt 3 is not in the product.

## Solver stops in the drift record

`make drift` at fs, ss, ff and sf on 2026-12-26 lost two of its 80 runs to "timestep too small",
both at 1.40 us: seed 12 at ff in its trim run (25 C, 1.0 V on the ff process) and seed 17 at ss in
its count run. ngspice named no node ("cause unrecorded"). A 100 ps sense bridge in the logic's
co-simulation, in place of 10 ps, ran both through, but the record of the landed circuit then
stopped seed 14 at sf in its trim run at the same instant, and an earlier circuit had stopped seed
16 at fs at 3.20 us, in the middle of the search.

The cause is a Newton runaway, not a breakpoint. After the CLK fall at 1.400 us the step doubles
back to the 1 ns bound within 3 ns, and RST opens and CLKD falls about 2.9 ns after CLK, on the
slow R1 ramp inside the phase generator, which no breakpoint marks. One 1 ns step (1.40285 to
1.40385 us on seed 14) then holds the whole cascade through the phase generator, the two
synchroniser flops' clock inverters and the sense buffer, at the first CLKD fall at which the
second flop's master latch has to change state. With floating-point traps set from start-up (gdb,
`set $mxcsr = 0x1f00`), the first invalid operation of the run is a square root inside PSP103 on
the first synchroniser flop, on the first try of that step. Its Newton iterates reach 3.4 V on the
phase generator's CKB at the fourth iteration, kilovolts in the second flop's latch at the
thirteenth and 1e86 before the NaN. ngspice does not put the accepted solution back after a failed
step, and the OSDI models read their terminal voltages from the last iterate, so every shorter retry
starts from the NaN and fails, and a NaN records no node. With `set ngdebug` the NaN is reported at
RBIAS, the first node of the matrix that no source fixes, which is why earlier stops seemed to lie
at the bench reference. The bridge delays only moved the breakpoints that the logic sets after each
CLKD rise, and with them the step history, so the stop moved from die to die.

Over the window from 1.3995 to 1.42 us on seed 14, the largest iterate of any attempt was 1e86 at a
1 ns maximum step, 2.72 V at 0.5 ns (the attempt is rejected and the run goes on) and 1.34 V at
0.25 ns. At 0.5 ns the trim runs of seed 14 at sf (code 16), and of seed 12 at ff and seed 16 at
fs, which had stopped on earlier circuits, ran through in 136 to 147 s (131 to 133 s for the two
that run at 1 ns), and at 0.25 ns with the same codes in 222 to 233 s. The trim deck of the mac bench
now takes a 0.5 ns maximum step, which costs CI about 1 core-minute, while 0.25 ns would cost about
8. The other column decks have the same RST edges after every CLK edge and keep 1 ns for CI's time;
their runs in CI run through, and a run that stops there fails its rows.

## Wake bench with shorter power-downs

To shorten CI, the wake bench's power-downs were cut from 2 us to 780 ns before each release (920 ns
before a late one), with the first release at cycle 3 instead of 5. The rows moved by under 0.5 ns at
tt and at ss, because each takes the late release, but the early releases at tt came sooner: 295.8
against 297.5 ns at code 16, 281.1 against 284.9 ns at code 0 and 327.3 against 336.0 ns at code 31,
and SUM's shortfall at the first RST opening fell from 8.80 to 7.00 mV at code 0
(`signoff sim signoff/betwixt.toml wake --corner tt`, and `ss`, where every release stayed within
1 ns). The column has not reached its power-down state after 780 ns, so a short power-down flatters
the wake, as the review had warned. The bench keeps 2 us of power-down before every release. The
later release of each code takes three samples instead of four and is judged against the level on
which the code's first release settled. That level equalled the later release's own fourth sample to
1 uV in the runs at tt and ss. The power-down that follows then starts a cycle sooner, and the next
code's early release at tt moved by up to 0.8 ns (335.2 against 336.0 ns at code 31) and SUM's
shortfall by 0.09 mV (8.71 against 8.80 mV at code 0), while the rows moved by under 0.1 ns: the
state a power-down leaves still depends on what came before it, even after 2 us.

## Rounding bench over its time limit

Two runs of the rounding bench at tt, one of the deck of abeedc5 and one of its shorter successor,
were stopped by signoff at the bench's limit of 10 minutes, on a host with a load of seven to nine
on eight cores; the deck of abeedc5 had taken up to 9.5 minutes in its clean-clone run.
A run at the limit is a failed row, and the rounding bench and its fault are the last runs of
`signoff run`. The limit is now 19 minutes, twice that run, and the same rule set the other benches'
limits in `signoff/betwixt.toml`. Rerun with the longer limit, the old deck took 11 min 54 s and the
new one 11 min 4 s.

## A die trimmed at the end of the DAC's range (open)

In the read-back record of 2026-12-26 (`make readback-seed`, `doc/readback_seed.md`) the fourth
mismatch sample at tt had -28.9 mV at count 0 before trim, and its search ended at code 31, the top
of the range, with 2.2 mV left after trim. At the nominal DAC step of 3.23 mV that offset wants code
25, so this die moved OUT by about 31 mV over 15 codes, near 2.1 mV a code. The read-back and the
zero-count row were met on it, but a die with a somewhat larger offset of the same sign would end
outside the range. The cause has not been looked for: the DAC step under mismatch is measured by no
bench, and the model's yield record (`doc/model_yield.md`) holds the step at its nominal value, so
it does not see such dies. The DAC step of every mismatch sample belongs in the zero bench.

## Model bench stopped on a deck copied from the mac bench

After the column benches moved PD's release into the first cycle, the model bench at tt stopped with
"measure pd_release: out of interval" (`signoff sim signoff/betwixt.toml model --corner tt`). Its
column run used its own copy of the mac bench's count deck, which still looked for PD's fall after
the first microsecond and sampled from cycle 6, while the shared count stimulus now releases PD at
160 ns and samples from cycle 3. The copy was first brought in line and then removed: the model bench
runs its column in `bench/mac_count.sp`, so the two cannot drift apart again. The figures at tt were
the same to the last digit before and after (error_mv 0.506, step_mv 28.030).

## Clean-clone runs over the core-minute budget (open)

The clean-clone run of `.ci/run` on commit 001edd9 (2026-12-27) was green in 50.3 minutes and
250.8 core-minutes, against 216.5 for the same benches in the run of 9104dac. The host's speed
moved more than the benches did: one copy of the zero bench's deck at tt took 108 s at 08:40 and
183 s at 09:40 the same morning, each time beside two to four other runs (six copies at once took 5%
more CPU each than one alone). Two cuts followed. The offset before trim at every corner comes from
the column bench's count-0 sample, so the zero bench runs only its 20 mismatch samples, and the
half-unit fault is caught by a new DAC-bench row (dac_half_unit) instead of the rounding bench. The
clean-clone runs of aad2766 and 40d10df were green in 75.8 and 78.5 minutes and 391.9 and 396.5
core-minutes, on a host that ran the same column deck at tt in 1021 and 1011 s against 555 s. At the
morning's speed the cuts come to about 17 core-minutes, about 234 in all. Every reading is over the
180 core-minutes, and the item stays open (`ci-budget` in `signoff/pending`). The time limits of the
column, wake, pd, mac, rounding and zero benches went up to keep twice the slow host's longest runs.

## Default relative tolerance, tried again for CI's time

With `method=gear reltol=1e-3` in the `[spice]` options, the zero bench at tt took 11% less CPU
(23,287 against 26,092 Newton iterations) and its figures moved by under 2 uV, but in a full
`signoff run` of `signoff/betwixt.toml` the column bench at ss stopped at 205 ns with "timestep too
small" (cause unrecorded), as it had before reltol=5e-4 was set. The options stay at 5e-4.

## Wake bench with a coarser time step

The wake bench at tt with a 2 ns and a 5 ns maximum step took 22% and 33% less CPU than with 1 ns,
but the early release at code 31 came at 328.5 and 324.1 ns instead of 335.2 ns, and SUM's shortfall
at the first RST opening at code 16 was 1.90 and 1.89 mV instead of 0.87 mV. The bench keeps 1 ns.
