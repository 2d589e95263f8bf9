* word lines: one write from 1 ns to 11 ns, then hold with WWL and RWL at VSS and WWLB at VDD
* With written = 0 the word lines stay in hold and the cell starts from its .ic instead.
.param written=1
vwwl wwl 0 pwl(0 0 1n 0 1.1n {vdd*written} 11n {vdd*written} 11.1n 0)
vwwlb wwlb 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd*(1-written)} 11n {vdd*(1-written)} 11.1n {vdd})
vrwl rwl 0 0

* data low during the write, back to the precharge level once WWL has fallen
.param data_on=0.5n data_off=11.5n
.subckt write_data line
vline line 0 pwl(0 {vdd} {data_on} {vdd} {data_on+0.1n} 0 {data_off} 0 {data_off+0.1n} {vdd})
.ends write_data

* a write bitline left at VSS after the write, as a write to another row leaves it
.subckt left_low line
vline line 0 pwl(0 {vdd} {data_off} {vdd} {data_off+0.1n} 0)
.ends left_low

* a write bitline driven low for the write and left at VSS after it
.subckt written_low line
vline line 0 pwl(0 {vdd} {data_on} {vdd} {data_on+0.1n} 0)
.ends written_low

* The checkpoints are breakpoints, so the step can grow to no more than a tenth of each decade.
vcheckpoint checkpoint 0 pwl(0 0 1u 0 2u 0 3u 0 4u 0 5u 0 6u 0 7u 0 8u 0 9u 0 10u 0 20u 0 30u 0 40u 0 50u 0 60u 0 70u 0
+ 80u 0 90u 0 100u 0 200u 0 300u 0 400u 0 500u 0 600u 0 700u 0 800u 0 900u 0 1m 0 2m 0 3m 0 4m 0 5m 0 6m 0 7m 0 8m 0 9m 0
+ 10m 0 20m 0 30m 0 40m 0 50m 0 60m 0 70m 0 80m 0 90m 0 100m 0 200m 0 300m 0 400m 0 500m 0 600m 0 700m 0 800m 0 900m 0
+ 1 0 2 0 3 0 4 0 5 0 6 0 7 0 8 0 9 0 10 0)
