# ---------------------------------------------------------------------------
# settled.py: guards on a settled power-up and operating point
# ---------------------------------------------------------------------------

import os
import re
from pathlib import Path

import numpy as np

from hutir.measure import end_drift
from hutir.rawfile import read_plot

LOWEST         = 2.5e-9
HIGHEST        = 10e-9
END_MATCH      = 0.003
AC_MATCH       = 0.01
DRIFT_LIMIT    = 0.002
INJECTOR_LIMIT = 1e-12

OUTPUT = "i(vmeas)"

# Devices of hutir_startup that push current into the loop until it runs,
# by their path below the reference as the schematic names them, and the
# nets that they drive
INJECTORS     = ("xstart.xmw", "xstart.xmp")
INJECTED_NETS = ("vw", "vp")

# A deck whose device under test is the stability bench's probe copy of the
# top level, built from the leaves
LEAF_TOP = re.compile(r"^xdut\s.*\shutir_probe\s*$", re.IGNORECASE | re.MULTILINE)


class SettleError(RuntimeError):
    """A run that did not reach or did not hold the settled state."""


# ---------------------------------------------------------------------------
# Single checks
# ---------------------------------------------------------------------------

def run_folder():
    """The run folder that signoff names in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SettleError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise SettleError(f"run folder {folder} does not exist")
    return folder


def subckt_devices(text, name):
    """Instance lines of one subcircuit in a netlist's text, continuation lines joined."""
    lines = text.replace("\n+", " ").splitlines()
    inside, found = False, None
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and words[1:2] == [name]:
            inside, found = True, []
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside and words[0].startswith("x"):
            found.append(words)
    return found


def flat_top(text):
    """Whether a netlist's hutir subcircuit is the drawn top level's flat
    extraction, which names the start-up's inner nets xstart_NET, rather
    than the schematic top level with its leaf instances."""
    devices = subckt_devices(text, "hutir")
    return devices is not None and any("xstart_" in word for words in devices for word in words[1:5])


def startup_devices(text, flat=True):
    """(path prefix, instance lines) of the start-up's devices. An extracted
    hutir_startup keeps its own subcircuit. A flat top level names the
    start-up's inner nets xstart_NET, and the injectors are the nfets whose
    gate is such a net. A netlist that holds both takes the flat top level,
    which is what the whole reference then simulates, unless flat is false
    for a deck that builds the reference from its leaves."""
    if flat and flat_top(text):
        devices = subckt_devices(text, "hutir")
        return "", [words for words in devices if len(words) > 5 and words[2].startswith("xstart_")]
    devices = subckt_devices(text, "hutir_startup")
    if devices is not None:
        return "xstart.", devices
    return None, None


def injectors(folder=None):
    """Instance names of the injectors in the netlist that a run simulates.

    An extracted hutir_startup numbers its devices, so each injector is the
    nfet with its drain or source on the net that it drives. A run whose
    folder and environment name no netlist with hutir_startup in it keeps
    the schematic's names, which its plots then must hold.
    """
    paths = [Path(folder) / "cells.spice"] if folder else []
    deck = Path(folder) / "run.sp" if folder else None
    flat = not (deck and deck.is_file() and LEAF_TOP.search(deck.read_text(errors="replace")))
    if os.environ.get("SIGNOFF_NETLIST"):
        paths.append(Path(os.environ["SIGNOFF_NETLIST"]))
    for path in paths:
        if not path.is_file():
            continue
        prefix, devices = startup_devices(path.read_text(errors="replace"), flat)
        if devices is None:
            continue
        names = []
        for net in INJECTED_NETS:
            matches = [words[0] for words in devices
                       if len(words) > 5 and "nfet" in words[5] and net in (words[1], words[3])]
            if len(matches) != 1:
                raise SettleError(f"{path.name}: {len(matches)} nfets of hutir_startup on {net}, "
                                  "expected one injector")
            names += [prefix + name for name in matches]
        return tuple(names)
    return INJECTORS


def injector_currents(plot, devices=INJECTORS):
    """Last drain current of every injector, from a plot saved with savecurrents."""
    currents = {}
    for device in devices:
        # ngspice writes a device current as @m...[id] or as i(@m...[id])
        prefix = f"@m.xdut.{device}."
        names = [name for name in plot.variables
                 if name.removeprefix("i(").startswith(prefix)
                 and name.removesuffix(")").endswith("[id]")]
        if len(names) != 1:
            raise SettleError(f"plot {plot.name!r} holds {len(names)} drain currents "
                              f"of injector {device}, expected 1")
        currents[device] = float(np.abs(plot[names[0]][-1]))
    return currents


def check_operating_point(label, current, injectors):
    """Output current inside the allowed range and every injector let go."""
    if not LOWEST <= current <= HIGHEST:
        raise SettleError(f"{label}: I_OUT is {current * 1e9:.4g} nA, outside "
                          f"{LOWEST * 1e9:g} to {HIGHEST * 1e9:g} nA")
    if not injectors:
        raise SettleError(f"{label}: no injector current to check")
    for name, value in injectors.items():
        if not np.isfinite(value) or value > INJECTOR_LIMIT:
            raise SettleError(f"{label}: injector {name} carries {value:.3g} A, "
                              f"limit {INJECTOR_LIMIT:g} A")


def check_window(label, time, current, reference, match=END_MATCH):
    """A transient whose last fifth is flat and whose end meets the reference."""
    time = np.asarray(time).real
    current = np.asarray(current).real
    drift = end_drift(time, current)
    if drift > DRIFT_LIMIT:
        raise SettleError(f"{label}: last fifth drifts by {drift:.3%}, "
                          f"limit {DRIFT_LIMIT:.1%}")
    error = current[-1] / reference - 1
    if abs(error) > match:
        raise SettleError(f"{label}: ends at {current[-1] * 1e9:.5g} nA, "
                          f"{error:+.3%} from the operating point's "
                          f"{reference * 1e9:.5g} nA, limit {match:.1%}")


def point_value(plot, name):
    """The single value of a vector in an operating-point plot."""
    values = np.asarray(plot[name])
    if len(values) != 1:
        raise SettleError(f"{name} in plot {plot.name!r} has {len(values)} "
                          "points, expected an operating point")
    value = complex(values[0])
    if value.imag != 0 or not np.isfinite(value.real):
        raise SettleError(f"{name} in plot {plot.name!r} is {value}")
    return value.real


# ---------------------------------------------------------------------------
# Whole settling sequence
# ---------------------------------------------------------------------------

def settled_output(folder, match=END_MATCH):
    """I_OUT of the checked operating point that a deck wrote into folder.

    The deck writes powerup.raw (the power-up transient), settled.raw (the
    operating point from nodesets at the power-up's end, with device
    currents) and confirm.raw (a transient started from that operating point).
    """
    folder = Path(folder)
    powerup = read_plot(folder / "powerup.raw")
    settled = read_plot(folder / "settled.raw")
    confirm = read_plot(folder / "confirm.raw")

    current = point_value(settled, OUTPUT)
    check_operating_point("operating point", current, injector_currents(settled, injectors(folder)))
    check_window("power-up", powerup.scale, powerup[OUTPUT], current, match)
    check_window("confirming transient", confirm.scale, confirm[OUTPUT], current)
    return current
