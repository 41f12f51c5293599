import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from benches import coils, measure
from hydracell import modes, trim

ROOT = Path(__file__).resolve().parent.parent
CARRIER = 2.45e9
SOURCE_OHM = 50.0
NOMINAL_CODE = 16


class SimulationError(RuntimeError):
    """ngspice failed, or ran at another temperature than asked."""


@dataclass
class Setup:
    """Where a command bench runs, from the variables that signoff sets."""

    header: Path
    netlist: Path
    folder: Path
    vdd: float
    vddd: float
    corner: str = ""
    mode: modes.Mode = modes.MAIN
    iref_a: float = None       # None takes the mode's IREF, pa_iref of its file in the header

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                   float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"]), os.environ.get("SIGNOFF_CORNER", ""),
                   modes.from_header(Path(os.environ["SIGNOFF_HEADER"]).read_text()))



@dataclass
class Run:
    """One transient of the whole PA."""

    name: str
    code: int = NOMINAL_CODE
    temperature: float = None      # None keeps the corner's
    drive_dbm: float = None        # available power from the 50 ohm source; None is no RF
    stop: float = 44.0816e-9       # 40 ns of settling and ten carrier periods
    step: float = 2e-12
    kick: float = None             # time of the antiphase drain kick, if any
    vectors: list = field(default_factory=lambda: ["v(rfout)", "i(vpa)", "i(vdd_d)"])
    block: str = "pa"              # pa, front (driver and splitter into the core) or back (core onwards)
    gate_peak: float = None        # back: open-circuit peak of the gate source
    packaged: bool = False         # pa only: the integration environment in place of the pads


def emf_peak(drive_dbm):
    """Open-circuit peak voltage of a 50 ohm source with this available power."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (drive_dbm / 10))


def whole(amplitude, gate_peak, mode):
    return [f"vrf src 0 dc 0 sin(0 {amplitude:.6g} {CARRIER:g})", f"rsrc src rfin {SOURCE_OHM:g}", "rload rfout 0 50",
            "xframe rfin rfout iref trim4 trim3 trim2 trim1 trim0 en vddpa vddd 0 g1 g2 vb vcas d1n d2n 0 pa_frame",
            "xcore g1 g2 vb vcas d1 d2 0 pa_core",
            "vsd1 d1 d1n dc 0", "vsd2 d2 d2n dc 0"]


def front(amplitude, gate_peak, mode):
    # The drains sit on the cell supply, which leaves the gates loaded by the real core. The cascode keeps the
    # drain's swing off the gate.
    return [f"vrf src 0 dc 0 sin(0 {amplitude:.6g} {CARRIER:g})", f"rsrc src rfin {SOURCE_OHM:g}",
            "xfront rfin g1 g2 don vddd 0 pa_front",
            "xfeed iref trim4 trim3 trim2 trim1 trim0 en vb vcas don vddd 0 pa_feed",
            "xcore g1 g2 vb vcas vddpa vddpa 0 pa_core"]


def back(amplitude, gate_peak, mode):
    # One source drives both gates in phase through 5 ohm and 20 pF, well below the gate's own impedance, so
    # the gates see almost the source's sine. The gate bias still arrives through each cell's feed resistor.
    return [f"vgate gsrc 0 dc 0 sin(0 {gate_peak or 0.0:.6g} {CARRIER:g})",
            "rgs1 gsrc gc1 5", "cgs1 gc1 g1 20p", "rgs2 gsrc gc2 5", "cgs2 gc2 g2 20p",
            "xfeed iref trim4 trim3 trim2 trim1 trim0 en vb vcas don vddd 0 pa_feed",
            "xcore g1 g2 vb vcas d1 d2 0 pa_core",
            "vsd1 d1 d1n dc 0", "vsd2 d2 d2n dc 0",
            "xback d1n d2n rfout vddpa 0 pa_back", "rload rfout 0 50"]


def packaged(amplitude, gate_peak, mode):
    # The board's source, load, supplies and trim sources reach the die through the stated package
    return [f"vrf src 0 dc 0 sin(0 {amplitude:.6g} {CARRIER:g})", f"rsrc src rfin {SOURCE_OHM:g}", "rload rfout 0 50",
            "xpackage rfin rfout iref trim4 trim3 trim2 trim1 trim0 en vddpa vddd pa_package"]


BLOCKS = {"pa": whole, "front": front, "back": back, "package": packaged}


def integration_netlist(setup):
    """The cells' netlist with every coil at the datasheet's least self-resonance, L and Q held at the carrier.

    A netlist whose coils already carry their self-capacitance (a coil study's copy) is taken as it is.
    """
    text = setup.netlist.read_text()
    if coils.has_self_capacitance(text):
        return setup.netlist
    path = setup.folder / "cells_integration.spice"
    path.write_text(coils.hold_coils(text, coils.LEAST_SELF_RESONANCE)[0])
    return path


def has_subckt(netlist, name):
    return bool(re.search(rf"(?im)^\s*\.subckt\s+{name}\s", netlist.read_text()))


def block_sources(path=ROOT / "spice" / "blocks.spice"):
    """{block: lines that define it} from spice/blocks.spice, with its include paths made absolute."""
    sources, current = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            target = (path.parent / words[1]).resolve()
            line = f".include {target}"
            if current is None:
                # A drawn block's extraction is BLOCK_merged.spice; it may not be built yet when a deck is only written
                name = target.name.removesuffix(".spice").removesuffix("_merged").lower()
                if target.is_file():
                    names = [found.lower() for found in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", target.read_text())]
                    if names != [name]:
                        raise SimulationError(f"{target} should define the one subcircuit {name}, not {names}")
                sources[name] = [line]
                continue
        if keyword == ".subckt":
            current = words[1].lower()
            sources[current] = []
        if current is None:
            raise SimulationError(f"{path}: unexpected line outside a subcircuit: {line}")
        sources[current].append(line)
        if keyword == ".ends":
            current = None
    return sources


def missing_blocks(netlist, blocks=ROOT / "spice" / "blocks.spice"):
    """The definitions of every block that the run's netlist lacks, from the blocks as built."""
    lines = []
    for name, source in block_sources(blocks).items():
        if not has_subckt(netlist, name):
            lines += source
    return lines


def output_match(netlist):
    """The match that the run's pa_back instantiates: the netlist's own, or spice/pa_back.spice's."""
    text = netlist.read_text() if has_subckt(netlist, "pa_back") else (ROOT / "spice" / "pa_back.spice").read_text()
    body = re.search(r"(?ims)^\s*\.subckt\s+pa_back\s.*?^\s*\.ends\b", text)
    found = re.findall(r"(?im)^\s*xmatch\s.*\s(\S+)\s*$", body[0]) if body else []
    if len(found) != 1:
        raise SimulationError(f"pa_back in {netlist} has {len(found)} xmatch instances in place of one")
    return found[0]


def deck(setup, run):
    """The text of one deck."""
    if run.packaged and run.block != "pa":
        raise SimulationError(f"{run.name}: only the whole PA runs in the integration environment")
    netlist = integration_netlist(setup) if run.packaged else setup.netlist
    match = output_match(setup.netlist)
    if match != setup.mode.match:
        raise SimulationError(f"{run.name}: the header's mode is {setup.mode.name}, whose match is {setup.mode.match}, "
                              f"but pa_back instantiates {match}")
    lines = [f"* {run.name}", f".include {setup.header}"]
    if run.temperature is not None:
        lines.append(f".temp {run.temperature:g}")
    lines += [f".include {netlist}", f".include {ROOT / 'spice' / 'pa_top.spice'}"]
    if not has_subckt(netlist, "pa_back"):
        # the main mode's output network, where the configuration binds no other
        lines.append(f".include {ROOT / 'spice' / 'pa_back.spice'}")
    if run.packaged:
        lines.append(f".include {ROOT / 'spice' / 'pa_package.spice'}")
    lines += missing_blocks(netlist)
    lines.append("")
    lines += ["* SUPPLIES AND REFERENCE",
              f"vpa vdd_src 0 {setup.vdd:g}", "rpa vdd_src vddpa 0.1",
              f"vdd_d vddd_src 0 {setup.vddd:g}", "rdd vddd_src vddd 0.1",
              "iref vddd iref " + ("{pa_iref}" if setup.iref_a is None else f"{setup.iref_a * 1e6:.6g}u"), "rref vddd iref 1meg", ""]
    lines.append("* TRIM CODE")
    for bit, level in zip((4, 3, 2, 1, 0), trim.code_to_pins(run.code)):
        lines += [f"vt{bit} t{bit} 0 {level * setup.vddd:g}", f"rt{bit} t{bit} trim{bit} 1k"]
    lines += ["", "* ENABLED", "ren vddd en 1k"]
    amplitude = 0.0 if run.drive_dbm is None else emf_peak(run.drive_dbm)
    block = "package" if run.packaged else run.block
    lines += ["", "* RF SOURCE, LOAD AND CORE PINS"] + BLOCKS[block](amplitude, run.gate_peak, setup.mode)
    if run.kick is not None:
        # Antiphase current pulses, 1 mA for 100 ps, excite the odd mode alone
        pulse = f"pulse(0 1m {run.kick:.6g} 20p 20p 60p 1)"
        lines += [f"ikick1 0 d1 {pulse}", f"ikick2 d2 0 {pulse}"]
    lines += ["", f".save {' '.join(run.vectors)}", f".tran {run.step:g} {run.stop:.6g} 0 {run.step:g}", "",
              ".control", "set num_threads=1", "set wr_singlescale", "run",
              f"wrdata {run.name}.txt {' '.join(run.vectors)}", ".endc", ".end", ""]
    return "\n".join(lines)


def core_net(setup, path):
    """A net inside pa_core by its schematic path (xcell1.mid), as the netlist in use names it.

    The drawn core comes as a flat extraction, where xcell1/mid becomes xcell1_mid.
    """
    flat = path.replace(".", "_")
    if has_subckt(setup.netlist, "pa_core"):
        text = setup.netlist.read_text()
    else:
        text = "\n".join(Path(line.split()[1]).read_text() for line in block_sources()["pa_core"]
                         if line.lower().startswith(".include"))
    if re.search(rf"(?m)\s{re.escape(flat)}\s", text):
        return f"xcore.{flat}"
    return f"xcore.{path}"


def simulate(setup, run):
    """Run one deck in the bench's folder and return its table (time, then one column a vector)."""
    path = setup.folder / f"{run.name}.sp"
    path.write_text(deck(setup, run))
    log = setup.folder / f"{run.name}.log"
    done = subprocess.run(["ngspice", "-b", path.name], cwd=setup.folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    trouble = [line for line in (done.stdout + done.stderr).splitlines()
               if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode or trouble:
        raise SimulationError(f"{run.name}: ngspice failed ({trouble[0].strip() if trouble else done.returncode}); see {log}")
    if run.temperature is not None:
        temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", done.stdout)}
        if temperatures != {float(run.temperature)}:
            raise SimulationError(f"{run.name}: ran at {sorted(temperatures)} C, not {run.temperature:g} C")
    return measure.read_wrdata(setup.folder / f"{run.name}.txt", 1 + len(run.vectors))


def idle(setup, code, temperature=None, name=None, nodes=()):
    """Averages over the end of a short transient with no RF: the total VDDPA current in mA, then each node in V."""
    run = Run(name or f"idle_code{code}_{'corner' if temperature is None else f'{temperature:g}C'}", code=code,
              temperature=temperature, stop=200e-9, step=0.5e-9, vectors=["i(vpa)", *(f"v({node})" for node in nodes)])
    table = simulate(setup, run)
    found = [measure.average(table[:, 0], table[:, column], 150e-9, 200e-9) for column in range(1, table.shape[1])]
    return [-found[0] * 1e3, *found[1:]]


def idle_current_ma(setup, code, temperature=None, name=None):
    """Total VDDPA current with no RF, averaged over the end of a short transient."""
    return idle(setup, code, temperature, name)[0]
