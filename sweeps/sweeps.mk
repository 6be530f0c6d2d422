# ==============================================================================================
# sweeps/sweeps.mk: sweeps outside CI, included by the top Makefile
# ==============================================================================================

SWEEPS_PYTHON     ?= python3
SWEEPS_JOBS       ?= 2

# ---- crossings -------------------------------------------------------------------------------
# bench=blocks, each block's shortest bench; wake alone reaches swdrv and the sequencer
CROSSINGS_CONFIG  := sweeps/crossings.toml
CROSSINGS_BENCHES := stab=core ac=core,fbnet pd=bias wake=bias,swdrv,seq
CROSSINGS_ALSO    := slow
CROSSINGS_RECORD  := build/sweeps/crossings
CROSSINGS_ARGS     = --config $(CROSSINGS_CONFIG) $(addprefix --bench ,$(CROSSINGS_BENCHES)) \
                     $(addprefix --also ,$(CROSSINGS_ALSO)) --record $(CROSSINGS_RECORD)

# ---- mismatch --------------------------------------------------------------------------------
MISMATCH_CONFIG   := signoff/biopotential.toml
MISMATCH_CORNER   := slow
MISMATCH_SAMPLES  := 40
MISMATCH_RECORD   := build/sweeps/mismatch
MISMATCH_ARGS      = --config $(MISMATCH_CONFIG) --corner $(MISMATCH_CORNER) \
                     --samples $(MISMATCH_SAMPLES) --record $(MISMATCH_RECORD) \
                     --figure func=gain_db --figure wake=t_wake_ms --figure 'wake=out_*'

.PHONY: crossings mismatch

crossings: seq-vvp layout
	$(SWEEPS_PYTHON) -m sweeps.crossings run $(CROSSINGS_ARGS) --jobs $(SWEEPS_JOBS)
	$(SWEEPS_PYTHON) -m sweeps.crossings doc $(CROSSINGS_ARGS) --doc doc/crossings.md

# the two benches run one after the other, each on SWEEPS_JOBS cores
mismatch: seq-vvp layout
	$(SWEEPS_PYTHON) -m sweeps.mismatch run $(MISMATCH_ARGS) --jobs $(SWEEPS_JOBS)
	$(SWEEPS_PYTHON) -m sweeps.mismatch doc $(MISMATCH_ARGS) --doc doc/mismatch.md

# ---- step crossing ---------------------------------------------------------------------------
# the long transients again at half their largest tran step
STEP_CONFIG       := signoff/biopotential.toml
STEP_BENCHES      := drift recovery baseline false_recovery lowstep
STEP_CORNERS      := typ
STEP_WORK         := build/step-crossing
STEP_ARGS          = --config $(STEP_CONFIG) $(addprefix --bench ,$(STEP_BENCHES)) \
                     $(addprefix --corner ,$(STEP_CORNERS)) --work $(STEP_WORK)

.PHONY: step-crossing

step-crossing: seq-vvp layout
	$(SWEEPS_PYTHON) -m sweeps.step_crossing run $(STEP_ARGS) --jobs $(SWEEPS_JOBS)
	$(SWEEPS_PYTHON) -m sweeps.step_crossing doc $(STEP_ARGS) --doc doc/step-crossing.md
	@cat doc/step-crossing.md
