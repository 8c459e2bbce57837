import os
import re
import subprocess
from pathlib import Path

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
SIGNOFF_CONFIG = "signoff/tvfit.toml"


class KitError(RuntimeError):
    pass


def project_root() -> Path:
    """Folder of results/, signoff/ and build/: TVFIT_ROOT, which tvfit --root sets, else the current folder."""
    value = os.environ.get("TVFIT_ROOT")
    return Path(value) if value else Path.cwd()


def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds the sky130A kit")
    root = Path(value)
    if not root.is_dir():
        raise KitError(f"PDK_ROOT {root} is not a folder")
    return root


def kit_name() -> str:
    return os.environ.get("PDK", KIT)


def kit_dir() -> Path:
    name = kit_name()
    path = pdk_root() / name
    if name != KIT:
        raise KitError(f"kit {name} is not supported; crossring_tvfit models {KIT} only")
    if not path.is_dir():
        raise KitError(f"kit {name} is not installed under PDK_ROOT ({path} is missing)")
    return path


def models_lib() -> Path:
    path = kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"combined device models missing: {path}")
    return path


def lef_path() -> Path:
    path = kit_dir() / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
    if not path.is_file():
        raise KitError(f"cell LEF missing: {path}")
    return path


def full_name(cell: str) -> str:
    return cell if cell.startswith(LIBRARY + "__") else f"{LIBRARY}__{cell}"


_area_cache: dict[str, float] = {}


def cell_area(cell: str) -> float:
    """Area in um2 from the LEF macro's SIZE."""
    name = full_name(cell)
    if name in _area_cache:
        return _area_cache[name]
    text = lef_path().read_text()
    block = re.search(rf"^\s*MACRO {re.escape(name)}\s*$(.*?)^\s*END {re.escape(name)}\s*$", text, re.S | re.M)
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", block.group(1), re.M) if block else None
    if not match:
        raise KitError(f"cell {name} has no SIZE in {lef_path().name}")
    area = round(float(match.group(1)) * float(match.group(2)), 6)
    _area_cache[name] = area
    return area


def extracted_dir() -> Path:
    return project_root() / "build" / "extracted"


def extracted_netlist(cell: str, extract: bool = True) -> Path:
    """Netlist from `signoff extract`, with coupling capacitance; extracted on first use."""
    name = full_name(cell)
    path = extracted_dir() / f"{name}.spice"
    if path.is_file():
        return path
    if not extract:
        raise KitError(f"extracted netlist missing: {path}")
    root = project_root()
    try:
        done = subprocess.run(["signoff", "extract", SIGNOFF_CONFIG, name], cwd=root,
                              capture_output=True, text=True)
    except FileNotFoundError as error:
        raise KitError("the signoff command is not installed; it writes the extracted netlists") from error
    if done.returncode != 0 or not path.is_file():
        raise KitError(f"signoff extract failed for {name}: {(done.stdout + done.stderr).strip()[-800:]}")
    return path


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    name = full_name(cell)
    for line in netlist.read_text().splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt" and parts[1] == name:
            return parts[2:]
    raise KitError(f"{netlist} holds no subcircuit {name}")


_version: str | None = None


def read_ngspice_version() -> str:
    """Output of `ngspice -v` from the first ngspice on PATH, read afresh."""
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise KitError("ngspice is not installed") from error
    if done.returncode != 0 or not release_line(done.stdout):
        raise KitError(f"ngspice -v failed: {done.stdout}{done.stderr}")
    return done.stdout


def release_line(text: str) -> str | None:
    """The first line of `ngspice -v` output that names ngspice, without its stars."""
    lines = [line.strip("* ").strip() for line in text.splitlines() if "ngspice" in line.lower()]
    return lines[0] if lines else None


def ngspice_version() -> str:
    global _version
    if _version is None:
        _version = read_ngspice_version()
    return _version


def ngspice_release() -> str:
    return release_line(ngspice_version())
