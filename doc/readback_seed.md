# Read-back under mismatch

Run on 2026-12-26 with the read-out extracted and the other blocks from their schematics, outside CI, by `make readback-seed`: the column bench on the
first six mismatch samples at tt, then the zero bench on the same
samples for their offsets before trim.

    signoff sim build/records/readback.toml column --corner tt --samples 6
    signoff sim signoff/betwixt.toml zero --corner tt --samples 6

```
column tt: reference=0.2488, out_sample=0.24879..0.5041, base_sample=0.25019..0.2502, bit_first=5.5177e-08..0.99999, bit_second=5.5202e-08..0.99999, out_first=0.24704..0.27299, base_first=0.2502, out_second=0.24703..0.27299, base_second=0.2502, done_after_wake=5.5175e-08, bit_final=5.5171e-08..0.99999, bit_dac=7.4835e-08..0.99999, done_first=0.99999, done_final=0.99999, residual_first_mv=1.7932, residual_second_mv=1.8055, search_input_uv=10.8, code_mismatch=0, errors=0
column tt mismatch: reference=0.22133..0.26046(sigma 0.0131), out_sample=0.22133..0.50389(sigma 0.0741), base_sample=0.25019..0.2502(sigma 1.99e-06), bit_first=4.4019e-08..0.99999(sigma 0.5), bit_second=4.4044e-08..0.99999(sigma 0.5), out_first=0.22034..0.27155(sigma 0.0104), base_first=0.2502..0.2502(sigma 1.05e-06), out_second=0.22033..0.27155(sigma 0.0104), base_second=0.2502..0.2502(sigma 1.05e-06), done_after_wake=4.5841e-08..5.6425e-08(sigma 4.03e-09), bit_final=4.4017e-08..1(sigma 0.498), bit_dac=7.0937e-08..1(sigma 0.498), done_first=0.99999..0.99999(sigma 8.16e-08), done_final=0.99999..1(sigma 1.22e-07), residual_first_mv=-2.2156..2.1409(sigma 1.71), residual_second_mv=-2.2028..2.1536(sigma 1.71), search_input_uv=6.5..12.1(sigma 2.29), code_mismatch=0, errors=0
row function_typ, met on the schematic: 0 (at most 0) at tt
row function, met on the schematic: 0 (at most 0) at tt
row trim_repeat, met on the schematic: 0 (at most 0) at tt
row readback_mismatch, met on the schematic: 0 (at most 0) at tt sample 1; 6 values from 0 to 0
Not a sign-off. Schematic of sg13g2_buf_4, bx_weight_cell, bx_trim_dac, bx_comparator, bx_phase and 4 more; runs in build/signoff/readback/spec
build/signoff/readback/spec/column/tt_sample_1/run.log:trim_code first 18 second 18 fused 18 dac 18
build/signoff/readback/spec/column/tt_sample_1/run.log:errors = 0.0000000000e+00
build/signoff/readback/spec/column/tt_sample_2/run.log:trim_code first 21 second 21 fused 21 dac 21
build/signoff/readback/spec/column/tt_sample_2/run.log:errors = 0.0000000000e+00
build/signoff/readback/spec/column/tt_sample_3/run.log:trim_code first 17 second 17 fused 17 dac 17
build/signoff/readback/spec/column/tt_sample_3/run.log:errors = 0.0000000000e+00
build/signoff/readback/spec/column/tt_sample_4/run.log:trim_code first 31 second 31 fused 31 dac 31
build/signoff/readback/spec/column/tt_sample_4/run.log:errors = 0.0000000000e+00
build/signoff/readback/spec/column/tt_sample_5/run.log:trim_code first 19 second 19 fused 19 dac 19
build/signoff/readback/spec/column/tt_sample_5/run.log:errors = 0.0000000000e+00
build/signoff/readback/spec/column/tt_sample_6/run.log:trim_code first 13 second 13 fused 13 dac 13
build/signoff/readback/spec/column/tt_sample_6/run.log:errors = 0.0000000000e+00
zero tt mismatch: out_pretrim=0.22133..0.26046(sigma 0.0131), base_pretrim=0.2502..0.2502(sigma 1.11e-06), out_trimmed=0.248..0.25235(sigma 0.00171), base_trimmed=0.2502..0.2502(sigma 1.09e-06), pd_release=4.6058e-07..4.6058e-07(sigma 4.08e-13), offset_pretrim_mv=-28.876..10.258(sigma 13.1), untrimmed_mv=5.009..28.876(sigma 9.21), error_mv=0.3336..2.2029(sigma 0.852), level=1, code4=5.7409e-08..0.99999(sigma 0.408), code3=4.4022e-08..0.99999(sigma 0.516), code2=5.1098e-08..0.99999(sigma 0.548), code1=4.8697e-08..0.99999(sigma 0.548), code0=4.9885e-08..0.99999(sigma 0.408), dac4=9.3858e-08..0.99999(sigma 0.408), dac3=5.9218e-08..0.99999(sigma 0.516), dac2=7.2881e-08..0.99999(sigma 0.548), dac1=6.9153e-08..0.99999(sigma 0.548), dac0=7.3878e-08..0.99999(sigma 0.408), trim_code=13..31(sigma 6.08), dac_code=13..31(sigma 6.08), code_errors=0
zero tt: out_pretrim=0.24879, base_pretrim=0.2502, out_trimmed=0.252, base_trimmed=0.2502, pd_release=4.6058e-07, offset_pretrim_mv=-1.4074, untrimmed_mv=1.4074, error_mv=1.8035, level=1, code4=0.99999, code3=5.5175e-08, code2=5.5175e-08, code1=5.5175e-08, code0=0.99999, dac4=0.99999, dac3=7.3165e-08, dac2=7.2357e-08, dac1=7.1954e-08, dac0=0.99999, trim_code=17, dac_code=17, code_errors=0
row zero_error, met on the schematic: 2.20288 mV (at most 7) at tt sample 4; 6 values from 0.3336 to 2.2029
row offset_pretrim, measured on the schematic: 13.06918 mV (no limit) at tt, sigma of 6 samples
row offset_untrimmed, met on the schematic: 1.4074 mV (at most 7) at tt
row offset_untrimmed_aim, met on the schematic: 1.4074 mV (at most 5) at tt
row trim_handoff, met on the schematic: 0 (at most 0) at tt sample 1; 6 values from 0 to 0
Not a sign-off. Schematic of sg13g2_buf_4, bx_weight_cell, bx_trim_dac, bx_comparator, bx_phase and 4 more; runs in build/signoff/readback_zero/spec
row,where,value,unit,netlist
zero_error,tt sample 1,0.333603,mV,schematic
zero_error,tt sample 2,0.74467,mV,schematic
zero_error,tt sample 3,2.16441,mV,schematic
zero_error,tt sample 4,2.20288,mV,schematic
zero_error,tt sample 5,2.15062,mV,schematic
zero_error,tt sample 6,0.875681,mV,schematic
offset_pretrim,"tt, sigma of 6 samples",13.069177459894966,mV,schematic
offset_untrimmed,tt,1.4074,mV,schematic
offset_untrimmed_aim,tt,1.4074,mV,schematic
trim_handoff,tt sample 1,0.0,,schematic
trim_handoff,tt sample 2,0.0,,schematic
trim_handoff,tt sample 3,0.0,,schematic
trim_handoff,tt sample 4,0.0,,schematic
trim_handoff,tt sample 5,0.0,,schematic
trim_handoff,tt sample 6,0.0,,schematic
```
