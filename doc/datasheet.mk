# ==========================================================================
# datasheet.mk: the datasheet's plots from a sign-off run
# ==========================================================================
# Included by the top Makefile, or alone: make -f doc/datasheet.mk datasheet
# RUN_NAME names the run in every title; the default assumes that RUN was
# made from the checked-out commit, so name it when it was not.
RUN              ?= build/signoff/celsius
RUN_NAME         ?= sign-off run of $(shell git rev-parse --short HEAD)
DATASHEET_PYTHON ?= $(or $(PYTHON),python3)

.PHONY: datasheet

datasheet:
	$(DATASHEET_PYTHON) doc/plots.py $(RUN) --name "$(RUN_NAME)" --out doc/img
