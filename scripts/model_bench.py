#!/usr/bin/env python3
"""Model testbench: block parameters at one corner and seed, then the real-number model"""

import argparse
import hashlib
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import linearity  # noqa: E402
import parasitics  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_DECKS = ROOT / "benches" / "model"
BLOCK_DECKS = {
    "capacitors": MODEL_DECKS / "capacitors.sp",
    "switches": MODEL_DECKS / "switches.sp",
    "offset": ROOT / "benches" / "comparator.sp",
    "noise": ROOT / "benches" / "blocks" / "comparator_noise.sp",
    "lag": ROOT / "benches" / "bootstrap.sp",
}
SOURCES = [ROOT / "rtl" / "ginkgo_ctrl.sv", ROOT / "model" / "ginkgo_model.sv", MODEL_DECKS / "model_bench.sv",
           MODEL_DECKS / "transitions.sv"]
BINARY = ROOT / "build" / "model" / "model_bench"
PARAMETERS = "model_parameters.txt"

SIDES = ("p", "n")
GROUPS = ("h9", "h8", "h7", "h6", "sa", "sb", "m5", "m4", "m3", "l2", "l1", "l0", "d")
GROUP_UNITS = (8, 4, 2, 1, 1, 1, 4, 2, 1, 4, 2, 1, 1)
GROUP_NODE = ("top",) * 6 + ("mid",) * 3 + ("low",) * 4
CC_BITS = ("c0", "c1", "c2", "c3", "c4")
CC_UNITS = (1, 2, 4, 8, 16)
LEVELS = tuple(round(0.2 * k, 1) for k in range(9))

# lag read on the ramp at these levels; the 0 V point takes the 0.1 V reading
LAG_LEVELS = ("0v1", "0v2", "0v4", "0v6", "0v8", "1v0", "1v2", "1v4", "1v6")

# records of the model run; each transition is found to 1/RESOLUTION LSB
RESOLUTION = 128
SINE_SAMPLES = 1024
SINE_DBFS = -0.5
FRAME_S = 14 / 14e6

ERROR_LINE = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                        r"no such vector|cannot open|could not find|unknown subckt|too (few|many) parameters")
FIGURE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.I)
DROPPED_INCLUDE = re.compile(r"^\s*\.include\s+\S*cells/", re.I)
# a deck's own mismatch switch would override the run's, which has mismatch only with a seed
DROPPED_PARAM = re.compile(r"^\s*\.param\s+mc_mm_switch\s*=", re.I)
MISMATCH_ON = re.compile(r"(?m)^\.param MC_MM_SWITCH=1$")


class BenchError(Exception):
    pass


def say(text):
    print(f"model_bench: {text}", flush=True)


def environment():
    found = {}
    for name in ("dir", "header", "netlist", "corner", "temp", "seed", "vdd", "vref", "vcm"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is None:
            raise BenchError(f"SIGNOFF_{name.upper()} is not set")
        found[name] = value
    for name in ("temp", "vdd", "vref", "vcm"):
        found[name] = parasitics.spice_number(found[name])
    # A run without mismatch has no seed
    try:
        found["seed"] = int(found["seed"]) if found["seed"].strip() else 0
    except ValueError:
        raise BenchError(f"SIGNOFF_SEED '{found['seed']}' is not a whole number") from None
    return found


# block simulations

def nominal_header(env):
    """A copy of the run's header with the mismatch switched off, for an estimate of the nominal circuit."""
    header = Path(env["header"])
    text = header.read_text()
    if len(MISMATCH_ON.findall(text)) != 1:
        raise BenchError(f"{header} has no single line '.param MC_MM_SWITCH=1' to switch the mismatch off")
    path = Path(env["dir"]) / "header_nominal.spice"
    path.write_text(MISMATCH_ON.sub(".param MC_MM_SWITCH=0", text))
    return path


def run_deck(env, name, params=None, nominal=False):
    """One block deck with the run's models and cells put in place of its own copies, and
    its .param lines of the given names set to the given values. A nominal deck runs
    without the sample's mismatch."""
    source = BLOCK_DECKS[name]
    lines = source.read_text().splitlines()
    body = [line for line in lines[1:] if not DROPPED_INCLUDE.match(line) and not DROPPED_PARAM.match(line)]
    for key, value in (params or {}).items():
        pattern = re.compile(rf"^\.param\s+{key}\s*=", re.I)
        places = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(places) != 1:
            raise BenchError(f"{name}: the deck has {len(places)} lines '.param {key} = ...', not one")
        body[places[0]] = f".param {key} = {value:.6e}"
    header = nominal_header(env) if nominal and env["seed"] else env["header"]
    deck = [lines[0], f'.include "{header}"', f'.include "{env["netlist"]}"'] + body
    folder = Path(env["dir"])
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    log = folder / f"{name}.log"
    started = time.monotonic()
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=stream, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}): {'; '.join(errors[:3]) or 'see ' + str(log)}")
    say(f"{name}: ngspice took {time.monotonic() - started:.1f} s")
    return text


def figures_of(text, what):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    if not found:
        raise BenchError(f"{what}: no figure printed")
    return found


def need(found, name, what):
    if name not in found:
        raise BenchError(f"{what}: no line '{name} = number'")
    return found[name]


# capacitors

def shown_capacitances(text):
    """Values of 'show c' tables: device names on one line, capacitances on a later one."""
    found, devices = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            devices = [word.lower() for word in words[1:]]
        elif words[0] == "capacitance" and devices:
            if len(words) - 1 != len(devices):
                raise BenchError(f"capacitors: a table row has {len(words) - 1} values for {len(devices)} devices")
            for device, value in zip(devices, words[1:]):
                found[device] = parasitics.spice_number(value)
            devices = None
    if not found:
        raise BenchError("capacitors: ngspice listed no capacitor")
    return found


def array_elements(netlist):
    """MIM instances and plain capacitors of the cdac subcircuit, with their two nets."""
    lines = parasitics.read_lines(netlist)
    inside, mims, plain = False, [], []
    for where, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "cdac":
            inside = True
            continue
        if keyword == ".ends" and inside:
            break
        if not inside or keyword.startswith("."):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        if keyword.startswith("x") and len(nets) >= 3 and parasitics.is_mim(nets[-1]):
            mims.append((keyword, parasitics.net(nets[0]), parasitics.net(nets[1])))
        elif keyword.startswith("c") and len(nets) >= 3:
            value = nets[2][2:] if nets[2].lower().startswith("c=") else nets[2]
            plain.append((keyword, parasitics.net(nets[0]), parasitics.net(nets[1]), parasitics.spice_number(value)))
    if not mims:
        raise BenchError(f"{netlist}: no MIM instance in the subcircuit cdac")
    return mims, plain


def capacitor_parameters(text, netlist):
    """Per-unit values, fringes, bridges and parasitics of both sides, in farads."""
    shown = shown_capacitances(text)
    mims, plain = array_elements(netlist)
    values = {}
    for side in SIDES:
        values[side] = {"units": {group: [] for group in GROUPS}, "cc": {bit: [] for bit in CC_BITS},
                        "fringe": dict.fromkeys(GROUPS, 0.0), "cc_fringe": dict.fromkeys(CC_BITS, 0.0),
                        "cc_plate": dict.fromkeys(CC_BITS, 0.0), "c_bu": 0.0, "c_bl": 0.0, "c_p2": 0.0,
                        "cross": {node: dict.fromkeys(GROUPS, 0.0) for node in ("top", "mid", "low")},
                        "cc_pair": {},
                        "c_pbl": 0.0, "c_tl": 0.0, "ground": {"top": 0.0, "mid": 0.0, "low": 0.0}, "lumped": 0.0}
    dummies = 0

    def place(first, second, farads, mim):
        for side in SIDES:
            top, mid, low = f"top{side}", f"mid{side}", f"low{side}"
            here = values[side]
            nodes = {top: "top", mid: "mid", low: "low"}
            pair = {first, second}
            if pair == {top, mid}:
                here["c_bu" if mim else "c_p2"] += farads
                return True
            if pair == {mid, low}:
                here["c_bl" if mim else "c_pbl"] += farads
                return True
            if pair == {top, low} and not mim:
                here["c_tl"] += farads
                return True
            for node_net, node in nodes.items():
                if node_net not in pair:
                    continue
                other = (pair - {node_net}).pop() if len(pair) == 2 else node_net
                for index, group in enumerate(GROUPS):
                    if other == f"{group}{side}":
                        if GROUP_NODE[index] != node:
                            if mim:
                                raise BenchError(f"a MIM joins {node_net.upper()} to {other.upper()}")
                            here["cross"][node][group] += farads
                        elif mim:
                            here["units"][group].append(farads)
                        else:
                            here["fringe"][group] += farads
                        return True
                for bit in CC_BITS:
                    if other == f"{bit}{side}":
                        if node != "mid":
                            if mim:
                                raise BenchError(f"a MIM joins {node_net.upper()} to {other.upper()}")
                            here["ground"][node] += farads
                            here["lumped"] += farads
                        elif mim:
                            here["cc"][bit].append(farads)
                        else:
                            here["cc_fringe"][bit] += farads
                        return True
                if mim:
                    raise BenchError(f"a MIM joins {first.upper()} to {other.upper()}")
                here["ground"][node] += farads
                if other != "vss":
                    here["lumped"] += farads
                return True
            plates = sorted(index for index, bit in enumerate(CC_BITS) if f"{bit}{side}" in pair)
            if len(plates) == 2 and not mim:
                here["cc_pair"][tuple(plates)] = here["cc_pair"].get(tuple(plates), 0.0) + farads
                return True
            if plates and not mim:
                here["cc_plate"][CC_BITS[plates[0]]] += farads
                return True
        return False

    for name, first, second, in mims:
        if first == second:
            dummies += 1
            continue
        device = f"c.xdac.{name}.c1"
        if device not in shown:
            raise BenchError(f"capacitors: ngspice gave no value for {device}")
        if not place(first, second, shown[device], True):
            raise BenchError(f"capacitors: MIM {name} joins {first.upper()} and {second.upper()}, no node of the DAC")
    for name, first, second, farads in plain:
        place(first, second, farads, False)

    for side in SIDES:
        here = values[side]
        for group, count in zip(GROUPS, GROUP_UNITS):
            if len(here["units"][group]) != count:
                raise BenchError(f"side {side.upper()}: group {group.upper()} has {len(here['units'][group])} units, not {count}")
        for bit, count in zip(CC_BITS, CC_UNITS):
            if len(here["cc"][bit]) != count:
                raise BenchError(f"side {side.upper()}: C_C bit {bit.upper()} has {len(here['cc'][bit])} units, not {count}")
        if not here["c_bu"] > 0 or not here["c_bl"] > 0:
            raise BenchError(f"side {side.upper()}: no bridge capacitor")
    say(f"capacitors: {len(mims) - dummies} MIM units and bridges, {dummies} dummies, {len(plain)} parasitic capacitors")
    return values


def fine_trim_parameters(text):
    """Units of the fine trim's bank, its bridge into TOP and the wire of X, per side, in farads."""
    shown = shown_capacitances(text)
    values = {}
    for side in SIDES:
        units = {}
        for bit, count in zip(CC_BITS, CC_UNITS):
            units[bit] = []
            for index in range(count):
                device = f"c.xft{side}.xf{bit[1:]}_{index}.c1"
                if device not in shown:
                    raise BenchError(f"capacitors: ngspice gave no value for {device}")
                units[bit].append(shown[device])
        bridge = f"c.xft{side}.xcx.c1"
        wire = f"c.xft{side}.cwire_x"
        for device in (bridge, wire):
            if device not in shown:
                raise BenchError(f"capacitors: ngspice gave no value for {device}")
        values[side] = {"units": units, "bridge": shown[bridge], "x": shown[wire]}
    say(f"capacitors: fine trims with bridges {values['p']['bridge'] * 1e15:.3f} and {values['n']['bridge'] * 1e15:.3f} fF")
    return values


# switch curves and lag

def switch_curves(text):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "switch_c":
            if len(words) != 6:
                raise BenchError(f"switches: garbled line '{line.strip()}'")
            rows.append([parasitics.spice_number(word) for word in words[1:]])
    if [round(row[0], 3) for row in rows] != list(LEVELS):
        raise BenchError(f"switches: levels {[row[0] for row in rows]} are not 0 to 1.6 V in 0.2 V steps")
    for row in rows:
        if not all(0 < value < 1e-12 for value in row[1:]):
            raise BenchError(f"switches: capacitance out of range at {row[0]} V: {row[1:]}")
    return {"mid_reset_c": [row[1] for row in rows], "low_reset_c": [row[2] for row in rows],
            "cc_on_c": [row[3] for row in rows], "cc_off_c": [row[4] for row in rows]}


def lag_curves(found):
    curves = {}
    for group, name in (("h9", "lag_h_ns"), ("sa", "lag_s_ns")):
        values = [need(found, f"lag_{group}_{level}_ns", "lag") for level in LAG_LEVELS]
        if not all(0 < value < 10 for value in values):
            raise BenchError(f"lag: {name} out of range: {values}")
        curves[name] = values
    return curves


# model run

def parameter_file(env, caps, fine, curves, offset_v, noise_v, noise_cal_v):
    """The model's values of one corner and seed, one a line as NAME I J K VALUE, unused indices 0."""
    lines = []

    def put(name, value, *indices):
        first, second, third = (list(indices) + [0, 0, 0])[:3]
        lines.append(f"{name} {first} {second} {third} {value:.9e}")

    put("vref", env["vref"])
    put("vcm", env["vcm"])
    put("temp_c", env["temp"])
    put("offset_v", offset_v)
    put("noise_v", noise_v)
    put("noise_cal_v", noise_cal_v)
    put("comparator_seed", 1000 + env["seed"])
    put("ktc_seed", 2000 + env["seed"])
    for index, side in enumerate(SIDES):
        here = caps[side]
        for number, group in enumerate(GROUPS):
            for unit, farads in enumerate(here["units"][group]):
                put("unit_c", farads, index, number, unit)
            put("fringe_c", here["fringe"][group], index, number)
        for number, bit in enumerate(CC_BITS):
            for unit, farads in enumerate(here["cc"][bit]):
                put("cc_unit_c", farads, index, number, unit)
            put("cc_fringe_c", here["cc_fringe"][bit], index, number)
            put("cc_plate_c", here["cc_plate"][bit], index, number)
        for (first, second), farads in sorted(here["cc_pair"].items()):
            put("cc_pair_c", farads, index, first, second)
        for name in ("c_bu", "c_bl", "c_p2", "c_pbl", "c_tl"):
            put(name, here[name], index)
        for number, group in enumerate(GROUPS):
            for node_index, node in enumerate(("top", "mid", "low")):
                if here["cross"][node][group]:
                    put("cross_c", here["cross"][node][group], index, node_index, number)
        put("c_top", here["ground"]["top"], index)
        put("c_p1", here["ground"]["mid"], index)
        put("c_plow", here["ground"]["low"], index)
        for number, bit in enumerate(CC_BITS):
            for unit, farads in enumerate(fine[side]["units"][bit]):
                put("fine_unit_c", farads, index, number, unit)
        put("fine_bridge_c", fine[side]["bridge"], index)
        put("fine_x_c", fine[side]["x"], index)
    for name, values in curves.items():
        for k, value in enumerate(values):
            put(name, value, k)
    return "\n".join(lines) + "\n"


def write_parameters(folder, parameters):
    """Write the parameter file into the run's folder and return its path."""
    path = Path(folder) / PARAMETERS
    path.write_text(parameters)
    return path


def check_model_log(text, parameters, log, status, done_line):
    """Fail on a model run that stopped, reported an error or read another number of parameters."""
    if status != 0 or done_line not in text or re.search(r"(?im)^(\S*: error|%(error|fatal)|vvp error|fatal:)", text):
        raise BenchError(f"the model run failed (exit {status}), see {log}")
    counted = re.search(r"(?m)^ginkgo_model: read (\d+) parameters from ", text)
    expected = parameters.count("\n")
    if not counted or int(counted[1]) != expected:
        raise BenchError(f"the model read {counted[1] if counted else 'no'} parameters of the {expected} written, see {log}")


def file_digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def check_binary(binary=BINARY, sources=SOURCES):
    """A Verilator binary of the model, built by make from the present sources."""
    name = binary.relative_to(ROOT)
    remedy = "run make model-build" if binary == BINARY else f"run make {name}"
    stamp = binary.with_name(binary.name + ".sha256")
    if not binary.is_file() or not os.access(binary, os.X_OK):
        raise BenchError(f"{name} is missing; {remedy}")
    if not stamp.is_file():
        raise BenchError(f"{stamp.relative_to(ROOT)} is missing, so the build of {name} did not finish; {remedy}")
    built = {}
    for line in stamp.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise BenchError(f"{stamp.relative_to(ROOT)}: garbled line '{line}'")
        built[words[1].lstrip("*")] = words[0]
    for source in sources:
        source_name = str(source.relative_to(ROOT))
        if built.get(source_name) != file_digest(source):
            raise BenchError(f"{name} was built from another {source_name}; {remedy}")
    return binary


def run_model(env, parameters, cycles, balance):
    binary = check_binary()
    folder = Path(env["dir"])
    path = write_parameters(folder, parameters)
    started = time.monotonic()
    say(f"running the model: transitions to 1/{RESOLUTION} LSB, {SINE_SAMPLES} samples of {cycles} cycles"
        + (", and the transfer at the balance" if balance else ""))
    log = folder / "model.log"
    with open(log, "w") as stream:
        done = subprocess.run([str(binary), f"+parameters={path}", f"+resolution={RESOLUTION}",
                               f"+sine_samples={SINE_SAMPLES}", f"+sine_cycles={cycles}", f"+sine_dbfs={SINE_DBFS}",
                               f"+balance_transfer={int(balance)}", f"+folder={folder}", "+verilator+quiet"],
                              stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    sys.stdout.write(text)
    check_model_log(text, parameters, log, done.returncode, "model_bench: done")
    say(f"the model took {time.monotonic() - started:.1f} s")
    return figures_of(text, "model")


def worst_code(transfer):
    """Code of the largest DNL magnitude."""
    return int(np.nanargmax(np.abs(transfer.dnl)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--balance", action="store_true",
                        help="also find the transfer with C_C held at the codes nearest the noiseless balance")
    arguments = parser.parse_args()
    started = time.monotonic()
    try:
        env = environment()
        say(f"corner {env['corner']}, seed {env['seed']}, VDD {env['vdd']:g} V, {env['temp']:g} C")

        # Simulate the blocks at this corner and seed
        capacitors = run_deck(env, "capacitors")
        caps = capacitor_parameters(capacitors, env["netlist"])
        fine = fine_trim_parameters(capacitors)
        curves = switch_curves(run_deck(env, "switches"))
        offset_mv = need(figures_of(run_deck(env, "offset"), "offset"), "offset_mv", "offset")
        # Estimate each mode's noise on the nominal comparator, balanced at 0 V. With the sample's
        # mismatch the two modes need inputs at their own offsets, which differ by up to 1.4 mV.
        noise = figures_of(run_deck(env, "noise", nominal=True), "noise")
        noise_uv = need(noise, "noise_uv", "noise")
        noise_cal_uv = need(noise, "noise_cal_uv", "noise")
        curves.update(lag_curves(figures_of(run_deck(env, "lag"), "lag")))
        for side in SIDES:
            here = caps[side]
            say(f"side {side.upper()}: C_BU {here['c_bu'] * 1e15:.2f} fF, C_BL {here['c_bl'] * 1e15:.2f} fF, "
                f"C_P1 {here['ground']['mid'] * 1e15:.2f} fF, C_P2 {here['c_p2'] * 1e15:.2f} fF, "
                f"C_P,LOW {here['ground']['low'] * 1e15:.2f} fF, lumped to ground {here['lumped'] * 1e15:.2f} fF")
        say(f"comparator offset {offset_mv:.3f} mV, input noise {noise_uv:.1f} uV rms in conversion and "
            f"{noise_cal_uv:.1f} uV rms in calibration (estimates from .noise)")
        print(f"offset_mv = {offset_mv:.4f}")
        print(f"noise_uv = {noise_uv:.2f}")
        print(f"noise_cal_uv = {noise_cal_uv:.2f}")

        # Run the model through the controller
        cycles = linearity.coherent_cycles(SINE_SAMPLES, 1 / FRAME_S, 0.4999 / FRAME_S)
        parameters = parameter_file(env, caps, fine, curves, offset_mv * 1e-3, noise_uv * 1e-6, noise_cal_uv * 1e-6)
        found = run_model(env, parameters, cycles, arguments.balance)
        for name in ("cal_err", "shorted_resets", "floating_cc_changes"):
            if need(found, name, "model") != 0:
                say(f"warning: {name} = {found[name]:g}")

        # Measure the records
        folder = Path(env["dir"])
        calibrated_record = linearity.read_transitions(folder / "transitions.txt")
        calibrated = linearity.dnl_from_transitions(calibrated_record)
        uncalibrated = linearity.dnl_from_transitions(linearity.read_transitions(folder / "transitions_uncalibrated.txt"))
        spectrum = linearity.sndr_from_codes(linearity.read_codes(folder / "sine.txt"), cycles)
        bits = linearity.enob(spectrum.sndr_db)
        for name, transfer in (("calibrated", calibrated), ("uncalibrated", uncalibrated)):
            if transfer.contradictions:
                say(f"warning: the {name} transfer is not monotonic ({transfer.contradictions} conversions)")
        print(f"dnl_lsb = {calibrated.dnl_lsb:.4f}")
        print(f"inl_lsb = {calibrated.inl_lsb:.4f}")
        print(f"worst_code = {worst_code(calibrated)}")
        print(f"offset_error_lsb = {linearity.offset_from_transitions(calibrated_record):.4f}")
        if arguments.balance:
            at_balance = linearity.dnl_from_transitions(linearity.read_transitions(folder / "transitions_balance.txt"))
            print(f"dnl_balance_lsb = {at_balance.dnl_lsb:.4f}")
            print(f"calibration_loss_lsb = {calibrated.dnl_lsb - at_balance.dnl_lsb:.4f}")
        print(f"dnl_uncal_lsb = {uncalibrated.dnl_lsb:.4f}")
        print(f"inl_uncal_lsb = {uncalibrated.inl_lsb:.4f}")
        print(f"missing_codes = {len(calibrated.missing_codes)}")
        print(f"nonmonotonic_conversions = {calibrated.contradictions + uncalibrated.contradictions}")
        print(f"sndr_db = {spectrum.sndr_db:.3f}")
        print(f"enob_bits = {bits:.3f}")
        print(f"signal_dbfs = {spectrum.signal_dbfs:.3f}")
        print(f"spur_dbc = {spectrum.spur_dbc:.2f}")
        print(f"sine_hz = {cycles / (SINE_SAMPLES * FRAME_S):.1f}")
        say(f"the run took {time.monotonic() - started:.1f} s")
        return 0
    except (BenchError, linearity.LinearityError, parasitics.NetlistError, OSError) as error:
        say(f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
