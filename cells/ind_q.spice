* lumped inductor with fixed Q
* The series loss is set once, for the Q at f0, and has no skin effect or temperature coefficient.
.subckt ind_q a b l=1n q=10 f0=2.44g
L1 a mid {l}
R1 mid b {6.283185307*f0*l/q}
.ends ind_q
