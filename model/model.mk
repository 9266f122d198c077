# ------------------------------------------------------------------
# model.mk    Build rules of the behavioural loop model
# ------------------------------------------------------------------

MODEL_RTL := model/model_top.sv model/line_model.sv rtl/segtap_cosim.sv rtl/segtap_logic.sv

.PHONY: model

# The stock shim of d_cosim frees the Verilator context at the end of its
# set-up, which a model that reads $realtime then uses, and tests output
# bits with an int. A corrected copy is placed ahead of the installed one
# in the sourcepath. vlnggen names its output after the first .v source.
build/model/model_top.so: $(MODEL_RTL)
	rm -rf build/model
	mkdir -p build/model/shim
	cp -r $(NGSPICE_SRC)/verilator_main.cpp $(NGSPICE_SRC)/ngspice build/model/shim/
	sed -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
	    -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
	    -e 's/(1 << /((uint64_t) 1 << /g' \
	    $(NGSPICE_SRC)/verilator_shim.cpp > build/model/shim/verilator_shim.cpp
	grep -q 'VerilatedContext \*contextp = new VerilatedContext;' build/model/shim/verilator_shim.cpp
	! grep -q '(1 << ' build/model/shim/verilator_shim.cpp
	printf 'set num_threads=1\nset sourcepath = ( ./shim $$sourcepath )\n' > build/model/.spiceinit
	cp model/model_top.sv build/model/model_top.v
	cd build/model && ngspice vlnggen -- --timing --sched-zero-delay model_top.v \
	    $(addprefix ../../,$(filter-out model/model_top.sv,$(MODEL_RTL))) > vlnggen.log 2>&1
	@test -f $@ || { tail -20 build/model/vlnggen.log; exit 1; }

model: build/model/model_top.so
