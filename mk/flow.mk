# FLOW
# The control logic through the stock OpenROAD flow scripts ($FLOW_HOME) for
# IHP SG13G2, into build/flow/ (emptied first). The flow bench runs the same
# script and reads its reports.
.PHONY: flow

flow:
	sh flow/run.sh
