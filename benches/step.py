#!/usr/bin/env python3
"""Load step bench on the netlist that signoff hands over"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/step.sp"

# The tail sinks are found by their nets, because an extracted vr_core renumbers its devices.
CORE = "vr_core"
CORE_PATH = "xdut.xopen.xcore"
TAIL = "tail"
CHAIN = "xshb_chain"
NMOS = "sg13_hv_nmos"


class NetlistError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined, comments dropped and everything in lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", line).lower() for line in lines]


def read_subckts(text):
    """Each subcircuit's ports and instances (name, nodes, cell)."""
    subckts, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            subckts[current] = {"ports": ports, "instances": []}
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends with no subcircuit open")
            current = None
        elif current is not None and words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise NetlistError(f"instance with no nodes: {line!r}")
            subckts[current]["instances"].append({"name": words[0], "nodes": positional[:-1], "cell": positional[-1]})
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subckts


def flatten(subckts, top):
    """Leaf instances under top, with their instance path and nets named as Magic flattens them.

    An inner net of instance xshb, chain, becomes xshb_chain, while nets that reach top's own level
    keep top's names. A cell that no subcircuit defines is a leaf (a device of the kit).
    """
    if top not in subckts:
        raise NetlistError(f"no subcircuit {top} in the netlist")
    leaves = []

    def walk(cell, path, nets, depth):
        if depth > 20:
            raise NetlistError(f"subcircuits nest deeper than 20 levels under {top}")
        for instance in subckts[cell]["instances"]:
            nodes = [nets.get(node, "_".join(path + [node])) for node in instance["nodes"]]
            child = instance["cell"]
            if child in subckts:
                ports = subckts[child]["ports"]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{'.'.join(path + [instance['name']])} has {len(nodes)} nodes for {child}'s {len(ports)} ports")
                walk(child, path + [instance["name"]], dict(zip(ports, nodes)), depth + 1)
            else:
                leaves.append({"path": path + [instance["name"]], "nodes": nodes, "cell": child})

    walk(top, [], {port: port for port in subckts[top]["ports"]}, 0)
    return leaves


def net_name(name):
    """A net's name with either hierarchy separator written as Magic's underscore."""
    return name.replace("/", "_").replace(".", "_")


def tail_sinks(leaves, tail=TAIL, gate=CHAIN):
    """The NMOS devices whose gate is the chain and whose drain or source is the tail.

    An extracted netlist may name either end of a channel its drain. Each sink notes which end is
    on the tail, for the log alone.
    """
    sinks = []
    for leaf in leaves:
        if leaf["cell"] != NMOS or len(leaf["nodes"]) != 4:
            continue
        drain, control, source, _ = (net_name(node) for node in leaf["nodes"])
        if control != gate or (drain == tail) == (source == tail):
            continue
        sinks.append({"path": leaf["path"], "end": "drain" if drain == tail else "source"})
    if not sinks:
        raise NetlistError(f"no {NMOS} with its gate on {gate} and its drain or source on {tail}")
    return sinks


def probe(path):
    return f"@n.{CORE_PATH}.{'.'.join(path)}.n{NMOS}[ids]"


def tail_lines(sinks):
    """Save lines for the sinks, and the let line that sums them into the vector tail.

    PSP's ids is the channel current from whichever end is higher, so a sink whose drain and source
    are swapped is added as it is. A sign from the netlist's order would cancel the sinks.
    """
    saves = [f"save {probe(sink['path'])}" for sink in sinks]
    total = "let tail = " + " + ".join(probe(sink["path"]) for sink in sinks)
    return "\n".join(saves) + "\n", total + "\n"


def inline(path, generated, seen=()):
    """The deck's lines with every .include read in, generated files first."""
    if path in seen:
        raise NetlistError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            name = words[1].strip("'\"")
            if name in generated:
                lines.extend(generated[name].splitlines())
                continue
            target = (path.parent / name).resolve()
            if not target.is_file():
                raise NetlistError(f"{path}: include {name} not found")
            lines.extend(inline(target, generated, seen + (path,)))
        else:
            lines.append(line)
    return lines


def drop_subckts(lines, names):
    """Lines without the subcircuits that the cell netlist defines, as signoff drops a deck's own copies."""
    kept, skipping = [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and words[1].lower() in names:
            skipping = True
        elif skipping and keyword == ".ends":
            skipping = False
        elif not skipping:
            kept.append(line)
    return kept


def build_deck(deck, header, netlist, root=ROOT):
    """run.sp's text, and the tail sinks that it probes."""
    cells = "\n".join(inline(netlist, {}))
    defined = set(read_subckts(cells))

    # find the sinks in the deck's own levels with the cells in place of their copies
    bare = drop_subckts(inline(deck, {"tail_save.inc": "", "tail_sum.inc": ""}), defined)
    subckts = read_subckts("\n".join(bare[1:]) + "\n" + cells)
    sinks = tail_sinks(flatten(subckts, CORE))

    saves, total = tail_lines(sinks)
    body = drop_subckts(inline(deck, {"tail_save.inc": saves, "tail_sum.inc": total}), defined)
    text = "\n".join([body[0], f".include {header}", f".include {netlist}"] + body[1:]) + "\n"
    return text.replace("$ROOT", str(root)), sinks


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])

    # write the deck with the tail sinks of this netlist
    try:
        text, sinks = build_deck(DECK, header, netlist)
    except NetlistError as error:
        print(f"step.py: {error}", file=sys.stderr)
        return 1
    for sink in sinks:
        print(f"step.py: tail sink {'.'.join(sink['path'])} with its {sink['end']} on {TAIL}", file=sys.stderr)
    (folder / "run.sp").write_text(text)

    # run it where start.sh expects run.sp and run.log
    print(f"step.py: ngspice on {folder / 'run.sp'}", file=sys.stderr)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"step.py: ngspice exited with {result.returncode} (run.log)", file=sys.stderr)
        return 1
    errors = re.findall(r"(?im)^\s*error\b.*$", (folder / "run.log").read_text(errors="replace"))
    if errors:
        print(f"step.py: ngspice reported {errors[0].strip()!r} (run.log)", file=sys.stderr)
        return 1
    return measure.main(["measure.py", "step", str(folder)])


if __name__ == "__main__":
    sys.exit(main())
