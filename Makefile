# Banvern build and logic targets

SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c

BUILD := build
RTL := rtl/tdc_ctrl.sv rtl/tdc_ctrl_cosim.sv
TB := tb/tdc_ctrl_tb.sv
COSIM_LIB := $(BUILD)/rtl/tdc_ctrl_cosim.so
TB_DIR := $(BUILD)/tb
# a Python with the klayout module, for the layout script
PYTHON_EXE ?= python3

# Compiler flags from the environment are dropped, because gcc 12 miscompiles under -march=native
TOOL_ENV := env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS

.PHONY: rtl logic-cases logic-bench clean test demo crossings layout

rtl: $(COSIM_LIB)

# vlnggen names its library after the first .v source, so with .sv sources it writes ".so"
$(COSIM_LIB): $(RTL)
	rm -rf $(@D)
	mkdir -p $(@D)
	verilator --lint-only -Wall --top-module tdc_ctrl_cosim $(RTL)
	cd $(@D) && $(TOOL_ENV) ngspice vlnggen -- --top-module tdc_ctrl_cosim -Wall \
		$(abspath $(RTL)) < /dev/null > vlnggen.log 2>&1
	test -f $(@D)/.so || { tail -n 30 $(@D)/vlnggen.log; exit 1; }
	mv $(@D)/.so $@

# The same testbench runs in Icarus, which also catches unknown outputs, and in Verilator
logic-cases: $(RTL) $(TB)
	mkdir -p $(TB_DIR)
	iverilog -g2012 -o $(TB_DIR)/tdc_ctrl_tb.vvp $(TB) $(RTL)
	vvp -n $(TB_DIR)/tdc_ctrl_tb.vvp | tee $(TB_DIR)/icarus.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' $(TB_DIR)/icarus.log
	rm -rf $(TB_DIR)/verilator
	$(TOOL_ENV) verilator --binary --timing --no-sched-zero-delay --top-module tdc_ctrl_tb \
		-Mdir $(TB_DIR)/verilator -o tdc_ctrl_tb $(TB) $(RTL) > $(TB_DIR)/verilator_build.log
	$(TB_DIR)/verilator/tdc_ctrl_tb +verilator+quiet | tee $(TB_DIR)/verilator.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' $(TB_DIR)/verilator.log

# Sign-off figures: failed cases from Verilator, unknown bits after reset from Icarus. Failed cases
# are figures for the rows, so a failing run still exits 0; a simulator that stops without its
# summary line is an error.
logic-bench: $(RTL) $(TB)
	mkdir -p $(TB_DIR)
	iverilog -g2012 -o $(TB_DIR)/tdc_ctrl_bench.vvp $(TB) $(RTL)
	vvp -n $(TB_DIR)/tdc_ctrl_bench.vvp > $(TB_DIR)/bench_icarus.log 2>&1 || true
	rm -rf $(TB_DIR)/bench_verilator
	$(TOOL_ENV) verilator --binary --timing --no-sched-zero-delay --top-module tdc_ctrl_tb \
		-Mdir $(TB_DIR)/bench_verilator -o tdc_ctrl_tb $(TB) $(RTL) > $(TB_DIR)/bench_verilator_build.log
	$(TB_DIR)/bench_verilator/tdc_ctrl_tb +verilator+quiet > $(TB_DIR)/bench_verilator.log 2>&1 || true
	grep -E '^failures = [0-9]+$$' $(TB_DIR)/bench_verilator.log
	grep -E '^reset_unknowns = [0-9]+$$' $(TB_DIR)/bench_icarus.log

# what CI runs: unit tests of the measurement code, then the whole sign-off and the open items.
# The converter's runs fill every core for most of CI, so the other configurations run beside it
# and print their verdicts after it.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIDE_CONFIGS := $(filter-out signoff/banvern.toml,$(CONFIGS))

test: rtl layout
	python3 -m pytest -q tests
	mkdir -p $(BUILD)/ci
	status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
	  signoff run $$config > $(BUILD)/ci/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/banvern.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do cat $(BUILD)/ci/$$(basename $$config .toml).log; done; \
	exit $$status
	@echo "CPU of every bench:"
	@for config in $(CONFIGS); do python3 -m banvern.cpu $(BUILD)/signoff/$$(basename $$config .toml); done
	@echo "signoff/pending:"
	@cat signoff/pending

# one 10.37 ns interval through the whole converter at typical
demo: rtl
	signoff sim signoff/banvern.toml demo --corner tt_1v80_27C

# Short block benches at the crossings that the locked corners leave out. Each run's printout
# goes to build/crossings/; a block that misses a row there is a result, so the loop goes on.
CROSS_BENCHES := cell vcell bias follower pump arbiter lock
CROSSINGS := "ss_1v62_m20C --at temp=85" "ss_1v62_m20C --at vdd=1.98" \
	"ff_1v98_85C --at vdd=1.62" "ff_1v98_85C --at temp=-20" \
	"tt_1v80_27C --at vdd=1.62,1.98 --at temp=-20,85" \
	"ss_1v62_m20C_rclow" "ff_1v98_85C_rchigh"

crossings:
	mkdir -p $(BUILD)/crossings
	number=0; for crossing in $(CROSSINGS); do \
	  number=$$((number + 1)); \
	  echo "== crossing $$number: --corner $$crossing"; \
	  signoff sim crossings/banvern.toml $(CROSS_BENCHES) -j 2 --corner $$crossing \
	    --out $(BUILD)/crossings/run$$number 2>&1 | tee $(BUILD)/crossings/run$$number.txt || true; \
	done

# drawn Vernier core and its two cells, build/layout/*.gds
layout:
	$(PYTHON_EXE) layout/vcore.py

clean:
	rm -rf $(BUILD)
