"""One ngspice process held through libngspice, so that a whole trim search sees one mismatch draw."""

import ctypes
import ctypes.util
import os
from pathlib import Path

import numpy as np

KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulationError(RuntimeError):
    """ngspice refused the deck, stopped, or returned no data."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.POINTER(ctypes.c_double)),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _find_library():
    name = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not name:
        raise SimulationError("libngspice is not installed")
    return name


class Ngspice:
    """A shared ngspice: load a deck once, then alter parameters and rerun analyses."""

    _instance = None

    def __new__(cls, log_path):
        # libngspice holds global state, so one process gets one simulator.
        if cls._instance is None:
            cls._instance = super().__new__(cls)
            cls._instance._started = False
        return cls._instance

    def __init__(self, log_path):
        self.log_path = Path(log_path)
        self.log = open(self.log_path, "a", encoding="utf-8")
        self.errors = []
        self.singular = []
        if self._started:
            return
        self.lib = ctypes.CDLL(_find_library())
        self._callbacks = (
            _SEND_CHAR(self._on_char),
            _SEND_STAT(lambda *_: 0),
            _EXIT(self._on_exit),
            _BG_RUNNING(lambda *_: 0),
        )
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, self._callbacks[3], None)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._started = True
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        self.command("set num_threads=1")
        self.command("set ng_nomodcheck")
        for name in KIT_OSDI:
            self.command(f"osdi {kit / name}")

    def _on_char(self, text, _ident, _user):
        line = text.decode(errors="replace")
        to_stderr = line.startswith("stderr ")
        if line.startswith("stdout ") or to_stderr:
            line = line[7:]
        lowered = line.lower()
        if to_stderr and any(word in lowered for word in ("error", "fatal", "too small", "aborted")):
            self.errors.append(line)
        elif "redefinition of .subckt" in lowered:
            # ngspice keeps the first definition and warns only, so a cell that is also
            # included from the deck would hide the one that signoff supplies.
            self.errors.append(line)
        elif "singular matrix" in lowered:
            # The operating point hit a singular matrix; it counts as an error
            # unless gmin or source stepping then completes within the same command.
            self.singular.append(line)
        elif "stepping completed" in lowered:
            self.singular.clear()
        self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        self.log.write(f"> {text}\n")
        self.log.flush()
        before = len(self.errors)
        self.singular.clear()
        if self.lib.ngSpice_Command(text.encode()) != 0:
            raise SimulationError(f"ngspice refused: {text}")
        self.errors.extend(self.singular)
        self.singular.clear()
        if len(self.errors) > before:
            raise SimulationError(f"ngspice error after '{text}': {self.errors[-1]}")

    def load(self, deck):
        self.command(f"source {Path(deck).resolve()}")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector {name}")
        data = info.contents
        if data.length <= 0:
            raise SimulationError(f"empty vector {name}")
        if data.real:
            return np.ctypeslib.as_array(data.real, shape=(data.length,)).copy()
        pairs = np.ctypeslib.as_array(data.complex, shape=(data.length * 2,)).copy()
        return pairs[0::2] + 1j * pairs[1::2]

    def set_params(self, **values):
        for key, value in values.items():
            self.command(f"alterparam {key}={value}")
        self.command("reset")

    def ac(self, node, start=1e3, stop=20e6, points_per_decade=50):
        self.command(f"ac dec {points_per_decade} {start:g} {stop:g}")
        freq = np.real(self.vector("frequency"))
        h = self.vector(node)
        if np.iscomplexobj(h) is False:
            h = h.astype(complex)
        self.drop_plots()
        return freq, h

    def tran(self, step, stop, nodes):
        """Transient from 0 to stop; returns time and one array per node."""
        self.command(f"tran {step:g} {stop:g} 0 {step:g}")
        time = np.real(self.vector("time"))
        traces = [np.real(self.vector(node)) for node in nodes]
        self.drop_plots()
        return time, traces

    def noise(self, output, source, start, stop, points_per_decade=20):
        """One .noise sweep: frequency, output density in V/rtHz and the integrated total in V."""
        self.command(f"noise {output} {source} dec {points_per_decade} {start:g} {stop:g}")
        total = float(abs(self.vector("onoise_total")[0]))

        # ngspice puts the spectrum in the plot made just before the integrated one
        plot = self.lib.ngSpice_CurPlot().decode()
        number = plot.removeprefix("noise")
        if not number.isdigit():
            raise SimulationError(f"noise left the plot {plot!r}, not an integrated noise plot")
        spectrum = f"noise{int(number) - 1}"
        freq = np.real(self.vector(f"{spectrum}.frequency"))
        density = np.abs(self.vector(f"{spectrum}.onoise_spectrum"))
        self.drop_plots()
        return freq, density, total

    def drop_plots(self):
        """Free every plot once its vectors are copied.

        ngspice keeps each analysis with every node of the macro, so a trim search of
        two dozen sweeps grew to 2.5 GB and was killed when several ran at once.
        """
        self.command("destroy all")

    def close(self):
        self.log.flush()
