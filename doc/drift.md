# Drift after trim

Run on 2026-12-26 with the read-out extracted and the other blocks from their schematics, outside CI, by `make drift`, and written by `scripts/drift_table.py` from each run's output:

    signoff sim build/records/drift.toml drift --corner fs,ss,ff,sf

Each mismatch seed is trimmed at 25 C and 1.0 V on its process (fs, ss, ff, sf), and counts 0 and 16 are then run with that code at the corner (fs at 85 C, 0.9 V, ss at 0 C, 0.9 V, ff at 85 C, 1.1 V, sf at 0 C, 0.9 V). The error is the largest distance from the ideal line at those counts (row mac_error, 0.4 step). The offset is the error at count 0, which holds the drift from the trim point and the trim residual (up to half an LSB, 0.06 step), and is set against the drift term of the error budget (0.07 step), so it overstates the drift. Entries over a limit are marked with an asterisk; a run that failed is listed with the reason it printed.

| seed | code fs | error fs (step) | offset fs (step) | code ss | error ss (step) | offset ss (step) | code ff | error ff (step) | offset ff (step) | code sf | error sf (step) | offset sf (step) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 11 | 0.191 | 0.041 | 11 | 0.047 | 0.047 | 10 | 0.312 | 0.151* | 11 | 0.066 | 0.065 |
| 2 | 18 | 0.121 | 0.036 | 18 | 0.047 | 0.029 | 18 | 0.093 | 0.093* | 18 | 0.046 | 0.046 |
| 3 | 15 | 0.282 | 0.114* | 15 | 0.164 | 0.082* | 15 | 0.235 | 0.065 | 15 | 0.145 | 0.069 |
| 4 | 12 | 0.153 | 0.026 | 11 | 0.073 | 0.031 | 12 | 0.135 | 0.002 | 12 | 0.121 | 0.121* |
| 5 | 12 | 0.200 | 0.063 | 12 | 0.064 | 0.064 | 12 | 0.189 | 0.048 | 12 | 0.061 | 0.061 |
| 6 | 15 | 0.211 | 0.032 | 15 | 0.070 | 0.022 | 14 | 0.306 | 0.124* | 14 | 0.186 | 0.098* |
| 7 | 20 | 0.076 | 0.076* | 20 | 0.040 | 0.040 | 20 | 0.154 | 0.154* | 20 | 0.062 | 0.062 |
| 8 | 17 | 0.066 | 0.066 | 16 | 0.056 | 0.056 | 17 | 0.116 | 0.116* | 16 | 0.051 | 0.051 |
| 9 | 16 | 0.250 | 0.132* | 16 | 0.165 | 0.128* | 16 | 0.215 | 0.081* | 16 | 0.159 | 0.114* |
| 10 | 17 | 0.210 | 0.096* | 17 | 0.156 | 0.119* | 17 | 0.163 | 0.033 | 17 | 0.141 | 0.098* |
| 11 | 18 | 0.071 | 0.067 | 18 | 0.053 | 0.053 | 18 | 0.135 | 0.135* | 18 | 0.080 | 0.080* |
| 12 | 13 | 0.255 | 0.139* | 13 | 0.045 | 0.010 | failed | failed | failed | 13 | 0.054 | 0.013 |
| 13 | 18 | 0.104 | 0.042 | 18 | 0.035 | 0.035 | 17 | 0.139 | 0.011 | 17 | 0.092 | 0.036 |
| 14 | 17 | 0.114 | 0.114* | 16 | 0.034 | 0.001 | 17 | 0.164 | 0.164* | 16 | 0.031 | 0.013 |
| 15 | 13 | 0.131 | 0.013 | 13 | 0.084 | 0.084* | 13 | 0.110 | 0.025 | 13 | 0.093 | 0.093* |
| 16 | 17 | 0.118 | 0.025 | 17 | 0.045 | 0.045 | 17 | 0.080 | 0.066 | 17 | 0.054 | 0.054 |
| 17 | 16 | 0.116 | 0.008 | failed | failed | failed | 16 | 0.071 | 0.061 | 16 | 0.021 | 0.020 |
| 18 | 18 | 0.123 | 0.010 | 18 | 0.104 | 0.067 | 17 | 0.212 | 0.083* | 18 | 0.074 | 0.031 |
| 19 | 13 | 0.211 | 0.045 | 13 | 0.054 | 0.055 | 12 | 0.293 | 0.117* | 13 | 0.056 | 0.056 |
| 20 | 16 | 0.130 | 0.014 | 16 | 0.043 | 0.013 | 15 | 0.160 | 0.040 | 15 | 0.097 | 0.069 |

Of 80 runs, 2 failed, 0 exceed 0.4 step and 26 have an offset over the 0.07 step drift term. Among the runs that finished, the worst error is 0.312 step and the worst offset 0.164 step.

Failed runs:

- seed 12 at ff: ngspice failed in mac_trim
- seed 17 at ss: ngspice failed in mac_count
