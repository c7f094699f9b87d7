# The proof design at the two corners of the invariant check's cases
name            invariants_lna
specification   tests/cases/invariants_limits.toml
band            {5.15e9 5.35e9}
source          50
vdd             1.2
current_budget  10e-3
inductor_q      10
bond_wire       {L 0.6e-9 R 0.2 k 0.25}
corners         {tt 0 ss 0}
