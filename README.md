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
                                           |                          | romsi_sequencer |
                Cf bank, 5 bit + 1 --------+                          |  (SystemVerilog)|
                                           |       +--[Sfb, clk1]--+  +--+------+-----+-+
                                           +- Ccds -+- (-) OTA ----+- out  bias_en run valid
                                                     vref - (+)    |
                                                           buffer -+-- vout (2 pF)
 clk -- romsi_clkgen -- clk1 clk1a clk2          romsi_bias -- OTA and buffer currents
```

## Results

Figures of the schematic (junction areas and estimated wire loads, no layout yet), from one
`signoff run signoff/romsi.toml` of this tree through `.ci/run` on a clean clone. The worst figure is
taken over tt (1.8 V, 27 C), slow (ss, 1.7 V, 0 C, high res and cap) and fast (ff, 1.9 V, 70 C, low
res and cap), except where a row names one corner.

| row | worst figure | where | limit | status | from |
|---|---|---|---|---|---|
| inl | 0.0080 % of span | slow | at most 0.25 | met | schematic, `transfer` |
| parasitic_shift | 0.125 % of span | slow | at most 0.2 | met | schematic, `parasitics` |
| offset | 2.97 mV (mean + 3 sigma, 20 samples) | tt | within +/-6 | met | schematic, `offset` |
| noise | 1.64 fF rms (estimate from .noise) | fast | at most 2 | met | schematic, `noise` |
| wake_error | 0.0033 % of span | fast | at most 0.1 | met | schematic, `wake` |
| wake_clock | edge 7 (hold-off code 3) | all | at most 8 | met | schematic, `wake` |
| powerdown_current | 0.96 nA | fast | at most 200 | met | schematic, `powerdown` |
| active_power | 13.06 uW | tt | at most 22 | met | schematic, `power` |
| function_typical | 9.79 fF | tt | at most 26 | met | schematic, `transfer` |
| function_gain | 13.96 % | fast | within +/-20 | met | schematic, `transfer` |
| ota_stability | 85.1 deg | slow | at least 60 | met | schematic, `ota_loop` |
| buffer_stability | 70.7 deg | fast | at least 60 | met | schematic, `buffer_loop` |
| bias_startup | 10.7 us | slow | at most 100 | met | schematic, `startup` |
| span_over_noise (stretch) | 66.5 dB (estimate from .noise) | fast | at least 70 | missed, gates nothing | schematic, `noise` |
| model_agreement | none | | at most 2 mV | not built | |
| logic_failures, logic_checks, logic_reset_unknowns | none | | 0, at least 10, 0 | not built | |
| flow_violations, flow_setup_slack, flow_hold_slack | none | | 0, at least 0, at least 0 | not built | |

At tt the eight-point sweep gives Vout from 0.610 to 1.193 V with an INL of 0.0044% of span. The
spans at slow (0.714 to 1.228 V) and fast (0.488 to 1.154 V) follow the MIM model's corners, as
`function_gain` shows.

Rows that are not met, and parts that are not built yet, are listed with their reasons in
`signoff/pending`, which CI prints. Block figures that hold no locked row are recorded in
`doc/clkgen.rst` and `doc/ota_gain.rst`, runs at the crossings of the specification's ranges in
`doc/crossings.rst`, and each design failure met so far, with its cause and fix, in `doc/failures/`.

## Tools

The project needs these tools, which are installed on the project's machines and not fetched by it:
ngspice 45 with XSPICE and the Icarus `ivlng` co-simulation library, Icarus Verilog 13, the SKY130A
PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run` simulates every bench
at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Debian's `make`, `python3`, `python3-numpy` and `python3-pytest` are installed by `.ci/run`.

## Getting started

Convert the eight-point Csen sweep at tt and print Vout with the recovered Csen:

    make sweep

Run the unit tests and the whole sign-off, as CI does:

    make check

`make clkgen` and `make ota-gain` run block benches at the three corners, and `make gmid` rebuilds the
gm/ID tables in `tools/gmid/` from ngspice sweeps.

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
| holdoff[1:0] | dvdd | input | hold-off of holdoff + 2 cycles after the bias is enabled |
| cref[7:0] | dvdd | input | Cref = code x 25 fF, code 80 is 2.000 pF |
| cf[4:0] | dvdd | input | Cf = (code + 1) x 250 fF, code 15 is 4.000 pF |
| padtop | analog | output | excitation side of the sensor |
| padbot | analog | input | sensing side of the sensor, node N |
| vout | analog | output | result, valid at the rising clock edge that ends phase 2 |
| valid | dvdd | output | high from the first valid sample until en falls |

The first valid sample is taken at rising edge holdoff + 4 after the edge that samples en high, so
the default code 2 flags edge 6.

## Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and romsi_analog, which joins them |
| rtl/ | romsi_sequencer.sv |
| benches/ | ngspice decks, the testbench fixture, the sequencer co-simulation harness and `measure.py` |
| tools/ | the gm/ID table builder and the bank netlist writer |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | unit tests of the measurement script |
| doc/ | design review, clock generator figures and design notes |
