# ------------------------------------------------------------------
# rtl.mk    Build and test rules of the segtap logic
# ------------------------------------------------------------------

LOGIC_RTL    := rtl/segtap_logic.sv
COSIM_RTL    := rtl/segtap_cosim.sv $(LOGIC_RTL)
LOGIC_MODEL  := tests/logic/loop_model.sv tests/logic/report.svh tests/logic/harness.svh
KNOWN_MISSES := tests/logic/known_misses.txt
LOGIC_SYNTH  := read_slang $(LOGIC_RTL); synth -top segtap_logic; check -assert; \
                select -assert-none t:$$_DLATCH_* t:$$dlatch; stat
NGSPICE_SRC  ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)
VERILATE     := verilator --binary --timing --build-jobs 2 -Itests/logic

.PHONY: logic-lint logic-bench logic-sweep logic-reset logic-test cosim cosim-test band-tables

# ---------------------------------------------------------------- lint and synthesis

logic-lint:
	@mkdir -p build/logic
	verilator --lint-only -Wall $(LOGIC_RTL)
	verilator --lint-only -Wall $(COSIM_RTL)
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -p '$(LOGIC_SYNTH)'
	@grep -E '^ +[0-9]+ +cells$$' build/logic/yosys.log | tail -1

# ---------------------------------------------------------------- benches on the loop model

# Both benches read the list of known misses when they run. A failing case
# on the list still counts in failures, but only unlisted_failures and
# listed_passes decide logic-test.
# The bench is compiled without optimisation, which halves its build and
# costs about 10 s of run time. The sweep runs long enough to need it.
build/logic/obj/logic_tb: tests/logic/logic_tb.sv $(LOGIC_MODEL) $(LOGIC_RTL)
	@mkdir -p build/logic
	$(VERILATE) -MAKEFLAGS 'OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0' --top-module logic_tb -Mdir build/logic/obj -o logic_tb \
	    tests/logic/logic_tb.sv tests/logic/loop_model.sv $(LOGIC_RTL) \
	    > build/logic/verilator.log 2>&1 || { tail -20 build/logic/verilator.log; exit 1; }

logic-bench: build/logic/obj/logic_tb
	set -o pipefail; build/logic/obj/logic_tb +known_misses=$(KNOWN_MISSES) | grep -v '^- ' \
	    | tee build/logic/logic.log

# Sweep over corners, clocks, duties, K, presets and period steps
build/logic/sweep/sweep_tb: tests/logic/sweep_tb.sv $(LOGIC_MODEL) $(LOGIC_RTL)
	@mkdir -p build/logic
	$(VERILATE) --top-module sweep_tb -Mdir build/logic/sweep -o sweep_tb \
	    tests/logic/sweep_tb.sv tests/logic/loop_model.sv $(LOGIC_RTL) \
	    > build/logic/verilator_sweep.log 2>&1 || { tail -20 build/logic/verilator_sweep.log; exit 1; }

logic-sweep: build/logic/sweep/sweep_tb
	set -o pipefail; build/logic/sweep/sweep_tb +known_misses=$(KNOWN_MISSES) | grep -v '^- ' \
	    | tee build/logic/sweep.log

# The band table of both benches, from the line bench's runs at the three
# corners (signoff sim ... line, or a whole signoff run)
band-tables:
	$(PYTHON) tests/logic/band_tables.py

# ---------------------------------------------------------------- reset test (Icarus)

logic-reset:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset_tb tests/logic/reset_tb.sv $(LOGIC_RTL)
	set -o pipefail; vvp -n build/logic/reset_tb | grep -v 'finish called' | tee build/logic/reset.log

# ---------------------------------------------------------------- co-simulation library

# The stock Verilator shim of d_cosim tests output bits with (1 << i), an
# int, so bits 32 to 40 of dout come back as bits 0 to 8. A corrected copy
# is placed ahead of the installed one in the sourcepath. vlnggen names its
# output after the first .v source, hence the copy of the wrapper.
build/cosim/segtap_cosim.so: $(COSIM_RTL)
	rm -rf build/cosim
	mkdir -p build/cosim/shim
	cp -r $(NGSPICE_SRC)/verilator_main.cpp $(NGSPICE_SRC)/ngspice build/cosim/shim/
	sed 's/(1 << /((uint64_t) 1 << /g' $(NGSPICE_SRC)/verilator_shim.cpp \
	    > build/cosim/shim/verilator_shim.cpp
	! grep -q '(1 << ' build/cosim/shim/verilator_shim.cpp
	printf 'set num_threads=1\nset sourcepath = ( ./shim $$sourcepath )\n' > build/cosim/.spiceinit
	cp rtl/segtap_cosim.sv build/cosim/segtap_cosim.v
	cd build/cosim && ngspice vlnggen segtap_cosim.v ../../rtl/segtap_logic.sv > vlnggen.log 2>&1
	@test -f $@ || { tail -20 build/cosim/vlnggen.log; exit 1; }

cosim: build/cosim/segtap_cosim.so

cosim-test: build/cosim/segtap_cosim.so
	cd build/cosim && ngspice -b ../../tests/logic/cosim.sp > cosim.log 2>&1
	@grep -E '^at [0-9]|^(band|mode|master_on|code|lock|out_of_range|status|cosim_errors) = ' build/cosim/cosim.log

# ---------------------------------------------------------------- everything

# Fails on an unlisted failure, on a listed case that passes or did not run,
# and on any log that lacks its result line.
logic-test: logic-lint logic-bench logic-sweep logic-reset cosim-test
	@status=0; \
	 for log in build/logic/logic.log build/logic/sweep.log; do \
	     grep -qx 'unlisted_failures = 0' $$log && grep -qx 'listed_passes = 0' $$log || status=1; \
	 done; \
	 grep -qx 'unknown_outputs = 0' build/logic/reset.log || status=1; \
	 grep -qx 'cosim_errors = 0.000000e+00' build/cosim/cosim.log || status=1; \
	 echo; echo 'Known misses ($(KNOWN_MISSES)):'; \
	 grep -h '^MISS ' build/logic/logic.log build/logic/sweep.log || echo '  none'; \
	 grep -h -e '^UNLISTED ' -e '^listed miss ' build/logic/logic.log build/logic/sweep.log; \
	 if [ $$status != 0 ]; then echo 'logic-test: failures remain (see build/logic and build/cosim)'; fi; \
	 exit $$status
