# ==============================================================================================
# doc/datasheet.mk: the datasheet and its own benches
# ==============================================================================================

DATASHEET_PYTHON  ?= python3
DATASHEET_CONFIG  := sweeps/datasheet.toml
DATASHEET_SIMS    := build/signoff/datasheet.sim
RUN               ?= build/signoff/biopotential
RUN_NAME          ?= signoff run signoff/biopotential.toml, folder $(RUN)
# the ecg bench's record: wrdata of OUT, then the lead difference
ECG_DATA          ?= $(RUN)/spec/ecg/typ/ecg_record.dat

.PHONY: datasheet datasheet-runs

# ---- overload with AREC low at the three corners, outside CI ---------------------------------
datasheet-runs: seq-vvp layout
	signoff sim $(DATASHEET_CONFIG) overload --samples 0

# ---- figures and generated blocks of doc/datasheet.md ----------------------------------------
datasheet: layout
	$(DATASHEET_PYTHON) doc/datasheet.py --run $(RUN) --run-name "$(RUN_NAME)" \
	  --overload $(DATASHEET_SIMS).overload \
	  --ecg $(ECG_DATA)
