# LUMBA

LUMBA is a duty-cycled unity-gain input buffer for the SAR ADC of a SKY130 microcontroller, delivered as a hard macro. The ADC powers it only around each conversion. After PD falls the output settles to within 1 mV of its input in under 1 us, and asleep it draws well under 100 nA from VDDA. It drives the ADC's 2 pF sampling capacitor behind a 200 ohm switch, from a 1 kohm source.

The analog blocks are hand-written ngspice subcircuits on the SKY130 1.8 V devices. A two-stage Miller OTA with an nfet_01v8_lvt input pair is biased from a beta-multiplier reference. A hold network keeps the compensation capacitor and the tail and sink gate line at their operating charge through sleep, so a wake-up only charges the small reference nodes and the load. A SystemVerilog sequencer, clocked at 32 MHz, orders the wake-up and raises READY.

```
  VDDA
   +------------+  VBP  +------------+ VBN_M +-------------+ VBN_S +------------------+
   | lumba_iref |------>| lumba_bias |------>| lumba_hold  |------>| lumba_ota        |--+--> VOUT
   | beta mult. |       | footed M8  |       | hold switch |       | M1..M7, headers, |  |
   | start-up   |       |            |       | drivers     |       | footers, Rz, Cc  |  |
   +------------+       +------------+       +-------------+       +------------------+  |
         ^ BIAS_EN            ^ BIAS_EN        ^  ^  ^  ^             ^ AMP_EN      INN <-+
         +--------------------+----------------+  |  |  +-------------+         INP <-- VIN
                                                  |  +-- PD
   +------------------------+  bias_en release    |
   | lumba_seq (SV)         |-- precharge --------+
   +------------------------+  PD, CLK, RST_N in, READY out
```

## Results

Every figure below is from the schematic netlists with junction areas and estimated wire loads, from `signoff run signoff/lumba.toml` (its spec table in build/signoff/lumba/spec/table.md). Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, R and C high) and ff_hot (ff, 1.98 V, 85 C, R and C low). No layout is drawn yet.

| row | limit | worst | where | source |
|---|---|---|---|---|
| DC open-loop gain, vcm 0.75 to 1.2 V | at least 66 dB | 68.3 dB | ss_cold, vcm 1.2 V | schematic, dcgain bench |
| unity-gain bandwidth | at least 10 MHz | 13.7 MHz | ss_cold, vcm 0.75 V | schematic, loop bench |
| phase margin | at least 55 deg | 61.0 deg | ff_hot, vcm 1.2 V | schematic, loop bench |
| wake-up to 1 mV after 100 us of sleep | at most 2 us | 0.74 us | ss_cold | schematic, wake bench |
| READY after PD release | at most 2.5 us | 1.57 us | every corner | schematic, wake bench |
| READY less settling | at least 0 | 0.84 us | ss_cold | schematic, wake bench |
| reference start-up to 1% | at most 1 us | 0.20 us | ss_cold | schematic, startup bench |
| reference after a 100 us supply ramp | 0.99 to 1.01 | 1.000 | every corner | schematic, startup bench |
| sleep current | at most 100 nA | 0.72 nA | ff_hot | schematic, supply bench |
| active current | at most 160 uA | 64.0 uA | tt | schematic, supply bench |
| offset sigma, 30 mismatch samples | at most 3 mV | 1.48 mV | tt | schematic, offset bench |
| wake-up, stretch | at most 1 us | 0.74 us | ss_cold | schematic, wake bench |
| input noise at 100 kHz, stretch | at most 40 nV/rtHz | 24.4 nV/rtHz | ff_hot | schematic, noise bench (.noise estimate) |
| READY less settling, cold wake after reset | at least 0 | 2.81 us | ss_cold | schematic, wake bench |

The real-number model, the sequencer's own bench and flow, the layout and the datasheet are not built yet. signoff/pending lists them with every row that they leave open.

## Use

Two commands do all of the set-up and work from a fresh clone:

    make          # builds the sequencer for d_cosim and runs the whole-circuit wake-up at tt
    make test     # the project's own tests, then signoff run on each configuration in signoff/

`make op` writes the operating-point table (doc/op_table.rst) from runs at tt and ss_cold. `make unit` runs only the measurement and script tests.

## Tools

The project needs ngspice (with d_cosim and vlnggen), Verilator, Icarus Verilog, Yosys with read_slang, Python 3 with NumPy, and `signoff`, the sign-off command installed on the machine. `signoff run` judges every row of the specification at each corner and ends in one verdict line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending.

## Documents

| document | contents |
|---|---|
| doc/design_review.rst | the review findings, with the failing case, severity, fix and covering run of each |
| doc/design_notes.rst | design failures met on the way, with cause and fix |
| doc/sizing.rst | ACM parameters of the signal-path devices |
| doc/op_table.rst | operating points at tt and ss_cold (generated) |
