.subckt top a b vss
Xl1 a mid vss leaf
Xl2 mid b vss leaf
.ends
