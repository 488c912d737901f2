"""ngspice runs for the sizing, one thread and one folder a run."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)

# resistor and capacitor corners as signoff composes them: ss with high, ff with low
PASSIVES = {"tt": ("nom", "typical"), "ss": ("high", "high"), "ff": ("low", "low")}
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes",
               "models_resistors", "models_capacitors")

# ngspice only warns when it drops a malformed element line, prints a missing vector
# or meets an unknown command, so those warnings count as errors
_ERROR = re.compile(r"\berror\b|could not find a valid modelname|no such vector"
                    r"|simulation interrupted|no such file|timestep too small|singular matrix"
                    r"|is not a valid .* line|vector \S+ is not available|no such command",
                    re.I)
_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(?:\s+(?:at|from|to)\s*=.*)?\s*$", re.M)


class SimulationError(RuntimeError):
    pass


def library():
    path = PDK_ROOT / PDK / "libs.tech" / "combined"
    if not (path / "sky130.lib.spice").is_file():
        raise SimulationError(f"model library {path} is missing")
    return path


def header(corner, seed=None):
    """Model lines of the combined library at a corner; a seed turns mismatch on."""
    if corner not in PASSIVES:
        raise ValueError(f"unknown corner {corner!r}; the sizing knows {', '.join(CORNERS)}")
    root = library()
    resistance, capacitance = PASSIVES[corner]
    rescap = "res_typical__cap_typical" if corner == "tt" else f"res_{resistance}__cap_{capacitance}"
    lines = [f".param MC_MM_SWITCH={0 if seed is None else 1}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1",
             f".include {root}/continuous/parameters_fet_{corner}.spice",
             f".include {root}/continuous/parameters_res_{resistance if corner != 'tt' else 'nom'}.spice",
             f".include {root}/continuous/parameters_cap_{capacitance if corner != 'tt' else 'nom'}.spice"]
    lines += [f".include {root}/continuous/{name}.spice" for name in MODEL_FILES]
    lines += [f".include {root}/corners/{corner}.spice",
              f".include {root}/corners/{corner}/specialized_cells.spice",
              f".include {root}/rescap/{rescap}.spice",
              f".include {root}/rescap/{rescap}__lin.spice"]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines) + "\n"


def error_lines(output):
    return [line for line in output.splitlines() if _ERROR.search(line)]


def run(deck, folder, startup="set num_threads=1\n", judge=error_lines):
    """Run one deck in its own folder; return stdout and stderr together. judge picks the
    lines of the output that fail the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(startup)
    (folder / "run.spice").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        process = subprocess.run(["ngspice", "-b", "run.spice"], cwd=folder, env=environment,
                                 capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    output = process.stdout + process.stderr
    (folder / "run.log").write_text(output)
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with {process.returncode} in {folder}")
    bad = judge(output)
    if bad:
        raise SimulationError(f"ngspice reported in {folder}: {bad[0].strip()}")
    return output


def figures(output, names):
    """The values printed as 'name = value', each exactly once."""
    found = {}
    for name, value in _FIGURE.findall(output):
        found.setdefault(name, []).append(value)
    result = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise SimulationError(f"expected one line '{name} = value', found {len(values)}")
        try:
            result[name] = float(values[0])
        except ValueError as error:
            raise SimulationError(f"{name} = {values[0]} is not a number") from error
        if not math.isfinite(result[name]):
            raise SimulationError(f"{name} = {values[0]} is not finite")
    return result


def read_columns(path):
    """A wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no data")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise SimulationError(f"{path}:{number} has {len(row)} columns, not {len(names)}")
        for name, value in zip(names, row):
            try:
                reading = float(value)
            except ValueError as error:
                raise SimulationError(f"{path}:{number}: {value!r} is not a number") from error
            if not math.isfinite(reading):
                raise SimulationError(f"{path}:{number}: {value!r} is not finite")
            columns[name].append(reading)
    return columns


def workers():
    return max(1, int(os.environ.get("USTILE_JOBS", os.cpu_count() or 1)))


def run_all(jobs):
    """Run (deck, folder) pairs in parallel; every failure is raised."""
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = [pool.submit(run, deck, folder) for deck, folder in jobs]
        return [future.result() for future in futures]
