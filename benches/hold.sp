* hold: a real write, then a hold until Q, QB and VV have settled

.param vdd=1.2
.include hold_bias.inc

vdd vdd 0 {vdd}
vss vss 0 0

* hold '0' and hold '1' with the write bitlines precharged
vwbl_zero wbl_zero 0 pwl(0 {vdd} {data_on} {vdd} {data_on+0.1n} 0 {data_off} 0 {data_off+0.1n} {vdd})
vwblb_one wblb_one 0 pwl(0 {vdd} {data_on} {vdd} {data_on+0.1n} 0 {data_off} 0 {data_off+0.1n} {vdd})
xzero vdd vss wwl wwlb rwl wbl_zero vdd rbl qsram9t
xone vdd vss wwl wwlb rwl vdd wblb_one rbl qsram9t

* the same states with the high node's write bitline left at VSS after the write
vwbl_one_low wbl_one_low 0 pwl(0 {vdd} {data_off} {vdd} {data_off+0.1n} 0)
vwblb_zero_low wblb_zero_low 0 pwl(0 {vdd} {data_off} {vdd} {data_off+0.1n} 0)
xzero_low vdd vss wwl wwlb rwl wbl_zero wblb_zero_low rbl qsram9t
xone_low vdd vss wwl wwlb rwl wbl_one_low wblb_one rbl qsram9t

vrbl rbl 0 {vdd}

* start each cell in the state opposite to the one written
.ic v(xzero.q)={vdd} v(xzero.qb)=0 v(xone.q)=0 v(xone.qb)={vdd}
.ic v(xzero_low.q)={vdd} v(xzero_low.qb)=0 v(xone_low.q)=0 v(xone_low.qb)={vdd}

.control
set wr_vecnames
set wr_singlescale
tran 10n 10 0 1
wrdata traces.txt v(vdd) v(xzero.q) v(xzero.qb) v(xzero.vv) v(xone.q) v(xone.qb) v(xone.vv) v(xzero_low.q)
+ v(xzero_low.qb) v(xzero_low.vv) v(xone_low.q) v(xone_low.qb) v(xone_low.vv)
.endc

.end
