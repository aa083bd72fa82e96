measure that finds no crossing

V1 top 0 1
R1 top 0 1k

.control
dc V1 0 1 0.1
meas dc top find v(top) when v(top)=5
.endc

.end
