* known-answer network for the Y-parameter arithmetic
* Rg 20 ohm to Cgd 10 fF and Cgs 50 fF, gm 5 mS, a 5 fF transcapacitance
* into the drain, gds 1 mS and gmb 1 mS
.subckt yparam_network D G S B
Rgate G gi 20
Cgd gi D 10f
Cgs gi S 50f
Ggm D S G S 5m
Etrans copy 0 G S 1
Ctrans copy D 5f
Rds D S 1k
Ggmb D S S B 1m
.ends yparam_network
