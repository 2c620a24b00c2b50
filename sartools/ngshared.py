"""An ngspice session in the shared library, for searches that keep one run."""

import ctypes
import re
from pathlib import Path

from .deck import FAILURE_PATTERNS, SimulationError, run_statistics

PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


class Session:
    """One circuit in libngspice, advanced by stop, alter and resume."""

    def __init__(self, log_path):
        try:
            self.library = ctypes.CDLL("libngspice.so")
        except OSError as error:
            raise SimulationError(f"can't load libngspice: {error}") from error
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.log = open(log_path, "w")
        self.lines = []
        self.exited = False

        # keep the callbacks referenced for the library's lifetime
        self.callbacks = (PRINT(self._print), STATUS(self._status), EXIT(self._exit), BACKGROUND(self._background))
        self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None, self.callbacks[3], None)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = True
        return 0

    def _background(self, running, ident, user):
        return 0

    def start_up(self, folder):
        """Run the start-up file, which the shared library does not read itself."""
        path = Path(folder) / ".spiceinit"
        if not path.is_file():
            raise SimulationError(f"no start-up file {path}")
        for line in path.read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line.strip())

    def load(self, deck_lines):
        lines = [line.encode() for line in deck_lines] + [None]
        array = (ctypes.c_char_p * len(lines))(*lines)
        if self.library.ngSpice_Circ(array) != 0:
            raise SimulationError("ngspice refused the circuit")
        self.check()

    def command(self, text):
        if self.library.ngSpice_Command(text.encode()) != 0:
            raise SimulationError(f"ngspice refused the command {text}")
        self.check()

    def check(self):
        text = "\n".join(self.lines)
        for pattern in FAILURE_PATTERNS:
            found = re.search(pattern, text, flags=re.MULTILINE)
            if found:
                raise SimulationError(text[found.start():].splitlines()[0].strip())
        if self.exited:
            raise SimulationError("ngspice exited")

    def last(self, vector):
        """The newest value of a vector of the current plot."""
        pointer = self.library.ngGet_Vec_Info(vector.encode())
        if not pointer:
            raise SimulationError(f"no vector {vector}")
        info = pointer.contents
        if info.length < 1 or not info.realdata:
            raise SimulationError(f"vector {vector} is empty")
        return info.realdata[info.length - 1]

    def now(self):
        return self.last("time")

    def run_until(self, time):
        """Advance the transient to a stop at the given time."""
        if self.started and time <= self.now():
            raise SimulationError(f"a stop at {time:.6e} s lies in the past of the run at {self.now():.6e} s")
        self.command(f"stop when time = {time:.6e}")
        self.command("resume" if self.started else "run")
        self.started = True
        reached = self.now()
        if abs(reached - time) > 1e-12:
            raise SimulationError(f"the run stopped at {reached:.6e} s, not at {time:.6e} s")

    started = False

    def statistics(self):
        """Time points and iterations of the transient so far, by figure name."""
        first = len(self.lines)
        self.command("rusage all")
        figures = run_statistics("\n".join(self.lines[first:]))
        if not figures:
            raise SimulationError("rusage printed no transient counts")
        return figures

    def close(self):
        self.log.close()
