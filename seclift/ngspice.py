#==============================================================================
# ngspice.py -- one ngspice session through libngspice
#==============================================================================

import ctypes
import ctypes.util

import numpy as np

from .gain import MeasurementError


class SimulationError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.POINTER(_Complex)),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int,
                              ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Lines that void a run, as they would a batch deck
_FATAL = ("error", "singular matrix", "timestep too small", "could not find")

# The kit's own ngspice settings, as signoff's .spiceinit gives every deck.
# A library session reads no .spiceinit from the bench folder, and without
# ngbehavior=hsa the kit's BSIM models read nf against W wrongly.
KIT_SETTINGS = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)


#------------------------------------------------------------------------------
# Session
#------------------------------------------------------------------------------

class Session:
    """libngspice holds one circuit per process, so make one Session."""

    def __init__(self, log_path, library=None):
        path = library or ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self._lib = ctypes.CDLL(path)
        self._log = open(log_path, "w", encoding="utf-8")
        self._faults = []
        self._callbacks = (
            _SEND_CHAR(self._on_char),
            _SEND_STAT(lambda text, ident, user: 0),
            _EXIT(self._on_exit),
            _SEND_DATA(),
            _SEND_INIT(),
            _BG_RUNNING(lambda running, ident, user: 0),
        )
        self._lib.ngSpice_Init(*self._callbacks, None)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        for line in KIT_SETTINGS:
            self.command(line)

    def _on_char(self, text, ident, user):
        line = text.decode("latin-1", "replace")
        self._log.write(line + "\n")
        lowered = line.lower()
        if lowered.startswith("stderr") and any(word in lowered for word in _FATAL):
            if "warning" not in lowered:
                self._faults.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._faults.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        self._log.write(f"> {text}\n")
        self._log.flush()
        status = self._lib.ngSpice_Command(text.encode())
        if status != 0:
            self._faults.append(f"command failed: {text}")
        self.check()

    def check(self):
        if self._faults:
            self._log.flush()
            raise SimulationError("; ".join(self._faults[:3]))

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise MeasurementError(f"no vector {name}")
        entry = info.contents
        if entry.length <= 0:
            raise MeasurementError(f"vector {name} is empty")
        if entry.real:
            return np.ctypeslib.as_array(entry.real, shape=(entry.length,)).copy()
        values = np.ctypeslib.as_array(entry.complex, shape=(entry.length,)).copy()
        return np.array([complex(v["real"], v["imag"]) for v in values])

    def close(self):
        self._log.close()
