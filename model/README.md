# ROMSI real-number model

`romsi.sv` is a real-number model of the whole macro for chip-level simulation in Icarus Verilog 13.
It contains the sequencer RTL itself, so you compile the two together with your testbench:

    iverilog -g2012 -o build/chip.vvp model/romsi.sv rtl/romsi_sequencer.sv chip_tb.sv
    vvp -n build/chip.vvp +params=model/romsi_tt.params

The model evaluates the charge that the transistors move in each phase, with parameters extracted
from block simulations at a corner. At tt and slow it agrees with the transistors to within the 2 mV
that the specification allows over the transfer sweep and over the Rsen sweep of the resistive
mode.

## Ports

| port | type | unit | function |
|---|---|---|---|
| clk, rst_n, en | logic | | as on the macro, to the sequencer |
| mode | logic | | resistive mode, to the sequencer, which holds it from the wake edge to power-down |
| holdoff | logic [1:0] | | hold-off of holdoff + 2 cycles |
| cref | logic [7:0] | | Cref code, taken at its binary weight |
| cf | logic [4:0] | | Cf code, Cf = (code + 1) units |
| avdd, vref, vexc | real | V | analog supply and the two references |
| csen, gs, cp1, cp2 | real | F, S, F, F | sensor capacitance and conductance, pad capacitance of padbot and padtop |
| vres | real | V | resistive-sensor pin, Rsen x Iref, taken when phase 2 starts |
| vout | real | V | buffered output |
| valid | logic | | from the sequencer, unchanged |

## Operation

While the sequencer holds run high, phase 1 (clk high) gives the reset level, vref plus the offsets
of the OTA and the buffer. When clk falls, vout moves at once to the end-of-phase-2 value

    Vout = Vref + (Cref x Vexc - Csen x Vexc - Qreset + Qleak + Ctotal x Noffset)
                  / (Cf + Ctotal / A + Gs x Tloop)

followed by the buffer's offset and gain. Cref and Cf are the codes times their unit capacitance,
and Cf also holds the core's own coupling from N and g to out. Ctotal is all the capacitance on N
(Csen, Cref, Cf, Cp1 and the parasitic capacitance), and A is the OTA gain from N to out in phase 2.
Qleak is the charge that Gs drains from N while N floats before padtop rises and while padtop
rises through the excitation switch, so Cp2 acts only through that rise. While the loop settles, N
stands away from vexc by an amount that follows the output step, so Gs also acts as a capacitance
Gs x Tloop across Cf. A difference between vexc and vref drains more charge through Gs for as long
as phase 2 lasts, and the model follows it every microsecond. The model takes phase 2 as settled.
That holds at Cf code 15 and fails at Cf codes 0 and 3 with Cp1 = 10 pF at 15 kHz.

With run low and the bias on (hold-off), the model stays at the reset level. With bias_en low
(power-down) vout is 0 V, and valid is whatever the sequencer gives. vout is 0 V while avdd is
below the brown-out level.

## Overload

vout is clipped to swing_low and avdd - swing_headroom, the levels at which the transistors end
phase 2 in a deep overload. Near the low rail the OTA loses gain and the buffer is still settling
when phase 2 ends, so these are not static limits of either block. They are read from a block run
of the charge amplifier with both banks, the buffer and ideal phase sources, at the moment the
macro samples, with a 6 pF sensor at Cref code 80 (and 0.7 pF at code 255 on the high side), Cf
code 15 and Cp1 = 10 pF. How far the amplifier ends beyond its span depends on how far the sensor
pushes N, so an overload other than these two ends somewhat off the clip level, which the model
does not follow.
While the model clips, its internal signal `clipped` is high, and `make model` prints such a
sample as clipped, with no recovered Csen or vres.

## Code changes

Codes are taken when phase 2 starts, so a change while clk is high or in power-down gives a
correct sample at the new code at the end of the following phase 2. The transistors need the change
at least 2 us before clk falls, which the model does not check. A change in phase 2 moves
charge as the banks do. A Cref unit that joins N brings its phase-1 charge and then moves its bottom
plate, one that leaves keeps what it has given, and a Cf unit that leaves takes its share of the
output charge. That sample is wrong and the next one is right.

## Resistive mode

The sequencer takes mode at the edge that wakes the bias and holds it as mode_held until
power-down, so a change of mode while converting reaches the model at the next wake-up. While
mode_held is high, Cres joins N, its bottom plate moves from vres to vref as phase 2 starts, and
padtop stays at vexc in both phases:

    Vout = Vref + (Cref x Vexc - Cres x (Vref - Vres) - Qreset + Qleak + Ctotal x Noffset)
                  / (Cf + Ctotal / A + Gs x Tloop)

Ctotal then holds Cres as well. An electrode left on the pads moves no charge and only adds to
Ctotal, and Qleak keeps only the drain through Gs while vexc differs from vref, because padtop
never rises. The model takes vres when phase 2 starts. The transistors sample it through phase 1,
so vres must have settled by the end of phase 1, which the model does not check.

## Parameters

Without `+params=FILE` the model is the ideal converter of the specification. It then has units of
25 and 250 fF, a Cres of 3 pF, an OTA gain of 80 dB and no parasitics or offsets, clips vout to
0.45 V and to avdd - 0.44 V, and gives 0 V below the lowest specified supply of 1.7 V. A parameter file holds one
`name value` line for each of the parameters below, in SI units, and the model stops with an error
on a missing file, an unknown name or a missing parameter. `romsi_tt.params` is the set extracted
at tt from the block runs of the `.ci/run` that the project README's Results section names.

| name | meaning | block run |
|---|---|---|
| cref_unit | Cref unit capacitance | Cref bank, charge into N held at vref at eleven codes, least-squares fit of charge against code |
| cf_unit | Cf unit capacitance | Cf bank, charge into N as out goes to 0.6 and 1.2 V at eight codes, fit against code + 1 |
| cres | Cres capacitance in the resistive mode | Cres block with mode high, charge into N held at vref at vres of 0.5, 0.9 and 1.3 V, slope against vres. With mode low the charge must stay flat |
| feedback_parasitic | coupling of the core from N and g to out, added to Cf | charge amplifier around an ideal 4 pF Cf, output step for a known charge step |
| n_parasitic | capacitance on N beside the signal capacitors | ac on N of the core, of each bank and of the Cres block with mode low |
| ota_gain | gain from N to out in phase 2 | charge amplifier, N against out for the two charge steps |
| ota_offset | out less vref in phase 1 | charge amplifier in phase 1 |
| loop_time | integral of the N excursion per volt of output step | charge amplifier, N over phase 2 |
| n_offset | N in phase 2 less N in phase 1 at zero output | macro converting zero charge |
| reset_charge | charge left on N as Sbp and Sfb open | macro converting zero charge (no sensor, Cref code 0, Cf code 15) |
| float_gap, excite_resistance | float time of N, float_gap + excite_resistance x (Cp2 + Csen) | clock generator and core, padtop deficit from clk1a to the sample at Cp2 of 0 and 50 pF |
| buffer_offset, buffer_gain | buffer output against input around 0.9 V | buffer with its bias, DC sweep |
| swing_low, swing_headroom | lowest vout, and headroom of the highest below avdd, in a deep overload | charge amplifier with both banks and the buffer, at the moment the macro samples, with a 6 pF sensor at Cref 80 and 0.7 pF at Cref 255 |
| brownout | lowest avdd that holds the OTA bias within 10% | bias DC sweep of avdd |

The block runs use the same netlists as the transistor benches, so every drawn block enters them
from its extraction. The model takes each code at its binary weight times the fitted unit, as an
integrator would, so a bank with a wrong unit count shows up as a model error instead of being
absorbed.

## The model bench

signoff runs `model/bench.py` at tt and at slow, the corners of rows model_agreement,
model_resistive_agreement and model_overload_agreement. The bench writes the block decks of
`decks.py` and the transistor decks (the transfer and resistive benches, and the overload bench at
Cref 80 with 6 pF and at Cref 255 with 0.7 pF, unchanged but for their includes) and runs them four
at a time, each ngspice on one thread, the sweeps first. It then writes the parameters with
`extract.py` and runs the model in Icarus with `romsi_sweep_tb.sv` over the same eight Csen values,
eight Rsen values and two overloads. It prints model.error_mv, model.resistive_error_mv and
model.overload_error_mv, the largest difference of each. The model's vres is the pin voltage of the
resistive bench, 10 uA through Rsen in parallel with the 1 GOhm output resistance of the current
reference.

| corner | model.error_mv | model.resistive_error_mv | model.overload_error_mv |
|---|---|---|---|
| tt | 0.215 mV | 0.155 mV | 0.640 mV |
| slow | 0.300 mV | 0.289 mV | 1.231 mV |
| limit | 2 mV | 2 mV | 5 mV |

These figures come from the `.ci/run` that the project README's Results section names. A run of one
corner by hand gives the same bench:

    signoff sim signoff/romsi.toml model --corner tt --out build/model/tt

You can write `romsi_tt.params` again from the block runs of a tt run:

    python3 model/extract.py build/model/tt/spec/model/tt/blocks model/romsi_tt.params

## Quick figures

`make model` prints Vout and the Csen that a user recovers from it with the nominal Cref and Cf,
from the model with `romsi_tt.params`. It needs only Icarus and Python:

    make model CSEN="0.7p 1.5p 3.3p" CREF=80 CF=15

With MODE=1 it prints the resistive transfer over the vres values that you give, with the vres
recovered from Vout with the nominal Cref, Cf and a Cres of 3 pF. CSEN then names the one
electrode left on the pads (2 pF unless given):

    make model MODE=1 VRES="0.5 0.9 1.3" CREF=0 CF=15
