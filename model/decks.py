"""ROMSI model block decks."""
import os
import re

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

# cells that the netlist supplies, listed in the bench's cell key
CELLS = ["romsi_bias", "romsi_core", "romsi_cref_bank", "romsi_cf_bank", "romsi_cres", "romsi_clkgen",
         "romsi_buffer"]
KIT_CELLS = ["sky130_fd_sc_hd__inv_1"]

CREF_CODES = [0, 1, 2, 4, 8, 16, 32, 64, 128, 80, 255]
CF_CODES = [0, 1, 2, 4, 8, 16, 15, 31]
CRES_LEVELS = (0.5, 0.9, 1.3)
OUT_LEVELS = (0.6, 1.2)
LOOP_STEPS = (-0.585, 0.0, 0.585)
OVERLOADS = ((80, 6e-12), (255, 0.7e-12))
LOOP_STEP_CAPACITANCE = 2e-12
LOOP_LOADS = 12e-12
LOOP_FEEDBACK = 4e-12
PAD_LOADS = (0.0, 50e-12)
TIMING_CSEN = 2e-12
PERIOD = 66.6667e-6
INTEGRATOR = 10e-12


# bias, buffer, phases and core, shared by the loop and swing runs
AMPLIFIER = """* supplies and references
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvref vref 0 0.9
Vvexc vexc 0 0.9
Ven en 0 {dvdd}

* bias and buffer as in the macro
Xbias avdd 0 en ib_ota ib_buf romsi_bias
Xbuffer avdd 0 out vout ib_buf en romsi_buffer
Cload vout 0 2p

* phases, phase 1 until 30 us with clk1a 50 ns ahead, phase 2 from 30.1 us
Vclk1 clk1 0 pwl(0 {dvdd} 30u {dvdd} 30.01u 0)
Vclk1_b clk1_b 0 pwl(0 0 30u 0 30.01u {dvdd})
Vclk1a clk1a 0 pwl(0 {dvdd} 29.95u {dvdd} 29.96u 0)
Vclk1a_b clk1a_b 0 pwl(0 0 29.95u 0 29.96u {dvdd})
Vclk2 clk2 0 pwl(0 0 30.1u 0 30.11u {dvdd})
Vclk2_b clk2_b 0 pwl(0 {dvdd} 30.1u {dvdd} 30.11u 0)

* charge amplifier
Xcore avdd 0 vref vexc n out out padtop ib_ota en clk1 clk1_b clk1a clk1a_b clk2 clk2_b clk1 romsi_core
Cpadtop padtop 0 1p
"""


INTEGRATOR_LINES = f"""* hold N at vref with an ideal integrator
* Every charge into N ends on Cintegrator, because the simulator conserves charge on capacitors,
* where the integral of a source current carries the ringing of the trapezoidal rule.
Vhold hold 0 dc 0.9 ac 1
Eintegrator integrated 0 hold n 1e6
Cintegrator n integrated {INTEGRATOR}
Rintegrator n integrated 1e12
"""


def bits(code, count):
    return [(code >> bit) & 1 for bit in reversed(range(count))]


def phase_sources():
    return """* phases, phase 1 until 2 us, phase 2 from 2.1 us
* The dc values hold phase 2 for op and ac.
Vclk1 clk1 0 dc 0 pwl(0 {dvdd} 2u {dvdd} 2.01u 0)
Vclk1_b clk1_b 0 dc {dvdd} pwl(0 0 2u 0 2.01u {dvdd})
Vclk2 clk2 0 dc {dvdd} pwl(0 0 2.1u 0 2.11u {dvdd})
Vclk2_b clk2_b 0 dc 0 pwl(0 {dvdd} 2.1u {dvdd} 2.11u 0)
"""


def charge_lines(name):
    # Keep the charge in a shell variable, which outlives the plot of the run.
    return ["tran 20n 6u",
            "let across = v(integrated) - v(n)",
            "meas tran start find across at=1u",
            "meas tran finish find across at=6u",
            f"let charge = (finish - start)*{INTEGRATOR}",
            f'set {name} = "$&charge"',
            "destroy all"]


def capacitance_lines(row, path):
    return ["op",
            "ac lin 1 1k 1k",
            f"let capacitance = real(v(integrated) - v(n))*{INTEGRATOR}",
            f'echo "{row} $&capacitance" >> {path}',
            "destroy all"]


def alter_code(prefix, code, count, dvdd):
    return [f"alter @vbit_{prefix}{count - 1 - index}[dc] = {dvdd if bit else 0}"
            for index, bit in enumerate(bits(code, count))]


def cref_bank(vdd, dvdd):
    pins = " ".join(f"cref{bit}" for bit in reversed(range(8)))
    sources = "\n".join(f"Vbit_cref{bit} cref{bit} 0 0" for bit in reversed(range(8)))
    control = []
    for code in CREF_CODES:
        control += alter_code("cref", code, 8, dvdd)
        control += charge_lines("charge")
        control += capacitance_lines(f"{code} $charge", "cref_bank.txt")
    return f"""
* supplies and references
Vavdd avdd 0 {{vdd}}
Vdvdd dvdd 0 {{dvdd}}
Vvexc vexc 0 0.9
Vvref vref 0 0.9

{INTEGRATOR_LINES}
{phase_sources()}
* code pins
{sources}

* device under test
Xbank avdd 0 dvdd 0 n vexc vref clk1 clk1_b clk2 clk2_b {pins} romsi_cref_bank

.save v(n) v(integrated)

.control
echo "# code charge_c ac_capacitance_f" > cref_bank.txt
{chr(10).join(control)}
.endc
.end
"""


def cf_bank(vdd, dvdd):
    pins = " ".join(f"cf{bit}" for bit in reversed(range(5)))
    sources = "\n".join(f"Vbit_cf{bit} cf{bit} 0 0" for bit in reversed(range(5)))
    control = []
    for code in CF_CODES:
        control += alter_code("cf", code, 5, dvdd)
        for index, level in enumerate(OUT_LEVELS):
            control.append(f"alter @vout[dc] = {level}")
            control += charge_lines(f"charge{index}")
        control += capacitance_lines(f"{code} $charge0 $charge1", "cf_bank.txt")
    return f"""
* supplies and references
Vavdd avdd 0 {{vdd}}
Vdvdd dvdd 0 {{dvdd}}
Vvref vref 0 0.9

{INTEGRATOR_LINES}
* drive out to each level in turn
Vout out 0 {OUT_LEVELS[0]}

{phase_sources()}
* code pins
{sources}

* device under test
Xbank avdd 0 dvdd 0 n out vref clk1 clk1_b clk2 clk2_b {pins} romsi_cf_bank

.save v(n) v(integrated)

.control
echo "# code charge_out_{OUT_LEVELS[0]}_c charge_out_{OUT_LEVELS[1]}_c ac_capacitance_f" > cf_bank.txt
{chr(10).join(control)}
.endc
.end
"""


def cres(vdd, dvdd):
    control = []
    for mode in (1, 0):
        control.append(f"alter @vmode[dc] = {dvdd if mode else 0}")
        for level in CRES_LEVELS:
            control.append(f"alter @vvres[dc] = {level}")
            control += charge_lines("charge")
            control += capacitance_lines(f"{mode} {level} $charge", "cres.txt")
    return f"""
* supplies and references
Vavdd avdd 0 {{vdd}}
Vdvdd dvdd 0 {{dvdd}}
Vvref vref 0 0.9

{INTEGRATOR_LINES}
{phase_sources()}
* mode and the vres level of each run
Vmode mode 0 {dvdd}
Vvres vres 0 {CRES_LEVELS[0]}

* device under test
Xres avdd 0 dvdd 0 n vres vref mode clk1 clk1_b clk2 clk2_b romsi_cres

.save v(n) v(integrated)

.control
echo "# mode vres_v charge_c ac_capacitance_f" > cres.txt
{chr(10).join(control)}
.endc
.end
"""


def loop(vdd, dvdd):
    rows = []
    for step in LOOP_STEPS:
        rows += [f"alterparam step = {step}",
                 "reset",
                 "tran 20n 64u",
                 "meas tran reset_n find v(n) at=29.9u",
                 "meas tran reset_out find v(out) at=29.9u",
                 "meas tran final_n find v(n) at=63.7u",
                 "meas tran final_out find v(out) at=63.7u",
                 "let excursion = v(n) - final_n",
                 "meas tran area integ excursion from=30u to=63.7u",
                 f'echo "{step} $&reset_n $&reset_out $&final_n $&final_out $&area" >> loop.txt',
                 "destroy all"]
    return f"""
{AMPLIFIER}
* ideal feedback capacitor, reset against vref in phase 1 and on out in phase 2
* It stands in for the Cf bank, so that what the run finds on top of it belongs to the core.
.model ideal_switch sw vt={{dvdd/2}} vh=0.01 ron=10 roff=1e13
Cfeedback n bottom {LOOP_FEEDBACK}
Sreset bottom vref clk1 0 ideal_switch
Samplify bottom out clk2 0 ideal_switch

* N loads of the sweep's middle, Cp1 and Cref, and a charge step as the sensor gives it
.param step = 0
Cnode n 0 {LOOP_LOADS}
Cstep n step {LOOP_STEP_CAPACITANCE}
Vstep step 0 pwl(0 0 30.15u 0 30.2u {{step}})

.save v(n) v(out)

.control
echo "# step_v reset_n_v reset_out_v final_n_v final_out_v excursion_vs" > loop.txt
{chr(10).join(rows)}
.endc
.end
"""


def swing(vdd, dvdd):
    rows = []
    for code, csen in OVERLOADS:
        rows += [f"alterparam csen = {csen}",
                 "reset"]
        rows += [f"alter vcref{bit} dc = {dvdd if value else 0}" for bit, value in zip(range(7, -1, -1), bits(code, 8))]
        rows += ["tran 20n 64u",
                 "meas tran final_out find v(out) at=63u",
                 "meas tran final_vout find v(vout) at=63u",
                 f'echo "{code} {csen} $&final_out $&final_vout" >> swing.txt',
                 "destroy all"]
    codes = "\n".join(f"Vcref{bit} cref{bit} 0 0" for bit in range(8))
    return f"""
{AMPLIFIER}
* capacitor banks, Cf code 15
Xcref avdd 0 dvdd 0 n vexc vref clk1 clk1_b clk2 clk2_b cref7 cref6 cref5 cref4 cref3 cref2 cref1 cref0
+ romsi_cref_bank
Xcf avdd 0 dvdd 0 n out vref clk1 clk1_b clk2 clk2_b 0 dvdd dvdd dvdd dvdd romsi_cf_bank
{codes}

* sensor with its excitation step and Cp1
* Near a rail the OTA's gain falls, so where out ends depends on how far the sensor pushes N, and
* the banks take their values at the corner as in the macro. The buffer is read at the moment the
* macro samples, because near its floor it is still settling when phase 2 ends.
.param csen = 6p
Vexcite excite_step 0 pwl(0 0 30.15u 0 30.2u 0.9)
Csensor excite_step n {{csen}}
Cp1 n 0 10p

.save v(out) v(vout)

.control
echo "# cref_code csen_f final_out_v final_vout_v" > swing.txt
{chr(10).join(rows)}
.endc
.end
"""


def buffer(vdd, dvdd):
    sweeps = []
    for start, stop, step in ((0.9, vdd, 0.01), (0.89, 0.0, -0.01)):
        sweeps += [f"dc vinput {start} {stop} {step}",
                   "let index = 0",
                   "while index < length(v(out))",
                   "  let input = v(in)[index]",
                   "  let output = v(out)[index]",
                   '  echo "$&input $&output" >> buffer.txt',
                   "  let index = index + 1",
                   "end",
                   "destroy all"]
    sweeps = chr(10).join(sweeps)
    return f"""
* supplies
Vavdd avdd 0 {vdd}
Ven en 0 {dvdd}

* bias, with the OTA branch into a load at avdd - 0.9 V
Xbias avdd 0 en ib_ota ib_buf romsi_bias
Vota_load avdd ib_ota 0.9

* device under test
Vinput in 0 0.9
Xbuffer avdd 0 in out ib_buf en romsi_buffer
Cload out 0 2p

.options reltol=1e-4 vntol=1e-7

.control
echo "# input_v output_v" > buffer.txt

* sweep up and then down from 0.9 V, where the operating point is found at once
{sweeps}
.endc
.end
"""


def bias(vdd, dvdd):
    return f"""
* supplies
Vavdd avdd 0 {vdd}
Ven en 0 {dvdd}

* device under test, both branches into loads at avdd - 0.9 V
Xbias avdd 0 en ib_ota ib_buf romsi_bias
Bload load 0 V=v(avdd)-0.9
Vsense ib_ota load 0
Vbuffer_load ib_buf load 0

.control
echo "# avdd_v ib_ota_a" > bias.txt
dc vavdd {vdd} 0.6 -0.01
let index = 0
while index < length(v(avdd))
  let supply = v(avdd)[index]
  let current = i(vsense)[index]
  echo "$&supply $&current" >> bias.txt
  let index = index + 1
end
.endc
.end
"""


def timing(vdd, dvdd):
    rows = []
    for load in PAD_LOADS:
        rows += [f"alter cpad = {max(load, 1e-18)}",
                 "tran 50n 135u",
                 "meas tran open when v(clk1a)=$&half fall=2",
                 f"let finish = 2*{PERIOD} - 0.3u",
                 "let deficit = 0.9 - v(padtop)",
                 "meas tran area integ deficit from=$&open to=$&finish",
                 f'echo "{load} {TIMING_CSEN} $&open $&area" >> timing.txt',
                 "destroy all"]
    return f"""
* supplies and references through the board
Vavdd avdd 0 {{vdd}}
Vdvdd dvdd 0 {{dvdd}}
Vvref vref 0 0.9
Vvexc vexc_board 0 0.9
Rvexc vexc_board vexc 1k
Cvexc vexc 0 1n
Ven en 0 0

* clock through 2 kOhm, rising edges at multiples of the period
Vclk clk_board 0 PULSE(0 {{dvdd}} 0 20n 20n {{{PERIOD}/2-20n}} {PERIOD})
Rclk clk_board clk 2k
Xclock dvdd 0 clk dvdd 0 clk1 clk1_b clk1a clk1a_b clk2 clk2_b excite excite_b ground romsi_clkgen

* excitation switches with the OTA off and N held at vref
Vnode n 0 dc 0.9 ac 1
Xcore avdd 0 vref vexc n out out padtop ib en clk1 clk1_b clk1a clk1a_b excite excite_b ground romsi_core
Vib ib avdd 0

* sensor and pad load
Csensor padtop n {TIMING_CSEN}
Cpad padtop 0 1e-18

.save v(clk1a) v(padtop) i(vnode)

.control
echo "# cp2_f csen_f open_s deficit_vs" > timing.txt
let half = {dvdd / 2}
{chr(10).join(rows)}

* capacitance on N in phase 2, the sensor included
op
ac lin 1 1k 1k
let capacitance = imag(i(vnode))/(-2*pi*1e3)
echo "# n_capacitance_f $&capacitance" >> timing.txt
.endc
.end
"""


def reset(vdd, dvdd):
    return f"""
* fixture
.include $ROOT/benches/romsi_converting.spice

* no sensor and no Gs, pads as in the transfer sweep
.param csen=1e-18 cp1=10p cp2=50p

* Cref code 0, Cf code 15
Rzero_cref6 cref6 dvss 2k
Rzero_cref4 cref4 dvss 2k

* hold-off code 2, reset released at once, enable before edge 1
Vhold1 hold1_board 0 {{dvdd}}
Vhold0 hold0_board 0 0
Vmode mode_board 0 0
Ven en_board 0 PWL(0 0 {{0.75*period}} 0 {{0.75*period+20n}} {{dvdd}})
Vrst rst_board 0 PWL(0 0 {{0.25*period}} 0 {{0.25*period+20n}} {{dvdd}})

.save v(vout) v(valid) v(padbot)

.control
* open the fixture's Gs and its ties of cref6 and cref4 to dvdd
foreach tie rgs rcref6 rcref4
  alter $tie = 1e15
end
tran 100n 540u
echo "# edge n_phase1_v vout_phase2_v n_phase2_v valid_v" > reset.txt
foreach edge 7 8
  let reset_at = ($edge - 0.5)*{PERIOD} - 0.3e-6
  let sample_at = $edge*{PERIOD} - 0.3e-6
  meas tran reset_n find v(padbot) at=$&reset_at
  meas tran sample_vout find v(vout) at=$&sample_at
  meas tran sample_n find v(padbot) at=$&sample_at
  meas tran flag find v(valid) at=$&sample_at
  echo "$edge $&reset_n $&sample_vout $&sample_n $&flag" >> reset.txt
end
.endc
.end
"""


def read_subckt(path, name):
    lines = []
    inside = False
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not inside and len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
                inside = True
            if inside:
                lines.append(line.rstrip("\n"))
                if fields and fields[0].lower() == ".ends":
                    return lines
    raise FileNotFoundError(f"no subcircuit {name} in {path}")


def kit_cells():
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    lines = ["* kit cells"]
    for name in KIT_CELLS:
        lines += read_subckt(path, name)
    return lines


def inline(path, sequencer, seen=None):
    """The lines of a deck with its includes in place, less the cells that the netlist supplies."""
    seen = set() if seen is None else seen
    lines = []
    with open(path) as handle:
        text = handle.read()
    text = text.replace("$ROOT/build/romsi_sequencer.vvp", sequencer).replace("$ROOT", ROOT)
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        target = os.path.normpath(os.path.join(os.path.dirname(path), match.group(1).strip("'\"")))
        name = os.path.splitext(os.path.basename(target))[0]
        if name in CELLS or target in seen:
            continue
        seen.add(target)
        lines.append(f"* from {os.path.relpath(target, ROOT)}")
        lines += inline(target, sequencer, seen)
    return lines


def compose(title, body_lines, header, netlist, fixture=False):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    if fixture:
        lines += kit_cells()
    return "\n".join(lines + body_lines) + "\n"


def sweep_deck(name, header, netlist, sequencer):
    """A sweep deck of benches/, such as transfer or resistive, unchanged but for its includes."""
    lines = inline(os.path.join(ROOT, "benches", f"{name}.sp"), sequencer)
    return compose(lines[0].lstrip("* "), lines[1:], header, netlist, fixture=True)


def block_deck(name, body, header, netlist, sequencer):
    lines = []
    for line in body.splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line)
        if match:
            lines += inline(os.path.join(ROOT, match.group(1)), sequencer)
        else:
            lines.append(line)
    return compose(f"ROMSI model block run, {name}", lines, header, netlist, fixture="romsi_converting" in body)
