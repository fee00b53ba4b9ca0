# Filter extras (blocks/filter/, issue 13).  Included by the top-level Makefile; the common targets
# (make filter = long datasheet, make filter-short = CI form into build/filter/datasheet/) come from
# the Makefile's patterns.
#   make filter-design   component values from the element's measured Ca (blocks/filter/design.py)
#   make filter-long     = make filter (the name phase A used)
#   make filter-rc       long datasheet with the R+C extraction too (~20 min more on a loaded machine)
.PHONY: filter-design filter-long filter-rc
filter-design: venv
	$(PY) -m cpelab.blocks filter design

filter-long: filter

filter-rc: venv
	$(PY) -m cpelab.blocks filter datasheet --long --rc
