# Elemure: build every view, sign off, test

ELEMURE := target/debug/elemure
CONFIGS := signoff/rmsdc.toml
PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: all views signoff test rules update-views figures study clean

all: views signoff

# Build the command and write every view of every cell under build/
views:
	cargo build --locked
	$(ELEMURE) build --out build

# Run the project's sign-off on each configuration, and record the commit of each run beside its
# folder, which signoff empties on every run. A failed run gets a record too, since the figure
# table reads its failed corners. The old report goes first, so that a run that writes none
# leaves no record.
signoff: views
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		record=build/signoff/$$name.run.json; \
		report=build/signoff/$$name/report.json; \
		commit=$$(git rev-parse HEAD); \
		describe=$$(git describe --always --dirty); \
		rm -f $$record $$report; \
		echo "make: signoff run $$config on $$describe"; \
		signoff run $$config; status=$$?; \
		if [ -f $$report ]; then \
			printf '{"config": "%s", "commit": "%s", "describe": "%s", "report_sha256": "%s"}\n' \
				$$config $$commit $$describe $$(sha256sum $$report | cut -d' ' -f1) > $$record; \
			echo "make: wrote $$record"; \
		fi; \
		[ $$status -eq 0 ] || exit 1; \
	done

# Unit tests, the own layout rules on every built layout, then the script tests, which read the
# built views
test: views
	cargo test --locked --workspace
	$(MAKE) --no-print-directory rules
	bash tests/run.sh

# Measure rule LU.b, the wide-metal spacing and the guard rings that rules/rings.toml asks for
# on every built layout, and fail if any layout misses one
rules:
	@status=0; count=0; \
	for gds in build/gds/*.gds; do \
		[ -f "$$gds" ] || { echo "make: no layout under build/gds; run make views"; exit 1; }; \
		count=$$((count + 1)); \
		$(PYTHON) rules/lu_b.py $$gds || status=1; \
		$(PYTHON) rules/wide_metal.py $$gds || status=1; \
		$(PYTHON) rules/rings.py $$gds --rules rules/rings.toml || status=1; \
	done; \
	echo "make: own layout rules on $$count layouts: $$([ $$status -eq 0 ] && echo passed || echo FAILED)"; \
	exit $$status

# Copy the rebuilt abstract and schematic views over the committed ones
update-views: views
	cp build/lef/*.lef views/lef/
	cp build/spice/*.spice views/spice/

# Write the FG, mirror and release benches' figure tables from the last sign-off run, on the commit that its
# record names
figures:
	python3 doc/figures.py build/signoff/rmsdc > doc/fgmos_figures.rst.partial
	mv doc/fgmos_figures.rst.partial doc/fgmos_figures.rst
	python3 doc/figures.py --bench mirror build/signoff/rmsdc > doc/primitives_figures.rst.partial
	mv doc/primitives_figures.rst.partial doc/primitives_figures.rst
	python3 doc/figures.py --bench release build/signoff/rmsdc > doc/release_figures.rst.partial
	mv doc/release_figures.rst.partial doc/release_figures.rst

# Run every deck of the signal-path study, the five sweeps side by side on six ngspice
# processes, and write their records under build/study/. More processes do not help: on this
# machine eight ngspice runs side by side each take five times as long as one alone.
study:
	mkdir -p build/study
	python3 study/rms_sweep.py build/study/rms.json --folder build/study/rms --workers 1 & rms=$$!; \
	python3 study/reset_sweep.py build/study/reset.json --root build/study/reset --jobs 1 & reset=$$!; \
	python3 study/loopdc.py build/study/loopdc.json --folder build/study/loopdc --jobs 1 & loopdc=$$!; \
	python3 study/montecarlo.py build/study/montecarlo_os.json --work build/study/montecarlo_os \
		--resets os --jobs 2 --no-wide & offset=$$!; \
	python3 study/montecarlo.py build/study/montecarlo_zc.json --work build/study/montecarlo_zc \
		--resets zc --jobs 1 --no-wide & zero=$$!; \
	status=0; for job in $$rms $$reset $$loopdc $$offset $$zero; do wait $$job || status=1; done; \
	exit $$status

clean:
	rm -rf build
