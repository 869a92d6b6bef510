* loop gain at the break between OUT and INN, by voltage and current injection
* A voltage probe alone reads the loop gain high by the ratio of the impedance
* that drives OUT to the one that loads INN. The input pair's gate capacitance
* makes that ratio about 0.08 at the crossover, worth about 6 deg of phase
* margin, so the current-injected ratio corrects it (Middlebrook's double
* injection). The deck places VPROBE INN OUT with ac 1 and IPROBE 0 OUT with ac 0.
.control
set num_threads=1
save v(out) v(inn) i(vprobe)
ac dec 50 1k 1g
let loop_v = -v(out)/v(inn)
set voltage_run = $curplot

alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 50 1k 1g
let into_inn = -i(vprobe)
let loop_i = (1 - into_inn)/into_inn
let loop_v = {$voltage_run}.loop_v
let loop = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)

let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugb when loop_db=0
meas ac phase find loop_deg at=ugb
let ugb_mhz = ugb/1e6
let pm_deg = 180 + phase
print ugb_mhz pm_deg

* loop response for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_db loop_deg
.endc
