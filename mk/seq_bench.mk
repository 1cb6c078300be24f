.PHONY: seq-bench

# the sequencer's bench around the regulator model and its reset test, about 90 s on two cores
seq-bench:
	bash benches/seq_bench.sh
