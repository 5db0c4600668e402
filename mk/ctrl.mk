# ctrl: d_cosim build, synthesis to kit cells, cell netlist and logic bench

CTRL_DIR := build/ctrl
CTRL_RTL := rtl/ctrl.sv rtl/clock_cells.sv
CTRL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

all: $(CTRL_DIR)/ctrl_cosim.so $(CTRL_DIR)/ctrl_cosim.spice $(CTRL_DIR)/ctrl_cells.spice

.PHONY: ctrl
ctrl: $(CTRL_DIR)/ctrl_cosim.so $(CTRL_DIR)/ctrl_cosim.spice $(CTRL_DIR)/ctrl_cells.spice

# d_cosim view
$(CTRL_DIR)/ctrl_cosim.so: rtl/ctrl_cosim.v $(CTRL_RTL) mk/ctrl.mk
	@mkdir -p $(CTRL_DIR)
	rm -rf $(CTRL_DIR)/ctrl_cosim_obj_dir $@
	cd $(CTRL_DIR) && ngspice vlnggen -- --top-module ctrl_cosim --x-initial-edge \
		$(CURDIR)/rtl/ctrl_cosim.v $(addprefix $(CURDIR)/,$(CTRL_RTL)) > vlnggen.log 2>&1 \
		|| { tail -30 vlnggen.log; exit 1; }
	test -s $@

$(CTRL_DIR)/ctrl_cosim.spice: spice/ctrl_cosim.spice.in
	@mkdir -p $(CTRL_DIR)
	sed 's#@ROOT@#$(CURDIR)#g' $< > $@

# synthesis
CTRL_YOSYS := \
	read_liberty -lib $(CTRL_LIB); \
	read_slang -D SYNTHESIS --top ctrl $(CTRL_RTL); \
	hierarchy -check -top ctrl; \
	synth -top ctrl -flatten; \
	dfflibmap -liberty $(CTRL_LIB); \
	abc -liberty $(CTRL_LIB); \
	opt_clean; \
	hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	insbuf -buf sg13g2_buf_1 A X; \
	opt_clean -purge; \
	check -assert; \
	tee -o $(CTRL_DIR)/synth_stat.txt stat -liberty $(CTRL_LIB); \
	write_verilog -noattr -noexpr -nohex -nodec $(CTRL_DIR)/ctrl_synth.v

$(CTRL_DIR)/ctrl_synth.v: $(CTRL_RTL)
	@mkdir -p $(CTRL_DIR)
	test -f $(CTRL_LIB)
	TMPDIR=/tmp yosys -q -l $(CTRL_DIR)/synth.log -p '$(CTRL_YOSYS)'

# standard-cell view
$(CTRL_DIR)/ctrl_cells.spice: $(CTRL_DIR)/ctrl_synth.v scripts/ctrl_spice.py
	python3 scripts/ctrl_spice.py --netlist $< --kit-spice $(CTRL_KIT_SPICE) \
		--liberty $(CTRL_LIB) --output $@
