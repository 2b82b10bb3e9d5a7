"""Batch ngspice runner for studies and tests: one folder and one thread per run."""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class RunError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


@dataclass
class Result:
    corner: Corner
    folder: Path
    output: str
    figures: dict = field(default_factory=dict)
    seconds: float = 0.0  # user plus system time of this run's ngspice alone

    def __getitem__(self, name):
        if name not in self.figures:
            raise RunError(f"{self.folder}: no figure {name!r} was printed")
        return self.figures[name]


def corners(config="ravic_sky130", root=ROOT):
    path = Path(root) / "signoff" / f"{config}.limits.toml"
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for entry in table.get("corner", []):
        found[entry["name"]] = Corner(
            name=entry["name"],
            process=entry["process"],
            vdd=float(entry["vdd"]),
            temp=float(entry["temp"]),
            res=entry.get("res", "typical"),
            cap=entry.get("cap", "typical"),
        )
    if not found:
        raise RunError(f"{path} names no corner")
    return found


def header(corner, kit="sky130", seed=None):
    if kit != "sky130":
        raise RunError(f"no model set for kit {kit!r}")
    lib = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
    res = {"typical": "nom"}.get(corner.res, corner.res)
    cap = {"typical": "nom"}.get(corner.cap, corner.cap)
    rescap = f"res_{corner.res}__cap_{corner.cap}"
    mismatch = 0 if seed is None else 1
    lines = [
        f"* {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C",
        f".param MC_MM_SWITCH={mismatch} MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {lib}/continuous/parameters_fet_{corner.process}.spice",
        f".include {lib}/continuous/parameters_res_{res}.spice",
        f".include {lib}/continuous/parameters_cap_{cap}.spice",
    ]
    lines += [f".include {lib}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {lib}/corners/{corner.process}.spice",
        f".include {lib}/corners/{corner.process}/specialized_cells.spice",
        f".include {lib}/rescap/{rescap}.spice",
        f".include {lib}/rescap/{rescap}__lin.spice",
        f".option seed={seed if seed is not None else 1}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    for path in [line.split()[1] for line in lines if line.startswith(".include")]:
        if not Path(path).is_file():
            raise RunError(f"model file missing: {path}")
    return "\n".join(lines) + "\n"


def figures(text):
    """Every 'name = number' line; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run(deck, corner, folder, netlists=(), kit="sky130", seed=None):
    """Run one deck body (title line first) with the corner's models prepended after the title."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = deck.partition("\n")
    includes = "".join(f".include {Path(path).resolve()}\n" for path in netlists)
    text = f"{title}\n{header(corner, kit, seed)}{includes}{body}"
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")

    # The log is written by ngspice itself and the process reaped with wait4, so that the
    # time is this run's alone, even while other threads of the caller run ngspice too.
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                   stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    output = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0:
        raise RunError(f"{folder}: ngspice exited {process.returncode}")
    for marker in ("Error", "error:", "Fatal"):
        bad = [line for line in output.splitlines() if marker in line and "checkvalid" not in line]
        if bad:
            raise RunError(f"{folder}: {bad[0].strip()}")
    return Result(corner, folder, output, figures(output), seconds)
