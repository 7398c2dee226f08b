# Corner crossings

Run on 2026-12-26 with the read-out extracted and the other blocks from their schematics, outside CI, by `make crossings`:

    signoff sim build/records/crossings.toml loop comparator dac startup wake --corner ss,ff_low,ss_bcs,ff_wcs

ff_low is ff at 0.9 V and 85 C with bcs passives, ss_bcs is ss at 0.9 V and 0 C with bcs passives, ff_wcs is
ff at 1.1 V and 85 C with wcs passives; ss is the locked slow and cold corner. Rows missed here are listed as
missed, as printed.

```
wake ss: release=2.0406e-06..2.0181e-05, settled=0.42348..0.51993, value=0.33011..0.54315, opening=2.2066e-06..2.0207e-05, sum_first=0.23609..0.27688, last_opening=3.4066e-06..2.1407e-05, sum_settled=0.19583..0.29492, wake_ns=689.98, wake_code0_ns=687.92, wake_code31_ns=693.2, wake_early_ns=689.98, wake_late_ns=550.1, sum_shortfall_mv=79.052
wake ff_low: release=2.0406e-06..2.0181e-05, settled=0.41977..0.52335, value=0.34052..0.55519, opening=2.2039e-06..2.0204e-05, sum_first=0.19685..0.29076, last_opening=3.4039e-06..2.1404e-05, sum_settled=0.19466..0.29859, wake_ns=540.89, wake_code0_ns=536.88, wake_code31_ns=685.9, wake_early_ns=263.71, wake_late_ns=540.89, sum_shortfall_mv=7.8356
wake ss_bcs: release=2.0406e-06..2.0181e-05, settled=0.42314..0.52034, value=0.32221..0.53919, opening=2.206e-06..2.0206e-05, sum_first=0.23383..0.29527, last_opening=3.406e-06..2.1406e-05, sum_settled=0.19619..0.29407, wake_ns=667.12, wake_code0_ns=664.1, wake_code31_ns=670.44, wake_early_ns=667.12, wake_late_ns=527.57, sum_shortfall_mv=99.076
wake ff_wcs: release=2.0406e-06..2.0181e-05, settled=0.41958..0.52269, value=0.34895..0.55072, opening=2.2035e-06..2.0204e-05, sum_first=0.19871..0.28431, last_opening=3.4035e-06..2.1403e-05, sum_settled=0.19238..0.29664, wake_ns=701.33, wake_code0_ns=558.31, wake_code31_ns=705.34, wake_early_ns=701.33, wake_late_ns=561.35, sum_shortfall_mv=12.33
loop ss: pm_deg=73.535, pm_reset_deg=73.535, pm_compute_deg=89.15, ugf_mhz=5.4796, a0_db=74.364, pair_vsd_mv=161.14, fwd_mv=303.28
loop ff_low: pm_deg=69.737, pm_reset_deg=69.737, pm_compute_deg=86.994, ugf_mhz=5.2676, a0_db=70.807, pair_vsd_mv=204.52, fwd_mv=219.08
loop ss_bcs: pm_deg=62.565, pm_reset_deg=62.565, pm_compute_deg=84.177, ugf_mhz=6.49, a0_db=74.185, pair_vsd_mv=157.83, fwd_mv=300.23
loop ff_wcs: pm_deg=86.072, pm_reset_deg=86.072, pm_compute_deg=92.318, ugf_mhz=4.2707, a0_db=70.692, pair_vsd_mv=213.69, fwd_mv=227.15
startup ss: startup_ns=96.5
startup ff_low: startup_ns=19.112
startup ss_bcs: startup_ns=132.5
startup ff_wcs: startup_ns=29.5
comparator ss: held_p=0.24808, held_n=0.25, stepped_p=0.25018, stepped_n=0.25, base_p=0.24811..0.25181, base_n=0.25, high_p=0.24811..0.25182, low_p=0.24809..0.25179, high_n=0.25001..0.25001, low_n=0.24999..0.24999, strobe_t=4.0148e-07..1.6015e-06, ready_t=4.0489e-07..1.6047e-06, clkd_t=4.238e-07..1.6239e-06, held=-1.1703e-06..0.9, busy_t=4.0413e-07..1.6042e-06, hold_t=4.2292e-07..1.623e-06, wrong=0, ready_margin_ns=18.894, decide_ns=3.839, hold_ns=18.782, kickback_mv=0.0118, input_error_mv=0.194
comparator ff_low: held_p=0.2493, held_n=0.25, stepped_p=0.25137, stepped_n=0.25, base_p=0.24814..0.25189, base_n=0.25..0.25, high_p=0.24817..0.25192, low_p=0.24812..0.25187, high_n=0.25003, low_n=0.24999, strobe_t=4.0105e-07..1.6011e-06, ready_t=4.0235e-07..1.6022e-06, clkd_t=4.1352e-07..1.6135e-06, held=-2.1859e-05..0.89995, busy_t=4.0201e-07..1.602e-06, hold_t=4.1154e-07..1.6116e-06, wrong=0, ready_margin_ns=11.148, decide_ns=1.323, hold_ns=9.5271, kickback_mv=0.031, input_error_mv=0.1395
comparator ss_bcs: held_p=0.24787, held_n=0.25, stepped_p=0.24998, stepped_n=0.25, base_p=0.24812..0.25178, base_n=0.25, high_p=0.24813..0.25179, low_p=0.2481..0.25176, high_n=0.25002..0.25002, low_n=0.24999, strobe_t=4.0148e-07..1.6015e-06, ready_t=4.0465e-07..1.6047e-06, clkd_t=4.2091e-07..1.6213e-06, held=-1.1342e-06..0.90001, busy_t=4.0391e-07..1.6043e-06, hold_t=4.2005e-07..1.6204e-06, wrong=0, ready_margin_ns=16.239, decide_ns=3.627, hold_ns=16.134, kickback_mv=0.0192, input_error_mv=0.2192
comparator ff_wcs: held_p=0.25044, held_n=0.25, stepped_p=0.2525, stepped_n=0.25, base_p=0.24817..0.25195, base_n=0.25..0.25, high_p=0.24837..0.25214, low_p=0.24813..0.25192, high_n=0.25016..0.25018, low_n=0.24999..0.24999, strobe_t=4.0089e-07..1.6009e-06, ready_t=4.017e-07..1.6016e-06, clkd_t=4.1135e-07..1.6114e-06, held=-4.3402e-05..1.0999, busy_t=4.015e-07..1.6015e-06, hold_t=4.0922e-07..1.6092e-06, wrong=0, ready_margin_ns=9.641, decide_ns=0.826, hold_ns=7.7201, kickback_mv=0.2006, input_error_mv=0.1659
dac ss: sample=0.19912..0.29612, base=0.25017, lsb_mv=3.1293, dnl_lsb=0.030464, nonmonotonic=0, range_low_mv=47.825, range_high_mv=49.183, mid_code_mv=-3.2252
dac ff_low: sample=0.19572..0.29996, base=0.25028..0.25028, lsb_mv=3.3627, dnl_lsb=0.038698, nonmonotonic=0, range_low_mv=51.214, range_high_mv=53.029, mid_code_mv=-3.3477
dac ss_bcs: sample=0.19868..0.29625, base=0.25023, lsb_mv=3.1474, dnl_lsb=0.030213, nonmonotonic=0, range_low_mv=48.108, range_high_mv=49.462, mid_code_mv=-3.4392
dac ff_wcs: sample=0.19644..0.30075, base=0.25021, lsb_mv=3.3651, dnl_lsb=0.039347, nonmonotonic=0, range_low_mv=51.237, range_high_mv=53.081, mid_code_mv=-2.533
row wake, met on the schematic: 701.3349 ns (at most 1000) at ff_wcs; 4 values from 540.89 to 701.33
row wake_fast, missed on the schematic: 701.3349 ns (at most 400) at ff_wcs; 4 values from 540.89 to 701.33, 4 outside
row phase_margin, met on the schematic: 62.5647 deg (at least 55) at ss_bcs; 4 values from 62.565 to 86.072
row startup, met on the schematic: 132.5 ns (at most 2000) at ss_bcs; 4 values from 19.112 to 132.5
row comparator_decisions, met on the schematic: 0 (at most 0) at ss; 4 values from 0 to 0
row comparator_ready, met on the schematic: 9.641 ns (at least 5) at ff_wcs; 4 values from 9.641 to 18.894
row comparator_kickback, met on the schematic: 0.2006 mV (at most 1) at ff_wcs; 4 values from 0.0118 to 0.2006
row wake_code0, met on the schematic: 687.9196 ns (at most 1000) at ss; 4 values from 536.88 to 687.92
row wake_code31, met on the schematic: 705.3428 ns (at most 1000) at ff_wcs; 4 values from 670.44 to 705.34
row dac_lsb, met on the schematic: 3.36509 mV (at least 2.9, at most 3.5) at ff_wcs; 4 values from 3.1293 to 3.3651
row dac_dnl, met on the schematic: 0.039347 LSB (at most 0.5) at ff_wcs; 4 values from 0.030213 to 0.039347
row dac_monotonic, met on the schematic: 0 (at most 0) at ss; 4 values from 0 to 0
row dac_range_low, met on the schematic: 47.8245 mV (at least 45) at ss; 4 values from 47.825 to 51.237
row dac_range_high, met on the schematic: 49.1828 mV (at least 45) at ss; 4 values from 49.183 to 53.081
Not a sign-off. Schematic of sg13g2_buf_1, bx_comparator, bx_trim_dac, sg13g2_tiehi, sg13g2_tielo and 6 more; runs in build/signoff/crossings/spec
```
