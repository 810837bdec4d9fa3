# ============================================================================
# Makefile  Build, benches and records of ilro8
# ============================================================================

SHELL     := /bin/bash
BUILD     := build
SIGNOFF   := signoff
CONFIG    := signoff/ilro8.toml
PYTHON    ?= python3
KIT_LIB   := $$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice

# The layout script and the picture need the klayout Python module, which
# plain python3 may lack; PYTHON_EXE names an interpreter that has it.
PYTHON_EXE ?= python3
GDS        := $(BUILD)/gds/ring_core.gds

.PHONY: all gds check test top logic flow linearity sweep noise nonet nonet-check nonet-record crossed layout-plot plots cpu-record clean

RTL := rtl/lo_ctrl_counter.sv rtl/lo_ctrl_window.sv rtl/lo_ctrl_sar.sv \
       rtl/lo_ctrl_sequencer.sv rtl/lo_ctrl_decoder.sv rtl/lo_ctrl.sv

all: $(BUILD)/lo_ctrl.vvp $(BUILD)/lo_ctrl_cosim.so $(GDS)

# ----------------------------------------------------------------------------
# Drawn ring core
# ----------------------------------------------------------------------------
gds: $(GDS)

$(GDS): layout/ring_core.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/ring_core.py $@

# ----------------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------------
$(BUILD)/lo_ctrl.vvp: $(RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s lo_ctrl -o $@ $(RTL)

# Verilator model for the whole-circuit benches. Unlike the Icarus one it
# restarts at time 0 when ngspice resets the circuit between runs.
$(BUILD)/lo_ctrl_cosim.so: rtl/lo_ctrl_cosim.v $(RTL)
	rm -rf $(BUILD)/vlnggen && mkdir -p $(BUILD)/vlnggen
	cd $(BUILD)/vlnggen && ngspice vlnggen $(abspath rtl/lo_ctrl_cosim.v $(RTL)) > vlnggen.log 2>&1
	test -f $(BUILD)/vlnggen/lo_ctrl_cosim.so || { cat $(BUILD)/vlnggen/vlnggen.log; exit 1; }
	cp $(BUILD)/vlnggen/lo_ctrl_cosim.so $@

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The implant rule of diffusion and tap is held by the project's own check,
# since neither of the decks that signoff runs on a drawn cell reports a
# diffusion or tap outside both implants.
check: all
	status=0; $(PYTHON_EXE) tools/implant_check.py $(GDS) || status=1; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

test: all
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	@echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | sed '/^$$/d'
	$(MAKE) check

# signoff prints nothing until its verdict, so the target follows the
# bench's log and prints each run of the bench as it is reached, with the
# minutes since the start.
TOP_OUT ?= $(BUILD)/signoff/ilro8
TOP_LOG := $(TOP_OUT)/spec/top/tt/run.log

top: all
	@rm -f $(TOP_LOG)
	@$(SIGNOFF) sim $(CONFIG) top --corner tt --out $(TOP_OUT) & sim=$$!; start=$$(date +%s); \
	trap 'kill $$sim 2>/dev/null' INT TERM; \
	until [ -f $(TOP_LOG) ] || ! kill -0 $$sim 2>/dev/null; do sleep 1; done; \
	tail -n +1 -F --pid=$$sim $(TOP_LOG) 2>/dev/null | while IFS= read -r line; do \
	  minutes=$$(( ($$(date +%s) - start)/60 )); \
	  case "$$line" in \
	    "top: "* | "trim: "* | "trim code "* | "lock_err_ppm = "* | "phase_drift_deg = "*) echo "[$$minutes min] $$line" ;; \
	  esac; \
	done; \
	wait $$sim

# ----------------------------------------------------------------------------
# Logic bench and reset test of lo_ctrl in Icarus
# ----------------------------------------------------------------------------
logic:
	SIGNOFF_DIR=$(BUILD)/logic bash tests/logic/run.sh

# ----------------------------------------------------------------------------
# Stock OpenROAD flow of lo_ctrl on sky130hd
# ----------------------------------------------------------------------------
flow:
	bash flow/run.sh $(BUILD)/flow

# ----------------------------------------------------------------------------
# Starve-current sweep, with and without the phase network
# ----------------------------------------------------------------------------
SWEEP_RUNS := tt_net tt_nonet ff_net ff_nonet

sweep: doc/starve_sweep.md

doc/starve_sweep.md: bench/sweep_starve.sp bench/pa_slice.sp ip/delay_cell.sp ip/phase_net.sp ip/phase_buffer.sp tools/sweep_record.py
	mkdir -p $(BUILD)/sweep
	for run in $(SWEEP_RUNS); do \
	  corner=$${run%_*}; net=$${run#*_}; \
	  vdd=1.8; temp=27; [ $$corner = ff ] && vdd=1.98 && temp=70; \
	  sed -e "s#^\.lib .*#.lib $(KIT_LIB) $$corner#" \
	      -e "s#\.\./ip/#$(CURDIR)/ip/#" \
	      -e "s#^\.include pa_slice#.include $(CURDIR)/bench/pa_slice#" \
	      -e "s#^\.param vdd .*#.param vdd = $$vdd\n.option temp = $$temp#" \
	      $$( [ $$net = nonet ] && echo "-e /^xnet/d" ) \
	      bench/sweep_starve.sp > $(BUILD)/sweep/$$run.sp; \
	  ngspice -b $(BUILD)/sweep/$$run.sp > $(BUILD)/sweep/$$run.log 2>&1 & \
	done; wait
	$(PYTHON) tools/sweep_record.py $@ $(addprefix $(BUILD)/sweep/,$(addsuffix .log,$(SWEEP_RUNS)))

# ----------------------------------------------------------------------------
# Phase-noise estimate from .noise of one delay cell, outside CI
# ----------------------------------------------------------------------------
# corner:vdd:temperature:calibrated code (model bench, CI run of 8f69bf3)
NOISE_RUNS := tt:1.8:27:505 ss:1.62:0:712

noise: doc/phase_noise.md

doc/phase_noise.md: bench/noise.sp bench/code.inc bench/pa_slice.sp ip/delay_cell.sp ip/phase_net.sp ip/phase_buffer.sp ip/starve_dac.sp ip/tap_dummy.sp tools/phase_noise.py
	status=0; for run in $(NOISE_RUNS); do \
	  IFS=: read corner vdd temp code <<< "$$run"; \
	  mkdir -p $(BUILD)/noise/$$corner; \
	  sed -e "s#^\.lib .*#.lib $(KIT_LIB) $$corner#" \
	      -e "s#\.\./ip/#$(CURDIR)/ip/#" \
	      -e "s#^\.include \(pa_slice\|code\)#.include $(CURDIR)/bench/\1#" \
	      -e "s#^\.param vdd .*#.param vdd     = $$vdd#" \
	      -e "s#^\.option temp .*#.option temp  = $$temp#" \
	      -e "s#^set celsius = .*#set celsius = $$temp#" \
	      -e "s#^set code = .*#set code = $$code#" \
	      bench/noise.sp > $(BUILD)/noise/$$corner/noise.sp; \
	  ( cd $(BUILD)/noise/$$corner && ngspice -b noise.sp > noise.log 2>&1 ) || status=1; \
	done; [ $$status = 0 ] || { tail -20 $(BUILD)/noise/*/noise.log; exit 1; }
	$(PYTHON) tools/phase_noise.py $@ $(foreach run,$(NOISE_RUNS),$(word 1,$(subst :, ,$(run)))=$(BUILD)/noise/$(word 1,$(subst :, ,$(run))))

# ----------------------------------------------------------------------------
# Phase bench without phase_net, recorded beside the phase rows, outside CI
# ----------------------------------------------------------------------------
# The with-network logs default to those of the last `make check`. A failed
# sample is part of the record, so signoff's exit status is not fatal here.
NONET_OUT      ?= $(BUILD)/nonet/sim
NONET_WITH     ?= $(BUILD)/signoff/ilro8/spec/phase
NONET_WITH_RUN ?= the last make check in this folder
NONET_NETLISTS := $(BUILD)/nonet/ring_core_net.spice $(BUILD)/nonet/ring_core_nonet.spice

$(NONET_NETLISTS) &: $(GDS) tools/nonet_netlist.py
	$(SIGNOFF) extract $(CONFIG) ring_core --to $(BUILD)/nonet/extracted --out $(BUILD)/nonet/extract
	$(PYTHON) tools/nonet_netlist.py $(BUILD)/nonet/extracted/ring_core.spice $(BUILD)/nonet

nonet: $(NONET_NETLISTS)
	-$(SIGNOFF) sim bench/nonet/nonet.toml phase --corner ss --samples 20 -j 3 --out $(NONET_OUT)
	$(MAKE) nonet-record

# two samples at 0 C with the network left in, to compare with a sign-off run
nonet-check: $(NONET_NETLISTS)
	$(SIGNOFF) sim bench/nonet/nonet.toml phase --corner ss --samples 2 --at temp=0 -D network=net -j 2 --out $(BUILD)/nonet/check

nonet-record:
	$(PYTHON) tools/nonet_record.py doc/nonet_phase.md --with $(NONET_WITH) --with-run "$(NONET_WITH_RUN)" \
	  --without $(NONET_OUT)/spec/phase --without-run "signoff sim bench/nonet/nonet.toml phase --corner ss --samples 20"

# ----------------------------------------------------------------------------
# Crossed corners, each block's shortest bench once, outside CI
# ----------------------------------------------------------------------------
CROSSED         := ss_hot,ss_cold_high,ff_hot_low,ss_rc_low,ff_rc_high
CROSSED_BENCHES := freerun startup prescaler dac_unit dac_loop lock_range

crossed: all
	mkdir -p $(BUILD)/crossed
	status=0; for bench in $(CROSSED_BENCHES); do \
	  $(SIGNOFF) sim bench/crossed/crossed.toml $$bench --corner $(CROSSED) --samples 0 --out $(BUILD)/crossed/$$bench \
	    > $(BUILD)/crossed/$$bench.log 2>&1 || status=1; \
	  cat $(BUILD)/crossed/$$bench.log; done; exit $$status

# ----------------------------------------------------------------------------
# Picture of the drawn ring core for the README and the datasheet
# ----------------------------------------------------------------------------
layout-plot: doc/ring_core_layout.png

doc/ring_core_layout.png: $(GDS) tools/plot_layout.py
	$(PYTHON_EXE) tools/plot_layout.py $< $@ --labels

# ----------------------------------------------------------------------------
# DAC linearity over all codes, from the model at each corner
# ----------------------------------------------------------------------------
linearity: all
	$(SIGNOFF) sim $(CONFIG) model_dac --corner tt,ss,ff --out $(BUILD)/linearity
	$(PYTHON) tools/linearity_record.py doc/linearity.md $(BUILD)/linearity/spec/model_dac tt ss ff

# ----------------------------------------------------------------------------
# Datasheet curves from a sign-off run folder
# ----------------------------------------------------------------------------
# python3 on these machines has no matplotlib, so it is installed in a
# virtual environment under build.
PLOT_RUN ?= $(BUILD)/signoff/ilro8
PLOT_ENV := $(BUILD)/plotenv

plots:
	test -x $(PLOT_ENV)/bin/python || $(PYTHON) -m venv $(PLOT_ENV)
	$(PLOT_ENV)/bin/python -c "import matplotlib" 2>/dev/null || $(PLOT_ENV)/bin/pip install -q matplotlib
	$(PLOT_ENV)/bin/python tools/plot_datasheet.py --model $(PLOT_RUN)/spec/model \
	  --phase $(PLOT_RUN)/spec/phase --lock $(PLOT_RUN)/spec/lock/tt --out doc

# ----------------------------------------------------------------------------
# CPU time of the last sign-off run
# ----------------------------------------------------------------------------
# CPU_RUN names the run for the record's header, for example "the CI run of
# d4e387c"; CPU_DIR may point at a copy of that run's folder.
CPU_DIR ?= $(BUILD)/signoff/ilro8
CPU_RUN ?= the last make check in this folder

cpu-record:
	$(PYTHON) tools/cpu_time.py table $(CPU_DIR) doc/cpu_time.md --unfinished --run "$(CPU_RUN)" --changes doc/bench_changes.md

clean:
	rm -rf $(BUILD)
