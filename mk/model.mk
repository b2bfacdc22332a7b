# VERILOG-A MODEL
MODEL_DIR := build/model
MODEL_CORNERS := tt ss_hot ff_hot

.PHONY: model-fit model-sweeps

$(MODEL_DIR)/cuedrive.osdi: veriloga/cuedrive.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# Each card comes from the model bench itself, which simulates the transistors at that corner.
model-fit: $(MODEL_CORNERS:%=$(MODEL_DIR)/fit_%.done)

$(MODEL_DIR)/fit_%.done: $(MODEL_DIR)/cuedrive.osdi veriloga/cuedrive.va benches/model.py meas/modelfit.py
	$(SIGNOFF) sim signoff/cuedrive.toml model --corner $* --out $(MODEL_DIR)/fit_$*
	@test -f $(MODEL_DIR)/fit_$*/spec/model/$*/model_card.spice
	@touch $@

# THD against amplitude at every gain and long spectra, on the model in plain ngspice
model-sweeps: model-fit
	$(PYTHON) benches/model_sweep.py --out $(MODEL_DIR) \
	  $(foreach corner,$(MODEL_CORNERS),$(MODEL_DIR)/fit_$(corner)/spec/model/$(corner))
