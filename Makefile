# caustab build and test targets

SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/caustab.toml
BENCHES := ac noise iip3 iip3_lo power stability startup
CORES ?= $(shell nproc)
space := $(subst ,, )

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

L ?= 3.0n
Q ?= 11
F0 ?= 2.44e9
RL ?= 90
RU ?= rppd_unit
MODE ?= hi

.PHONY: all netlist loadcalc typ bias test tcltest model-test signoff pending clean

all: netlist

# NETLISTS
# xschem exits 1 with no netlist where HOME has no .xschem folder, and
# undo_type memory keeps parallel runs from cutting a netlist short.
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

# LOAD CALCULATOR
loadcalc:
	tclsh tools/loadcalc.tcl L=$(L) Q=$(Q) F0=$(F0) RL=$(RL) RU=$(RU)

# TYPICAL CORNER
# Every bench at tt, 27 C and 1.2 V, with the rows of one range.
typ: netlist layout
	@case "$(MODE)" in hi|lo) ;; *) echo "MODE must be hi or lo" >&2; exit 2;; esac
	signoff sim $(CONFIG) $(BENCHES) --corner tt --at temp=27 --at vdd=1.2 --samples 0 -j $(CORES) --out build/typ > build/typ.log 2>&1 || { cat build/typ.log; exit 1; }
	@echo "caustab at tt, 27 C, 1.2 V, $(MODE) range (signoff sim)"
	@echo "Every row runs on these netlists."
	@echo "- extracted from their layouts: $$(awk '/^\[\[cell\]\]/ {name = ""} /^name *=/ {name = $$3} /^layout *=/ && $$3 != "\"\"" {gsub(/"/, "", name); printf "%s ", name}' $(CONFIG) | sed 's/ $$//; s/ /, /g')"
	@if grep -q 'Schematic of' build/typ.log; then grep -o 'Schematic of [^;]*' build/typ.log | sed 's/^Schematic of/- from their schematics:/'; \
	 else echo "- from their schematics: no cell"; fi
	@echo "- estimates in spice/caustab.sp and spice/coils.sp: the coils, the top level's MIM capacitors and the routes between the cells"
	@echo
	@head -2 build/typ/spec/table.md
	@if [ "$(MODE)" = hi ]; then grep -v -e 'low range' -e 'low-range gain, recorded' build/typ/spec/table.md | tail -n +3; \
	 else grep -e 'low' -e 'power' -e 'ramp' -e 'ripple' build/typ/spec/table.md; fi
	@echo; echo "Figures as the benches printed them:"
	@grep -E '^($(subst $(space),|,$(BENCHES))) tt' build/typ.log

# BIAS BLOCK BENCH
# bias_gm and bias_dist alone at tt, outside sign-off. Corners, temperature
# and REXT loads are set by hand with CORNER_LIBS, TEMP and BIAS_PARAMS.
CORNER_LIBS ?= mos_tt res_typ cap_typ
TEMP ?= 27
BIAS_PARAMS ?=
bias: build/xschem/bias_gm.spice build/xschem/bias_dist.spice
	@mkdir -p build/bias
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/bias/
	set -- $(CORNER_LIBS); sed -e "s/mos_tt/$$1/; s/res_typ/$$2/; s/cap_typ/$$3/; s#\.\./build/xschem#../xschem#; 1a .temp $(TEMP)" \
	  $(foreach p,$(BIAS_PARAMS),-e "s/^\.param $(firstword $(subst =, ,$(p)))=.*/.param $(p)/") bench/bias.sp > build/bias/bias.sp
	cd build/bias && PDK=ihp-sg13g2 ngspice -b bias.sp > bias.log 2>&1 || { cat bias.log; exit 1; }
	@grep -E '^[a-z_][a-z0-9_]* = ' build/bias/bias.log

# LAYOUT
# Each drawn cell from its script layout/CELL.tcl: build/gds/CELL.gds, its
# LEF abstract build/lef/CELL.lef, its extraction and a picture of it.
# Magic exits 0 after some errors, so each output is removed first and
# checked afterwards. pex extracts each cell through its own configuration
# and then fails, naming the net, where a net that a bench or a start point
# names is missing from an extracted netlist.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python
DRAWN := $(filter-out primitives,$(basename $(notdir $(wildcard layout/*.tcl))))
.PHONY: layout pex layout-plot $(addprefix layout-,$(DRAWN))
layout: $(addprefix layout-,$(DRAWN))

$(addprefix layout-,$(DRAWN)): layout-%: $(NETLISTS)
	@mkdir -p build/gds build/lef
	rm -f build/gds/$*.gds build/lef/$*.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@test -s build/gds/$*.gds || { cat build/gds/$*.log; echo "layout: build/gds/$*.gds was not written" >&2; exit 1; }
	@test -s build/lef/$*.lef || { cat build/gds/$*.log; echo "layout: build/lef/$*.lef was not written" >&2; exit 1; }

pex: layout netlist
	@for cell in $(DRAWN); do \
	  rm -f build/extracted/$$cell.spice; \
	  echo "signoff extract signoff/$$cell.toml $$cell"; \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	  test -s build/extracted/$$cell.spice || { echo "pex: build/extracted/$$cell.spice was not written" >&2; exit 1; }; \
	done
	tclsh tools/netcheck.tcl spice/caustab.sp build/extracted $(DRAWN)

layout-plot: layout
	@mkdir -p build/plots
	@for cell in $(DRAWN); do \
	  echo "$(PYTHON_EXE) layout/plot.py build/gds/$$cell.gds build/plots/$$cell-layout.png"; \
	  $(PYTHON_EXE) layout/plot.py build/gds/$$cell.gds build/plots/$$cell-layout.png || exit 1; \
	done

# LAYOUT RULES
# LU.b and the wide-metal spacing, measured on the drawn core by our own
# script as well as by the kit's deck.
LAYOUT_GDS ?= build/gds/core.gds
.PHONY: layout-rules
layout-rules: layout
	$(PYTHON_EXE) tools/layout_rules.py $(LAYOUT_GDS)

# RECORDED SWEEPS
# Outside CI. Each writes its record in runs/ with the commands behind it.
LOWEST_POINT ?= ff_cold_slowpass -40 1.08
.PHONY: corners spread mismatch rsh-sweep linearity process-mc
corners: netlist layout
	tclsh tools/corners.tcl $(CONFIG) build/corners $(CORES) > build/corners.md
	mv build/corners.md runs/corners.md

spread: netlist layout
	tclsh tools/record.tcl spread $(CONFIG) runs/spread.toml build/spread $(CORES) > build/spread.md
	@echo "build/spread.md holds the table for runs/spread.md"

mismatch: netlist layout
	{ echo "## tt, 27 C, 1.2 V"; echo; tclsh tools/record.tcl mismatch $(CONFIG) tt 27 1.2 build/mismatch/tt $(CORES); \
	  echo; echo "## Lowest-gain point ($(LOWEST_POINT))"; echo; \
	  tclsh tools/record.tcl mismatch $(CONFIG) $(LOWEST_POINT) build/mismatch/lowest $(CORES); } > build/mismatch.md
	@echo "build/mismatch.md holds the tables for runs/mismatch.md"

# The rppd sheet at 0.8 to 1.2 of typical, with a plain shunt load beside
# the compensated one in a patched copy of the project under build/.
rsh-sweep: netlist layout
	tclsh tools/rsh_sweep.tcl runs/rsh-sweep.toml runs/plain-shunt.patch build/rsh-sweep $(CORES) > build/rsh-sweep.md
	mv build/rsh-sweep.md runs/rsh-sweep.md

# After the model record, the model's compression in Icarus on the model
# bench's parameters beside single-tone staircases on the transistors at
# each corner's own point, and the largest input inside the device ratings.
linearity: model
	tclsh tools/linearity.tcl $(CONFIG) build/model build/linearity $(CORES) > build/linearity.md
	mv build/linearity.md runs/linearity.md

# The ac bench over seeds 1 to 100 of the kit's statistical libraries at tt.
process-mc: netlist layout
	tclsh tools/process_mc.tcl $(CONFIG) build/process-mc $(CORES) > build/process-mc.md
	mv build/process-mc.md runs/process-mc.md

# RECORDED MODEL RUN
# The model bench, the iip3 bench and the noise bench at each corner's own
# supply and temperature, into runs/model.md.
.PHONY: model
model: netlist layout
	tclsh tools/model.tcl $(CONFIG) signoff/caustab.limits.toml build/model $(CORES) > build/model.md
	mv build/model.md runs/model.md

# RECORDED MODE CHANGE
# A tone through a MODE change at tt and ss_cold, into runs/mode-change.md.
.PHONY: mode-change
mode-change: netlist layout
	tclsh tools/mode_change.tcl runs/mode-change.toml build/mode-change $(CORES) > build/mode-change.md
	mv build/mode-change.md runs/mode-change.md

# DATASHEET
# doc/datasheet.md and its plots from the records in runs/, the last signoff
# run's spec/values.csv, each drawn cell's own sign-off report and the curve
# benches of runs/datasheet.toml. Where a signoff run is missing it is made
# first; that of signoff/caustab.toml takes about 20 minutes on 8 cores.
# gnuplot is installed as CI installs its packages.
SIGNOFF_OUT ?= build/signoff/caustab
SIGNOFF_COMMAND ?= signoff run $(CONFIG)
RECORDS ?= runs
CURVES_COMMAND = signoff sim runs/datasheet.toml ac_curve noise_curve startup_curve mode_curve \
  --corner tt,ss_cold,ff_hot_lowv --samples 0 -j $(CORES) --out build/datasheet/curves
.PHONY: datasheet
datasheet: netlist layout pex layout-plot
	@command -v gnuplot >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }
	@command -v gnuplot >/dev/null || { echo "datasheet: gnuplot is not installed" >&2; exit 1; }
	@for cell in $(DRAWN); do \
	  if [ ! -f build/signoff/$$cell/report.json ]; then \
	    echo "datasheet: no report of signoff/$$cell.toml, so running signoff run signoff/$$cell.toml first"; \
	    signoff run signoff/$$cell.toml || test -f build/signoff/$$cell/report.json || exit 1; \
	  fi; \
	done
	@if [ ! -f $(SIGNOFF_OUT)/spec/values.csv ]; then \
	  if [ "$(SIGNOFF_OUT)" != build/signoff/caustab ]; then echo "datasheet: $(SIGNOFF_OUT)/spec/values.csv is missing" >&2; exit 1; fi; \
	  echo "datasheet: no spec/values.csv in $(SIGNOFF_OUT), so running $(SIGNOFF_COMMAND) first"; \
	  $(SIGNOFF_COMMAND) || test -f $(SIGNOFF_OUT)/spec/values.csv || exit 1; \
	fi
	rm -rf build/datasheet/curves && mkdir -p build/datasheet
	$(CURVES_COMMAND) > build/datasheet/curves.log 2>&1 || { tail -20 build/datasheet/curves.log; exit 1; }
	tclsh tools/datasheet.tcl $(CONFIG) $(SIGNOFF_OUT) "$(SIGNOFF_COMMAND)" build/datasheet/curves \
	  "$(CURVES_COMMAND)" $(RECORDS) build/datasheet doc/datasheet

# TESTS
tcltest:
	tclsh tests/all.tcl

# Known answers of the real-number model in Icarus.
model-test:
	tclsh tests/model.tcl

# The configurations run side by side, each into its own log, because the
# drawn cells' short runs fit in the cores that the long one leaves idle.
# Each run's folder is its own, build/signoff/NAME. The logs are printed in
# order once all have ended.
signoff: netlist layout
	@mkdir -p build/logs; rm -f build/logs/signoff-*.log build/logs/signoff-*.rc; \
	for config in signoff/*.toml; do \
	  case "$$config" in *.limits.toml) continue;; esac; \
	  name=$$(basename "$$config" .toml); \
	  { signoff run "$$config" > build/logs/signoff-$$name.log 2>&1; echo $$? > build/logs/signoff-$$name.rc; } & \
	done; wait; status=0; \
	for config in signoff/*.toml; do \
	  case "$$config" in *.limits.toml) continue;; esac; \
	  name=$$(basename "$$config" .toml); \
	  echo "signoff run $$config"; cat build/logs/signoff-$$name.log; \
	  test "$$(cat build/logs/signoff-$$name.rc 2>/dev/null)" = 0 || { echo "signoff run $$config exited $$(cat build/logs/signoff-$$name.rc 2>/dev/null || echo without a status)"; status=1; }; \
	done; exit $$status

pending:
	@test -f signoff/pending || { echo "signoff/pending is missing" >&2; exit 1; }
	@echo "signoff/pending:"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "(no row pending)"; fi

test: netlist
	$(MAKE) --no-print-directory tcltest
	$(MAKE) --no-print-directory model-test
	$(MAKE) --no-print-directory pex
	$(MAKE) --no-print-directory layout-rules
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
