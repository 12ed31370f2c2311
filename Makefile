PYTHON    ?= python3
PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
TMPDIR    ?= /tmp
export PDK_ROOT FLOW_HOME TMPDIR
KIT       := $(PDK_ROOT)/ihp-sg13g2
LIBERTY   := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLSPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
JOBS      ?= $(shell nproc)
CORNER    ?= tt

LOGIC := build/logic
RTL   := rtl/pearl_correct.sv

.PHONY: all setup netlists update-netlists logic layout test sine bench transfer crossed linearity spectra agreement signoff plots clean

all: netlists logic

# SET-UP
# Tools the package manager cannot give are reported in one line each. The Python packages are
# installed on first use and again when requirements.txt changes.
SETUP := build/setup.stamp
setup: $(SETUP)

$(SETUP): requirements.txt
	@for tool in ngspice iverilog vvp yosys klayout signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool is not on the PATH (see Tools in README.md)"; exit 1; }; \
	done
	@test -d $(KIT) || { echo "missing kit: $(KIT) does not exist, so set PDK_ROOT to the folder that holds ihp-sg13g2"; exit 1; }
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build
	touch $@

# SIZING TOOL
netlists: $(SETUP)
	$(PYTHON) -m pearl.sizing --tables build/tables --out build/netlists

update-netlists: netlists
	cp build/netlists/ota1.spice build/netlists/ota2.spice build/netlists/ota3.spice \
	   build/netlists/mdac_units.spice circuit/

# LOGIC
logic: $(LOGIC)/pearl_correct_cosim.vvp $(LOGIC)/pearl_correct_gates.spice

$(LOGIC)/pearl_correct_cosim.vvp: $(RTL) rtl/pearl_correct_cosim.sv | $(SETUP)
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ $^

$(LOGIC)/pearl_correct_gates.v: $(RTL) | $(SETUP)
	mkdir -p $(LOGIC)
	TMPDIR=/tmp yosys -q -l $(LOGIC)/synth.log -p "read_liberty -lib $(LIBERTY); \
	  read_slang $(RTL); synth -top pearl_correct -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
	  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  splitnets -ports -format __; opt_clean -purge; \
	  write_verilog -noattr -noexpr $@"

$(LOGIC)/pearl_correct_gates.spice: $(LOGIC)/pearl_correct_gates.v pearl/gates.py
	$(PYTHON) -m pearl.gates $< $(CELLSPICE) $@

# LOGIC BENCH AND FLOW
.PHONY: logic-bench flow flow-png

logic-bench:
	tb/run.sh

flow:
	flow/run.sh

# the routed pearl_correct of the last flow run, drawn into doc/
flow-png:
	klayout -b -r flow/layout_png.py -rd gds=build/flow/results/ihp-sg13g2/pearl_correct/base/6_final.gds \
	  -rd lyp=$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp -rd png=doc/pearl_correct_layout.png

# MDAC1 LAYOUT
layout: $(SETUP)
	mkdir -p build/layout
	$(PYTHON) layout/mdac1.py build/layout/mdac1.gds

# TESTS
test: logic layout
	$(PYTHON) -m pytest -q tests

# MAIN JOB: 64-conversion sine at one corner
sine: logic layout
	signoff sim signoff/pearl_adc.toml adc_sine --corner $(CORNER) --samples 0 --out build/sine

bench: logic layout
	signoff sim signoff/pearl_adc.toml $(BENCH) --corner $(CORNER) --out build/bench-$(BENCH)

# DESIGN BENCHES
transfer: logic layout
	signoff sim benches/design.toml mdac_transfer --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/transfer

# each block's shortest bench at the crossed corners, outside CI
CROSSED := ss_cold_high,ff_hot_low,ss_cold_fast_passives,ff_hot_slow_passives,sf_cold,fs_hot
crossed: logic layout
	signoff sim benches/crossed.toml bias_start mdac1_loop mdac2_loop mdac3_loop comparator_decide \
	  mdac1_settle bootstrap_stress --corner $(CROSSED) --samples 0 -j $(JOBS) --out build/crossed

# MODEL, outside CI
# The model bench leaves its parameter file in build/model/ at each corner it runs.
MODEL_CORNERS := tt ss_cold ff_hot

build/model/params_%.txt:
	signoff sim signoff/pearl_adc.toml model --corner $* --samples 0 --out build/model/bench-$*

linearity: $(foreach corner,$(MODEL_CORNERS),build/model/params_$(corner).txt)
	$(PYTHON) -m pearl.model_linearity

spectra: build/model/params_tt.txt
	$(PYTHON) -m pearl.model_spectra --corner tt

# model against transistors at tt, code by code, on adc_sine's tone and on adc_tone's
agreement: logic layout build/model/params_tt.txt
	signoff sim signoff/pearl_adc.toml adc_sine --corner tt --samples 0 -j 2 --out build/agreement/sine
	signoff sim benches/design.toml adc_tone --corner tt --samples 0 -j 2 --out build/agreement/tone
	$(PYTHON) -m pearl.agreement --runs build/agreement/sine/spec/adc_sine/tt build/agreement/tone/spec/adc_tone/tt \
	  --params build/model/params_tt.txt

signoff: netlists logic layout
	signoff run signoff/mdac1.toml -j $(JOBS)
	signoff run signoff/pearl_adc.toml -j $(JOBS)

# DATASHEET CURVES from the last sign-off run
RUNS ?= build/signoff/pearl_adc/spec
plots:
	$(PYTHON) -m pearl.plots --sine $(RUNS)/adc_sine/tt --wake $(RUNS)/adc_wake/tt --out doc \
	  --model $(foreach corner,$(MODEL_CORNERS),$(corner)=build/model/params_$(corner).txt)

clean:
	rm -rf build
