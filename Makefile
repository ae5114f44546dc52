# LNA on SG13G2
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := lna_main lna_aux lna_gainsw lna_tap lna_bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
BENCHES := sparam noise op stability stability_feed iip3_hg iip3_lg wake wake_lg off off_cw en_fall powerup model model_dynamics
JOBS ?= 8
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XHOME := build/xhome
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.mag,$(wildcard layout/lna_*.tcl))

.PHONY: all netlists layouts typical test pytest signoff aux-off volterra clean tone-sweep crossings \
	mismatch-corners model-test model-params curves bypass-study cw-limits coil-dc \
	output-match
all: netlists layouts

netlists: $(NETLISTS)

# then every p+ ring and tie of each leaf must have contacts (signoff's DRC does not check it)
layouts: $(LAYOUTS)
	python3 layout/check_ties.py $(LAYOUTS:%.mag=%.gds)

# xschem wants a writable HOME with .xschem; undo in memory lets several run at once
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(XHOME)/.xschem
	cd xschem && HOME=$(abspath $(XHOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath build/xschem) $*.sch
	@test -s $@

# each leaf's Magic script runs in build/layout and writes its .mag there; kit PCells come
# through layout/pcell.py in KLayout
build/layout/%.mag: layout/%.tcl layout/leaf.tcl layout/pcell.py
	@mkdir -p build/layout
	cd build/layout && KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PROJECT_ROOT=$(CURDIR) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# main job: every bench at the typical corner, one run a core, then one results table; a missed
# row or a failed run fails the target after every bench has run
typical: netlists layouts
	@status=0; \
	signoff sim signoff/lna.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/typical || status=1; \
	echo; python3 analysis/results_table.py build/typical/spec/values.csv || status=1; \
	exit $$status

# what CI runs
test: netlists pytest model-test signoff

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

# every configuration, then the open items whatever the verdict
signoff: netlists layouts
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# high-gain two-tone test at typical with vb_aux grounded at the core, on a copy
aux-off: netlists layouts
	rm -rf build/aux_off && mkdir -p build/aux_off/build
	cp -r benches layout meas signoff spice xschem build/aux_off/
	cp -r build/xschem build/layout build/aux_off/build/
	sed -i 's/^\(Xcore .*\) vb_aux \(.*lna_core\)$$/\1 GND \2/' build/aux_off/spice/lna.sp
	grep -q '^Xcore .* GND sw_gate' build/aux_off/spice/lna.sp
	cd build/aux_off && signoff sim signoff/lna.toml iip3_hg --corner tt --samples 0

clean:
	rm -rf build

# Volterra model of the cascode IM3, with and without the auxiliary
volterra: netlists
	python3 analysis/volterra.py --corner tt

# two-tone level sweep in both gain modes, auxiliary biased and grounded, at every corner, then the
# largest level within the stress limits to 0.5 dB; five runs at a time
tone-sweep: netlists layouts
	python3 analysis/tone_sweep.py -j 5

# largest CW at RFIN within the stress limits in five states, at 2.6, 3.5 and 5.0 GHz and every
# corner, to 0.5 dB; the disabled states also at the end of a long burst; five runs at a time
cw-limits: netlists layouts
	python3 analysis/cw_limits.py -j 5

# every bench at the supply, logic-level and passive crossings
crossings: netlists layouts
	python3 analysis/crossings.py

# rows and figures at the five corners with the coils' DC resistance at 5 % of their loss, against
# the sign-off end; two runs at a time
coil-dc: netlists layouts
	python3 analysis/coil_dc.py

# output match study: the low-gain branches, the tap and a shunt across Lc moved on schematic copies
# of lna_gainsw and lna_tap, sparam and noise at the five corners
output-match: netlists layouts
	python3 analysis/output_match.py

# high-gain IIP3 over mismatch at ss_cold, ff_cold and ff_hot
mismatch-corners: netlists layouts
	python3 analysis/mismatch_corners.py

# the model's testbench in Icarus and Verilator with the committed parameters of each corner, then
# a carrier off the grid with EN low and high, where the run must stop on the model's own error
model-test:
	@mkdir -p build/model_test
	iverilog -g2012 -o build/model_test/lna_tb.vvp model/lna.sv model/lna_tb.sv
	cd build/model_test && verilator --binary --timing -j 1 -Wno-fatal --top-module lna_tb -o lna_tb \
	  $(abspath model/lna.sv) $(abspath model/lna_tb.sv) > verilator.log 2>&1 || { tail -20 verilator.log; exit 1; }
	@for corner in $(CORNERS); do \
	  case $$corner in ss_*) vcc=1.35;; ff_*) vcc=1.65;; *) vcc=1.5;; esac; \
	  for sim in "vvp -n build/model_test/lna_tb.vvp" build/model_test/obj_dir/lna_tb; do \
	    log=build/model_test/$$corner.log; \
	    $$sim +lna_params=model/params/$$corner.params +vcc=$$vcc > $$log 2>&1 \
	      && grep -q '^checks_failed = 0$$' $$log \
	      || { cat $$log; echo "model testbench failed: $$sim at $$corner"; exit 1; }; \
	    echo "model testbench passed: $${sim##* } at $$corner"; \
	    for outside in before after; do \
	      log=build/model_test/$$corner.outside_$$outside.log; \
	      if $$sim +lna_params=model/params/$$corner.params +vcc=$$vcc +outside=$$outside > $$log 2>&1; then \
	        cat $$log; echo "model testbench failed: $$sim at $$corner ran on with the carrier off the grid"; exit 1; \
	      fi; \
	      grep -q 'lna: carrier .* outside the characterised' $$log && ! grep -q '^FAIL' $$log \
	        || { cat $$log; echo "model testbench failed: $$sim at $$corner stopped, but not on the model's error"; exit 1; }; \
	    done; \
	    echo "model stopped on a carrier off the grid, EN low and high: $${sim##* } at $$corner"; \
	  done; \
	done

# the committed model parameters, one file a corner, written by model/characterise.py
# A missed model row still leaves parameters worth committing, so the copy does not wait on the
# rows' verdict; a corner without its file stops it. On a shared machine keep MODEL_PARAMS_JOBS
# times LNA_MODEL_JOBS (ngspice runs within a corner) to the runs you may have.
MODEL_PARAMS_JOBS ?= 5
model-params: netlists layouts
	-signoff sim signoff/lna.toml model_dynamics --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j $(MODEL_PARAMS_JOBS) \
	  --out build/model_params
	@for corner in $(CORNERS); do \
	  cp build/model_params/spec/model_dynamics/$$corner/full.params model/params/$$corner.params || exit 1; \
	done

# datasheet curves at every corner, then the plots; the two-tone plot reads the last make tone-sweep
curves: netlists layouts
	python3 analysis/curves.py
	python3 doc/plot_datasheet.py

# linear study of bypass-switch placements around the drawn core, both states
bypass-study: netlists layouts
	python3 analysis/bypass_study.py
