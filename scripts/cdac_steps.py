#!/usr/bin/env python3
"""C_C step bench of the DAC array"""

import bisect
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import parasitics  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SWITCH = ROOT / "cells" / "ccswitch.sp"

SIDES = ("p", "n")
CODES = 32
BIT_UNITS = (1, 2, 4, 8, 16)
LOWER = ("m5", "m4", "m3", "l2", "l1", "l0", "d")
STILL = ("h9", "h8", "h7", "sa", "sb")

# bench timing, ns
EDGE_NS = 0.3
SLOT_NS = 20.0
START_NS = 50.0
READ_BEFORE_EDGE_NS = 0.5
SETTLE_CHECK_NS = 10.0

# a step counts as settled when it moves less than this over the second half of its slot
SETTLE_TOLERANCE_V = 10e-6

# plates are driven through this, the floating nodes held through the hold resistor
SOURCE_OHMS = 100.0
HOLD_OHMS = 1e9

# MID and LOW sit at VSS before the lower part steps up, as in search A of the calibration
MID_HOLD_V = 0.0
MID_SPREAD_V = 0.1

BIT6_WEIGHT = 64.0

# the steps of one side at each code, in the order they are applied
EVENTS = ("bit6_up", "bit6_down", "lower_up", "lower_down")
SLOTS_PER_CODE = 1 + len(EVENTS) * len(SIDES)

ERROR_LINE = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                        r"no such vector|cannot open|could not find|unknown subckt|too (few|many) parameters")


class StepError(Exception):
    pass


# measurement arithmetic

def weights(lower_steps, bit6_steps):
    """Weight of the lower part in LSB, 64 times its step of TOP over that of bit 6."""
    if not lower_steps or len(lower_steps) != len(bit6_steps):
        raise StepError(f"{len(lower_steps)} lower-part steps against {len(bit6_steps)} bit 6 steps")
    found = []
    for code, (lower, bit6) in enumerate(zip(lower_steps, bit6_steps)):
        if not bit6 > 0:
            raise StepError(f"code {code}: bit 6 moved TOP by {bit6 * 1e3:.4f} mV, not up")
        if not lower > 0:
            raise StepError(f"code {code}: the lower part moved TOP by {lower * 1e3:.4f} mV, not up")
        found.append(BIT6_WEIGHT * lower / bit6)
    return found


def require_falling(values):
    """A larger C_C code must lower the weight at every step."""
    if len(values) < 2:
        raise StepError(f"{len(values)} weights, too few to step through")
    for code in range(len(values) - 1):
        if not values[code + 1] < values[code]:
            raise StepError(f"the weight does not fall from code {code} ({values[code]:.4f} LSB) "
                            f"to code {code + 1} ({values[code + 1]:.4f} LSB)")


def largest_change(values):
    """Largest change of the weight between adjacent codes, and the lower code of that pair."""
    if len(values) < 2:
        raise StepError(f"{len(values)} weights, too few to step through")
    changes = [abs(values[code + 1] - values[code]) for code in range(len(values) - 1)]
    biggest = max(changes)
    return biggest, changes.index(biggest)


def balance_code(values):
    """Code, interpolated, at which the weight error (weight - 64) crosses zero."""
    require_falling(values)
    errors = [value - BIT6_WEIGHT for value in values]
    for code in range(len(errors) - 1):
        if errors[code] >= 0 > errors[code + 1]:
            return code + errors[code] / (errors[code] - errors[code + 1])
    if errors[-1] == 0:
        return float(len(errors) - 1)
    raise StepError(f"the weight error stays between {min(errors):+.3f} and {max(errors):+.3f} LSB, "
                    f"so it does not cross zero within codes 0 to {len(errors) - 1}")


def settled_step(times, values, edge, slot, what):
    """Step of a waveform across an edge, read at the end of the slot before and of its own slot."""
    before = value_at(times, values, edge - READ_BEFORE_EDGE_NS * 1e-9)
    after = value_at(times, values, edge + slot - READ_BEFORE_EDGE_NS * 1e-9)
    middle = value_at(times, values, edge + SETTLE_CHECK_NS * 1e-9)
    if abs(after - middle) > SETTLE_TOLERANCE_V:
        raise StepError(f"{what}: TOP still moved by {(after - middle) * 1e6:.1f} uV over the last "
                        f"{(slot * 1e9 - SETTLE_CHECK_NS - READ_BEFORE_EDGE_NS):.1f} ns of its slot")
    return after - before


# waveforms

def read_waveforms(path, count):
    """Time and count vectors from an ngspice wrdata file, which repeats the time before each vector."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"{path}: no such waveform file")
    times, vectors = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise StepError(f"{path}:{number}: {len(words)} columns, expected {2 * count}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise StepError(f"{path}:{number}: a column is not a number") from None
        if times and row[0] <= times[-1]:
            raise StepError(f"{path}:{number}: time does not increase")
        times.append(row[0])
        for index in range(count):
            vectors[index].append(row[2 * index + 1])
    if len(times) < 2:
        raise StepError(f"{path} holds no waveform")
    return times, vectors


def value_at(times, values, when):
    """Value at a time, interpolated between the two nearest points."""
    if not times[0] <= when <= times[-1]:
        raise StepError(f"{when * 1e9:.2f} ns lies outside the waveform, which ends at {times[-1] * 1e9:.2f} ns")
    index = max(1, bisect.bisect_left(times, when))
    share = (when - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


# bench deck

def edge_time(code, slot):
    return (START_NS + (code * SLOTS_PER_CODE + slot) * SLOT_NS) * 1e-9


def event_slot(side, event):
    return 1 + SIDES.index(side) * len(EVENTS) + EVENTS.index(event)


def pwl(levels):
    """PWL text of a source that takes each (time, level) in turn with the bench's edge."""
    points = [(0.0, levels[0][1])]
    for when, level in levels[1:]:
        if level != points[-1][1]:
            points += [(when, points[-1][1]), (when + EDGE_NS * 1e-9, level)]
    return "pwl(" + " ".join(f"{when:.6g} {level:.6g}" for when, level in points) + ")"


def stepping_source(side, high, up_event, down_event):
    levels = [(0.0, 0.0)]
    for code in range(CODES):
        levels.append((edge_time(code, event_slot(side, up_event)), high))
        levels.append((edge_time(code, event_slot(side, down_event)), 0.0))
    return pwl(levels)


def code_source(bit, high):
    levels = [(0.0, 0.0)]
    for code in range(1, CODES):
        levels.append((edge_time(code, 0), high if code & (1 << bit) else 0.0))
    return pwl(levels)


def port_node(port):
    """The bench's node on each port of the cdac subcircuit."""
    match = re.fullmatch(r"(top|mid|low|h9|h8|h7|h6|sa|sb|m5|m4|m3|l2|l1|l0|d|c4|c3|c2|c1|c0)([pn])", port)
    if port == "vss":
        return "0"
    if not match:
        raise StepError(f"the cdac subcircuit has a port {port.upper()} that this bench does not know")
    group, side = match.groups()
    return f"{group}{side}" if group in ("top", "mid", "low") else f"plate_{group}{side}"


def deck(environment, ports, with_switch, data):
    vdd, vddd, vref, vcm = (environment[name] for name in ("vdd", "vddd", "vref", "vcm"))
    lines = [f"C_C step bench, corner {environment['corner']}",
             f'.include "{environment["header"]}"',
             f'.include "{environment["netlist"]}"']
    if with_switch:
        lines.append(f'.include "{SWITCH}"')
    lines += ["",
              "* supplies and hold levels",
              f"vdda vdda 0 {vdd:g}",
              f"vcm vcm 0 {vcm:g}",
              f"vmid mid_hold 0 {MID_HOLD_V:g}",
              ""]
    nodes = [port_node(port) for port in ports]
    for side in SIDES:
        lines += [f"* side {side.upper()}: bit 6 and the lower part stepped by VREF",
                  f"vbit6{side} drive_bit6{side} 0 {stepping_source(side, vref, 'bit6_up', 'bit6_down')}",
                  f"vlower{side} drive_lower{side} 0 {stepping_source(side, vref, 'lower_up', 'lower_down')}",
                  f"rh6{side} drive_bit6{side} plate_h6{side} {SOURCE_OHMS:g}"]
        lines += [f"r{group}{side} drive_lower{side} plate_{group}{side} {SOURCE_OHMS:g}" for group in LOWER]
        lines += [f"r{group}{side} 0 plate_{group}{side} {SOURCE_OHMS:g}" for group in STILL]
        lines += ["", f"* side {side.upper()}: C_C code, 0 to 31, through the real switches"]
        for bit, units in enumerate(BIT_UNITS):
            lines.append(f"von{bit}{side} drive_on{bit}{side} 0 {code_source(bit, vddd)}")
            lines.append(f"ron{bit}{side} drive_on{bit}{side} on{bit}{side} {SOURCE_OHMS:g}")
            lines.append(f"xswitch{bit}{side} on{bit}{side} plate_c{bit}{side} mid{side} vdda 0 ccswitch units={units}")
        lines += ["", f"* side {side.upper()}: floating nodes held for the operating point",
                  f"rtop{side} top{side} vcm {HOLD_OHMS:g}",
                  f"rmid{side} mid{side} mid_hold {HOLD_OHMS:g}",
                  f"rlow{side} low{side} mid_hold {HOLD_OHMS:g}",
                  ""]
    missing = {f"plate_{group}{side}" for side in SIDES for group in ("h6", "c4", "c3", "c2", "c1", "c0", *LOWER, *STILL)}
    missing |= {f"{group}{side}" for side in SIDES for group in ("top", "mid", "low")}
    missing -= set(nodes)
    if missing:
        raise StepError(f"the cdac subcircuit lacks the ports {', '.join(sorted(name.replace('plate_', '').upper() for name in missing))}")
    lines += ["* array", "xdac " + " ".join(nodes) + " cdac", ""]
    stop = edge_time(CODES, 0)
    lines += ["* Keep gmin from posing as leakage, which the 1 Gohm holds turn into tens of mV on MID.",
              "* Integrate with Gear, because the trapezoidal rule stopped with too small a timestep",
              "* on the C_C lines at tt.",
              ".options reltol=1e-5 abstol=1e-15 vntol=1e-7 gmin=1e-15 method=gear",
              f".tran 0.05n {stop * 1e9:.6g}n 0 0.5n",
              ".control",
              "set num_threads=1",
              "run",
              f"wrdata {data} v(topp) v(topn) v(midp) v(midn)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# run and figures

def environment_of(variables):
    found = {}
    for name in ("corner", "dir", "header", "netlist", "vdd", "vref", "vcm"):
        value = variables.get(f"SIGNOFF_{name.upper()}")
        if not value:
            raise StepError(f"SIGNOFF_{name.upper()} is not set")
        found[name] = value
    for name in ("vdd", "vref", "vcm"):
        found[name] = parasitics.spice_number(found[name])
    found["vddd"] = parasitics.spice_number(variables.get("SIGNOFF_VDDD") or variables["SIGNOFF_VDD"])
    for name in ("dir", "header", "netlist"):
        found[name] = Path(found[name]).resolve()
    if not found["header"].is_file():
        raise StepError(f"{found['header']}: no such header")
    return found


def defines_switch(path):
    return any(line.lower().split()[:2] == [".subckt", "ccswitch"] for _, line in parasitics.read_lines(path))


def simulate(environment, ports):
    folder = environment["dir"]
    folder.mkdir(parents=True, exist_ok=True)

    # Include the switch unless the bench's netlist already defines it
    with_switch = not defines_switch(environment["netlist"])
    print(f"cdac_steps: ccswitch {'from ' + str(SWITCH.relative_to(ROOT)) if with_switch else 'supplied by the netlist'}", flush=True)

    # Write the deck
    data = folder / "cdac_steps.txt"
    if data.exists():
        data.unlink()
    path = folder / "cdac_steps.sp"
    path.write_text(deck(environment, ports, with_switch, data))

    # Run ngspice and check its log
    log = folder / "cdac_steps.log"
    print(f"cdac_steps: running ngspice on {path}", flush=True)
    started = time.monotonic()
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=stream, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        raise StepError(f"ngspice failed (exit {done.returncode}): {'; '.join(errors[:3]) or 'see ' + str(log)}")
    if not data.is_file():
        raise StepError(f"ngspice wrote no {data}")
    print(f"cdac_steps: ngspice took {time.monotonic() - started:.1f} s", flush=True)

    # Read TOP and MID of both sides
    times, (top_p, top_n, mid_p, mid_n) = read_waveforms(data, 4)
    if times[-1] < edge_time(CODES, 0) * (1 - 1e-6):
        raise StepError(f"the waveform ends at {times[-1] * 1e9:.1f} ns, before the last step")
    return times, {"p": top_p, "n": top_n}, {"p": mid_p, "n": mid_n}


def side_weights(times, tops, mids, side):
    slot = SLOT_NS * 1e-9
    bit6, lower, mid_levels = [], [], []
    for code in range(CODES):
        for event, found in (("bit6_up", bit6), ("lower_up", lower)):
            edge = edge_time(code, event_slot(side, event))
            found.append(settled_step(times, tops[side], edge, slot, f"side {side.upper()} code {code} {event}"))
        mid_levels.append(value_at(times, mids[side], edge_time(code, event_slot(side, "lower_up")) - READ_BEFORE_EDGE_NS * 1e-9))
    print(f"cdac_steps: side {side.upper()} MID before the lower step {min(mid_levels) * 1e3:.2f} to {max(mid_levels) * 1e3:.2f} mV, "
          f"bit 6 step {min(bit6) * 1e3:.3f} to {max(bit6) * 1e3:.3f} mV", flush=True)
    far = [level for level in mid_levels if abs(level - MID_HOLD_V) > MID_SPREAD_V]
    if far:
        raise StepError(f"side {side.upper()}: MID stood at {far[0]:.3f} V before a lower step, "
                        f"more than {MID_SPREAD_V:g} V from its hold level {MID_HOLD_V:g} V")
    return weights(lower, bit6)


def figures(times, tops, mids):
    weights_by_side = {}
    for side in SIDES:
        values = side_weights(times, tops, mids, side)
        weights_by_side[side] = values
        print(f"cdac_steps: side {side.upper()} weight less 64 LSB, codes 0 to 31: "
              + " ".join(f"{value - BIT6_WEIGHT:+.3f}" for value in values), flush=True)
        change, code = largest_change(values)
        print(f"cdac_steps: side {side.upper()} largest step {change:.4f} LSB, codes {code} to {code + 1}", flush=True)
        rising = [f"{first} to {first + 1}" for first in range(len(values) - 1) if not values[first + 1] < values[first]]
        if rising:
            print(f"cdac_steps: side {side.upper()} weight does not fall at codes {', '.join(rising)}", flush=True)

    # Fail on either side only after both have been shown
    found = {}
    for side, values in weights_by_side.items():
        try:
            found[f"balance_code_{side}"] = balance_code(values)
        except StepError as error:
            raise StepError(f"side {side.upper()}: {error}") from None
        found[f"weight_error_code16_{side}_lsb"] = values[16] - BIT6_WEIGHT
    found["cc_step_lsb"] = max(largest_change(values)[0] for values in weights_by_side.values())
    return found


def main():
    try:
        # Read the corner and the array's parasitics
        environment = environment_of(os.environ)
        print(f"cdac_steps: corner {environment['corner']}, VDD {environment['vdd']:g} V, VREF {environment['vref']:g} V, "
              f"TOP held at {environment['vcm']:g} V, MID and LOW at {MID_HOLD_V:g} V", flush=True)
        print(f"cdac_steps: reading {environment['netlist']}", flush=True)
        array = parasitics.read_array(environment["netlist"])
        read = parasitics.figures(array)
        print(f"cdac_steps: {read['parasitic_capacitors']} parasitic capacitors, {read['mim_units']} MIM units "
              f"and {read['mim_dummies']} dummies in the array", flush=True)

        # Step every code and measure the weights
        times, tops, mids = simulate(environment, array.ports)
        found = figures(times, tops, mids)
    except (StepError, parasitics.NetlistError, OSError) as error:
        print(f"cdac_steps: FAILED: {error}")
        return 1
    for name in ("cc_step_lsb", "balance_code_p", "balance_code_n", "weight_error_code16_p_lsb", "weight_error_code16_n_lsb"):
        print(f"{name} = {found[name]:.6g}")
    for name in ("c_p1_p_ff", "c_p1_n_ff", "c_p2_p_ff", "c_p2_n_ff", "cross_side_node_ff", "cross_side_plate_ff"):
        print(f"{name} = {read[name]:.6g}")
    print(f"mim_units = {read['mim_units']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
