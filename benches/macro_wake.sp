lumba_macro wake-up after 100 us of sleep, full speed
.param tclk=31.25n
.param vhold=0.75 vwake=1.2

* supplies
VDD VDDA 0 {vdd}
VDDD VDDD 0 {vddd}

* 32 MHz clock with real edges, stopped from just after the pd rise at 3.5 us to just after the pd fall at 103.5 us
VCLK1 CLK_A 0 pulse(0 {vddd} 10n 100p 100p {tclk/2-100p} {tclk} 113)
VCLK2 CLK_S CLK_A pulse(0 {vddd} 103.52u 100p 100p {tclk/2-100p} {tclk})
RCLK CLK_S CLK 100
CCLK CLK 0 2f

* reset at power-up, power-down, full speed
* The buffer is awake for 3 us before the sleep, where the whole-circuit wake bench has 10 us.
* Both gave the same settle_us and ready_us at every corner to 0.1 ns, and the clocked time costs most.
VRST RST_S 0 pwl(0 0 200n 0 201n {vddd})
RRST RST_S RST_N 1k
VPD PD_S 0 pwl(0 {vddd} 500n {vddd} 501n 0 3.5u 0 3.501u {vddd} 103.5u {vddd} 103.501u 0)
RPD PD_S PD 1k
VLP LP_S 0 0
RLP LP_S LP 1k
CREADY READY 0 5f

* input held while awake, stepped in sleep
VIN IN_S 0 pwl(0 {vhold} 13u {vhold} 13.01u {vwake})
RIN IN_S VIN 1k
XMACRO VDDA VDDD 0 VIN VOUT PD LP CLK RST_N READY lumba_macro

* adc sampling load, reset to 0 V by its switch in sleep
RL VOUT OL 200
CL OL 0 2p
VRES RES_S 0 pwl(0 0 23u 0 23.001u {vdd} 103u {vdd} 103.001u 0)
RRES RES_S RES 1k
XRES OL RES 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

.control
set num_threads=1
save v(vout) v(pd) v(ready)
* the same main-wake window as the whole-circuit wake bench, 3.5 us from the PD fall
* The 20 ns cap binds only in sleep, since the clock's edges keep the step far shorter while awake.
* With 10 us awake, a 2 ns cap gave the same settle_us and ready_us at tt to 0.1 ns in 80,000 time
* points against 32,000.
tran 0.1n 107u 0 20n
set wr_singlescale
set wr_vecnames
wrdata macro_wake.txt v(vout) v(pd) v(ready)
.endc
.end
