SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c

CONFIG := signoff/lowmibq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_EXE ?= python3
SAMPLES ?= 30

.PHONY: demo test unit generated layout rules plot datasheet_plots model_records signoff crossings inner_wells divider_weight clean

# nominal ac and func at tt with the core extracted, no mismatch and no temperature ends,
# side by side: the func run's transient (about 150 s) sets the time
demo: layout
	mkdir -p build/demo
	signoff sim $(CONFIG) ac func --corner tt --samples 0 --at temp=27 -j 2 --out build/demo/runs | tee build/demo/summary.txt
	@for figure in f0_hz q_err_pct gain_1k_db; do \
		grep -ohE "\b$$figure=[^,[:space:]]+" build/demo/summary.txt || { echo "no $$figure printed"; exit 1; }; \
	done

# every step runs, so one failure does not hide the others
test:
	@status=0; \
	$(MAKE) --no-print-directory generated || status=$$?; \
	$(MAKE) --no-print-directory layout || status=$$?; \
	$(MAKE) --no-print-directory rules || status=$$?; \
	$(MAKE) --no-print-directory unit || status=$$?; \
	$(MAKE) --no-print-directory signoff || status=$$?; \
	exit $$status

unit:
	$(PYTHON_EXE) -m unittest discover -s tests -p 'test_*.py' -v

generated:
	mkdir -p build/generated
	python3 scripts/gen_c_array.py --out build/generated/c_array.spice
	diff -u spice/c_array.spice build/generated/c_array.spice

layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/lowmibq_core.py --out build/layout/lowmibq_core.gds | tee build/layout/lowmibq_core.txt

# the committed picture of the drawn core, doc/img/layout.png
plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/lowmibq_core.gds --out doc/img/layout.png

# records on the real-number model with the parameters that the sign-off run's model bench
# fitted at each corner: THD against amplitude at 1 kHz, f0 over 0 to 70 C and Iset
model_records:
	mkdir -p build/records/model
	$(PYTHON_EXE) scripts/model_records.py build/signoff/lowmibq/spec/model --out build/records/model | tee build/records/model.txt

# the datasheet's plots from the sign-off run's folders and the model's THD record
datasheet_plots:
	$(PYTHON_EXE) scripts/plot_datasheet.py build/signoff/lowmibq --thd-csv build/records/model/thd_tt.csv

rules: layout
	$(PYTHON_EXE) scripts/rules.py build/layout/lowmibq_core.gds --top lowmibq_core

# the two configurations run side by side
signoff: layout
	@status=0; pids=(); \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config > build/signoff_$$name.log 2>&1 & pids+=($$!); \
	done; \
	for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff_$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no file)"; fi; \
	exit $$status

crossings: layout
	mkdir -p build/crossings
	signoff sim crossings/lowmibq_crossings.toml ac --samples $(SAMPLES) --out build/crossings/runs | tee build/crossings/summary.txt

# the schematic with and without the stacks' inner well junctions, which the drawn core's
# extraction keeps none of: ac and tune at every corner, no mismatch
inner_wells:
	mkdir -p build/inner_wells
	for bench in ac tune; do \
		signoff sim records/inner_wells.toml $$bench --samples 0 --out build/inner_wells/with_$$bench | tee build/inner_wells/with_$$bench.txt; \
		signoff sim $(CONFIG) $$bench --schematic --samples 0 --out build/inner_wells/without_$$bench | tee build/inner_wells/without_$$bench.txt; \
	done

# OTA1's divider weight and the filter's Q with the mended divider and with the first cut's,
# at fast, 70 C and Iset 1 uA and at tt, 70 C, on the schematic
divider_weight:
	mkdir -p build/divider_weight
	for corner in fast_iset1 tt_hot; do \
		signoff sim records/divider_weight.toml divider --corner $$corner --samples 0 --out build/divider_weight/mended_$$corner | tee build/divider_weight/mended_$$corner.txt; \
		signoff sim records/divider_weight.toml divider -D divider=records/divider_first_cut.spice --corner $$corner --samples 0 --out build/divider_weight/first_cut_$$corner | tee build/divider_weight/first_cut_$$corner.txt; \
	done

clean:
	rm -rf build
