# ==============================================================================
# Makefile   Build, test and synthesis targets of lacramp
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

BUILD    := build
IVERILOG := iverilog -g2012 -Wall
VVP      := vvp -n
YOSYS    := yosys
PYTHON   := python3

STDCELL       := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
TYPICAL_LIB   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

CODE_RTL := rtl/lacramp_code.sv
CTRL_RTL := rtl/lacramp_ctrl.sv $(CODE_RTL)
INL_RTL  := rtl/lacramp_inl.sv
RESULTS  := $(BUILD)/test-rtl.log

CTRL_PORTS := CLK RST_N CONV SYNC Q[0:24] TRK TRK_N RAMP CLR_N DOUT[0:10] DFRAC[0:2] VALID ERR

.PHONY: all rtl test-rtl syn layout layout-png sim convert sweep power pedestal test clean

all: rtl syn layout

$(BUILD):
	mkdir -p $@

# ------------------------------------------------------------------------------
# RTL
# ------------------------------------------------------------------------------
# The cosim wrapper is compiled first, so its timescale is the one in force.
# Every image names its top module, because lacramp_code.sv also holds the
# two-word wrapper, which d_cosim would otherwise take as a second top.

rtl: $(BUILD)/lacramp_ctrl_cosim.vvp $(BUILD)/lacramp_ctrl_drive.vvp $(BUILD)/lacramp_words.vvp \
     $(BUILD)/lacramp_inl.vvp

$(BUILD)/lacramp_ctrl_cosim.vvp: rtl/lacramp_ctrl_cosim.sv $(CTRL_RTL) | $(BUILD)
	$(IVERILOG) -s lacramp_ctrl_cosim -o $@ $^

$(BUILD)/lacramp_ctrl_drive.vvp: benches/lib/lacramp_ctrl_drive.sv rtl/lacramp_ctrl_cosim.sv $(CTRL_RTL) | $(BUILD)
	$(IVERILOG) -s lacramp_ctrl_drive -o $@ $^

$(BUILD)/lacramp_words.vvp: tools/lacramp_words.sv $(CODE_RTL) | $(BUILD)
	$(IVERILOG) -s lacramp_words -o $@ $^

$(BUILD)/lacramp_inl.vvp: tools/lacramp_inl_main.sv $(INL_RTL) | $(BUILD)
	$(IVERILOG) -s lacramp_inl_main -o $@ $^

# ------------------------------------------------------------------------------
# RTL tests
# ------------------------------------------------------------------------------
# Every check prints PASS or FAIL with its name. A failure named in
# tests/misses.txt is counted but does not fail the target.

$(BUILD)/tb_code.vvp: tests/tb_code.sv $(CODE_RTL) | $(BUILD)
	$(IVERILOG) -s tb_code -o $@ $^

$(BUILD)/tb_inl.vvp: tests/tb_inl.sv $(INL_RTL) | $(BUILD)
	$(IVERILOG) -s tb_inl -o $@ $^

$(BUILD)/tb_ctrl.vvp: tests/tb_ctrl.sv $(CTRL_RTL) | $(BUILD)
	$(IVERILOG) -s tb_ctrl -o $@ $^

test-rtl: rtl $(BUILD)/tb_code.vvp $(BUILD)/tb_inl.vvp $(BUILD)/tb_ctrl.vvp
	@rm -f $(RESULTS)

	@# testbenches, each of which must reach its summary line
	@for bench in code inl ctrl; do \
	    $(VVP) $(BUILD)/tb_$$bench.vvp > $(BUILD)/tb_$$bench.log 2>&1; \
	    grep -E '^(PASS|FAIL) ' $(BUILD)/tb_$$bench.log; \
	    grep -q "^tb_$$bench: " $(BUILD)/tb_$$bench.log || echo "FAIL tb_$$bench did not finish"; \
	done | tee -a $(RESULTS)

	@# word decoder from the command line
	@grep -v -e '^#' -e '^ *$$' tests/cases/words_cli.txt | while read -r name expect arguments; do \
	    output=$$($(VVP) $(BUILD)/lacramp_words.vvp $$arguments 2>&1); status=$$?; \
	    joined=$$(printf '%s\n' "$$output" | tr -d ' ' | paste -sd ';'); \
	    if [ "$$expect" = fail ]; then \
	        if [ $$status -ne 0 ]; then echo "PASS $$name"; else echo "FAIL $$name exit status 0"; fi; \
	    elif [ $$status -eq 0 ] && [ "$$joined" = "$$expect" ]; then \
	        echo "PASS $$name"; \
	    else \
	        echo "FAIL $$name status $$status output $$joined"; \
	    fi; \
	done | tee -a $(RESULTS)

	@# INL measurement from the command line
	@for file in tests/cases/inl/*.txt; do \
	    name=inl_$$(basename $$file .txt); \
	    expect=$$(sed -n 's/^# expect: //p' $$file); \
	    output=$$($(VVP) $(BUILD)/lacramp_inl.vvp +codes=$$file 2>&1); status=$$?; \
	    if [ "$$expect" = fail ]; then \
	        if [ $$status -ne 0 ]; then echo "PASS $$name"; else echo "FAIL $$name exit status 0"; fi; \
	    elif [ $$status -eq 0 ] && [ "$$output" = "$$expect" ]; then \
	        echo "PASS $$name"; \
	    else \
	        echo "FAIL $$name status $$status output $$output"; \
	    fi; \
	done | tee -a $(RESULTS)
	@if $(VVP) $(BUILD)/lacramp_inl.vvp > /dev/null 2>&1; then echo "FAIL inl_no_argument exit status 0"; \
	    else echo "PASS inl_no_argument"; fi | tee -a $(RESULTS)
	@if $(VVP) $(BUILD)/lacramp_inl.vvp +codes=tests/cases/inl/absent > /dev/null 2>&1; then \
	    echo "FAIL inl_no_file exit status 0"; else echo "PASS inl_no_file"; fi | tee -a $(RESULTS)

	@# convert target's argument check, which never reaches a simulation
	@grep -v -e '^#' -e '^ *$$' tests/cases/convert_args.txt | while read -r name vin corner expect; do \
	    output=$$($(PYTHON) tools/convert.py --dry-run -- "$$vin" "$$corner" 2>&1); status=$$?; \
	    if [ "$$expect" = fail ]; then \
	        if [ $$status -ne 0 ] && [ $$(printf '%s\n' "$$output" | wc -l) -eq 1 ]; then echo "PASS $$name"; \
	        else echo "FAIL $$name status $$status output $$output"; fi; \
	    elif [ $$status -eq 0 ] && [ "$$output" = "$$expect" ]; then \
	        echo "PASS $$name"; \
	    else \
	        echo "FAIL $$name status $$status output $$output"; \
	    fi; \
	done | tee -a $(RESULTS)
	@for case in "2.0 typ" "0.65 hot"; do \
	    set -- $$case; rm -rf $(BUILD)/convert/$$2-$$1; \
	    output=$$($(MAKE) -s --no-print-directory convert VIN=$$1 CORNER=$$2 2>&1); status=$$?; \
	    name=convert_target_$$2_$$1; \
	    if [ $$status -ne 0 ] && printf '%s\n' "$$output" | grep -q '^convert: ' && [ ! -e $(BUILD)/convert/$$2-$$1 ]; then \
	        echo "PASS $$name"; else echo "FAIL $$name status $$status output $$output"; fi; \
	done | tee -a $(RESULTS)

	@# ring bench post script on typed logs
	@for case in tests/cases/ring_post/*/; do \
	    name=ring_post_$$(basename $$case); \
	    output=$$(SIGNOFF_DIR=$$case $(PYTHON) benches/ring_post.py 2> /dev/null); status=$$?; \
	    output=$$(printf '%s\n' "$$output" | grep -v '^trip '); \
	    if [ "$$(cat $$case/expect)" = fail ]; then \
	        if [ $$status -ne 0 ]; then echo "PASS $$name"; else echo "FAIL $$name exit status 0"; fi; \
	    elif [ $$status -eq 0 ] && [ "$$output" = "$$(cat $$case/expect)" ]; then \
	        echo "PASS $$name"; \
	    else \
	        echo "FAIL $$name status $$status"; \
	    fi; \
	done | tee -a $(RESULTS)

	@# noise bench post script on typed densities, written to raw files here
	@for case in tests/cases/noise_post/*/; do \
	    name=noise_post_$$(basename $$case); folder=$(BUILD)/tests/$$name; \
	    rm -rf $$folder; mkdir -p $$folder; cp $$case/run.log $$folder/; \
	    cut=""; [ -e $$case/cut ] && cut="--cut $$(cat $$case/cut)"; \
	    [ -e $$case/no_raw ] || $(PYTHON) tests/write_raw.py $$case/table.txt $$folder/sink_flicker.raw $$cut; \
	    output=$$(SIGNOFF_DIR=$$folder $(PYTHON) benches/noise_post.py 2> /dev/null); status=$$?; \
	    if [ "$$(cat $$case/expect)" = fail ]; then \
	        if [ $$status -ne 0 ]; then echo "PASS $$name"; else echo "FAIL $$name exit status 0"; fi; \
	    elif [ $$status -eq 0 ] && [ "$$output" = "$$(cat $$case/expect)" ]; then \
	        echo "PASS $$name"; \
	    else \
	        echo "FAIL $$name status $$status"; \
	    fi; \
	done | tee -a $(RESULTS)

	@# power bench input edges on typed waveforms
	@for case in tests/cases/power_edges/*/; do \
	    name=power_edges_$$(basename $$case); \
	    output=$$($(PYTHON) benches/power.py --edges $$case/inputs.txt 1.2 2> /dev/null); status=$$?; \
	    first=$$(printf '%s\n' "$$output" | head -1); \
	    if [ "$$(cat $$case/expect)" = fail ]; then \
	        if [ $$status -ne 0 ]; then echo "PASS $$name"; else echo "FAIL $$name exit status 0"; fi; \
	    elif [ $$status -eq 0 ] && [ "$$first" = "$$(cat $$case/expect)" ]; then \
	        echo "PASS $$name"; \
	    else \
	        echo "FAIL $$name status $$status"; \
	    fi; \
	done | tee -a $(RESULTS)

	@# switch-gate drivers cut from typed netlists
	@for case in tests/cases/switch_drive/*/; do \
	    name=switch_drive_$$(basename $$case); output=$(BUILD)/tests/$$name.sp; \
	    mkdir -p $(BUILD)/tests; rm -f $$output; \
	    $(PYTHON) tools/switch_drive.py $$case/netlist.v --liberty $(TYPICAL_LIB) --cells $(STDCELL_SPICE) \
	        -o $$output > /dev/null 2>&1; status=$$?; \
	    if [ "$$(cat $$case/expect)" = fail ]; then \
	        if [ $$status -ne 0 ]; then echo "PASS $$name"; else echo "FAIL $$name exit status 0"; fi; \
	    elif [ $$status -eq 0 ] && [ "$$(grep '^X' $$output)" = "$$(cat $$case/expect)" ]; then \
	        echo "PASS $$name"; \
	    else \
	        echo "FAIL $$name status $$status"; \
	    fi; \
	done | tee -a $(RESULTS)

	@# summary
	@awk 'BEGIN { while ((getline line < "tests/misses.txt") > 0) { split(line, field, " "); \
	                  if (field[1] != "" && field[1] !~ /^#/) listed[field[1]] = 1 } } \
	      /^PASS / { passed++ } \
	      /^FAIL / { failed++; if ($$2 in listed) print "listed miss: " $$2; else unlisted++ } \
	      END { printf "%d passed, %d failed\n", passed, failed; exit (unlisted > 0 || passed == 0) }' $(RESULTS)

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
# The Liberty is linked into build/, because a Yosys script cannot read
# PDK_ROOT.

syn: $(BUILD)/lacramp_ctrl_syn.sp $(BUILD)/lacramp_switch_drive.sp

$(BUILD)/lacramp_ctrl_syn.v: syn/lacramp_ctrl.ys syn/lacramp_switch_cells.v $(CTRL_RTL) | $(BUILD)
	ln -sf $(TYPICAL_LIB) $(BUILD)/sg13g2_stdcell_typ.lib
	$(YOSYS) -q -l $(BUILD)/lacramp_ctrl_syn.log syn/lacramp_ctrl.ys
	@grep -E '^ +[0-9]+ .* cells$$' $(BUILD)/lacramp_ctrl_syn.stat

$(BUILD)/lacramp_ctrl_syn.sp: $(BUILD)/lacramp_ctrl_syn.v tools/vlog2spice.py
	$(PYTHON) tools/vlog2spice.py $< --cells $(STDCELL_SPICE) --top lacramp_ctrl \
	    --name lacramp_ctrl_syn --ports "$(CTRL_PORTS)" -o $@

# The registers and cells that drive TRK and TRK_N, for the hardened bench.
$(BUILD)/lacramp_switch_drive.sp: $(BUILD)/lacramp_ctrl_syn.v tools/switch_drive.py tools/vlog2spice.py
	$(PYTHON) tools/switch_drive.py $< --liberty $(TYPICAL_LIB) --cells $(STDCELL_SPICE) -o $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# Each drawn block is one Magic script, run in build/layout, which writes
# CELL.gds there. Nothing of it is committed.

MAGIC        := magic -dnull -noconsole
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE   ?= python3
LAYOUT_CELLS := lacramp_holdcap lacramp_sink lacramp_comp

layout: $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout:
	mkdir -p $@

$(BUILD)/layout/%.gds: layout/%.tcl | $(BUILD)/layout
	cd $(BUILD)/layout && $(MAGIC) -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 \
	    || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@"; tail -20 $(BUILD)/layout/$*.log; exit 1; }

# The pictures in doc/ are made from the layouts just built.
layout-png: layout
	for cell in $(LAYOUT_CELLS); do \
	    $(PYTHON_EXE) tools/layout_png.py $(BUILD)/layout/$$cell.gds doc/$$cell.png || exit 1; \
	done

# ------------------------------------------------------------------------------
# Simulation and sign-off
# ------------------------------------------------------------------------------
# signoff supplies the models, corner and cells of every run; see signoff help.

CONFIG := signoff/lacramp.toml
BENCH  ?= convert
CORNER ?= typ
VIN    ?= 0.65

sim: rtl syn layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# One conversion of VIN at CORNER, checked against the locked corners first.
convert: rtl layout
	@$(PYTHON) tools/convert.py -- '$(VIN)' '$(CORNER)'

power: rtl syn layout
	signoff sim $(CONFIG) power --corner typ

# The front end alone at the three convert inputs: switch step and ramp INL.
pedestal: layout
	signoff sim sweeps/lacramp.toml pedestal --corner $(CORNER)

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------
# make crossings: each block's shortest bench at the crossed corners of
# sweeps/crossings.corners.toml, one run a folder under build/crossings.
# make mismatch: the full-scale bench over the ten fixed seeds of
# sweeps/mismatch.toml at the slow and cold corners. Both print every row's
# verdict and fail if one is missed.
# make sweep: one conversion of each of SWEEP_INPUTS at the four corners,
# JOBS at a time, one run folder each under build/sweep. Every run prints its
# line, and a failed one fails the target once all have ended. SWEEP_RUNS
# picks some of them, for example SWEEP_RUNS="cold-0.95 typ-0.65".

CROSSED         := ff_low_hot ff_high_hot tt_rc_wcs tt_rc_bcs ss_rc_bcs ff_rc_wcs
CROSSED_BENCHES := track ring holdcap sink comp
CROSSED_RUNS    := $(foreach corner,$(CROSSED),$(foreach bench,$(CROSSED_BENCHES),$(BUILD)/crossings/$(bench).$(corner).log))
MISMATCH_RUNS   := $(BUILD)/mismatch/fullscale.log
JOBS            ?= $(shell nproc)

SWEEP_INPUTS  := 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 0.97
SWEEP_CORNERS := typ slow cold fast
SWEEP_RUNS    ?= $(foreach corner,$(SWEEP_CORNERS),$(foreach vin,$(SWEEP_INPUTS),$(corner)-$(vin)))
SWEEP_LINES   := $(SWEEP_RUNS:%=$(BUILD)/sweep/%.line)

.PHONY: crossings mismatch

crossings: $(CROSSED_RUNS)
	@grep -h -E "^(row |[a-z_]+ [a-z_]+: ngspice|FAILED)" $^ || true
	@! grep -l -E "^FAILED|, missed|, not met" $^

mismatch: $(MISMATCH_RUNS)
	@grep -h -E "^(row |FAILED)" $^ || true
	@! grep -l -E "^FAILED|, missed|, not met" $^

$(BUILD)/crossings/%.log: | rtl syn layout
	@mkdir -p $(@D)
	@bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	case $$bench in holdcap|sink|comp) config=sweeps/crossings_$$bench.toml ;; *) config=sweeps/crossings.toml ;; esac; \
	signoff sim $$config $$bench --corner $$corner --out $(BUILD)/crossings/$* > $@ 2>&1 || echo "FAILED $$bench at $$corner" >> $@

$(BUILD)/mismatch/%.log: | rtl syn layout
	@mkdir -p $(@D)
	@signoff sim sweeps/mismatch.toml $* --corner slow,cold -j $(JOBS) --out $(BUILD)/mismatch/$* > $@ 2>&1 || echo "FAILED $*" >> $@

sweep: rtl layout
	@rm -f $(SWEEP_LINES) $(SWEEP_LINES:.line=.failed)
	@$(MAKE) --no-print-directory -j $(JOBS) $(SWEEP_LINES)
	@failed=$$(ls $(SWEEP_LINES:.line=.failed) 2> /dev/null | wc -l); \
	echo "sweep: $(words $(SWEEP_RUNS)) runs, $$failed failed"; \
	[ $$failed -eq 0 ]

# A run is named CORNER-VIN. A failed run leaves a .failed mark beside its
# line and does not stop the others.
$(BUILD)/sweep/%.line:
	@mkdir -p $(@D)
	@$(PYTHON) tools/convert.py --out $(BUILD)/sweep/$* -- $(lastword $(subst -, ,$*)) $(firstword $(subst -, ,$*)) \
	    > $@ 2>&1 || touch $(BUILD)/sweep/$*.failed; cat $@

# Every configuration in signoff/, the drawn blocks first. A failed one does
# not stop the others, but fails the target.
CONFIGS := $(filter-out %.limits.toml %.corners.toml,$(wildcard signoff/*.toml))
CONFIGS := $(filter-out $(CONFIG),$(CONFIGS)) $(CONFIG)

# At most four runs at once. With eight runs on eight cores a run took about
# a quarter more CPU time than alone (make sweep: one conversion of 0.65 V in
# 128 CPU-s against 104 for make convert on the same machine).
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)

test: rtl syn layout test-rtl
	@status=0; \
	for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; \
	echo "Open items in signoff/pending:"; \
	cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------------------------
# Cleaning
# ------------------------------------------------------------------------------

clean:
	rm -rf $(BUILD)
