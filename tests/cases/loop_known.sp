known loop for the loop-gain probe
* inverting gain of 1000 with poles at 10 kHz and 30 MHz, 10 kohm out of OUT and 1 pF on INN
E1 X 0 0 INN 1000
R1 X Y 1k
C1 Y 0 15.91549431n
E2 YB 0 Y 0 1
R2 YB Z 1k
C2 Z 0 5.305164770p
E3 W 0 Z 0 1
RA W OUT 10k
CB INN 0 1p
VPROBE INN OUT 0 ac 1
IPROBE 0 OUT 0 ac 0
