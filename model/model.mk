# ==============================================================================================
# model/model.mk: Verilog-A model through OpenVAF
# ==============================================================================================
#   make model        build/model/channel.osdi, which the model, ecg and seq_tb benches load

OPENVAF    ?= openvaf
MODEL_VA   := model/channel.va
MODEL_OSDI := build/model/channel.osdi

.PHONY: model
model: $(MODEL_OSDI)

# The old .osdi goes first, so that a failed compile leaves none for the benches to load.
$(MODEL_OSDI): $(MODEL_VA) model/model.mk
	@mkdir -p $(dir $@)
	@rm -f $@
	$(OPENVAF) $(MODEL_VA) -o $@
	@test -s $@ || { echo "model: OpenVAF wrote no $@" >&2; exit 1; }
