MODE ?= high
CORNER ?= typ
TEMP ?=
PYTHON ?= python3
CONFIG := signoff/lepstep.toml

MODES := high low
CORNERS := typ slow fast hot

ifneq ($(filter-out $(MODES),$(MODE)),)
$(error unknown MODE '$(MODE)': use one of $(MODES))
endif
ifneq ($(filter-out $(CORNERS),$(CORNER)),)
$(error unknown CORNER '$(CORNER)': use one of $(CORNERS))
endif

# signoff names a run folder by corner, and by temperature when it is overridden
AT := $(if $(TEMP),--at temp=$(TEMP))
RUN := $(CORNER)$(if $(TEMP),_temp_$(shell $(PYTHON) -c 'print(float("$(TEMP)"))'))
SIM := build/signoff/lepstep.sim
KIT := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2
PLOT_LAYOUT := klayout -zz -r layout/plot.py
SWEEP := build/records/compress_sweep
SWEEP_CORNERS := typ,fast
SWEEP_LEVELS := -40,-30,-20,-19,-18,-17,-16,-15,-14,-13,-12,-11,-10,-9,-8,-7,-6,-5

.PHONY: sim compress compress-sweep layout draw layout-plot model twotone datasheet test plots

sim: draw
	signoff sim $(CONFIG) sp --corner $(CORNER) --samples 0 $(AT)
	signoff sim $(CONFIG) noise --corner $(CORNER) --samples 0 $(AT)
	mkdir -p build/sim
	cp $(SIM).sp/spec/sp/$(RUN)/sp_$(MODE).s2p build/sim/lepstep_$(MODE)_$(RUN).s2p
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/report_sim.py build/sim/lepstep_$(MODE)_$(RUN).s2p \
		$(SIM).noise/spec/noise/$(RUN)/noise_$(MODE).txt $(if $(TEMP),$(TEMP),$(CORNER))

compress: draw
	@test "$(MODE)" = low || { echo "make compress: the compression bench runs the low range only (MODE=low)"; exit 2; }
	signoff sim $(CONFIG) compress --corner $(CORNER) --samples 0 $(AT)

# the compression record, outside CI, with each corner and input level in its own run folder.
# signoff exits non-zero when any run fails, and the script then records that run's reason in the csv
compress-sweep: draw
	-signoff sim bench/records.toml compress_sweep --corner $(SWEEP_CORNERS) --samples 0 --at pin=$(SWEEP_LEVELS) -j 3 --out $(SWEEP)
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/compress_sweep.py $(SWEEP) --corners $(SWEEP_CORNERS) --levels=$(SWEEP_LEVELS)

# the drawn core's own checks, then every bench on its extraction, then its plot
layout: draw
	signoff run signoff/lepstep_core.toml
	signoff run $(CONFIG)
	$(PLOT_LAYOUT)

# the drawn core: the kit's pcells from KLayout, then the Magic script, with no simulation
draw:
	mkdir -p build/layout/tmp
	rm -f build/layout/lepstep_pcells.gds build/layout/lepstep_core.gds
	# the kit's pcell library writes a fixed file name into the temporary folder, so
	# parallel draws (the planted faults) each get their own folder
	TMPDIR=$(CURDIR)/build/layout/tmp KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz -r layout/pcells.py
	magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc layout/lepstep_core.tcl \
		</dev/null >build/layout/magic.log 2>&1 || { tail -n 40 build/layout/magic.log; exit 1; }
	@test -s build/layout/lepstep_core.gds || { tail -n 40 build/layout/magic.log; echo "make draw: Magic wrote no build/layout/lepstep_core.gds"; exit 1; }

# doc/lepstep_core.png is generated here from the drawn core and committed
layout-plot: draw
	$(PLOT_LAYOUT)

# the model fitted at one corner, beside the transistors
model: draw
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 $(AT)
	$(PYTHON) -m lepstep.model_bench --summary $(SIM).model/spec/model/$(RUN)/model.json

# the model at every corner and the transistor two-tone check at typ, outside CI.
# a failed run is written into the records, so the recipe goes on past it
twotone: draw
	-signoff sim $(CONFIG) model --corner typ,slow,fast,hot --samples 0 -j 2 --out build/records/model
	-signoff sim bench/records.toml twotone --corner typ --samples 0 --out build/records/twotone
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/twotone_record.py build/records/model build/records/twotone

# doc/datasheet.md and its plots, generated from the latest signoff run of $(CONFIG) and the records
datasheet: draw
	signoff sim bench/records.toml noise_sweep --corner typ,slow,fast,hot --samples 0 -j 2 --out build/records/noise_sweep
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/datasheet.py

test: draw
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	signoff run signoff/lepstep_core.toml

# doc/sp_typ.png is generated here from the typical-corner sp bench and committed
plots: draw
	signoff sim $(CONFIG) sp --corner typ --samples 0
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/plot_sp.py $(SIM).sp/spec/sp/typ/sp_high.s2p \
		$(SIM).sp/spec/sp/typ/sp_low.s2p doc/sp_typ.png
