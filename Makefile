# Essora build and check targets

CONFIG := signoff/essora.toml
PYTHON ?= python3
OUT := build/signoff/essora

.PHONY: all deps test loop modulator modulator-full-scale modulator-full-scale-ff trim bench crossed crossed-table signoff lock cases clean review-injection review-swing review-vref

all: test

# install the Python packages
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# run the unit tests and the loop model's bounds
test: deps
	$(PYTHON) -m model.loop
	$(PYTHON) -m pytest -q tests

loop:
	$(PYTHON) -m model.loop

# run the whole modulator at the typical corner, at +20 mV and -20 mV
modulator:
	signoff sim $(CONFIG) modulator_typical --corner tt --at vshunt=-0.02,0.02 --out build/modulator

# run the whole modulator at +40 mV and -40 mV with the shunt's low end at 20 mV
# The low end stays at 20 mV so that -40 mV puts INP at -20 mV, the bottom of the input range.
modulator-full-scale:
	signoff sim $(CONFIG) modulator_typical -j 2 --corner tt --at vshunt=-0.04,0.04 --at vground=0.02 --out build/review/full-scale

# the same at ff_hot with 1.14 V, where the front end has the least headroom
modulator-full-scale-ff:
	signoff sim $(CONFIG) modulator_typical -j 2 --corner ff_hot --at vdd=1.14 --at vshunt=-0.04,0.04 --at vground=0.02 --out build/review/full-scale-ff

# run the trim procedure at the typical corner
trim:
	signoff sim $(CONFIG) trim --corner tt

# run one bench at one corner: make bench BENCH=noise CORNER=ss_cold
BENCH ?= noise
CORNER ?= tt
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)-$(CORNER)

# run each block's shortest bench at the crossed corners, three at a time, and write the table
crossed:
	grep -v '^#' signoff/crossed/runs.txt | xargs -P 3 -L 1 scripts/crossed_run.sh
	$(PYTHON) scripts/crossed_table.py

crossed-table:
	$(PYTHON) scripts/crossed_table.py

# run the whole sign-off
signoff:
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

cases:
	$(PYTHON) tests/make_cases.py

clean:
	rm -rf build

# run the design-review case: 0.25 uA of offset current at one transconductor output
review-injection:
	$(PYTHON) scripts/injection.py 0.25u
	signoff sim build/review/review.toml injection --corner tt --at vshunt=0.02 --out build/review/run

# run the design-review case: peak hold and OTA swings at full scale
review-swing:
	signoff sim $(CONFIG) modulator_typical --corner tt --at vshunt=-0.04,0.04 --out build/review/swing

# run the design-review case: the modulator from a 1 Mohm reference source
review-vref:
	signoff sim $(CONFIG) modulator_typical --corner tt --at rvref=1e6 --out build/review/vref
