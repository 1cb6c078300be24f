.PHONY: seq-flow

# the sequencer through OpenROAD-flow-scripts, about 100 s on two cores
seq-flow:
	bash benches/seq_flow.sh
