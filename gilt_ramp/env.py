"""Where the kit and the tools lie, and where generated files go. One clear error if absent."""
import os
import shutil
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("GILT_RAMP_BUILD", REPO / "build"))


class SetupError(RuntimeError):
    """The machine lacks something the project needs (kit, tool)."""


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = root / "ihp-sg13g2"
    if not (kit / "libs.tech").is_dir():
        raise SetupError(f"IHP SG13G2 kit not found at {kit} (set PDK_ROOT to the folder holding ihp-sg13g2)")
    return kit


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise SetupError(f"tool '{name}' not found on PATH")
    return path


def kit_python() -> str:
    """The Python that has klayout, pandas, PyYAML, docopt for the kit's run_drc.py/run_lvs.py."""
    for cand in (os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python"):
        if cand and Path(cand).exists():
            return cand
    raise SetupError("no Python for the kit's DRC/LVS scripts (set PYTHON_EXE; needs klayout, pandas, PyYAML, docopt)")


def magicrc() -> Path:
    return pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def build_dir(*parts) -> Path:
    p = BUILD.joinpath(*parts)
    p.mkdir(parents=True, exist_ok=True)
    return p


def log(msg: str):
    print(f"[gilt-ramp] {msg}", file=sys.stderr, flush=True)
