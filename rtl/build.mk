# CLOCK GENERATOR FOR D_COSIM

CLKGEN_DIR := build/clkgen
CLKGEN_SRC := rtl/clkgen_cosim.sv rtl/clkgen.sv

.PHONY: clkgen
clkgen: $(CLKGEN_DIR)/clkgen.so

# vlnggen names its output after a *.v argument and leaves the name empty for
# *.sv sources (a bare .so), so the library is renamed here.
$(CLKGEN_DIR)/clkgen.so: $(CLKGEN_SRC)
	rm -rf $(CLKGEN_DIR)
	mkdir -p $(CLKGEN_DIR)
	cd $(CLKGEN_DIR) && ngspice vlnggen -- --top-module clkgen_cosim \
		$(addprefix ../../,$(CLKGEN_SRC)) > vlnggen.log 2>&1
	test -f $(CLKGEN_DIR)/.so || { tail -20 $(CLKGEN_DIR)/vlnggen.log; exit 1; }
	mv $(CLKGEN_DIR)/.so $@
