PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS    := $(STDCELL)/spice/sg13g2_stdcell.spice
CELL_MODELS := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

export TMPDIR := /tmp

.PHONY: all layout layout-image sim test pytest signoff deps clean

all: build/petwake_ctrl.spice build/petwake_ctrl.vvp build/gds/ifcore.gds

# LOGIC
build/petwake_ctrl.json: rtl/petwake_ctrl.sv
	mkdir -p build
	yosys -q -l build/synth_ctrl.log -p "read_slang $<; \
	  synth -top petwake_ctrl -flatten; \
	  dfflibmap -liberty $(LIBERTY); \
	  abc -liberty $(LIBERTY); \
	  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  opt_clean -purge; \
	  stat -liberty $(LIBERTY); \
	  write_verilog -noattr build/petwake_ctrl.v; \
	  write_json $@"

build/petwake_ctrl.spice: build/petwake_ctrl.json scripts/netlist.py
	$(PYTHON) scripts/netlist.py $< $(CELLS) --top petwake_ctrl -o $@

# DRAWN CORE
# The PCells need the klayout module, which the machine's $PYTHON_EXE carries.
build/gds/ifcore.gds: layout/ifcore.py
	$(KLAYOUT_PYTHON) layout/ifcore.py $@

layout:
	$(KLAYOUT_PYTHON) layout/ifcore.py build/gds/ifcore.gds

layout-image: build/gds/ifcore.gds
	klayout -zz -r layout/render.py -rd gds=$< -rd png=doc/ifcore_layout.png

# The co-simulated view: the same gate netlist on the kit's cell models, compiled for Icarus.
# The netlist carries no timescale of its own, so a one-line file ahead of it sets one.
build/petwake_ctrl.v: build/petwake_ctrl.json

build/petwake_ctrl.vvp: build/petwake_ctrl.v
	printf '`timescale 1ns/1ps\n' > build/timescale.v
	iverilog -g2012 -s petwake_ctrl -o $@ build/timescale.v $< $(CELL_MODELS) 2> build/iverilog.log || { cat build/iverilog.log; exit 1; }

# MAIN JOB
# The wake bench at tt: enable, wake-up, then bits 1 and 0 at -60 dBm.
sim: all
	signoff sim signoff/petwake.toml wake --corner tt --out build/sim
	@grep -h -E '^(first_bit_v|second_bit_v|bit_errors) = ' build/sim/spec/wake/tt/run.log

# TESTS
deps:
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q pytest

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build
