# Read-back under mismatch

Run on 2026-12-25 with the read-out extracted and the other blocks from their schematics, outside CI, by `make readback-seed`: the column bench on the
first six mismatch samples at tt (CI's sixth has +23.8 mV before trim), then the zero bench on the same
samples for their offsets before trim.

    signoff sim build/records/readback.toml column --corner tt --samples 6
    signoff sim signoff/betwixt.toml zero --corner tt --samples 6

```
column tt: reference=0.24877, out_sample=0.24876..0.50246, base_sample=0.25019..0.2502, done_after_wake=5.5175e-08, bit_first=6.6149e-08..0.99999, bit_second=6.6934e-08..0.99999, bit_final=6.6727e-08..0.99999, bit_dac=7.4633e-08..0.99999, done_first=0.99999, done_final=0.99999, errors=0
column tt mismatch: reference=0.24143..0.27399(sigma 0.0132), out_sample=0.24143..0.50229(sigma 0.0716), base_sample=0.25019..0.2502(sigma 2.43e-06), done_after_wake=3.6178e-08..5.5807e-08(sigma 7.31e-09), bit_first=4.9723e-08..0.99999(sigma 0.504), bit_second=5.6077e-08..0.99999(sigma 0.504), bit_final=5.585e-08..0.99999(sigma 0.504), bit_dac=6.907e-08..0.99999(sigma 0.504), done_first=0.99999..0.99999(sigma 1.83e-07), done_final=0.99999..0.99999(sigma 1.63e-07), errors=0
row function_typ, met on the schematic: 0 (at most 0) at tt
row function, met on the schematic: 0 (at most 0) at tt
row readback_mismatch, met on the schematic: 0 (at most 0) at tt sample 1; 6 values from 0 to 0
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_2, sg13g2_mux2_1, bx_weight_cell, bx_trim_dac and 6 more; runs in build/signoff/readback/spec
build/signoff/readback/spec/column/tt_sample_1/run.log:trim_code first 18 second 18 fused 18 dac 18
build/signoff/readback/spec/column/tt_sample_1/run.log:errors = 0.0000000000e+00
build/signoff/readback/spec/column/tt_sample_2/run.log:trim_code first 13 second 13 fused 13 dac 13
build/signoff/readback/spec/column/tt_sample_2/run.log:errors = 0.0000000000e+00
build/signoff/readback/spec/column/tt_sample_3/run.log:trim_code first 19 second 19 fused 19 dac 19
build/signoff/readback/spec/column/tt_sample_3/run.log:errors = 0.0000000000e+00
build/signoff/readback/spec/column/tt_sample_4/run.log:trim_code first 16 second 16 fused 16 dac 16
build/signoff/readback/spec/column/tt_sample_4/run.log:errors = 0.0000000000e+00
build/signoff/readback/spec/column/tt_sample_5/run.log:trim_code first 20 second 20 fused 20 dac 20
build/signoff/readback/spec/column/tt_sample_5/run.log:errors = 0.0000000000e+00
build/signoff/readback/spec/column/tt_sample_6/run.log:trim_code first 10 second 10 fused 10 dac 10
build/signoff/readback/spec/column/tt_sample_6/run.log:errors = 0.0000000000e+00
zero tt mismatch: out_pretrim=0.24143..0.27398(sigma 0.0132), base_pretrim=0.2502..0.2502(sigma 2.25e-06), out_trimmed=0.24787..0.25215(sigma 0.00157), base_trimmed=0.2502..0.2502(sigma 2.22e-06), pd_release=1.2609e-06..1.2609e-06(sigma 4.08e-12), offset_pretrim_mv=-8.7669..23.78(sigma 13.2), untrimmed_mv=0.54644..23.78(sigma 7.98), error_mv=0.056405..2.3215(sigma 0.902), level=1, code4=5.9757e-08..0.99999(sigma 0.516), code3=5.8304e-08..0.99999(sigma 0.516), code2=5.5854e-08..0.99999(sigma 0.516), code1=6.0694e-08..0.99999(sigma 0.548), code0=6.0837e-08..0.99999(sigma 0.516), dac4=7.4288e-08..0.99999(sigma 0.516), dac3=5.7414e-08..0.99999(sigma 0.516), dac2=6.4294e-08..0.99999(sigma 0.516), dac1=7.0337e-08..0.99999(sigma 0.548), dac0=6.6375e-08..0.99999(sigma 0.516), trim_code=10..20(sigma 3.85), dac_code=10..20(sigma 3.85), code_errors=0
zero tt: out_pretrim=0.24876, base_pretrim=0.2502, out_trimmed=0.25199, base_trimmed=0.2502, pd_release=1.2609e-06, offset_pretrim_mv=-1.4374, untrimmed_mv=1.4374, error_mv=1.795, level=1, code4=0.99999, code3=6.6731e-08, code2=6.6731e-08, code1=6.6731e-08, code0=0.99999, dac4=0.99999, dac3=7.3308e-08, dac2=7.2429e-08, dac1=7.199e-08, dac0=0.99999, trim_code=17, dac_code=17, code_errors=0
row zero_error, met on the schematic: 2.32153 mV (at most 7) at tt sample 1; 6 values from 0.056405 to 2.3215
row offset_pretrim, measured on the schematic: 13.22663 mV (no limit) at tt, sigma of 6 samples
row offset_untrimmed, met on the schematic: 1.43744 mV (at most 7) at tt
row offset_untrimmed_aim, met on the schematic: 1.43744 mV (at most 5) at tt
row trim_handoff, met on the schematic: 0 (at most 0) at tt sample 1; 6 values from 0 to 0
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_2, sg13g2_mux2_1, bx_weight_cell, bx_trim_dac and 6 more; runs in build/signoff/readback_zero/spec
row,where,value,unit,netlist
zero_error,tt sample 1,2.32153,mV,schematic
zero_error,tt sample 2,1.86324,mV,schematic
zero_error,tt sample 3,0.871387,mV,schematic
zero_error,tt sample 4,0.550566,mV,schematic
zero_error,tt sample 5,1.95165,mV,schematic
zero_error,tt sample 6,0.056405,mV,schematic
offset_pretrim,"tt, sigma of 6 samples",13.226627780295985,mV,schematic
offset_untrimmed,tt,1.43744,mV,schematic
offset_untrimmed_aim,tt,1.43744,mV,schematic
trim_handoff,tt sample 1,0.0,,schematic
trim_handoff,tt sample 2,0.0,,schematic
trim_handoff,tt sample 3,0.0,,schematic
trim_handoff,tt sample 4,0.0,,schematic
trim_handoff,tt sample 5,0.0,,schematic
trim_handoff,tt sample 6,0.0,,schematic
```
