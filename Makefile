# LNA on SG13G2
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := lna_main lna_aux lna_gainsw lna_tap lna_bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
BENCHES := sparam noise op stability iip3_hg iip3_lg wake wake_lg off en_fall
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XHOME := build/xhome

.PHONY: all netlists typical test pytest signoff aux-off volterra clean
all: netlists

netlists: $(NETLISTS)

# xschem wants a writable HOME with .xschem; undo in memory lets several run at once
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(XHOME)/.xschem
	cd xschem && HOME=$(abspath $(XHOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath build/xschem) $*.sch
	@test -s $@

# main job: every bench at the typical corner, then the results tables; a missed row or a failed
# run is listed at the end and fails the target, after every bench has run
typical: netlists
	@missed=""; \
	for bench in $(BENCHES); do \
	  signoff sim signoff/lna.toml $$bench --corner tt --samples 0 || missed="$$missed $$bench"; \
	done; \
	for bench in $(BENCHES); do cat build/signoff/lna.sim.$$bench/spec/table.md; echo; done; \
	if [ -n "$$missed" ]; then echo "missed or failed at tt:$$missed"; exit 1; fi

# what CI runs
test: netlists pytest signoff

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

# every configuration, then the open items whatever the verdict
signoff: netlists
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# high-gain two-tone test at typical with vb_aux grounded at the core, on a copy
aux-off: netlists
	rm -rf build/aux_off && mkdir -p build/aux_off
	cp -r benches meas signoff spice xschem build/aux_off/
	mkdir -p build/aux_off/build && cp -r build/xschem build/aux_off/build/
	sed -i 's/^\(Xcore .*\) vb_aux \(.*lna_core\)$$/\1 GND \2/' build/aux_off/spice/lna.sp
	grep -q '^Xcore .* GND sw_gate' build/aux_off/spice/lna.sp
	cd build/aux_off && signoff sim signoff/lna.toml iip3_hg --corner tt --samples 0

clean:
	rm -rf build

# Volterra model of the cascode IM3, with and without the auxiliary
volterra: netlists
	python3 analysis/volterra.py --corner tt
