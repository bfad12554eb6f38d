* Reference and common mode through their source resistance and decoupling

vrp refp 0 {vrefp}
rrp refp vrefp 20
crp vrefp 0 10p
vrn refn 0 {vrefn}
rrn refn vrefn 20
crn vrefn 0 10p
vcmref cmref 0 {vcm}
rcm cmref vcm 20
ccm vcm 0 10p
