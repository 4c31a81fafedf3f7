#!/usr/bin/env python3
"""H group bench of the DAC array"""

import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cdac_steps  # noqa: E402
import parasitics  # noqa: E402
from cdac_steps import StepError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

SIDES = ("p", "n")
GROUPS = ("h9", "h8", "h7", "h6")
UNITS = {"h9": 8, "h8": 4, "h7": 2, "h6": 1}
CODES = 1024

# bench timing, ns
SLOT_NS = 20.0
START_NS = 50.0

# C_C at the code that the upper bridge is sized for, one switch a bit as in the converter
CC_CODE = 16
BIT_UNITS = (1, 2, 4, 8, 16)

# levels of the conversion: the held pattern of M, L and the dummy, and the MID and LOW resets
HELD_HIGH = {"p": ("m4", "m3", "l2", "l1", "l0", "d"), "n": ("m5",)}
HELD_LOW = {"p": ("m5",), "n": ("m4", "m3", "l2", "l1", "l0", "d")}
LOW_RESET_HIGH = {"p": True, "n": False}

SOURCE_OHMS = 100.0
HOLD_OHMS = 1e9


# measurement arithmetic

def transitions(steps):
    """Weights in LSB and the DNL at the transitions of bits 9, 8 and 7, from the steps of H9 to H6.

    The lower part is taken as calibrated to exactly the weight of bit 6.
    """
    missing = [group for group in GROUPS if group not in steps]
    if missing:
        raise StepError(f"no step of {', '.join(group.upper() for group in missing)}")
    for group in GROUPS:
        if not steps[group] > 0:
            raise StepError(f"{group.upper()} moved TOP by {steps[group] * 1e3:.4f} mV, not up")
    w9, w8, w7, w6 = (steps[group] for group in GROUPS)
    lsb = (w9 + w8 + w7 + 2 * w6) / CODES
    found = {f"{group}_lsb": steps[group] / lsb for group in GROUPS}
    found["dnl_511_lsb"] = (w9 - w8 - w7 - 2 * w6) / lsb
    found["dnl_255_lsb"] = (w8 - w7 - 2 * w6) / lsb
    found["dnl_127_lsb"] = (w7 - 2 * w6) / lsb
    return found


def worst_error(by_side):
    """Largest DNL magnitude over the transitions of both sides."""
    if sorted(by_side) != sorted(SIDES):
        raise StepError(f"figures of sides {', '.join(sorted(by_side)) or 'none'}, expected both")
    values = [found[f"dnl_{code}_lsb"] for found in by_side.values() for code in (511, 255, 127)]
    return max(abs(value) for value in values)


# bench deck

def edge_time(slot):
    return (START_NS + slot * SLOT_NS) * 1e-9


def group_slot(side, group):
    """First of the two slots, up and down, in which a group steps."""
    return 1 + 2 * (SIDES.index(side) * len(GROUPS) + GROUPS.index(group))


def stepping_source(side, group, high):
    up = edge_time(group_slot(side, group))
    return cdac_steps.pwl([(0.0, 0.0), (up, high), (up + SLOT_NS * 1e-9, 0.0)])


def deck(environment, ports, with_switch, data):
    vdd, vddd, vref, vcm = (environment[name] for name in ("vdd", "vddd", "vref", "vcm"))
    lines = [f"H group bench, corner {environment['corner']}",
             f'.include "{environment["header"]}"',
             f'.include "{environment["netlist"]}"']
    if with_switch:
        lines.append(f'.include "{cdac_steps.SWITCH}"')
    lines += ["",
              "* supplies and levels",
              f"vdda vdda 0 {vdd:g}",
              f"vddd vddd 0 {vddd:g}",
              f"vref vref 0 {vref:g}",
              f"vcm vcm 0 {vcm:g}",
              ""]
    nodes = [cdac_steps.port_node(port) for port in ports]
    for side in SIDES:
        lines.append(f"* side {side.upper()}: H groups stepped by VREF in turn")
        for group in GROUPS:
            lines.append(f"v{group}{side} drive_{group}{side} 0 {stepping_source(side, group, vref)}")
            lines.append(f"r{group}{side} drive_{group}{side} plate_{group}{side} {SOURCE_OHMS:g}")

        lines += ["", f"* side {side.upper()}: C_S after sampling, and the held pattern"]
        lines.append(f"rsa{side} vref plate_sa{side} {SOURCE_OHMS:g}")
        lines.append(f"rsb{side} 0 plate_sb{side} {SOURCE_OHMS:g}")
        lines += [f"r{group}{side} vref plate_{group}{side} {SOURCE_OHMS:g}" for group in HELD_HIGH[side]]
        lines += [f"r{group}{side} 0 plate_{group}{side} {SOURCE_OHMS:g}" for group in HELD_LOW[side]]

        lines += ["", f"* side {side.upper()}: C_C at code {CC_CODE} through the real switches"]
        for bit, units in enumerate(BIT_UNITS):
            level = "vddd" if CC_CODE & (1 << bit) else "0"
            lines.append(f"ron{bit}{side} {level} on{bit}{side} {SOURCE_OHMS:g}")
            lines.append(f"xswitch{bit}{side} on{bit}{side} plate_c{bit}{side} mid{side} vdda 0 ccswitch units={units}")

        low_reset = "vref" if LOW_RESET_HIGH[side] else "0"
        lines += ["", f"* side {side.upper()}: floating nodes held at their reset levels",
                  f"rtop{side} top{side} vcm {HOLD_OHMS:g}",
                  f"rmid{side} mid{side} vcm {HOLD_OHMS:g}",
                  f"rlow{side} low{side} {low_reset} {HOLD_OHMS:g}",
                  ""]
    expected = {f"plate_{group}{side}" for side in SIDES
                for group in (*GROUPS, "sa", "sb", "c4", "c3", "c2", "c1", "c0", *HELD_HIGH[side], *HELD_LOW[side])}
    expected |= {f"{node}{side}" for side in SIDES for node in ("top", "mid", "low")}
    missing = expected - set(nodes)
    if missing:
        raise StepError(f"the cdac subcircuit lacks the ports {', '.join(sorted(name.replace('plate_', '').upper() for name in missing))}")
    lines += ["* array", "xdac " + " ".join(nodes) + " cdac", ""]
    stop = edge_time(group_slot(SIDES[-1], GROUPS[-1]) + 2)
    lines += ["* Keep gmin from posing as leakage through the 1 Gohm holds, as in the C_C step bench.",
              ".options reltol=1e-5 abstol=1e-15 vntol=1e-7 gmin=1e-15 method=gear",
              f".tran 0.05n {stop * 1e9:.6g}n 0 0.5n",
              ".control",
              "set num_threads=1",
              "run",
              f"wrdata {data} v(topp) v(topn)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# run and figures

def simulate(environment, ports):
    folder = environment["dir"]
    folder.mkdir(parents=True, exist_ok=True)

    # Include the switch unless the netlist already defines it
    with_switch = not cdac_steps.defines_switch(environment["netlist"])

    # Write the deck
    data = folder / "hgroups.txt"
    if data.exists():
        data.unlink()
    path = folder / "hgroups.sp"
    path.write_text(deck(environment, ports, with_switch, data))

    # Run ngspice and check its log
    log = folder / "hgroups.log"
    print(f"hgroups: running ngspice on {path}", flush=True)
    started = time.monotonic()
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=stream, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if cdac_steps.ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        raise StepError(f"ngspice failed (exit {done.returncode}): {'; '.join(errors[:3]) or 'see ' + str(log)}")
    print(f"hgroups: ngspice took {time.monotonic() - started:.1f} s", flush=True)

    # Read TOP of both sides
    times, (top_p, top_n) = cdac_steps.read_waveforms(data, 2)
    return times, {"p": top_p, "n": top_n}


def side_steps(times, tops, side):
    """Step of TOP for each group, the mean of its rise and its fall."""
    slot = SLOT_NS * 1e-9
    steps = {}
    for group in GROUPS:
        up = edge_time(group_slot(side, group))
        rise = cdac_steps.settled_step(times, tops[side], up, slot, f"side {side.upper()} {group.upper()} up")
        fall = cdac_steps.settled_step(times, tops[side], up + slot, slot, f"side {side.upper()} {group.upper()} down")
        steps[group] = (rise - fall) / 2
    print(f"hgroups: side {side.upper()} steps of TOP, mV: "
          + ", ".join(f"{group.upper()} {steps[group] * 1e3:.4f}" for group in GROUPS), flush=True)
    return steps


def read_back(array):
    """TOP to each H group's plates per unit, and MID to the whole group, in fF."""
    found = {}
    for side in SIDES:
        for group in GROUPS:
            plate = f"{group}{side}"
            array.require(plate)
            found[f"top_plate_{group}_{side}_ff"] = array.between(f"top{side}", plate) * 1e15 / UNITS[group]
            found[f"mid_plate_{group}_{side}_ff"] = array.between(f"mid{side}", plate) * 1e15
    return found


def main():
    try:
        # Read the corner and the H groups' plates in the netlist
        environment = cdac_steps.environment_of(os.environ)
        print(f"hgroups: corner {environment['corner']}, VREF {environment['vref']:g} V, "
              f"MID reset to VCM, C_C at code {CC_CODE}", flush=True)
        print(f"hgroups: reading {environment['netlist']}", flush=True)
        array = parasitics.read_array(environment["netlist"])
        extracted = read_back(array)
        for side in SIDES:
            print(f"hgroups: side {side.upper()} TOP to plates per unit, fF: "
                  + ", ".join(f"{group.upper()} {extracted[f'top_plate_{group}_{side}_ff']:.4f}" for group in GROUPS)
                  + "; MID to plates: "
                  + ", ".join(f"{group.upper()} {extracted[f'mid_plate_{group}_{side}_ff']:.4f}" for group in GROUPS), flush=True)

        # Step each group and work out the transitions
        times, tops = simulate(environment, array.ports)
        by_side = {side: transitions(side_steps(times, tops, side)) for side in SIDES}
        error = worst_error(by_side)
    except (StepError, parasitics.NetlistError, OSError) as failure:
        print(f"hgroups: FAILED: {failure}")
        return 1
    for side in SIDES:
        for name, value in by_side[side].items():
            print(f"{name.replace('_lsb', f'_{side}_lsb')} = {value:.6g}")
    for name, value in extracted.items():
        print(f"{name} = {value:.6g}")
    print(f"weight_error_lsb = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
