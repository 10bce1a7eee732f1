# =============================================================================
# Makefile  Wentrim build, simulation and sign-off
# =============================================================================
PYTHON ?= python3
CODE   ?= 67
CORNER ?= tt

.PHONY: all netlists sim test check signoff tables crossings trim-samples clean gds extracted \
	plots flow model-temperature model-yield

all: netlists

netlists: spice/rdac.spice

spice/rdac.spice: scripts/gen_rdac.py
	$(PYTHON) scripts/gen_rdac.py $@

sim: netlists
	$(PYTHON) -m wentrim.sim --code $(CODE) --corner $(CORNER)

gds: netlists
	$(PYTHON) layout/vtoi.py
	$(PYTHON) layout/rules.py build/gds/vtoi.gds vtoi

extracted: gds
	signoff extract signoff/vtoi.toml vtoi
	$(PYTHON) layout/reduce.py build/extracted/vtoi.spice build/extracted/vtoi_reduced.spice

tables:
	$(PYTHON) scripts/tables.py

flow:
	$(PYTHON) flow/run_flow.py

test: netlists
	$(PYTHON) -m pytest -q tests

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

SIGNOFF_RUNS = $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

# The configurations run side by side, because the locked row of vtoi
# simulates Magic's own extraction for about 20 minutes on three cores.
signoff: netlists
	$(MAKE) --no-print-directory --output-sync=target -j $(words $(CONFIGS)) $(SIGNOFF_RUNS)

signoff-%:
	@echo "signoff run signoff/$*.toml"
	signoff run signoff/$*.toml

check: test extracted signoff

clean:
	rm -rf build

CROSSINGS = ff_hot_low,ss_bcs,ff_wcs,sf_cold,sf_hot,fs_cold,fs_hot

crossings: netlists
	signoff sim records/crossings.toml dac loop headroom startup comp latch \
		--corner $(CROSSINGS) --samples 0 --out build/signoff/crossings

trim-samples: netlists
	signoff sim signoff/wentrim.toml trim --corner slow,fast --samples 10 \
		--out build/signoff/trim_samples

# Datasheet curves from the spec folder of a whole sign-off run
RUN_LABEL ?= $(error name the run, for example RUN_LABEL="run of 08:10 UTC, commit abc1234")

plots:
	$(PYTHON) scripts/plots.py --spec build/signoff/wentrim/spec --label "$(RUN_LABEL)"

# Records of the model on the reduced extraction, outside CI. Each
# corner is one job, so make -j2 runs two at once; results go to
# build/records.
MODEL_CORNERS = tt slow fast

model-temperature: $(addprefix model-temperature-,$(MODEL_CORNERS))

model-yield: $(addprefix model-yield-,$(MODEL_CORNERS))

model-temperature-%: netlists
	$(PYTHON) -m wentrim.modelrecords temperature --corner $*

model-yield-%: netlists
	$(PYTHON) -m wentrim.modelrecords yield --corner $*
