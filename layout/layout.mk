# ==============================================================================================
# layout/layout.mk: the core's layout and its PNG
# ==============================================================================================

MAGIC      ?= magic
MAGIC_RC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
CORE_GDS   := build/layout/core.gds
CORE_PNG   := doc/core_layout.png

.PHONY: layout layout-png

# ---- core.gds --------------------------------------------------------------------------------
layout: $(CORE_GDS)

# The old GDS goes first, so that a run that stops early leaves none behind.
$(CORE_GDS): layout/core.tcl layout/layout.mk
	@mkdir -p $(dir $@)
	@rm -f $@
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null \
	  > build/layout/magic.log 2>&1 \
	  || { cat build/layout/magic.log >&2; echo "layout: Magic failed on layout/core.tcl" >&2; exit 1; }
	@test -s $@ || { cat build/layout/magic.log >&2; echo "layout: Magic wrote no $@" >&2; exit 1; }
	@echo "layout: wrote $@ (log in build/layout/magic.log)"

# ---- generated PNG for the documents ---------------------------------------------------------
layout-png: $(CORE_GDS) layout/render_png.py
	$(PYTHON_EXE) layout/render_png.py $(CORE_GDS) $(CORE_PNG)
