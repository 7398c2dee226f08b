# records too long for CI; each writes its result into doc/ with the command and the date

RECORD_JOBS ?= $(shell nproc)
CROSSING_BENCHES := loop comparator dac startup wake
CROSSING_CORNERS := ss,ff_low,ss_bcs,ff_wcs

.PHONY: crossings drift

$(BUILD)/records/crossings.toml: mk/records.mk
	@mkdir -p $(@D)
	printf '%s\n' 'include = "signoff/betwixt.toml"' \
	  '[[corner]]' 'name = "ff_low"' 'process = "ff"' 'vdd = 0.9' 'temp = 85' 'res = "bcs"' 'cap = "bcs"' \
	  '[[corner]]' 'name = "ss_bcs"' 'process = "ss"' 'vdd = 0.9' 'temp = 0' 'res = "bcs"' 'cap = "bcs"' \
	  '[[corner]]' 'name = "ff_wcs"' 'process = "ff"' 'vdd = 1.1' 'temp = 85' 'res = "wcs"' 'cap = "wcs"' > $@

# slow and cold, fast and hot at low supply, passives against transistors
crossings: build $(BUILD)/records/crossings.toml
	{ echo "# Corner crossings"; echo; \
	  echo "Run on $$(date -u +%Y-%m-%d) with the read-out extracted and the other blocks from their schematics, outside CI, by \`make crossings\`:"; echo; \
	  echo "    signoff sim $(BUILD)/records/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS)"; echo; \
	  echo "ff_low is ff at 0.9 V and 85 C with bcs passives, ss_bcs is ss at 0.9 V and 0 C with bcs passives, ff_wcs is"; \
	  echo "ff at 1.1 V and 85 C with wcs passives; ss is the locked slow and cold corner. Rows missed here are listed as"; \
	  echo "missed, as printed."; echo; echo '```'; \
	  signoff sim $(BUILD)/records/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	    -j $(RECORD_JOBS) --out $(BUILD)/signoff/crossings 2>&1; \
	  echo '```'; } > doc/crossings.md

$(BUILD)/records/drift.toml: mk/records.mk
	@mkdir -p $(@D)
	printf '%s\n' 'include = "signoff/betwixt.toml"' \
	  '[[bench]]' 'name = "drift"' 'command = "python3 scripts/mac_bench.py --counts 0,16"' \
	  'cell = ["bx_weight_cell", "bx_readout", "bx_trim_dac", "bx_comparator", "bx_phase"]' 'minutes = 20' \
	  '[[spec]]' 'name = "drift_error"' 'figure = "drift.error_step"' 'max = 0.4' 'samples = 20' 'unit = "step"' \
	  'corners = ["fs", "ss", "ff", "sf"]' 'reason = "the drift record trims at 25 C and 1.0 V and runs at the process corners"' \
	  '[[spec]]' 'name = "drift_offset"' 'figure = "drift.offset_mv"' 'stretch = true' 'samples = 20' 'unit = "mV"' \
	  'corners = ["fs", "ss", "ff", "sf"]' 'reason = "offset after trim at count 0, at the corner"' \
	  '[[spec]]' 'name = "drift_code"' 'figure = "drift.trim_code"' 'stretch = true' 'samples = 20' \
	  'corners = ["fs", "ss", "ff", "sf"]' 'reason = "the code found at the trim point"' > $@

# 20 mismatch seeds trimmed at 25 C and 1.0 V on fs, ss, ff and sf, then counts 0 and 16 at each corner
drift: build $(BUILD)/records/drift.toml
	signoff sim $(BUILD)/records/drift.toml drift --corner fs,ss,ff,sf -j $(RECORD_JOBS) \
	  --out $(BUILD)/signoff/drift 2>&1 | tee $(BUILD)/records/drift.log
	$(PYTHON) scripts/drift_table.py $(BUILD)/signoff/drift/spec/drift \
	  "signoff sim $(BUILD)/records/drift.toml drift --corner fs,ss,ff,sf" > $(BUILD)/records/drift.md
	mv $(BUILD)/records/drift.md doc/drift.md

.PHONY: zero-seeds readback-seed
ZERO_SEEDS ?= 10

# more mismatch draws of the zero bench than CI runs, to find draws that stop the solver
zero-seeds: build
	{ echo "# Zero bench over more seeds"; echo; \
	  echo "Run on $$(date -u +%Y-%m-%d) with the read-out extracted and the other blocks from their schematics, outside CI, by \`make zero-seeds\`: $(ZERO_SEEDS) mismatch"; \
	  echo "samples of another draw than CI's (seed 2), at tt. A run that ngspice stopped is printed as such."; echo; \
	  echo "    signoff sim signoff/betwixt.toml zero --corner tt --samples $(ZERO_SEEDS) --seed 2"; echo; echo '```'; \
	  signoff sim signoff/betwixt.toml zero --corner tt --samples $(ZERO_SEEDS) --seed 2 \
	    -j $(RECORD_JOBS) --out $(BUILD)/signoff/zero_seeds 2>&1; \
	  echo '```'; } > doc/zero_seeds.md

$(BUILD)/records/readback.toml: mk/records.mk
	@mkdir -p $(@D)
	printf '%s\n' 'include = "signoff/betwixt.toml"' \
	  '[[spec]]' 'name = "readback_mismatch"' 'figure = "column.errors"' 'max = 0' 'samples = 6' \
	  'corners = ["tt"]' 'reason = "the read-back decode of dies with a large offset before trim"' > $@

# the whole column on the first six mismatch draws of CI's zero bench, decoded against a count-0
# sample of the same wake; the zero bench on the same draws gives their offsets before trim
readback-seed: build $(BUILD)/records/readback.toml
	{ echo "# Read-back under mismatch"; echo; \
	  echo "Run on $$(date -u +%Y-%m-%d) with the read-out extracted and the other blocks from their schematics, outside CI, by \`make readback-seed\`: the column bench on the"; \
	  echo "first six mismatch samples at tt, then the zero bench on the same"; \
	  echo "samples for their offsets before trim."; echo; \
	  echo "    signoff sim $(BUILD)/records/readback.toml column --corner tt --samples 6"; \
	  echo "    signoff sim signoff/betwixt.toml zero --corner tt --samples 6"; echo; echo '```'; \
	  signoff sim $(BUILD)/records/readback.toml column --corner tt --samples 6 \
	    -j $(RECORD_JOBS) --out $(BUILD)/signoff/readback 2>&1; \
	  grep -H "^trim_code\|errors =" $(BUILD)/signoff/readback/spec/column/tt_sample_*/run.log; \
	  signoff sim signoff/betwixt.toml zero --corner tt --samples 6 \
	    -j $(RECORD_JOBS) --out $(BUILD)/signoff/readback_zero 2>&1; \
	  cat $(BUILD)/signoff/readback_zero/spec/values.csv; \
	  echo '```'; } > doc/readback_seed.md
