# Icarus testbenches
IVERILOG ?= iverilog
VVP ?= vvp
BUILD ?= ../build/rtl
SENSE ?= ../build/rtl_sense
FLAGS = -g2005 -Wall

MODELS = tb/comparator_model.v tb/dac_model.v
SAR_SOURCES = sar_logic.v tb/tb_sar_logic.v $(MODELS)
CAL_SOURCES = trim_cal.v tb/tb_trim_cal.v $(MODELS)
LOOP_SOURCES = sar_logic.v trim_cal.v tb/tb_calibrate_convert.v $(MODELS)

.PHONY: test bench sense tb_sar_logic tb_trim_cal tb_calibrate_convert \
	sar_sign_swapped sar_falling_edge sar_term_swapped sar_term_early trim_rule_swapped clean

test: bench sense

bench: tb_sar_logic tb_trim_cal tb_calibrate_convert

sense: sar_sign_swapped sar_falling_edge sar_term_swapped sar_term_early trim_rule_swapped

# compile and run a bench: $(1) top, $(2) folder, $(3) sources
define compile_run
	@mkdir -p $(2)
	$(IVERILOG) $(FLAGS) -s $(1) -o $(2)/$(1).vvp $(3)
	@echo "running $(2)/$(1).vvp"
	@status=0; $(VVP) -n $(2)/$(1).vvp > $(2)/$(1).log 2>&1 || status=$$?; \
	echo "$$status" > $(2)/$(1).status
endef

# pass: exit status 0, a RESULT PASS line and no FAIL line
define bench
	$(call compile_run,$(1),$(BUILD),$(2))
	@log=$(BUILD)/$(1).log; cat $$log; \
	if [ "$$(cat $(BUILD)/$(1).status)" = 0 ] && grep -q '^RESULT PASS' $$log && ! grep -q '^FAIL' $$log; then \
	    echo "$(1): passed"; \
	else \
	    echo "$(1): FAILED"; exit 1; \
	fi
endef

# pass only if the bench fails on a patched copy: exit status not 0, FAIL lines and RESULT FAIL
define sense
	@rm -rf $(SENSE)/$(1)
	@mkdir -p $(SENSE)/$(1)/tb
	cp sar_logic.v trim_cal.v $(SENSE)/$(1)/
	cp tb/*.v $(SENSE)/$(1)/tb/
	patch --no-backup-if-mismatch -p1 -d $(SENSE)/$(1) < tb/faults/$(1).patch
	$(call compile_run,$(2),$(SENSE)/$(1),$(addprefix $(SENSE)/$(1)/,$(3)))
	@log=$(SENSE)/$(1)/$(2).log; grep -m 5 '^FAIL' $$log; grep '^RESULT' $$log; \
	if [ "$$(cat $(SENSE)/$(1)/$(2).status)" != 0 ] && grep -q '^FAIL' $$log && grep -q '^RESULT FAIL' $$log; then \
	    echo "$(1): $(2) fails on the patched copy, as it must"; \
	else \
	    echo "$(1): $(2) did not fail on the patched copy"; exit 1; \
	fi
endef

tb_sar_logic:
	$(call bench,tb_sar_logic,$(SAR_SOURCES))

tb_trim_cal:
	$(call bench,tb_trim_cal,$(CAL_SOURCES))

tb_calibrate_convert:
	$(call bench,tb_calibrate_convert,$(LOOP_SOURCES))

sar_sign_swapped:
	$(call sense,sar_sign_swapped,tb_sar_logic,$(SAR_SOURCES))

sar_falling_edge:
	$(call sense,sar_falling_edge,tb_sar_logic,$(SAR_SOURCES))

sar_term_swapped:
	$(call sense,sar_term_swapped,tb_sar_logic,$(SAR_SOURCES))

sar_term_early:
	$(call sense,sar_term_early,tb_sar_logic,$(SAR_SOURCES))

trim_rule_swapped:
	$(call sense,trim_rule_swapped,tb_trim_cal,$(CAL_SOURCES))

clean:
	rm -rf $(BUILD) $(SENSE)
