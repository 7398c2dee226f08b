# Zero bench over more seeds

Run on 2026-12-26 with the read-out extracted and the other blocks from their schematics, outside CI, by `make zero-seeds`: 10 mismatch
samples of another draw than CI's (seed 2), at tt. A run that ngspice stopped is printed as such.

    signoff sim signoff/betwixt.toml zero --corner tt --samples 10 --seed 2

```
zero tt mismatch: out_pretrim=0.23338..0.2629(sigma 0.00906), base_pretrim=0.2502..0.2502(sigma 1.31e-06), out_trimmed=0.2475..0.25153(sigma 0.00139), base_trimmed=0.25019..0.2502(sigma 1.3e-06), pd_release=4.6058e-07..4.6058e-07(sigma 1.29e-12), offset_pretrim_mv=-16.821..12.698(sigma 9.06), untrimmed_mv=0.19875..16.821(sigma 5.26), error_mv=0.10498..2.6944(sigma 0.88), level=1, code4=4.771e-08..0.99999(sigma 0.527), code3=4.362e-08..1(sigma 0.527), code2=5.0135e-08..1(sigma 0.516), code1=4.8717e-08..1(sigma 0.527), code0=4.9105e-08..1(sigma 0.483), dac4=6.9654e-08..0.99999(sigma 0.527), dac3=6.5251e-08..1(sigma 0.527), dac2=5.8363e-08..1(sigma 0.516), dac1=6.2324e-08..1(sigma 0.527), dac0=5.8285e-08..1(sigma 0.483), trim_code=10..21(sigma 3.31), dac_code=10..21(sigma 3.31), code_errors=0
zero tt: out_pretrim=0.24879, base_pretrim=0.2502, out_trimmed=0.252, base_trimmed=0.2502, pd_release=4.6058e-07, offset_pretrim_mv=-1.4074, untrimmed_mv=1.4074, error_mv=1.8035, level=1, code4=0.99999, code3=5.5175e-08, code2=5.5175e-08, code1=5.5175e-08, code0=0.99999, dac4=0.99999, dac3=7.3165e-08, dac2=7.2357e-08, dac1=7.1954e-08, dac0=0.99999, trim_code=17, dac_code=17, code_errors=0
row zero_error, met on the schematic: 2.69435 mV (at most 7) at tt sample 20008; 10 values from 0.10498 to 2.6944
row offset_pretrim, measured on the schematic: 9.060959 mV (no limit) at tt, sigma of 10 samples
row offset_untrimmed, met on the schematic: 1.4074 mV (at most 7) at tt
row offset_untrimmed_aim, met on the schematic: 1.4074 mV (at most 5) at tt
row trim_handoff, met on the schematic: 0 (at most 0) at tt sample 20001; 10 values from 0 to 0
Not a sign-off. Schematic of sg13g2_buf_4, bx_weight_cell, bx_trim_dac, bx_comparator, bx_phase and 4 more; runs in build/signoff/zero_seeds/spec
```
