* hold: a real write of '0', then a hold until QB and VV have settled

.param vdd=1.2
.include hold_bias.inc

vdd vdd 0 {vdd}
vss vss 0 0
vrbl rbl 0 {vdd}

* bitlines precharged after the write
xwbl_zero wbl_zero write_data
xzero vdd vss wwl wwlb rwl wbl_zero vdd rbl qsram9t

* WBLB left at VSS after the write
xwblb_low wblb_low left_low
xzero_low vdd vss wwl wwlb rwl wbl_zero wblb_low rbl qsram9t

* Only QB and VV are probed. Q is held at VSS by the conducting M1, and a bench that names only QB
* still runs on a cell whose Q and QB have become one net.
.ic v(xzero.qb)={0.65*vdd*(1-written)} v(xzero_low.qb)={0.65*vdd*(1-written)}

* The second run holds the same cells, and so the same mismatch sample, without a write and with QB
* started at 0.65 VDD. It must end where the written run ends, or the held level is not decided.
.control
set wr_vecnames
set wr_singlescale
tran 10n 10 0 1
wrdata traces.txt v(vdd) v(xzero.qb) v(xzero.vv) v(xzero_low.qb) v(xzero_low.vv)
alterparam written=0
reset
tran 10n 10 0 1
wrdata started_low.txt v(vdd) v(xzero.qb) v(xzero.vv) v(xzero_low.qb) v(xzero_low.vv)
.endc

.end
