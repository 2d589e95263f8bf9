* leak: hold leakage of qsram9t against sram8t and sram8t_same, all written and settled under the same bias

.param vdd=1.2
.include hold_bias.inc

vss vss 0 0

* one supply and bitline set per cell, so that each cell's current is read alone
vdd_nine_zero vdd_nine_zero 0 {vdd}
xwbl_nine_zero wbl_nine_zero write_data
vwblb_nine_zero wblb_nine_zero 0 {vdd}
vrbl_nine_zero rbl_nine_zero 0 {vdd}
xnine_zero vdd_nine_zero vss wwl wwlb rwl wbl_nine_zero wblb_nine_zero rbl_nine_zero qsram9t

vdd_nine_one vdd_nine_one 0 {vdd}
vwbl_nine_one wbl_nine_one 0 {vdd}
xwblb_nine_one wblb_nine_one write_data
vrbl_nine_one rbl_nine_one 0 {vdd}
xnine_one vdd_nine_one vss wwl wwlb rwl wbl_nine_one wblb_nine_one rbl_nine_one qsram9t

vdd_eight_zero vdd_eight_zero 0 {vdd}
xwbl_eight_zero wbl_eight_zero write_data
vwblb_eight_zero wblb_eight_zero 0 {vdd}
vrbl_eight_zero rbl_eight_zero 0 {vdd}
xeight_zero vdd_eight_zero vss wwl rwl wbl_eight_zero wblb_eight_zero rbl_eight_zero sram8t

vdd_eight_one vdd_eight_one 0 {vdd}
vwbl_eight_one wbl_eight_one 0 {vdd}
xwblb_eight_one wblb_eight_one write_data
vrbl_eight_one rbl_eight_one 0 {vdd}
xeight_one vdd_eight_one vss wwl rwl wbl_eight_one wblb_eight_one rbl_eight_one sram8t

vdd_same_zero vdd_same_zero 0 {vdd}
xwbl_same_zero wbl_same_zero write_data
vwblb_same_zero wblb_same_zero 0 {vdd}
vrbl_same_zero rbl_same_zero 0 {vdd}
xsame_zero vdd_same_zero vss wwl rwl wbl_same_zero wblb_same_zero rbl_same_zero sram8t_same

vdd_same_one vdd_same_one 0 {vdd}
vwbl_same_one wbl_same_one 0 {vdd}
xwblb_same_one wblb_same_one write_data
vrbl_same_one rbl_same_one 0 {vdd}
xsame_one vdd_same_one vss wwl rwl wbl_same_one wblb_same_one rbl_same_one sram8t_same

* start each cell in the state opposite to the one written
.ic v(xnine_zero.q)={vdd} v(xnine_zero.qb)=0 v(xnine_one.q)=0 v(xnine_one.qb)={vdd}
.ic v(xeight_zero.q)={vdd} v(xeight_zero.qb)=0 v(xeight_one.q)=0 v(xeight_one.qb)={vdd}
.ic v(xsame_zero.q)={vdd} v(xsame_zero.qb)=0 v(xsame_one.q)=0 v(xsame_one.qb)={vdd}

.control
set wr_vecnames
set wr_singlescale
tran 10n 10 0 1
wrdata traces.txt v(xnine_zero.q) v(xnine_zero.qb) v(xnine_zero.vv) v(xnine_one.q) v(xnine_one.qb)
+ v(xnine_one.vv) v(xeight_zero.q) v(xeight_zero.qb) v(xeight_one.q) v(xeight_one.qb) i(vdd_nine_zero)
+ i(v.xwbl_nine_zero.vline) i(vwblb_nine_zero) i(vrbl_nine_zero) i(vdd_nine_one) i(vwbl_nine_one) i(v.xwblb_nine_one.vline)
+ i(vrbl_nine_one) i(vdd_eight_zero) i(v.xwbl_eight_zero.vline) i(vwblb_eight_zero) i(vrbl_eight_zero) i(vdd_eight_one)
+ i(vwbl_eight_one) i(v.xwblb_eight_one.vline) i(vrbl_eight_one) v(xsame_zero.q) v(xsame_zero.qb) v(xsame_one.q)
+ v(xsame_one.qb) i(vdd_same_zero) i(v.xwbl_same_zero.vline) i(vwblb_same_zero) i(vrbl_same_zero) i(vdd_same_one)
+ i(vwbl_same_one) i(v.xwblb_same_one.vline) i(vrbl_same_one)
.endc

.end
