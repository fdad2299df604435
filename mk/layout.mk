# mk/layout.mk: the drawn pair (included by the project's Makefile).
#   make layout   build/layout/pair_core.gds from layout/pair_core.py (klayout.db with the kit's
#                 PCells; device sizes read from the netlists in ip/), and the small picture of it,
#                 docs/pair_core_layout.png. The GDS is never committed; signoff/pair_core.toml
#                 judges it (DRC, LVS, extraction, settle_full on the extracted pair).

KLAYOUT ?= klayout
PAIR_GDS := build/layout/pair_core.gds
PAIR_PNG := docs/pair_core_layout.png
PAIR_SRC := layout/pair_core.py layout/draw.py ip/pair_core.sp ip/ota_tel.sp ip/cmfb_sc.sp \
            ip/bootsw.sp ip/bootsw2.sp ip/tgate.sp

.PHONY: layout

layout: $(PAIR_GDS)

$(PAIR_GDS): $(PAIR_SRC)
	mkdir -p $(dir $@)
	rm -f $@
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/pair_core.py \
	  -rd gds=$@ -rd png=$(PAIR_PNG)

# signoff/pair_core.toml reads the GDS: build it before the sign-off runs
signoff: layout
