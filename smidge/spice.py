"""ngspice runs and outputs."""

import math
import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import numpy as np

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# Log lines that mean the run can't be trusted, even when ngspice exits 0,
# most specific first. A word match keeps figure names such as f0_error_pct
# clear of the last one.
LOG_FAULTS = [
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"is not available or has zero length", re.IGNORECASE),
    re.compile(r"^\s*\.?meas\w*\b.*\bfailed", re.IGNORECASE),
    re.compile(r"doAnalyses", re.IGNORECASE),
    re.compile(r"\berror\b", re.IGNORECASE),
]

# owner of the deck's own resistors in noise_spectra
SOURCE = "source"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    """An ngspice run or its output that can't be used."""


def check_log(log):
    """Raise SimulationError quoting the first log line that reports a fault."""
    lines = log.splitlines()
    for fault in LOG_FAULTS:
        for index, line in enumerate(lines):
            if fault.search(line):
                message = f"ngspice log line {index + 1}: {line.strip()}"

                # name the device, which ngspice prints on the line before
                if index > 0 and "modelname" in fault.pattern:
                    message += f" (after: {lines[index - 1].strip()[:120]})"
                raise SimulationError(message)


def run(deck, folder, name="run", timeout=1800):
    """Run deck in batch mode in folder and return its log (stdout and stderr)."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice is not on PATH")

    # write the deck and .spiceinit
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    try:
        completed = subprocess.run(
            [executable, "-b", deck_path.name], cwd=folder, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        raise SimulationError(
            f"ngspice on {deck_path} ran past its {timeout} s time-out") from expired
    log = completed.stdout.decode(errors="replace")
    (folder / f"{name}.log").write_text(log)

    # report the log line first, since it says more than the exit code
    try:
        check_log(log)
    except SimulationError as error:
        raise SimulationError(f"{deck_path}: {error}") from None
    if completed.returncode != 0:
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise SimulationError(f"ngspice on {deck_path} exited with {completed.returncode}: {tail}")
    return log


def read_wrdata(path, columns=None):
    """Read a wrdata file written with wr_vecnames set.

    Returns an array with the scale in column 0 and one column per vector, in
    file order. Complex vectors (a name written twice in a row, for the real and
    imaginary parts) come back as complex columns. Files written with or without
    wr_singlescale give the same result. columns, when given, is the list of
    vector names expected (without the scale) or their number.
    """
    return read_named_wrdata(path, columns)[1]


def read_named_wrdata(path, columns=None):
    """The vector names of a wrdata file, in lower case and without the scale, and its table as read_wrdata."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: wrdata file is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise SimulationError(f"{path}: wrdata file is empty")
    header, rows = lines[0], lines[1:]
    if _is_number(header[0]):
        raise SimulationError(
            f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    if not rows:
        raise SimulationError(f"{path}: wrdata file has a header but no data")

    # parse every entry
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise SimulationError(
                f"{path} line {number}: {len(row)} entries under a header of {len(header)}")
        for entry in row:
            if not _is_number(entry):
                raise SimulationError(f"{path} line {number}: entry {entry!r} is not a number")
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        number = 2 + int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0])
        raise SimulationError(f"{path} line {number}: NaN or infinity")

    # group the header into scale and vectors
    scale = header[0].lower()
    names = [name.lower() for name in header]
    groups = []
    index = 1
    while index < len(names):
        if names[index] == scale:
            if not np.array_equal(table[:, index], table[:, 0]):
                raise SimulationError(
                    f"{path}: column {index + 1} repeats the scale with other values")
            index += 1
            continue
        if index + 1 < len(names) and names[index + 1] == names[index]:
            groups.append((names[index], table[:, index] + 1j * table[:, index + 1]))
            index += 2
        else:
            groups.append((names[index], table[:, index]))
            index += 1
    if not groups:
        raise SimulationError(f"{path}: no vector besides the scale {header[0]}")

    # check against the request
    found = [name for name, _ in groups]
    if isinstance(columns, int):
        if len(found) != columns:
            raise SimulationError(f"{path}: {len(found)} vectors {found}, expected {columns}")
    elif columns is not None:
        wanted = [name.lower() for name in columns]
        if found != wanted:
            raise SimulationError(f"{path}: vectors {found}, expected {wanted}")

    dtype = complex if any(np.iscomplexobj(values) for _, values in groups) else float
    return found, np.column_stack([table[:, 0]] + [values for _, values in groups]).astype(dtype)


def figures(log, names):
    """Values of name = value lines in log, as echo or .meas print them; the last line wins."""
    result = {}
    for name in names:
        pattern = re.compile(
            rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S*)", re.IGNORECASE | re.MULTILINE)
        matches = pattern.findall(log)
        if not matches:
            raise SimulationError(f"figure {name} is missing from the log")
        text = matches[-1]
        if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
            raise SimulationError(f"figure {name} = {text!r} is not a number")
        result[name] = float(text)
    return result


def noise_shares(log):
    """Output noise power by bdpair, or by block outside the core, from the per-device totals.

    ngspice prints a MOS as onoise_total.m.PATH.MODEL and a resistor as
    onoise_total_r.PATH.BODY, each followed by its separate generators, which
    are skipped, and each total is an rms voltage. Devices outside the filter
    (the mixer's resistors) are left out. Returns the power by owner and the
    owners of devices whose total is NaN, which are listed apart.
    """
    power = defaultdict(float)
    unread = []
    for name, value in re.findall(r"^onoise_total[._]([mr]\.\S+)\s*=\s*(\S+)", log, re.M):
        owner = _noise_owner(name)
        if owner is None:
            continue
        if not _is_number(value):
            raise SimulationError(f"noise total of {name} = {value!r} is not a number")
        if not math.isfinite(float(value)):
            unread.append(owner)
            continue
        power[owner] += float(value) ** 2
    return dict(power), unread


def noise_spectra(path):
    """Output noise power density by owner, from a wrdata file of every vector of a noise1 plot.

    Devices are named and grouped as in noise_shares, and each device's
    density is in V/rtHz. The resistors at the deck's top level (the mixer's
    source resistance) are summed under SOURCE. Returns the frequency, the
    power density in V^2/Hz by owner, and the total output density
    onoise_spectrum in V/rtHz.
    """
    names, table = read_named_wrdata(path)
    if "onoise_spectrum" not in names:
        raise SimulationError(f"{path}: no onoise_spectrum among its vectors")
    power = defaultdict(lambda: np.zeros(len(table)))
    for column, name in enumerate(names, start=1):
        device = re.fullmatch(r"onoise[._]([mr]\.\S+)", name)
        source = re.fullmatch(r"onoise_r(\w+)", name)
        if device:
            owner = _noise_owner(device.group(1))
        elif source:
            owner = None if re.search(r"_(thermal|1overf)$", name) else SOURCE
        else:
            continue
        if owner is not None:
            power[owner] += table[:, column] ** 2
    if not power:
        raise SimulationError(f"{path}: no device noise among its vectors")
    return table[:, 0], dict(power), table[:, 1 + names.index("onoise_spectrum")]


def _noise_owner(name):
    """The owner of a device's noise vector, named from its m. or r., or None for one of its generators."""
    parts = name.split(".")
    generator = (parts[0] == "m" and not parts[-1].startswith("msky130")) or \
        (parts[0] == "r" and re.search(r"_(thermal|1overf)$", name))
    return None if generator else ".".join(parts[1:-2])


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
