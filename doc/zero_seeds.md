# Zero bench over more seeds

Run on 2026-12-25 with the read-out extracted and the other blocks from their schematics, outside CI, by `make zero-seeds`: 10 mismatch
samples of another draw than CI's (seed 2), at tt. A run that ngspice stopped is printed as such.

    signoff sim signoff/betwixt.toml zero --corner tt --samples 10 --seed 2

```
zero tt mismatch: out_pretrim=0.24052..0.2585(sigma 0.00628), base_pretrim=0.2502..0.2502(sigma 1.14e-06), out_trimmed=0.24827..0.25436(sigma 0.00195), base_trimmed=0.2502..0.2502(sigma 1.15e-06), pd_release=1.2609e-06..1.2609e-06(sigma 7.89e-12), offset_pretrim_mv=-9.6738..8.303(sigma 6.28), untrimmed_mv=1.7333..9.6738(sigma 2.63), error_mv=0.13126..4.1648(sigma 1.18), level=1, code4=6.7098e-08..0.99999(sigma 0.516), code3=5.3416e-08..0.99999(sigma 0.516), code2=5.5222e-08..0.99999(sigma 0.516), code1=4.3672e-08..0.99999(sigma 0.516), code0=5.7699e-08..0.99999(sigma 0.516), dac4=6.6932e-08..0.99999(sigma 0.516), dac3=6.2043e-08..0.99999(sigma 0.516), dac2=6.4968e-08..0.99999(sigma 0.516), dac1=5.8271e-08..0.99999(sigma 0.516), dac0=6.2844e-08..0.99999(sigma 0.516), trim_code=13..19(sigma 2), dac_code=13..19(sigma 2), code_errors=0
zero tt: out_pretrim=0.24876, base_pretrim=0.2502, out_trimmed=0.25199, base_trimmed=0.2502, pd_release=1.2609e-06, offset_pretrim_mv=-1.4374, untrimmed_mv=1.4374, error_mv=1.795, level=1, code4=0.99999, code3=6.6731e-08, code2=6.6731e-08, code1=6.6731e-08, code0=0.99999, dac4=0.99999, dac3=7.3308e-08, dac2=7.2429e-08, dac1=7.199e-08, dac0=0.99999, trim_code=17, dac_code=17, code_errors=0
row zero_error, met on the schematic: 4.16476 mV (at most 7) at tt sample 20008; 10 values from 0.13126 to 4.1648
row offset_pretrim, measured on the schematic: 6.279017 mV (no limit) at tt, sigma of 10 samples
row offset_untrimmed, met on the schematic: 1.43744 mV (at most 7) at tt
row offset_untrimmed_aim, met on the schematic: 1.43744 mV (at most 5) at tt
row trim_handoff, met on the schematic: 0 (at most 0) at tt sample 20001; 10 values from 0 to 0
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_2, sg13g2_mux2_1, bx_weight_cell, bx_trim_dac and 6 more; runs in build/signoff/zero_seeds/spec
```
