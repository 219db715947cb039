# ==============================================================================
# flow.mk : controller through the stock OpenROAD flow
# ==============================================================================

.PHONY: flow

# routed controller, DRC, slack at slow and fast, power at typical
flow:
	$(PYTHON) -m flow.run_flow
