#!/usr/bin/env python3
"""Types out the regular arrays of Trenva: bias.spice, trim.spice and startup.spice.

The sizes and the reasons for them are kept here, once. Run `make cells` after a change
and commit the outputs with this script.
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent

# unit devices, each inside one model bin of sky130_fd_pr
PAIR = dict(model="nfet", w=1.5, l=6.0)     # bin W 1..3 um, L 4..8 um
MOSR = dict(model="nfet", w=0.5, l=15.0)    # bin W 0.42..0.55 um, L 8..20.2 um
SOURCE = dict(model="pfet", w=1.5, l=5.0)   # bin W 1..3 um, L 4..8 um
SWITCH = dict(model="nfet", w=0.5, l=1.0)
INV_N = dict(model="nfet", w=0.5, l=0.5)
INV_P = dict(model="pfet", w=1.0, l=0.5)
PULLUP = dict(model="pfet", w=0.75, l=20.0)   # bin W 0.55..1 um; the 0.42..0.55 bin fails at ss
SENSOR = dict(model="nfet", w=2.0, l=15.0)
CLAMP = dict(model="nfet", w=1.5, l=6.0)
INJECTOR = dict(model="nfet", w=1.0, l=1.0)

N3 = 175          # M3 and M5 units: sets the PTAT term for zero slope near code 10
N67 = 10          # M6 and M7 base units: u = 1/N67 per code step
N7_REPLICA = 20   # M7 copy at code 10, the middle of the zero-slope spread
N4 = 3            # M4 in MR1 units, one unit per I_P
N_PULLUP = 40     # series pull-up devices: about 20 nA at tt, 8 nA at ss_cold, 30 nA at ff_hot
N_SENSOR = 8      # mr1 copy four times as wide
BITS = 5
DIFF = 0.29       # source/drain extension of a single-finger device, um


def mos(name, drain, gate, source, body, unit):
    w, l = unit["w"], unit["l"]
    area = round(w * DIFF, 4)
    perimeter = round(2 * (w + DIFF), 4)
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{unit['model']}_01v8 "
            f"w={w} l={l} ad={area} as={area} pd={perimeter} ps={perimeter}")


def bias():
    lines = [".subckt bias vdd vss pg g4 g6 s1 s2 vref vrc vc"]
    lines.append("* pmos sources from pg, one unit per I_P")
    lines += [mos(f"P4_{k}", "g4", "pg", "vdd", "vdd", SOURCE) for k in range(3)]
    lines += [mos(f"P6_{k}", "g6", "pg", "vdd", "vdd", SOURCE) for k in range(2)]
    lines.append(mos("P7", "vref", "pg", "vdd", "vdd", SOURCE))
    lines.append(mos("P7C", "vrc", "pg", "vdd", "vdd", SOURCE))
    lines.append("")
    lines.append("* diode m4, in mr1 units so that mr1 and m4 share one threshold")
    lines += [mos(f"M4_{k}", "g4", "g4", "vss", "vss", MOSR) for k in range(N4)]
    lines.append("")
    lines.append("* tails: 3 I_P at s1, 3 I_P at s2 (m5, m7 and the m7 copy)")
    lines += [mos(f"T1_{k}", "s1", "g4", "vss", "vss", MOSR) for k in range(3)]
    lines += [mos(f"T2_{k}", "s2", "g4", "vss", "vss", MOSR) for k in range(3)]
    lines.append("")
    lines.append("* first pair: m3 against the base of diode m6")
    lines += [mos(f"M3_{k}", "d3", "g4", "s1", "vss", PAIR) for k in range(N3)]
    lines += [mos(f"M6_{k}", "g6", "g6", "s1", "vss", PAIR) for k in range(N67)]
    lines.append("")
    lines.append("* second pair: m5 against the base of diode m7 at vref")
    lines += [mos(f"M5_{k}", "d5", "g6", "s2", "vss", PAIR) for k in range(N3)]
    lines += [mos(f"M7_{k}", "vref", "vref", "s2", "vss", PAIR) for k in range(N67)]
    lines.append("")
    lines.append("* cascodes hold the drains of m3 and m5 near 0.7 V; in deep subthreshold their")
    lines.append("* currents follow the drain voltage, which set the line sensitivity at 2 %/V")
    lines.append(mos("M3C", "vdd", "vc", "d3", "vss", PAIR))
    lines.append(mos("M5C", "vdd", "vc", "d5", "vss", PAIR))
    lines.append("")
    lines.append("* unloaded copy of m7 at code 10 drives the mr1 gate line vrc;")
    lines.append("* it follows the core current at once, where vref lags behind its 10 pF load")
    lines += [mos(f"M7C_{k}", "vrc", "vrc", "s2", "vss", PAIR) for k in range(N7_REPLICA)]
    lines.append(".ends bias")
    return lines


def trim():
    ports = " ".join(f"trim{b}" for b in range(BITS))
    lines = [f".subckt trim vdd vss g6 s1 vref s2 {ports}"]
    for bit in range(BITS):
        lines.append("")
        lines.append(f"* bit {bit}: {2 ** bit} unit segments on each of m6 and m7")
        lines.append(mos(f"IN{bit}", f"off{bit}", f"trim{bit}", "vss", "vss", INV_N))
        lines.append(mos(f"IP{bit}", f"off{bit}", f"trim{bit}", "vdd", "vdd", INV_P))
        lines.append(mos(f"JN{bit}", f"on{bit}", f"off{bit}", "vss", "vss", INV_N))
        lines.append(mos(f"JP{bit}", f"on{bit}", f"off{bit}", "vdd", "vdd", INV_P))
        lines.append(mos(f"S6_{bit}", f"gs6_{bit}", f"on{bit}", "g6", "vss", SWITCH))
        lines.append(mos(f"D6_{bit}", f"gs6_{bit}", f"off{bit}", "vss", "vss", SWITCH))
        lines.append(mos(f"S7_{bit}", f"gs7_{bit}", f"on{bit}", "vref", "vss", SWITCH))
        lines.append(mos(f"D7_{bit}", f"gs7_{bit}", f"off{bit}", "vss", "vss", SWITCH))
        lines += [mos(f"M6_{bit}_{k}", "g6", f"gs6_{bit}", "s1", "vss", PAIR) for k in range(2 ** bit)]
        lines += [mos(f"M7_{bit}_{k}", "vref", f"gs7_{bit}", "s2", "vss", PAIR) for k in range(2 ** bit)]
    lines.append(".ends trim")
    return lines


def startup():
    lines = [".subckt startup vdd vss ctl vrc g4"]
    lines.append("* pull-up with its gates on vss, so that it needs no bias")
    nodes = ["vdd"] + [f"u{k}" for k in range(1, N_PULLUP)] + ["sense"]
    lines += [mos(f"PU{k}", nodes[k], "vss", nodes[k + 1], "vdd", PULLUP) for k in range(N_PULLUP)]
    lines.append("")
    lines.append("* sensor: mr1 copy on the mr1 gate line, over a guard on the tail line g4;")
    lines.append("* the guard keeps sense high while vrc holds charge but the core carries no current")
    nodes = ["sense"] + [f"r{k}" for k in range(1, N_SENSOR)] + ["guard"]
    lines += [mos(f"SN{k}", nodes[k], "vrc", nodes[k + 1], "vss", SENSOR) for k in range(N_SENSOR)]
    lines += [mos(f"SG{k}", "guard", "g4", "vss", "vss", SENSOR) for k in range(2)]
    lines.append("")
    lines.append("* clamp of two diodes holds sense near two gate voltages, so that the injector")
    lines.append("* cannot lift ctl far above its regulated level while the core is still slow")
    lines.append(mos("CL0", "sense", "sense", "cl", "vss", CLAMP))
    lines.append(mos("CL1", "cl", "cl", "vss", "vss", CLAMP))
    lines.append("")
    lines.append("* injector")
    lines.append(mos("INJ", "sense", "sense", "ctl", "vss", INJECTOR))
    lines.append(".ends startup")
    return lines


def write(name, lines):
    text = [f"* {name}.spice, typed out by cells/generate.py: edit the script, not this file"]
    text += lines
    (HERE / f"{name}.spice").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    write("bias", bias())
    write("trim", trim())
    write("startup", startup())
