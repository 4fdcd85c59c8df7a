"""Channel decks for the command benches, and their ngspice runs."""
import fcntl
import os
import re
import resource
import subprocess
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

import numpy as np

from .measure import MeasureError
from .wave import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT_S = 7200              # a hung run fails; a sine takes about 35 minutes on a loaded machine
VMID = 0.9
REST_FF = 25.7
CARRIER = 1e-6

# The LPF's decay per carrier period at its 20 kHz pole. Its block bench puts the pole between 19.95 and
# 20.17 kHz at every corner and crossing, so the static fits take the ratio as given: with a free ratio,
# five periods of a few millivolts of decay left the fit at its largest ratio and the level 6 mV off.
LPF_POLE_HZ = 20e3
LPF_RATIO = float(np.exp(-2 * np.pi * LPF_POLE_HZ * CARRIER))
CODE_BITS = 5
EDGE = 1e-9
SLOTS = ROOT / "build" / "ngspice-slots"

# ngspice cuts the truncation-error factor TRTOL from 7 to 1 in any deck with an XSPICE part, here
# the clkgen bridges, and xtrtol sets it back. At 3 a static run takes about two thirds of the
# iterations and its offset and levels at tt hold; at 7 the settling, sine and start-up runs take about
# a third less again, and their figures at tt hold too, but a static level walks by tenths of a
# millivolt (design notes). SANQUIL_XTRTOL sets every run's for a comparison.
TRTOL = 3
TRTOL_DYNAMIC = 7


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

    @cached_property
    def design(self):
        return measure_design(self)


@dataclass
class Design:
    """Cr, its trim step and Cf of this corner's nominal capacitors, in fF."""
    cr_code0_ff: float
    cr_code31_ff: float
    cf_ff: float

    @property
    def lsb_ff(self):
        return (self.cr_code31_ff - self.cr_code0_ff) / (2 ** CODE_BITS - 1)

    @property
    def code(self):
        """The code that nulls the rest value of Cs."""
        code = int(round((REST_FF - self.cr_code0_ff) / self.lsb_ff))
        return min(max(code, 0), 2 ** CODE_BITS - 1)

    def cr_ff(self, code):
        return self.cr_code0_ff + code * self.lsb_ff

    @property
    def gain_v_ff(self):
        # Q/Cf with the 0.5 V carrier, less about 4% lost to the held INN; a starting point for the LPF
        return 0.96 * 0.5 / self.cf_ff

    def output_v(self, cs_ff, code):
        return self.gain_v_ff * (cs_ff - self.cr_ff(code))


@dataclass
class Run:
    """One transient of the whole channel.

    Cs and the trim code are steps in time: ((t0, value0), (t1, value1), ...). A run starts awake
    with the LPF preset to the output the design expects, unless start says otherwise.
    """
    name: str
    stop: float
    cs: tuple = ((0.0, REST_FF),)
    cs_source: str = ""            # an explicit Vcs line in place of the steps in cs
    code: int | None = None        # None: the corner's trim code
    codes: tuple = ()              # trim steps, in place of code
    vdd: float | None = None       # None keeps the corner's
    temp: float | None = None
    start: str = "awake"           # awake, pd_release or supply_ramp
    preset_ff: float | None = None # Cs whose output the LPF starts at; None: the first of cs
    pd_release: float = 2e-6
    supply_ramp: float = 10e-6
    traces: tuple = ("v(outp)-v(outn)",)
    saves: tuple = ("v(outp)", "v(outn)")
    extra: list = field(default_factory=list)
    control: tuple = ()            # control lines after the run, before wrdata
    raw: bool = False              # also write every saved vector to NAME.raw
    trtol: int = TRTOL

    def code_steps(self, corner):
        if self.codes:
            return tuple(self.codes)
        return ((0.0, corner.design.code if self.code is None else self.code),)


def step_source(name, node, steps, scale=1.0):
    """A PWL voltage source that holds each value from its time on, with 1 ns edges."""
    if not steps or steps[0][0] != 0:
        raise MeasureError(f"{name}: steps must start at t = 0")
    points = [(0.0, steps[0][1] * scale)]
    for (_, previous), (at, value) in zip(steps, steps[1:]):
        if at <= points[-1][0]:
            raise MeasureError(f"{name}: step times must rise")
        points += [(at, previous * scale), (at + EDGE, value * scale)]
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.12g} {v:.12g}" for t, v in points) + ")"


def trim_sources(steps):
    lines = []
    for bit in reversed(range(CODE_BITS)):
        bits = tuple((at, (code >> bit) & 1) for at, code in steps)
        lines.append(step_source(f"Vtrim{bit}_unit", f"trim{bit}_unit", bits))
    return lines


def start_lines(corner, run, code):
    """Parameters of the start, and the LPF preset of an awake run."""
    if run.start == "supply_ramp":
        return [f".param supply_start=0 supply_ramp={run.supply_ramp} pd_start=0"]
    if run.start == "pd_release":
        return [f".param supply_start=1 pd_start=1 pd_release={run.pd_release}"]
    if run.start != "awake":
        raise MeasureError(f"unknown start {run.start!r}")
    preset_ff = run.preset_ff if run.preset_ff is not None else run.cs[0][1]
    half = corner.design.output_v(preset_ff, code) / 2
    return [f".ic v(outp)={VMID + half:.6f} v(outn)={VMID - half:.6f} v(xdut.xlpf.sump)={VMID} "
            f"v(xdut.xlpf.sumn)={VMID} v(xdut.ca_outp)={VMID} v(xdut.ca_outn)={VMID} "
            f"v(sense)={VMID} v(xdut.inn)={VMID}",
            *CMC_START]


# The switched-capacitor CMFBs hold each CMC at its VBN line when the outputs sit at VMID, but in the
# operating point a CMC node has no DC path but off switches. Started elsewhere, the charge amplifier's
# refresh caps pull the filtered VBN_CA line for several microseconds, and the LPF's outputs start
# hundreds of millivolts off VMID, which its summing nodes take tens of microseconds to follow. The
# awake start ties both CMC nodes to their lines until 1 ns.
CMC_START = ["Scmc_start xdut.xca.cmc xdut.vbn_ca cmc_start 0 start_switch",
             "Slpf_cmc_start xdut.xlpf.cmc xdut.vbn_lp cmc_start 0 start_switch",
             ".model start_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13",
             "Vcmc_start cmc_start 0 pwl(0 1 1n 1 2n 0)"]


def trtol(run):
    """The run's truncation-error factor, unless SANQUIL_XTRTOL sets every run's."""
    forced = os.environ.get("SANQUIL_XTRTOL", "")
    if not forced:
        return run.trtol
    if not forced.isdigit() or not 1 <= int(forced) <= 7:
        raise MeasureError(f"SANQUIL_XTRTOL must be a whole number from 1 to 7, not {forced!r}")
    return int(forced)


def top_level_text():
    text = (ROOT / "ip" / "sanquil.spice").read_text()
    return text.replace("$ROOT", str(ROOT))


def channel_deck(corner: Corner, run: Run) -> str:
    codes = run.code_steps(corner)
    lines = [f"Sanquil {run.name}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    if run.temp is not None:
        lines.append(f".temp {run.temp}")
    vdd = corner.vdd if run.vdd is None else run.vdd
    lines += [f".param vdd={vdd}",
              top_level_text(),
              f".include {ROOT / 'benches' / 'channel.inc'}",
              *start_lines(corner, run, codes[0][1]),
              run.cs_source or step_source("Vcs", "cs_ff", run.cs),
              *trim_sources(codes),
              *run.extra,
              f".tran 5n {run.stop} 0 20n",
              ".save " + " ".join(run.saves),
              ".control",
              "set num_threads=1",
              f"set xtrtol={trtol(run)}",
              "run",
              *run.control,
              f"wrdata {run.name}.dat " + " ".join(run.traces),
              *(["set filetype=ascii", f"write {run.name}.raw"] if run.raw else []),
              ".endc",
              ".end", ""]
    return "\n".join(lines)


class ngspice_slot:
    """Holds one of as many slots as this process may use cores, across every bench of a run.

    signoff runs benches side by side; the slots keep the ngspice runs of all of them together
    at no more than the cores.
    """

    def __enter__(self):
        SLOTS.mkdir(parents=True, exist_ok=True)
        count = int(os.environ.get("SANQUIL_SLOTS", len(os.sched_getaffinity(0))))
        while True:
            for index in range(max(1, count)):
                handle = open(SLOTS / f"slot{index}", "w")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                self.handle = handle
                return self
            clock.sleep(0.5)

    def __exit__(self, *exc):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()


def run_ngspice(folder: Path, deck: Path):
    """Run one deck in its folder; returns the log. Fails on a non-zero exit or an error line."""
    with ngspice_slot():
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck} (exit {result.returncode})")
    check_log(output, deck)
    return output


# ngspice only warns of these and simulates on without the logic, or with its ports shifted
LOGIC_FAULTS = ("failed to load", "cannot open shared library", "mismatched xspice/co-simulator")


def check_log(output, deck):
    """Fails on an error line, and on a d_cosim model that did not load or does not fit its instance."""
    for line in output.splitlines():
        lowered = line.lower()
        failed = "error" in lowered and "simulation interrupted" not in lowered and "error(s)" not in lowered
        if failed or any(fault in lowered for fault in LOGIC_FAULTS):
            raise MeasureError(f"ngspice reported an error on {deck}: {line.strip()}")


def cpu_seconds():
    """CPU time of every finished ngspice run of this bench."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(corner: Corner, run: Run):
    """Run one channel transient in its own folder; returns time and the traces."""
    folder = corner.folder / run.name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{run.name}.sp"
    deck.write_text(channel_deck(corner, run))
    run_ngspice(folder, deck)
    return read_wrdata(folder / f"{run.name}.dat", len(run.traces))


def simulate_all(corner: Corner, runs):
    """Several transients side by side; the slots bound how many run at once."""
    corner.design
    with ThreadPoolExecutor(max_workers=max(1, len(runs))) as pool:
        return list(pool.map(lambda run: simulate(corner, run), runs))


# DESIGN VALUES OF THE CORNER
# ca_core itself, with its OTA off and its outputs held, so that only capacitors carry the
# 1 MHz currents into the held INP. Mismatch is off: the trim code is the nominal design's.
DESIGN_DECK = """Sanquil design values: Cr at codes 0 and 31, and Cf
.include {header}
.include {netlist}
.param vdd={vdd}
Vdd vdd 0 {vdd}
Vmid vmid 0 {vmid}
Vhigh high 0 {vdd}
Vlow low 0 0
{copies}
.ac lin 1 1meg 1meg
.control
set num_threads=1
run
print abs(i(vinp_code0)) abs(i(vinp_code31)) abs(i(vinp_cf))
.endc
.end
"""

DESIGN_COPY = """Vinp_{name} inp_{name} 0 dc {vmid} ac 0
Vinn_{name} inn_{name} 0 dc {vmid}
Vcrb_{name} crb_{name} 0 dc {vmid} ac {crb_ac}
Voutp_{name} outp_{name} 0 dc {vmid}
Voutn_{name} outn_{name} 0 dc {vmid} ac {outn_ac}
Xca_{name} inp_{name} inn_{name} outp_{name} outn_{name} crb_{name} vmid {trim} low high low high
+ low low high high low vdd 0 ca_core
"""


def measure_design(corner: Corner) -> Design:
    folder = corner.folder / "design"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header_nominal.spice"
    text = corner.header.read_text()
    header.write_text(text.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))
    copies = []
    for name, code, crb_ac, outn_ac in (("code0", 0, 1, 0), ("code31", 31, 1, 0), ("cf", 0, 0, 1)):
        trim = " ".join("high" if (code >> bit) & 1 else "low" for bit in reversed(range(CODE_BITS)))
        copies.append(DESIGN_COPY.format(name=name, vmid=VMID, crb_ac=crb_ac, outn_ac=outn_ac, trim=trim))
    deck = folder / "design.sp"
    deck.write_text(DESIGN_DECK.format(header=header, netlist=corner.netlist, vdd=corner.vdd, vmid=VMID,
                                       copies="\n".join(copies)))
    output = run_ngspice(folder, deck)
    values = dict(re.findall(r"^abs\(i\((\w+)\)\) = (\S+)$", output, flags=re.MULTILINE))
    found = [values.get(f"vinp_{name}") for name in ("code0", "code31", "cf")]
    if any(value is None for value in found):
        raise MeasureError(f"design deck in {folder} printed {sorted(values)}, not Cr and Cf")
    to_ff = 1e15 / (2 * np.pi * 1e6)
    design = Design(*(float(value) * to_ff for value in found))
    if not (10 < design.cr_code0_ff < design.cr_code31_ff < 40 and 5 < design.cf_ff < 40):
        raise MeasureError(f"design values out of range: {design}")
    return design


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
    output = run_ngspice(folder, target)
    figures = []
    for line in output.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().isidentifier():
            try:
                figures.append((parts[0].strip(), float(parts[1])))
            except ValueError:
                continue
    return figures
