# Production procedure at every corner, through the pins alone

TESTER_CORNERS := tt ss_cold ss_hot ff_hot
TESTER_FRAMES := idle:12 good:3:0:1 good:3:1:1 idle:24 good:0:1:1
TESTER_BUILD := build/tester

FRAMES += build/frames/tester.sp

.PHONY: tester $(addprefix tester-,$(TESTER_CORNERS)) $(addprefix tester-trim-,$(TESTER_CORNERS))

build/frames/tester.sp: scripts/frames.py mk/tester.mk
	@mkdir -p $(@D)
	$(PYTHON) scripts/frames.py --start 2u --high '{vdd}' $(TESTER_FRAMES) -o $@

# one corner a target, so make -j2 tester runs two at once; all writes its frames, builds the
# controller and draws the core that it simulates extracted
$(addprefix tester-,$(TESTER_CORNERS)): tester-%: all
	$(SIGNOFF) sim signoff/ldo.toml tester --corner $* -j 1 --out $(TESTER_BUILD)/$*

# the trim's procedure with VREF2 planted 17 mV low and high
$(addprefix tester-trim-,$(TESTER_CORNERS)): tester-trim-%: all
	$(SIGNOFF) sim signoff/ldo.toml tester_trim --corner $* --at plant=-17m,17m -j 2 --out $(TESTER_BUILD)/trim/$*

tester: $(addprefix tester-,$(TESTER_CORNERS)) $(addprefix tester-trim-,$(TESTER_CORNERS))
	$(PYTHON) scripts/tester_table.py $(addprefix $(TESTER_BUILD)/,$(TESTER_CORNERS)) \
		--trim $(addprefix $(TESTER_BUILD)/trim/,$(TESTER_CORNERS))
