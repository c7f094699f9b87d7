* a gate ladder G -> 1 -> G__a -> 1 -> G__b and a source ladder
* S -> 2 -> S__a -> 2 -> S__b, each with a device at a and at b, and a
* loop G__b -> S -> G that is not on either net alone
.subckt wiring_pair_ladder D G S VSS
X0 D G__a S__a VSS sg13_lv_nmos w=2u l=0.13u
X1 S__b G__b D VSS sg13_lv_nmos w=2u l=0.13u
X2 D G__b D VSS sg13_lv_nmos w=2u l=0.13u
X3 D G__a S__a VSS rppd w=0.5u l=1u
R0 G G__a 1
R1 G__a G__b 1000m
R2 S S__a 2
R3 S__a S__b 0.002k
R4 G__b S__a 1
R5 S G 1
.ends
* a resistor of nothing
.subckt wiring_pair_rzero G
R0 G G__a 0
.ends
* a resistor with a value that is no number
.subckt wiring_pair_rgarbled G
R0 G G__a 1x
.ends
* a resistor without a value
.subckt wiring_pair_rshort G
R0 G G__a
.ends
* an input fixture: Cc's top plate at GP__b behind 2 + 3 ohm, in fF
* input 1, gate 2, bridge 0.5
.subckt wiring_pair_input INP GP IBIAS
X0 GP__b INP__a cap_cmim l=36.5u w=36.5u
X1 GP__a IBIAS rppd w=0.5u l=38u
Rw0 GP GP__a 2
Rw1 GP__a GP__b 3
Rw2 INP INP__a 0.04
Cw0 INP__a VSS 1e-15
Cw1 GP__a VSS 2e-15
Cw2 GP__b INP 0.5e-15
.ends

* a cascode node xp with two cascode fingers at xp__a and xp__b, joined at
* xp__m through 1 and 3 ohm, and M1's two fingers at xp__c and xp__d, each
* 2 ohm from xp__m
.subckt wiring_pair_cascode GP SP DP VDD VSS
Ra xp__a xp__m 1
Rb xp__b xp__m 3
Rc xp__m xp__c 2
Rd xp__m xp__d 2
X1 DP VDD xp__a VSS sg13_lv_nmos w=2u l=0.13u
X2 DP VDD xp__b VSS sg13_lv_nmos w=2u l=0.13u
X3 xp__c GP SP VSS sg13_lv_nmos w=2u l=0.13u
X4 SP GP xp__d VSS sg13_lv_nmos w=2u l=0.13u
.ends

* the same node with M1's second finger on a node that no resistor reaches
.subckt wiring_pair_cascode_open GP SP DP VDD VSS
Ra xp__a xp__m 1
Rc xp__m xp__c 2
X1 DP VDD xp__a VSS sg13_lv_nmos w=2u l=0.13u
X3 xp__c GP SP VSS sg13_lv_nmos w=2u l=0.13u
X4 xp__e GP SP VSS sg13_lv_nmos w=2u l=0.13u
.ends

* M1's fingers alone on the node
.subckt wiring_pair_cascode_none GP SP DP VDD VSS
Rc xp__m xp__c 2
X3 xp__c GP SP VSS sg13_lv_nmos w=2u l=0.13u
.ends
