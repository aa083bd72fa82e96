divider of 1k over 3k from 1 V

V1 top 0 1
R1 top middle 1k
R2 middle 0 3k

.control
op
let middle = v(middle)
let top = v(top)
print middle
print top
.endc

.end
