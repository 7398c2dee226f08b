# Corner crossings

Run on 2026-12-26 with the read-out extracted and the other blocks from their schematics, outside CI, by `make crossings`:

    signoff sim build/records/crossings.toml loop comparator dac startup wake --corner ss,ff_low,ss_bcs,ff_wcs

ff_low is ff at 0.9 V and 85 C with bcs passives, ss_bcs is ss at 0.9 V and 0 C with bcs passives, ff_wcs is
ff at 1.1 V and 85 C with wcs passives; ss is the locked slow and cold corner. Rows missed here are listed as
missed, as printed.

```
