# datasheet curves in doc/ from the loop, droop and startup benches

PLOTS_BUILD := build/plots
PLOTS_SIM := $(SIGNOFF) sim signoff/ldo.toml --samples 0 -j 2

.PHONY: datasheet-plots lowdrop-plots

# loop and droop at ss_hot, start-up at tt and ss_hot
datasheet-plots: tools kit all
	$(PLOTS_SIM) loop --corner ss_hot --at iload=100u,10m --at cload=20p,100p --out $(PLOTS_BUILD)/loop
	$(PLOTS_SIM) droop --corner ss_hot --at cload=20p,100p --out $(PLOTS_BUILD)/droop
	$(PLOTS_SIM) startup --corner tt,ss_hot --at iload=10m --at cload=100p --out $(PLOTS_BUILD)/startup
	$(PYTHON) scripts/datasheet_plots.py $(PLOTS_BUILD) doc

# the same curves of the 0.1 V dropout version, at VIN of 1.3 V (tt and ss_hot), core extracted
LOWDROP_PLOTS_BUILD := build/plots-lowdrop
LOWDROP_PLOTS_SIM := $(SIGNOFF) sim signoff/lowdrop.toml --samples 0 -j 2

lowdrop-plots: tools kit all
	$(LOWDROP_PLOTS_SIM) loop --corner ss_hot --at iload=100u,10m --at cload=20p,100p --out $(LOWDROP_PLOTS_BUILD)/loop
	$(LOWDROP_PLOTS_SIM) droop --corner ss_hot --at cload=20p,100p --out $(LOWDROP_PLOTS_BUILD)/droop
	$(LOWDROP_PLOTS_SIM) startup --corner tt,ss_hot --at iload=10m --at cload=100p --out $(LOWDROP_PLOTS_BUILD)/startup
	$(PYTHON) scripts/datasheet_plots.py $(LOWDROP_PLOTS_BUILD) doc --config signoff/lowdrop.toml \
	  --prefix lowdrop_ --label "VIN 1.3 V, " --command "make lowdrop-plots"
