* sleep-entry order, for the entries that start after each time in entry_starts
* The amplifier is off once AMP_EN and AMP_EN_FULL are below 10% of the supply and AMP_EN_B
* is above 90%. A failed measure keeps its old value, so every crossing is first set to -1,
* and the figures are printed only if every control crossed after its entry's start and
* before the next entry's start.
.control
let low = 0.1*v(vdda)[0]
let high = 0.9*v(vdda)[0]
let entries = 0
foreach start $entry_starts
  let entries = entries + 1
end
let hold_gaps = vector(entries)
let bias_gaps = vector(entries)
let k = 0
let crossed = 1
let last = 0
foreach start $entry_starts
  let t0 = $start
  let amp_off = -1
  let full_off = -1
  let header_off = -1
  let hold_start = -1
  let hold_end = -1
  let bias_start = -1
  meas tran amp_off when v(amp_en)=$&low fall=1 td=$start
  meas tran full_off when v(amp_en_full)=$&low fall=1 td=$start
  meas tran header_off when v(amp_en_b)=$&high rise=1 td=$start
  meas tran hold_start when v(xdut.hold_on)=$&high fall=1 td=$start
  meas tran hold_end when v(xdut.hold_on)=$&low fall=1 td=$start
  meas tran bias_start when v(bias_en_b)=$&low rise=1 td=$start
  let first = amp_off
  if full_off < first
    let first = full_off
  end
  if header_off < first
    let first = header_off
  end
  if hold_end < first
    let first = hold_end
  end
  if bias_start < first
    let first = bias_start
  end
  if first < t0
    let crossed = 0
  end
  if last > t0
    let crossed = 0
  end
  let last = amp_off
  if full_off > last
    let last = full_off
  end
  if header_off > last
    let last = header_off
  end
  if hold_end > last
    let last = hold_end
  end
  if bias_start > last
    let last = bias_start
  end
  let amp_end = amp_off
  if full_off > amp_end
    let amp_end = full_off
  end
  if header_off > amp_end
    let amp_end = header_off
  end
  let hold_gaps[k] = hold_start - amp_end
  let bias_gaps[k] = bias_start - hold_end
  let k = k + 1
end
if crossed
  let entry_hold_ns = vecmin(hold_gaps)*1e9
  let entry_bias_ns = vecmin(bias_gaps)*1e9
  let entry_gap_ns = entry_hold_ns
  if entry_bias_ns < entry_gap_ns
    let entry_gap_ns = entry_bias_ns
  end
  print entry_hold_ns entry_bias_ns entry_gap_ns
else
  echo "entry order: a control did not cross its level within its entry"
end
.endc
