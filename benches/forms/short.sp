* Short form of the generator's benches, which CI runs

* power-up that gives every operating point its nodesets
.param powerup_stop=8u powerup_step=100n

* startup: window from 0 V and its largest step
.param startup_window=15u startup_step=20n

* line: fall to 1.62 V and ramp to 1.98 V
.param line_fall=100u line_ramp=200u

* noise: clock-run step, first run and each longer retry
.param noise_step=400p noise_first=600n noise_more=1.2u

* variants: output sweep step
.param variants_step=20m
