# rind-flash build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
CELLS := ladder comparator encoder sa_core window bias clock
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlists logic test tone signoff crossed crossed-short crossed-wakeup clean

include syn/Makefile.inc

all: netlists logic

# Netlist each leaf schematic
netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: schematic/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(@D) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)

# Measurement tests
test:
	python3 -m pytest -q tests

# Tone at the typical corner
tone: all
	signoff sim signoff/rind_flash.toml tone --corner tt

# Every configuration, as CI runs it
signoff: all
	signoff run signoff/rind_flash.toml

# Short benches at the crossed corners, outside CI
# The whole-IP wake-up runs at the crossing where the slices are strongest and the boost and the
# slices' headroom are smallest, which makes a held count of 16 slowest to come down.
CROSSED := signoff/crossed/rind_flash_crossed.toml
CROSSED_CORNERS := ss_hv_cold ff_lv_hot ss_cold_bcs ff_hot_wcs
CROSSED_WAKEUP := ff_lv_hot

crossed: crossed-short crossed-wakeup

crossed-short: all
	@mkdir -p $(BUILD)/crossed
	@status=0; for corner in $(CROSSED_CORNERS); do \
	  echo "crossed: loop, startup, offset and window at $$corner"; \
	  signoff sim $(CROSSED) loop startup offset window --corner $$corner --samples 0 -j 1 \
	    --out $(BUILD)/crossed/$$corner > $(BUILD)/crossed/$$corner.log 2>&1 || status=1; \
	  grep -E '^row|rror' $(BUILD)/crossed/$$corner.log; \
	done; exit $$status

crossed-wakeup: all
	@mkdir -p $(BUILD)/crossed
	@echo "crossed: whole-IP wake-up at $(CROSSED_WAKEUP)"
	@signoff sim $(CROSSED) wakeup --corner $(CROSSED_WAKEUP) --out $(BUILD)/crossed/wakeup \
	  > $(BUILD)/crossed/wakeup.log 2>&1; status=$$?; grep -E '^wakeup|^row|rror' $(BUILD)/crossed/wakeup.log; exit $$status
