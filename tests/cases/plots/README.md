# Plot reader cases

The inputs of `tests/test_plots.py`, cut from the runs that `make plots` makes.

| File | Source |
|---|---|
| values.csv | The header and the hold_accuracy rows of spec/values.csv of `signoff sim signoff/keastep.toml function --corner tt,ss_cold,ss_hot,ff_hot`, unchanged |
| values_no_netlist.csv | values.csv without its netlist column |
| function_post.log | post.log of the tt run of the same function run, unchanged |
| loop.dat | The header and first six rows of loop.dat of the tt run of `signoff sim signoff/keastep.toml loop --corner tt,ss_cold` |
| hold_devices.txt | Ten lines of hold_devices.txt of the tt run of `signoff sim signoff/keastep.toml noise --corner tt,ss_cold,ss_hot,ff_hot`, with onoise_total set by hand to the rms sum of the three device totals kept |
| hold_devices_short.txt | hold_devices.txt with the run's own onoise_total, which the three devices do not reach |
