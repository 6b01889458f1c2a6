CONFIG := signoff/gannet_quench.toml
BENCHES := quench deadtime supply_step column supply calibrate trim
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all rtl layout picture plots typical test test-logic test-cosim test-scripts check signoff pending crossings dac_mismatch clean

all: typical

# Compiled logic for Icarus and ngspice's d_cosim
rtl: build/rtl/trim_search.vvp

build/rtl/trim_search.vvp: rtl/trim_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/trim_search_tb.vvp: rtl/trim_search.sv tests/trim_search_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Pixel, DAC and level shifter layouts from their scripts, redrawn every time (GDS is never committed),
# and the DAC's extraction with each group's fingers merged into one device, which its configuration simulates
layout:
	mkdir -p build/gds
	$(KLAYOUT) -r layout/pixel.py
	$(KLAYOUT) -r layout/holdoff_dac.py
	$(KLAYOUT) -r layout/level_up.py
	$(KLAYOUT) -r layout/level_down.py
	signoff extract -D dac_netlist= signoff/holdoff_dac.toml holdoff_dac
	python3 layout/merge_fingers.py build/extracted/holdoff_dac.spice build/pex/holdoff_dac.spice

# Pictures of the layouts for the documents
picture: layout
	$(KLAYOUT) -r doc/plot_layout.py
	$(KLAYOUT) -rd gds=build/gds/holdoff_dac.gds -rd png=doc/holdoff_dac_layout.png \
	  -rd width=460 -rd height=520 -r doc/plot_layout.py
	$(KLAYOUT) -rd gds=build/gds/level_up.gds -rd png=doc/level_up_layout.png \
	  -rd width=500 -rd height=460 -r doc/plot_layout.py
	$(KLAYOUT) -rd gds=build/gds/level_down.gds -rd png=doc/level_down_layout.png \
	  -rd width=500 -rd height=450 -r doc/plot_layout.py

# Datasheet curves from the run folders of a whole signoff run (RUN), outside CI
RUN := build/signoff/gannet_quench

build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib

plots: build/venv/bin/python
	build/venv/bin/python doc/plot_datasheet.py $(RUN)

# Whole circuit at the typical corner, one bench after another
typical: rtl
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# Own tests: logic bench, co-simulation smoke run, bench scripts
test: test-logic test-cosim test-scripts

test-logic: build/rtl/trim_search_tb.vvp
	python3 tests/listed_misses.py tests/logic_misses vvp -n -N build/rtl/trim_search_tb.vvp

test-cosim: rtl
	timeout 600 ngspice -b tests/cases/cosim_smoke.sp

test-scripts:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# Every configuration in signoff/, then the list of what is still open
signoff: rtl layout
	status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "Still open (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Block benches at the crossings of the supply and temperature ranges, outside CI
CROSSINGS := crossings/crossings.toml
CROSSING_CORNERS := ss_cold_high,ff_hot_low,ss_bcs_hot,ff_wcs_cold

crossings:
	@echo "crossings: deadtime, quench, reset_photon, shifters and dac_sweep at $(CROSSING_CORNERS)"
	signoff sim $(CROSSINGS) deadtime quench reset_photon shifters dac_sweep --corner $(CROSSING_CORNERS) -j 2 \
	  --out build/signoff/crossings.blocks
	@echo "crossings: SPAD bias before the 3.3 V rail at the four corners"
	signoff sim $(CROSSINGS) bias_first --corner tt,ss_hot,ss_cold,ff_cold -j 2 \
	  --out build/signoff/crossings.bias_first

# Hold-off DAC alone, outside CI: mismatch with and without its resistors, gm R, compliance and the rppd checks
DAC_STUDY := studies/holdoff_dac.toml
DAC_SAMPLES := 80
DAC_RUNS := build/dac_mismatch

dac_mismatch:
	@echo "dac_mismatch: the DAC with its resistors shorted, from cells/holdoff_dac.sp"
	python3 benches/short_dac_resistors.py cells/holdoff_dac.sp $(DAC_RUNS)/shorted/holdoff_dac.sp
	@echo "dac_mismatch: $(DAC_SAMPLES) mismatch samples at tt, with and without the resistors"
	signoff sim $(DAC_STUDY) dac_codes --corner tt --schematic --samples $(DAC_SAMPLES) -j 2 \
	  --out $(DAC_RUNS)/with_rppd
	signoff sim $(DAC_STUDY) dac_codes --corner tt --schematic --samples $(DAC_SAMPLES) -j 2 \
	  -D dac=$(DAC_RUNS)/shorted --out $(DAC_RUNS)/shorted_rppd
	python3 benches/dac_mismatch.py --samples $(DAC_SAMPLES) $(DAC_RUNS)/with_rppd $(DAC_RUNS)/shorted_rppd
	@echo "dac_mismatch: gm R of the unit, and code 31 at 3.0 V against 3.3 V"
	signoff sim $(DAC_STUDY) dac_gmr --corner tt,ss_hot,ff_cold --schematic -j 2 --out $(DAC_RUNS)/gmr
	signoff sim $(DAC_STUDY) dac_compliance --corner ss_cold --schematic --out $(DAC_RUNS)/compliance
	@echo "dac_mismatch: rppd mismatch in the samples, and rppd noise in .noise"
	signoff sim $(DAC_STUDY) dac_resistors --corner tt --schematic --samples $(DAC_SAMPLES) -j 2 \
	  --out $(DAC_RUNS)/resistors
	signoff sim $(DAC_STUDY) dac_noise --corner tt --schematic --out $(DAC_RUNS)/noise

pending:
	@echo "Still open (signoff/pending):"
	@cat signoff/pending

check: test signoff

clean:
	rm -rf build
