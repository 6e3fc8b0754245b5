"""One ngspice session in this process, through the shared library, for benches that talk to the circuit."""

import ctypes
import os
import re
import sys

import numpy as np

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"could not find a valid modelname|singular matrix|Too (few|many) parameters")


class SpiceError(RuntimeError):
    """ngspice reported an error, so nothing it computed since can be used."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)), ("compdata", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """The library keeps one circuit per process, so a bench opens one Session and keeps it."""

    _opened = False

    def __init__(self, echo=sys.stdout):
        if Session._opened:
            raise SpiceError("ngspice's shared library holds one session per process")
        Session._opened = True
        self.echo = echo
        self.lines = []
        self._library = ctypes.CDLL("libngspice.so")
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._callbacks = (_PRINT(self._printed), _PRINT(lambda text, ident, user: 0), _EXIT(self._exited))
        self._library.ngSpice_Init(*self._callbacks, None, None, None, None)
        self._start_up()

    def _printed(self, text, ident, user):
        line = re.sub(r"^(stdout|stderr) ", "", text.decode(errors="replace"))
        self.lines.append(line)
        if self.echo:
            print(line, file=self.echo, flush=True)
        return 0

    def _exited(self, status, unload, quitting, ident, user):
        self.lines.append(f"Error: ngspice quit with status {status}")
        return 0

    def _start_up(self):
        """The library reads no .spiceinit, so the settings that the batch program would read are given here."""
        self.command("set num_threads=1")
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if folder and os.path.exists(os.path.join(folder, ".spiceinit")):
            for line in open(os.path.join(folder, ".spiceinit")):
                if line.strip() and not line.startswith("*"):
                    self.command(line.strip())

    def command(self, text):
        start = len(self.lines)
        self._library.ngSpice_Command(text.encode())
        if errors := [line for line in self.lines[start:] if ERROR.search(line)]:
            raise SpiceError(f"'{text[:60]}': {errors[0].strip()}")
        return self.lines[start:]

    def load(self, path):
        self.command(f"source {path}")

    def vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.realdata or info.contents.length < 1:
            raise SpiceError(f"ngspice has no real vector {name}")
        return np.ctypeslib.as_array(info.contents.realdata, shape=(info.contents.length,)).copy()
