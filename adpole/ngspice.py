import ctypes
import ctypes.util
import hashlib
import os
import pwd
import re
from pathlib import Path

import numpy as np

FALLBACK_LIBRARY = "/usr/local/lib/libngspice.so"

_STDERR_ERROR = re.compile(
    r"error|too small|aborted|no such|not parsed|cannot|could not|unable to|undefined|not found|skipped"
    r"|unknown model type",
    re.IGNORECASE,
)
_STDOUT_ERROR = re.compile(r"^error|timestep too small|simulation\(s\) aborted", re.IGNORECASE)
_VERSION = re.compile(r"\*\*\s*(ngspice-\S+)")
_REPORT_LINES = 40

_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_BG_THREAD_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# libngspice may call back at any time until the process exits, so the
# callback objects are held here rather than by the session
_CALLBACKS = []
_opened = False


class NgspiceError(Exception):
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


def _is_error(line):
    """True for a printed line that reports an error; warnings and notes are not errors."""
    stream, _, text = line.partition(" ")
    text = text.strip()
    if text.lower().startswith(("warning", "note")):
        return False
    if stream == "stderr":
        return bool(_STDERR_ERROR.search(text))
    return bool(_STDOUT_ERROR.search(text))


def _library_candidates(library):
    if library is not None:
        return [library]
    found = ctypes.util.find_library("ngspice")
    return [found, FALLBACK_LIBRARY] if found else [FALLBACK_LIBRARY]


def _loaded_path(name):
    if os.sep in name:
        return os.path.realpath(name)
    paths = set()
    with open("/proc/self/maps") as maps:
        for line in maps:
            fields = line.split(maxsplit=5)
            if len(fields) == 6 and os.path.basename(fields[5].strip()).startswith("libngspice"):
                paths.add(fields[5].strip())
    if len(paths) != 1:
        raise NgspiceError(f"cannot tell which file {name} was loaded from: {sorted(paths) or 'none mapped'}")
    return os.path.realpath(paths.pop())


def _spiceinit_text():
    # libngspice 45 reads ./.spiceinit, else the .spiceinit in the home folder
    # of the password database (not $HOME). Every candidate is taken, so any
    # change to one of them changes the cache key.
    candidates = [Path(".spiceinit"), Path(pwd.getpwuid(os.getuid()).pw_dir) / ".spiceinit"]
    if "HOME" in os.environ:
        candidates.append(Path(os.environ["HOME"]) / ".spiceinit")
    texts = []
    seen = set()
    for path in candidates:
        if path.is_file() and path.resolve() not in seen:
            seen.add(path.resolve())
            texts.append(path.read_text(errors="replace"))
    return "".join(texts)


def osdi_control(modules) -> list[str]:
    """The lines that load compiled Verilog-A modules ahead of the circuit in a deck run in batch."""
    modules = [Path(module) for module in modules]
    for module in modules:
        if not module.is_file():
            raise NgspiceError(f"OSDI module {module} not found")
    return [".control", *(f"pre_osdi {module}" for module in modules), ".endc"] if modules else []


class Session:
    def __init__(self, run_dir: Path, library: str | None = None, osdi=(), init=()):
        global _opened
        if _opened:
            raise NgspiceError(
                f"a libngspice session was already opened in process {os.getpid()}; "
                "libngspice is not re-entrant, so every session needs its own process"
            )
        self.log = []
        self._exit_status = None
        self._closed = False

        # run folder
        self.run_dir = Path(run_dir).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        os.chdir(self.run_dir)
        self.spiceinit = _spiceinit_text()

        # library
        os.environ.setdefault("OMP_NUM_THREADS", "1")
        failures = []
        for name in _library_candidates(library):
            try:
                self._lib = ctypes.CDLL(name)
            except OSError as error:
                failures.append(f"{name} ({error})")
                continue
            break
        else:
            raise NgspiceError("libngspice could not be loaded, tried: " + "; ".join(failures))
        _opened = True
        self.library_path = _loaded_path(name)
        self.library_sha256 = hashlib.sha256(Path(self.library_path).read_bytes()).hexdigest()
        self._declare()

        # initialisation
        callbacks = (
            _SEND_CHAR(self._on_print),
            _SEND_STAT(self._on_status),
            _CONTROLLED_EXIT(self._on_exit),
            _SEND_DATA(self._on_data),
            _BG_THREAD_RUNNING(self._on_thread),
        )
        _CALLBACKS.append(callbacks)
        self._checked("ngSpice_Init", lambda: self._lib.ngSpice_Init(*callbacks[:4], None, callbacks[4], None))
        self.version = self._read_version()

        # the kit's compatibility mode decides how its model cards are read, so it is set before any circuit
        self.init = tuple(init)
        for command in self.init:
            if command.split()[:1] != ["set"]:
                raise NgspiceError(f"kit init command {command!r} is not a set command")
            self.command(command)

        # ngspice built with OpenMP evaluates devices on two threads unless told otherwise
        self.command("set num_threads=1")

        # compiled device models, before any circuit names them
        self.osdi = {}
        for module in map(Path, osdi):
            if not module.is_file():
                raise NgspiceError(f"OSDI module {module} not found")
            if any(char.isspace() for char in str(module)):
                raise NgspiceError(f"OSDI module {module}: ngspice's osdi command takes no path with white space")
            self.command(f"osdi {module}")
            self.osdi[str(module)] = hashlib.sha256(module.read_bytes()).hexdigest()

    @property
    def facts(self) -> dict:
        """What the cache key holds of the simulator. The OSDI modules and the kit's init commands join it only
        where a kit has them, so the keys of a kit without them stay as they were."""
        found = {"version": self.version, "library": self.library_sha256, "spiceinit": self.spiceinit}
        if self.osdi:
            found["osdi"] = self.osdi
        if self.init:
            found["init"] = list(self.init)
        return found

    def _declare(self):
        lib = self._lib
        lib.ngSpice_Init.argtypes = [
            _SEND_CHAR, _SEND_STAT, _CONTROLLED_EXIT, _SEND_DATA, ctypes.c_void_p, _BG_THREAD_RUNNING,
            ctypes.c_void_p,
        ]
        lib.ngSpice_Init.restype = ctypes.c_int
        lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        lib.ngSpice_Command.restype = ctypes.c_int
        lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        lib.ngSpice_Circ.restype = ctypes.c_int
        lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        lib.ngSpice_CurPlot.argtypes = []
        lib.ngSpice_CurPlot.restype = ctypes.c_char_p

    # callbacks
    def _on_print(self, text, ident, user):
        self.log.append((text or b"").decode("utf-8", "replace").rstrip("\r\n"))
        return 0

    def _on_status(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit, ident, user):
        self._exit_status = status
        return 0

    def _on_data(self, values, count, ident, user):
        return 0

    def _on_thread(self, running, ident, user):
        return 0

    def _read_version(self):
        for line in self.log:
            match = _VERSION.search(line)
            if match:
                return match.group(1)
        start = len(self.log)
        self.command("version -s")
        for line in self.log[start:]:
            match = _VERSION.search(line)
            if match:
                return match.group(1)
        raise NgspiceError("libngspice printed no version (no 'ngspice-N' in its banner or in 'version -s')")

    def _guard(self):
        if self._closed:
            raise NgspiceError("the ngspice session is closed")
        if self._exit_status is not None:
            raise NgspiceError(
                f"libngspice stopped with exit status {self._exit_status} and awaits a new process"
            )

    def _checked(self, what, call):
        self._guard()
        start = len(self.log)
        result = call()
        printed = self.log[start:]
        errors = [line for line in printed if _is_error(line)]
        if not errors and result == 0 and self._exit_status is None:
            return
        detail = [line for line in printed if line.startswith("stderr") or _is_error(line)]
        if self._exit_status is not None:
            detail.append(f"libngspice stopped with exit status {self._exit_status}")
        elif result != 0:
            detail.append(f"{what} returned {result}")
        shown = "\n".join("  " + line for line in detail[-_REPORT_LINES:])
        raise NgspiceError(f"ngspice reported an error on {what}:\n{shown}")

    def load(self, lines: list[str]) -> None:
        self._guard()
        flat = [part for line in lines for part in str(line).splitlines()]
        array = (ctypes.c_char_p * (len(flat) + 1))(*[line.encode() for line in flat], None)
        title = flat[0] if flat else "an empty deck"
        self._checked(f"loading '{title}'", lambda: self._lib.ngSpice_Circ(array))

    def command(self, text: str) -> None:
        self._guard()
        if not text.strip() or "\n" in text or "\r" in text:
            raise NgspiceError(f"not a single ngspice command: {text!r}")
        if text.strip().lower().startswith("bg_"):
            raise NgspiceError(f"background commands are not used by the session: {text!r}")
        self._checked(f"'{text}'", lambda: self._lib.ngSpice_Command(text.encode()))

    def vector(self, name: str) -> np.ndarray:
        self._guard()
        if not name.strip():
            raise NgspiceError("an empty vector name was asked for")
        pointer = self._lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            plot = (self._lib.ngSpice_CurPlot() or b"").decode(errors="replace")
            raise NgspiceError(f"vector {name} is not in the current plot ({plot or 'none'})")
        info = pointer.contents
        if not info.v_realdata:
            raise NgspiceError(f"vector {name} has no real data")
        if info.v_length <= 0:
            raise NgspiceError(f"vector {name} is empty")
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()

    def close(self) -> None:
        self._closed = True

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
