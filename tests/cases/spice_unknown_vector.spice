print of a vector that does not exist

V1 top 0 1
R1 top 0 1k

.control
op
let top = v(top)
print top
print v(bottom)
.endc

.end
