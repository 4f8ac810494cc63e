# ==========================================================================
# flow.mk: the logic through the stock OpenROAD flow, with its timing
# ==========================================================================
# Included by the top Makefile, or alone: make -f flow/flow.mk flow
# (work in build/flow; about two minutes on two cores).
.PHONY: flow

flow:
	sh benches/flow.sh
