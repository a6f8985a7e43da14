# ---------------------------------------------------------------------------
# trimcases.py: synthetic reference for the trim search and coded benches
# ---------------------------------------------------------------------------

import re

import numpy as np

from hutir.settled import INJECTORS
from hutir.trim import CODES, REPORTED_CODES, SWEEP_TEMPERATURES
from rawcases import injector_name, write_raw, write_run

# I_OUT rises 1 % per code, and its slope in temperature is zero at code 12.

BEST_CODE = 12


def current(code, temperature):
    return 5e-9 * (1 + 0.01 * (code - 16)) * (1 + 2e-5 * (code - BEST_CODE) * (temperature - 35))


def write_search(path, temperature, override=None):
    """search.raw: one operating-point plot per code, in code order."""
    override = override or {}
    text = ""
    for code in CODES:
        value, injector = override.get(code, (current(code, temperature), 1e-16))
        point = {"i(vmeas)": value}
        point.update({injector_name(device): injector for device in INJECTORS})
        write_raw(path, "Operating Point", point)
        text += path.read_text()
    path.write_text(text)


def write_points(path, values):
    """One operating-point plot of I_OUT for each value, in order."""
    text = ""
    for value in values:
        write_raw(path, "Operating Point", {"i(vmeas)": value})
        text += path.read_text()
    path.write_text(text)


def fake_ngspice(override=None, sweep_error=1.0):
    """Stands in for ngspice: writes what each trim deck would."""
    override = override or {}

    def run(folder, text):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        temperature = int(re.search(r"^\.temp (\d+)", text, re.M).group(1))
        pins = dict(re.findall(r"^vtc(\d) code\d 0 dc \{(\d)\*trim_vdd\}", text, re.M))
        code = sum(int(pins[str(bit)]) << bit for bit in range(5))
        write_run(folder, operating=current(code, temperature),
                  powerup=current(code, temperature) * (1 - np.exp(-np.linspace(0, 20, 401))))
        if folder.name.startswith("search"):
            write_search(folder / "search.raw", temperature, override.get(temperature))
            return
        sweeps = {"sweep": code} | {f"sweep_{other}": other for other in REPORTED_CODES}
        for name, swept in sweeps.items():
            values = [current(swept, value) for value in SWEEP_TEMPERATURES]
            values[-1] *= sweep_error
            write_points(folder / f"{name}.raw", values)
        for other in REPORTED_CODES:
            write_raw(folder / f"report_{other}.raw", "Operating Point",
                      {"i(vmeas)": current(other, temperature)})
        for other in re.findall(r"^write near_(\d+)\.raw$", text, re.M):
            write_raw(folder / f"near_{other}.raw", "Operating Point",
                      {"i(vmeas)": current(int(other), temperature)})
    return run
