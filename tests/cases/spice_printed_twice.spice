figure printed twice

V1 top 0 1
R1 top 0 1k

.control
op
let top = v(top)
print top
print top
.endc

.end
