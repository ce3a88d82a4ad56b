#!/usr/bin/env python3
"""Command bench of the behavioural model: block runs, fit, the regulator on transistors, comparison."""
import csv
import glob
import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import gulvo  # noqa: E402
import loopgain  # noqa: E402
import spice_run  # noqa: E402

V_REF = 0.45
# bench_core_sources in benches/common.inc: 0.2 Ohm in series with the supply
SUPPLY_RESISTANCE = 0.2
LINE_STEP = 0.03
# the amplifier's output is swept to this far below its supply
OTA_HEADROOM = 0.12
PASS_DRAIN_LEVELS = [0.8, 0.84, 0.87, 0.9, 0.93, 0.96, 1.0, 1.04]
PASS_CAP_GATE_LEVELS = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]
MISMATCH_COPIES = 100
MISMATCH_SEED = 7
DC_LOADS_MA = [0.1, 0.2, 0.3, 0.5, 0.75, 1, 1.5, 2, 2.5, 3, 3.5, 4, 4.5, 5]
STABILITY_LOADS_MA = [0.1, 1, 5]
STABILITY_CPAR_PF = [20, 100]
NOISE_LOAD_MA = 0.1
NOISE_CPAR_PF = 100
CAP_FREQUENCY = 1e5
POLE_FIT_HZ = (2e5, 2e6)
# FB's capacitance and its high-frequency ratio are read around the crossover; the fitted beta(s) is checked against
# the divider run from 1 kHz to 10 MHz
FB_FIT_HZ = (2e5, 2e6)
FB_CHECK_HZ = (1e3, 1e7)
# the trim selector: TSEL0 to TSEL15 join FINE0 to FINE15 to FB, and the decoder drives TSEL[c + 8] for code c
# (cells/gulvo_trimsel.spice, cells/gulvo_core.spice), so TSEL8 is code 0, the first release's FB position
TRIM_SELECTS = 16
CODE_ZERO_SELECT = 8
# drop across each rhigh unit in the unit deck: a main unit of the divider drops about 25 mV at 0.9 V, a fine unit
# about 1 mV; at tt the kit's rhigh gave r_f / r_u = 1.01706 (1.5 um by 9 um against 2 um by 12 um) with 1, 20 and
# 25 mV across both units and with 20 mV about 0.05, 0.45 and 0.85 V, its sixth digit unchanged
UNIT_DROP = 0.02
CORE_PORTS = (["VIN", "VSS", "VREF", "IBN", "FB", "FBIN", "VOUT", "TLO", "THI", "BOOST_EN"]
              + [f"TSEL{index}" for index in range(TRIM_SELECTS)])
DIVIDER_PORTS = ["VOUT", "TLO", "THI", "VSS"] + [f"FINE{index}" for index in range(TRIM_SELECTS)]


# ngspice runs through the runner that the trim bench uses too; its error is the bench's
BenchError = spice_run.SpiceError
FAILURE = spice_run.FAILURE
run_deck = spice_run.run_deck


def read_table(path, columns):
    """A wrdata file with a header line; every value finite, exactly `columns` columns."""
    try:
        with open(path) as handle:
            header = handle.readline()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    if not header.split() or data.size == 0:
        raise BenchError(f"{path} is empty")
    if data.shape[1] != columns:
        raise BenchError(f"{path} has {data.shape[1]} columns, expected {columns}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not a number")
    return data


def tagged(output, tag, count, columns=None):
    """Values echoed by a deck as 'tag value ...', `columns` values a line where given."""
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError:
                raise BenchError(f"garbled line: {line}")
            if columns is not None and len(rows[-1]) != columns:
                raise BenchError(f"expected {columns} values in: {line}")
    if len(rows) != count:
        raise BenchError(f"expected {count} lines '{tag}', found {len(rows)}")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise BenchError(f"a '{tag}' value is not a number")
    return values


# netlists

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE value such as 2u, 1.5e-6 or 3meg."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise BenchError(f"unread value: {text}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    """A netlist's lines with '+' continuations joined, comments and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation with no line before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(line):
    """An X line: (name, nodes, cell, parameters)."""
    fields = line.split()
    plain = [field for field in fields[1:] if "=" not in field and field.lower() != "params:"]
    if len(plain) < 2:
        raise BenchError(f"unread instance line: {line}")
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, _, value = field.partition("=")
            parameters[key.lower()] = value
    return fields[0], plain[:-1], plain[-1], parameters


def subcircuits(text):
    """Every .subckt of a netlist: name -> (ports, instance lines)."""
    found, current = {}, None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None or len(fields) < 2:
                raise BenchError(f"unread subcircuit line: {line}")
            ports = [field for field in fields[2:] if "=" not in field and field.lower() != "params:"]
            current = fields[1].lower()
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(f".ends with no .subckt: {line}")
            current = None
        elif current is not None and keyword[:1] == "x":
            found[current][1].append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    return found


def core_ports(netlist_text):
    """The ports of gulvo_core in the netlist that signoff gives; they must be the ones the regulator deck wires."""
    cells = subcircuits(netlist_text)
    if "gulvo_core" not in cells:
        raise BenchError("the netlist holds no gulvo_core")
    ports = [port.upper() for port in cells["gulvo_core"][0]]
    if ports != CORE_PORTS:
        raise BenchError(f"gulvo_core's ports are {' '.join(ports)}, expected {' '.join(CORE_PORTS)}")
    return ports


def chain(edges, what):
    """A string of equal two-terminal units from one end to the other: its nodes, and each node's place counted in
    units from the first, a step of 1 / n between two nodes that n units join in parallel. A branch, loop or break
    fails."""
    parallel = {}
    for a, b in edges:
        pair = tuple(sorted((a, b)))
        parallel[pair] = parallel.get(pair, 0) + 1
    neighbours = {}
    for a, b in parallel:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    ends = sorted(node for node, near in neighbours.items() if len(near) == 1)
    if len(ends) != 2 or any(len(near) > 2 for near in neighbours.values()) or len(parallel) != len(neighbours) - 1:
        raise BenchError(f"the {what} is not one unbroken string")
    path, places = [ends[0]], [0.0]
    while len(path) < len(neighbours):
        following = [node for node in neighbours[path[-1]] if len(path) < 2 or node != path[-2]]
        if len(following) != 1:
            raise BenchError(f"the {what} is not one unbroken string")
        places.append(places[-1] + 1.0 / parallel[tuple(sorted((path[-1], following[0])))])
        path.append(following[0])
    if path[-1] != ends[1]:
        raise BenchError(f"the {what} is not one unbroken string")
    return path, places


def divider_structure(text):
    """The divider's two strings from its schematic: the main string from VSS to VOUT, the shunt of fine units
    across two of its nodes, and the place of each FINE port on the shunt. Places are counted in units of each
    string (n units in parallel count 1 / n). Dummies (both ends on one net) are left out."""
    cells = subcircuits(text)
    if "gulvo_divider" not in cells:
        raise BenchError("no gulvo_divider in the divider's netlist")
    ports, lines = cells["gulvo_divider"]
    ports = [port.upper() for port in ports]
    if sorted(ports) != sorted(DIVIDER_PORTS):
        raise BenchError(f"gulvo_divider's ports are {' '.join(ports)}, expected {' '.join(DIVIDER_PORTS)}")
    groups = {}
    for line in lines:
        name, nodes, cell, parameters = instance(line)
        if cell.lower() != "rhigh" or len(nodes) != 3:
            raise BenchError(f"the divider holds a device that is not a three-terminal rhigh: {line}")
        if "w" not in parameters or "l" not in parameters:
            raise BenchError(f"a divider unit without w and l: {line}")
        a, b = nodes[0].upper(), nodes[1].upper()
        if a == b:
            continue
        size = tuple(sorted((key, spice_number(value)) for key, value in parameters.items()))
        groups.setdefault(size, []).append((a, b))
    if len(groups) != 2:
        raise BenchError(f"the divider has units of {len(groups)} sizes, expected main units and fine units")
    strings = {size: chain(edges, f"string of {dict(size)} units") for size, edges in groups.items()}
    main = [size for size, (path, _) in strings.items() if {path[0], path[-1]} == {"VSS", "VOUT"}]
    if len(main) != 1:
        raise BenchError("no string of one size runs from VSS to VOUT")
    main = main[0]
    fine = next(size for size in strings if size != main)

    def from_first(path, places, first):
        """Places counted from the end named `first`."""
        if path[0] == first:
            return dict(zip(path, places))
        return {node: places[-1] - place for node, place in zip(path, places)}

    main_path, main_places = strings[main]
    main_at = from_first(main_path, main_places, "VSS")
    fine_path, fine_places = strings[fine]
    if fine_path[0] not in main_at or fine_path[-1] not in main_at:
        raise BenchError("the fine string does not end on the main string")
    low_end = min((fine_path[0], fine_path[-1]), key=lambda node: main_at[node])
    fine_at = from_first(fine_path, fine_places, low_end)
    high_end = fine_path[-1] if low_end == fine_path[0] else fine_path[0]
    if "THI" not in main_at or "TLO" not in main_at:
        raise BenchError("THI or TLO is not on the main string")
    taps = []
    for index in range(TRIM_SELECTS):
        port = f"FINE{index}"
        if port not in fine_path[1:-1]:
            raise BenchError(f"{port} is not an inner node of the fine string")
        taps.append(fine_at[port])
    return {"units": main_at["VOUT"], "shunt_from": main_at[low_end], "shunt_to": main_at[high_end],
            "fine_units": fine_at[high_end], "tap_nodes": taps, "thi": main_at["THI"], "tlo": main_at["TLO"],
            "main_size": dict(main), "fine_size": dict(fine)}


# decks

def header_lines(header_path):
    return f'.include "{header_path}"\n'


def mismatch_header(header_path, folder):
    """The corner's header with the kit's mismatch sections of MOS and resistor models."""
    with open(header_path) as handle:
        lines = handle.read().splitlines()
    out, swapped = [], 0
    for line in lines:
        match = re.match(r"^\.lib\s+(\S+/corner(MOSlv|RES)\.lib)\s+(\w+)\s*$", line)
        if match and not match.group(3).endswith("_mismatch"):
            line = f".lib {match.group(1)} {match.group(3)}_mismatch"
            swapped += 1
        line = re.sub(r"seed=\d+", f"seed={MISMATCH_SEED}", line)
        out.append(line)
    if swapped != 2:
        raise BenchError(f"{header_path}: found {swapped} of the 2 model sections to turn mismatch on in")
    path = os.path.join(folder, "header_mismatch.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")
    return path


def ota_servo(index, target="target"):
    # the servo holds the output at the target at DC only; 1 GH is open from 1 kHz up
    return (f"Ibias{index} ibn{index} 0 1u\n"
            f"Bservo{index} servo{index} 0 V = 0.45 + v({target}) - v(out{index})\n"
            f"Lservo{index} servo{index} inp{index} 1e9\n")


def ota_ac_levels(supply):
    """Every 0.1 V from 0.15 V, and the top of the amplifier's sweep at the lowest supply."""
    top = round(supply - LINE_STEP - OTA_HEADROOM, 3)
    return [round(level, 3) for level in np.arange(0.15, top - 0.05, 0.1)] + [top]


def ota_deck(header, supply):
    levels = " ".join(f"{level:g}" for level in ota_ac_levels(supply))
    return f"""gulvo model: error amplifier alone, from its schematic
{header_lines(header)}.include "{ROOT}/cells/gulvo_ota.spice"
Vsupply vin 0 {supply}
Vinn inn 0 {V_REF}
Vtarget target 0 0.6

* input needed against output level
XDC vin 0 inn inp1 ibn1 out1 gulvo_ota
{ota_servo(1)}Cload1 out1 0 1p

* transconductance, output at ac ground through 1 F
XGM vin 0 inn inp2 ibn2 out2 gulvo_ota
{ota_servo(2)}Cdrive2 drive2 inp2 1
Vdrive2 drive2 0 DC 0 AC 1
Cshort2 out2 sense2 1
Vsense2 sense2 0 0

* output admittance, inputs at ac ground
XYO vin 0 inn inp3 ibn3 out3 gulvo_ota
{ota_servo(3)}Cground3 inp3 0 1
Cdrive3 drive3 out3 1
Vdrive3 drive3 0 DC 0 AC 1

.control
set wr_singlescale
set wr_vecnames
foreach step -1 0 1
  let level = {supply} + $step * {LINE_STEP}
  let top = level - {OTA_HEADROOM}
  alter vsupply dc = $&level
  dc Vtarget 0.1 $&top 0.005
  wrdata ota_dc_{{$step}}.txt v(out1) v(inp1) v(vin)
  destroy
end
alter vsupply dc = {supply}
foreach level {levels}
  alter vtarget dc = $level
  ac dec 20 1k 100meg
  wrdata ota_ac_{{$level}}.txt v(out2) i(vsense2) i(vdrive3)
  destroy
end
.endc
.end
"""


def pass_deck(header, supply):
    drains = " ".join(f"{level:g}" for level in PASS_DRAIN_LEVELS)
    gates = " ".join(f"{level:g}" for level in PASS_CAP_GATE_LEVELS if level < supply - 0.1)
    return f"""gulvo model: pass device with its miller capacitor, from its schematic
{header_lines(header)}.include "{ROOT}/cells/gulvo_pass.spice"
Vsupply vin 0 {supply}
Vgate gate 0 DC 0.6 AC 1
Vdrain vout 0 0.9
XPASS vin gate vout gulvo_pass
.control
set wr_singlescale
set wr_vecnames
foreach drain {drains}
  alter vdrain dc = $drain
  dc Vgate 0 {supply - 0.05:.3f} 0.002
  wrdata pass_dc_{{$drain}}.txt i(vdrain)
  destroy
end
alter vdrain dc = 0.9
foreach gate {gates}
  alter vgate dc = $gate
  ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}
  wrdata pass_ac_{{$gate}}.txt i(vgate) i(vdrain)
  destroy
end
.endc
.end
"""


def fine_nodes(prefix="fine", code_zero_node=None):
    """The nets of FINE0 to FINE15, PREFIX and the index; the code-0 tap named code_zero_node if given."""
    return " ".join(code_zero_node if index == CODE_ZERO_SELECT and code_zero_node else f"{prefix}{index}"
                    for index in range(TRIM_SELECTS))


def code_zero_selects(high):
    """TSEL0 to TSEL15 at trim code 0: TSEL8 on `high`, the others on 0."""
    return " ".join(high if index == CODE_ZERO_SELECT else "0" for index in range(TRIM_SELECTS))


def units_deck(header, structure):
    """One main and one fine unit of the divider, each across the same drop about VREF, the bulk on VSS."""
    def sizes(size):
        return " ".join(f"{key}={value:g}" for key, value in size.items())
    return f"""gulvo model: one main and one fine rhigh unit of the divider, valued by the kit's model at the corner
{header_lines(header)}Vhigh high 0 {V_REF + UNIT_DROP / 2:g}
Vlow low 0 {V_REF - UNIT_DROP / 2:g}
Vmain high main 0
XMAIN main low 0 rhigh {sizes(structure["main_size"])}
Vfine high fine 0
XFINE fine low 0 rhigh {sizes(structure["fine_size"])}
.control
op
let r_main = (v(high) - v(low)) / i(vmain)
let r_fine = (v(high) - v(low)) / i(vfine)
echo "units $&r_main $&r_fine"
.endc
.end
"""


def divider_deck(header, supply):
    taps = " ".join(f"$&tap{index}" for index in range(TRIM_SELECTS))
    ratios = "\n".join(f"let tap{index} = v(fine{index}) / v(vout)" for index in range(TRIM_SELECTS))
    return f"""gulvo model: divider alone, from its schematic, FB behind the trim selector and its filter at code 0, loaded by
* the error amplifier's input and the boost path's release comparator as in gulvo_core
{header_lines(header)}.include "{ROOT}/cells/gulvo_divider.spice"
.include "{ROOT}/cells/gulvo_trimsel.spice"
.include "{ROOT}/cells/gulvo_ota.spice"
.include "{ROOT}/cells/gulvo_boost.spice"
Vsupply vin 0 {supply}
Vout vout 0 DC 0.9 AC 1
Vref vref 0 {V_REF}
XDIV vout tlo thi 0 {fine_nodes()} gulvo_divider
XTRIM 0 vout {fine_nodes()} {code_zero_selects("vin")} fb gulvo_trimsel
XOTA vin 0 inn fb ibn out gulvo_ota
* the boost path enabled, its gate node on the amplifier's output as in the core
XBOOST vin 0 vout fb vref out ibn vin gulvo_boost
Ibias ibn 0 1u
* servo on the inverting input holds the amplifier's output at 0.6 V at DC only
Bservo servo 0 V = v(fb) + v(out) - 0.6
Lservo servo inn 1e9
Cload out 0 1p
* FB's impedance: 1 A into FB with VOUT at ac ground, in the second ac run
Ifb 0 fb DC 0 AC 0
.control
set wr_singlescale
set wr_vecnames
op
let beta = v(fb) / v(vout)
let resistance = v(vout) / -i(vout)
echo "divider_dc $&beta $&resistance"
{ratios}
echo "divider_taps {taps}"
ac dec 20 1k 1g
wrdata divider_ac.txt v(fb)
destroy
alter @vout[acmag] = 0
alter @ifb[acmag] = 1
ac dec 20 1k 1g
wrdata divider_zfb.txt v(fb)
.endc
.end
"""


def cmim_lines(text):
    """cap_cmim instances of a netlist: (node, node, w, l)."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][:1].upper() == "X" and "cap_cmim" in fields:
            position = fields.index("cap_cmim")
            values = dict(field.split("=", 1) for field in fields[position + 1:] if "=" in field)
            if "w" not in values or "l" not in values or position != 3:
                raise BenchError(f"unread cap_cmim line: {line}")
            found.append((fields[1], fields[2], values["w"], values["l"]))
    return found


def capacitor_deck(header, groups):
    """Each group of cap_cmim units between its own driven node and ground, valued at the corner."""
    lines = [f"gulvo model: cap_cmim units valued by the kit's model at the corner", header_lines(header).strip()]
    for name, units in groups.items():
        lines.append(f"V{name} {name} 0 DC 0 AC 1")
        for index, (_, _, width, length) in enumerate(units):
            lines.append(f"X{name}{index} {name} 0 cap_cmim w={width} l={length}")
    lines += [".control", f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}"]
    for name in groups:
        lines.append(f"let c_{name} = -imag(i(v{name})) / (2 * pi * {CAP_FREQUENCY:g})")
        lines.append(f'echo "capacitance $&c_{name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_deck(header, supply):
    lines = ["gulvo model: mismatch of the error amplifier and the divider, one draw per copy, from the schematics;",
             "* each divider's FINE8, trim code 0's tap, is its FB",
             header_lines(header).strip(),
             f'.include "{ROOT}/cells/gulvo_ota.spice"',
             f'.include "{ROOT}/cells/gulvo_divider.spice"',
             f"Vsupply vin 0 {supply}", f"Vinp inp 0 {V_REF}", "Vout vout 0 0.9"]
    # each amplifier follows on its inverting input with a 0.15 V shift, so its output sits near 0.6 V and
    # INP - INN is its offset
    for index in range(MISMATCH_COPIES):
        lines.append(f"XOTA{index} vin 0 inn{index} inp ibn{index} out{index} gulvo_ota")
        lines.append(f"Ibias{index} ibn{index} 0 1u")
        lines.append(f"Vshift{index} out{index} inn{index} 0.15")
        lines.append(f"XDIV{index} vout tlo{index} thi{index} 0 {fine_nodes(f'fine{index}_', f'fb{index}')} "
                     "gulvo_divider")
    lines += [".control", "op"]
    for index in range(MISMATCH_COPIES):
        lines.append(f"let offset = v(inp) - v(inn{index})")
        lines.append(f"let beta = v(fb{index}) / v(vout)")
        lines.append(f'echo "mismatch $&offset $&beta"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


BENCH_RESISTORS = ["rsupply", "rreference", "rbias"]


def noise_vectors(divider_instances):
    return (["onoise_spectrum"] + [f"onoise_n.xcore.{instance}.nr1" for instance in divider_instances]
            + [f"onoise_r.xsources.{name}" for name in BENCH_RESISTORS])


def regulator_deck(header, netlist, supply, noisy_instances, filter_nodes=(), part="loop"):
    """The core as signoff gives it (extracted or its schematic), with the sources and neighbours of
    benches/regulation.sp and stability.sp. part "loop": the load sweep, line points and Tian points, on the
    header's solver; part "noise": the noise run alone, on ngspice's default solver, since .noise refuses KLU."""
    if part not in ("loop", "noise"):
        raise BenchError(f"no regulator deck part {part}")
    loads = " ".join(f"{load * 1e-3:g}" for load in DC_LOADS_MA)
    points = [(load, cpar) for load in STABILITY_LOADS_MA for cpar in STABILITY_CPAR_PF]
    tian = []
    for index, (load, cpar) in enumerate(points):
        tian.append(f"""alterparam iload={load:g}m
alterparam cpar={cpar:g}p
alterparam vac=1
alterparam iac=0
reset
ac dec 20 100 1g
wrdata tian_v_{index}.txt v(fbin) i(vprobe)
destroy
alterparam vac=0
alterparam iac=1
reset
ac dec 20 100 1g
wrdata tian_i_{index}.txt v(fbin) i(vprobe)
destroy""")
    tian = "\n".join(tian)
    nodesets = " ".join(f"v(xcore.{node})={V_REF:g}" for node in filter_nodes)
    solver = "* ngspice's .noise does not run with the KLU solver, which the header may select\n.option sparse\n"
    loop = f"""foreach load {loads}
  alterparam iload=$load
  reset
  op
  let out = v(vout)
  let supply_pin = v(vin)
  echo "regulator_dc $load $&out $&supply_pin"
  destroy
end
foreach step -1 1
  let level = {supply} + $step * {LINE_STEP}
  alterparam supply=$&level
  alterparam iload=1m
  reset
  op
  let out = v(vout)
  let supply_pin = v(vin)
  echo "regulator_line $&supply_pin $&out"
  destroy
end
alterparam supply={supply}
{tian}"""
    noise = f"""alterparam iload={NOISE_LOAD_MA:g}m
alterparam cpar={NOISE_CPAR_PF:g}p
alterparam vac=0
alterparam iac=0
reset
noise v(vout) vprobe dec 20 10 10meg 1
let total = noise2.onoise_total
echo "regulator_noise $&total"
setplot noise1
wrdata noise_spectrum.txt {" ".join(noise_vectors(noisy_instances))}"""
    return f"""gulvo model: the regulator on transistors, the core that signoff gives ({part})
{header_lines(header)}{solver if part == "noise" else ""}.include "{netlist}"
.include "{ROOT}/benches/common.inc"
.param iload=1m cpar=100p vac=1 iac=0 supply={supply}
XSOURCES vin vref ibn bench_core_sources level={{supply}}
* BOOST_EN on VIN; TSEL8 on VIN, trim code 0
XCORE vin 0 vref ibn fb fbin vout tlo thi vin {code_zero_selects("vin")} gulvo_core
XNEXT vin vref vout thi tlo ibn bench_core_next
XISLAND vout bench_island iload={{iload}} cpar={{cpar}}
Vprobe fb fbin DC 0 AC {{vac}}
Iprobe 0 fbin DC 0 AC {{iac}}
* without it, the operating point of the first Tian point at slow_cold, on the core's schematic with the shunt's
* doubled end units, gave up gmin stepping before source stepping found it
* the FB filter's inner nets, which carry no DC current, sit at FB's level; without them the operating points at
* 5 mA gave up gmin stepping before source stepping found them, at tt on the core's schematic
.nodeset v(vout)=0.9 v(fb)=0.45 v(fbin)=0.45 {nodesets}
.control
set wr_singlescale
set wr_vecnames
{loop if part == "loop" else noise}
.endc
.end
"""


# fits

def complex_columns(data, first):
    return data[:, first] + 1j * data[:, first + 1]


def pole_from_phase(frequency, response):
    """Single pole whose phase matches the response's over POLE_FIT_HZ: tan(-phi) = f / f_p."""
    band = (frequency >= POLE_FIT_HZ[0]) & (frequency <= POLE_FIT_HZ[1])
    if band.sum() < 3:
        raise BenchError("too few points in the pole fit band")
    lag = np.tan(-np.angle(response[band] / response[0]))
    if np.any(lag <= 0):
        raise BenchError("the response does not lag in the pole fit band")
    return float(np.sum(frequency[band] ** 2) / np.sum(frequency[band] * lag))


def fit_ota(folder, supply):
    curves = []
    for step in (-1, 0, 1):
        data = read_table(os.path.join(folder, f"ota_dc_{step}.txt"), 4)
        level, needed, v_in = data[:, 1], data[:, 2] - V_REF, data[:, 3]
        if np.any(np.diff(level) <= 0):
            raise BenchError(f"error amplifier output does not follow the servo at supply step {step}")
        curves.append((float(np.mean(v_in)), level, needed))
    low = max(curve[1][0] for curve in curves)
    high = min(curve[1][-1] for curve in curves)
    grid = np.linspace(low, high, 200)
    table = np.array([np.interp(grid, level, needed) for _, level, needed in curves])
    g_ma, g_oa, c_oa, poles = [], [], [], []
    for level in ota_ac_levels(supply):
        data = read_table(os.path.join(folder, f"ota_ac_{level:g}.txt"), 7)
        frequency = data[:, 0]
        transconductance = complex_columns(data, 3)
        admittance = -complex_columns(data, 5)
        g_ma.append(transconductance[0].real)
        g_oa.append(admittance[0].real)
        at = np.argmin(abs(frequency - CAP_FREQUENCY))
        c_oa.append(admittance[at].imag / (2 * np.pi * frequency[at]))
        poles.append(pole_from_phase(frequency, transconductance))
    if min(g_ma) <= 0 or min(g_oa) <= 0:
        raise BenchError("error amplifier transconductance or output conductance is not positive")
    return gulvo.Ota(grid, np.array([curve[0] for curve in curves]), table, np.array(ota_ac_levels(supply)),
                     np.array(g_ma), np.array(g_oa), float(np.median(c_oa)), float(np.median(poles)))


def fit_pass(folder, supply, c_c_schematic):
    rows, v_sg = [], None
    for drain in sorted(PASS_DRAIN_LEVELS, reverse=True):
        data = read_table(os.path.join(folder, f"pass_dc_{drain:g}.txt"), 2)
        gate_source = supply - data[::-1, 0]
        keep = gate_source >= 0.1
        v_sg = gate_source[keep]
        rows.append(data[::-1, 1][keep])
    gates = sorted((level for level in PASS_CAP_GATE_LEVELS if level < supply - 0.1), reverse=True)
    c_gp, c_gd = [], []
    omega = 2 * np.pi * CAP_FREQUENCY
    for gate in gates:
        data = read_table(os.path.join(folder, f"pass_ac_{gate:g}.txt"), 5)
        total = -data[0, 2] / omega
        to_drain = data[0, 4] / omega
        c_gp.append(total - to_drain)
        c_gd.append(to_drain - c_c_schematic)
    if min(c_gp) <= 0 or min(c_gd) <= 0:
        raise BenchError("pass device capacitances are not positive")
    return gulvo.PassDevice(v_sg, supply - np.array(sorted(PASS_DRAIN_LEVELS, reverse=True)), np.array(rows),
                            supply - np.array(gates), np.array(c_gp), np.array(c_gd))


def divider_taps(output):
    """FINE0 to FINE15 over VOUT in the divider's schematic; each must lie between 0 and 1."""
    taps = tagged(output, "divider_taps", 1, TRIM_SELECTS)[0]
    if len(taps) != TRIM_SELECTS or np.any(taps <= 0) or np.any(taps >= 1):
        raise BenchError(f"divider taps {taps} are not {TRIM_SELECTS} ratios between 0 and 1")
    return taps


def fit_trim(structure, output):
    """The trim string: the divider schematic's structure and r_f / r_u from the unit deck."""
    r_main, r_fine = tagged(output, "units", 1, 2)[0]
    if r_main <= 0 or r_fine <= 0:
        raise BenchError(f"rhigh units of {r_main} and {r_fine} Ohm")
    trim = gulvo.TrimString(structure["units"], structure["shunt_from"], structure["shunt_to"],
                            structure["fine_units"], tuple(structure["tap_nodes"]), CODE_ZERO_SELECT,
                            float(r_fine / r_main))
    return trim, float(r_main), float(r_fine)


def fb_filter(frequency, impedance):
    """R_th and C_FB of FB with VOUT at ac ground: its admittance Y = 1 / R_th + s C_FB. R_th from Re Y at the lowest
    frequency, C_FB from Im Y / w over FB_FIT_HZ (around the crossover)."""
    admittance = 1 / np.asarray(impedance)
    band = (frequency >= FB_FIT_HZ[0]) & (frequency <= FB_FIT_HZ[1])
    if band.sum() < 3:
        raise BenchError("too few points in FB's fit band")
    conductance = admittance[0].real
    capacitance = float(np.median(admittance[band].imag / (2 * np.pi * frequency[band])))
    if not (conductance > 0 and capacitance > 0):
        raise BenchError(f"FB's admittance {admittance[0]:.4g} S and {capacitance:.4g} F are not an RC")
    return float(1 / conductance), capacitance


def compensated_divider(frequency, response, beta_dc, tau):
    """beta_hf of beta(s) = (beta_dc + s tau beta_hf) / (1 + s tau) with beta_dc and tau given: beta (1 + s tau) -
    beta_dc = s tau beta_hf, least squares over FB_FIT_HZ."""
    band = (frequency >= FB_FIT_HZ[0]) & (frequency <= FB_FIT_HZ[1])
    if band.sum() < 3:
        raise BenchError("too few points in FB's fit band")
    s = 2j * np.pi * frequency[band]
    left = response[band] * (1 + s * tau) - beta_dc
    right = s * tau
    beta_hf = float(np.sum((np.conj(right) * left).real) / np.sum(abs(right) ** 2))
    if not 0 < beta_hf < 1:
        raise BenchError(f"FB's high-frequency ratio {beta_hf:.4g} is not between 0 and 1")
    return beta_hf


def fit_divider(folder, output, sigma_beta):
    """beta and R_DIV from the operating point; tau = R_th C_FB from FB's impedance, beta_hf from the transfer.
    Returns the Divider, R_th, C_FB and the fit's largest error against the transfer, relative, over FB_CHECK_HZ."""
    beta, resistance = tagged(output, "divider_dc", 1, 2)[0]
    if not 0 < beta < 1 or resistance <= 0:
        raise BenchError(f"divider ratio {beta} or resistance {resistance} out of range")
    transfer = read_table(os.path.join(folder, "divider_ac.txt"), 3)
    impedance = read_table(os.path.join(folder, "divider_zfb.txt"), 3)
    if transfer.shape != impedance.shape or np.any(transfer[:, 0] != impedance[:, 0]):
        raise BenchError("FB's transfer and impedance runs do not share their frequencies")
    frequency, response = transfer[:, 0], complex_columns(transfer, 1)
    r_th, c_fb = fb_filter(frequency, complex_columns(impedance, 1))
    tau = r_th * c_fb
    beta_hf = compensated_divider(frequency, response, float(beta), tau)
    divider = gulvo.Divider(float(beta), float(resistance), beta_hf, tau, sigma_beta)
    check = (frequency >= FB_CHECK_HZ[0]) & (frequency <= FB_CHECK_HZ[1])
    if check.sum() < 3:
        raise BenchError("too few points in FB's check band")
    fitted = divider.transfer(2j * np.pi * frequency[check])
    error = float(np.max(abs(fitted - response[check]) / abs(response[check])))
    return divider, r_th, c_fb, error


def net(node):
    return node.split("__")[0]


def core_parasitics(netlist_text):
    """cap_cmim units of the extracted core and its wiring capacitance around GATE and VOUT."""
    # the boost path's sensing capacitor has its top plate on VOUT, and the trim selector's filter capacitors have
    # theirs on FB; every other unit is the Miller array's
    units = [unit for unit in cmim_lines(netlist_text) if net(unit[0]) not in ("VOUT", "FB")]
    if not units:
        raise BenchError("no Miller cap_cmim in the extracted netlist")
    gate_nets = {net(top) for top, _, _, _ in units}
    bottom_nets = {net(bottom) for _, bottom, _, _ in units}
    if len(gate_nets) != 1 or bottom_nets != {"VOUT"}:
        raise BenchError(f"Miller capacitor between {gate_nets} and {bottom_nets}, expected GATE and VOUT")
    gate = gate_nets.pop()
    between, gate_other, out_other = 0.0, 0.0, 0.0
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or fields[0][:1].upper() != "C":
            continue
        if len(fields) != 4:
            raise BenchError(f"unread capacitor line: {line}")
        try:
            value = float(fields[3])
        except ValueError:
            raise BenchError(f"unread capacitor value: {line}")
        pair = {net(fields[1]), net(fields[2])}
        if pair == {gate, "VOUT"}:
            between += value
        elif gate in pair:
            gate_other += value
        elif "VOUT" in pair:
            out_other += value
    return units, between, gate_other, out_other


def fit_mismatch(output):
    values = tagged(output, "mismatch", MISMATCH_COPIES, 2)
    return float(np.std(values[:, 0], ddof=1)), float(np.std(values[:, 1], ddof=1))


def tian_margins(folder, index):
    voltage = read_table(os.path.join(folder, f"tian_v_{index}.txt"), 5)
    current = read_table(os.path.join(folder, f"tian_i_{index}.txt"), 5)
    if voltage.shape != current.shape or np.any(voltage[:, 0] != current[:, 0]):
        raise BenchError(f"Tian runs {index} do not share their frequencies")
    runs = [complex_columns(voltage, 1), complex_columns(voltage, 3), complex_columns(current, 1),
            complex_columns(current, 3)]
    try:
        pm, ugf, _, _ = loopgain.margins(voltage[:, 0], loopgain.loop_gain(*runs))
    except SystemExit as error:
        raise BenchError(f"Tian run {index}: {error}")
    return pm, ugf


def noise_shares(folder, divider_instances, filter_instances):
    """Output noise integrated from 10 Hz to 10 MHz, and the shares of the divider's rhigh units, of FB's filter's
    rhigh units and of the bench's source resistors, in % of the total power."""
    names = noise_vectors(divider_instances + filter_instances)
    data = read_table(os.path.join(folder, "noise_spectrum.txt"), len(names) + 1)
    frequency = data[:, 0]
    if frequency[0] > 10 * 1.001 or frequency[-1] < 10e6 * 0.999:
        raise BenchError("the noise run does not span 10 Hz to 10 MHz")

    def power(column):
        return float(np.trapezoid(data[:, column] ** 2, frequency))

    total = power(1)
    first_filter = 2 + len(divider_instances)
    first_bench = first_filter + len(filter_instances)
    divider = sum(power(2 + index) for index in range(len(divider_instances)))
    fb_filter = sum(power(first_filter + index) for index in range(len(filter_instances)))
    bench = sum(power(first_bench + index) for index in range(len(BENCH_RESISTORS)))
    if total <= 0:
        raise BenchError("the output noise is zero")
    if divider <= 0:
        raise BenchError("the divider's resistors make no noise in this run")
    if filter_instances and fb_filter <= 0:
        raise BenchError("the FB filter's resistors make no noise in this run")
    return math.sqrt(total), 100 * divider / total, 100 * fb_filter / total, 100 * bench / total


def unit_size(parameters):
    """(w, l) of a resistor unit in nm, to compare sizes written in any SPICE form."""
    if "w" not in parameters or "l" not in parameters:
        raise BenchError(f"an rhigh unit without w and l: {parameters}")
    return tuple(round(spice_number(parameters[key]) * 1e9, 3) for key in ("w", "l"))


def rhigh_units(netlist_text):
    """Every rhigh unit in gulvo_core, through the subcircuits that the netlist defines: its path (x4 in the flat
    extracted core, xdiv.xr1 in its schematic), its two ends and its size. An end on a port of gulvo_core keeps the
    port's name (FB); an inner net is named by its path from gulvo_core (xtrim.rs1). A unit with both ends on one net
    (a dummy) is left out: it makes no noise."""
    cells = subcircuits(netlist_text)
    if "gulvo_core" not in cells:
        raise BenchError("the netlist holds no gulvo_core")
    found = []

    def walk(cell, prefix, nets, depth):
        if depth > 20:
            raise BenchError(f"subcircuits nest deeper than 20 levels at {prefix}")

        def resolve(node):
            return nets.get(node.upper(), prefix + node.lower())

        for line in cells[cell][1]:
            name, nodes, model, parameters = instance(line)
            model = model.lower()
            if model == "rhigh":
                if len(nodes) != 3:
                    raise BenchError(f"unread rhigh line: {line}")
                ends = (resolve(nodes[0]), resolve(nodes[1]))
                if ends[0] != ends[1]:
                    found.append((prefix + name.lower(), ends, unit_size(parameters)))
            elif model in cells:
                ports = cells[model][0]
                if len(ports) != len(nodes):
                    raise BenchError(f"{name} has {len(nodes)} nodes for the {len(ports)} ports of {model}")
                walk(model, f"{prefix}{name.lower()}.",
                     {port.upper(): resolve(node) for port, node in zip(ports, nodes)}, depth + 1)

    walk("gulvo_core", "", {port.upper(): port.upper() for port in cells["gulvo_core"][0]}, 0)
    return found


def rhigh_instances(netlist_text):
    """Paths from gulvo_core to every rhigh unit in it that can make noise."""
    return [path for path, _, _ in rhigh_units(netlist_text)]


def fb_filter_structure(text):
    """The trim selector's filter from its schematic: its rhigh units, all of one size, in one string from the
    switches' common node to FB, and its cap_cmim units with their top plates on FB. Returns the units' size (w, l
    in nm) and their number."""
    cells = subcircuits(text)
    if "gulvo_trimsel" not in cells:
        raise BenchError("no gulvo_trimsel in the trim selector's netlist")
    ports, lines = cells["gulvo_trimsel"]
    expected = (["VSS", "VOUT"] + [f"FINE{index}" for index in range(TRIM_SELECTS)]
                + [f"TSEL{index}" for index in range(TRIM_SELECTS)] + ["FB"])
    if [port.upper() for port in ports] != expected:
        raise BenchError(f"gulvo_trimsel's ports are {' '.join(ports)}, expected {' '.join(expected)}")
    sizes, edges = set(), []
    for line in lines:
        name, nodes, model, parameters = instance(line)
        if model.lower() == "rhigh":
            if len(nodes) != 3:
                raise BenchError(f"unread rhigh line: {line}")
            sizes.add(unit_size(parameters))
            edges.append((nodes[0].upper(), nodes[1].upper()))
    if len(sizes) != 1:
        raise BenchError(f"the FB filter has rhigh units of {len(sizes)} sizes, expected one")
    path, _ = chain(edges, "FB filter")
    if "FB" not in (path[0], path[-1]):
        raise BenchError("the FB filter's string does not end on FB")
    caps = cmim_lines(text)
    if len(caps) != 2 or any(top.upper() != "FB" for top, _, _, _ in caps):
        raise BenchError("the FB filter does not have two cap_cmim units with their top plates on FB")
    if {bottom.upper() for _, bottom, _, _ in caps} != {"VOUT", "VSS"}:
        raise BenchError("the FB filter's capacitors do not go to VOUT and to VSS")
    return sizes.pop(), len(edges)


def split_rhigh(units, filter_size):
    """The divider's units and the FB filter's units (by the filter's unit size) of rhigh_units, and the filter's
    inner nets (not ports of gulvo_core), which the regulator deck sets near V_REF to start its operating point."""
    divider = [path for path, _, size in units if size != filter_size]
    fb_filter = [path for path, _, size in units if size == filter_size]
    inner = sorted({end for _, ends, size in units if size == filter_size for end in ends
                    if end not in CORE_PORTS})
    if not divider:
        raise BenchError("the core holds no divider units")
    if not fb_filter:
        raise BenchError("the core holds no FB filter units")
    return divider, fb_filter, inner


# the bench

def worst_difference(model_values, transistor_values):
    model_values, transistor_values = np.asarray(model_values), np.asarray(transistor_values)
    if model_values.shape != transistor_values.shape or model_values.size == 0:
        raise BenchError("model and transistor figures do not pair up")
    return float(np.max(np.abs(model_values - transistor_values)))


def worst_signed(values):
    """The value farthest from zero, its sign kept."""
    if len(values) == 0:
        raise BenchError("no values to take the worst of")
    return float(max(values, key=abs))


def label(load_ma, cpar_pf=None):
    text = f"{load_ma:g}ma" if cpar_pf is None else f"{load_ma:g}ma_{cpar_pf:g}pf"
    return text.replace(".", "p")


def main():
    started = time.time()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff's environment is incomplete: {error}")
    with open(netlist) as handle:
        netlist_text = handle.read()
    with open(os.path.join(ROOT, "cells", "gulvo_pass.spice")) as handle:
        schematic_units = cmim_lines(handle.read())
    # the trim string as the divider's schematic draws it; a divider that is not a main string with a shunt of fine
    # units between THI and TLO has no trim prediction, which the figure model_trim_read = 0 and its row report,
    # and the model's other figures still come out
    with open(os.path.join(ROOT, "cells", "gulvo_divider.spice")) as handle:
        try:
            structure = divider_structure(handle.read())
        except BenchError as error:
            print(f"model bench: no trim prediction: {error}", file=sys.stderr)
            structure = None
    with open(os.path.join(ROOT, "cells", "gulvo_trimsel.spice")) as handle:
        filter_size, _ = fb_filter_structure(handle.read())
    core_ports(netlist_text)

    # block runs, schematics
    units, c_between, c_gate_wire, c_out_wire = core_parasitics(netlist_text)
    capacitance = tagged(run_deck(folder, "capacitors", capacitor_deck(header, {"ext": units, "sch": schematic_units})),
                         "capacitance", 2, 1)
    c_c_extracted, c_c_schematic = float(capacitance[0][0]), float(capacitance[1][0])
    run_deck(folder, "ota", ota_deck(header, supply))
    run_deck(folder, "pass", pass_deck(header, supply))
    divider_output = run_deck(folder, "divider", divider_deck(header, supply))
    trim = None
    if structure is not None:
        trim, r_main, r_fine = fit_trim(structure, run_deck(folder, "units", units_deck(header, structure)))
        taps = divider_taps(divider_output)
    sigma_offset, sigma_beta = fit_mismatch(
        run_deck(folder, "mismatch", mismatch_deck(mismatch_header(header, folder), supply)))

    ota = fit_ota(folder, supply)
    device = fit_pass(folder, supply, c_c_schematic)
    divider, r_th, c_fb, fb_fit_error = fit_divider(folder, divider_output, sigma_beta)
    core = gulvo.Core(ota, device, divider, c_c_extracted + c_between, c_gate_wire, c_out_wire, V_REF, sigma_offset)

    # the regulator, transistors
    divider_instances, filter_instances, filter_nodes = split_rhigh(rhigh_units(netlist_text), filter_size)
    # each operating point is judged by the comparison with the model, so gmin stepping that gives up on the way to
    # source stepping does not fail the run
    noisy = divider_instances + filter_instances
    output = run_deck(folder, "regulator", regulator_deck(header, netlist, supply, noisy, filter_nodes, "loop"),
                      failure=spice_run.FAILURE_AFTER_GMIN)
    output += run_deck(folder, "noise", regulator_deck(header, netlist, supply, noisy, filter_nodes, "noise"),
                       failure=spice_run.FAILURE_AFTER_GMIN)
    dc = tagged(output, "regulator_dc", len(DC_LOADS_MA), 3)
    line = tagged(output, "regulator_line", 2, 2)

    def supply_at(load):
        return supply - SUPPLY_RESISTANCE * (load + V_REF / divider.beta / divider.resistance)

    model_dc = [gulvo.vout(core, load, supply_at(load)) for load in dc[:, 0]]
    figures = [("dc_error_mv", 1e3 * worst_difference(model_dc, dc[:, 1]))]
    figures.append(("model_vout_1ma_v", gulvo.vout(core, 1e-3, supply_at(1e-3))))
    for load in STABILITY_LOADS_MA:
        resistance = gulvo.output_resistance(core, load * 1e-3, supply_at(load * 1e-3))
        figures.append((f"rout_model_{label(load)}_ohm", resistance))
    slope = -np.gradient(dc[:, 1], dc[:, 0])
    for load in STABILITY_LOADS_MA:
        figures.append((f"rout_transistors_{label(load)}_ohm",
                        float(np.interp(load * 1e-3, dc[:, 0], slope))))
    figures.append(("line_model_mv_per_v", 1e3 * gulvo.line_regulation(core, 1e-3, supply_at(1e-3))))
    figures.append(("line_transistors_mv_per_v", 1e3 * (line[1, 1] - line[0, 1]) / (line[1, 0] - line[0, 0])))

    points, differences = [], []
    index = 0
    for load in STABILITY_LOADS_MA:
        for cpar in STABILITY_CPAR_PF:
            pm_tian, ugf_tian = tian_margins(folder, index)
            pm_model, ugf_model = gulvo.margins(core, load * 1e-3, cpar * 1e-12, supply_at(load * 1e-3))
            name = label(load, cpar)
            figures += [(f"pm_model_{name}_deg", pm_model), (f"pm_tian_{name}_deg", pm_tian),
                        (f"pm_difference_{name}_deg", pm_model - pm_tian),
                        (f"ugf_model_{name}_mhz", ugf_model / 1e6), (f"ugf_tian_{name}_mhz", ugf_tian / 1e6)]
            points.append((load, cpar, pm_model, pm_tian))
            differences.append(pm_model - pm_tian)
            index += 1
    figures.append(("model_pm_deg", min(point[2] for point in points)))
    figures.append(("pm_difference_worst_deg", worst_signed(differences)))

    v_out = gulvo.vout(core, 1e-3, supply_at(1e-3))
    figures += [("offset_sigma_mv", 1e3 * sigma_offset), ("beta_sigma_ppm", 1e6 * sigma_beta / divider.beta),
                ("vout_3sigma_mv", 3e3 * gulvo.sigma_vout(core, v_out))]
    figures.append(("min_load_ua", 1e6 * gulvo.minimum_load(core, 100e-12, supply)))

    noise, divider_share, filter_share, bench_share = noise_shares(folder, divider_instances, filter_instances)
    figures += [("noise_uvrms", 1e6 * noise), ("noise_divider_pct", divider_share),
                ("noise_fb_filter_pct", filter_share), ("noise_bench_pct", bench_share)]

    point = gulvo.operating_point(core, 0.1e-3, supply_at(0.1e-3))
    terms = gulvo.small_signal(core, point, 100e-12)
    p1, p2, zero = gulvo.poles_and_zero(terms)
    figures += [("beta", divider.beta), ("c_c_pf", core.c_c * 1e12), ("g_ma_us", terms.g_ma * 1e6),
                ("g_mp_0p1ma_ms", terms.g_mp * 1e3), ("mirror_pole_mhz", ota.mirror_pole_hz / 1e6),
                ("fb_beta_hf", divider.beta_hf), ("fb_tau_us", divider.tau * 1e6),
                ("fb_corner_khz", 1e-3 / (2 * np.pi * divider.tau)), ("fb_r_th_mohm", r_th / 1e6),
                ("fb_c_pf", c_fb * 1e12), ("fb_fit_error_pct", 100 * fb_fit_error), ("p1_0p1ma_100pf_khz", p1 / 1e3),
                ("p2_0p1ma_100pf_mhz", p2 / 1e6), ("rhp_zero_0p1ma_mhz", zero / 1e6)]

    # trim: VOUT(c) = V_REF R_total / R_below(c), against the divider schematic's taps, V_REF / (V_FINE / V_OUT)
    figures.append(("model_trim_read", 0 if structure is None else 1))
    if structure is not None:
        codes = list(trim.codes())
        model_levels = np.array([trim.vout(code, V_REF) for code in codes])
        divider_levels = V_REF / taps
        figures += [("model_trim_step_mv", 1e3 * step) for step in trim.steps(V_REF)]
        figures += [("model_trim_range_up_mv", 1e3 * (trim.vout(codes[-1], V_REF) - trim.vout(0, V_REF))),
                    ("model_trim_range_down_mv", 1e3 * (trim.vout(0, V_REF) - trim.vout(codes[0], V_REF))),
                    ("model_trim_divider_error_mv", 1e3 * worst_difference(model_levels, divider_levels)),
                    ("r_unit_kohm", r_main / 1e3), ("fine_unit_ratio", trim.ratio)]
    figures.append(("bench_seconds", time.time() - started))

    for name, value in figures:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")

    with open(os.path.join(folder, "pm_points.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["iload_ma", "cpar_pf", "pm_model_deg", "pm_tian_deg"])
        writer.writerows(points)
    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        json.dump(parameters(core, trim, supply), handle, indent=1)
    return 0


def parameters(core, trim, supply):
    """The fitted model, for the maps drawn outside CI."""
    def plain(value):
        return value.tolist() if isinstance(value, np.ndarray) else value
    return {"supply": supply,
            "ota": {key: plain(value) for key, value in vars(core.ota).items()},
            "device": {key: plain(value) for key, value in vars(core.device).items()},
            "divider": vars(core.divider),
            "trim": None if trim is None else {key: list(value) if isinstance(value, tuple) else value
                                                for key, value in vars(trim).items()},
            "core": {key: plain(getattr(core, key)) for key in ("c_c", "c_gate_wire", "c_out_wire", "v_ref",
                                                                   "sigma_offset")}}


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, gulvo.ModelError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
