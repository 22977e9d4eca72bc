# MODEL
# Runs of the macro's real-number model with the calibration logic in Icarus. PARAMS is a parameter
# file of the model bench; RUN names the run in the plots' titles.
PARAMS ?= model/params/typ.par
RUN ?= $(basename $(notdir $(PARAMS)))
MODEL_DIR := build/model
MODEL_RUN := tclsh scripts/model_run.tcl

.PHONY: model-try model-ramp model-spectrum model-plots

model-try:
	$(MODEL_RUN) $(PARAMS) $(MODEL_DIR)/try --record tone
	gnuplot -e "spectrum='$(MODEL_DIR)/try/spectrum.txt'; output='$(MODEL_DIR)/try_spectrum.png'; \
	  title_text='$(RUN), model, 4096 samples'" scripts/plot_model_spectrum.gp

model-ramp:
	$(MODEL_RUN) $(PARAMS) $(MODEL_DIR)/ramp --record ramp

model-spectrum:
	$(MODEL_RUN) $(PARAMS) $(MODEL_DIR)/spectrum --record spectrum

model-plots: model-ramp model-spectrum
	gnuplot -e "samples='$(MODEL_DIR)/ramp/samples.txt'; output='$(MODEL_DIR)/codes.png'; \
	  title_text='$(RUN), model, ramp after trim'" scripts/plot_model_codes.gp
	gnuplot -e "linearity='$(MODEL_DIR)/ramp/linearity.txt'; output='$(MODEL_DIR)/linearity.png'; \
	  title_text='$(RUN), model, DNL and INL after trim'" scripts/plot_model_linearity.gp
	gnuplot -e "spectrum='$(MODEL_DIR)/spectrum/spectrum.txt'; output='$(MODEL_DIR)/spectrum.png'; \
	  title_text='$(RUN), model, 490 MHz tone'" scripts/plot_model_spectrum.gp
