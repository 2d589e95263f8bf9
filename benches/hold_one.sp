* hold_one: a real write of '1', then a hold until Q and VV have settled

.param vdd=1.2
.include hold_bias.inc

vdd vdd 0 {vdd}
vss vss 0 0
vrbl rbl 0 {vdd}

* bitlines precharged after the write
xwblb_one wblb_one write_data
xone vdd vss wwl wwlb rwl vdd wblb_one rbl qsram9t

* WBL left at VSS after the write
xwbl_low wbl_low left_low
xone_low vdd vss wwl wwlb rwl wbl_low wblb_one rbl qsram9t

.ic v(xone.q)={0.65*vdd*(1-written)} v(xone_low.q)={0.65*vdd*(1-written)}

* The second run holds the same cells, and so the same mismatch sample, without a write and with Q
* started at 0.65 VDD. It must end where the written run ends, or the held level is not decided.
.control
set wr_vecnames
set wr_singlescale
tran 10n 10 0 1
wrdata traces.txt v(vdd) v(xone.q) v(xone.vv) v(xone_low.q) v(xone_low.vv)
alterparam written=0
reset
tran 10n 10 0 1
wrdata started_low.txt v(vdd) v(xone.q) v(xone.vv) v(xone_low.q) v(xone_low.vv)
.endc

.end
