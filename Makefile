# smidge-baseband

# benches and tests run from the venv that the README's set-up makes
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
PYTHON ?= python3
CONFIG := signoff/smidge.toml
BENCH ?= chain
CORNER ?= typical
JOBS ?= 2

.PHONY: all test bench signoff layout model model-trim model-twotone fit review r1 r2 r3 r4 r5 r6 r7 r9 crossings mismatch merit plots clean

all: test signoff

# measurement tests
test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner, for example: make bench BENCH=centre CORNER=slow_cold
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the whole sign-off
signoff: layout
	signoff run $(CONFIG)

# biquad_hi drawn by its Magic script into build/gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	rm -f build/gds/biquad_hi.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/biquad_hi.tcl </dev/null
	test -s build/gds/biquad_hi.gds

# the differentiator model, compiled from source; the model benches compile their own copy
model:
	mkdir -p build/model
	openvaf model/bddiff.va -o build/model/bddiff.osdi

# the model's centre at every trim code and its long two-tone record at the five corners, recorded in doc/
# signoff sim exits 1 on any missed row, so its status is left to doc/model_runs.py, which records failures too
MODEL_CORNERS := typical,slow_cold,fast_hot,sf_cold,fs_hot

model-trim: layout
	-signoff sim $(CONFIG) model_trim --corner $(MODEL_CORNERS) --samples 0 -j $(JOBS) --out build/model-trim
	PYTHONPATH=. $(PYTHON) doc/model_runs.py --trim build/model-trim

model-twotone: layout
	-signoff sim $(CONFIG) model_twotone --corner $(MODEL_CORNERS) --samples 0 -j $(JOBS) --out build/model-twotone
	PYTHONPATH=. $(PYTHON) doc/model_runs.py --twotone build/model-twotone

# MIM sides of both sections fitted to the reference at typical and code 8
fit: layout
	signoff sim $(CONFIG) fit --corner typical

# design review runs at the typical corner
review: r1 r2 r4 r5 r6 r7

r1: layout
	signoff sim $(CONFIG) diff_ac --corner typical

r2: layout
	signoff sim $(CONFIG) biquad_ac --corner typical

# b and c of each section moved by 1 %, at the typical trim code
r3: layout
	signoff sim $(CONFIG) ratio --corner typical -j 2 --out build/r3

r4: layout
	signoff sim $(CONFIG) poles --corner typical
	signoff sim $(CONFIG) stability --corner typical

r5: layout
	signoff sim $(CONFIG) chain_op --corner typical

r6: layout
	signoff sim $(CONFIG) twotone --corner typical

r7: layout
	signoff sim $(CONFIG) noise --corner typical
	signoff sim $(CONFIG) power --corner typical

# centre at every code, fast and 70 C
r9: layout
	signoff sim $(CONFIG) steps --corner fast_hot

# each block's shortest bench, with the filter's centre, noise and two tones, at the crossings
CROSSINGS := slow_hot,fast_cold_low,ss_passives_low,ff_passives_high
CROSSING_BENCHES := bias_trim rail_op rail_step startup gm_op diff_ac biquad_ac out_op out_ac stability centre response chain noise twotone

crossings: layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

# 200 mismatch samples of the response at typical and slow_cold, with each corner's five largest ripples last
MISMATCH_CORNERS := typical,slow_cold
comma := ,

mismatch: layout
	signoff sim $(CONFIG) response --corner $(MISMATCH_CORNERS) --samples 200 -j $(JOBS) --out build/mismatch; \
	status=$$?; \
	for corner in $(subst $(comma), ,$(MISMATCH_CORNERS)); do \
	  echo "largest ripple samples at $$corner (dB):"; \
	  grep "^ripple_mismatch,$$corner sample " build/mismatch/spec/values.csv | sort -t, -k3 -g | tail -n 5; \
	done; \
	exit $$status

# IM3 against dynamic range at typical and slow_cold, with the core of both sections scaled by 2 and 3, and the
# line model at typical: the merit table of the failure notes, the datasheet's price and doc/line_model.txt
# signoff sim exits 1 because IM3 and dynamic range are missed, so doc/merit.py judges the runs instead.
MERIT ?= build/merit
STAMP := $(shell date +%F) on commit $(shell git describe --always --dirty)

merit: layout
	-signoff sim $(CONFIG) twotone noise power scale --corner typical,slow_cold --samples 0 -j $(JOBS) --out $(MERIT)/runs
	signoff sim $(CONFIG) line --corner typical --samples 0 --out $(MERIT)/line
	PYTHONPATH=. $(PYTHON) doc/merit.py $(MERIT)/runs --line $(MERIT)/line --stamp "$(STAMP)"
	PYTHONPATH=. $(PYTHON) doc/line_model.py $(MERIT)/line --noise $(MERIT)/runs --twotone $(MERIT)/runs \
	  --power $(MERIT)/runs --scale $(MERIT)/runs --stamp "$(STAMP)" --write doc/line_model.txt

# datasheet plots from fresh runs of the response at five corners and of the noise and two tones at typical
# TRIM_CSV is the table of corner, code and centre_mhz for the plot of the centre against the trim code,
# which make model-trim writes.
TRIM_CSV ?= doc/model_trim.csv
# signoff sim exits 1 on any missed row, and IM3 and dynamic range are missed, so its status is ignored here.
# doc/plots.py fails instead on a bench that printed no figures.
PLOTS ?= build/plots
PLOT_CORNERS := typical,slow_cold,fast_hot,sf_cold,fs_hot

plots: layout
	-signoff sim $(CONFIG) response --corner $(PLOT_CORNERS) --samples 0 -j $(JOBS) --out $(PLOTS)/response
	-signoff sim $(CONFIG) noise twotone --corner typical --samples 0 -j $(JOBS) --out $(PLOTS)/typical
	PYTHONPATH=. $(PYTHON) doc/plots.py --response $(PLOTS)/response --typical $(PLOTS)/typical --output doc \
	  $(if $(TRIM_CSV),--trim $(TRIM_CSV))
	klayout -zz -r doc/layout_plot.py -rd gds=build/gds/biquad_hi.gds -rd png=doc/biquad_hi_layout.png

clean:
	rm -rf build
