import ctypes
import ctypes.util
import re

import numpy as np

# lines of ngspice's own output that void a run
FAILURES = ("error", "timestep too small", "aborted", "doanalyses:", "no such vector", "cannot open",
            "could not find", "unknown", "singular matrix")


class SimulationError(Exception):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def load_library():
    name = ctypes.util.find_library("ngspice") or "libngspice.so"
    try:
        library = ctypes.CDLL(name)
    except OSError as error:
        raise SimulationError(f"the ngspice shared library can't be loaded: {error}") from None
    library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
    library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    library.ngSpice_Command.argtypes = [ctypes.c_char_p]
    library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
    return library


class Session:
    """One ngspice in this process, driven command by command."""

    library = None

    def __init__(self, log):
        self.log = log
        self.output = []
        self.exited = None
        if Session.library is None:
            Session.library = load_library()
        # the callbacks must outlive every call into the library
        self.callbacks = (SEND_CHAR(self._line), SEND_STAT(lambda text, ident, user: 0),
                          CONTROLLED_EXIT(self._exit), BACKGROUND(lambda running, ident, user: 0))
        self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2],
                                  None, None, self.callbacks[3], None)

    def _line(self, text, ident, user):
        line = text.decode(errors="replace")
        self.output.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def _check(self, start, what):
        self.log.flush()
        if self.exited is not None:
            raise SimulationError(f"ngspice quit with status {self.exited} during {what}")
        for line in self.output[start:]:
            lower = line.lower()
            if any(pattern in lower for pattern in FAILURES):
                raise SimulationError(f"ngspice reported '{line.strip()}' during {what}")

    def command(self, text, log=True):
        if len(text) > 1000:
            raise SimulationError(f"a command of {len(text)} characters is longer than ngspice reads")
        start = len(self.output)
        if log:
            self.log.write(f"> {text}\n")
        status = self.library.ngSpice_Command(text.encode())
        if status != 0:
            raise SimulationError(f"ngspice refused '{text}'")
        self._check(start, f"'{text}'")
        return self.output[start:]

    def circuit(self, lines):
        start = len(self.output)
        encoded = [line.encode() for line in lines] + [None]
        array = (ctypes.c_char_p * len(encoded))(*encoded)
        if self.library.ngSpice_Circ(array) != 0:
            raise SimulationError("ngspice could not load the circuit")
        self._check(start, "loading the circuit")

    def alter_vector(self, target, values):
        # ngspice cuts a command at about 1 kB, so a long vector is written an element at a time
        self.command(f"let altered = vector({len(values)})")
        for index, value in enumerate(values):
            self.command(f"let altered[{index}] = {value:.12e}", log=False)
        self.command(f"alter {target} = altered")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"ngspice has no vector {name}")
        values = np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"vector {name} holds values that are not finite")
        return values

    def value(self, expression):
        # print a scalar and read it back
        for line in self.command(f"print {expression}"):
            match = re.match(r"^\s*(?:stdout\s+)?\S+\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                return float(match.group(1))
        raise SimulationError(f"ngspice printed no value for {expression}")
