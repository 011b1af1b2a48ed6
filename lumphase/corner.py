# =============================================================================
# corner.py : signoff corner, deck filling, ngspice and Icarus runs
# =============================================================================
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from lumphase.waves import WaveError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BEHAVIOURAL = ROOT / "benches" / "behavioural"
STAND_INS = {"bias", "v2i", "pfd", "cp", "vwin"}


class BenchError(RuntimeError):
    """A simulation that failed or left no usable result."""


class Corner:
    def __init__(self, name, header, netlist, directory, vdd):
        self.name = name
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.directory = Path(directory)
        self.vdd = float(vdd)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        self.directory.mkdir(parents=True, exist_ok=True)
        (self.directory / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
        found = re.findall(r"^\s*\.subckt\s+(\S+)", self.netlist.read_text(), flags=re.I | re.M)
        self.subcircuits = {name.lower() for name in found}

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(key)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
        return cls(os.environ.get("SIGNOFF_CORNER", "unnamed"), os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_VDD"])

    def has(self, block):
        return block.lower() in self.subcircuits

    def common(self, stand_ins=()):
        return {"HEADER": self.header, "NETLIST": self.netlist, "ROOT": ROOT,
                "STANDINS": "\n".join(f".include {BEHAVIOURAL / f'standin_{block}.spice'}"
                                      for block in sorted(set(stand_ins) & STAND_INS))}


def render(template, values):
    text = Path(template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_0-9]+@", text)))
    if left:
        raise BenchError(f"{template}: placeholders left unfilled: {' '.join(left)}")
    return text


_FAILURE = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                      r"no such vector|singular matrix|could not find|unable to open", re.IGNORECASE)

# A rejected analog step after Icarus has advanced is reported as an error by
# the shim, but Icarus keeps its input values, so no edge is seen twice.
_HARMLESS = re.compile(r"warning|time reversal .* in Icarus Shim VPI", re.IGNORECASE)


def ngspice(corner, name, text):
    """Write and run one deck in the corner's folder; return its wall time in seconds."""
    deck = corner.directory / f"{name}.sp"
    log = corner.directory / f"{name}.log"
    deck.write_text(text)
    start = time.monotonic()
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.directory,
                                stdout=output, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start
    lines = [line for line in log.read_text(errors="replace").splitlines()
             if _FAILURE.search(line) and not _HARMLESS.search(line)]
    if result.returncode != 0 or lines:
        detail = lines[0].strip() if lines else f"exit code {result.returncode}"
        raise BenchError(f"{deck.name} failed ({detail}); see {log}")
    return elapsed


def wave(corner, name):
    try:
        return read_wrdata(corner.directory / name)
    except WaveError as error:
        raise BenchError(str(error)) from None


def compile_verilog(corner, output, sources, parameters=None):
    command = ["iverilog", "-g2012", "-o", output]
    for key, value in (parameters or {}).items():
        command += ["-P", f"{key}={value}"]
    command += [str(source) for source in sources]
    result = subprocess.run(command, cwd=corner.directory, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {output}: {result.stderr.strip()}")


def bit_nets(value, bits):
    """'hi' or 'lo' for each bit of value, least significant first."""
    return " ".join("hi" if (value >> bit) & 1 else "lo" for bit in range(bits))


def pwl_clock(edges, vdd, width=10e-9, transition=100e-12):
    # Each ramp is centred on its edge time, because every edge is measured
    # at its half-supply crossing.
    half = transition / 2
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - half, 0.0), (edge + half, vdd),
                   (edge + width - half, vdd), (edge + width + half, 0.0)]
    return " ".join(f"{moment:.6e} {level:g}" for moment, level in points)


def figure(name, value):
    if isinstance(value, (bool, np.bool_)):
        value = int(value)
    text = f"{value:.6g}" if isinstance(value, float) else str(value)
    print(f"{name} = {text}", flush=True)


def kit_cells(names):
    """The kit's own subcircuits for names and every kit cell they use."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / \
        "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise BenchError(f"{library}: no such kit library")
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", library.read_text(), re.M | re.S):
        blocks[match.group(1).lower()] = match.group(0)
    wanted, done = list(names), []
    while wanted:
        name = wanted.pop().lower()
        if name in done:
            continue
        if name not in blocks:
            raise BenchError(f"{name} is not in the kit library")
        done.append(name)
        wanted += re.findall(r"sky130_fd_sc_hd__\w+", blocks[name].split("\n", 1)[1])
    return "\n".join(blocks[name] for name in sorted(done))
