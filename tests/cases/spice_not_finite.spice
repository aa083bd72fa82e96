figure that is not a number

V1 top 0 1
R1 top 0 1k

.control
op
echo top = nan
.endc

.end
