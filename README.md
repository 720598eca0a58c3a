# ROMSI

ROMSI is a switched-capacitor capacitance-to-voltage macro for an always-on SKY130 sensor hub. It reads
a proximity, touch or humidity electrode once per clock cycle and gives

    Vout = Vref + (Cref - Csen) * 0.9 V / Cf        Vref = 0.9 V, output span 0.6 to 1.2 V

A charge-sensitive amplifier integrates the charge that a 0.9 V excitation step drives through the
sensor, less the charge that the same step drives through a programmable reference bank, onto a
programmable feedback bank. Correlated double sampling stores the OTA offset and flicker noise on
Ccds in the reset phase. Bottom-plate sampling opens the switch between the sensor pin and Vref on an
early phase, clk1a, before any other phase-1 switch. A Miller buffer drives the 2 pF pin load, and a
SystemVerilog sequencer wakes the macro from power-down and flags the first valid sample. Every analog
block is built of SKY130 transistors, MIM capacitors and poly resistors.

```
            padtop                        padbot (node N)
 vexc --[Sx]--+---- Csen (sensor) ---------+--[Sbp, clk1a]-- vref
 avss --[Sx]--+                            |
                Cref bank, 8 bit ----------+                          +-----------------+
                                           |                   mode --| romsi_sequencer |
                Cf bank, 5 bit + 1 --------+                          |  (SystemVerilog)|
                                           |                          +--+------+-----+-+
 vres --[clk1]--+                          |                        bias_en  run  valid
 vref --[clk2]--+-- Cres 3 pF --[mode]-----+
                                           |       +--[Sfb, clk1]--+
                                           +- Ccds -+- (-) OTA ----+- out
                                                     vref - (+)    |
                                                           buffer -+-- vout (2 pF)
 clk -- romsi_clkgen -- clk1 clk1a clk2          romsi_bias -- OTA and buffer currents
```

## Results

Figures from one `.ci/run` of commit 0e5edc8 on a clean clone with an empty HOME, which ran the nine
configurations of `signoff/` and finished in 842 s (5367 CPU seconds of user time, 89 CPU minutes).
All seven analog blocks are drawn and assembled into the macro romsi_analog. Every bench of the
models configuration that holds a block simulates that block's extraction (capacitance only), with
the wiring between the blocks that the macro's extraction measures ("extracted" below), and the
macro's own configuration simulates the whole extracted macro ("macro"). The worst figure is taken
over tt (1.8 V, 27 C), slow (ss, 1.7 V, 0 C, high res and cap) and fast (ff, 1.9 V, 70 C, low res
and cap), except where a row names one corner.

| row | worst figure | where | limit | status | from |
|---|---|---|---|---|---|
| inl | 0.0076 % of span | fast | at most 0.25 | met | extracted, `transfer` |
| inl (romsi_analog configuration) | 0.0079 % of span | fast | at most 0.25 | met | macro, `transfer` |
| function_typical, function_gain (own rows, romsi_analog configuration) | 11.64 fF at tt, 13.10 % at fast | | at most 26, within +/-20 | met | macro, `transfer`; the figures that run printed, held as rows since |
| inl (romsi_core configuration) | 0.0116 % of span | fast | at most 0.25 | met | extracted core, other blocks as schematics, `transfer` |
| parasitic_shift | 0.144 % of span | fast | at most 0.2 | met | extracted, `parasitics` |
| offset | 2.73 mV (mean + 3 sigma, 20 samples) | tt | within +/-6 | met | extracted, `offset` |
| noise | 1.20 fF rms (estimate from .noise) | fast | at most 2 | met | extracted, `noise` |
| wake_error | 0.0033 % of span | fast | at most 0.1 | met | extracted, `wake` |
| wake_clock | edge 7 (hold-off code 3) | all | at most 8 | met | extracted, `wake` |
| powerdown_current | 6.73 nA | fast | at most 200 | met | extracted, `powerdown` |
| powerdown_dvdd (own row) | 2.98 nA | fast | at most 200 | met | extracted, `powerdown` |
| active_power | 18.79 uW | tt | at most 22 | met | extracted, `power` |
| function_typical | 11.6 fF | tt | at most 26 | met | extracted, `transfer` |
| function_gain | 13.10 % | fast | within +/-20 | met | extracted, `transfer` |
| ota_stability | 85.0 deg | slow | at least 60 | met | extracted, `ota_loop` |
| buffer_stability | 81.6 deg | slow | at least 60 | met | extracted buffer, `buffer_loop` |
| buffer_stability (romsi_buffer configuration) | 81.6 deg | slow | at least 60 | met | extracted buffer, `buffer_loop` |
| buffer_input (own row, romsi_buffer configuration) | 0.708 pF | tt | at most 0.8 | met | extracted buffer, `buffer_input` |
| bias_startup (also romsi_bias configuration) | 12.1 us | slow | at most 100 | met | extracted bias, `startup` |
| clkgen_gap12, clkgen_gap21 (own rows, romsi_clkgen configuration) | 161.5 and 156.6 ns | slow | 50 to 200 | met | extracted clock generator, `clkgen` |
| cref_unit, cref_weights (own rows, romsi_cref_bank configuration) | -0.042 % at tt, 0.077 % at fast | | within +/-0.5, at most 0.5 | met | extracted Cref bank, `cref_bank` |
| cf_unit, cf_weights (own rows, romsi_cf_bank configuration) | -0.022 % at tt, 0.110 % at fast | | within +/-0.5, at most 0.5 | met | extracted Cf bank, `romsi_cf_bank` |
| cres_value (own row, romsi_cres configuration) | -0.025 % (2999.2 fF) | tt | within +/-0.5 | met | extracted Cres, `romsi_cres` |
| code_change (own row) | 0.0015 % of span | slow | at most 0.1 | met | extracted, `code_change` |
| resistive_inl (own row) | 0.0101 % of span | slow | at most 0.25 | met | extracted, `resistive` |
| resistive_gain (own row) | -0.61 % | slow | within +/-20 | met | extracted, `resistive` |
| resistive_ends (own row) | 0.47 % of span | fast | at most 25 | met | extracted, `resistive` |
| resistive_recovery (own row) | 0.42 % of the 80 kOhm range | tt | at most 1 | met | extracted, `resistive` |
| mode_change (own row) | 0.0017 % of span | tt | at most 0.1 | met | extracted, `mode_change` |
| span_over_noise (stretch) | 71.90 dB (estimate from .noise) | fast | at least 70 | met, gates nothing | extracted, `noise` |
| model_agreement | 0.300 mV | slow | at most 2 | met | model against extracted, `model` (tt and slow) |
| model_resistive_agreement (own row) | 0.289 mV | slow | at most 2 | met | model against extracted, `model` (tt and slow) |
| model_overload_agreement (own row) | 1.231 mV | slow | at most 5 | met | model against extracted, `model` (tt and slow) |
| logic_failures | 0 failures | Icarus | at most 0 | met | model with the sequencer RTL, `logic` |
| logic_checks | 91 checks | Icarus | at least 10 | met | model with the sequencer RTL, `logic` |
| logic_reset_unknowns | 0 outputs | Icarus | at most 0 | met | model and sequencer RTL, `logic` |
| flow_violations | 0 | routed | at most 0 | met | stock flow on sky130hd, `flow` |
| flow_setup_slack | 12.59 ns at 20 ns | slow Liberty, 5% derate | at least 0 | met | routed sequencer, `flow` |
| flow_hold_slack | 0.26 ns | fast Liberty, 5% derate | at least 0 | met | routed sequencer, `flow` |

Every configuration ends SIGNOFF PASS. Each drawn block and the macro have zero errors in Magic's
full rules and in the kit's KLayout deck and match their schematics in LVS in their own
configurations:

| configuration | time in that run | drawn block | area | LVS match | MOS in the extraction | extracted wiring |
|---|---|---|---|---|---|---|
| `signoff/romsi.toml` (models) | 706 s | none of its own | | | | |
| `signoff/romsi_analog.toml` | 377 s | romsi_analog, the macro | 484362 um2 | 813 devices, 27 ports | 546 | 12821 fF |
| `signoff/romsi_core.toml` | 267 s | romsi_core | 63491 um2 | 77 devices, 17 ports | 95 | 1845 fF |
| `signoff/romsi_clkgen.toml` | 249 s | romsi_clkgen | 23244 um2 | 70 devices, 14 ports | 70 | 901 fF |
| `signoff/romsi_buffer.toml` | 50 s | romsi_buffer | 61959 um2 | 53 devices, 6 ports | 71 | 3739 fF |
| `signoff/romsi_bias.toml` | 11 s | romsi_bias | 11302 um2 | 40 devices, 5 ports | 36 | 373 fF |
| `signoff/romsi_cf_bank.toml` | 24 s | romsi_cf_bank | 46253 um2 | 141 devices, 16 ports | 109 | 1861 fF |
| `signoff/romsi_cref_bank.toml` | 10 s | romsi_cref_bank | 25394 um2 | 399 devices, 19 ports | 144 | 2286 fF |
| `signoff/romsi_cres.toml` | 16 s | romsi_cres | 20289 um2 | 33 devices, 12 ports | 21 | 432 fF |

The macro also passes the LEF check (27 pins, no metal outside a pin or obstruction, 605.21 by
800.32 um). `make check` ran the configurations four at a time, the longest first, so the whole
check lasted about as long as the models configuration. Five planted faults are caught, each in the
configuration that holds the shortest bench with a row that it moves: a broken fold in the drawn
core by LVS, the buffer's bypassed nulling resistor, planted in its layout script and schematic
alike, by `buffer_stability` (40.05 deg at slow), bit 3 of the Cf bank given 7 units in the one unit
table by `cf_weights` (10.43 % at fast), the Cres bottom-plate phases swapped in its generator and
layout script by `cres_phase2` (3385 fF at slow), and a hold-off count one edge short by
`logic_failures` (12 failures). Each fault that patches a drawn leaf draws the macro again as well.
`doc/run_time.rst` gives each bench's time a corner in that run against its budget.

At tt the eight-point sweep gives Vout from 0.610 to 1.192 V with an INL of 0.0061% of span, and
0.0069% on the whole extracted macro. The
spans at slow (0.711 to 1.226 V) and fast (0.494 to 1.155 V) follow the MIM model's corners, as
`function_gain` shows. In resistive mode, with a 2 pF electrode and its shunt left on the pads, the
Rsen sweep from 50 to 130 kOhm at Iref = 10 uA gives Vout from 0.602 to 1.200 V at every corner.
The drawn blocks are described, with their plots, in `doc/core_layout.rst`, `doc/buffer_layout.rst`,
`doc/bias_layout.rst`, `doc/clkgen_layout.rst`, `doc/romsi_cref_bank_layout.rst` and
`doc/romsi_cf_bank_layout.rst`, the macro in `doc/macro_layout.rst`, and the buffer's input
capacitance in `doc/buffer_input.rst`.

`signoff/pending`, which CI prints, lists what is not built or not met yet, and is empty: every
row, cell and fault of the specification is built. Block figures that hold no locked row are
recorded in `doc/clkgen.rst`, `doc/ota_gain.rst`, `doc/buffer_noise.rst` and
`doc/buffer_input.rst`, the 1 kHz resistive sweep up to 1.3 MOhm in `doc/resistive_sweep.rst`, runs
at the crossings of the specification's ranges in `doc/crossings.rst`, and each design failure met
so far, with its cause and fix, in `doc/failures/`.

## Tools

The project needs these tools, which are installed on the project's machines and not fetched by it:
ngspice 45 with XSPICE and the Icarus `ivlng` co-simulation library, Icarus Verilog 13, the SKY130A
PDK under `$PDK_ROOT`, OpenROAD with Yosys and the OpenROAD flow scripts under `$FLOW_HOME` (for the
sequencer's flow on sky130hd), Magic (which writes the macro's LEF), xschem 3.4.7 (which netlists
the symbol's test schematic), and `signoff`, the project's sign-off command. `signoff run` simulates
every bench at every corner and holds each figure to the specification. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list.

Debian's `make`, `patch`, `python3`, `python3-numpy`, `python3-pytest` and `python3-venv` are installed by
`.ci/run`. The Makefile owns the Python environment. Its first Python step makes build/venv on
Debian's python3, with the system's numpy and pytest, and installs gdstk 1.0.2 from PyPI into it.
Every Python step of the Makefile runs in that environment, which leads PATH, so the benches that
signoff starts from `make` use it too. `make plots` adds matplotlib 3.10.8 to it.

## Getting started

Convert the eight-point Csen sweep at tt and print Vout with the recovered Csen. This works in a
fresh clone with nothing run before it, because it builds the Python environment, the banks, the
sequencer and the block layouts first:

    make sweep

Run the unit tests and the whole sign-off, as CI does:

    make check

Draw the core, buffer, bias, clock generator, both banks and Cres into build/layout/NAME.gds, then
the analog macro romsi_analog, which places and joins them, and its LEF (CI does this before every
run):

    make layout

## Macro views

The analog blocks come as one hard macro, romsi_analog, 605.21 by 800.32 um with 27 pins on its
edges. The datasheet gives its pin map.

| view | built by | lands in |
|---|---|---|
| GDS | `make layout` (`layout/romsi_analog.py`) | `build/layout/romsi_analog.gds` |
| LEF | `make layout` (Magic's `lef write`, `layout/romsi_analog_lef.tcl`) | `build/lef/romsi_analog.lef` |
| SPICE netlist | committed; `make banks` writes the bank and Cres netlists that it places | `cells/romsi_analog.spice` and `cells/` |
| xschem symbol | committed; `make test` netlists its test schematic | `xschem/romsi_analog.sym` |
| real-number model | committed; `make model` runs it | `model/romsi.sv` |
| sequencer RTL | committed; `make flow` routes it | `rtl/romsi_sequencer.sv` |

The GDS and LEF are built and not committed. `make wire-loads` extracts the macro and its blocks
and writes the wiring between blocks, which the benches of the leaf blocks add, into
`benches/romsi_wire_loads.spice`.

Print Vout and the recovered Csen of the real-number model for your own codes and sensor:

    make model CSEN=1.5p CREF=80 CF=15

or, in resistive mode, for your own vres values:

    make model MODE=1 VRES="0.5 1.3" CREF=0 CF=15

The model prints nine Csen points in 0.08 s. The transistor sweep of eight points at tt
(`signoff sim signoff/romsi.toml transfer --corner tt -j 1`) took 101 CPU seconds here with every
block drawn and extracted and the wiring between them added, and the same sweep on the whole
extracted macro (`signoff sim signoff/romsi_analog.toml transfer --corner tt -j 1`) 142 CPU
seconds. A sample outside the linear span is printed as clipped, with no
recovered value.

Route the sequencer in the stock flow and print its DRC count and its setup and hold slack:

    make flow

`make clkgen` and `make ota-gain` run block benches at the three corners, `make buffer-noise` and
`make buffer-input` record the buffer's noise and input capacitance in `doc/`, `make resistive-sweep`
runs the 1 kHz resistive sweep at the three corners (about 15 CPU minutes each), `make plots` draws the
datasheet's plots from their own runs, and `make gmid` rebuilds the gm/ID tables in `tools/gmid/`
from ngspice sweeps. The datasheet is `doc/datasheet.rst`.

## Pins

| pin | domain | direction | function |
|---|---|---|---|
| avdd, avss | analog supply, 1.7 to 1.9 V | supply | bias, OTA, buffer, switch wells |
| dvdd, dvss | digital supply, equal to avdd | supply | clock generator, bank switch drivers, sequencer |
| vref | 0.9 V | input | OTA reference and Cf reset level |
| vexc | 0.9 V | input | excitation and Cref levels, kept apart from vref |
| clk | dvdd | input | 15 kHz, high in phase 1 (reset), low in phase 2 (amplify) |
| rst_n | dvdd | input | asynchronous reset of the sequencer, active low |
| en | dvdd | input | synchronous to clk, high to convert, low for power-down |
| mode | dvdd | input | high for the resistive-sensor mode, an input of the sequencer, taken when the bias wakes and held until power-down |
| mode_held | dvdd | output | the sequencer's held copy of mode, which alone drives the analog macro's mode pin |
| holdoff[1:0] | dvdd | input | hold-off of holdoff + 2 cycles after the bias is enabled |
| cref7 to cref0 | dvdd | input | Cref = code x 25 fF, code 80 is 2.000 pF |
| cf4 to cf0 | dvdd | input | Cf = (code + 1) x 250 fF, code 15 is 4.000 pF |
| padtop | analog | output | excitation side of the sensor |
| padbot | analog | input | sensing side of the sensor, node N |
| vres | analog | input | resistive sensor, driven by your reference current, 0.5 to 1.3 V |
| vout | analog | output | result, valid at the rising clock edge that ends phase 2 |
| valid | dvdd | output | high from the first valid sample until en falls |

The first valid sample is taken at rising edge holdoff + 4 after the edge that samples en high, so
the default code 2 flags edge 6. Drive the analog macro's mode pin from mode_held and never from a
register of your own: mode_held changes only at the edge that wakes the bias and at power-down,
before any sample is flagged, while a mode raised in phase 1 of a conversion kicks vres and spoils
the sample with valid still high.

## Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and romsi_analog, which joins them |
| rtl/ | romsi_sequencer.sv |
| model/ | romsi.sv, the real-number model, with its parameter extraction and the model bench |
| flow/ | the sequencer's configuration, constraints and run script for the stock OpenROAD flow |
| benches/ | ngspice decks, the testbench fixture, the sequencer co-simulation harness, the Icarus benches of the sequencer and `measure.py` |
| layout/ | `devices.py`, the device and wiring helpers, one gdstk script a drawn block (`romsi_core.py`, `romsi_buffer.py`, `romsi_bias.py`, `romsi_clkgen.py`, `romsi_cref_bank.py`, `romsi_cf_bank.py`, `romsi_cres.py`), `romsi_analog.py`, which places and joins them into the macro, the Magic script that writes the macro's LEF, and `plot_blocks.py`, which renders them |
| xschem/ | the macro's symbol and the schematic that its test netlists |
| tools/ | the gm/ID table builder, the bank netlist writer, the MIM unit table that it and the bank scripts read, the wire-load writer and the datasheet plot script |
| signoff/ | the nine configurations, the locked limits copies and the pending list |
| tests/ | unit tests of the measurement scripts, the wire-load writer and the macro symbol, their inputs in `cases/`, and the planted faults in `faults/` |
| doc/ | datasheet and its plots, design review, crossing runs, block figures, the layout plot and design failure notes |
