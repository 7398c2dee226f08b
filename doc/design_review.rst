Design review
=============

The plan was reviewed before design work, and a second reading of the plan added case S1. Each row
gives the failing case, its severity, the fix carried by the design, and the test or run that covers
it. A row whose covering test is not built yet says so, and its test stands in ``signoff/pending``.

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
     - Row zero_error (zero bench, 20 samples at tt). The short case with the offset placed just
       above and just below a code boundary is not built yet (pending ``round-case``).
   * - R2
     - With a NAND SR latch behind the pMOS-input StrongARM, both outputs go high during the
       StrongARM's reset and the decision is lost before the logic reads it at CLKD.
     - high
     - NOR SR latch in ``bx_comparator``, which holds through the reset.
     - Comparator bench (both signs, read 30 ns after the strobe and again just before the next
       strobe), row comparator_decisions; column bench trims the column.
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
     - Unit current from a bulk-driven replica transconductor driven by a resistor fraction of
       VREF - VBASE. Still open: the first cut copies the bias mirror.
     - Not built yet (pending ``dac-replica`` and ``drift-sweep``).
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
     - Icarus reset test releasing PD at a CLKD edge and recovery slack in the flow: not built yet
       (rows logic_reset, setup_slack, hold_slack pending).
   * - R10
     - A single square Cf has a perimeter share of 0.6% against 2.6% for Cu, so Cu/Cf moves by
       0.27% at the cap corners.
     - medium
     - Cf is 17 units of 4 x 4 um and one of 3.70 x 3.70 um.
     - Row mac_error at ff (cap bcs) and ss (cap wcs).
   * - S1
     - The trim logic's reset synchroniser sat behind the header. When PD falls the reset request
       is gone while the two flops come up unpowered and random, so the logic can leave reset at
       once with a random search state and TRIM_DONE, and the tester fuses a wrong code.
     - high
     - The synchroniser is two kit flip-flops on the permanent VDD in ``bx_column``, cleared by PD,
       so the logic stays in reset for two CLKD edges after its supply returns. A PD pulse is
       required after power-on.
     - Row ctrl_wake_reset (pd bench: one wake with the logic as kit gates behind the header).
