from pathlib import Path

from ..characteriser import libparse
from ..characteriser.characterise import Target
from ..characteriser.decks import ROOT, CharacteriseError, kit_folder, subckt_ports


def stdcell():
    return kit_folder("libs.ref", "sg13g2_stdcell")


def liberty_path(corner):
    path = stdcell() / "lib" / f"sg13g2_stdcell_{corner}.lib"
    if not path.exists():
        raise CharacteriseError(f"the kit ships no Liberty for {corner}")
    return path


def schematic():
    return stdcell() / "spice" / "sg13g2_stdcell.spice"


def extracted(cell, build=ROOT / "build"):
    path = build / "extracted" / f"{cell}.spice"
    if not path.exists():
        raise CharacteriseError(f"{cell} is not extracted: run signoff extract signoff/wuvote.toml {cell}")
    return path


def target(library, cell, netlist):
    """A kit cell with the pins and functions of the kit's Liberty, simulated from netlist."""
    group = library.one("cell", cell)
    functions, directions = {}, {}
    for pin in group.find("pin"):
        directions[pin.args[0]] = pin.attrs.get("direction")
        if pin.attrs.get("direction") == "output":
            if "function" not in pin.attrs:
                raise CharacteriseError(f"{cell} output {pin.args[0]} has no function in the kit's Liberty")
            functions[pin.args[0]] = pin.attrs["function"]
    ports = subckt_ports(netlist, cell)
    inputs = [port for port in ports if directions.get(port) == "input"]
    missing = [name for name in directions if name not in ports]
    if missing:
        raise CharacteriseError(f"{netlist} has no port {missing[0]} of {cell}")
    return Target(cell, Path(netlist), ports, inputs, functions)


def grid(library, cell, count=5):
    """The first count slews and loads of the kit's delay table of cell."""
    for pin in library.one("cell", cell).find("pin"):
        for arc in pin.find("timing"):
            slews, loads, _ = arc.one("cell_rise").table(library)
            return tuple(slews[:count]), tuple(loads[:count])
    raise CharacteriseError(f"{cell} has no timing arc in the kit's Liberty")


def read(corner):
    try:
        return libparse.read(liberty_path(corner))
    except libparse.LibertyError as error:
        raise CharacteriseError(str(error))
