# moucam encoder build

PYTHON ?= python3
YOSYS ?= yosys

ENCODER_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
ENCODER_KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: encoder
encoder: build/moucam_encoder.sp

# link the Liberty, since Yosys scripts cannot read $PDK_ROOT
build/sg13g2_stdcell_typ.lib: $(ENCODER_LIBERTY)
	mkdir -p $(@D)
	ln -sf $(ENCODER_LIBERTY) $@

build/moucam_encoder.json: rtl/moucam_encoder.sv scripts/synth_encoder.ys build/sg13g2_stdcell_typ.lib
	TMPDIR=/tmp $(YOSYS) -q -l build/synth_encoder.log scripts/synth_encoder.ys

build/moucam_encoder.sp: build/moucam_encoder.json scripts/encoder_spice.py $(ENCODER_KIT_SPICE)
	$(PYTHON) scripts/encoder_spice.py --json $< --kit $(ENCODER_KIT_SPICE) --output $@
