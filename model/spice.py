"""Running the model's block simulations: one ngspice session a deck, in the run's folder.

Each deck includes the run's header ($SIGNOFF_HEADER: the kit's models at the run's corner, its
temperature, vdd, vref and, in a mismatch sample, the seed and the mismatch libraries) and the
cells' netlist ($SIGNOFF_NETLIST: the extracted array, the other blocks' schematics). Figures come
back as 'name = number' lines; a session that reports an error, exits non-zero, or leaves a figure
unprinted raises ExtractionError, and the bench then exits non-zero.

simulate() runs a deck with its whole .control block in batch mode. Session runs one deck in
ngspice's pipe mode and takes its commands one group at a time, for a search whose next trial
depends on the last decision (the threshold search of extract.py): still one ngspice session, one
parse of the netlist, so a mismatch sample keeps its draw through every trial.
"""
import os
import queue
import re
import subprocess
import threading
import time
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|measure.*failed", re.I)


class ExtractionError(Exception):
    """A block simulation that failed, or whose figures are missing or garbled."""


class Run:
    """The run's environment: header, netlist, folder, corner figures."""

    def __init__(self, environ=os.environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vref = float(environ["SIGNOFF_VREF"])
        except (KeyError, ValueError) as e:
            raise ExtractionError(f"the run's environment lacks or garbles {e}") from None
        self.corner = environ.get("SIGNOFF_CORNER", "?")
        seed = environ.get("SIGNOFF_SEED", "")
        self.seed = int(seed) if seed.strip() else None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ExtractionError(f"{path} is missing")

    def cells(self):
        return self.netlist.read_text()


def subckt(text, name):
    """The lines of subcircuit NAME in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", joined)
    if not found:
        raise ExtractionError(f"no subcircuit {name} in the netlist")
    return found[0].split("\n")


def simulate(run, name, body, control, expect=()):
    """Run one deck (title, header, netlist, BODY, a .control block of CONTROL) in the run's
    folder as NAME.sp; return {figure: value}. Every name in EXPECT must come back."""
    deck = (f"Elmtap model extraction: {name}\n"
            f".include {run.header}\n.include {run.netlist}\n{body}\n"
            f".control\nset num_threads=1\n{control}\n.endc\n.end\n")
    path = run.folder / f"{name}.sp"
    path.write_text(deck)
    log = run.folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=run.folder, capture_output=True,
                              text=True, timeout=1200)
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"{name}: ngspice ran over 20 minutes") from None
    log.write_text(done.stdout + done.stderr)
    bad = [line.strip() for line in (done.stdout + done.stderr).split("\n") if ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise ExtractionError(f"{name}: ngspice failed ({(bad or ['exit code %d' % done.returncode])[0][:160]}); see {log}")
    return _figures(done.stdout, expect, name, log)


def _figures(text, expect, name, log):
    """{figure: value} of the 'name = number' lines of TEXT; every name in EXPECT must be there."""
    values = {}
    for line in text.split("\n"):
        m = VALUE.match(line)
        if m:
            values[m[1].lower()] = float(m[2])
    missing = [e for e in expect if e.lower() not in values]
    if missing:
        raise ExtractionError(f"{name}: no figure {', '.join(missing[:4])}; see {log}")
    return values


class Session:
    """One ngspice session in pipe mode on one deck (title, header, netlist, BODY; no .control
    block), written into the run's folder as NAME.sp; its whole dialogue goes to NAME.log.
    command() sends a group of control lines and returns their figures ('name = number'); a group
    whose output holds an error line (the ERROR pattern), or that leaves a figure of EXPECT
    unprinted, or that takes more than TIMEOUT seconds, or a session that ends, raises
    ExtractionError. Use it as a context manager: the session is ended on leaving."""

    def __init__(self, run, name, body, timeout=300):
        deck = (f"Elmtap model extraction: {name}\n"
                f".include {run.header}\n.include {run.netlist}\n{body}\n.end\n")
        (run.folder / f"{name}.sp").write_text(deck)
        self.name, self.timeout, self.groups = name, timeout, 0
        self.log_path = run.folder / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.proc = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=run.folder,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        try:
            self.command("set num_threads=1\nset noaskquit")
        except ExtractionError:
            self.close()
            raise

    def _read(self):
        for line in self.proc.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, control, expect=()):
        self.groups += 1
        mark = f"end_of_group_{self.groups}"
        try:
            self.proc.stdin.write(f"{control}\necho {mark}\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise ExtractionError(f"{self.name}: ngspice ended; see {self.log_path}") from None
        out, start = [], time.monotonic()
        while True:
            left = self.timeout - (time.monotonic() - start)
            try:
                line = self.lines.get(timeout=max(left, 0.01))
            except queue.Empty:
                raise ExtractionError(f"{self.name}: a command group ran over {self.timeout} s; "
                                      f"see {self.log_path}") from None
            if line is None:
                raise ExtractionError(f"{self.name}: ngspice ended; see {self.log_path}")
            self.log.write(line)
            if line.strip() == mark:
                break
            out.append(line)
        self.log.write(f"* group {self.groups}: {time.monotonic() - start:.2f} s\n")
        self.log.flush()
        bad = [line.strip() for line in out if ERROR.search(line)]
        if bad:
            raise ExtractionError(f"{self.name}: ngspice failed ({bad[0][:160]}); see {self.log_path}")
        return _figures("".join(out), expect, self.name, self.log_path)

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
                self.proc.wait(timeout=30)
            except (BrokenPipeError, ValueError, subprocess.TimeoutExpired):
                self.proc.kill()
                self.proc.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def mismatch_sigmas(run):
    """The kit's one-sigma mismatch coefficients of sg13_lv devices (threshold in V*um, current
    factor in um), read from the kit's model file."""
    text = ""
    for line in run.header.read_text().split("\n"):
        m = re.match(r"\.lib\s+(\S+)/cornerMOSlv\.lib", line)
        if m:
            text = (Path(m[1]) / "sg13g2_moslv_mismatch.lib").read_text()
    found = dict(re.findall(r"(?m)^\.param\s+sg13g2_lv_(\w+_(?:delvto|factuo))_mm\s*=\s*(\S+)", text))
    try:
        return {key: float(found[key]) for key in
                ("nmos_delvto", "nmos_factuo", "pmos_delvto", "pmos_factuo")}
    except (KeyError, ValueError):
        raise ExtractionError("the kit's sg13g2_moslv_mismatch.lib gave no mismatch parameters") from None
