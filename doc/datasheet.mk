# moucam datasheet figures

DATASHEET_CORNERS := tt ss_cold ff_hot sf_cold fs_cold
DATASHEET_RUN := build/run/datasheet
DATASHEET_WAVE_CORNER := ss_cold
DATASHEET_WAVE_POINT := ss_cold_temp_-20.0_vdd_1.0

# sign-off run whose mismatch samples the histogram reads, by default where signoff run writes
DATASHEET_SAMPLES_RUN ?= build/signoff/moucam

.PHONY: datasheet datasheet-core datasheet-energy datasheet-wave datasheet-plots

# run the corner sweeps, the energy testbench and the waveform run, then draw the figures
datasheet: encoder layout
	@$(MAKE) --no-print-directory datasheet-core
	@$(MAKE) --no-print-directory datasheet-energy
	@$(MAKE) --no-print-directory datasheet-wave
	@$(MAKE) --no-print-directory datasheet-plots

# search time of the extracted core at both temperature ends and three supplies
# signoff sim exits with 1 on a missed row as well as on a failed run. Go on to the figures,
# which show a missed row, and let the plot script fail on any figure that a run did not print.
datasheet-core:
	@for corner in $(DATASHEET_CORNERS); do \
		echo "datasheet: core testbench at $$corner"; \
		$(SIGNOFF) sim $(CONFIG) core --corner $$corner --samples 0 --at vdd=1.0,1.2,1.32 --at temp=-20,85 \
			--out $(DATASHEET_RUN)_core_$$corner -j $(JOBS) \
			|| echo "datasheet: signoff sim reported a missed row or a failed run at $$corner"; \
	done

datasheet-energy:
	@echo "datasheet: energy testbench at tt"
	@$(SIGNOFF) sim $(CONFIG) energy --corner tt --samples 0 --out $(DATASHEET_RUN)_energy -j $(JOBS) \
		|| echo "datasheet: signoff sim reported a missed row or a failed run at tt"

# rerun one core point by hand to write the waveforms, which signoff's decks never write
datasheet-wave:
	$(PYTHON) scripts/datasheet_plots.py wave --run $(DATASHEET_RUN)_core_$(DATASHEET_WAVE_CORNER) \
		--point $(DATASHEET_WAVE_POINT) --out $(DATASHEET_RUN)_wave

datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py plots --core-runs $(foreach corner,$(DATASHEET_CORNERS),$(DATASHEET_RUN)_core_$(corner)) \
		--energy-run $(DATASHEET_RUN)_energy --wave $(DATASHEET_RUN)_wave/waves.txt --wave-point $(DATASHEET_WAVE_POINT) \
		--samples-run $(DATASHEET_SAMPLES_RUN) --out doc
