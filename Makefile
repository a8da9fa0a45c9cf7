# serldo build targets

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid gds lef test signoff check review crossings layout-png datasheet model-compare clean

all: gmid gds

# gm/ID sizing tables
gmid:
	python3 tools/gmid.py --out build/gmid

# drawn leaves, then the macro that places them, with its LEF view
gds:
	python3 layout/serldo_core.py --out build/gds/serldo_core.gds
	python3 layout/serldo_bias.py --out build/gds/serldo_bias.gds
	python3 layout/serldo_pass.py --out build/gds/serldo_pass.gds
	python3 layout/serldo_pg.py --out build/gds/serldo_pg.gds
	python3 layout/serldo_trimin.py --out build/gds/serldo_trimin.gds
	python3 layout/serldo.py --out build/gds/serldo.gds --lef build/lef/serldo.lef

# refresh the committed LEF view after the macro changes
lef: gds
	cp build/lef/serldo.lef lef/serldo.lef

# pictures of the drawn core and macro for the README, with KLayout's module
layout-png: gds
	$${PYTHON_EXE:-python3} layout/render.py build/gds/serldo_core.gds doc/img/serldo_core.png --width 600
	$${PYTHON_EXE:-python3} layout/render.py build/gds/serldo.gds doc/img/serldo.png --width 800

# unit tests of the project's own scripts
test:
	python3 -m pytest -q tests

# sign-off of every configuration
signoff: gmid gds
	@for config in $(CONFIGS); do \
		start=$$(date +%s); \
		echo "make: signoff run $$config"; \
		signoff run $$config || exit 1; \
		echo "make: $$config took $$(( $$(date +%s) - start )) s"; \
	done

# continuous integration
check: gmid gds test signoff
	@echo "make: open items in signoff/pending"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

# review runs, recorded in doc/design_review.rst
review: gds
	mkdir -p build/review
	signoff sim signoff/serldo.toml headroom --corner ss_cold --schematic --at iload=2.5e-4,4e-4,5e-4 | tee build/review/headroom_ss_cold.txt
	signoff sim signoff/serldo.toml loop --corner ff_hot --at iload=1e-6 | tee build/review/loop_ff_hot.txt
	signoff sim signoff/serldo.toml startup --corner tt,ss_cold,ff_hot --at vdd=1.6 --at tmax=1e-8 | tee build/review/startup_inrush.txt
	for corner in tt ss_cold; do \
		signoff sim signoff/serldo.toml startup_late_bias --corner $$corner --at tlate=1e-5,3e-5 | tee build/review/startup_late_bias_$$corner.txt; \
	done
	signoff sim signoff/serldo.toml loop --corner ss_cold --at vdd=1.95 | tee build/review/loop_ss_cold_1v95.txt
	signoff sim signoff/serldo.toml clamp --schematic --corner tt,ss_cold,ff_hot --at slew=0.1,0.2,0.3,0.5 | tee build/review/clamp.txt

# corner crossings, outside CI
CROSSINGS := ff_hot_lowv,ss_hot,ff_cold,ss_cold_rclow,ff_hot_rchigh,tt_rchigh
crossings: gds
	mkdir -p build/crossings
	for bench in reg startup loop step bias line pg brownout trimpin; do \
		signoff sim tests/cases/serldo_crossings.toml $$bench --corner $(CROSSINGS) | tee build/crossings/$$bench.txt; \
	done

# datasheet plots from the benches' own runs, outside CI (needs matplotlib)
# The start-up runs take the 10 us ramp only, to skip the slow row's 1 ms ramp.
datasheet: gds layout-png
	signoff sim signoff/serldo.toml startup --corner tt,ss_cold,ff_hot --at vdd=1.6 --at tramp=1e-5
	signoff sim signoff/serldo.toml step --corner tt,ss_cold,ff_hot
	signoff sim signoff/serldo.toml loop --corner tt,ff_hot --at iload=1e-6,5e-4
	signoff sim signoff/serldo.toml psrr --corner tt,ss_cold,ff_hot --at iload=5e-4
	signoff sim signoff/serldo.toml mc --corner tt
	signoff sim signoff/serldo.toml model --corner tt
	signoff sim signoff/serldo.toml noise --corner tt,ss_cold,ff_hot --at iload=1e-6,5e-4
	signoff sim signoff/serldo.toml trim --corner tt,ss_cold,ff_hot
	signoff sim signoff/serldo.toml trimcode --corner tt,ss_cold,ff_hot
	signoff sim signoff/serldo.toml pg --corner tt,ss_cold,ff_hot --at iload=5e-4 --at tramp=1e-5,1e-3
	signoff sim signoff/serldo.toml brownout --corner tt,ss_cold,ff_hot --at iload=1e-6,5e-4 --at vdip=1.0
	python3 tools/datasheet_plots.py build/signoff --out doc/img

# the model against mc seed by seed, from the last signoff run of the regulator, outside CI
model-compare:
	mkdir -p build/model
	for corner in tt ss_cold ff_hot; do \
		python3 -m model.compare --corner $$corner | tee build/model/compare_$$corner.txt; \
	done

clean:
	rm -rf build
