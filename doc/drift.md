# Drift after trim

Run on 2026-12-25 with the read-out extracted and the other blocks from their schematics, outside CI, by `make drift`, and written by `scripts/drift_table.py` from each run's output:

    signoff sim build/records/drift.toml drift --corner fs,ss

Each mismatch seed is trimmed at 25 C and 1.0 V on its process (fs, ss), and counts 0 and 16 are then run with that code at fs (85 C, 0.9 V) and ss (0 C, 0.9 V). The error is the largest distance from the ideal line at those counts (row mac_error, 0.4 step). The offset is the error at count 0, which holds the drift from the trim point and the trim residual (up to half an LSB, 0.06 step), and is set against the drift term of the error budget (0.07 step), so it overstates the drift. Entries over a limit are marked with an asterisk; a run that failed is listed with the reason it printed.

| seed | code fs | error fs (step) | offset fs (step) | code ss | error ss (step) | offset ss (step) |
|---|---|---|---|---|---|---|
| 1 | 18 | 0.206 | 0.076* | 18 | 0.087 | 0.079* |
| 2 | 13 | 0.175 | 0.017 | 13 | 0.090 | 0.090* |
| 3 | 19 | 0.089 | 0.048 | 19 | 0.014 | 0.014 |
| 4 | 16 | 0.169 | 0.025 | 16 | 0.011 | 0.011 |
| 5 | 20 | 0.101 | 0.101* | 20 | 0.029 | 0.025 |
| 6 | 10 | 0.281 | 0.104* | 10 | 0.041 | 0.018 |
| 7 | 16 | 0.140 | 0.000 | 16 | 0.041 | 0.041 |
| 8 | 17 | 0.170 | 0.024 | 17 | 0.070 | 0.043 |
| 9 | 14 | 0.241 | 0.060 | 14 | 0.088 | 0.025 |
| 10 | 19 | 0.090 | 0.090* | 18 | 0.044 | 0.008 |
| 11 | 18 | 0.110 | 0.046 | 18 | 0.056 | 0.056 |
| 12 | 20 | 0.120 | 0.039 | 20 | 0.057 | 0.022 |
| 13 | 13 | 0.250 | 0.068 | 13 | 0.076 | 0.018 |
| 14 | 18 | 0.127 | 0.036 | 18 | 0.046 | 0.000 |
| 15 | 16 | 0.188 | 0.043 | 16 | 0.064 | 0.035 |
| 16 | 15 | 0.172 | 0.027 | 15 | 0.032 | 0.010 |
| 17 | 16 | 0.229 | 0.090* | 16 | 0.108 | 0.090* |
| 18 | 14 | 0.121 | 0.042 | 14 | 0.093 | 0.093* |
| 19 | 16 | 0.127 | 0.031 | 16 | 0.031 | 0.031 |
| 20 | 16 | 0.151 | 0.024 | 16 | 0.036 | 0.037 |

Of 40 runs, 0 failed, 0 exceed 0.4 step and 9 have an offset over the 0.07 step drift term. Among the runs that finished, the worst error is 0.281 step and the worst offset 0.104 step.
