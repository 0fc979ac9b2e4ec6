# rind-flash build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
CELLS := ladder comparator encoder sa_core window bias clock
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlists logic layout plots-layout test tone signoff crossed crossed-short crossed-wakeup clean \
  model-parameters linearity spectrum logic-parameters rest-sweep

include syn/Makefile.inc

all: netlists logic

# Netlist each leaf schematic, and the drawn core's extraction
netlists: $(NETLISTS) layout

$(BUILD)/netlist/%.spice: schematic/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(@D) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# Draw the core and extract it with its fingers merged
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := $(BUILD)/layout

layout: $(LAYOUT)/sa_core.gds $(LAYOUT)/sa_core_merged.spice

$(LAYOUT)/sa_core.gds: layout/sa_core.tcl layout/extblock.py
	@mkdir -p $(@D)
	@# Magic would load a stale cell of an earlier run and draw over it
	rm -f $(@D)/*.mag $(@D)/*.ext
	cd $(@D) && $(MAGIC) $(CURDIR)/layout/sa_core.tcl > draw.log 2>&1
	@grep '^layout:' $(@D)/draw.log
	@grep -q '^layout: wrote sa_core.gds' $(@D)/draw.log || { tail -20 $(@D)/draw.log; rm -f $@; exit 1; }
	klayout -zz -r layout/extblock.py -rd gds=$@

$(LAYOUT)/sa_core_merged.spice: $(LAYOUT)/sa_core.gds layout/extract.tcl
	cd $(@D) && $(MAGIC) $(CURDIR)/layout/extract.tcl > extract.log 2>&1
	@grep '^extract:' $(@D)/extract.log
	@grep -q '^extract: wrote sa_core_merged.spice' $(@D)/extract.log || { tail -20 $(@D)/extract.log; rm -f $@; exit 1; }

# Picture of the layout for the README
plots-layout: $(LAYOUT)/sa_core.gds
	klayout -zz -r layout/render.py -rd gds=$< -rd png=doc/sa_core_layout.png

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

# Long records on the real-number model, outside CI
# The model's parameters come from the model_corners bench at tt, and the comparators' mismatch
# from the offset bench's sigma at tt.
MODEL := $(BUILD)/model
MODEL_PARAMETERS := $(MODEL)/tt/spec/model_corners/tt/rind_flash_model.par

model-parameters: all
	@mkdir -p $(MODEL)
	signoff sim signoff/rind_flash.toml model_corners --corner tt --out $(MODEL)/tt > $(MODEL)/tt.log 2>&1 \
	  || { tail -20 $(MODEL)/tt.log; exit 1; }
	@grep -E '^model_corners|^row' $(MODEL)/tt.log || true

$(MODEL)/offset/spec/values.csv:
	$(MAKE) all
	@mkdir -p $(MODEL)
	signoff sim signoff/rind_flash.toml offset --corner tt --out $(MODEL)/offset > $(MODEL)/offset.log 2>&1 \
	  || { tail -20 $(MODEL)/offset.log; exit 1; }

$(MODEL_PARAMETERS):
	$(MAKE) model-parameters

# Plant of the slice control's bench
# The logic bench runs once, at no corner, and reads the model's parameters of each corner from
# tests/cases, which this target writes from the model_corners bench at each corner.
LOGIC_CORNERS := tt ss_cold ff_hot

logic-parameters: all
	@mkdir -p $(MODEL)
	@jobs=""; for corner in $(LOGIC_CORNERS); do \
	  signoff sim signoff/rind_flash.toml model_corners --corner $$corner --out $(MODEL)/$$corner \
	    > $(MODEL)/$$corner.log 2>&1 & jobs="$$jobs $$!"; \
	done; status=0; for job in $$jobs; do wait $$job || status=1; done; \
	[ $$status = 0 ] || { tail -5 $(MODEL)/*.log; exit 1; }
	@for corner in $(LOGIC_CORNERS); do \
	  { echo "# Model parameters at $$corner for the slice control's bench"; \
	    echo "# Written by make logic-parameters from the model_corners bench at $$corner"; \
	    cat $(MODEL)/$$corner/spec/model_corners/$$corner/rind_flash_model.par; } > tests/cases/logic_$$corner.par; \
	done

linearity: $(MODEL_PARAMETERS) $(MODEL)/offset/spec/values.csv
	python3 -m model.linearity $(MODEL_PARAMETERS) --sigma-from $(MODEL)/offset/spec/values.csv \
	  --out $(MODEL)/linearity

spectrum: $(MODEL_PARAMETERS)
	python3 -m model.spectrum $(MODEL_PARAMETERS) --out $(MODEL)/spectrum

# Transistor tone at held counts, beside the model's, outside CI
# Each case is corner:count or corner:count:shift, the shift moving the rest point in mV as an
# offset of the OTA would. At tt every count that rests at ready; at ss_cold and ff_hot the count
# that the model_corners bench finds worst (13 and 9), with the rest point moved up into the inner
# window by a shift within its three sigma, and at ss_cold also 14, where the wake-up bench comes to
# ready. The model's tone at the same counts reads the parameters in tests/cases.
REST_SWEEP := tt:11 tt:12 tt:13 tt:14 tt:15 ss_cold:13:3.0 ss_cold:14 ff_hot:9:4.5

rest-sweep: all
	python3 -m model.rest_sweep --out $(BUILD)/rest-sweep $(REST_SWEEP)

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
