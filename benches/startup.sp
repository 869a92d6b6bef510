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

* the OTA off, with its master M8 on the line and VBN_S tied to it, so that the
* master sees the gates of the tail and sink as when the hold switch is closed
VCMA CMA 0 0
XOTAA VDDA 0 CMA CMA OUTA VBNA VBNA ENA 0 VDDA 0 lumba_ota
ROUTA OUTA 0 1meg
CLINEA VBNA 0 50f

* copy B, supply ramp over 100 us, enabled throughout
VSUPB VDDB 0 PWL(0 0 100u {vdd})
VIREFB VDDB IB 0
RENB VDDB ENB 1k
RENBB ENBB 0 1k
XIREFB IB 0 VBPB ENB ENBB lumba_iref
XBIASB VDDB 0 VBPB VBNB ENB ENBB lumba_bias
VCMB CMB 0 0
XOTAB VDDB 0 CMB CMB OUTB VBNB VBNB ENB 0 VDDB 0 lumba_ota
ROUTB OUTB 0 1meg
CLINEB VBNB 0 50f

.save i(VIREFA) i(VIREFB) v(ENA)

* the trapezoidal rule rings point to point on the supply current for tens of microseconds after
* the release, about 1% at ff_hot, so gear integration is used
.options method=gear
.tran 1n 110u 0 10n

.control
set num_threads=1
run

let iref_a = i(VIREFA)
let iref_b = i(VIREFB)
let points = length(time)
let index = vector(points)
let last = points - 1

* final values, averaged over the last 5 us
let tail = time gt (time[last] - 5e-6)
let ifinal_a = mean(iref_a * tail) / mean(tail)
let ifinal_b = mean(iref_b * tail) / mean(tail)

* release, first point of BIAS_EN above half of its final level
let en_half = v(ENA)[last] / 2
let below = v(ENA) lt en_half
let after = index * (1 - below) + points * below
let k_release = vecmin(after)

* settling, last point outside the 1% band
let band = abs(iref_a - ifinal_a) / abs(ifinal_a)
let outside = band gt 0.01
let k_band = vecmax(index * outside)

if ifinal_a lt 1e-6
  echo "Error: copy A settles at $&ifinal_a A, the reference did not start"
  quit 1
end
if k_release lt 1 or k_release gt last
  echo "Error: no BIAS_EN release found"
  quit 1
end
if k_band lt k_release or k_band ge last
  echo "Error: reference current did not leave or did not reach its final band after the release"
  quit 1
end

* linear interpolation at both crossings
let v0 = v(ENA)[k_release - 1]
let v1 = v(ENA)[k_release]
let t_release = time[k_release - 1] + (en_half - v0) / (v1 - v0) * (time[k_release] - time[k_release - 1])
let b0 = band[k_band]
let b1 = band[k_band + 1]
let t_band = time[k_band] + (b0 - 0.01) / (b0 - b1) * (time[k_band + 1] - time[k_band])

let settle = (t_band - t_release) * 1e6
let ratio = ifinal_b / ifinal_a
echo "settle_us = $&settle"
echo "ramp_ratio = $&ratio"
.endc

.end
