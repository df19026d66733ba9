# Model tone records at f0

The real-number model (model/poltune_model.sv) takes its parameters from the model bench's transistor measurements at tt (extracted core and ramp sense), calibrates with the logic, and is then driven at in3 with a tone at its own f0 at the landed code. Each record settles for 40 periods and is read over the next 200 periods (2.0 ms, bins of 498 Hz) at the model's fixed step of 2 ns. THD takes harmonics 2 to 5. Each amplitude runs twice: without noise, for the distortion alone, and with the thermal noise of the four 10 kOhm sources (seed 1), which sets a floor in the harmonics' bins at small amplitudes. The transistors' own noise is not in the model. The figures are the model's, not the transistors'.

They were made on 26 December 2026 on commit 968e042 with uncommitted changes by `tclsh scripts/sweep_tone.tcl signoff/poltune.toml tt` (`make sweep-tone`), which first runs `signoff sim signoff/poltune.toml model --corner tt -j 1 --out build/sweep_tone/tt`. The model landed on code 27, where its f0 is 99.59 kHz.

| Input, mV peak | Output, mV peak | Model AC response, mV peak | Tone against AC, % | THD without noise, % | THD with source noise, % |
|---|---|---|---|---|---|
| 1 | 1.0837 | 1.0863 | -0.245 | 0.0004 | 0.1125 |
| 2 | 2.1674 | 2.1727 | -0.243 | 0.0017 | 0.0562 |
| 5 | 5.4188 | 5.4317 | -0.236 | 0.0103 | 0.0243 |
| 10 | 10.8287 | 10.8633 | -0.319 | 0.0387 | 0.0396 |
| 15 | 16.1649 | 16.2950 | -0.798 | 0.0782 | 0.0780 |
| 20 | 21.2797 | 21.7266 | -2.057 | 0.1208 | 0.1203 |
