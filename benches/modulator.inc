* Modulator with its supplies, reference and input
.include supplies.inc

* Relax reltol to 1e-3 for the whole modulator. It halves the run time (3.2 s a clock at tt rather than
* 6.9 s), and the conversion rests on charge balance, which gear integration keeps at either setting.
.options reltol=1e-3
xdut avdd 0 dvdd 0 inp inn vrefp vrefn vcm clk en slowq run bs pecan_notch
