import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "trenva.osdi"
sys.path.insert(0, str(ROOT / "src"))

from trenva_trim import law, measure  # noqa: E402
from trenva_trim.waveform import WaveformError, read_raw  # noqa: E402

FIT_CODES = tuple(range(0, 31, 3))   # 11 codes from 0 to 30
ALL_CODES = tuple(range(law.CODE_MAX + 1))
# reflected gray order from the mid code down to code 0: one pin moves at each change
WALK_CODES = tuple(index ^ (index >> 1) for index in reversed(ALL_CODES))
SECOND_SEED_OFFSET = 7919
MIN_IDD = 60e-9                   # the start-up pull-up and leakage alone stay below this
MAX_IDD = 1e-6                    # the regulated core draws under 300 nA at every corner
MAX_OFFSET = 0.02                 # OTA inputs further apart than this: loop not regulating
SEED_MATCH = 1e-6                 # V: two mismatch-free runs must agree to this
CHECK_LIMIT = 10e-6               # V: dc points against the settled transient
SETTLE_DRIFT = 2e-6               # V: largest drift of vref over the last fifth of a check hold

# the injector lets go by 1.7 ms at every corner at 27 degC
POWERUP_END = 2.5e-3
POWERUP_KEEP = 2.49e-3
SETTLE_HOLD = 2e-3                # vref still charges on its 10 pF after the power-up
RELAX_HOLD = 1e-3                 # the die from the mismatch-free state at the same code
WALK_HOLD = 200e-6                # within 3 mV of the new code, close enough for newton
CHECK_HOLD = 3e-3                 # the loop settles with a time constant of 120 to 150 us at tt
CHECK_STEP = 50e-6
EDGE = 1e-6
SUPPLY_RAMP = 500e-6

# after gmin or source stepping a sweep goes on about 1 mV off the solution that a transient
# settles to, so any stepping voids the run
FATAL_SIGNS = (
    "no convergence", "singular matrix", "stepping", "timestep too small", "non-existent node",
)
DRIVEN_NETS = {"vdd"} | {f"code{bit}" for bit in range(5)}


class BenchError(RuntimeError):
    pass


cost = {"transient_steps": 0, "dc_points": 0}


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise BenchError(f"{name} names no file: {env[name]}")
    try:
        env["vdd"] = float(env["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {env['SIGNOFF_VDD']!r}") from None
    return env


def header_seed(header):
    seeded = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".option seed")]
    if len(seeded) != 1:
        raise BenchError(f"header has {len(seeded)} '.option seed' lines, expected one")
    try:
        return seeded[0], int(seeded[0].split("=", 1)[1])
    except (IndexError, ValueError):
        raise BenchError(f"cannot read the seed in {seeded[0]!r}") from None


def header_copy(header, folder, seed, mismatch):
    # ngspice honours the later value of MC_MM_SWITCH
    lines = Path(header).read_text().splitlines()
    seeded = header_seed(header)[0]
    out = [f".option seed={seed}" if line == seeded else line for line in lines]
    out.append(f".param MC_MM_SWITCH={1 if mismatch else 0}")
    path = folder / f"header_{'die' if mismatch else 'nominal'}_{seed}.spice"
    path.write_text("\n".join(out) + "\n")
    return path


def mismatch_free_header(header, folder, seed):
    return header_copy(header, folder, seed, mismatch=False)


def run_ngspice(name, folder, template, fields):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("*.raw"):
        old.unlink()
    deck = (ROOT / "benches" / template).read_text().format(root=ROOT, **fields)
    (work / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (work / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {work}/ngspice.log")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or any(sign in low for sign in FATAL_SIGNS):
            raise BenchError(f"{name}: ngspice reported: {line.strip()}")
    steps = re.findall(r"Transient timepoints = (\d+)", log)
    cost["transient_steps"] += sum(int(count) for count in steps)
    return work


def read(name, path):
    try:
        names, values = read_raw(path)
    except WaveformError as error:
        raise BenchError(f"{name}: {error}") from None
    return {key: values[:, index] for index, key in enumerate(names)}


def vector(name, data, key):
    if key not in data:
        raise BenchError(f"{name}: the raw file holds no {key}")
    return data[key]


def node_state(data, row):
    # every node of the die, whatever the netlist calls it, but for the body nodes inside the
    # kit's devices (m.<instance>#body), which take no node set
    state = {}
    for key, values in data.items():
        if key.startswith("v(") and key.endswith(")"):
            net = key[2:-1]
            inside_device = net.startswith("m.") and "#" in net
            if not inside_device and net not in DRIVEN_NETS and not net.startswith("xstartup."):
                state[net] = float(values[row])
    if not state:
        raise BenchError("the raw file holds no node voltage")
    return state


def node_cards(card, state):
    values = [f"v({net})={value:.12g}" for net, value in state.items()]
    return "\n".join(f"{card} " + " ".join(values[i:i + 6]) for i in range(0, len(values), 6))


def levels(code, vdd):
    return {f"level{bit}": f"{vdd * ((code >> bit) & 1):g}" for bit in range(5)}


def pin_waveforms(codes, holds, vdd):
    ends = np.cumsum(holds)
    fields = {}
    for bit in range(5):
        level = [vdd * ((code >> bit) & 1) for code in codes]
        points = [(0.0, level[0])]
        for index in range(1, len(codes)):
            points += [(ends[index - 1], level[index - 1]), (ends[index - 1] + EDGE, level[index])]
        fields[f"pins{bit}"] = " ".join(f"{time:.9g} {value:g}" for time, value in points)
    return fields, ends


def check_regulation(name, data, rows, place):
    idd = -vector(name, data, "i(vdd)")
    offset = vector(name, data, "v(nb)") - vector(name, data, "v(na)")
    for row in rows:
        if not MIN_IDD <= idd[row] <= MAX_IDD:
            raise BenchError(
                f"{name}: the die is not in its regulated state at {place(row)} ({idd[row] * 1e9:.1f} nA)"
            )
        if abs(offset[row]) > MAX_OFFSET:
            raise BenchError(
                f"{name}: the loop is not in regulation at {place(row)} "
                f"(ota inputs {offset[row] * 1e3:.1f} mV apart)"
            )


def deck_fields(header, netlist, vdd, temp):
    return {"header": Path(header).resolve(), "netlist": Path(netlist).resolve(), "vdd": vdd, "temp": temp}


def save_cards(state):
    # the die's own nets and its supply current, which is all that the bench reads back
    names = ["i(vdd)", *(f"v({net})" for net in state)]
    return "\n".join("save " + " ".join(names[i:i + 6]) for i in range(0, len(names), 6))


def operating_point(name, header, netlist, folder, vdd):
    fields = {**deck_fields(header, netlist, vdd, law.ROOM), **levels(law.CODE_MID, vdd)}
    work = run_ngspice(name, folder, "trim_start.sp", fields)
    data = read(name, work / "start.raw")
    check_regulation(name, data, [0], lambda row: "the operating point")
    return node_state(data, 0)


def walk(name, header, netlist, folder, vdd, temp, codes, holds, start):
    # the hold ends fall on the grid of linearize
    slots = [round(hold / WALK_HOLD) for hold in holds]
    if any(slot < 1 or abs(slot * WALK_HOLD - hold) > 1e-12 for slot, hold in zip(slots, holds)):
        raise BenchError(f"{name}: holds must be whole multiples of {WALK_HOLD:g} s")
    pins, ends = pin_waveforms(codes, holds, vdd)
    fields = {
        **deck_fields(header, netlist, vdd, temp),
        "hold": WALK_HOLD,
        "stop": ends[-1],
        "tmax": WALK_HOLD / 2,
        "initial": node_cards(".ic", start),
        "saves": save_cards(start),
        **pins,
    }
    work = run_ngspice(name, folder, "trim_walk.sp", fields)
    data = read(name, work / "walk.raw")
    rows = list(np.cumsum(slots))
    time = vector(name, data, "time")
    if time.size <= rows[-1] or abs(time[rows[-1]] - ends[-1]) > 1e-9:
        raise BenchError(f"{name}: walk.raw does not hold the grid of the holds")
    check_regulation(name, data, rows, lambda row: f"code {codes[rows.index(row)]}, {temp:g} °C")
    return {code: node_state(data, row) for code, row in zip(codes, rows)}


class Points:
    # dc values of one die, by code and temperature, with the node state of each
    def __init__(self, name):
        self.name = name
        self.rows = {}

    def add(self, code, data, temps):
        for row, temp in enumerate(temps):
            self.rows.setdefault(code, {}).setdefault(float(temp), (data, row))

    def has(self, code, temp):
        return float(temp) in self.rows.get(code, {})

    def _row(self, code, temp):
        if not self.has(code, temp):
            raise BenchError(f"{self.name}: no dc point at code {code}, {temp:g} °C")
        return self.rows[code][float(temp)]

    def vref(self, code, temp):
        data, row = self._row(code, temp)
        return float(data["v(vref)"][row])

    def idd(self, code, temp):
        data, row = self._row(code, temp)
        return float(-data["i(vdd)"][row])

    def state(self, code, temp):
        data, row = self._row(code, temp)
        return node_state(data, row)


def dc_run(name, header, netlist, folder, vdd, code, temp, start, commands, elements=""):
    fields = {
        **deck_fields(header, netlist, vdd, temp),
        "nodeset": node_cards(".nodeset", start),
        "saves": save_cards(start),
        "sweeps": "\n".join(commands),
        "elements": elements,
        **levels(code, vdd),
    }
    return run_ngspice(name, folder, "trim_point.sp", fields)


def point(name, header, netlist, folder, vdd, points, code, temp, start, sweeps):
    commands = []
    for index, (stop, step) in enumerate(sweeps):
        commands += [f"dc temp {temp:g} {stop:g} {step:g}", f"write sweep{index}.raw"]
    work = dc_run(name, header, netlist, folder, vdd, code, temp, start, commands)
    for index, (stop, step) in enumerate(sweeps):
        data = read(name, work / f"sweep{index}.raw")
        temps = vector(name, data, "temp-sweep")
        expected = temp + step * np.arange(round((stop - temp) / step) + 1)
        if temps.size != expected.size or not np.allclose(temps, expected, atol=1e-6):
            raise BenchError(f"{name}: sweep {index} does not run from {temp:g} to {stop:g} °C in steps of {step:g}")
        check_regulation(name, data, range(temps.size), lambda row: f"code {code}, {temps[row]:g} °C")
        cost["dc_points"] += temps.size
        points.add(code, data, temps)


def transient_check(name, header, netlist, folder, vdd, points, temp, start, target):
    # the pins move the die from the dc state of a neighbour code, then it settles on its own
    ends = walk(
        f"{name}_edge", header, netlist, folder, vdd, temp, [start, target], [WALK_HOLD, WALK_HOLD],
        points.state(start, temp),
    )
    return settle(name, header, netlist, folder, vdd, target, temp, ends[target], [(CHECK_HOLD, vdd)])[0][0]


def settle(name, header, netlist, folder, vdd, code, temp, start, holds, elements="", window=CHECK_HOLD / 5):
    # the die from a state at one code, its supply moved in ramps to each (end of hold, level);
    # returns vref settled at the end of each hold and the supply current there
    supply, last = [f"0 {vdd:g}"], 0.0
    for end, level in holds:
        supply += [f"{last + SUPPLY_RAMP:.9g} {level:g}", f"{end:.9g} {level:g}"]
        last = end
    fields = {
        **deck_fields(header, netlist, vdd, temp),
        "supply": "{vdd}" if all(level == vdd for _, level in holds) else "pwl " + " ".join(supply),
        "stop": holds[-1][0],
        "tmax": CHECK_STEP,
        "initial": node_cards(".ic", start),
        "elements": elements,
        **levels(code, vdd),
    }
    work = run_ngspice(name, folder, "trim_check.sp", fields)
    data = read(name, work / "check.raw")
    time, vref, idd = vector(name, data, "time"), vector(name, data, "v(vref)"), -vector(name, data, "i(vdd)")
    values = []
    for end, level in holds:
        row = max(int(np.searchsorted(time, end + 1e-12)) - 1, 0)
        check_regulation(name, data, [row], lambda row: f"code {code}, {temp:g} °C, {level:g} V")
        try:
            value, drift = measure.hold_value(time, vref, end, window)
        except measure.MeasurementError as error:
            raise BenchError(f"{name}: {error}") from None
        if drift > SETTLE_DRIFT:
            raise BenchError(f"{name}: vref at code {code}, {level:g} V still moves {drift * 1e6:.2f} uV at the end of its hold")
        values.append((value, float(np.interp(end, time, idd))))
    return values


def source_sweeps(name, header, netlist, folder, vdd, code, temp, start, source, sweeps, elements=""):
    # dc over a source of the deck from the state at its own value, one sweep a (from, to, step)
    commands = []
    for index, (first, stop, step) in enumerate(sweeps):
        commands += [f"dc {source} {first:g} {stop:g} {step:g}", f"write sweep{index}.raw"]
    work = dc_run(name, header, netlist, folder, vdd, code, temp, start, commands, elements)
    results = []
    for index, (first, stop, step) in enumerate(sweeps):
        data = read(name, work / f"sweep{index}.raw")
        check_regulation(name, data, range(data["v(vref)"].size), lambda row: f"code {code}, point {row}")
        cost["dc_points"] += data["v(vref)"].size
        results.append(data)
    return results


def code_table(prefix, header, netlist, folder, vdd, codes, start=None):
    # a die from an operating point at mid code, or from the state of another die there, walked
    # at 27 degC and swept to 0 and 70 degC at each code
    if start is None:
        state, first = operating_point(f"{prefix}start", header, netlist, folder, vdd), WALK_HOLD
    else:
        state, first = start, RELAX_HOLD
    order = (law.CODE_MID, *[code for code in codes if code != law.CODE_MID])
    holds = [first] + [WALK_HOLD] * (len(order) - 1)
    ends = walk(f"{prefix}walk", header, netlist, folder, vdd, law.ROOM, order, holds, state)
    points = Points(prefix.rstrip("_") or "die")
    sweeps = [(law.COLD, law.COLD - law.ROOM), (law.HOT, law.HOT - law.ROOM)]
    for code in order:
        point(f"{prefix}{code}", header, netlist, folder, vdd, points, code, law.ROOM, ends[code], sweeps)
    return points, ends


def vref_grid(points, codes):
    return np.array([[points.vref(code, temp) for temp in (law.COLD, law.ROOM, law.HOT)] for code in codes])


def pins(code):
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(5))


def model_sweep(name, folder, vdd, instances, first=law.COLD, stop=law.HOT, step=1.0):
    # instances: [(model card name, code, .model line)], one verilog-a macro each on its own output
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing: run make model")
    fields = {
        "vdd": f"{vdd:g}",
        "osdi": OSDI,
        "cards": "\n".join(card for _, _, card in instances),
        "instances": "\n".join(
            f"N{index} vdd 0 out{index} {pins(code)} {card_name}"
            for index, (card_name, code, _) in enumerate(instances)
        ),
        "first": first,
        "stop": stop,
        "step": step,
    }
    work = run_ngspice(name, folder, "model_vref.sp", fields)
    data = read(name, work / "model.raw")
    temps = vector(name, data, "temp-sweep")
    expected = np.arange(first, stop + step / 2, step)
    if temps.size != expected.size or not np.allclose(temps, expected, atol=1e-6):
        raise BenchError(f"{name}: the model sweep does not run from {first:g} to {stop:g} °C in steps of {step:g}")
    return temps, np.array([vector(name, data, f"v(out{index})") for index in range(len(instances))])


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def run(main, bench):
    try:
        main()
    except (BenchError, law.TrimError, measure.MeasurementError) as error:
        print(f"{bench} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
