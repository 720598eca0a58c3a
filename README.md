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

Figures of the schematic (junction areas and estimated wire loads, no layout yet), from
`signoff run signoff/romsi.toml` on this tree. The worst corner is the worst of tt (1.8 V, 27 C),
slow (ss, 1.7 V, 0 C, high res and cap) and fast (ff, 1.9 V, 70 C, low res and cap).

RESULTS_TABLE

Rows that are not met, and parts that are not built yet, are listed with their reasons in
`signoff/pending`, which CI prints. Block figures that hold no locked row are recorded in
`doc/clkgen.rst` and in the design notes in `doc/failures/`.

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
