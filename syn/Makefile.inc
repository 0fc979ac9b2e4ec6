# Slice control synthesis

BUILD ?= build
PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SLICE_CTRL_PORTS := clk rst_n en lo hi $(addprefix s,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15) \
  bleed_hold pd conv_en ready boost outer vdd vss

.PHONY: logic

logic: $(BUILD)/logic/slice_ctrl.v $(BUILD)/netlist/slice_ctrl.spice $(BUILD)/netlist/slice_ctrl_event.spice

# Link the typical liberty where the Yosys script expects it
$(BUILD)/logic/stdcell_typ.lib:
	@mkdir -p $(@D)
	ln -sf $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $@

# Synthesise
# One Yosys run writes both netlists; as a grouped target, make sees both renewed.
$(BUILD)/logic/slice_ctrl.json $(BUILD)/logic/slice_ctrl.v &: rtl/slice_ctrl.sv syn/slice_ctrl.ys \
  $(BUILD)/logic/stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l $(BUILD)/logic/slice_ctrl.log -s syn/slice_ctrl.ys

# Write the gate netlist as a subcircuit of kit cells
$(BUILD)/netlist/slice_ctrl.spice: $(BUILD)/logic/slice_ctrl.json syn/json_to_spice.py
	@mkdir -p $(@D)
	python3 syn/json_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@ \
	  --top slice_ctrl --bus slice_on=s --ports "$(SLICE_CTRL_PORTS)"

# Event model of the gate netlist for the whole-IP benches
# Yosys reads each cell's function from the Liberty file and flattens the netlist for Icarus.
$(BUILD)/logic/slice_ctrl_flat.v: $(BUILD)/logic/slice_ctrl.v $(BUILD)/logic/stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l $(BUILD)/logic/slice_ctrl_flat.log -p "read_liberty -ignore_miss_func \
	  $(BUILD)/logic/stdcell_typ.lib; read_verilog $<; hierarchy -check -top slice_ctrl; flatten; \
	  opt_clean; write_verilog -noattr $@"

$(BUILD)/logic/slice_ctrl_event.vvp: spice/slice_ctrl_event.sv $(BUILD)/logic/slice_ctrl_flat.v
	iverilog -g2012 -s slice_ctrl_event -o $@ $^

$(BUILD)/netlist/slice_ctrl_event.spice: spice/slice_ctrl_event.spice.in $(BUILD)/logic/slice_ctrl_event.vvp
	@mkdir -p $(@D)
	sed 's|@MODEL@|$(abspath $(BUILD))/logic/slice_ctrl_event.vvp|' $< > $@
