# Corner crossings

Run on 2026-12-25 with the read-out extracted and the other blocks from their schematics, outside CI, by `make crossings`:

    signoff sim build/records/crossings.toml loop comparator dac startup wake --corner ss,ff_low,ss_bcs,ff_wcs

ff_low is ff at 0.9 V and 85 C with bcs passives, ss_bcs is ss at 0.9 V and 0 C with bcs passives, ff_wcs is
ff at 1.1 V and 85 C with wcs passives; ss is the locked slow and cold corner. Rows missed here are listed as
missed, as printed.

```
wake ss: release=1.6411e-06..8.0411e-06, settled=0.42265..0.51913, value=0.33603..0.54756, wake_ns=687.9, wake_code0_ns=685.93, wake_code31_ns=690.89
wake ff_low: release=1.6408e-06..8.0408e-06, settled=0.41754..0.52119, value=0.41753..0.53461, wake_ns=259.73, wake_code0_ns=260.12, wake_code31_ns=683.65
wake ss_bcs: release=1.6411e-06..8.0411e-06, settled=0.42085..0.51808, value=0.32594..0.53923, wake_ns=664.49, wake_code0_ns=662.01, wake_code31_ns=668
wake ff_wcs: release=1.6407e-06..8.0407e-06, settled=0.41883..0.52202, value=0.41882..0.54253, wake_ns=700.28, wake_code0_ns=270.8, wake_code31_ns=703.76
loop ss: pm_deg=73.623, pm_reset_deg=73.623, pm_compute_deg=88.96, ugf_mhz=5.5639, a0_db=74.364, pair_vsd_mv=161.14, fwd_mv=303.28
loop ff_low: pm_deg=69.989, pm_reset_deg=69.989, pm_compute_deg=86.74, ugf_mhz=5.3871, a0_db=70.807, pair_vsd_mv=204.52, fwd_mv=219.08
loop ss_bcs: pm_deg=62.69, pm_reset_deg=62.69, pm_compute_deg=83.824, ugf_mhz=6.6353, a0_db=74.185, pair_vsd_mv=157.83, fwd_mv=300.23
loop ff_wcs: pm_deg=86.148, pm_reset_deg=86.148, pm_compute_deg=92.223, ugf_mhz=4.3368, a0_db=70.692, pair_vsd_mv=213.69, fwd_mv=227.15
startup ss: startup_ns=95.5
startup ff_low: startup_ns=18.5
startup ss_bcs: startup_ns=132.5
startup ff_wcs: startup_ns=29.5
comparator ss: held_p=0.24805, held_n=0.25, stepped_p=0.25017, stepped_n=0.25, base_p=0.2481..0.25181, base_n=0.25, high_p=0.24811..0.25182, low_p=0.24809..0.2518, high_n=0.25001..0.25001, low_n=0.24999, strobe_t=4.0148e-07..1.6015e-06, ready_t=4.0489e-07..1.6047e-06, clkd_t=4.238e-07..1.6239e-06, held=-1.1276e-06..0.9, busy_t=4.0413e-07..1.6042e-06, hold_t=4.2292e-07..1.623e-06, wrong=0, ready_margin_ns=18.898, decide_ns=3.829, hold_ns=18.782, kickback_mv=0.0121, input_error_mv=0.1907
comparator ff_low: held_p=0.24927, held_n=0.25, stepped_p=0.25135, stepped_n=0.25, base_p=0.24814..0.25189, base_n=0.25..0.25, high_p=0.24817..0.25192, low_p=0.24812..0.25187, high_n=0.25003, low_n=0.24999, strobe_t=4.0105e-07..1.6011e-06, ready_t=4.0235e-07..1.6022e-06, clkd_t=4.1352e-07..1.6135e-06, held=-2.1871e-05..0.89995, busy_t=4.0201e-07..1.602e-06, hold_t=4.1154e-07..1.6116e-06, wrong=0, ready_margin_ns=11.142, decide_ns=1.323, hold_ns=9.5271, kickback_mv=0.031, input_error_mv=0.1362
comparator ss_bcs: held_p=0.24784, held_n=0.25, stepped_p=0.24996, stepped_n=0.25, base_p=0.24811..0.25179, base_n=0.25, high_p=0.24812..0.2518, low_p=0.2481..0.25177, high_n=0.25002..0.25002, low_n=0.24999, strobe_t=4.0148e-07..1.6015e-06, ready_t=4.0465e-07..1.6047e-06, clkd_t=4.2091e-07..1.6213e-06, held=-1.1369e-06..0.90001, busy_t=4.0391e-07..1.6043e-06, hold_t=4.2005e-07..1.6204e-06, wrong=0, ready_margin_ns=16.238, decide_ns=3.624, hold_ns=16.134, kickback_mv=0.0192, input_error_mv=0.2143
comparator ff_wcs: held_p=0.25041, held_n=0.25, stepped_p=0.25248, stepped_n=0.25, base_p=0.24816..0.25195, base_n=0.25..0.25, high_p=0.24837..0.25214, low_p=0.24813..0.25192, high_n=0.25016..0.25018, low_n=0.24999..0.24999, strobe_t=4.0089e-07..1.6009e-06, ready_t=4.017e-07..1.6016e-06, clkd_t=4.1135e-07..1.6114e-06, held=-4.3422e-05..1.0999, busy_t=4.015e-07..1.6015e-06, hold_t=4.0922e-07..1.6092e-06, wrong=0, ready_margin_ns=9.641, decide_ns=0.826, hold_ns=7.72, kickback_mv=0.2021, input_error_mv=0.1639
dac ss: sample=0.19908..0.29609, base=0.25017, lsb_mv=3.1294, dnl_lsb=0.03075, nonmonotonic=0, range_low_mv=47.83, range_high_mv=49.181, mid_code_mv=-3.2538
dac ff_low: sample=0.19569..0.29993, base=0.25028..0.25028, lsb_mv=3.3626, dnl_lsb=0.038388, nonmonotonic=0, range_low_mv=51.213, range_high_mv=53.028, mid_code_mv=-3.3758
dac ss_bcs: sample=0.19865..0.29621, base=0.25023, lsb_mv=3.147, dnl_lsb=0.028333, nonmonotonic=0, range_low_mv=48.105, range_high_mv=49.453, mid_code_mv=-3.4689
dac ff_wcs: sample=0.1964..0.30072, base=0.25021, lsb_mv=3.3651, dnl_lsb=0.03934, nonmonotonic=0, range_low_mv=51.236, range_high_mv=53.083, mid_code_mv=-2.5688
row wake, met on the schematic: 700.2758 ns (at most 1000) at ff_wcs; 4 values from 259.73 to 700.28
row wake_fast, missed on the schematic: 700.2758 ns (at most 400) at ff_wcs; 4 values from 259.73 to 700.28, 3 outside
row phase_margin, met on the schematic: 62.69 deg (at least 55) at ss_bcs; 4 values from 62.69 to 86.148
row startup, met on the schematic: 132.5 ns (at most 2000) at ss_bcs; 4 values from 18.5 to 132.5
row comparator_decisions, met on the schematic: 0 (at most 0) at ss; 4 values from 0 to 0
row comparator_ready, met on the schematic: 9.641 ns (at least 5) at ff_wcs; 4 values from 9.641 to 18.898
row comparator_kickback, met on the schematic: 0.2021 mV (at most 1) at ff_wcs; 4 values from 0.0121 to 0.2021
row wake_code0, met on the schematic: 685.9348 ns (at most 1000) at ss; 4 values from 260.12 to 685.93
row wake_code31, met on the schematic: 703.7612 ns (at most 1000) at ff_wcs; 4 values from 668 to 703.76
row dac_lsb, met on the schematic: 3.36512 mV (at least 2.9, at most 3.5) at ff_wcs; 4 values from 3.1294 to 3.3651
row dac_dnl, met on the schematic: 0.0393401 LSB (at most 0.5) at ff_wcs; 4 values from 0.028333 to 0.03934
row dac_monotonic, met on the schematic: 0 (at most 0) at ss; 4 values from 0 to 0
row dac_range_low, met on the schematic: 47.8295 mV (at least 45) at ss; 4 values from 47.83 to 51.236
row dac_range_high, met on the schematic: 49.181 mV (at least 45) at ss; 4 values from 49.181 to 53.083
Not a sign-off. Schematic of sg13g2_buf_1, bx_comparator, bx_trim_dac, sg13g2_tiehi, sg13g2_tielo and 7 more; runs in build/signoff/crossings/spec
```
