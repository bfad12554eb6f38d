* Supplies and reference

* supplies, measured apart
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* reference and common mode through their source resistance
vrp refp 0 {vrefp}
rrp refp vrefp 20
vrn refn 0 {vrefn}
rrn refn vrefn 20
vcmref cmref 0 {vcm}
rcm cmref vcm 20

* differential DC input
vinp inps 0 {vcm + vin/2}
rinp inps inp 100
vinn inns 0 {vcm - vin/2}
rinn inns inn 100
