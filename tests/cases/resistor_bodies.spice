* a resistor in two segments as Magic writes it: each segment's body is a net of its own with
* wiring capacitance only, tied off through 1e15 ohm; the second body also couples to both ends
* of the first segment
.subckt chain a c out vss
X1 a j vss rppd l=11u w=0.5u
X2 j c vss rppd l=11u w=0.5u
X3 out a vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
Cw0 a vss 2e-15
Cw1 b1 vss 1e-15
Cw2 a b1 4e-17
Cw3 b1 j 4e-17
Cw4 b1 b2 1e-16
Cw5 b1 out 2e-17
Cw6 b2 vss 1e-15
Cw7 b2 j 4e-17
Cw8 b2 c 4e-17
Cw9 a b2 1e-17
Rfloat0 b1 0 1e15
Rfloat1 b2 0 1e15
.ends chain
