# Drift after trim

Run on 2026-12-26 with the read-out extracted and the other blocks from their schematics, outside CI, by `make drift`, and written by `scripts/drift_table.py` from each run's output:

    signoff sim build/records/drift.toml drift --corner fs,ss,ff,sf

Each mismatch seed is trimmed at 25 C and 1.0 V on its process (fs, ss, ff, sf), and counts 0 and 16 are then run with that code at the corner (fs at 85 C, 0.9 V, ss at 0 C, 0.9 V, ff at 85 C, 1.1 V, sf at 0 C, 0.9 V). The error is the largest distance from the ideal line at those counts (row mac_error, 0.4 step). The offset is the error at count 0, which holds the drift from the trim point and the trim residual (up to half an LSB, 0.06 step), and is set against the drift term of the error budget (0.07 step), so it overstates the drift. Entries over a limit are marked with an asterisk; a run that failed is listed with the reason it printed.

| seed | code fs | error fs (step) | offset fs (step) | code ss | error ss (step) | offset ss (step) | code ff | error ff (step) | offset ff (step) | code sf | error sf (step) | offset sf (step) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 19 | 0.090 | 0.090* | 18 | 0.027 | 0.027 | 18 | 0.068 | 0.068 | 18 | 0.017 | 0.013 |
| 2 | 21 | 0.037 | 0.016 | 20 | 0.144 | 0.144* | 20 | 0.083 | 0.033 | 20 | 0.129 | 0.129* |
| 3 | 17 | 0.162 | 0.080* | 17 | 0.097 | 0.097* | 17 | 0.105 | 0.027 | 17 | 0.082 | 0.082* |
| 4 | 31 | 0.135 | 0.135* | 31 | 0.138 | 0.138* | 31 | 0.299 | 0.299* | 31 | 0.120 | 0.120* |
| 5 | 19 | 0.085 | 0.085* | 19 | 0.052 | 0.047 | 19 | 0.151 | 0.151* | 19 | 0.089 | 0.069 |
| 6 | 13 | 0.104 | 0.048 | 12 | 0.028 | 0.028 | 13 | 0.081 | 0.022 | 13 | 0.100 | 0.068 |
| 7 | 16 | 0.023 | 0.009 | 16 | 0.091 | 0.043 | 15 | 0.111 | 0.078* | 15 | 0.084 | 0.084* |
| 8 | 13 | 0.156 | 0.112* | 14 | 0.148 | 0.110* | 13 | 0.111 | 0.066 | 13 | 0.023 | 0.023 |
| 9 | 13 | 0.115 | 0.077* | 13 | 0.022 | 0.022 | 13 | 0.056 | 0.007 | 13 | 0.039 | 0.001 |
| 10 | 16 | 0.040 | 0.023 | 16 | 0.076 | 0.018 | 16 | 0.033 | 0.033 | 16 | 0.100 | 0.039 |
| 11 | 15 | 0.061 | 0.050 | 15 | 0.068 | 0.002 | 14 | 0.129 | 0.111* | 15 | 0.078 | 0.011 |
| 12 | 14 | 0.155 | 0.130* | 14 | 0.069 | 0.069 | 14 | 0.113 | 0.080* | 14 | 0.058 | 0.058 |
| 13 | 9 | 0.173 | 0.134* | 9 | 0.105 | 0.062 | 9 | 0.187 | 0.145* | 9 | 0.100 | 0.053 |
| 14 | 17 | 0.081 | 0.081* | 16 | 0.020 | 0.009 | 17 | 0.131 | 0.131* | 16 | 0.036 | 0.004 |
| 15 | 11 | 0.151 | 0.105* | 10 | 0.063 | 0.063 | 10 | 0.247 | 0.198* | 10 | 0.070 | 0.070 |
| 16 | 24 | 0.093 | 0.094* | 24 | 0.036 | 0.036 | 24 | 0.204 | 0.204* | 23 | 0.146 | 0.146* |
| 17 | 9 | 0.244 | 0.193* | 10 | 0.157 | 0.123* | 9 | 0.230 | 0.182* | 9 | 0.051 | 0.007 |
| 18 | 15 | 0.021 | 0.021 | 15 | 0.106 | 0.024 | 16 | 0.154 | 0.154* | 15 | 0.101 | 0.030 |
| 19 | 16 | 0.057 | 0.029 | 16 | 0.027 | 0.024 | 15 | 0.082 | 0.052 | 15 | 0.083 | 0.083* |
| 20 | 18 | 0.051 | 0.023 | 18 | 0.041 | 0.041 | 18 | 0.042 | 0.042 | 18 | 0.028 | 0.018 |

Of 80 runs, 0 failed, 0 exceed 0.4 step and 34 have an offset over the 0.07 step drift term. Among the runs that finished, the worst error is 0.299 step and the worst offset 0.299 step.
