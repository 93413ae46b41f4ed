#!/usr/bin/env python3
# ============================================================================
# fi_core_netlist.py   merged simulation netlist of the extracted fi_core
# ============================================================================
# Parallel fingers of equal length and width become one device with m, and
# their junction areas are summed and shared out again per finger. A summed
# w with ng would not simulate the same circuit: the kit model divides the
# outer gate fringe by ng, which takes 6 fF (17%) off the gate of a
# four-finger 10 um PMOS. Resistor strips and capacitors are kept as Magic
# writes them.
import sys
from pathlib import Path

MOS_MODELS      = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}
SI_SCALE        = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Magic leaves the body of each resistor as a net with capacitance only.
# Such nets are held to VSSA by this resistance, so ngspice finds a DC path.
FLOATING_TIE_OHM = 1e15


def number(text):
    text = text.lower()
    if text[-1] in SI_SCALE:
        return float(text[:-1]) * SI_SCALE[text[-1]]
    return float(text)


def cards(path):
    joined = []
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def subckt_ports(path, name):
    for card in cards(path):
        words = card.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise SystemExit(f"fi_core_netlist: no subcircuit {name} in {path}")


def net_name(name):
    return name.replace("#", "").replace(".", "_")


def parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words)}


# ----------------------------------------------------------------------------
# Reading Magic's netlist
# ----------------------------------------------------------------------------

def read_magic(path):
    ports, transistors, resistors, capacitors = None, [], [], []
    for card in cards(path):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [net_name(word) for word in words[2:]]
        elif head[0] == "x" and words[5] in MOS_MODELS:
            drain, gate, source, bulk = (net_name(word) for word in words[1:5])
            transistors.append((words[5], drain, gate, source, bulk, parameters(words[6:])))
        elif head[0] == "x" and words[4] in RESISTOR_MODELS:
            first, second, body = (net_name(word) for word in words[1:4])
            resistors.append((words[4], first, second, body, parameters(words[5:])))
        elif head[0] == "c":
            # Magic writes the two nets of a capacitor in either order from run to run
            first, second = sorted(net_name(word) for word in words[1:3])
            capacitors.append((first, second, number(words[3])))
        elif head[0] != ".":
            raise SystemExit(f"fi_core_netlist: unknown card in {path}: {card}")
    return ports, transistors, resistors, capacitors


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

def group_resistors(resistors):
    groups = {}
    for model, first, second, body, values in resistors:
        key = (model, frozenset((first, second)), body, values["w"], values["l"])
        groups.setdefault(key, []).append((model, first, second, body, values))
    return list(groups.values())


def merge_transistors(transistors):
    groups = {}
    dummies = 0
    for model, drain, gate, source, bulk, values in transistors:
        if drain == gate == source == bulk:
            dummies += 1
            continue

        count   = number(values.get("m", "1"))
        fingers = number(values.get("ng", "1"))
        width   = number(values["w"])
        length  = number(values["l"])
        key = (model, gate, bulk, frozenset((drain, source)),
               round(length * 1e9, 3), round(width / fingers * 1e9, 3))
        if key not in groups:
            groups[key] = dict(model=model, drain=drain, gate=gate, source=source, bulk=bulk,
                               l=length, w=0.0, fingers=0.0, ad=0.0, as_=0.0, pd=0.0, ps=0.0)
        device = groups[key]

        # a finger drawn the other way round brings its drain area to the source
        swapped = drain != device["drain"]
        drain_side, source_side = ("s", "d") if swapped else ("d", "s")
        device["w"]       += width * count
        device["fingers"] += fingers * count
        device["ad"]      += number(values.get("a" + drain_side, "0")) * count
        device["as_"]     += number(values.get("a" + source_side, "0")) * count
        device["pd"]      += number(values.get("p" + drain_side, "0")) * count
        device["ps"]      += number(values.get("p" + source_side, "0")) * count
    return list(groups.values()), dummies


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def si(value, unit):
    return f"{value / SI_SCALE[unit]:.6g}{unit}"


def write(out, ports, transistors, resistors, capacitors, source):
    connected = set(ports)
    for device in transistors:
        connected.update((device["drain"], device["gate"], device["source"], device["bulk"]))
    for device in resistors:
        connected.update(net for strip in device for net in strip[1:4])
    floating = sorted({net for first, second, _ in capacitors for net in (first, second)} - connected)

    out.write(f"* fi_core, extracted by Magic from {source} and merged\n")
    out.write(".subckt fi_core " + " ".join(ports) + "\n")

    # transistors
    for index, device in enumerate(transistors):
        fingers = device["fingers"]
        out.write(f"XM{index} {device['drain']} {device['gate']} {device['source']} {device['bulk']} "
                  f"{device['model']} w={si(device['w'] / fingers, 'u')} l={si(device['l'], 'u')} "
                  f"ad={si(device['ad'] / fingers, 'p')} as={si(device['as_'] / fingers, 'p')} "
                  f"pd={si(device['pd'] / fingers, 'u')} ps={si(device['ps'] / fingers, 'u')} "
                  f"m={fingers:.0f} pre_layout=0\n")

    # resistors, strip by strip
    # Merged with m, parallel rppd strips left the mirror source nodes
    # singular in some operating points of the dnl bench, so each strip stays.
    for index, strips in enumerate(resistors):
        for strip, (model, first, second, body, values) in enumerate(strips):
            sizes = " ".join(f"{key}={values[key]}" for key in ["w", "l"] + sorted(set(values) - {"w", "l"}))
            out.write(f"XR{index}_{strip} {first} {second} {body} {model} {sizes}\n")

    # wiring capacitance
    for index, (first, second, farad) in enumerate(sorted(capacitors)):
        out.write(f"C{index} {first} {second} {si(farad, 'f')}\n")

    # resistor bodies
    for index, net in enumerate(floating):
        out.write(f"RF{index} {net} VSSA {FLOATING_TIE_OHM:g}\n")
    out.write(".ends fi_core\n")


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: fi_core_netlist.py MAGIC_NETLIST SCHEMATIC OUTPUT")
    magic, schematic, output = sys.argv[1:]

    magic_ports, transistors, resistors, capacitors = read_magic(magic)

    # Magic prints couplings below its precision as 0f, which are left out.
    capacitors = [capacitor for capacitor in capacitors if capacitor[2] > 0]
    ports = subckt_ports(schematic, "fi_core")
    missing = sorted(set(ports) - set(magic_ports or []))
    if missing:
        raise SystemExit(f"fi_core_netlist: ports not labelled in the layout: {' '.join(missing)}")

    merged, dummies = merge_transistors(transistors)
    strips = group_resistors(resistors)
    with open(output, "w") as out:
        write(out, ports, merged, strips, capacitors, Path(magic).name)
    print(f"fi_core_netlist: {len(transistors)} transistors ({dummies} dummies) merged into "
          f"{len(merged)}, {len(resistors)} resistor strips in {len(strips)} resistors, "
          f"{len(capacitors)} capacitors, "
          f"{sum(farad for *_, farad in capacitors) * 1e12:.2f} pF")


if __name__ == "__main__":
    main()
