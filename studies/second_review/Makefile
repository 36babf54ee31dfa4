ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
STUDY := $(ROOT)/studies/second_review
CELLS := $(ROOT)/build/opamp33
COPIES := $(ROOT)/build/second_review
RUNS := $(ROOT)/build/runs/second_review
DECKS := case1 case2_ff case2_ss case3 case4
KEY := worst_thin|vgs_m2|vgd_m1|vsd_m6|gates|iclamp|vgs_pair|vgd_m2|vbc2|headroom|vds_vdsat
LIBRARY = $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

export PDK_ROOT
export OMP_NUM_THREADS := 1

.PHONY: all table clean
.DELETE_ON_ERROR:

all: table

table: $(DECKS:%=$(RUNS)/%/figures.txt)
	@printf '%-10s %-36s %12s\n' run figure value
	@for deck in $(DECKS); do \
	  awk -v run=$$deck -v key='$(KEY)' -F ' = ' '$$1 ~ key { printf "%-10s %-36s %12.4g\n", run, $$1, $$2 }' $(RUNS)/$$deck/figures.txt; \
	done

$(CELLS)/opamp33_input.spice $(CELLS)/opamp33_load.spice &: $(ROOT)/designs/opamp33.toml $(wildcard $(ROOT)/kurstack/templates/*.j2)
	cd $(ROOT) && python3 -m kurstack render designs/opamp33.toml

# the load without MC5/MC6
$(COPIES)/opamp33_load_noclamp.spice: $(CELLS)/opamp33_load.spice
	mkdir -p $(COPIES)
	test "$$(grep -c '^XMC[56]_' $<)" -eq 2
	sed -e '/^XMC[56]_/d' -e 's/opamp33_load/opamp33_load_noclamp/g' $< > $@

# the input cell with the cascode bodies on VSS
$(COPIES)/opamp33_input_bodyvss.spice: $(CELLS)/opamp33_input.spice
	mkdir -p $(COPIES)
	sed -e 's/^\(XM[34]_[0-9]* [A-Z0-9]* VBC2 N[12]\) N[12] /\1 VSS /' -e 's/opamp33_input/opamp33_input_bodyvss/g' $< > $@
	test "$$(grep -c '^XM[34]_.* VSS sky130' $@)" -eq 4

$(RUNS)/case1/figures.txt: $(CELLS)/opamp33_input.spice $(CELLS)/opamp33_load.spice
$(RUNS)/case2_ff/figures.txt $(RUNS)/case2_ss/figures.txt: $(STUDY)/case2.cir $(COPIES)/opamp33_load_noclamp.spice
$(RUNS)/case2_ff/figures.txt $(RUNS)/case2_ss/figures.txt $(RUNS)/case3/figures.txt: $(CELLS)/opamp33_input.spice $(CELLS)/opamp33_load.spice
$(RUNS)/case4/figures.txt: $(COPIES)/opamp33_input_bodyvss.spice $(CELLS)/opamp33_input.spice $(CELLS)/opamp33_load.spice

# one folder and one thread a run; any ngspice error, empty figure or missing figure fails
$(RUNS)/%/figures.txt: $(STUDY)/%.spice $(STUDY)/bench.spice
	test -n "$(PDK_ROOT)" && test -f "$(LIBRARY)"
	rm -rf $(RUNS)/$* && mkdir -p $(RUNS)/$*
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $(RUNS)/$*/.spiceinit
	cd $(RUNS)/$* && ngspice -b $< > ngspice.log 2>&1
	! grep -i -E 'error|cannot|not found|singular|aborted|too small|no such' $(RUNS)/$*/ngspice.log
	grep -E '^[A-Za-z0-9_@:.-]+ = ' $(RUNS)/$*/ngspice.log > $(RUNS)/$*/figures.tmp
	! grep -E ' = *$$' $(RUNS)/$*/figures.tmp
	awk -v figures=$(RUNS)/$*/figures.tmp 'FILENAME != figures { if ($$1 == "echo" && $$3 == "=") { sub(/@.*/, "", $$2); want[$$2] = 1 } next } { sub(/@.*/, "", $$1); have[$$1] = 1 } END { for (name in want) if (!(name in have)) { print "missing " name; bad = 1 } exit bad }' $< $(filter %.cir,$^) $(RUNS)/$*/figures.tmp
	mv $(RUNS)/$*/figures.tmp $@

clean:
	rm -rf $(RUNS) $(COPIES)
