# Elemure: build every view, sign off, test

ELEMURE := target/debug/elemure
CONFIGS := signoff/rmsdc.toml

.PHONY: all views signoff test update-views figures clean

all: views signoff

# Build the command and write every view of every cell under build/
views:
	cargo build --locked
	$(ELEMURE) build --out build

# Run the project's sign-off on each configuration
signoff: views
	@for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Unit tests, then the script tests, which read the built views
test: views
	cargo test --locked --workspace
	bash tests/run.sh

# Copy the rebuilt abstract and schematic views over the committed ones
update-views: views
	cp build/lef/*.lef views/lef/
	cp build/spice/*.spice views/spice/

# Write the FG bench's figure table from the last sign-off run
figures:
	python3 doc/figures.py build/signoff/rmsdc/spec/values.csv $$(git rev-parse --short HEAD) > doc/fgmos_figures.rst

clean:
	rm -rf build
