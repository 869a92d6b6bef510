# LUMBA

LUMBA is a duty-cycled unity-gain input buffer for the SAR ADC of a SKY130 microcontroller, delivered as a hard macro. The ADC powers it only around each conversion. After PD falls the output settles to within 1 mV of its input in under 1 us, and asleep it draws well under 100 nA from VDDA and VDDD together. It drives the ADC's 2 pF sampling capacitor behind a 200 ohm switch, from a 1 kohm source.

The analog blocks are hand-written ngspice subcircuits on the SKY130 1.8 V devices. A two-stage Miller OTA with an nfet_01v8_lvt input pair is biased from a beta-multiplier reference. A hold network keeps the compensation capacitor and the tail and sink gate line at their operating charge through sleep, and cuts the OTA's output from the VOUT pin, so a wake-up only charges the small reference nodes and the load. A SystemVerilog sequencer on VDDD, clocked at 32 MHz, orders every wake-up with one schedule and raises READY. It keeps no state through sleep and needs no clock there.

```
  VDDA
   +------------+  VBP  +------------+ VBN_M +--------------+ VBN_S +------------------+ OUT  +--------+
   | lumba_iref |------>| lumba_bias |------>| lumba_hold   |------>| lumba_ota        |----->| output |--> VOUT
   | beta mult. |       | M8, drain  |       | hold switch, |       | M1..M7, headers, |  |   | switch |
   | start-up   |       | switch     |       | drivers      |       | drain switches,  |  |   | (hold) |
   +------------+       +------------+       +--------------+       | Rz, Cc           |  |   +--------+
         ^ BIAS_EN            ^ BIAS_EN        ^   ^   ^   ^        +------------------+  |
         +--------------------+----------------+   |   |   |          ^ AMP_EN     INN <--+
                                                   |   |   +-- PD     INP <-- VIN
   +--------------------------+ bias_en, connect,  |   |
   | lumba_seq (SV), on VDDD  |-- release ---------+---+
   +--------------------------+ PD, CLK, RST_N in, READY out
```

## Pins

| pin | direction | function |
|---|---|---|
| VDDA | supply | analog supply, 1.62 to 1.98 V |
| VDDD | supply | the sequencer's supply, the chip's 1.8 V digital rail |
| VSSA | supply | ground of both |
| VIN | input | buffer input, 0.75 to 1.2 V |
| VOUT | output | buffer output, into the ADC's 200 ohm switch and 2 pF |
| PD | input | power-down, high asleep |
| CLK | input | 32 MHz; may run or stop from the PD rise to the PD fall |
| RST_N | input | reset, low active; asserted while awake it takes the macro to sleep |
| READY | output | high once VOUT has settled, cleared by PD or RST_N |

## Results

Every figure below is from `signoff run signoff/lumba.toml`, whose spec table is in build/signoff/lumba/spec/table.md after the run. The OTA core is simulated as its extracted layout (capacitance only), and the reference, bias and hold blocks as schematics with junction areas and estimated wire loads. The supply bench simulates the sequencer's routed netlist from the flow as the kit's hd cell transistors. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, R and C high) and ff_hot (ff, 1.98 V, 85 C, R and C low), with VDDD equal to VDDA.

| row | limit | worst | where | source |
|---|---|---|---|---|
| DC open-loop gain, vcm 0.75 to 1.2 V | at least 66 dB | 71.9 dB | ff_hot, vcm 0.75 V | extracted core, dcgain bench |
| unity-gain bandwidth, vcm 0.75 to 1.2 V | at least 10 MHz | 10.96 MHz | ss_cold, vcm 0.75 V | extracted core, loop bench |
| phase margin, vcm 0.75 to 1.2 V | at least 55 deg | 58.5 deg | ff_hot, vcm 1.2 V | extracted core, loop bench (double injection) |
| unity-gain bandwidth and phase margin at vcm 0.9 V | at least 10 MHz, 55 deg | 11.1 MHz, 60.8 deg | ss_cold, ff_hot | extracted core, loop bench |
| wake-up to 1 mV after 100 us of sleep | at most 2 us | 0.77 us | ss_cold | extracted core, wake bench |
| READY after PD release | at most 2.5 us | 1.55 us | every corner | extracted core, wake bench |
| READY less settling | at least 0 | 0.78 us | ss_cold | extracted core, wake bench |
| READY less settling, wake after power-up reset | at least 0 | 0.69 us | ss_cold | extracted core, wake bench |
| READY less settling, wake after RST_N while awake | at least 0 | 0.75 us | ss_cold | extracted core, wake bench |
| wake-up from a sleep entered at 1.2 V, to 0.75 V | at most 2 us | 0.80 us | ss_cold | extracted core, wake bench |
| held error of VBN_S at PD release | -600 to +500 mV | -88 mV | ff_hot, from 1.2 V | extracted core, wake bench |
| held error of the load mirror's VGS | -850 to +850 mV | +527 mV | tt | extracted core, wake bench |
| held error across Cc | -500 to +180 mV | -233 mV | ff_hot | extracted core, wake bench |
| sleep-entry order, hold switch after AMP_EN, bias after hold switch | at least 0 | 5.7 ns, 10.3 ns | ff_hot | extracted core, wake bench |
| reference start-up to 1% | at most 1 us | 0.20 us | ss_cold | schematic, startup bench |
| reference start-up, 30 mismatch samples | at most 1 us | 0.19 us | tt | schematic, startup bench |
| reference after a 100 us supply ramp | 0.99 to 1.01 | 1.000 | every corner | schematic, startup bench |
| sleep current, VDDA and VDDD, CLK running | at most 100 nA | 11.6 nA (VDDA 0.9, VDDD 10.7) | ff_hot | extracted core and routed sequencer, supply bench |
| active current, VDDA and VDDD | at most 160 uA | 60.0 uA (VDDA 59.5, VDDD 0.5) | tt | extracted core, supply bench |
| offset sigma, 30 mismatch samples | at most 3 mV | 0.95 mV | tt | extracted core, offset bench |
| wake-up, stretch | at most 1 us | 0.77 us | ss_cold | extracted core, wake bench |
| input noise at 100 kHz, stretch | at most 40 nV/rtHz | 24.4 nV/rtHz | ff_hot | extracted core, noise bench (.noise estimate) |
| model wake-up against the transistors | at most 15% | 0.9% | tt | model against the whole circuit, model bench |
| sequencer bench failures around the model | 0 | 0 | | RTL and model in Icarus, logic bench |
| unknown outputs after reset | 0 | 0 | | RTL and model in Icarus, logic bench |
| routing and antenna violations | 0 | 0 | | routed sequencer, flow bench |
| setup and hold slack, slow and fast, 5% derate | at least 0 | 3.75 ns, 0.13 ns | slow, fast | routed sequencer, flow bench |

The OTA core alone is judged by `signoff run signoff/lumba_ota.toml`: zero DRC errors in the kit's KLayout deck and in Magic, an LVS match in Magic and netgen, and a phase margin of at least 55 deg in its own unity-gain bench on the extracted netlist (58.9 deg at ff_hot). Its area is 3121 um2. The specification asks for the offset from a schematic mismatch run: `signoff sim signoff/lumba.toml offset --corner tt --schematic` gives a sigma of 1.28 mV over the same 30 seeds, against 0.95 mV with the extracted core that `signoff run` simulates.

The datasheet, doc/datasheet.rst, gives every row with its least, typical and greatest value, the currents split between VDDA and VDDD, the wake-up sequence and the main curves. Its table and plots are generated by scripts/datasheet.py (`make datasheet`) from the runs above.

The real-number model, model/lumba_amp_model.sv, holds the sequencer's RTL and models the wake-up delay, slew, the fast rise and the line kick at release, a single pole at the loop's crossover and the input offset. Its parameters are given at each corner by the model bench, whose block runs simulate the reference, the hold network and the OTA, and its defaults are the figures at tt.

## Use

Two commands do all of the set-up and work from a fresh clone:

    make          # builds the sequencer for d_cosim and the OTA layout, then runs the whole-circuit wake-up at tt
    make test     # the project's own tests, then signoff run on each configuration in signoff/

Both begin with `make setup`, which installs NumPy and Matplotlib for python3 and KLayout's module for $PYTHON_EXE where they are missing, and stops if a tool, the kit or the flow is not on the machine. .ci/run installs make, patch and g++ from Debian where they are missing, then runs `make test`.

| target | what it does |
|---|---|
| `make setup` | the python packages and the check of the machine's tools, run first by `make` and `make test` |
| `make layout` | draws the OTA core into build/layout/lumba_ota.gds (`make layout-png` redraws doc/lumba_ota_layout.png) |
| `make seq`, `make seq-cells` | the sequencer's d_cosim library and its netlist on the kit's hd cells, in build/seq |
| `make unit` | the measurement and script tests |
| `make op` | the operating-point table (doc/op_table.rst) from runs at tt and ss_cold |
| `make crossings` | each block's bench at the corner crossings, recorded in doc/crossings.rst |
| `make hold-sensitivity` | the wake with charge put on each held node, for the held-error limits |
| `make model` | the model bench at tt: block runs, the model in Icarus and the transistor wake |
| `make logic` | the sequencer's testbench around the model and its reset test, in Icarus |
| `make flow` | the stock ORFS sky130hd flow on the sequencer, into build/flow/orfs, whose routed netlist `make seq-cells` reads |
| `make datasheet` | the datasheet's table and plots from the last `make signoff` |

## Tools

The project needs ngspice (with d_cosim and vlnggen), Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD with the stock OpenROAD-flow-scripts in $FLOW_HOME, KLayout's Python module (in $PYTHON_EXE), Magic and Netgen (run by signoff), Python 3 with NumPy and Matplotlib, the SKY130 kit in $PDK_ROOT, and `signoff`, the sign-off command installed on the machine. `signoff run` judges every row of the specification at each corner and ends in one verdict line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending.

## Documents

| document | contents |
|---|---|
| doc/datasheet.rst | the datasheet, with its generated table (doc/datasheet_table.rst) and plots |
| doc/design_review.rst | the review findings, with the failing case, severity, fix and covering run of each |
| doc/design_notes.rst | design failures met on the way, with cause and fix |
| doc/sizing.rst | ACM parameters of the signal-path devices |
| doc/op_table.rst | operating points at tt and ss_cold (generated) |
| doc/crossings.rst | the one-off run at the corner crossings, misses included |
| doc/lumba_ota_layout.png | the OTA core layout (generated by layout/lumba_ota.py) |
