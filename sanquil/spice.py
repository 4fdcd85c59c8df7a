"""Channel decks for the command benches, and their ngspice runs."""
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .measure import MeasureError
from .wave import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT_S = 1800


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    seed: str = ""

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                   "SIGNOFF_TEMP") if not os.environ.get(key)]
        if missing:
            raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(name=os.environ.get("SIGNOFF_CORNER", "corner"),
                   vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                   header=Path(os.environ["SIGNOFF_HEADER"]), netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                   folder=Path(os.environ["SIGNOFF_DIR"]), seed=os.environ.get("SIGNOFF_SEED", ""))


@dataclass
class Run:
    """One transient of the whole channel."""
    name: str
    cs_source: str                 # the Vcs line that sets v(cs_ff)
    stop: float
    code: int = 16
    vdd: float | None = None       # None keeps the corner's
    temp: float | None = None
    pd_release: float = 1e-6
    traces: tuple = ("v(outp)-v(outn)",)
    saves: tuple = ("v(outp)", "v(outn)")
    extra: list = field(default_factory=list)


def top_level_text():
    text = (ROOT / "ip" / "sanquil.spice").read_text()
    return text.replace("$ROOT", str(ROOT))


def channel_deck(corner: Corner, run: Run) -> str:
    lines = [f"Sanquil {run.name}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    if run.temp is not None:
        lines.append(f".temp {run.temp}")
    vdd = corner.vdd if run.vdd is None else run.vdd
    lines += [f".param vdd={vdd}",
              top_level_text(),
              f".include {ROOT / 'benches' / 'channel.inc'}",
              f".param code={run.code} pd_release={run.pd_release}",
              run.cs_source,
              *run.extra,
              f".tran 5n {run.stop} 0 20n",
              ".save " + " ".join(run.saves),
              ".control",
              "run",
              f"wrdata {run.name}.dat " + " ".join(run.traces),
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def simulate(corner: Corner, run: Run):
    """Run one channel transient in its own folder; returns time and the traces."""
    folder = corner.folder / run.name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{run.name}.sp"
    deck.write_text(channel_deck(corner, run))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck} (exit {result.returncode})")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if "error" in lowered and "simulation interrupted" not in lowered and "error(s)" not in lowered:
            raise MeasureError(f"ngspice reported an error on {deck}: {line.strip()}")
    return read_wrdata(folder / f"{run.name}.dat", len(run.traces))


def simulate_all(corner: Corner, runs):
    """Several transients side by side, one ngspice thread each.

    signoff already runs one bench per core, so only two run at once here by default.
    """
    workers = max(1, min(len(runs), int(os.environ.get("SANQUIL_JOBS", 2))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda run: simulate(corner, run), runs))


def deck_with_corner(corner: Corner, deck: Path) -> str:
    """A plain bench deck rewritten to run under this corner's header and cells."""
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.strip().lower().startswith(".include") and "/ip/" in line:
            continue
        body.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join([lines[0], f".include {corner.header}", f".include {corner.netlist}", *body, ""])


def run_deck(corner: Corner, deck: Path):
    """Run a plain deck under the corner; returns its figure lines as (name, value) pairs."""
    folder = corner.folder / deck.stem
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / deck.name
    target.write_text(deck_with_corner(corner, deck))
    result = subprocess.run(["ngspice", "-b", target.name], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {target} (exit {result.returncode})")
    figures = []
    for line in output.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().isidentifier():
            try:
                figures.append((parts[0].strip(), float(parts[1])))
            except ValueError:
                continue
    return figures
