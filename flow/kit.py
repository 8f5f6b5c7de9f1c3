"""The one kit lookup of the flow, and the tools it calls.

Every path into the kit comes from kit_dir(); a missing or wrong kit stops with an error
starting `nokit:`. Tools are named by environment variables that the Makefile sets (PY,
TCLSH, MAGIC, NGSPICE, ..., STA), so one variable reaches every call of a tool."""
import os
import sys
from pathlib import Path

TOOLS = {"PY": sys.executable or "python3", "TCLSH": "tclsh", "MAGIC": "magic", "NGSPICE": "ngspice",
         "OPENROAD": "openroad", "KLAYOUT": "klayout", "IVERILOG": "iverilog", "VVP": "vvp", "YOSYS": "yosys",
         "STA": "sta"}


# Where make writes the files the repository also keeps (views, Liberty, datasheets,
# reports), each at its repository path below it: the flow reads them there, the tests
# compare the committed copies with them, and `make views` copies them into the repository.
FRESH = Path(__file__).resolve().parent.parent / "build" / "fresh"


def fresh(*parts) -> Path:
    """The fresh copy of a file the repository keeps, by its repository path."""
    return FRESH.joinpath(*parts)


def tool(var: str) -> str:
    """The command for tool var (a key of TOOLS), from the environment when set."""
    return os.environ.get(var) or TOOLS[var]


def kit_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("nokit: PDK_ROOT is not set (expected a folder holding ihp-sg13g2)")
    kit = Path(root) / "ihp-sg13g2"
    if not (kit / "libs.tech/ngspice/.spiceinit").exists():
        raise SystemExit(f"nokit: {kit}/libs.tech/ngspice/.spiceinit is missing")
    return kit


def klayout_python() -> str:
    """$PYTHON_EXE, the Python with the klayout module that the kit's decks run under."""
    py = os.environ.get("PYTHON_EXE")
    if not py:
        raise SystemExit("nokit: PYTHON_EXE is not set (a Python with the klayout module, for the kit's decks)")
    return py


def klayout_tech() -> Path:
    return kit_dir() / "libs.tech/klayout/tech"


def magicrc() -> Path:
    return kit_dir() / "libs.tech/magic/ihp-sg13g2.magicrc"


def magic_env(**extra) -> dict:
    return dict(os.environ, PDK="ihp-sg13g2", **extra)
