Divider and RC pole for the wrdata round trip of read_table

vin in 0 dc 0 ac 1
r1 in out 3k
r2 out 0 1k
c1 out 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vin 0 1 0.25
wrdata divider_dc.dat v(out) i(vin)
ac dec 1 1k 1meg
wrdata divider_ac.dat v(out)
.endc
.end
