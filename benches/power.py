#!/usr/bin/env python3
# ============================================================================
# power.py    converter power, analog run and gate-level logic replay
# ============================================================================
"""Power of the converter at 10 MS/s, with its logic and reference current."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.capture import CaptureError, read_codes, read_trim  # noqa: E402
from benches.spice_run import BenchError, environment, measured, ngspice  # noqa: E402

GATES = ROOT / "build/synth/controller.v"
COSIM = ROOT / "build/cosim/controller_cosim.so"

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

# Rising edges at 12.5 ns + k 10 ns, the clock high from the start as in the
# offset deck, and release at 20 ns, so cal_done rises at the 53rd edge after
# release and every later conversion starts on a multiple of 100 ns from
# there.
PERIOD = 10e-9
RELEASE = 20e-9
DONE = 542.5e-9
CONVERSION = 10 * PERIOD

ANALOG_CONVERSIONS = 5
LOGIC_CONVERSIONS = 4

# Input codes, alternating ends so the reference sees its largest steps
CODES = (2, 253, 37, 182, 73, 128, 109, 127)

# d_cosim output pins of the controller, in the capture's column order
CAPTURE = ["valid", *(f"data{bit}" for bit in range(7, -1, -1)), "cal_done", *(f"trim{bit}" for bit in range(4, -1, -1))]

PORTS = ["clk", "rst_n", "dec", "sample", "track", *(f"d{bit}" for bit in range(7, -1, -1)),
         *(f"trim{bit}" for bit in range(4, -1, -1)), "trim_search",
         *(f"data{bit}" for bit in range(7, -1, -1)), "valid", "cal_done"]
OUTPUTS = PORTS[3:]

SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
OUTPUT_PINS = re.compile(r"X|Y|Q|Q_N|HI|LO|COUT|SUM")

# Wire load estimate of the unplaced netlist, a base and a share for each
# input pin on the net (about 10 um of met1 and met2 a sink)
WIRE_BASE = 1e-15
WIRE_PER_SINK = 1e-15


# ----------------------------------------------------------------------------
# Gate-level netlist
# ----------------------------------------------------------------------------

def kit_ports(path):
    """Port order of every subcircuit in the kit's cell netlist."""
    ports = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            ports[words[1]] = words[2:]
    return ports


def _net(name):
    """A Verilog net as a SPICE node: bus bits become name + index.

    Escaped names, which synthesis gives the nets inside generate blocks,
    have their other characters replaced by underscores.
    """
    name = name.strip()
    escaped = name.startswith("\\")
    name = name.lstrip("\\")
    if match := re.fullmatch(r"(\w+)\[(\d+)\]", name):
        name = match[1] + match[2]
    elif escaped:
        name = "escaped_" + re.sub(r"\W", "_", name)
    if not re.fullmatch(r"\w+", name):
        raise BenchError(f"net {name!r} of the gate-level netlist is not a plain name or bus bit")
    return name if name[0].isalpha() else "n" + name


def gate_netlist(verilog, ports):
    """The synthesized controller as .subckt controller_gates with PORTS and vdd vss."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", Path(verilog).read_text(), flags=re.S)
    body = re.search(r"\bmodule\s+controller\s*\(.*?\);(.*)\bendmodule", text, re.S)
    if not body:
        raise BenchError(f"{verilog}: no module controller")

    alias = {}

    def find(net):
        while alias.get(net, net) != net:
            net = alias[net]
        return net

    statements = [part.strip() for part in body[1].split(";")]
    widths = {}
    for statement in statements:
        if match := re.fullmatch(r"(?:input|output|wire)\s*(?:\[(\d+):(\d+)\])?\s*(.+)", statement, re.S):
            for name in match[3].split(","):
                widths[name.strip()] = (int(match[1]), int(match[2])) if match[1] else None

    def bits(expression):
        """Bit names of a net, a bit, a range or a concatenation, MSB first."""
        expression = expression.strip()
        if expression.startswith("{") and expression.endswith("}"):
            return [bit for item in expression[1:-1].split(",") for bit in bits(item)]
        if match := re.fullmatch(r"(\\?[^\s\[]+)\s*\[(\d+):(\d+)\]", expression):
            high, low = int(match[2]), int(match[3])
            step = -1 if high >= low else 1
            return [f"{match[1]}[{index}]" for index in range(high, low + step, step)]
        if re.fullmatch(r"\\?[^\s\[]+(\s*\[\d+\])?", expression):
            span = widths.get(expression)
            if span is None:
                return [expression]
            step = -1 if span[0] >= span[1] else 1
            return [f"{expression}[{index}]" for index in range(span[0], span[1] + step, step)]
        raise BenchError(f"{verilog}: can't read the net expression '{expression[:60]}'")

    instances = []
    for statement in statements:
        if not statement or re.match(r"(input|output|wire)\b", statement):
            continue
        if match := re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, re.S):
            lefts, rights = bits(match[1]), bits(match[2])
            if len(lefts) != len(rights):
                raise BenchError(f"{verilog}: {len(lefts)} bits assigned from {len(rights)} in '{statement[:60]}'")
            for left, right in zip(lefts, rights):
                left, right = find(_net(left)), find(_net(right))
                if left == right:
                    continue
                # ports keep their names
                if left in PORTS:
                    alias[right] = left
                else:
                    alias[left] = right
            continue
        match = re.fullmatch(r"(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*)\)", statement, re.S)
        if not match:
            raise BenchError(f"{verilog}: can't read '{statement[:60]}'")
        cell, name, pins = match[1], match[2], dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", match[3]))
        if cell not in ports:
            raise BenchError(f"{verilog}: {cell} is not in the kit's netlist")
        instances.append((cell, _net(name), {pin: _net(net) for pin, net in pins.items() if net}))

    lines = [f".subckt controller_gates {' '.join(PORTS)} vdd vss"]
    floating = 0
    sinks = {}
    for cell, name, pins in instances:
        nodes = []
        for pin in ports[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in pins:
                nodes.append(find(pins[pin]))
                if not OUTPUT_PINS.fullmatch(pin):
                    sinks[nodes[-1]] = sinks.get(nodes[-1], 0) + 1
            elif OUTPUT_PINS.fullmatch(pin):
                floating += 1
                nodes.append(f"open{floating}")
            else:
                raise BenchError(f"input {pin} of {name} ({cell}) is not connected")
        lines.append(f"x{name} {' '.join(nodes)} {cell}")

    lines.append("")
    for net, count in sorted(sinks.items()):
        lines.append(f"cw_{net} {net} vss {(WIRE_BASE + WIRE_PER_SINK * count) * 1e15:g}f")
    lines.append(".ends controller_gates")
    return "\n".join(lines) + "\n", len(instances)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def supplies(vdd, vref, vcm):
    return f"""
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* the reference pin current is taken after the 100 nF, as the chip draws it
vref_source vref_source 0 {vref}
rref        vref_source vref_pin 10
cref        vref_pin 0 100n
vref_sense  vref_pin vref 0

vcm_source vcm_source 0 {vcm}
rcm        vcm_source vcm 1k

vclk clk_source 0 pulse({vdd} 0 7.5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {RELEASE * 1e9:g}n 0 {RELEASE * 1e9 + 0.1:g}n {vdd})
rrst rst_source rst_n 50
"""


def analog_run(folder, header, netlist, vdd, vref, vcm):
    """Whole converter with d_cosim: supply and reference power, and the decisions."""
    lsb = vref / 256
    points = [f"0 {(CODES[0] + 0.5) * lsb:.6g}"]
    for index in range(1, ANALOG_CONVERSIONS + 1):
        start = (DONE + index * CONVERSION) * 1e9
        before = (CODES[(index - 1) % len(CODES)] + 0.5) * lsb
        after = (CODES[index % len(CODES)] + 0.5) * lsb
        points.append(f"{start:.4f}n {before:.6g} {start + 0.1:.4f}n {after:.6g}")
    start, stop = DONE * 1e9, (DONE + ANALOG_CONVERSIONS * CONVERSION) * 1e9
    loads = "\n".join(f"cl_{name} {name} 0 5f" for name in CAPTURE if not name.startswith("trim"))
    capture = " ".join(f"v({name})" for name in CAPTURE)

    deck = folder / "converter.sp"
    deck.write_text(f"""power: whole converter, calibration then {ANALOG_CONVERSIONS} conversions
.include "{header}"
.include "{netlist}"
.include "{ROOT}/cells/bidrel.spice"
.include "{ROOT}/cells/controller.spice"
.model controller_cosim_model d_cosim simulation="{COSIM}" delay=2n
{supplies(vdd, vref, vcm)}
vin_source vin_source 0 pwl({' '.join(points)})
rin vin_source vin 50

xdut vdda vddd 0 vin vref vcm clk rst_n
+ data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done
+ trim4 trim3 trim2 trim1 trim0 bidrel

* pin loads of the microcontroller's input logic
{loads}

.control
set num_threads=1
save {capture} v(vref) i(vdda) i(vddd) i(vref_sense) v(xdut.dec_logic)
* A 200 ps step is kept here for run time: it integrates the supply charge,
* but a decision near the trip point may come out otherwise than with the
* 50 ps of the dc_codes deck, which changes only which bits switch.
tran 50p {stop + 5:.4f}n 0 200p
meas tran done_time when v(cal_done)={vdd / 2} rise=1
let analog_power = -{vdd} * i(vdda)
let interface_power = -{vdd} * i(vddd)
let reference_power = v(vref) * i(vref_sense)
meas tran analog_average avg analog_power from={start:.4f}n to={stop:.4f}n
meas tran interface_average avg interface_power from={start:.4f}n to={stop:.4f}n
meas tran reference_average avg reference_power from={start:.4f}n to={stop:.4f}n
set wr_vecnames
set wr_singlescale
wrdata converter_codes.txt {capture}
wrdata decisions.txt v(xdut.dec_logic)
.endc

.end
""")
    values = ngspice(deck, folder, 15)
    return {name: measured(values, name, deck.name) for name in ("done_time", "analog_average", "interface_average", "reference_average")}


def decision_source(path, vdd):
    """The recorded decisions as a PWL with 100 ps edges at each vdd / 2 crossing."""
    rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    if not rows:
        raise BenchError(f"{path}: no decisions recorded")
    time = [float(row[0]) for row in rows]
    level = [float(row[1]) > vdd / 2 for row in rows]
    points = [(0.0, vdd * level[0])]
    for index in range(1, len(time)):
        if level[index] != level[index - 1]:
            # linear crossing between the two samples
            instant = time[index - 1]
            span = float(rows[index][1]) - float(rows[index - 1][1])
            if span:
                instant += (vdd / 2 - float(rows[index - 1][1])) / span * (time[index] - time[index - 1])
            points.append((instant - 50e-12, vdd * level[index - 1]))
            points.append((instant + 50e-12, vdd * level[index]))
    return " ".join(f"{instant * 1e9:.4f}n {value:.4g}" for instant, value in points), len(points) // 2


def logic_run(folder, header, vdd, kit):
    """The synthesized controller alone on the kit's cells, replaying the decisions."""
    subcircuit, cells = gate_netlist(GATES, kit_ports(kit))
    (folder / "controller_gates.spice").write_text(subcircuit)
    pwl, transitions = decision_source(folder / "decisions.txt", vdd)
    start, stop = DONE * 1e9, (DONE + LOGIC_CONVERSIONS * CONVERSION) * 1e9

    # The input buffers stand in for the clock and reset drivers, so they are
    # on the core supply. The outputs drive kit buffers as in the top, on a
    # supply of their own, because the converter run counts those.
    receivers = "\n".join(f"xrx_{name} {name}_pin 0 0 vcore vcore {name} sky130_fd_sc_hd__buf_2" for name in ("clk", "rst_n", "dec"))
    loads = "\n".join(f"xload_{name} {name} 0 0 vpads vpads {name}_load sky130_fd_sc_hd__buf_2\ncw_{name} {name} 0 5f" for name in OUTPUTS)
    capture = " ".join(f"v({name})" for name in CAPTURE)

    deck = folder / "logic.sp"
    deck.write_text(f"""power: synthesized controller, {cells} kit cells, decisions replayed
.include "{header}"
.include "{kit}"
.include "controller_gates.spice"

* KLU takes a quarter off this all-digital run
.option klu

vcore vcore 0 {vdd}
vpads vpads 0 {vdd}

vclk clk_source 0 pulse({vdd} 0 7.5n 100p 100p 4.9n 10n)
rclk clk_source clk_pin 50
vrst rst_source 0 pwl(0 0 {RELEASE * 1e9:g}n 0 {RELEASE * 1e9 + 0.1:g}n {vdd})
rrst rst_source rst_n_pin 50
vdec dec_source 0 pwl({pwl})
rdec dec_source dec_pin 50

{receivers}

xcore {' '.join(PORTS)} vcore 0 controller_gates

{loads}

.control
set num_threads=1
save {capture} i(vcore)
tran 20p {stop + 12:.4f}n 0 100p
meas tran done_time when v(cal_done)={vdd / 2} rise=1
let logic_power = -{vdd} * i(vcore)
meas tran logic_average avg logic_power from={start:.4f}n to={stop:.4f}n
set wr_vecnames
set wr_singlescale
wrdata logic_codes.txt {capture}
.endc

.end
""")
    values = ngspice(deck, folder, 15)
    return {name: measured(values, name, deck.name) for name in ("done_time", "logic_average")} | {"transitions": transitions, "cells": cells}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        vref = float(environment("SIGNOFF_VREF"))
        vcm = float(environment("SIGNOFF_VCM"))
        kit = Path(environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

        subprocess.run(["make", "-s", "-C", str(ROOT), "cosim", "synth"], check=True, stdout=subprocess.DEVNULL)

        analog = analog_run(folder, header, netlist, vdd, vref, vcm)
        logic = logic_run(folder, header, vdd, kit)

        # The replay is only this converter's activity if the gate-level
        # controller ends calibration on the same clock with the same trim and
        # returns the same codes.
        for name, run in (("converter", analog), ("logic", logic)):
            if abs(run["done_time"] - DONE) > PERIOD / 2:
                raise BenchError(f"cal_done of the {name} run rose at {run['done_time'] * 1e9:.2f} ns, not near {DONE * 1e9:.1f} ns")
        converter_codes = read_codes(folder / "converter_codes.txt", vdd)
        logic_codes = read_codes(folder / "logic_codes.txt", vdd)
        if len(logic_codes) < LOGIC_CONVERSIONS or logic_codes[:LOGIC_CONVERSIONS] != converter_codes[:LOGIC_CONVERSIONS]:
            raise BenchError(f"the gate-level controller returned {logic_codes}, the converter {converter_codes}")
        if read_trim(folder / "logic_codes.txt", vdd) != read_trim(folder / "converter_codes.txt", vdd):
            raise BenchError("the gate-level controller calibrated to another trim code")
    except (BenchError, CaptureError, subprocess.CalledProcessError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    # interface_uw is the kit buffers between the controller and the analog,
    # on vddd in the converter run, which the gate-level run leaves out
    figures = {
        "analog_uw": analog["analog_average"] * 1e6,
        "reference_uw": analog["reference_average"] * 1e6,
        "interface_uw": analog["interface_average"] * 1e6,
        "logic_uw": logic["logic_average"] * 1e6,
    }
    figures["total_uw"] = sum(figures.values())
    print(f"note: {ANALOG_CONVERSIONS} conversions in the converter run, {LOGIC_CONVERSIONS} in the logic run "
          f"({logic['cells']} cells, {logic['transitions']} decision edges replayed), codes {converter_codes[:LOGIC_CONVERSIONS]} agree")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
