# Power stage layout

PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_GDS := build/layout/power_stage.gds

.PHONY: layout layout-gds layout-image

# Write the GDS only
layout-gds:
	$(PYTHON_EXE) layout/power_stage.py $(LAYOUT_GDS)

# DRC, LVS, extraction and the extracted bench
layout: layout-gds
	$(SIGNOFF) run signoff/power_stage.toml

# Picture for the user guide
layout-image: layout-gds
	$(PYTHON_EXE) layout/image.py $(LAYOUT_GDS) doc/layout.png
