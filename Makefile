# ALFOS build, tests and sign-off

PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CONFIG := signoff/alfos.toml
EDA_TOOLS := ngspice iverilog vvp yosys openroad magic netgen klayout signoff
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all tools venv rtl layout layout-png test chain signoff offset-corners crossings plate-source leakage model-temperature model-spectrum figures clean

all: rtl layout

tools:
	@for tool in $(EDA_TOOLS); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool is not on PATH" >&2; exit 1; }; \
	done

$(VPY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(VPY)

venv: $(VPY)

build/rtl/alfos_seq.vvp: rtl/alfos_seq.sv | tools
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

rtl: build/rtl/alfos_seq.vvp

# LAYOUT
# Rebuilt on every call: it takes seconds, and a planted layout fault must never meet a stale GDS.
# The chain configuration simulates Magic's flat extraction of each drawn stage with the fingers
# of each device merged (scripts/extract.tcl, scripts/stage_netlist.py); each stage's own
# configuration simulates signoff's extraction finger by finger.
DRAWN := alfos_cds alfos_gain5 alfos_temp

layout: | tools
	mkdir -p build/layout
	@for cell in $(DRAWN); do \
	  rm -f build/layout/$$cell.gds; \
	  echo "$(MAGIC) layout/$$cell.tcl"; \
	  $(MAGIC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
	  test -s build/layout/$$cell.gds || { tail -n 20 build/layout/$$cell.log; echo "layout: Magic wrote no GDS for $$cell" >&2; exit 1; }; \
	done
	mkdir -p build/merged
	@for cell in $(DRAWN); do \
	  rm -f build/merged/$${cell}_flat.spice build/merged/$$cell.spice; \
	  echo "cd build/merged && CELL=$$cell $(MAGIC) ../../scripts/extract.tcl"; \
	  (cd build/merged && CELL=$$cell $(MAGIC) ../../scripts/extract.tcl < /dev/null > $$cell.extract.log 2>&1); \
	  test -s build/merged/$${cell}_flat.spice || { tail -n 20 build/merged/$$cell.extract.log; echo "layout: Magic wrote no extraction of $$cell" >&2; exit 1; }; \
	  $(PYTHON) scripts/stage_netlist.py $$cell build/merged/$${cell}_flat.spice cells/$$cell.sp build/merged/$$cell.spice || exit 1; \
	done

layout-png: layout
	@for cell in $(DRAWN); do \
	  $(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# TESTS
test: venv
	$(VPY) -m pytest -q tests

# MAIN JOB
# The chain at the typical corner, and a plot of its output samples against the field.
chain: venv rtl layout
	signoff sim $(CONFIG) chain --corner tt
	$(VPY) -m alfos.plot chain build/signoff/alfos.sim.chain/spec/chain/tt/chain.txt build/chain_tt.png

# SIGN-OFF
signoff: venv rtl layout
	signoff run $(CONFIG)

# DATASHEET PLOTS
# From the records of one whole sign-off run (RUN), which the datasheet names.
RUN ?= build/signoff/alfos
figures: venv
	$(VPY) -m alfos.plot chain $(RUN)/spec/chain/tt/chain.txt doc/chain_tt.png
	$(VPY) -m alfos.plot step $(RUN)/spec/step/tt/step.txt doc/step_tt.png
	$(VPY) -m alfos.plot offsets $(RUN)/spec/values.csv doc/offset_samples.png

# RECORDED SWEEPS
# Too long for CI. The result goes into doc/sweeps.md by hand, with the date of the run.
offset-corners: venv rtl layout
	signoff sim $(CONFIG) offset --corner slow_cold,fast_hot --samples 30 -j 4 --out build/offset_corners > build/offset_corners.log 2>&1; \
	  status=$$?; tail -n 20 build/offset_corners.log; exit $$status

crossings: venv rtl layout
	mkdir -p build/crossings
	signoff sim sweeps/crossings.toml chain offset range clkgen_gap --corner fs_cold,sf_cold,sf_hot,ss_cold,ff_hot -j 3 --out build/crossings/corners > build/crossings/corners.log 2>&1; \
	  status=$$?; tail -n 20 build/crossings/corners.log; test $$status -eq 0
	signoff sim sweeps/crossings.toml offset --corner fs_cold,sf_cold,sf_hot,ss_cold,ff_hot --at range_mode=1 --samples 0 -j 3 --out build/crossings/range_offset > build/crossings/range_offset.log 2>&1; \
	  status=$$?; tail -n 20 build/crossings/range_offset.log; test $$status -eq 0
	signoff sim sweeps/crossings.toml chain_skew offset_skew --corner tt -j 2 --out build/crossings/skew > build/crossings/skew.log 2>&1; \
	  status=$$?; tail -n 20 build/crossings/skew.log; exit $$status

plate-source: venv
	mkdir -p build/crossings
	signoff sim sweeps/crossings.toml plate_source --corner sf_hot -j 1 --out build/crossings/plate_source > build/crossings/plate_source.log 2>&1; \
	  status=$$?; tail -n 4 build/crossings/plate_source.log; test $$status -eq 0
	signoff sim sweeps/crossings.toml plate_source --corner ss_cold,fs_cold --at temp=125 --at vdd=4.5 -j 2 --out build/crossings/plate_source_hot > build/crossings/plate_source_hot.log 2>&1; \
	  status=$$?; tail -n 4 build/crossings/plate_source_hot.log; exit $$status

leakage: venv rtl
	mkdir -p build/crossings
	signoff sim sweeps/crossings.toml offset_leak --corner fast_hot --at junction_scale=1,2 --schematic -j 2 --out build/crossings/leakage > build/crossings/leakage.log 2>&1; \
	  status=$$?; tail -n 20 build/crossings/leakage.log; exit $$status

# The model's records: its gain and offset over temperature with parameters from block runs at
# each temperature, the compensation trimmed at 27 C and 125 C on those parameters and the
# extracted sensor's own runs for three plate alphas, and a long output spectrum with its sampled
# noise at the typical corner.
model-temperature: venv rtl layout
	mkdir -p build/model
	signoff sim $(CONFIG) model --corner tt --at temp=-40,0,27,85,125 -j 5 --out build/model/temperature > build/model/temperature.log 2>&1; \
	  status=$$?; tail -n 12 build/model/temperature.log; test $$status -eq 0
	signoff sim signoff/alfos_temp.toml temp_sensor --corner tt --at temp=-40,0,27,85,125 -j 5 --out build/model/sensor > build/model/sensor.log 2>&1; \
	  status=$$?; tail -n 7 build/model/sensor.log; test $$status -eq 0
	$(VPY) -m alfos.compensation build/model/temperature/spec/model build/model/sensor/spec/temp_sensor doc/tcomp_model.png

model-spectrum: venv rtl layout
	mkdir -p build/model
	signoff sim $(CONFIG) model --corner tt --out build/model/spectrum > build/model/spectrum.log 2>&1; \
	  status=$$?; tail -n 6 build/model/spectrum.log; test $$status -eq 0
	$(VPY) -m alfos.model spectrum build/model/spectrum/spec/model/tt/parameters.json doc/model_spectrum.png

clean:
	rm -rf build
