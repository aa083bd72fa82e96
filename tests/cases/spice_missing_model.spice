instance of a subcircuit that is not defined

V1 top 0 1
X1 top 0 nosuchcell

.control
op
let top = v(top)
print top
.endc

.end
