# ==============================================================================================
# rtl/rtl.mk: the sequencer compiled for d_cosim
# ==============================================================================================

IVERILOG      ?= iverilog
SEQ_VVP       := build/rtl/seq.vvp
# the wrapper comes first: seq takes its timescale
SEQ_COSIM_SRC := rtl/seq_cosim.sv rtl/seq.sv

.PHONY: seq-vvp
seq-vvp: $(SEQ_VVP)

$(SEQ_VVP): $(SEQ_COSIM_SRC) rtl/rtl.mk
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s seq_cosim -o $@ $(SEQ_COSIM_SRC)
