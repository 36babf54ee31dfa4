PYTHON ?= python3
DESIGN ?= designs/opamp33.toml
CONFIG ?= signoff/opamp33.toml
CELLS := opamp33_input opamp33_load
CELL ?=
KURSTACK := $(PYTHON) -m kurstack

layout_cells := $(if $(CELL),$(CELL),$(CELLS))

.PHONY: all setup render layout guardring signoff test check lock clean

all: setup render layout guardring signoff

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

render:
	$(KURSTACK) render $(DESIGN) --out build/opamp33

layout:
	$(KURSTACK) layout $(DESIGN) --out build $(addprefix --cell ,$(layout_cells))

guardring:
	@for cell in $(layout_cells); do \
		$(KURSTACK) guardring build/gds/$$cell.gds build/gds/$$cell.rings.json || exit 1; \
	done

signoff:
	signoff run $(CONFIG)

test: setup render
	$(PYTHON) -m pytest -q

check: test
	$(MAKE) layout guardring signoff

# developers only: refresh the locked files from the shared lock
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
