# Trim yield of the model

Run on 2026-12-26 outside CI:

    make model-yield MODEL_DIES=10000 MODEL_SEED=1

This is a model estimate. Each die is the real-number model `model/bx_column_rnm.sv` with the
parameters below, which the model bench measured at tt on the extracted read-out and the other
blocks' schematics (signoff sim signoff/betwixt.toml model --corner tt, run on 2026-12-26). Only the
read-out's offset before trim and the comparator's offset vary from die to die: they are drawn about
the nominal die with a fixed seed, from the sigmas that the zero and comparator_offset benches
measured at tt on 20 mismatch samples (clean-clone run of bcc7f95). Step, gain error, DAC step and
half unit are those of the nominal die. Every die gets a power-down pulse, the search of
`rtl/bx_ctrl.sv` inside the model, its code driven back on TRIM one clock before trim mode ends, and
samples at every count from 0 to 16.

| item | value |
|---|---|
| dies | 10000 |
| seed | 1 |
| offset before trim, sigma | 12.10 mV |
| comparator offset, sigma | 1.42 mV |
| STEP_V | 0.0281852 |
| GAIN_ERROR | -0.00267086 |
| TAU_NS | 29.532 |
| SLEW_V_PER_NS | 0.00634955 |
| VOS_MID_V | -0.001414 |
| LSB_V | 0.00322745 |
| HALF_UNIT | -0.544702 |
| VCMP_OS_V | -2.34375e-05 |
| T_WAKE_NS | 544.808 |
| T_RST_NS | 12.0245 |
| T_CLKD_NS | 11.945 |
| T_OPEN_NS | 3.17826 |
| T_EVAL_NS | 5.32419 |

| row | limit | worst die | passing dies | yield |
|---|---|---|---|---|
| zero_error | 7 mV | 6.321 mV (die 9666) | 10000 | 100.00% |
| mac_error | 0.4 step | 0.2504 step (die 9666) | 10000 | 100.00% |
| both, search done, samples valid | | | 10000 | 100.00% |

Codes found: 2 to 30; 0 dies at code 0 and 0 at code 31.

No die fails.
