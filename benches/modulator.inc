* Modulator with its supplies, reference and input
.include supplies.inc
xdut avdd 0 dvdd 0 inp inn vrefp vrefn vcm clk en slowq run bs pecan_notch
