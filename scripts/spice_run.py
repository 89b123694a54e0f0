import math
import os
import re
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|^Undefined parameter", re.M)


class RunError(RuntimeError):
    pass


# SIGNOFF RUN FOLDERS

def corner_header(run_deck):
    """The models, options, temperature and vdd that signoff put ahead of a bench in its run.sp."""
    lines = Path(run_deck).read_text().split("\n")
    try:
        end = lines.index(".include cells.spice")
    except ValueError:
        raise RunError(f"{run_deck}: no '.include cells.spice' line, so the corner header cannot be told apart") from None
    header = lines[1:end]
    for card in (".lib ", ".temp ", ".param vdd="):
        if not any(line.startswith(card) for line in header):
            raise RunError(f"{run_deck}: the corner header has no '{card.strip()}' line")
    if any("mismatch" in line for line in header):
        raise RunError(f"{run_deck}: the corner header draws a mismatch sample")
    return "\n".join(header) + "\n"


def header_vdd(header):
    found = re.findall(r"(?m)^\.param vdd=(\S+)\s*$", header)
    if len(found) != 1:
        raise RunError(f"the corner header gives vdd {len(found)} times")
    return float(found[0])


def init_folder(signoff_out):
    """The folder of the .spiceinit that signoff wrote for its runs (one thread, the kit's OSDI models)."""
    folder = Path(signoff_out) / "spice"
    init = folder / ".spiceinit"
    if not init.is_file():
        raise RunError(f"{init} is missing; run signoff sim with --out {signoff_out} first")
    if "num_threads=1" not in init.read_text():
        raise RunError(f"{init} does not set num_threads=1")
    return folder


def insert_after(deck, anchor, lines):
    """deck with lines placed after the one line that reads exactly anchor."""
    rows = deck.split("\n")
    found = [index for index, row in enumerate(rows) if row.strip() == anchor]
    if len(found) != 1:
        raise RunError(f"the deck holds {len(found)} lines '{anchor}', where exactly one is expected")
    return "\n".join(rows[:found[0] + 1] + list(lines) + rows[found[0] + 1:])


def replace_line(deck, start, line):
    """deck with its one line that begins with start replaced by line."""
    rows = deck.split("\n")
    found = [index for index, row in enumerate(rows) if row.startswith(start)]
    if len(found) != 1:
        raise RunError(f"the deck holds {len(found)} lines beginning '{start}', where exactly one is expected")
    rows[found[0]] = line
    return "\n".join(rows)


# NGSPICE

def run(deck, folder, init, name="run"):
    """Write deck to folder/NAME.sp, run ngspice -b there and return the log's text. Any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(Path(init).resolve()), PDK="ihp-sg13g2")
    with open(log, "w") as output:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, env=environment,
                              stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    check_log(text, log)
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode}; see {log}")
    return text


def check_log(text, where="log"):
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if errors:
        raise RunError(f"{where}: {errors[0]}" + (f" and {len(errors) - 1} more" if len(errors) > 1 else ""))


def log_value(text, name):
    """The last 'name = number' line of a log."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if not found:
        raise RunError(f"the log has no line '{name} = ...'")
    try:
        value = float(found[-1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise RunError(f"{name} is {found[-1]}")
    return value


# WRDATA FILES

def read_wrdata(path, names):
    """{name: [values]} from a file of wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise RunError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise RunError(f"{path}: no column {', '.join(missing)} among {' '.join(header)}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise RunError(f"{path}:{number}: {len(words)} values where the header names {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RunError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, values)):
            raise RunError(f"{path}:{number}: a value is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    if len(lines) < 3:
        raise RunError(f"{path} holds fewer than two rows")
    return {name: columns[name] for name in names}
