# mk/crossings.mk: the crossings, outside CI (included by the project's Makefile).
#   make crossings   each block's shortest bench once at each corner of
#                    crossings/ossrac_crossings.toml (signoff sim), logs in build/crossings/,
#                    then docs/crossings.md's table made again from those logs
# Blocks and their shortest benches: bias_gen startup and startup_hold; ota_tel and cmfb_sc
# stab and ota_margins; pair_core settle and noise; bootsw and drv ron; strongarm and
# subadc15 decide; flash2 and refnet flash.
CROSS_CONFIG := crossings/ossrac_crossings.toml
CROSS_CORNERS := ss_cold_hv ff_hot_lv ss_bcs ff_wcs
CROSS_BENCHES := startup startup_hold stab ota_margins ron decide flash noise settle

.PHONY: crossings

crossings: setup
	@mkdir -p build/crossings
	@set -e; for b in $(CROSS_BENCHES); do for c in $(CROSS_CORNERS); do \
	  echo "== $$b at $$c"; \
	  $(SIGNOFF) sim $(CROSS_CONFIG) $$b --corner $$c > build/crossings/$$b.$$c.log 2>&1 \
	    || echo "signoff sim exit $$?" >> build/crossings/$$b.$$c.log; \
	  grep '^row ' build/crossings/$$b.$$c.log || echo "   (no row line: see build/crossings/$$b.$$c.log)"; \
	done; done
	$(PYTHON) scripts/crossings_table.py build/crossings $(CROSS_CORNERS) --benches $(CROSS_BENCHES) > docs/crossings_table.md
