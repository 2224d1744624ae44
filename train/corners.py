import os
import re
import subprocess
import tomllib
from pathlib import Path

from lane.spice import ROOT, Corner, SimulationError

LIMITS = ROOT / "signoff" / "slice.limits.toml"
CONFIGURATION = ROOT / "signoff" / "slice.toml"
MISMATCH_OFF = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def read_corners(path=LIMITS):
    """The [[corner]] tables of a limits file, in file order."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("corner")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{path} is unreadable: {error}") from None
    if not entries:
        raise SimulationError(f"{path} defines no corner")
    for entry in entries:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise SimulationError(f"a corner of {path} lacks {', '.join(missing)}")
        if entry["process"] not in ("tt", "ss", "ff", "sf", "fs"):
            raise SimulationError(f"corner {entry['name']} of {path} has an unknown process {entry['process']}")
    return entries


def number(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the sky130 model files can't be found")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not folder.is_dir():
        raise SimulationError(f"{folder} does not exist")
    return folder


def header_text(entry, kit=None, seed=1):
    """The model header of one corner, line for line as the sign-off tool writes $SIGNOFF_HEADER."""
    kit = kit or kit_folder()
    process = entry["process"]
    res = {"typ": "nom"}.get(entry.get("res", "nom"), entry.get("res", "nom"))
    cap = {"typ": "nom"}.get(entry.get("cap", "nom"), entry.get("cap", "nom"))
    if res not in RESCAP or cap not in RESCAP:
        raise SimulationError(f"corner {entry['name']} has res {res} and cap {cap}, which the kit does not offer")
    continuous = kit / "continuous"
    lines = [f"* {entry['name']}"]
    lines += [f".param {setting}" for setting in MISMATCH_OFF]
    lines += [f".include {continuous}/parameters_fet_{process}.spice",
              f".include {continuous}/parameters_res_{res}.spice",
              f".include {continuous}/parameters_cap_{cap}.spice"]
    lines += [f".include {continuous}/{name}.spice" for name in MODEL_FILES]
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/{rescap}.spice",
              f".include {kit}/rescap/{rescap}__lin.spice",
              f".option seed={seed} ",
              f".temp {number(entry['temp'])}",
              f".param vdd={number(entry['vdd'])}"]
    lines += [f".param {name}={number(value)}" for name, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit_text(root=ROOT):
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      "set ngbehavior=hsa", f"setcs sourcepath = ( $sourcepath '{root}' )"]) + "\n"


def cell_views(path=CONFIGURATION):
    """Schematic and layout of every cell of a configuration, by name in its order. A layout of "" means
    the cell is not drawn."""
    try:
        configuration = tomllib.loads(Path(path).read_text())
        library = configuration["library"]
        names = list(library["cells"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SimulationError(f"{path} lists no cells: {error}") from None
    overrides = {}
    for entry in configuration.get("cell", []):
        if "name" not in entry:
            raise SimulationError(f"a [[cell]] of {path} has no name")
        overrides[entry["name"]] = entry
        if entry["name"] not in names:
            names.append(entry["name"])

    views = {}
    for name in names:
        entry = overrides.get(name, {})
        schematic = entry.get("schematic", library.get("schematic", ""))
        layout = entry.get("layout", library.get("layout", ""))
        if not schematic:
            raise SimulationError(f"cell {name} of {path} has no schematic")
        views[name] = (schematic.replace("{cell}", name), layout.replace("{cell}", name))
    return views


def listed_cells(path=CONFIGURATION):
    return list(cell_views(path))


def extracted_netlists(cells, folder, configuration=CONFIGURATION, run=subprocess.run):
    """Magic's netlists of the drawn CELLS, written under FOLDER by `signoff extract`, which is the
    extraction that sign-off gives the benches."""
    if not cells:
        return {}
    folder = Path(folder).resolve()
    target = folder / "extracted"
    log = folder / "extract.log"
    # The log folder is emptied first, and its default is the folder of a full run of the configuration.
    command = ["signoff", "extract", str(configuration), *cells, "--out", str(folder / "extract"), "--to", str(target)]
    try:
        result = run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise SimulationError(f"signoff extract could not start: {error}") from None
    log.write_text(result.stdout or "")
    if result.returncode != 0:
        raise SimulationError(f"signoff extract of {', '.join(cells)} exited with status {result.returncode} ({log})")
    netlists = {}
    for cell in cells:
        path = target / f"{cell}.spice"
        if not path.is_file():
            raise SimulationError(f"signoff extract wrote no netlist of {cell} ({path})")
        netlists[cell] = path
    return netlists


def cells_text(cells, sources=None):
    """The cells' netlists with their comments taken out, as the sign-off tool includes them. SOURCES maps
    a cell to its netlist, by default its schematic under circuits/."""
    sources = sources or {}
    parts = ["* The cells of the slice"]
    for cell in cells:
        path = Path(sources.get(cell, ROOT / "circuits" / f"{cell}.spice"))
        if not path.is_file():
            raise SimulationError(f"the netlist of cell {cell} ({path}) does not exist")
        text = path.read_text()
        if not re.search(rf"(?mi)^\.subckt\s+{re.escape(cell)}\s", text):
            raise SimulationError(f"{path} does not define subcircuit {cell}")
        body = [re.sub(r"\s+\$.*$", "", line).rstrip() for line in text.splitlines()]
        parts.append(f"* {cell}")
        parts += [line for line in body if line and not line.startswith("*")]
    return "\n".join(parts) + "\n"


def prepare(folder, names=None, limits=LIMITS, configuration=CONFIGURATION, run=subprocess.run):
    """Header, cells netlist and simulator settings under FOLDER, and a Corner for each corner of LIMITS
    (or for NAMES among them). Drawn cells of CONFIGURATION are extracted once for every corner. ngspice
    finds the settings through SPICE_USERINIT_DIR, which is set here for every later run of this process."""
    folder = Path(folder)
    entries = read_corners(limits)
    if names is not None:
        known = {entry["name"] for entry in entries}
        unknown = [name for name in names if name not in known]
        if unknown:
            raise SimulationError(f"{limits} has no corner {', '.join(unknown)}")
        entries = [entry for entry in entries if entry["name"] in names]

    settings = folder / "spice"
    settings.mkdir(parents=True, exist_ok=True)
    (settings / ".spiceinit").write_text(spiceinit_text())
    os.environ["SPICE_USERINIT_DIR"] = str(settings)

    # CELLS
    views = cell_views(configuration)
    sources = {cell: ROOT / schematic for cell, (schematic, _) in views.items()}
    drawn = [cell for cell, (_, layout) in views.items() if layout]
    sources.update(extracted_netlists(drawn, folder, configuration, run))
    netlist = folder / "cells.spice"
    netlist.write_text(cells_text(list(views), sources))

    corners = {}
    kit = kit_folder()
    for entry in entries:
        place = folder / entry["name"]
        place.mkdir(parents=True, exist_ok=True)
        header = place / "header.spice"
        header.write_text(header_text(entry, kit))
        params = entry.get("params", {})
        if "vddq" not in params:
            raise SimulationError(f"corner {entry['name']} of {limits} sets no vddq")
        corners[entry["name"]] = Corner(name=entry["name"], vdd=float(entry["vdd"]), vddq=float(params["vddq"]),
                                        temp=float(entry["temp"]), seed="", header=header, netlist=netlist,
                                        folder=place)
    return corners
