# LEF cases

The inputs of `tests/test_lef_pins.py`. Every file holds one macro named `keastep`.

| File | Source |
|---|---|
| good.lef | A 40 by 30 um macro with a signal input, analog input and output, and vdda and vss as metal5 straps across its width, written by hand in Magic's LEF format |
| no_use.lef | good.lef without the USE of vss |
| no_direction.lef | good.lef without the DIRECTION of en |
| stub_supply.lef | good.lef with vdda as a 1 by 8 um metal3 stub at the right edge |
| short_strap.lef | good.lef with the vdda strap ending 1 um short of the right edge |
| before_straps.lef | build/lef/keastep.lef of `make layout` before the supply straps were drawn, unchanged: no pin has a direction or a use, and the supplies are metal3 stubs |
