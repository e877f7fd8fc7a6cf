* Full form of the generator's benches, for characterization and the model check

* power-up that gives every operating point its nodesets
.param powerup_stop=20u powerup_step=20n

* startup: window from 0 V and its largest step
.param startup_window=30u startup_step=10n

* line: fall to 1.62 V and ramp to 1.98 V
.param line_fall=500u line_ramp=1m

* noise: clock-run step, first run and each longer retry
.param noise_step=100p noise_first=3u noise_more=1.5u

* variants: output sweep step
.param variants_step=5m
