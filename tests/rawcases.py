# ---------------------------------------------------------------------------
# rawcases.py: synthetic ngspice raw files for post tests
# ---------------------------------------------------------------------------

import numpy as np

from hutir.settled import INJECTORS

FINAL = 5e-9

KINDS = {"time": "time", "frequency": "frequency", "temp-sweep": "temp-sweep"}


def write_raw(path, plotname, vectors):
    """An ASCII raw file of one plot, vectors given as name -> values in order."""
    names = list(vectors)
    columns = [np.atleast_1d(np.asarray(vectors[name])) for name in names]
    is_complex = any(np.iscomplexobj(column) for column in columns)
    points = len(columns[0])

    def kind(name):
        if name in KINDS:
            return KINDS[name]
        return "current" if name.startswith("i(") else "voltage"

    def number(value):
        if is_complex:
            value = complex(value)
            return f"{value.real:.15e},{value.imag:.15e}"
        return f"{float(value):.15e}"

    lines = ["Title: synthetic case", "Date: none", f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind(name)}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        values = [number(column[point]) for column in columns]
        lines.append(f" {point}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Settled runs
# ---------------------------------------------------------------------------

def injector_name(device):
    return f"i(@m.xdut.{device}.msky130_fd_pr__nfet_01v8[id])"


def write_run(folder, powerup=None, operating=FINAL, injector=1e-16, confirm=None,
              skip=()):
    """powerup.raw, settled.raw and confirm.raw of a run that settles at operating."""
    time = np.linspace(0, 20e-3, 401)
    if powerup is None:
        powerup = FINAL * (1 - np.exp(-time / 1e-3))
    write_raw(folder / "powerup.raw", "Transient Analysis",
              {"time": time, "i(vmeas)": powerup})

    point = {"v(vdd)": 1.8, "i(vmeas)": operating}
    point.update({injector_name(device): injector for device in INJECTORS
                  if device not in skip})
    write_raw(folder / "settled.raw", "Operating Point", point)

    short = np.linspace(0, 2e-3, 41)
    if confirm is None:
        confirm = np.full_like(short, operating)
    write_raw(folder / "confirm.raw", "Transient Analysis",
              {"time": short, "i(vmeas)": confirm})
    return folder
