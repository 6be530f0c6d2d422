# ==============================================================================================
# flow/flow.mk: the sequencer's OpenROAD flow and reset test
# ==============================================================================================
# Both write under build/ here; under signoff they write in the run's own folder.

.PHONY: seq-flow seq-reset

seq-flow:
	python3 flow/seq_flow.py --work build/flow

seq-reset:
	python3 rtl/tb/seq_reset.py --work build/reset
