PYTHON ?= python3
CONFIG ?= signoff/opamp33.toml
DESIGNS := designs/opamp33.toml designs/opamp18.toml
CELLS := opamp33_protect opamp33_input opamp33_load opamp33_bias opamp33_out opamp33_comp opamp33_power opamp33_trim opamp33
# opamp33_comp holds no MOS device, so it has no ring that the check can hold to a gate, and the
# top cell records none because each cell's rings are checked on its own GDS
RING_CELLS := $(filter-out opamp33_comp opamp33,$(CELLS))
CELL ?=
KURSTACK := $(PYTHON) -m kurstack
JOBS ?= $(shell nproc)
SWEEP_DESIGNS := $(addprefix --design ,$(DESIGNS))
DEVICE_RUNS := $(shell $(KURSTACK) devices list $(SWEEP_DESIGNS))
SIZES := $(DESIGNS:designs/%.toml=build/%/sizing.json)
SCHEMATICS := $(foreach name,$(DESIGNS:designs/%.toml=%),build/$(name)/$(name).spice)
CELL_TEMPLATES := $(wildcard kurstack/templates/*.spice.j2) kurstack/templates/devices.j2
BENCH_TEMPLATES := $(wildcard kurstack/templates/benches/*.spice.j2)
BENCH_DECKS := $(BENCH_TEMPLATES:kurstack/templates/benches/%.j2=build/benches/%)
LAYOUT_SOURCES := $(wildcard kurstack/layout/*.py)

layout_cells := $(if $(CELL),$(CELL),$(CELLS))
ring_cells := $(if $(CELL),$(CELL),$(RING_CELLS))

.PHONY: all setup devices size render benches layout guardring views trim signoff test check lock clean

all: setup devices size trim render benches layout guardring signoff

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# one ngspice process a device, length and corner
devices: setup
	$(MAKE) -j$(JOBS) build/gm_id/tables.stamp

build/gm_id/parts/%.npz: kurstack/design.py kurstack/devices.py kurstack/ngspice.py | build/setup.stamp
	$(KURSTACK) devices run $* $(SWEEP_DESIGNS) --out build/gm_id

# signoff's fault copies of a large build leave out every built file over 1 MB, the parts among
# them, so a missing part is remade only when the tables are older than its sources
.SECONDARY: $(DEVICE_RUNS:%=build/gm_id/parts/%.npz)

build/gm_id/tables.stamp: $(DEVICE_RUNS:%=build/gm_id/parts/%.npz)
	$(KURSTACK) devices merge $(SWEEP_DESIGNS) --out build/gm_id
	touch $@

size: devices
	$(MAKE) -j$(JOBS) $(SIZES)

build/%/sizing.json: designs/%.toml build/gm_id/tables.stamp $(wildcard kurstack/sizing/*.py)
	$(KURSTACK) size $< --out build/$*

# the top cell is written last, so it stands for every cell of its design; opamp33's trim DAC takes
# its replica resistor from the Monte Carlo spread
render: $(SCHEMATICS)

build/opamp33/opamp33.spice: build/opamp33/trim.json

.SECONDEXPANSION:
$(SCHEMATICS): $$(@D)/sizing.json $(CELL_TEMPLATES) kurstack/render.py
	$(KURSTACK) render $< --out $(@D)

benches: $(BENCH_DECKS)

# the trim bench's starting guesses come from an operating point of the rendered cells
$(BENCH_DECKS) &: build/opamp33/sizing.json build/opamp33/opamp33.spice $(BENCH_TEMPLATES) kurstack/benches.py \
		kurstack/templates/benches/code.j2 kurstack/render.py kurstack/design.py signoff/opamp33.limits.toml
	$(KURSTACK) benches $< --out build/benches

trim: build/opamp33/trim.json

build/opamp33/trim.json: build/opamp33/sizing.json kurstack/trim.py $(wildcard kurstack/templates/trim/*.j2) \
		$(CELL_TEMPLATES) kurstack/templates/benches/code.j2 kurstack/render.py
	$(KURSTACK) trim build/opamp33/sizing.json --out build/opamp33 --workers $(JOBS)

# the layout reads the sizing alone and is drawn afresh on every call
layout: build/opamp33/sizing.json
	$(KURSTACK) layout $< --out build $(addprefix --cell ,$(layout_cells))

build/gds/%.gds build/gds/%.rings.json: build/opamp33/sizing.json $(LAYOUT_SOURCES)
	$(KURSTACK) layout $< --out build --cell $*

# the top cell places the other cells' GDS
build/gds/opamp33.gds build/gds/opamp33.rings.json: $(filter-out build/gds/opamp33.gds,$(CELLS:%=build/gds/%.gds))

# developers only: refresh the committed LEF view from the layout just drawn
views: build/gds/opamp33.gds
	cp build/lef/opamp33.lef views/opamp33.lef

guardring: $(ring_cells:%=build/gds/%.rings.json)
	@for cell in $(ring_cells); do \
		$(KURSTACK) guardring build/gds/$$cell.gds build/gds/$$cell.rings.json || exit 1; \
	done

signoff:
	signoff run $(CONFIG)

test: setup devices size render benches
	$(PYTHON) -m pytest -q

check: test
	$(MAKE) layout guardring trim signoff

# developers only: refresh the locked files from the shared lock
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
