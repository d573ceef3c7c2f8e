import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np

# Settings every run needs, in the session and in a standalone replay (.spiceinit)
INIT_COMMANDS = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")

ERROR_PATTERNS = re.compile(
    r"(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|"
    r"could not find|unknown (subckt|model|device)|no such vector|can't find",
    re.IGNORECASE,
)


class SimulationError(Exception):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_LIBRARY = None


def _load_library():
    global _LIBRARY
    if _LIBRARY is None:
        name = os.environ.get("SHELFCHAR_LIBNGSPICE") or ctypes.util.find_library("ngspice")
        if not name:
            raise SimulationError("libngspice is not installed (no shared library named ngspice)")
        library = ctypes.CDLL(name)
        library.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT, ctypes.c_void_p, ctypes.c_void_p,
                                         ctypes.c_void_p, ctypes.c_void_p]
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        library.ngSpice_CurPlot.restype = ctypes.c_char_p
        library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        _LIBRARY = library
    return _LIBRARY


class Session:
    """One libngspice instance in this process: a circuit is loaded once and samples are run by alter."""

    _active = None

    def __init__(self, folder):
        if Session._active is not None:
            raise SimulationError("libngspice holds one session per process")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.output = []
        self.exited = None
        self._library = _load_library()

        # Callbacks stay referenced for the life of the session to keep ctypes from freeing them
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat), _EXIT(self._on_exit))
        self._previous = os.getcwd()
        os.chdir(self.folder)
        self._library.ngSpice_Init(*self._callbacks, None, None, None, None)
        Session._active = self
        for command in INIT_COMMANDS:
            self.command(command)

    def _on_char(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def close(self):
        if Session._active is self:
            if self.exited is None:
                self.command("remcirc", check=False)
            Session._active = None
            os.chdir(self._previous)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def _errors(self, start):
        return [line for line in self.output[start:] if line.startswith("stderr") and ERROR_PATTERNS.search(line)]

    def command(self, text, check=True):
        if self.exited is not None:
            raise SimulationError(f"ngspice has exited (status {self.exited})")
        start = len(self.output)
        status = self._library.ngSpice_Command(text.encode())
        errors = self._errors(start)
        if check and (status != 0 or errors or self.exited is not None):
            raise SimulationError(f"ngspice command {text[:80]!r} failed: " + " | ".join(errors or self.output[start:][-3:]))
        return self.output[start:]

    def load(self, lines):
        """Load a circuit (a list of deck lines, title first, .end last)."""
        self.command("remcirc", check=False)
        self.command("destroy all", check=False)
        start = len(self.output)
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = self._library.ngSpice_Circ(array)
        errors = self._errors(start)
        if status != 0 or errors or self.exited is not None:
            raise SimulationError("ngspice could not load the circuit: " + " | ".join(errors or self.output[start:][-5:]))

    def vectors(self, names):
        plot = self._library.ngSpice_CurPlot().decode()
        found = {}
        for name in names:
            info = self._library.ngGet_Vec_Info(f"{plot}.{name}".encode())
            if not info or not info.contents.v_realdata:
                raise SimulationError(f"no vector {name} in plot {plot}")
            length = info.contents.v_length
            found[name] = np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()
        return found

    def run(self, commands, names):
        """Run one sample's commands and return the named vectors of the plot it made."""
        self.command("destroy all", check=False)
        for text in commands:
            self.command(text)
        return self.vectors(names)
