* Supplies and reference

* supplies, measured apart
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

.include reference.inc
