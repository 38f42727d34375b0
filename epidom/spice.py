import math
import os
import queue
import re
import shutil
import signal
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
DECK = "deck.sp"
LOG = "ngspice.log"


@dataclass(frozen=True)
class Corner:
    models: str
    vdd: float
    temperature: float


CORNERS = {
    "tt": Corner("mos_tt", 1.20, 25.0),
    "ss": Corner("mos_ss", 1.08, 125.0),
}


def corner_setting(corner):
    """A corner by name, or a Corner as it is (the study's typical corner at 125 C has no name here)."""
    return corner if isinstance(corner, Corner) else CORNERS[corner]

# ngspice has no step count for a transient, only Newton iteration counts,
# so these are pinned and the time-out in run() is a guard against a hung process
RUN_SETTINGS = """\
set num_threads=1
set rndseed=1
option itl1=100 itl2=50 itl4=10
"""

# the tolerances, not the print step, set a transient's accuracy, so every deck carries this line
OPTIONS = ".option klu method=gear reltol=1e-4 trtol=0.15"

FIGURE = re.compile(
    r"^\s*([A-Za-z_][\w.\[\]()#:]*)\s*=\s*(\S+)((?:\s+[A-Za-z]+=\s*\S+)*)\s*$"
)
# a clean run of the project's decks prints no warning, so any warning fails the run
ERROR = re.compile(
    r"^\s*(error|fatal|warning)\b|failed!?\s*$|\baborted\b|timestep too small"
    r"|singular matrix|iteration limit reached|no convergence",
    re.IGNORECASE,
)
HARMLESS = re.compile(r"^\s*note\b", re.IGNORECASE)
PROMPT = re.compile(r"^ngspice \d+ -> ")


class SpiceError(RuntimeError):
    pass


class NetlistError(ValueError):
    pass


def joined_lines(path):
    """The lines of a netlist with each + continuation joined to the line before."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(path, name):
    """Ports of subcircuit name, from its first .subckt line that lists any."""
    lines = joined_lines(path)

    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            if ports:
                return ports
    raise NetlistError(f"{path} holds no .subckt {name} with ports")


# node count of each element letter; an X line has every word up to its subcircuit name
NODE_COUNTS = {"m": 4, "c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2}


def subckt_nets(path, name):
    """Every net of subcircuit name, ports included, in lower case as ngspice names them."""
    lines = joined_lines(path)

    nets = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if nets is None:
            if keyword == ".subckt" and len(words) >= 2 and words[1] == name:
                nets = set()
                for word in words[2:]:
                    if "=" in word or word.lower() == "params:":
                        break
                    nets.add(word.lower())
            continue
        if keyword == ".ends":
            return nets
        if keyword.startswith("."):
            continue
        nodes = []
        for word in words[1:]:
            if "=" in word or word.lower() == "params:":
                break
            nodes.append(word)
        nodes = nodes[:-1] if keyword[0] == "x" else nodes[:NODE_COUNTS.get(keyword[0], 2)]
        nets.update(node.lower() for node in nodes)
    if nets is None:
        raise NetlistError(f"{path} holds no .subckt {name}")
    raise NetlistError(f"{path}: .subckt {name} has no .ends")


def kit_folder(kit=None):
    if kit is not None:
        return Path(kit)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's ngspice set-up cannot be found")
    return Path(root) / KIT


def spiceinit_text(kit=None):
    folder = kit_folder(kit)
    source = folder / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SpiceError(f"kit ngspice set-up not found: {source}")

    # write the kit paths out because $PDK in the environment may name another kit
    text = source.read_text()
    text = text.replace("$PDK_ROOT/$PDK", str(folder))
    text = text.replace(f"$PDK_ROOT/{KIT}", str(folder))

    osdi = []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        if "$PDK" in line:
            raise SpiceError(f"unresolved kit path in {source}: {line.strip()}")
        if line.split()[:1] == ["osdi"]:
            osdi.append(Path(line.split(None, 1)[1].strip().strip("'\"")))
    if not osdi:
        raise SpiceError(f"no osdi line in {source}")
    for path in osdi:
        if not path.is_file():
            raise SpiceError(f"osdi model not found: {path}")

    return text.rstrip("\n") + "\n\n" + RUN_SETTINGS


def error_lines(log):
    lines = log.splitlines()
    chosen = set()
    for index, line in enumerate(lines):
        if HARMLESS.match(line) or not ERROR.search(line):
            continue
        chosen.add(index)
        # ngspice names the deck line on the line after the error
        if index + 1 < len(lines) and "line" in lines[index + 1].lower():
            chosen.add(index + 1)
    return [lines[index].rstrip() for index in sorted(chosen)]


def parse_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SpiceError(f"unparsed value for {name}: {line.strip()}")
        if name in figures:
            raise SpiceError(f"figure {name} printed more than once")
        figures[name] = value
    return figures


def tail(log, count=15):
    return "\n".join(log.splitlines()[-count:])


def prepare(deck_text, folder, ngspice, kit):
    """Run folder with the kit's set-up and the deck; the ngspice executable."""
    executable = shutil.which(ngspice)
    if executable is None:
        raise SpiceError(f"ngspice not found: {ngspice}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text(kit))
    (folder / DECK).write_text(deck_text)
    return executable


def run(deck_text, folder, figures=(), *, timeout=600.0, ngspice="ngspice", kit=None):
    """Run one deck in its own folder and return the figures it printed as name = value."""
    folder = Path(folder)
    executable = prepare(deck_text, folder, ngspice, kit)

    process = subprocess.Popen(
        [executable, "-b", DECK],
        cwd=folder,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
        start_new_session=True,
    )
    try:
        log, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        log, _ = process.communicate()
        (folder / LOG).write_text(log)
        raise SpiceError(f"ngspice timed out after {timeout} s in {folder}\n{tail(log)}")
    (folder / LOG).write_text(log)

    errors = error_lines(log)
    if process.returncode != 0:
        detail = "\n".join(errors) or tail(log)
        raise SpiceError(f"ngspice exited with {process.returncode} in {folder}\n{detail}")
    if errors:
        raise SpiceError(f"ngspice reported errors in {folder}\n" + "\n".join(errors))

    found = parse_figures(log)
    missing = [name for name in figures if name.lower() not in found]
    if missing:
        raise SpiceError(
            f"figures not printed in {folder}: {', '.join(missing)}"
            f" (printed: {', '.join(sorted(found)) or 'none'})"
        )
    return found


class Session:
    """One ngspice process in pipe mode, so that a mismatch draw holds over every run of a bench."""

    def __init__(self, deck_text, folder, *, timeout=600.0, ngspice="ngspice", kit=None):
        self.folder = Path(folder)
        executable = prepare(deck_text, self.folder, ngspice, kit)
        self.timeout = timeout
        self.log = []
        self.count = 0
        self.process = subprocess.Popen(
            [executable, "-p", DECK],
            cwd=self.folder,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            errors="replace",
            bufsize=1,
            start_new_session=True,
        )
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()
        try:
            self.command()
        except SpiceError:
            self.close()
            raise

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, *commands):
        """Send commands and return what ngspice printed for them; any error line fails."""
        self.count += 1
        marker = f"@@done{self.count}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in commands) + f"echo {marker}\n")
            self.process.stdin.flush()
        except OSError as error:
            raise SpiceError(f"ngspice in {self.folder} stopped taking commands: {error}") from error
        chunk = []
        while True:
            try:
                line = self.lines.get(timeout=self.timeout)
            except queue.Empty:
                self.kill()
                raise SpiceError(f"ngspice timed out after {self.timeout} s in {self.folder}\n" + "".join(chunk[-15:]))
            if line is None:
                self.log += chunk
                raise SpiceError(f"ngspice ended early in {self.folder}\n" + "".join(chunk[-15:]))
            if line.strip() == marker:
                break
            chunk.append(line)
        self.log += chunk
        # the prompt echoes each command, whose words must not read as errors
        printed = "".join(line for line in chunk if not PROMPT.match(line))
        errors = error_lines(printed)
        if errors:
            raise SpiceError(f"ngspice reported errors in {self.folder}\n" + "\n".join(errors))
        return printed

    def kill(self):
        if self.process.poll() is None:
            os.killpg(self.process.pid, signal.SIGKILL)
        self.process.wait()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.kill()
        self.reader.join(timeout=10)
        while not self.lines.empty():
            line = self.lines.get()
            if line is not None:
                self.log.append(line)
        (self.folder / LOG).write_text("".join(self.log))

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
