* A star of 70 resistors of 1 ohm from G, one to each of 70 device nodes:
* with 1/70 A drawn at each node the mean voltage is 1/70 V, so the
* spread is 1/70 ohm. More nodes than one ngspice let can sum.
.subckt wiring_star G
R0 G G__n0 1
R1 G G__n1 1
R2 G G__n2 1
R3 G G__n3 1
R4 G G__n4 1
R5 G G__n5 1
R6 G G__n6 1
R7 G G__n7 1
R8 G G__n8 1
R9 G G__n9 1
R10 G G__n10 1
R11 G G__n11 1
R12 G G__n12 1
R13 G G__n13 1
R14 G G__n14 1
R15 G G__n15 1
R16 G G__n16 1
R17 G G__n17 1
R18 G G__n18 1
R19 G G__n19 1
R20 G G__n20 1
R21 G G__n21 1
R22 G G__n22 1
R23 G G__n23 1
R24 G G__n24 1
R25 G G__n25 1
R26 G G__n26 1
R27 G G__n27 1
R28 G G__n28 1
R29 G G__n29 1
R30 G G__n30 1
R31 G G__n31 1
R32 G G__n32 1
R33 G G__n33 1
R34 G G__n34 1
R35 G G__n35 1
R36 G G__n36 1
R37 G G__n37 1
R38 G G__n38 1
R39 G G__n39 1
R40 G G__n40 1
R41 G G__n41 1
R42 G G__n42 1
R43 G G__n43 1
R44 G G__n44 1
R45 G G__n45 1
R46 G G__n46 1
R47 G G__n47 1
R48 G G__n48 1
R49 G G__n49 1
R50 G G__n50 1
R51 G G__n51 1
R52 G G__n52 1
R53 G G__n53 1
R54 G G__n54 1
R55 G G__n55 1
R56 G G__n56 1
R57 G G__n57 1
R58 G G__n58 1
R59 G G__n59 1
R60 G G__n60 1
R61 G G__n61 1
R62 G G__n62 1
R63 G G__n63 1
R64 G G__n64 1
R65 G G__n65 1
R66 G G__n66 1
R67 G G__n67 1
R68 G G__n68 1
R69 G G__n69 1
.ends wiring_star
