"""libngspice through ctypes: one circuit loaded once, many points by alter."""

import ctypes
import ctypes.util
import os
import re

import numpy as np

LIBRARY_NAMES = ("ngspice", "libngspice.so.0", "libngspice.so")

ERROR_PATTERNS = (
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"unknown (subckt|model|parameter)", re.IGNORECASE),
    re.compile(r"measure.*failed", re.IGNORECASE),
    re.compile(r"no such (vector|device|parameter)", re.IGNORECASE),
)

# ngspice prints these on every sky130 load; they are not failures
BENIGN_PATTERNS = (
    re.compile(r"warning", re.IGNORECASE),
    re.compile(r"^stdout\s*$"),
)


class SpiceError(RuntimeError):
    """An ngspice run that failed; the text is ngspice's own output."""


class Unrecoverable(Exception):
    """The session or its deck can not serve any later run of this process.

    Not a SpiceError, so that no caller records it as one point's failure.
    """


class SessionLost(Unrecoverable):
    """ngspice said it cannot recover; libngspice must not be called again in this process."""


LOST_PATTERNS = (
    re.compile(r"cannot recover", re.IGNORECASE),
    re.compile(r"awaits to be reset", re.IGNORECASE),
)


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)

_session = None


def load_library():
    path = os.environ.get("VICORNER_LIBNGSPICE")
    candidates = [path] if path else []
    found = ctypes.util.find_library("ngspice")
    if found:
        candidates.append(found)
    candidates += list(LIBRARY_NAMES)
    errors = []
    for name in candidates:
        try:
            return ctypes.CDLL(name)
        except OSError as exc:
            errors.append(f"{name}: {exc}")
    raise SpiceError("libngspice not found: " + "; ".join(errors))


def version_string():
    """The version line that ngspice prints, without loading a circuit."""
    return Session.get().version


class Session:
    """The single libngspice instance of this process.

    libngspice holds one circuit per process, so a worker process owns one
    Session and loads one deck into it.
    """

    @classmethod
    def get(cls):
        global _session
        if _session is None:
            _session = cls()
        return _session

    def __init__(self):
        self.lib = load_library()
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.restype = ctypes.c_int
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngSpice_Circ.restype = ctypes.c_int
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.output = []
        self.exited = None
        self.lost = None

        # ngspice keeps these pointers and calls them for the life of the
        # process, so they must never be garbage collected
        self._callbacks = (
            SEND_CHAR(self._on_char),
            SEND_STAT(self._on_stat),
            CONTROLLED_EXIT(self._on_exit),
        )
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                              None, None, None, None)
        self.command("set num_threads=1")
        self.command("version -s")
        found = re.search(r"ngspice-\S+", " ".join(self.take_output()))
        if not found:
            raise SpiceError("libngspice did not report its version")
        self.version = found.group(0)
        self.deck = None
        self.bases = set()          # targets whose loaded value is kept in a vector
        self.altered = {}           # target -> (command, base vector) of every target a process point moved

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.output.append(line)
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def take_output(self):
        lines, self.output = self.output, []
        return lines

    def check_alive(self, text):
        if self.lost:
            raise SessionLost(self.lost)
        said = [line.strip() for line in self.output if any(p.search(line) for p in LOST_PATTERNS)]
        if said or self.exited is not None:
            self.lost = (f"ngspice can not go on after '{text[:60]}'"
                         + (f" (exit {self.exited})" if self.exited is not None else "")
                         + ": " + " | ".join(errors_in(self.output)[-3:] or said or self.output[-3:]))
            raise SessionLost(self.lost)

    def command(self, text):
        if self.lost:
            raise SessionLost(self.lost)
        rc = self.lib.ngSpice_Command(text.encode())
        self.check_alive(text)
        if rc != 0:
            raise SpiceError(f"ngspice refused '{text}': " + " | ".join(self.take_output()[-5:]))

    def load(self, deck_text):
        """Parse a deck; raises with ngspice's text if it does not load cleanly."""
        if self.lost:
            raise SessionLost(self.lost)
        self.take_output()
        self.deck = None
        self.bases = set()
        self.altered = {}
        lines = [line.encode() for line in deck_text.splitlines()]
        lines.append(b".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
        self._deck_lines = array
        rc = self.lib.ngSpice_Circ(array)
        self.check_alive(deck_text.splitlines()[0] if deck_text else "deck")
        text = self.take_output()
        problems = errors_in(text)
        if rc != 0 or problems or self.exited is not None:
            raise SpiceError("deck did not load: " + " | ".join(problems or text[-8:]))
        self.deck = deck_text

    def tran(self, step, stop, alters=(), vectors=("time",)):
        """Apply alters, run one transient and return the named vectors.

        Any error, failed alter or time-step abort raises SpiceError with the
        lines that ngspice printed.
        """
        if self.deck is None:
            raise SpiceError("no deck loaded")
        self.take_output()
        for line in alters:
            self.command(line)
        self.command(f"tran {step:.6g} {stop:.6g}")
        text = self.take_output()
        problems = errors_in(text)
        if problems:
            raise SpiceError(" | ".join(problems))
        result = {}
        for name in vectors:
            result[name] = self.vector(name)
        self.command("destroy all")
        return result

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector '{name}'")
        length = info.contents.v_length
        data = info.contents.v_realdata
        if length <= 0 or not data:
            raise SpiceError(f"vector '{name}' is empty")
        return np.ctypeslib.as_array(data, shape=(length,)).copy()

    def show(self, text):
        """Run a command and return what it printed."""
        self.take_output()
        self.command(text)
        return self.take_output()


def errors_in(lines):
    found = []
    for line in lines:
        if any(p.search(line) for p in ERROR_PATTERNS):
            if "warning" in line.lower() and "error" not in line.lower():
                continue
            found.append(line.strip())
    return found
