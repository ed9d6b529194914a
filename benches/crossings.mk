# Corner crossings outside CI

CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS_OUT ?= $(BUILD)/crossings
CROSSINGS := slow_cold_high slow_hot_low fast_hot_low ss_bcs_cold ff_wcs_hot
CROSSING_BENCHES := bootswitch bootswitch_startup bootswitch_leak bpdrv_settle comp_dynamics comp_noise dac_lin

# mismatch samples of the benches that take them
CROSSING_SAMPLES_dac_lin := 20

# every short bench at every crossing, the whole converter at the fast, hot, low-supply one
CROSSING_RUNS := top_dc.fast_hot_low \
  $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),$(bench).$(corner)))

.PHONY: crossings crossing-runs crossing-force

# the --samples option of one BENCH.CROSSING run, empty for a nominal run
crossing_samples = $(if $(CROSSING_SAMPLES_$(basename $1)), --samples $(CROSSING_SAMPLES_$(basename $1)))

# Run two simulations at a time whatever -j says, and go on past a failed run so
# that every figure is there to read; the target still fails if any run did.
crossings: all
	@mkdir -p $(CROSSINGS_OUT)
	@status=0; $(MAKE) --no-print-directory -k -j2 crossing-runs || status=1; \
	$(PYTHON) benches/crossings_table.py $(CROSSINGS_CONFIG) $(CROSSINGS_OUT) $(CROSSING_RUNS) \
	  > $(CROSSINGS_OUT)/table.md || status=1; \
	cat $(CROSSINGS_OUT)/table.md; \
	exit $$status

crossing-runs: $(CROSSING_RUNS:%=$(CROSSINGS_OUT)/%.log)

# one bench at one crossing, in its own folder, its printout in BENCH.CROSSING.log beside it
# A failed run leaves BENCH.CROSSING.failed instead, so the table cannot take it for a result.
# signoff's -j 1 keeps a sampled run to one simulation at a time, else it takes every core.
$(CROSSINGS_OUT)/%.log: crossing-force
	@rm -f $@ $(@:.log=.failed)
	@echo "== signoff sim $(CROSSINGS_CONFIG) $(basename $*) --corner $(subst .,,$(suffix $*))$(call crossing_samples,$*) -j 1"
	@start=$$(date +%s); \
	signoff sim $(CROSSINGS_CONFIG) $(basename $*) --corner $(subst .,,$(suffix $*))$(call crossing_samples,$*) -j 1 \
	  --out $(CROSSINGS_OUT)/$* > $@.part 2>&1; status=$$?; \
	echo "wall_seconds = $$(( $$(date +%s) - start ))" >> $@.part; \
	cat $@.part; \
	if [ $$status -eq 0 ]; then mv $@.part $@; else mv $@.part $(@:.log=.failed); fi; \
	exit $$status

crossing-force:
