# moucam encoder testbench and flow

PYTHON ?= python3

.PHONY: logic logic-vectors

# run the testbench and the flow, each even when the other fails
logic: encoder
	@status=0; \
	echo "logic: testbench on the RTL and the gate netlist (build/run/logic_bench)"; \
	$(PYTHON) scripts/logic_bench.py --out build/run/logic_bench || status=1; \
	echo "logic: OpenROAD flow (build/flow/encoder)"; \
	bash flow/encoder/run.sh || status=1; \
	exit $$status

# rewrite the testbench's vectors from the Python model
logic-vectors:
	$(PYTHON) scripts/write_encoder_vectors.py
