.subckt marks a b vss
$ note
# note
1R a b 1e+03
.ends
