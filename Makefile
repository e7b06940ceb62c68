SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c

CONFIG := signoff/lowmibq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_EXE ?= python3
SAMPLES ?= 30
# parallel runs of a record target
JOBS ?= 8
# matplotlib for the datasheet's plots and their tests, in a virtual environment of its own
PLOT_PYTHON := build/venv-plot/bin/python

.PHONY: demo test unit venv-plot generated layout rules plot datasheet_plots model_records model_thd track_sweep signoff crossings inner_wells divider_weight thd_mismatch offset_parts loads tolerances clean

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

unit: $(PLOT_PYTHON)
	$(PYTHON_EXE) -m unittest discover -s tests -p 'test_*.py' -v

$(PLOT_PYTHON):
	python3 -m venv build/venv-plot
	build/venv-plot/bin/pip install --quiet matplotlib==3.11.2

venv-plot: $(PLOT_PYTHON)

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

# the datasheet's plots from the sign-off run's folders, the model's THD record and make track_sweep
datasheet_plots: $(PLOT_PYTHON)
	$(PLOT_PYTHON) scripts/plot_datasheet.py build/signoff/lowmibq --thd-csv build/records/model/thd_tt.csv
	$(PLOT_PYTHON) scripts/plot_track.py build/signoff/lowmibq build/track_sweep --out doc/img/track.png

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

# THD on 30 mismatch samples at slow and at slow and 70 C with the core extracted, each run
# printing its part's offset beside its THD
thd_mismatch: layout
	mkdir -p build/thd_mismatch
	signoff sim records/thd_mismatch.toml thd --samples $(SAMPLES) --out build/thd_mismatch/runs | tee build/thd_mismatch/summary.txt

# OTA1's input offset from each matched pair, by the OTA block's sensitivities and the kit's
# mismatch coefficients, at tt, slow, slow and 70 C, and fast
offset_parts:
	mkdir -p build/offset_parts
	python3 scripts/offset_parts.py --out build/offset_parts/mibd_ota_probe.spice
	signoff sim records/offset_parts.toml offset --samples 0 --out build/offset_parts/runs | tee build/offset_parts/summary.txt
	python3 scripts/offset_parts.py --log build/offset_parts/runs/spec/offset/*/run.log | tee build/offset_parts/parts.txt

# Q and f0 at tt with the core extracted: 2 and 10 pF on vo, and iset3 at 1 uA with the other
# pins at 4 uA
loads: layout
	mkdir -p build/loads
	for load in 2p 10p; do \
		signoff sim $(CONFIG) ac --corner tt --samples 0 --at temp=27 --at cload=$$load --out build/loads/cload_$$load | tee build/loads/cload_$$load.txt; \
	done
	signoff sim $(CONFIG) ac --corner tt --samples 0 --at temp=27 --at iset3_scale=0.25 --out build/loads/iset3_1u | tee build/loads/iset3_1u.txt

# the model's THD at 150 mV peak, 1 kHz with its fitted terms at each corner, against the thd
# bench's
model_thd:
	mkdir -p build/model_thd
	for corner in tt slow fast; do \
		signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/model_thd/model_$$corner | tee build/model_thd/model_$$corner.txt; \
		signoff sim $(CONFIG) thd --corner $$corner --samples 0 --out build/model_thd/thd_$$corner | tee build/model_thd/thd_$$corner.txt; \
	done
	$(PYTHON_EXE) scripts/model_records.py build/model_thd --compare-thd --out build/model_thd | tee build/model_thd/table.md

# the figures that the solver's eased tolerances could move, solved again at reltol 1e-4 and
# vntol 1e-6 in a copy of the project whose bench surroundings drop the easing: thd, tone and
# ac at tt and at fast, nominal; the operating point at slow fails without the easing
tolerances: layout
	rm -rf build/tolerances
	mkdir -p build/tolerances/tree
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C build/tolerances/tree
	mkdir -p build/tolerances/tree/build/layout
	cp build/layout/lowmibq_core.gds build/tolerances/tree/build/layout/
	sed -i 's/^\.option reltol=1e-3 vntol=1e-3$$/.option reltol=1e-4 vntol=1e-6/' build/tolerances/tree/benches/surroundings.spice
	grep -q '^\.option reltol=1e-4 vntol=1e-6$$' build/tolerances/tree/benches/surroundings.spice
	status=0; \
	for corner in tt:27 fast:70; do \
		(cd build/tolerances/tree && signoff sim signoff/lowmibq.toml thd tone ac --corner $${corner%:*} --at temp=$${corner#*:} --samples 0 --out ../$${corner%:*}) | tee build/tolerances/$${corner%:*}.txt || status=1; \
	done; \
	exit $$status

# the tracked filter at codes 2 and 16 at every corner, and the filter on ideal Iset sources of
# 1, 4 and 8 uA at 0, 27 and 70 C at tt, with the core extracted: the drift and supply span
# beside the sign-off run's code 8, and the datasheet's f0 against temperature
# the rows judge code 8 alone, so the codes' runs report f0 rows as missed; both runs always run
track_sweep: layout
	mkdir -p build/track_sweep
	status=0; \
	signoff sim $(CONFIG) track --samples 0 --at word=1,15 -j $(JOBS) --out build/track_sweep/codes | tee build/track_sweep/codes.txt || status=1; \
	signoff sim $(CONFIG) ac --corner tt --samples 0 --at temp=0,27,70 --at iset=1u,4u,8u -j $(JOBS) --out build/track_sweep/untracked | tee build/track_sweep/untracked.txt || status=1; \
	exit $$status

clean:
	rm -rf build
