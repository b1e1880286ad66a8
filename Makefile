MODE ?= high
CORNER ?= typ
TEMP ?=
PYTHON ?= python3
CONFIG := signoff/lepstep.toml

MODES := high low
CORNERS := typ slow fast hot

# TEMP is also the usual name of the temporary folder, so only a value given to make counts
ifeq ($(origin TEMP),environment)
TEMP :=
endif

# input checks, before any recipe can draw, simulate or empty a run folder
override MODE := $(strip $(MODE))
override CORNER := $(strip $(CORNER))
override TEMP := $(strip $(TEMP))
one_of = $(and $(filter 1,$(words $(1))),$(filter $(2),$(1)))

ifeq ($(call one_of,$(MODE),$(MODES)),)
$(error unknown MODE '$(MODE)': use one of $(MODES))
endif
ifeq ($(call one_of,$(CORNER),$(CORNERS)),)
$(error unknown CORNER '$(CORNER)': use one of $(CORNERS))
endif

# the value is printed as a Python float because signoff names the run folder that way
ifneq ($(TEMP),)
TEMP_C := $(shell $(PYTHON) -c 'import re, sys; text = sys.argv[1]; value = float(text) if re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", text) else None; print(value if value is not None and -40 <= value <= 85 else "")' '$(subst ','\'',$(TEMP))')
ifeq ($(TEMP_C),)
$(error TEMP '$(TEMP)' is not a temperature from -40 to 85 (degrees C))
endif
endif

# run times of the long targets
TIME_compress := about 4 minutes
TIME_compress-sweep := about 60 minutes
TIME_twotone := about 25 minutes
TIME_turn-on := about 8 minutes
TIME_gate-sweep := about 2 minutes
TIME_pin-step := about 15 minutes
TIME_datasheet := under 1 minute
TIME_layout := about 15 minutes
TIME_test := about 15 minutes
$(foreach goal,$(MAKECMDGOALS),$(if $(TIME_$(goal)),$(info make $(goal) takes $(TIME_$(goal)) on 8 shared cores)))

# signoff names a run folder by corner, and by temperature when it is overridden
AT := $(if $(TEMP),--at temp=$(TEMP_C))
RUN := $(CORNER)$(if $(TEMP),_temp_$(TEMP_C))
SIM := build/signoff/lepstep.sim
KIT := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2
PLOT_LAYOUT := klayout -zz -r layout/plot.py
SWEEP := build/records/compress_sweep
SWEEP_CORNERS := typ,fast
SWEEP_LEVELS := -40,-30,-20,-19,-18,-17,-16,-15,-14,-13,-12,-11,-10,-9,-8,-7,-6,-5
SWEEP_JOBS ?= 3
PACKAGES := build/python-packages.stamp

.PHONY: sim compress compress-sweep layout draw layout-plot model twotone turn-on gate-sweep pin-step datasheet test plots

sim: $(PACKAGES) draw
	signoff sim $(CONFIG) sp --corner $(CORNER) --samples 0 $(AT)
	signoff sim $(CONFIG) noise --corner $(CORNER) --samples 0 $(AT)
	mkdir -p build/sim
	cp $(SIM).sp/spec/sp/$(RUN)/sp_$(MODE).s2p build/sim/lepstep_$(MODE)_$(RUN).s2p
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/report_sim.py build/sim/lepstep_$(MODE)_$(RUN).s2p \
		$(SIM).noise/spec/noise/$(RUN)/noise_$(MODE).txt $(if $(TEMP),$(TEMP_C),$(CORNER))

# python packages, installed again when requirements.txt changes.
# the benches' post scripts run python3 from PATH, so it gets them too when PYTHON is another interpreter
$(PACKAGES): requirements.txt
	for python in $(sort $(PYTHON) python3); do \
		$$python -m pip install --quiet --disable-pip-version-check -r requirements.txt || exit 1; \
	done
	mkdir -p $(@D)
	touch $@

# the deck runs the low range, which the gain_drop row judges, unless range_high is set
compress: $(PACKAGES) draw
	signoff sim $(CONFIG) compress --corner $(CORNER) --samples 0 $(strip $(AT) $(if $(filter high,$(MODE)),--at range_high=1))

# the compression record, outside CI, with each corner and input level in its own run folder.
# signoff exits non-zero when any run fails, and the script then records that run's reason in the csv
compress-sweep: $(PACKAGES) draw
	-signoff sim bench/records.toml compress_sweep --corner $(SWEEP_CORNERS) --samples 0 --at pin=$(SWEEP_LEVELS) -j $(SWEEP_JOBS) --out $(SWEEP)
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/compress_sweep.py $(SWEEP) --corners $(SWEEP_CORNERS) --levels=$(SWEEP_LEVELS)

# the drawn core's own checks, then every bench on its extraction, then its plot
layout: $(PACKAGES) draw
	signoff run signoff/lepstep_core.toml
	signoff run $(CONFIG)
	$(PLOT_LAYOUT)

# the drawn core: the kit's pcells from KLayout, then the Magic script, with no simulation.
# the kit's pcell library writes a fixed file name into the temporary folder, so
# parallel draws (the planted faults) each get their own folder
draw:
	mkdir -p build/layout/tmp
	rm -f build/layout/lepstep_pcells.gds build/layout/lepstep_core.gds
	TMPDIR=$(CURDIR)/build/layout/tmp KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz -r layout/pcells.py
	magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc layout/lepstep_core.tcl \
		</dev/null >build/layout/magic.log 2>&1 || { tail -n 40 build/layout/magic.log; exit 1; }
	@test -s build/layout/lepstep_core.gds || { tail -n 40 build/layout/magic.log; echo "make draw: Magic wrote no build/layout/lepstep_core.gds"; exit 1; }

# doc/lepstep_core.png is generated here from the drawn core and committed
layout-plot: draw
	$(PLOT_LAYOUT)

# the model fitted at one corner, beside the transistors
model: $(PACKAGES) draw
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 $(AT)
	$(PYTHON) -m lepstep.model_bench --summary $(SIM).model/spec/model/$(RUN)/model.json

# the model at every corner and the transistor two-tone check at typ, outside CI.
# a failed run is written into the records, so the recipe goes on past it
twotone: $(PACKAGES) draw
	-signoff sim $(CONFIG) model --corner typ,slow,fast,hot --samples 0 -j 2 --out build/records/model
	-signoff sim bench/records.toml twotone --corner typ --samples 0 --out build/records/twotone
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/twotone_record.py build/records/model build/records/twotone

# the gain and phase of a 28 GHz tone after en rises, at typ, outside CI
turn-on: $(PACKAGES) draw
	-signoff sim bench/records.toml turn_on --corner typ --samples 0 --out build/records/turn_on
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/en_record.py build/records/turn_on

# the three range gates swept one at a time at every corner, outside CI
gate-sweep: $(PACKAGES) draw
	signoff sim bench/records.toml gate_sweep --corner typ,slow,fast,hot --samples 0 -j 4 --out build/records/gate_sweep
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/gate_sweep_record.py build/records/gate_sweep

# the range gates' settling after steps of the pin across the control window, outside CI
pin-step: $(PACKAGES) draw
	signoff sim bench/records.toml pin_step --corner typ,slow,fast,hot --samples 0 -j 4 --out build/records/pin_step
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/pin_step_record.py build/records/pin_step

# doc/datasheet.md and its plots, generated from the latest signoff run of $(CONFIG) and the records.
# the noise bench runs again with 20 pH on each ground pin, the ground bench's package
datasheet: $(PACKAGES) draw
	signoff sim bench/records.toml noise_sweep --corner typ,slow,fast,hot --samples 0 -j 2 --out build/records/noise_sweep
	signoff sim $(CONFIG) noise --corner typ,slow,fast,hot --samples 0 -j 4 --at bump=20e-12 --out build/records/noise_package
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/control_law.py "sign-off run at $$(git rev-parse --short HEAD)"
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/datasheet.py

test: $(PACKAGES) draw
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	signoff run signoff/lepstep_core.toml

# doc/sp_typ.png is generated here from the typical-corner sp bench and committed
plots: $(PACKAGES) draw
	signoff sim $(CONFIG) sp --corner typ --samples 0
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/plot_sp.py $(SIM).sp/spec/sp/typ/sp_high.s2p \
		$(SIM).sp/spec/sp/typ/sp_low.s2p doc/sp_typ.png
