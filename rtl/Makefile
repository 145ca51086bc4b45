# snipe_ctrl: lint, synthesis check, cosim harnesses, Icarus benches
BUILD ?= ../build/rtl
RTL := snipe_ctrl.sv snipe_pi.sv snipe_sd.sv
HARNESS := cosim/snipe_cosim.sv ../lib/snipe_cosim.py

.PHONY: all lint unit cosim synth

all: lint synth cosim $(BUILD)/known_answer/snipe_cosim.so

lint:
	verilator --lint-only -Wall --top-module snipe_ctrl $(RTL)
	verilator --lint-only -Wall --top-module snipe_cosim cosim/snipe_cosim.sv $(RTL)

# default harness: N = 10, band 64, fine 64.0, start
cosim: $(BUILD)/cosim/snipe_cosim.so

$(BUILD)/cosim/snipe_cosim.so: $(RTL) $(HARNESS)
	python3 ../lib/snipe_cosim.py $(BUILD)/cosim

# harness of the known-answer deck, settings as in benches/cosim.py
$(BUILD)/known_answer/snipe_cosim.so: $(RTL) $(HARNESS)
	python3 ../lib/snipe_cosim.py $(BUILD)/known_answer --n 13 --band 37 --fine 64.25 --kp 1 3 --ki 1 7

# unit and closed-loop benches in Icarus
unit:
	python3 ../benches/logic.py $(BUILD)/unit

# generic synthesis, to keep the RTL synthesisable
synth:
	@mkdir -p $(BUILD)/synth
	yosys -q -l $(BUILD)/synth/yosys.log -p "read_slang --top snipe_ctrl $(RTL); synth -top snipe_ctrl -flatten -noabc; check -assert; stat"
