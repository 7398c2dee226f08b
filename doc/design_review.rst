Design review
=============

The plan was reviewed before design work (R1 to R10), a second reading of the plan added case S1,
the first cut that ran end to end was reviewed by reading and by short simulations (C1 to C12), the
revised plan was read once more (D1 to D5), and the column with its corners closed and the read-out
drawn was reviewed by reading and by scratch simulations (E1 to E6), and the plan for the model,
the trim logic's benches and its flow was read against the landed column and a stock flow run on
the trim logic (F1 to F5). Each row gives the failing
case, its severity, the fix carried by the design, and the test or run that covers it. A row whose covering test is not built yet
says so, and its test stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - R1
     - A five-step search truncates, so the residual lies anywhere in one LSB. With the worst
       comparator offset of 20 samples the zero-count error reaches 8.5 mV against 7 mV.
     - high
     - A half unit in ``bx_trim_dac`` is steered to boost node B while trimming and to A outside
       trim mode, so the search result is rounded to within half an LSB.
     - Row zero_error (zero bench, 20 samples at tt). Rows round_trim and round_cases (round bench:
       seven searches with the comparator's reference stepped by 0.6 mV across a code boundary, each
       judged against the nearest code of a normal-mode staircase). Row dac_half_unit (DAC bench:
       mid code in trim mode against the staircase, -0.6 to -0.4 LSB at tt, ss and ff), with the
       planted fault ``half_unit_steering``.
   * - R2
     - With a NAND SR latch behind the pMOS-input StrongARM, both outputs go high during the
       StrongARM's reset and the decision is lost before the logic reads it at CLKD.
     - high
     - NOR SR latch in ``bx_comparator``, which holds through the reset.
     - Comparator bench (both signs, read at the CLKD edge), row comparator_decisions; column bench
       trims the column.
   * - R3
     - With the pair's gates at VSS the pair's V_SD falls to 0.02 to 0.05 V at sf, 0.9 V, 0 C, the
       pair leaves saturation and A0 drops toward 50 dB.
     - high
     - The gate bias of the input pair comes from a replica of pair and load in ``bx_bias``.
     - Loop bench prints a0_db and pair_vsd_mv at every corner; row mac_error at sf and ff.
   * - R4
     - A pMOS second stage holds node A at VDD minus its V_SG while the load holds it at V_GS, and
       the difference moves OUT by 13 to 22 mV between the trim point and a corner.
     - high
     - nMOS common-source second stage on node A at the load's current density, pMOS third stage.
     - Rows mac_error_typ and mac_error (mac bench trims at 25 C and 1.0 V, then runs at the corner).
   * - R5
     - The DAC corrects a current offset through gmb, which falls with temperature, so a 24 mV
       correction made at 25 C is 3.6 to 4.8 mV off at 85 C. The corner rows carry no mismatch.
     - medium
     - Unit current from a bulk-driven replica transconductor in ``bx_trim_dac``, at the pair's
       current density, driven by a kit-resistor fraction of VREF - VBASE.
     - Row dac_lsb at every corner; ``make drift`` (20 seeds trimmed at 25 C and 1.0 V on fs and ss,
       run at fs, 85 C, 0.9 V and ss, 0 C, 0.9 V; ``doc/drift.md``): all 40 runs finished, worst
       error 0.281 step, 9 offsets at count 0 over the 0.07 step drift term (worst 0.104 step).
   * - R6
     - Every reset returns OUT to VBASE, so a wake measured as "OUT stays in the band" never ends,
       and the first valid sample comes 750 to 800 ns after release.
     - high
     - ``bx_phase`` holds RST closed through power-down, so the reset phase in which PD falls is
       the first. Wake is measured over the sampled compute phases.
     - Rows wake and wake_fast (wake bench).
   * - R7
     - The power-down row left out the trim logic, which leaks 0.3 to 1 uA at ff, 85 C, and the
       first 2 us after entry carry about 110 nA of bias-gate charge.
     - high
     - A pMOS header in ``bx_column`` switches off the logic's supply in power-down.
     - Row pd_current (pd bench: the logic as kit gates behind the header, last 2 us of 10 us,
       first window printed as idd_first_na).
   * - R8
     - Activations changing 0 to 20 ns after CLK rises move the plates while the ADC samples.
     - high
     - ACT, PD and TRIM_MODE change 40 to 180 ns after CLK rises, after EVAL has fallen.
     - Every column bench drives them 60 ns after the rise (wake: PD at 40 ns).
   * - R9
     - PD released on a CLKD edge is a recovery violation that can skip a search step.
     - high
     - Two-flop reset synchroniser on CLKD, PD moved to the 40 to 180 ns window.
     - Row logic_reset (Icarus reset test: PD released on a CLKD rise, 0.1 ns and 5 ns either side
       of it, inside the high phase and about the fall, with CLKD free-running and held high through
       power-down, in and out of trim mode; every output checked for X and Z). The flow prints the
       recovery and removal slack of rst_n (rows setup_slack and hold_slack).
   * - R10
     - A single square Cf has a perimeter share of 0.6% against 2.6% for Cu, so Cu/Cf moves by
       0.27% at the cap corners.
     - medium
     - Cf is 17 units of 4 x 4 um. The drawn array's 21.6 fF of wiring between SUM and FB takes the
       place of the planned 3.70 x 3.70 um unit, so the perimeter share holds for 95% of Cf and the
       ratio moves about 0.5% at the cap corners.
     - Row mac_error at ff (cap bcs) and ss (cap wcs), on the extracted read-out.
   * - S1
     - The trim logic's reset synchroniser sat behind the header. When PD falls the reset request
       is gone while the two flops come up unpowered and random, so the logic can leave reset at
       once with a random search state and TRIM_DONE, and the tester fuses a wrong code.
     - high
     - The synchroniser is two kit flip-flops on the permanent VDD in ``bx_column``, cleared by PD,
       so the logic stays in reset for two CLKD edges after its supply returns. A PD pulse is
       required after power-on.
     - Row ctrl_wake_reset (pd bench: one wake with the logic as kit gates behind the header).
   * - C1
     - The DAC's nMOS steering switches, gates at VDD, starve the 16- and 8-unit groups into boost
       node A at ss, 0.9 V, 0 C, so the DAC adds -14 mV at mid code and a code fused at 1.0 V does
       not hold at 0.9 V.
     - high
     - pMOS steering switches sized by bit weight.
     - Rows dac_lsb, dac_dnl, dac_monotonic, dac_range_low and dac_range_high (DAC bench, 32 codes at
       count 0 in compute) at every corner; row function at ss.
   * - C2
     - Boost node A is pinned by the second stage's gate voltage while B follows the load, and the
       second stage's drain follows VDD, so the untrimmed offset moves from -2 mV at ss to +10 mV
       at ff.
     - high
     - The second stage is cascoded from a two-diode bias, so its drain sits one gate voltage above
       ground, as the load's drains do, at every supply.
     - Rows offset_untrimmed (7 mV) and offset_untrimmed_aim (5 mV, stretch): the column bench's
       count-0 sample at mid code before trim, without mismatch, at every corner; row function.
   * - C3
     - The reset switch's channel charge puts +2.5 to +4.9 mV on OUT when RST opens.
     - high
     - A half-size dummy on SUM in ``bx_readout``, driven by the complement of RST.
     - As C2.
   * - C4
     - Kickback from the StrongARM adds 2 to 6 mV to the decision when OUT and VBASE are driven
       through their real impedances, and the old comparator bench drove both through equal rppd.
     - high
     - A preamplifier with cascoded outputs ahead of a cascoded StrongARM, on only in trim mode.
     - Comparator bench with the real read-out on INP and the column's VBASE network on INN: rows
       comparator_decisions and comparator_kickback (stretch, 1 mV); comparator offset bench, row
       comparator_offset (sigma of 20 samples, 2.0 mV); row zero_error.
   * - C5
     - CLKD samples CMP 3.5 ns after the decision is ready at ff, a late decision leaves the last
       cycle's result in the latch, and one nor2_2 drives every clock pin of the logic.
     - high
     - The comparator gives BUSY until it has decided, and ``bx_phase`` holds CLKD until at least
       5 ns after BUSY falls. CLKD is buffered, and the comparator's latch is cleared whenever it
       is not enabled, so no bench sets it with a .nodeset.
     - Row comparator_ready (at least 5 ns at every corner), with CLKD loaded as the logic loads it.
   * - C6
     - With the EVAL device at the output end of the NAND3 stack, a row with weight 1 and
       activation 0 shares the plate's charge with the stack when EVAL rises, and OUT moves 1.7 mV
       near the sample at ss.
     - medium
     - EVAL device at the ground end of the stack.
     - Rows function and mac_error at ss.
   * - C7
     - Static figures were sampled 740 ns after PD was released, before the column had settled.
     - medium
     - Every bench of a static figure samples at least 1 us after release. The mac bench prints the
       fitted offset and gain error.
     - Column, zero and mac benches (offset_mv and gain_error_pct printed by the mac bench).
   * - C8
     - Wake was 657 to 683 ns at four corners, because the bias settled 350 to 450 ns after PD fell.
     - high
     - NB stays on its mirror gates in power-down, and a one-shot boost sinks extra current from PB
       and VPB for about 100 ns after PD falls. No current is held in power-down.
     - Rows wake, wake_fast (stretch) and pd_current.
   * - C9
     - The loop bench loaded OUT with 5 fF for the comparator and replaced the DAC by a stand-in at
       another operating point.
     - medium
     - The loop and noise benches use the real ``bx_comparator`` and ``bx_trim_dac`` at mid code.
     - Rows phase_margin and readout_phase_margin, row noise (stretch).
   * - C10
     - At count 16 SUM dips to 89 mV and the pair's source-well forward bias reaches 383 mV, and the
       junction's charge at ff and fs, 85 C, was not measured.
     - medium
     - The mac bench prints SUM's minimum and the peak forward bias at every corner, and replays the
       node voltages of count 16's compute phase on a copy of the pair's SUM-side device to integrate
       the charge its bulk carries into SUM.
     - Row junction_charge (0.02 step at ff and fs), still missed at fs with 0.024 step (pending):
       a slower and a faster plate fall gave 0.0258 and 0.0248 step, because the dip lasts as long
       as the compute loop takes to settle (``doc/failures.md``).
   * - C11
     - SELECT rose at the instant TRIM_MODE fell, and the co-simulated logic lost one TRIM bit's
       edge on some mismatch draws, so the DAC ran a code other than TRIM_CODE.
     - high
     - The tester drives the fused code a clock before TRIM_MODE falls, as the trim procedure says,
       and benches change the TRIM pins one bit at a time.
     - Row trim_handoff (zero bench, 20 samples); the column bench counts a DAC code other than
       TRIM_CODE as an error. The lost edge is kept in ``doc/failures.md``.
   * - C12
     - The comparator read "high" 6 mV below its threshold on one CI sample, and one further draw
       stopped the zero bench with "timestep too small".
     - high
     - As C4 for the first. The second is searched for outside CI by ``make zero-seeds`` and
       ``make drift``; the stops found there are operating points taken in power-down, where many
       nodes are set only by leakage. More Newton iterations and a 1e14 ohm shunt on every node
       (``itl1=300 rshunt=1e14``) only moved the failures to other draws and were taken out again.
       The column benches (not the pd bench) and the rounding bench now start unpowered: every supply
       and reference rises from 0 over 10 ns, so the operating point is the trivial one and the
       power-down state is reached by the transient. The benches whose figure would pass on a
       column left in power-down need PD's release, which comes in the first cycle, after 100 ns
       (``doc/failures.md``).
     - Row comparator_offset; ``make zero-seeds`` (``doc/zero_seeds.md``: 10 draws of another seed
       at tt, none stopped, worst trimmed error 2.69 mV in its run of 2026-12-26); ``make drift``
       (``doc/drift.md``: all 40 runs of 20 seeds finished after the ramp, where
       the run before it lost 2 to the operating point).
   * - D1
     - VPB carries 2.7 pF and is pulled from VDD by 1 uA, so a die far from mid code is 0.9 step off
       at the first samples after wake, which a wake bench at mid code cannot see.
     - high
     - The boost of C8 also drives VPB, and the replica DAC puts far less gate on VPB.
     - Rows wake_code0 and wake_code31 at every corner.
   * - D2
     - Holding PB in power-down costs about 2 uA, and each kit cell added on VDD costs 5 to 18 nA at
       ff, 85 C.
     - high
     - A one-shot boost with no hold. The pd bench contains every cell on VDD.
     - Rows pd_current and wake.
   * - D3
     - A drift run at tt cannot fail, while at fs, 85 C, 0.9 V a correction of 12 mV with the
       unfavourable sign passes 0.4 step.
     - high
     - The replica transconductor of R5, and a drift record at fs and ss.
     - ``make drift`` (``doc/drift.md``): all 40 runs finished, none over 0.4 step (worst 0.281
       step at fs); 9 offsets at count 0 are over the 0.07 step drift term (worst 0.104 step), a
       figure that also holds the trim residual of up to 0.06 step.
   * - D4
     - A read-back decoded against VBASE misreads a weight on a die whose offset before trim is over
       half a step.
     - high
     - Each one-hot sample is decoded against a count-0 sample taken after the same wake.
     - Row function; ``make readback-seed`` (``doc/readback_seed.md``): the column bench on CI's first
       six mismatch seeds at tt, 0 errors on each, among them the sixth with +23.8 mV before trim
       (code 10 found, fused and run).
   * - D5
     - The planned rows at five corners, the faults, the model and the flow push CI toward 40
       minutes.
     - medium
     - New rows at tt only where the specification sets no corners, faults on short block benches,
       bad inputs folded into the column run, one shared stimulus file for the column benches.
     - The time of ``.ci/run``, stated in the README.
   * - E1
     - At ff the column bench's two searches saw the same input at every compare, to within 0.3 uV,
       and read the last one (+0.43 mV, the comparator's threshold at ff) once low and once high,
       so the row function tested a tie that the solver's tolerance decides.
     - high
     - The column bench judges what the trim must do. The two searches' compare inputs (OUT -
       VBASE at each compare while they try the same code) must agree within 50 uV, and each
       search's code is handed over and its count-0 residual must lie within 3.75 mV (half the
       dac_lsb limit plus the comparator_offset limit). The strict comparison of the two codes is
       printed as its own figure.
     - Row function at every corner (largest difference of the compare inputs 10 to 21.5 uV,
       residuals 0.79 to 1.81 mV in magnitude, clean-clone run of bcc7f95); row trim_repeat
       (column.code_mismatch), 0 at every corner in that run.
   * - E2
     - At the first RST opening after a release at ff with code 31, PB was 9.8 mV low and VG 66 mV
       high, so SUM froze 8.4 mV short and the first sample was 15.5 mV off (26.8 mV at ss). The
       wake bench released PD only at the early end of the window, and codes 0 and 31 followed
       800 ns of power-down.
     - high
     - The wake bench releases PD 40 ns and 180 ns after a CLK rise, each after 2 us of power-down,
       at codes 16, 0 and 31, takes the worse release for each row and prints SUM's shortfall at
       the first RST opening after an early release. The bias redesign is open after three attempts
       (``doc/failures.md``). The second, a boost on PB and VPB that watches its own line, brought
       PB from above with no undershoot and made the first sample at ff and tt, but at ss the OTA's
       load gate lags the bias and the OTA rails in the first reset phase, and in CI it stopped the
       comparator bench at sf and doubled the junction charge at ff. The third adds faster bias
       lines and holds the OTA's first stage at VBASE in power-down. On the read-out schematic it
       brings SUM's shortfall to 1.34 mV at ss and 1.24 mV at ff (58.9 and 5.79 mV before) and every
       early release makes its first sample, while PB still dips 10.2 mV at ff. Its 50 devices are
       not drawn yet, so neither is in the product.
     - Rows wake, wake_code0 and wake_code31 at every corner for the worse release; wake_fast
       (stretch); sum_shortfall_mv printed. The bias items stand in ``signoff/pending``.
   * - E3
     - The noise row integrated the compute configuration's .noise from 100 Hz, counting the
       floating SUM's leakage noise as if SUM were never reset, and multiplied the frozen reset
       noise by 1 + Cs/Cf.
     - medium
     - The noise bench weights the compute spectrum by the double sampling over the 190 ns
       between RST opening and sample below 1/(6T), counts the reset noise frozen at the opening
       with the measured SUM gain, and adds the plate drivers (an upper estimate) and the ADC's
       kT/C; it prints each part and says that the total is a .noise estimate.
     - Row noise (stretch), with its parts printed.
   * - E4
     - Cf was 17 MIM units plus 21.6 fF of wiring between SUM and FB, which does not follow the
       cap corner, so the gain error moved from -0.59% at tt to -1.30% at ff.
     - medium
     - The eighteen MIM units (17 of 4 um and a fractional one) stand 8 um apart in rows 12 um
       apart, each on its own Metal5 plate, with SUM on TopMetal2 straps and FB on Metal4 columns
       under the plates. The kit's extraction counts each unit's enclosure fringe (0.29 fF) on top
       of the model's perimeter term, so the weight cell's unit carries the same 0.325 fF and Cs/Cf
       stays a ratio of like units. The wiring besides the units' own fringe is about 1.4 fF. The
       fractional unit is 3.3 um rather than 3.7 um, which takes back the loop's finite gain and
       the wiring at tt. A third attempt, measured cause by cause, is recorded in
       ``doc/failures.md``: idle plates sag at ff through the leak of the long pull-down stack, and
       the fixed extracted fringe does not follow the cap corner. A minimum-length stack behind the
       plate resistor with the row unit's fringe held at every cap corner brought ff within 0.022%
       of tt, but it stopped the column bench at ss, so it is not in the product.
     - The mac bench prints sum_fb_wire_ff (7.13 fF, most of it the units' fringe) and
       gain_error_pct at every corner: +0.05% at tt, -0.34% at ff, +0.15% at ss. The aim of 0.15%
       from tt is met at ss and not at ff, where the column from schematics alone already moves
       -0.18%; three attempts are in ``doc/failures.md`` and the item stands in ``signoff/pending``.
   * - E5
     - CI took 52 minutes on 8 cores and 322 core-minutes, over 160 minutes on a machine with 2
       cores, before the model and the flow join it.
     - high
     - The column benches drive their pins through kit poly instead of 42 kit buffers, and the
       tester's choice between the vector code and TRIM_CODE is XSPICE logic driving the TRIM pins
       through the same poly instead of five kit multiplexers. The zero bench follows the trim
       procedure: no write, a bench reference that settles in 300 ns, PD released in the first
       cycle. The comparator and DAC rows, which the specification sets
       no corner, run at tt, ss and ff. Maximum steps of 5 ns and 2 ns were tried and stopped or
       upset the runs (``doc/failures.md``), so the 1 ns step stays. The zero bench hands the code
       back one clock after TRIM_DONE (11 cycles), the column bench samples each hand-off in the
       first compute phase after TRIM_MODE falls and cuts its first search with a one-cycle
       power-down (47 cycles instead of 56), the mac, supply and rounding benches release PD in
       their first cycle, and signoff runs at most six simulations at once. The newest run is over 180 core-minutes on a slower host, and
       the item stands in ``signoff/pending``.
     - The time of ``.ci/run`` in the README: 49 minutes and 222 core-minutes in the clean-clone
       run of commit bcc7f95, on a host that ran unchanged benches about 40% slower than the run of
       commit 9654c5c (31 minutes and 164.5 core-minutes); 52 minutes and 322 before the repair.
   * - E6
     - ``make drift`` ran fs and ss only. At ff one die reached 0.402 step and one stopped the
       solver after PD's release in its trim run.
     - medium
     - The drift record covers fs, ss, ff and sf. The feedback array of E4, with its fractional
       unit sized to centre the gain at tt, takes the ff dies back under 0.4 step. The solver stop
       was a Newton runaway in one 1 ns step across the RST opening after a CLK fall, in the
       synchroniser's latch, until PSP returned NaN and every retry started from it; the mac
       bench's trim deck now takes a 0.5 ns maximum step (``doc/failures.md``).
     - ``make drift`` on the landed circuit (``doc/drift.md``): 80 of 80 runs finished, none over
       0.4 step (worst 0.299 step at ff, a die at code 31), 34 offsets at count 0 over the 0.07 step
       drift term, which also holds the trim residual.
   * - F1
     - The landed benches took 164.5 and 222.1 core-minutes on two hosts, and the model bench, its
       fault and the flow add about 21. A feedback fault written into the read-out's SPICE file
       changes nothing that is simulated, because every bench takes the extracted read-out, and a
       model row without a corner list runs the model bench at five corners.
     - high
     - The landed decks are shortened and the longest runs start first. The model bench runs one
       column at a fixed code and short block runs, every model row and the model fault run at tt
       alone, and the feedback fault is a patch to ``layout/bx_readout.py`` with the layout rebuilt.
     - The time of ``.ci/run`` in the README: 216.5 core-minutes in the clean-clone run of commit
       9104dac, 250.8 in that of 001edd9 and 396.5 in that of 40d10df, on a host that ran the same
       column deck 1.8 times slower, with the column transient 412 us against 525 us before, over
       the 180 core-minutes (``ci-budget`` in ``signoff/pending``). Row model_step (27.3 to 28.7 mV
       at tt, 28.03 mV) with the planted fault ``feedback_unit_missing`` (one feedback unit left out of the
       drawn array: 29.69 mV).
   * - F2
     - A step taken from bare MIM units leaves out the 0.325 fF of drawn-unit fringe that every row
       unit carries, 1.32% of Cu or 5.9 mV at count 16, more than the model_error limit.
     - high
     - The model bench's step run drives the plates through sixteen ``bx_weight_cell`` instances
       with the column's SUM load, and prints its step beside the slope fitted on the transistor
       column.
     - Model bench at tt: step_mv 28.030 and column_step_mv 28.015, 0.015 mV apart; row model_error.
   * - F3
     - The half unit had the wrong sign in the plan. In trim mode it goes to boost node B, so trim
       mode acts as code - 0.5. With h = +0.5 the model's search ends one code low on every die.
     - high
     - h is measured at code 16 with TRIM_MODE high and low and enters the model as HALF_UNIT.
     - Model bench prints half_unit_lsb (-0.545 at tt). Row logic_bench: the self-checking bench
       holds the tt case of code 17 from +2.03 mV, both sides of every code boundary, and the planted
       fault ``cmp_polarity``.
   * - F4
     - With the input window and the output due time both stated against CLKD over every corner,
       the stock flow reports -2.48 ns of setup slack at the slow corner on the path from TRIM_MODE
       through the code select to dac_code, which no repair can close.
     - medium
     - The pass-through from TRIM and TRIM_MODE to dac_code is one 20 ns set_max_delay budget, and
       the flop paths stay on CLKD.
     - Rows setup_slack and hold_slack (flow bench, worse of the slow and fast corners with a 5%
       derate); the flow also prints the pass-through slack.
   * - F5
     - A flow block that holds the reset synchroniser with bx_ctrl puts both behind the header, so
       the synchroniser loses its state in power-down, or on the permanent supply, where its 73
       cells leak 0.3 to 1 uA at ff and 85 C.
     - high
     - The flow implements bx_ctrl alone. The synchroniser stays as the column's two always-on kit
       flip-flops, and rst_n is an input launched from CLKD.
     - Recovery and removal slack of rst_n printed by the flow bench; row ctrl_wake_reset (pd bench,
       the logic as kit gates behind its header at ff).
