ROMSI datasheet
===============

ROMSI is a switched-capacitor capacitance-to-voltage macro for an always-on SKY130 sensor hub. Once
every clock cycle it converts the capacitance of a proximity, touch or humidity electrode into a
voltage:

.. code-block:: text

    Vout = Vref + (Cref - Csen) x Vexc / Cf

    Cref = cref x 25 fF            Cf = (cf + 1) x 250 fF            Vref = Vexc = 0.9 V

A 0.9 V excitation step drives charge through the sensor and, with the opposite sign, through the
Cref bank into a charge-sensitive amplifier, which integrates the difference on the Cf bank.
Correlated double sampling stores the OTA's offset and flicker noise on a capacitor in the reset
phase, and bottom-plate sampling opens the switch from the sensor pin to vref on an early phase,
clk1a, ahead of every other phase-1 switch, so the charge that the switches inject does not depend
on Csen. A Miller buffer drives vout, and a synthesisable sequencer wakes the macro from power-down
and flags the first valid sample. Every analog block is made of SKY130 transistors, MIM capacitors
and poly resistors. At the default codes (Cref 80, Cf 15) a Csen from 0.7 to 3.3 pF gives Vout from
1.2 to 0.6 V.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 18 12 54

   * - Pin
     - Domain
     - Direction
     - Function
   * - avdd, avss
     - 1.7 to 1.9 V
     - supply
     - bias, OTA, buffer and switch wells
   * - dvdd, dvss
     - equal to avdd
     - supply
     - clock generator, bank switch drivers and sequencer
   * - vref
     - 0.9 V
     - input
     - OTA reference and Cf reset level
   * - vexc
     - 0.9 V
     - input
     - excitation and Cref level, kept apart from vref
   * - clk
     - dvdd
     - input
     - 15 kHz, high in phase 1 (reset), low in phase 2 (amplify)
   * - rst_n
     - dvdd
     - input
     - asynchronous reset of the sequencer, active low
   * - en
     - dvdd
     - input
     - synchronous to clk, high to convert, low for power-down
   * - mode
     - dvdd
     - input
     - high for the resistive-sensor mode, an input of the sequencer, taken when the bias wakes
       and held until power-down
   * - mode_held
     - dvdd
     - output
     - the sequencer's held copy of mode, which alone drives the analog macro's mode pin
   * - holdoff[1:0]
     - dvdd
     - input
     - hold-off of holdoff + 2 cycles after the bias is enabled
   * - cref7 to cref0
     - dvdd
     - input
     - Cref code, 25 fF a step
   * - cf4 to cf0
     - dvdd
     - input
     - Cf code, Cf = (code + 1) x 250 fF
   * - padtop
     - analog
     - output
     - excitation side of the sensor
   * - padbot
     - analog
     - input
     - sensing side of the sensor, the amplifier's input node N
   * - vres
     - analog
     - input
     - resistive sensor, driven by your reference current, 0.5 to 1.3 V
   * - vout
     - analog
     - output
     - result, valid at the rising clock edge that ends phase 2, 2 pF load
   * - valid
     - dvdd
     - output
     - high from the first valid sample until en falls

Connect the sensor between padtop and padbot. The pad capacitances Cp1 (padbot to ground, up to
10 pF) and Cp2 (padtop to ground, up to 50 pF) and a sensor shunt conductance Gs of 10 nS are part
of every run below.

The analog macro
----------------

The analog blocks come as one hard macro, romsi_analog, with the sequencer beside it as RTL. Its
views, each built from the repository:

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Command
   * - GDS
     - ``build/layout/romsi_analog.gds``
     - ``make layout``
   * - LEF (Magic's ``lef write``)
     - ``build/lef/romsi_analog.lef``
     - ``make layout``
   * - SPICE netlist
     - ``cells/romsi_analog.spice``
     - committed, with the block netlists in ``cells/``
   * - xschem symbol
     - ``xschem/romsi_analog.sym``
     - committed
   * - real-number model
     - ``model/romsi.sv``
     - committed, ``make model`` runs it
   * - sequencer RTL
     - ``rtl/romsi_sequencer.sv``
     - committed

The macro is 605.21 um wide and 800.32 um high, 484,362 um2, with its outline on the boundary
layer (235/4). It holds 813 devices as netgen matches them, 546 MOS fingers, 425 MIM units and 53
resistor segments in its extraction, and 27 pins. Its extraction adds 12.82 pF of wiring
capacitance in all, 1.38 pF more than the seven blocks' own extractions. The figures come from
``signoff run signoff/romsi_analog.toml`` in the CI run that the README's Results section names.

The 27 pins sit on the edges, met3 pins on the bottom and top edges and met4 pins on the right
edge, as LEF pins on metal. Positions are from the lower left corner of the outline, in um. Pin
names are those of the subcircuit, cref7 to cref0 and cf4 to cf0 with no brackets.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Position
     - Use
     - Function
   * - avdd
     - bottom
     - met3
     - x = 27.00 to 28.50
     - power
     - analog supply
   * - avss
     - bottom
     - met3
     - x = 18.00 to 19.50
     - ground
     - analog ground
   * - dvdd
     - top
     - met3
     - x = 80.48 to 81.48
     - power
     - digital supply of the clock generator and bank drivers
   * - dvss
     - top
     - met3
     - x = 81.98 to 82.98
     - ground
     - digital ground, kept apart from avss in the substrate
   * - vref
     - bottom
     - met3
     - x = 25.00 to 25.50
     - signal, inout
     - 0.9 V reference of the OTA and the Cf reset
   * - vexc
     - bottom
     - met3
     - x = 23.00 to 23.50
     - signal, inout
     - 0.9 V excitation and Cref level, on its own track apart from vref
   * - clk
     - top
     - met3
     - x = 83.73 to 84.23
     - signal, input
     - 15 kHz clock
   * - bias_en
     - right
     - met4
     - y = 345.24 to 345.74
     - signal, input
     - from the sequencer's bias_en
   * - run
     - top
     - met3
     - x = 85.23 to 85.73
     - signal, input
     - from the sequencer's run
   * - mode
     - top
     - met3
     - x = 86.73 to 87.23
     - signal, input
     - from the sequencer's mode_held only, never from a register
   * - cref7 to cref0
     - bottom
     - met3
     - x = 48.13 (cref7) to 147.29 (cref0), 0.5 um wide
     - signal, input
     - Cref code
   * - cf4 to cf0
     - bottom
     - met3
     - x = 307.29 (cf4) to 203.29 (cf0), 0.5 um wide
     - signal, input
     - Cf code
   * - padtop
     - right
     - met4
     - y = 329.74 to 332.74
     - signal, inout
     - excitation side of the sensor, 3 um wide
   * - padbot
     - right
     - met4
     - y = 324.74 to 325.24
     - signal, inout
     - node N, between avss shield tracks inside the macro
   * - vres
     - bottom
     - met3
     - x = 410.54 to 411.04
     - signal, inout
     - resistive sensor
   * - vout
     - right
     - met4
     - y = 340.24 to 340.74
     - signal, output
     - buffer output

Drive the macro's mode pin from the sequencer's mode_held and never from a register of your own:
mode_held changes only at the edge that wakes the bias and at power-down, before any sample is
flagged, while a mode raised in phase 1 of a conversion kicks vres and spoils the sample with valid
still high. The symbol's test schematic ``xschem/romsi_analog_test.sch`` wires it so.

.. image:: romsi_analog_layout.png
   :width: 60%

The Cref bank, the Cf bank and Cres lie along the bottom with their code pins straight below them,
the core, the bias and the buffer in the middle row, and the clock generator above the core. Node N
runs from the banks and Cres to the core and the padbot pin on one met4 track between two avss
tracks, in a channel that no clock line enters. ``doc/macro_layout.rst`` describes the floorplan
and its wiring.

Operation
---------

While clk is high (phase 1) the amplifier is reset in unity gain, Cf is discharged and padtop sits
at avss. When clk falls (phase 2) padtop steps to vexc and each selected Cref unit steps the other
way, so vout settles to the transfer value above during phase 2. Sample vout at the rising edge
that ends phase 2. During phase 1 vout returns to about vref.

In power-down (en low) the bias, the OTA and the buffer are off, vout is clamped to avss and valid
is low. The avdd current is then about 1 nA.

Timing
------

en is sampled at the rising edges of clk. The edge that first samples en high is edge 1, and it
starts the bias. The sequencer then holds the macro in phase 1 for holdoff + 2 cycles, while the
bias starts and the CDS capacitor settles, and the first flagged sample is taken at edge
holdoff + 4. valid rises just after that edge and stays high until en falls. The edge that samples
en low returns the macro to power-down, so a fall of en in either phase takes effect within one
clock. rst_n clears the sequencer at once and powers the macro down.

.. list-table::
   :header-rows: 1

   * - holdoff
     - Cycles in phase 1 before the first conversion
     - Edge of the first flagged sample
   * - 0
     - 2
     - 4
   * - 1
     - 3
     - 5
   * - 2 (default)
     - 4
     - 6
   * - 3
     - 5
     - 7

Each conversion starts from a reset Cf, so a sample carries nothing from the cycle before. You can
change cref and cf:

- in power-down, or
- while clk is high, at least 2 us before it falls. The sample at the end of the following phase
  2 is then valid at the new code.

A code change during phase 2 spoils the sample at the end of that phase alone, and the next one is
valid again. valid does not fall for a code change, so discard that sample yourself.

The sequencer is timed at a 20 ns clock period (50 MHz), far above the 15 kHz macro clock, so it
never limits the clock. The clock rate of the macro itself is 15 kHz.

.. image:: wakeup.png
   :width: 100%

The wake-up above is a transistor-level run at tt with the drawn blocks extracted, hold-off code 2
and Csen = 0.7 pF (``signoff sim benches/datasheet.toml curve_wakeup --corner tt``). The avdd
current is plotted from a run with gear integration. It is 0.60 nA in power-down and 10.1 uA while
converting, with a spike at each clock edge that the plot clips.

Recovering Csen and choosing codes
----------------------------------

Recover the sensor capacitance from a valid sample with

.. code-block:: text

    Csen = Cref - (Vout - Vref) x Cf / Vexc

Choose Cref near the middle of your sensor's range, so that Vout sits near vref there, and choose Cf
so that the whole range keeps Vout between 0.6 and 1.2 V, that is Cf at least
(Csen_max - Csen_min) x 0.9 V / 0.6 V. The OTA and the buffer hold their gain from 0.45 to 1.26 V,
which leaves margin for the spread of the MIM capacitors over the corners. The transfer is shown at
Cf code 15. At Cf codes 0 and 3 with Cp1 = 10 pF and a 15 kHz clock, the amplifier does not settle
within phase 2, so the slope falls short of Vexc / Cf by an amount that changes with the corner.
Because the bank units move with process, the slope of Vout against Csen spreads by about -12% to
+13% over the corners, so calibrate the gain once against a known capacitance where the absolute
value matters. At tt the nominal equation recovers Csen within 11.6 fF over the 0.7 to 3.3 pF sweep.

.. image:: transfer.png
   :width: 100%

The transfer above is Vout of the eight-point Csen sweep at tt, slow and fast with Cref 80 and Cf
15, with the drawn blocks extracted, and below it the residue from the best-fit line in % of the 0.6
V span. It comes from ``signoff sim signoff/romsi.toml transfer --corner C`` at each corner.

Resistive-sensor mode
---------------------

With mode high, ROMSI reads a resistive sensor (humidity, strain or light) as a switched-capacitor
amplifier. Your reference current Iref drives the sensor Rsen from vres to avss, so
vres = Rsen x Iref. A fixed 3 pF capacitor Cres joins node N through a switch that mode closes. Its
bottom plate is on vres in phase 1 and on vref in phase 2, and the Cref bank keeps its role and
sets the midpoint:

.. code-block:: text

    Vout = Vref + (Cref x Vexc - Cres x (Vref - Vres)) / Cf

At Cref code 0 and Cf code 15, vres from 0.5 to 1.3 V gives Vout from 0.6 to 1.2 V, for example
Rsen from 50 to 130 kOhm at Iref = 10 uA. Recover the sensor from a valid sample with

.. code-block:: text

    Rsen = (Vref - (Cref x Vexc - (Vout - Vref) x Cf) / Cres) / Iref

While mode is high, padtop is held at vexc in both phases. An electrode left on the pads then
carries a constant charge and only raises the noise gain, its shunt sees almost no voltage, and
Cp2 draws no excitation power. With mode low, Cres is cut from N and its top plate is held at vref.

Each phase 1 the bottom plate of Cres takes charge from vres, which recovers through Rsen with a
time constant of Rsen x (Cres + C_vres), where C_vres is the capacitance at your vres pin. Phase 1
must last about 20 of these time constants, so at 15 kHz the mode serves Rsen up to about 130 kOhm
with 10 pF at the pin. For Rsen up to 1.3 MOhm at Iref = 1 uA, run the clock at 1 kHz.

Change mode only while en is low. The sequencer takes mode at the edge that wakes the bias and
holds it until power-down, so a change while converting waits for the next wake-up, and the
hold-off of at least two cycles lets vres recover from the first charge that Cres takes.

.. image:: resistive.png
   :width: 100%

The resistive transfer above is Vout of the eight-point Rsen sweep at tt, Iref = 10 uA, with a 2 pF
electrode and its 10 nS shunt left on the pads, with the drawn blocks extracted, and below it the
residue from the best-fit line. It comes from ``signoff sim signoff/romsi.toml resistive --corner
tt``. The 1 kHz sweep from 0.5 to 1.3 MOhm at Iref = 1 uA is recorded, at each corner, in
``doc/resistive_sweep.rst``.

Electrical characteristics
--------------------------

The corners are tt (1.8 V, 27 C), slow (ss, 1.7 V, 0 C, high resistance and capacitance) and fast
(ff, 1.9 V, 70 C, low resistance and capacitance). Minimum and maximum are taken over the three
corners, and the offset over 20 mismatch samples at tt. Unless a row says otherwise the conditions
are Cref 80, Cf 15, Csen = 2 pF, Gs = 10 nS, Cp1 = 10 pF, Cp2 = 50 pF, 2 pF on vout, vref and vexc
from 0.9 V through 1 kOhm, and a 15 kHz clock. Every figure comes from ``signoff run
signoff/romsi.toml`` in the CI run that the README's Results section names. "Extracted" means the
extractions of all seven drawn blocks (the core, both banks, Cres, the buffer, the bias and the clock
generator, capacitance only) joined in the testbench, with the wiring between them that the macro's
extraction measures, "macro" the whole extracted romsi_analog (``signoff run
signoff/romsi_analog.toml``), "schematic" the schematics alone, and "model" the real-number
model.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 10 36

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Conditions and source
   * - Vout at Csen = 3.3 pF
     - 0.494
     - 0.610
     - 0.711
     - V
     - extracted, ``transfer``
   * - Vout at Csen = 0.7 pF
     - 1.155
     - 1.192
     - 1.226
     - V
     - extracted, ``transfer``
   * - Nonlinearity (INL)
     - 0.0057
     - 0.0061
     - 0.0076
     - % of span
     - best-fit line over eight Csen values from 0.7 to 3.3 pF, extracted, ``transfer``
   * - Nonlinearity (INL), whole macro
     - 0.0061
     - 0.0069
     - 0.0079
     - % of span
     - as above, macro, ``transfer`` of ``signoff/romsi_analog.toml``
   * - Gain error
     - -11.9
     - -0.5
     - 13.1
     - %
     - slope against 0.9 V / Cf, extracted, ``transfer``
   * - Csen recovery error
     -
     - 11.6
     -
     - fF
     - nominal equation at tt only, extracted, ``transfer``
   * - Parasitic shift
     - 0.115
     - 0.115
     - 0.144
     - % of span
     - Cp1 from 0 to 10 pF and Cp2 from 0 to 50 pF, Csen 0.7 and 3.3 pF, extracted, ``parasitics``
   * - Offset, Vout - Vref at Csen = Cref
     - -0.77
     - 0.98
     - 2.73
     - mV
     - mean and mean -3 and +3 sigma of 20 mismatch samples at tt, untrimmed, extracted,
       ``offset``
   * - Input-referred noise
     - 0.90
     - 1.04
     - 1.20
     - fF rms
     - estimate from .noise, extracted, ``noise``
   * - Span over noise
     - 71.9
     - 73.1
     - 74.2
     - dB
     - Cp1 = 0, estimate from .noise, extracted, ``noise``
   * - First flagged sample error
     - 0
     - 0.0017
     - 0.0033
     - % of span
     - against the settled value, Csen 0.7 pF, hold-off codes 0 and 3, extracted, ``wake``
   * - First flagged edge at hold-off code 3
     - 7
     - 7
     - 7
     - edge
     - extracted, ``wake``
   * - Error after a code change
     - 0.0006
     - 0.0006
     - 0.0015
     - % of span
     - first sample after a change while clk is high, 2 us before it falls, extracted,
       ``code_change``
   * - Resistive nonlinearity (INL)
     - 0.0048
     - 0.0068
     - 0.0101
     - % of span
     - mode high, eight Rsen values from 50 to 130 kOhm at Iref = 10 uA, Cref 0, Cf 15, extracted,
       ``resistive``
   * - Resistive gain error
     - -0.61
     - -0.53
     - -0.51
     - %
     - slope against Cres x Iref / Cf, extracted, ``resistive``
   * - Rsen recovery error
     -
     - 0.42
     -
     - % of 80 kOhm
     - nominal equation at tt only, extracted, ``resistive``
   * - First sample after a mode change
     - 0
     - 0.0017
     - 0.0017
     - % of span
     - resistive wake-up at 130 kOhm after a capacitive burst, hold-off code 0, extracted,
       ``mode_change``
   * - Active power
     -
     - 18.79
     -
     - uW
     - every supply and reference, tt only, extracted, ``power``
   * - Power-down current on avdd
     - 0.37
     - 0.61
     - 6.73
     - nA
     - clock running, extracted, ``powerdown``
   * - Power-down current on dvdd
     - 1.60
     - 1.80
     - 2.98
     - nA
     - clock running, the macro alone with the sequencer on its own supply, extracted, ``powerdown``
   * - OTA phase margin
     - 85.0
     - 85.7
     - 85.7
     - deg
     - worst of both phases and Cp1 of 0 and 10 pF, extracted, ``ota_loop``
   * - Buffer phase margin
     - 81.6
     - 82.8
     - 83.8
     - deg
     - 2 pF load, extracted, ``buffer_loop``
   * - Bias start-up
     - 9.3
     - 10.6
     - 12.1
     - us
     - to 90% of the final current, extracted, ``startup``
   * - Model against transistors
     -
     - 0.215
     - 0.300
     - mV
     - largest difference over the eight-point Csen sweep, tt and slow only, model and extracted,
       ``model``
   * - Model against transistors, resistive
     -
     - 0.155
     - 0.289
     - mV
     - largest difference over the eight-point Rsen sweep, tt and slow only, model and extracted,
       ``model``
   * - Model against transistors, overload
     -
     - 0.640
     - 1.231
     - mV
     - Cref 80 with a 6 pF sensor and Cref 255 with 0.7 pF, tt and slow only, model and extracted,
       ``model``
   * - Sequencer setup slack
     - 12.59
     -
     -
     - ns
     - 20 ns period, slow Liberty (ss, 1.60 V, 100 C) with a 5% derate, routed, ``flow``
   * - Sequencer hold slack
     - 0.26
     -
     -
     - ns
     - fast Liberty (ff, 1.95 V, -40 C) with a 5% derate, routed, ``flow``

Where a row gives only a typical value it was run at tt alone, as the specification asks.

.. image:: noise.png
   :width: 100%

The noise above is an estimate. ngspice has no periodic noise analysis and its devices are silent
in a transient, so the noise bench runs .noise in each phase with the switches held as transistors,
weights phase 2 by the CDS function and refers the result to the input through the excitation gain.
It comes from ``signoff sim signoff/romsi.toml noise --corner tt``. The estimate carries the phase-1
part to the output by the noise gain of the nominal capacitances, which leaves out the capacitance
that the switches and wiring add on N, so it reads low.

Real-number model
-----------------

``model/romsi.sv`` is a real-number SystemVerilog model of the macro for chip-level simulation in
Icarus. It contains the sequencer RTL unchanged and takes the digital pins, the supply and
reference voltages as real values, and the sensor as real values (Csen, Gs, Cp1, Cp2, and vres in
resistive mode). The model bench takes its parameters, Cres among them, from block runs at the
same corner and compares the model with the transistors over the Csen sweep, where they differ by
at most 0.215 mV at tt and 0.300 mV at slow, over the Rsen sweep of the resistive mode, where they
differ by at most 0.155 mV at tt and 0.289 mV at slow, and at a deep overload of each sign, where
they differ by at most 0.64 mV at tt and 1.23 mV at slow.
``model/README.md`` gives its equations and parameters. Print Vout and the recovered Csen for your
own codes with the parameters extracted at tt (``model/romsi_tt.params``) with

.. code-block:: text

    make model CSEN=1.5p CREF=80 CF=15

and, in resistive mode, Vout and the recovered vres with

.. code-block:: text

    make model MODE=1 VRES="0.5 1.3" CREF=0 CF=15

Drawn blocks
------------

Seven blocks are drawn, each by its own gdstk script in ``layout/``. Each passes Magic's full rules
and the kit's KLayout deck with no error and matches its schematic in LVS, in its own analog
configuration (``signoff/romsi_core.toml``, ``romsi_buffer.toml``, ``romsi_bias.toml``,
``romsi_clkgen.toml``, ``romsi_cref_bank.toml``, ``romsi_cf_bank.toml`` and ``romsi_cres.toml``),
in the CI run that the README's Results section names. The device count is the LVS match's, and the
wiring capacitance is the sum of every capacitance that the extraction adds. The MOS count is that
of the extracted netlist, which keeps every finger as a device.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Devices (LVS)
     - MOS extracted
     - Ports
     - Wiring capacitance (fF)
   * - romsi_core
     - 258.4 x 245.7
     - 63491
     - 77
     - 95
     - 17
     - 1845
   * - romsi_buffer
     - 202.6 x 305.9
     - 61959
     - 53
     - 71
     - 6
     - 3739
   * - romsi_bias
     - 81.2 x 139.2
     - 11302
     - 40
     - 36
     - 5
     - 373
   * - romsi_clkgen
     - 145.4 x 159.9
     - 23244
     - 70
     - 70
     - 14
     - 901
   * - romsi_cref_bank
     - 123.4 x 205.7
     - 25394
     - 399
     - 144
     - 19
     - 2286
   * - romsi_cf_bank
     - 163.3 x 283.2
     - 46253
     - 141
     - 109
     - 16
     - 1861
   * - romsi_cres
     - 87.3 x 232.4
     - 20289
     - 33
     - 21
     - 12
     - 432
   * - romsi_analog, the whole macro
     - 605.2 x 800.3
     - 484362
     - 813
     - 546
     - 27
     - 12821

.. image:: romsi_blocks_layout.png
   :width: 100%

From left to right: the core, the buffer, the bias, the clock generator, the Cref bank, the Cf bank
and Cres, at one scale. The buffer's capacitance is mostly the fringe of its capacitors, and the
banks' the fringe of their MIM units. ``doc/core_layout.rst``, ``doc/buffer_layout.rst``,
``doc/bias_layout.rst``, ``doc/clkgen_layout.rst``, ``doc/romsi_cref_bank_layout.rst`` and
``doc/romsi_cf_bank_layout.rst`` describe each floorplan and the matching that it draws.

What was not run
----------------

- Mismatch is run for the offset alone (20 samples at tt). The other rows are nominal at each corner.
- Noise is an estimate from .noise, as above.
- Every drawn block and the macro are extracted with capacitance only, with no wire resistance.
- The whole extracted macro is simulated by the transfer bench alone (``signoff/romsi_analog.toml``,
  every corner, and the three crossings in ``doc/crossings.rst``). Every other bench holds each
  block's own extraction with the wiring between blocks added as one capacitance to ground a net,
  measured from the macro's extraction (``benches/romsi_wire_loads.spice``), so the coupling
  between two inter-block wires is counted to ground and not between them.
- The sequencer's layout from the flow is checked by the router's DRC count and by static timing
  only. Its GDS was not run through Magic or KLayout DRC or through LVS.
- Runs at further crossings of supply, temperature and process are recorded in ``doc/crossings.rst``.
  Every figure there meets its limit. The macro benches there, apart from the supply-split runs of
  the power and powerdown benches, were run before the banks and Cres were drawn and have not been
  run again since, while each drawn block's shortest bench was run on
  its extraction at the crossings. The 1 kHz resistive sweep was run at tt, slow and fast only,
  before the buffer's repair.