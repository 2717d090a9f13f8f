import math
import os
import re
import subprocess
from pathlib import Path

from tsukra.fit import MeasurementError

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

RECORD = re.compile(r"^(?P<tag>[a-z_]+):\s+(?P<body>.*)$")


def header_number(header, pattern, what):
    match = re.search(pattern, header, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise MeasurementError(f"header has no {what} line")
    try:
        return float(match.group(1))
    except ValueError:
        raise MeasurementError(f"unparsed {what}: {match.group(1)}") from None


def header_temperature(header):
    return header_number(header, r"^\.temp\s+(\S+)", ".temp")


def header_supply(header):
    return header_number(header, r"^\.param\s+vdd\s*=\s*(\S+)", "vdd")


def override_header(header, temp=None, vdd=None):
    """The corner's header with its temperature and supply replaced."""
    lines = header.splitlines()
    found = {"temp": False, "vdd": False}
    for index, line in enumerate(lines):
        if re.match(r"^\.temp\s+\S+", line, re.IGNORECASE):
            found["temp"] = True
            if temp is not None:
                lines[index] = f".temp {temp}"
        elif re.match(r"^\.param\s+vdd\s*=", line, re.IGNORECASE):
            found["vdd"] = True
            if vdd is not None:
                lines[index] = f".param vdd={vdd}"
    missing = [name for name, seen in found.items() if not seen]
    if missing:
        raise MeasurementError(f"header has no {' or '.join(missing)} line")
    return "\n".join(lines) + "\n"


def run(deck, folder, name, timeout=1500):
    """Run one deck in batch mode and return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed on {name} (exit {result.returncode})")
    for line in log.splitlines():
        if line.lower().startswith("error") or "simulation interrupted" in line.lower():
            raise MeasurementError(f"ngspice reported an error on {name}: {line.strip()}")
    return log


def parse_records(text, tag, fields):
    """Lines such as 'shot: code=8 charge=16 base=0.3 held=0.7', as dicts of floats."""
    records = []
    for line in text.splitlines():
        match = RECORD.match(line.strip())
        if not match or match.group("tag") != tag:
            continue
        record = {}
        for item in match.group("body").split():
            key, separator, value = item.partition("=")
            if not separator:
                raise MeasurementError(f"unparsed {tag} line: {line.strip()}")
            try:
                record[key] = float(value)
            except ValueError:
                raise MeasurementError(f"unparsed {tag} line: {line.strip()}") from None
            if not math.isfinite(record[key]):
                raise MeasurementError(f"{key} is not finite in: {line.strip()}")
        if set(record) != set(fields):
            raise MeasurementError(f"{tag} line lacks {sorted(set(fields) - set(record))}: {line.strip()}")
        records.append(record)
    return records
