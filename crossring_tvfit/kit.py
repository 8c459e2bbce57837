import os
import re
import subprocess
import threading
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


def models_dir() -> Path:
    return project_root() / "build" / "models"


_include_line = re.compile(r"\s*\.inc(?:lude)?\s+(\"[^\"]+\"|'[^']+'|[^\s\"']+)\s*", re.I)


def _is_section_start(words: list[str], section: str) -> bool:
    return len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == section.lower()


def _section_body(combined: Path, section: str) -> list[str]:
    """The .param lines and the .include lines of one section, with every include made absolute."""
    lines = combined.read_text(errors="replace").splitlines()
    starts = [number for number, line in enumerate(lines, 1) if _is_section_start(line.split(), section)]
    if not starts:
        raise KitError(f"section {section} is missing from {combined}")
    if len(starts) > 1:
        raise KitError(f"section {section} appears {len(starts)} times in {combined} "
                       f"(lines {', '.join(map(str, starts))})")

    body = []
    for number, line in enumerate(lines[starts[0]:], starts[0] + 1):
        words = line.split()
        where = f"{combined} line {number}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".endl":
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != section.lower()):
                raise KitError(f"section {section} ends with '{line.strip()}' at {where}")
            return body
        if keyword == ".lib" and len(words) == 2:
            raise KitError(f"section {section} has no .endl before '{line.strip()}' at {where}")
        if keyword == ".param":
            body.append(line.strip())
        elif keyword in (".include", ".inc"):
            match = _include_line.fullmatch(line)
            if not match:
                raise KitError(f"section {section} holds an include that cannot be read at {where}: {line.strip()}")
            path = Path(os.path.abspath(combined.parent / match.group(1).strip("\"'")))
            if not path.is_file():
                raise KitError(f"section {section} includes {match.group(1)}, which does not exist ({path}), "
                               f"at {where}")
            body.append(f'.include "{path}"')
        else:
            raise KitError(f"section {section} holds a line that is not a comment, .param or .include at "
                           f"{where}: {line.strip()}")
    raise KitError(f"section {section} has no .endl in {combined}")


def section_models(section: str = "tt") -> Path:
    """A file under build/models with the .param and .include lines of one section of the combined library.
    ngspice loads it far faster than the section through .lib, which parses every section of the file."""
    if not re.fullmatch(r"\w+", section):
        raise KitError(f"process section {section!r} is not a plain name")
    combined = Path(os.path.abspath(models_lib()))
    lines = [f"* generated from the combined library {combined}, section {section}"]
    lines += _section_body(combined, section)
    text = "\n".join(lines) + "\n"

    path = Path(os.path.abspath(models_dir() / f"{kit_name()}_{section}.spice"))
    try:
        if path.read_text() == text:
            return path
    except FileNotFoundError:
        pass

    # the file is replaced whole and left alone when unchanged, because other workers may be reading it
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.tmp{os.getpid()}.{threading.get_ident()}")
    partial.write_text(text)
    os.replace(partial, path)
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
