# Stress runs outside CI: extra temperatures, the M3 variant of the cascode-gate fault (design
# review R2) and the extracted input and load cells (R6). Run after `make layout benches` in the
# project's root.
PYTHON ?= python3
ROOT := $(abspath ../..)
JOBS ?= $(shell nproc)

.PHONY: all
all:
	cd $(ROOT) && signoff extract signoff/opamp33.toml opamp33_input opamp33_load
	cd $(ROOT) && PYTHONPATH=$(ROOT) $(PYTHON) studies/stress/points.py --jobs $(JOBS)
