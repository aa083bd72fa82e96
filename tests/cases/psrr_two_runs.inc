* The control lines of benches/psrr.spice before its one sweep, with an operating
* point and a run at one frequency for each figure
.control
set numdgt = 12
ac lin 1 10 10
let psrr_low_db = -db(v(vout))
print psrr_low_db
ac lin 1 1meg 1meg
let psrr_db = -db(v(vout))
print psrr_db
.endc
