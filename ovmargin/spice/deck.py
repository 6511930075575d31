import re
from functools import lru_cache
from importlib import resources
from pathlib import Path
from string import Template

from .. import kits


class DeckError(Exception):
    pass


def template(name):
    return Template(resources.files("ovmargin.spice").joinpath("templates", name).read_text())


def render(name, **fields):
    try:
        return template(name).substitute(fields)
    except KeyError as missing:
        raise DeckError(f"template {name} needs field {missing}") from None


def netlist_path(kit, build_dir):
    """The kit netlist as signoff simulates it; ASAP7's M devices become N so that OSDI models bind."""
    source = Path(kits.expand(kit.netlist))
    if not source.exists():
        raise DeckError(f"netlist {source} is missing")
    if not kit.rename_m_to_n:
        return source
    target = (Path(build_dir) / "netlist" / source.name).resolve()
    if not target.exists() or target.stat().st_mtime < source.stat().st_mtime:
        target.parent.mkdir(parents=True, exist_ok=True)
        text = re.sub(r"^M(\S+)", r"N\1", source.read_text(), flags=re.MULTILINE)

        # BSIM-CMG sizes a FinFET by nfin and has no W
        text = re.sub(r"^(N\S+ .*?) W=\S+", r"\1", text, flags=re.MULTILINE | re.IGNORECASE)
        target.write_text(text)
    return target


@lru_cache(maxsize=None)
def subckt_ports(netlist):
    ports = {}
    lines = Path(netlist).read_text().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line[:7].lower() == ".subckt":
            words = line.split()
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                words += lines[index][1:].split()
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
        index += 1
    return ports


def instance(kit, netlist, cell, nodes, name="xdut"):
    """One instance line; supply pins go to vdd and 0, signal pins to the nodes given."""
    ports = subckt_ports(str(netlist)).get(cell)
    if ports is None:
        raise DeckError(f"cell {cell} has no subcircuit in {netlist}")
    wired = []
    for port in ports:
        if port in kit.power:
            wired.append("vdd")
        elif port in kit.ground:
            wired.append("0")
        elif port in nodes:
            wired.append(nodes[port])
        else:
            raise DeckError(f"port {port} of {cell} is not connected")
    return f"{name} {' '.join(wired)} {cell}"


def header_fields(kit, corner, netlist):
    return {
        "models": "\n".join(kits.expand(line) for line in kit.models),
        "netlist": str(netlist),
        "temp": f"{corner.temp:g}",
        "vdd": f"{corner.vdd:g}",
    }


def number(value):
    return f"{value:.6g}"
