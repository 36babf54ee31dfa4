PYTHON ?= python3
CONFIG ?= signoff/opamp33.toml
DESIGNS := designs/opamp33.toml designs/opamp18.toml
CELLS := opamp33_input opamp33_load
CELL ?=
KURSTACK := $(PYTHON) -m kurstack
JOBS ?= $(shell nproc)
SWEEP_DESIGNS := $(addprefix --design ,$(DESIGNS))
DEVICE_RUNS = $(shell $(KURSTACK) devices list $(SWEEP_DESIGNS))
SIZES := $(DESIGNS:designs/%.toml=build/%/sizing.json)

layout_cells := $(if $(CELL),$(CELL),$(CELLS))

.PHONY: all setup devices size render benches layout guardring signoff test check lock clean

all: setup devices size render benches layout guardring signoff

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# one ngspice process a device, length and corner
devices: setup
	$(MAKE) -j$(JOBS) build/gm_id/tables.stamp

build/gm_id/parts/%.npz: kurstack/design.py kurstack/devices.py kurstack/ngspice.py
	$(KURSTACK) devices run $* $(SWEEP_DESIGNS) --out build/gm_id

build/gm_id/tables.stamp: $(DEVICE_RUNS:%=build/gm_id/parts/%.npz)
	$(KURSTACK) devices merge $(SWEEP_DESIGNS) --out build/gm_id
	touch $@

size: devices
	$(MAKE) -j$(JOBS) $(SIZES)

build/%/sizing.json: designs/%.toml build/gm_id/tables.stamp $(wildcard kurstack/sizing/*.py)
	$(KURSTACK) size $< --out build/$*

render:
	@for sizes in $(SIZES); do \
		$(KURSTACK) render $$sizes --out $$(dirname $$sizes) || exit 1; \
	done

benches:
	$(KURSTACK) benches build/opamp33/sizing.json --out build/benches

layout:
	$(KURSTACK) layout build/opamp33/sizing.json --out build $(addprefix --cell ,$(layout_cells))

guardring:
	@for cell in $(layout_cells); do \
		$(KURSTACK) guardring build/gds/$$cell.gds build/gds/$$cell.rings.json || exit 1; \
	done

signoff:
	signoff run $(CONFIG)

test: setup devices size render benches
	$(PYTHON) -m pytest -q

check: test
	$(MAKE) layout guardring signoff

# developers only: refresh the locked files from the shared lock
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
