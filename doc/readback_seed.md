# Read-back under mismatch

Run on 2026-12-25 with the read-out extracted and the other blocks from their schematics, outside CI, by `make readback-seed`: the column bench on the
first six mismatch samples at tt (CI's sixth has +23.8 mV before trim), then the zero bench on the same
samples for their offsets before trim.

    signoff sim build/records/readback.toml column --corner tt --samples 6
    signoff sim signoff/betwixt.toml zero --corner tt --samples 6

```
SIGNOFF ERROR: another run is using build/signoff/readback; give another --out
