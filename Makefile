PYTHON ?= python3
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CONFIG := signoff/sukfe.toml
CONFIGS := signoff/sukfe.toml signoff/lna.toml

.PHONY: all rtl logic cases netlists layout layout-png extracted wiring test check demo curves crossings trace clean

all: netlists rtl cases layout extracted

rtl: build/rtl/seq.vvp build/rtl/aon.v build/rtl/logiccells.v build/rtl/logiccells_ones.v

build/rtl/seq.vvp: rtl/seq.sv build/rtl/logiccells.v
	iverilog -g2012 -Wall -s seq -o $@ rtl/seq.sv build/rtl/logiccells.v

# icarus cannot read the kit's specify blocks, so the cells and primitives of aon and seq are copied out at build
# time, for the logic benches and for seq.vvp in d_cosim
LOGIC_CELLS := sg13g2_inv_1 sg13g2_and2_1 sg13g2_and3_1 sg13g2_dfrbpq_1 sg13g2_lgcp_1
LOGIC_PRIMITIVES := ihp_latch ihp_dff_r

# the second copy starts every sequential primitive at 1 for the reset test, because no testbench can set a primitive's state
build/rtl/logiccells.v build/rtl/logiccells_ones.v &: $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v
	mkdir -p $(@D)
	echo '`timescale 1ns / 1ps' > build/rtl/logiccells.v.tmp
	for name in $(LOGIC_PRIMITIVES); do \
	  sed -n "/^primitive $$name /,/^endprimitive/p" $(KIT_VERILOG)/sg13g2_udp.v; done >> build/rtl/logiccells.v.tmp
	for name in $(LOGIC_CELLS); do \
	  sed -n "/^module $$name /,/^endmodule/p" $(KIT_VERILOG)/sg13g2_stdcell.v \
	  | sed '/specify/,/endspecify/d; s/delayed_//g'; done >> build/rtl/logiccells.v.tmp
	for name in $(LOGIC_PRIMITIVES) $(LOGIC_CELLS); do \
	  grep -Eq "^(primitive|module) $$name " build/rtl/logiccells.v.tmp || { echo "$$name missing from the kit" >&2; exit 1; }; done
	sed "/^primitive /,/^endprimitive/s/^\(\s*\)table$$/\1initial q = 1'b1;\n&/" build/rtl/logiccells.v.tmp > build/rtl/logiccells_ones.v.tmp
	test $$(grep -c "initial q = 1'b1;" build/rtl/logiccells_ones.v.tmp) -eq $(words $(LOGIC_PRIMITIVES))
	mv build/rtl/logiccells_ones.v.tmp build/rtl/logiccells_ones.v
	mv build/rtl/logiccells.v.tmp build/rtl/logiccells.v

build/rtl/aon.v: spice/aon.spice python/sukfe/aon_verilog.py
	mkdir -p $(@D)
	PYTHONPATH=python $(PYTHON) -m sukfe.aon_verilog spice/aon.spice $@

logic: rtl
	SIGNOFF_DIR=build/logic tests/logic/run.sh

cases: tests/cases/ecg.inc build/cases/strobe.inc build/cases/strobe_50ms.inc build/cases/enable.inc build/cases/clock140.inc build/cases/clock240.inc \
  build/cases/ramp_10us.inc \
  build/cases/late_clock_1ms.inc build/cases/late_clock_10ms.inc

netlists: spice/dac.spice

spice/dac.spice: spice/dac_gen.py
	$(PYTHON) spice/dac_gen.py > $@

build/cases/strobe.inc: python/sukfe/strobe.py
	mkdir -p $(@D)
	PYTHONPATH=python $(PYTHON) -m sukfe.strobe $@ --duration 0.6

# strobe of the long wake deck, stopped after 50 ms so the run can take 100 us steps
build/cases/strobe_50ms.inc: python/sukfe/strobe.py
	mkdir -p $(@D)
	PYTHONPATH=python $(PYTHON) -m sukfe.strobe $@ --duration 0.05

build/cases/enable.inc: python/sukfe/strobe.py
	mkdir -p $(@D)
	PYTHONPATH=python $(PYTHON) -m sukfe.strobe $@ --enable

build/cases/clock%.inc: python/sukfe/strobe.py
	mkdir -p $(@D)
	PYTHONPATH=python $(PYTHON) -m sukfe.strobe $@ --clock $*

build/cases/ramp_10us.inc: python/sukfe/strobe.py
	mkdir -p $(@D)
	PYTHONPATH=python $(PYTHON) -m sukfe.strobe $@ --ramp 10e-6

# twelve clk32k periods that start once vdd has reached its final value
build/cases/late_clock_1ms.inc build/cases/late_clock_10ms.inc: build/cases/late_clock_%.inc: python/sukfe/strobe.py
	mkdir -p $(@D)
	PYTHONPATH=python $(PYTHON) -m sukfe.strobe $@ --clock 12 --clock-start $(subst ms,e-3,$*)

tests/cases/ecg.inc: python/sukfe/ecg.py
	PYTHONPATH=python $(PYTHON) -m sukfe.ecg $@ --seed 1

# the kit's PCell library needs the klayout module, which PYTHON_EXE has on these machines
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout: build/gds/lna.gds

build/gds/lna.gds: layout/lna.py spice/lna.spice spice/lna_ota.spice spice/lna_cmfb.spice spice/pseudores.spice spice/prbias.spice
	$(LAYOUT_PYTHON) layout/lna.py

# the chain benches probe the drawn stage by its schematic names, which Magic's extraction does not keep
extracted: build/extracted/lna_named.spice

build/extracted/lna.spice: build/gds/lna.gds
	signoff extract signoff/lna.toml lna

build/extracted/lna_named.spice: build/extracted/lna.spice python/sukfe/extracted.py
	PYTHONPATH=python $(PYTHON) -m sukfe.extracted $< $@

layout-png: build/gds/lna.gds
	$(LAYOUT_PYTHON) layout/png.py build/gds/lna.gds doc/lna_layout.png

# capacitance of the summing nodes in the extracted stage, and their mirror match
wiring: build/extracted/lna.spice
	$(PYTHON) layout/wiring.py

test:
	$(PYTHON) -m pytest -q tests

check: all test
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# datasheet curves from the runs of a signoff run or sim of signoff/sukfe.toml at tt, ss_cold and ff_hot
RUNS ?= build/signoff/sukfe/spec
curves:
	PYTHONPATH=python $(PYTHON) -m sukfe.curves $(RUNS) doc
	PYTHONPATH=python $(PYTHON) -m sukfe.plot $(RUNS)/detect/tt/detect.dat tests/cases/ecg.inc doc/detect_tt.png

demo: all
	signoff sim $(CONFIG) detect --corner tt
	PYTHONPATH=python $(PYTHON) -m sukfe.plot build/signoff/sukfe.sim.detect/spec/detect/tt/detect.dat \
	  tests/cases/ecg.inc doc/detect_tt.png

# crossings of the supply, temperature and passive ranges, run by hand and never in CI
CROSSINGS := benches/blocks/crossings.toml
CROSSING_CORNERS := ss_cold,ff_hot_1v08,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES := startup ac loops lna_op lna_ac bpf_ac pga_ac comp_kick dac_tran

crossings: all
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --out build/crossings -j 2

# preload for ngspice that reports far-off newton iterates and the first nan, by hand only
trace: build/trace/libosdi_trace.so

build/trace/libosdi_trace.so: tools/osdi_trace.c
	mkdir -p $(@D)
	gcc -O2 -Wall -shared -fPIC -o $@ $< -ldl -lm

clean:
	rm -rf build
