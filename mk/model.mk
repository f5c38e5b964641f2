# Python model: fitted at one corner from its block benches, printed beside the transistors

CORNER ?= tt
MODEL_BUILD := build/model
MODEL_SIM := $(MODEL_BUILD)/sim-$(CORNER)

.PHONY: model model-plots

# the noise bench runs too, so the model's noise has the transistors' beside it
# all: the controller's netlist and the drawn core, which the model's benches simulate extracted
model: all
	$(SIGNOFF) sim signoff/ldo.toml model noise --corner $(CORNER) -j 1 --samples 0 --out $(MODEL_SIM)
	$(PYTHON) -m model.report $(MODEL_SIM)/spec/model/$(CORNER)/model/model.json $(MODEL_BUILD) \
	  --plots require --noise-log $(MODEL_SIM)/spec/noise/$(CORNER)/run.log

# the two small plots in doc/, at ss_hot
model-plots:
	$(MAKE) model CORNER=ss_hot
	cp $(MODEL_BUILD)/psr_ss_hot.png doc/model_psr_ss_hot.png
	cp $(MODEL_BUILD)/noise_ss_hot.png doc/model_noise_ss_hot.png
