figure with a garbled value

V1 top 0 1
R1 top 0 1k

.control
op
echo top = 1.2.3
.endc

.end
