* lna_tie: one ptap segment of the guard ring
.subckt lna_tie VSS
.ends
