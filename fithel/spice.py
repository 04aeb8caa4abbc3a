import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INIT = ROOT / "bench" / "spiceinit"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
TIMEOUT = 300

# ngspice reports most failures on its output and still exits 0
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\baborted\b|timestep too small", re.IGNORECASE)


class SpiceError(Exception):

    def __init__(self, folder, reason):
        super().__init__(f"{folder}: {reason}")
        self.folder = Path(folder)
        self.reason = reason


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float

    @property
    def models(self) -> str:
        return f".lib {MODELS} {self.section}"

    def describe(self) -> str:
        return f"{self.section}, {self.vdd:.2f} V, {self.temperature:g} C"


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 25.0),
    "ss": Corner("ss", "mos_ss", 1.08, 125.0),
    # where the provisional TH22X1 lost its reset (design review, finding M1)
    "fs": Corner("fs", "mos_fs", 1.08, -40.0),
}


def run(deck: str, folder: Path) -> str:
    folder = Path(folder)
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SpiceError(folder, "PDK_ROOT is not set")
    try:
        init = INIT.read_text()
    except OSError as error:
        raise SpiceError(folder, f"cannot read {INIT}: {error.strerror}") from None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck.replace("$PDK_ROOT", kit))
    (folder / ".spiceinit").write_text(init.replace("$PDK_ROOT", kit))

    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              errors="replace", timeout=TIMEOUT)
    except FileNotFoundError:
        raise SpiceError(folder, "ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(folder, f"ngspice ran past {TIMEOUT} s") from None
    output = done.stdout
    (folder / "ngspice.log").write_text(output)

    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0:
        reason = errors[0] if errors else "no error line"
        raise SpiceError(folder, f"ngspice exited with {done.returncode}: {reason}")
    if errors:
        raise SpiceError(folder, f"ngspice: {errors[0]}")
    return output
