export PDK ?= ihp-sg13g2
PYTHON ?= python3
CELLS := bias pfd cp lpf ring ring_ctrl phase_buf clock_buf divider sampler
BUILD := build

NETLISTS := $(CELLS:%=$(BUILD)/netlists/%.spice)

.PHONY: all netlists va rtl clean test flow loop loop-direct loop-direct-default

all: netlists va rtl

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when several start at once without a
# settings folder or with file undo, so both are set here
$(BUILD)/netlists/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p $(@D) $${HOME}/.xschem
	xschem --rcfile cells/xschemrc -q -x --tcl 'set undo_type memory' \
	  --command 'set top_is_subckt 1; xschem netlist; xschem exit closewindow' \
	  -o $(abspath $(@D)) -N $(@F) $< >$(BUILD)/netlists/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

va: $(BUILD)/va/ring_model.osdi $(BUILD)/va/ring_fitted.osdi

$(BUILD)/va/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf -o $@ $<

RTL := $(sort $(wildcard rtl/*.sv))

rtl: $(BUILD)/rtl/ruban_ctrl_cosim.vvp

$(BUILD)/rtl/ruban_ctrl_cosim.vvp: model/ruban_ctrl_cosim.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s ruban_ctrl_cosim $^

.PHONY: bias-temperature model-coldstart phase-buf-offset phases-nominal ring-temperature counting-fast plots area

# held codes nearest 400 and 600 MHz at -40, 27 and 125 C at every corner's process
# and supply, drift printed in percent; about 40 CPU minutes on two cores
ring-temperature: all $(BUILD)/requirements.done
	$(PYTHON) -m ruban.ring --temperature


# unit, pump and buffer currents of the bias from -40 to 125 C at every corner's process,
# supply and passives and at both passive crossings, a few CPU seconds each
bias-temperature: $(BUILD)/netlists/bias.spice
	$(PYTHON) -m ruban.sim bench/bias_temperature.sp --corner typical --cells bias
	$(PYTHON) -m ruban.sim bench/bias_temperature.sp --corner slow --cells bias
	$(PYTHON) -m ruban.sim bench/bias_temperature.sp --corner fast --cells bias
	$(PYTHON) -m ruban.sim bench/bias_temperature.sp --corner slow --res bcs --cap bcs --cells bias
	$(PYTHON) -m ruban.sim bench/bias_temperature.sp --corner fast --res wcs --cap wcs --cells bias

# the model bench outside signoff at typical: block fits, cold starts for N = 8 to 12,
# phase margin and drift margin, runs in build/model/typical
model-coldstart: all $(BUILD)/requirements.done
	$(PYTHON) -m ruban.model --corner typical

# python packages of the benches and tests
$(BUILD)/requirements.done: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt
	@touch $@

# closed loop at typical: ring tuning, fit, settling run against the model and
# ten transistor cycles in lock, figures printed last
loop: all $(BUILD)/requirements.done
	$(PYTHON) -m ruban.loop --corner typical

# the whole transistor loop from the phase step, about three hours of one core
loop-direct: all $(BUILD)/requirements.done
	$(PYTHON) -m ruban.loop --direct --corner typical

# the same run with ngspice's default truncation control, about four times faster
loop-direct-default: all $(BUILD)/requirements.done
	$(PYTHON) -m ruban.loop --direct --default-truncation --corner typical

# phase buffer offset and delay spread over 30 mismatch samples at slow, on
# full-swing node pairs at vring 0.6 and 0.8 V crossing at 7 and 10 mV/ps
phase-buf-offset: $(BUILD)/netlists/phase_buf.spice $(BUILD)/netlists/clock_buf.spice $(BUILD)/requirements.done
	$(PYTHON) -m ruban.phase_buf --corner slow --samples 30 --vring 0.6 --slope 7 --slope 10
	$(PYTHON) -m ruban.phase_buf --corner slow --samples 30 --vring 0.8 --slope 7 --slope 10

# the phases bench once without mismatch, for the systematic part of the spacing
phases-nominal: $(BUILD)/requirements.done $(NETLISTS)
	$(PYTHON) -m ruban.phases --corner slow

# divider and sampler behind the core's buffers on a 1.4 GHz ring stand-in at N = 8 and 11,
# at ff, 1.26 V, -40 C and ff, 1.14 V, 125 C; about 7 CPU minutes a run
COUNTING_CELLS := phase_buf,clock_buf,divider,sampler
counting-fast: $(NETLISTS)
	$(PYTHON) -m ruban.sim bench/counting_fast.sp --corner fast --cells $(COUNTING_CELLS)
	$(PYTHON) -m ruban.sim bench/counting_fast.sp --corner fast --vdd 1.14 --temp 125 --cells $(COUNTING_CELLS)

# area of each analog block estimated from its netlist, until it is drawn
area: $(NETLISTS)
	$(PYTHON) -m ruban.area

# datasheet plots: the ring bench at every corner and the model bench at typical,
# about 40 CPU minutes, then doc/img/tuning.png, lock.png and phase_noise.png
PLOT_RUNS := $(BUILD)/plots
plots: all $(BUILD)/requirements.done $(BUILD)/plots-requirements.done
	for corner in typical slow fast; do \
	  signoff sim -j 1 signoff/ruban.toml ring --corner $$corner --out $(PLOT_RUNS)/ring_$$corner || exit 1; \
	done
	signoff sim -j 1 signoff/ruban.toml model --corner typical --out $(PLOT_RUNS)/model_typical
	$(PYTHON) -m ruban.plots $(PLOT_RUNS) --out doc/img

$(BUILD)/plots-requirements.done: requirements-plots.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements-plots.txt
	@touch $@

# the controller through the kit's OpenROAD flow in build/flow, then OpenSTA on the
# routed design at the slow and fast Liberty corners and its power from a gate-level
# run in lock; about 10 CPU minutes on two cores, most of them in detailed routing
flow: $(BUILD)/requirements.done
	$(PYTHON) -m ruban.flow

test: all $(BUILD)/requirements.done
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
