lumba startup: reference and bias master from power-down and from a supply ramp

* copy A, steady supply, power-down released at 1 us
VSUPA VDDA 0 {vdd}
VIREFA VDDA IA 0
VENA ENA_DRV 0 PWL(0 0 1u 0 1.001u {vdd})
VENBA ENBA_DRV 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
RENA ENA_DRV ENA 1k
RENBA ENBA_DRV ENBA 1k
XIREFA IA 0 VBPA ENA ENBA lumba_iref
XBIASA VDDA 0 VBPA VBNA ENA ENBA lumba_bias

* ota tail and sink gates, and the line to them
XTAILA 0 VBNA 0 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSINKA 0 VBNA 0 0 sky130_fd_pr__nfet_01v8_lvt W=64 L=2 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
CLINEA VBNA 0 50f

* copy B, supply ramp over 100 us, enabled throughout
VSUPB VDDB 0 PWL(0 0 100u {vdd})
VIREFB VDDB IB 0
RENB VDDB ENB 1k
RENBB ENBB 0 1k
XIREFB IB 0 VBPB ENB ENBB lumba_iref
XBIASB VDDB 0 VBPB VBNB ENB ENBB lumba_bias
XTAILB 0 VBNB 0 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSINKB 0 VBNB 0 0 sky130_fd_pr__nfet_01v8_lvt W=64 L=2 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
CLINEB VBNB 0 50f

.save i(VIREFA) i(VIREFB) v(ENA)
.tran 1n 110u 0 10n

.control
set num_threads=1
run

let iref_a = i(VIREFA)
let iref_b = i(VIREFB)
let points = length(iref_a)
let ifinal_a = iref_a[points - 1]
let ifinal_b = iref_b[points - 1]
let en_high = v(ENA)[points - 1]
let en_half = en_high / 2
let band = abs(iref_a - ifinal_a) / abs(ifinal_a)

* sentinels: a measure that fails leaves them in place
let t_release = -1
let t_band = -1
meas tran t_release when v(ENA)=$&en_half rise=1
meas tran t_band when band=0.01 cross=last

if ifinal_a < 1u
  echo "Error: copy A reference current $&ifinal_a A, the reference did not start"
  quit 1
end
if t_release < 0
  echo "Error: no BIAS_EN release found"
  quit 1
end
if t_band < t_release
  echo "Error: reference current never left its final band after the release"
  quit 1
end

let settle = (t_band - t_release) * 1e6
let ratio = ifinal_b / ifinal_a
echo "settle_us = $&settle"
echo "ramp_ratio = $&ratio"
.endc

.end
