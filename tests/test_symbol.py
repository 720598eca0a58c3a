# Macro symbol netlist

import os
import re
import shlex
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SYMBOLS = ROOT / "xschem"
SYMBOL = SYMBOLS / "romsi_analog.sym"
SCHEMATIC = SYMBOLS / "romsi_analog_test.sch"
MACRO = ROOT / "cells" / "romsi_analog.spice"
NAME = "romsi_analog"
HELD_NETS = {"mode": "mode_held"}


class SymbolError(Exception):
    pass


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SymbolError(f"line {number} continues a line that is not there")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text, name=NAME):
    headers = [line.split() for line in logical_lines(text) if line.lower().split()[:2] == [".subckt", name]]
    if len(headers) != 1:
        raise SymbolError(f"{len(headers)} .subckt {name} lines, expected one")
    ports = []
    for token in headers[0][2:]:
        if "=" in token or token.lower() == "params:":
            break
        ports.append(token)
    if not ports:
        raise SymbolError(f".subckt {name} has no ports")
    return ports


def instance_nets(text, name=NAME):
    lines = logical_lines(text)
    if not lines or lines[-1].lower() != ".end":
        raise SymbolError("netlist cut short, it does not finish with .end")

    # refuse a definition of the macro in the netlist
    # An empty .subckt written for a symbol without a schematic would replace the macro's own
    # netlist in the deck, so the symbol must keep the netlister from writing one.
    for line in lines:
        if line.lower().split()[:2] == [".subckt", name]:
            raise SymbolError(f"netlist defines .subckt {name} itself")

    # collect the instances of the macro
    instances = []
    for line in lines:
        tokens = [token for token in line.split() if "=" not in token]
        if len(tokens) > 1 and tokens[0][0] in "xX" and tokens[-1].lower() == name:
            instances.append(tokens)
    if len(instances) != 1:
        raise SymbolError(f"{len(instances)} instances of {name}, expected one")
    return instances[0][0], instances[0][1:-1]


def symbol_pins(text):
    # A pin box's attributes run from its opening brace to the matching closing brace,
    # which may sit on a later line.
    pins = []
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        number = index + 1
        record = lines[index]
        index += 1
        if not record.startswith("B 5 "):
            continue
        while record.count("{") > record.count("}"):
            if index == len(lines):
                raise SymbolError(f"pin on line {number} has no closing brace")
            record += "\n" + lines[index]
            index += 1
        match = re.search(r"\{(?:.*\s)?name=([^\s}]+)", record, re.S)
        if match is None:
            raise SymbolError(f"pin on line {number} has no name")
        pins.append(match.group(1))
    if not pins:
        raise SymbolError("symbol has no pins")
    return pins


def check_nets(ports, nets):
    expected = [HELD_NETS.get(port, port) for port in ports]
    problems = []
    if len(nets) != len(ports):
        problems.append(f"{len(nets)} nets on {len(ports)} ports")
    for index, (port, want, net) in enumerate(zip(ports, expected, nets)):
        if net != want:
            problems.append(f"pin {index} ({port}) is on {net}, expected {want}")
    if "mode" not in ports:
        problems.append("the macro has no mode port")
    elif len(nets) <= ports.index("mode") or nets[ports.index("mode")] != "mode_held":
        problems.append("the mode pin is not on mode_held")
    if problems:
        raise SymbolError("\n".join(problems))


def case_text(name):
    return (CASES / name).read_text()


def case_ports():
    return subckt_ports(case_text("symbol_subckt.spice"))


# parsing
def test_ports_read_across_continuations_and_parameters():
    ports = case_ports()
    assert len(ports) == 27
    assert ports[:10] == ["avdd", "avss", "dvdd", "dvss", "vref", "vexc", "clk", "bias_en", "run", "mode"]
    assert ports[-4:] == ["padtop", "padbot", "vres", "vout"]


def test_missing_subckt_fails():
    with pytest.raises(SymbolError, match="0 .subckt romsi_analog lines"):
        subckt_ports(case_text("symbol_netlist_ok.spice"))


def test_good_netlist_passes():
    name, nets = instance_nets(case_text("symbol_netlist_ok.spice"))
    assert name == "Xmacro"
    check_nets(case_ports(), nets)


def test_symbol_pins_read_in_file_order():
    assert symbol_pins(case_text("symbol_pins.sym")) == ["vref", "vexc", "vout"]


def test_symbol_pin_without_name_fails():
    with pytest.raises(SymbolError, match="line 13 has no name"):
        symbol_pins(case_text("symbol_pins_unnamed.sym"))


@pytest.mark.parametrize("case, message", [
    ("symbol_netlist_no_instance.spice", "0 instances"),
    ("symbol_netlist_two.spice", "2 instances"),
    ("symbol_netlist_cut.spice", "cut short"),
    ("symbol_netlist_garbled.spice", "line 1 continues"),
    ("symbol_netlist_empty_subckt.spice", "defines .subckt romsi_analog"),
])
def test_unusable_netlist_fails(case, message):
    with pytest.raises(SymbolError, match=message):
        instance_nets(case_text(case))


@pytest.mark.parametrize("case, message", [
    ("symbol_netlist_swapped.spice", r"pin 14 \(cref3\) is on cref2"),
    ("symbol_netlist_short.spice", "26 nets on 27 ports"),
    ("symbol_netlist_mode_register.spice", "not on mode_held"),
])
def test_wrong_nets_fail(case, message):
    name, nets = instance_nets(case_text(case))
    with pytest.raises(SymbolError, match=message):
        check_nets(case_ports(), nets)


# symbol netlisted by xschem
def test_symbol_netlists_in_port_order(tmp_path):
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH")

    # read the macro's ports
    print(f"reading the ports of {NAME} from {MACRO.relative_to(ROOT)}", flush=True)
    ports = subckt_ports(MACRO.read_text())
    print(f"{len(ports)} ports: {' '.join(ports)}", flush=True)

    # compare the symbol's pin names with the ports
    # The netlist follows the order of the pin boxes, so a name swapped between two boxes
    # would netlist cleanly and show only here.
    print(f"reading the pins of {SYMBOL.relative_to(ROOT)}", flush=True)
    pins = symbol_pins(SYMBOL.read_text())
    assert pins == ports, f"symbol pins {' '.join(pins)} differ from the ports"

    # give xschem its own home
    # Runs that start together can exit without a netlist when HOME has no .xschem folder.
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    output = tmp_path / "netlist"
    output.mkdir()
    netlist = output / "romsi_analog_test.spice"

    # netlist the test schematic
    # xschem looks for romsi_analog.sym relative to its working directory and not to the
    # schematic, so it runs in the symbol folder.
    command = [xschem, "-n", "-s", "-q", "-x", "--no_x", "--tcl", "set undo_type memory",
               "-o", str(output), "--netlist_filename", netlist.name, str(SCHEMATIC)]
    print(f"running in {SYMBOLS}: {shlex.join(command)}", flush=True)
    try:
        run = subprocess.run(command, cwd=SYMBOLS, env={**os.environ, "HOME": str(home)},
                             stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        pytest.fail("xschem did not finish in 120 s")
    print(f"xschem exited with {run.returncode}", flush=True)
    if run.stdout.strip() or run.stderr.strip():
        print(run.stdout + run.stderr, flush=True)

    # judge the netlist rather than the exit code
    # xschem 3.4.7 exits with 10 after every batch netlist, written or not, so only 0 and 10
    # are taken and the netlist itself decides.
    if run.returncode not in (0, 10):
        pytest.fail(f"xschem exited with {run.returncode}")
    if not netlist.is_file():
        pytest.fail(f"xschem wrote no netlist at {netlist}")
    print(f"checking {netlist}", flush=True)
    name, nets = instance_nets(netlist.read_text())
    print(f"{name}: {' '.join(nets)} {NAME}", flush=True)
    check_nets(ports, nets)
    print(f"{name} has its {len(nets)} nets in port order with mode on mode_held", flush=True)
