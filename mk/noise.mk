# Random-jitter bench at ss, the corner of the largest figure, and its phase-noise plot

.PHONY: noise phase-noise-plot

noise: all
	signoff sim signoff/corvale.toml noise --corner ss

phase-noise-plot: noise
	$(PYTHON) doc/plots.py noise $(BUILD)/signoff/corvale.sim.noise/spec/noise/ss/phase_noise.npz
