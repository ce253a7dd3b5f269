"""One ngspice session per process, driven through libngspice."""

import ctypes
import os
import pathlib
import re

import numpy as np


class NgspiceError(RuntimeError):
    pass


DEFAULT_LIBRARY = "/usr/local/lib/libngspice.so"

# Matched in lower case against every line ngspice prints
ERROR_PREFIXES = ("error",)
ERROR_MARKERS = (
    "fatal",
    "could not find",
    "couldn't find",
    "can't find",
    "cannot open",
    "can't open",
    "could not open",
    "unknown subckt",
    "unknown model",
    "unknown device",
    "no such device",
    "not a valid",
    "too few parameters",
    "too many parameters",
    "simulation interrupted due to error",
    "unable to find definition of model",
    "no such vector",
    "no such variable",
    "simulation(s) aborted",
    "singular matrix",
    "timestep too small",
    "iteration limit reached",
    "there aren't any circuits loaded",
    "circuit not parsed",
    "undefined parameter",
    "unknown parameter",
)

VF_COMPLEX = 2


# Lines that echo the deck title, which may contain any word
ECHO_PREFIXES = ("circuit:", "title:", "reset re-loads circuit")


def is_error_line(line):
    text = line.strip().lower()
    if text.startswith(ECHO_PREFIXES):
        return False
    if text.startswith(ERROR_PREFIXES):
        return True
    return any(marker in text for marker in ERROR_MARKERS)


RECOVERED_MARKERS = ("gmin stepping completed", "source stepping completed")


def command_errors(lines):
    """Error lines of one command's output.

    A singular matrix at the first Newton step of an operating point is only a warning when
    gmin or source stepping then completes: the point was found, and ngspice goes on.
    """
    errors = [line for line in lines if is_error_line(line)]
    recovered = any(marker in line.lower() for line in lines for marker in RECOVERED_MARKERS)
    if recovered:
        errors = [line for line in errors if "singular matrix" not in line.lower()]
    return errors


def kit_osdi_commands():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NgspiceError("PDK_ROOT is not set, so the kit's OSDI models cannot be loaded")
    names = {"PDK_ROOT": pdk_root, "PDK": os.environ.get("PDK") or "ihp-sg13g2"}

    spiceinit = pathlib.Path(pdk_root, names["PDK"], "libs.tech", "ngspice", ".spiceinit")
    if not spiceinit.is_file():
        raise NgspiceError(f"kit init file {spiceinit} not found")

    def expand(match):
        name = match.group(1) or match.group(2)
        if name not in names:
            raise NgspiceError(f"{spiceinit}: cannot expand ${name}")
        return names[name]

    commands = []
    for line in spiceinit.read_text().splitlines():
        words = line.split(None, 1)
        if len(words) != 2 or words[0].lower() != "osdi":
            continue
        path = re.sub(r"\$(?:\{(\w+)\}|(\w+))", expand, words[1].strip().strip("'\""))
        if not pathlib.Path(path).is_file():
            raise NgspiceError(f"OSDI model {path} (from {spiceinit}) not found")
        commands.append(f"osdi {path}")
    if not commands:
        raise NgspiceError(f"{spiceinit} holds no osdi line")
    return commands


# ctypes view of the shared library
class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(ctypes.c_double)),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Library:
    """The loaded libngspice and its callbacks, shared by every session of the process."""

    def __init__(self, path):
        self.path = path
        self.active = None
        self.exit_status = None
        self.osdi_loaded = False
        self.own_osdi = set()
        try:
            self.handle = ctypes.CDLL(path)
        except OSError as error:
            raise NgspiceError(f"cannot load {path}: {error}") from None

        handle = self.handle
        handle.ngSpice_Init.argtypes = [
            _SendChar, _SendStat, _ControlledExit, ctypes.c_void_p, ctypes.c_void_p,
            _BGThreadRunning, ctypes.c_void_p,
        ]
        handle.ngSpice_Init.restype = ctypes.c_int
        handle.ngSpice_Command.argtypes = [ctypes.c_char_p]
        handle.ngSpice_Command.restype = ctypes.c_int
        handle.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        handle.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        handle.ngSpice_CurPlot.argtypes = []
        handle.ngSpice_CurPlot.restype = ctypes.c_char_p
        handle.ngSpice_AllPlots.argtypes = []
        handle.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)

        # Kept as attributes because ctypes frees a callback once its object is collected
        self.send_char = _SendChar(self._on_output)
        self.send_stat = _SendStat(lambda text, ident, user: 0)
        self.controlled_exit = _ControlledExit(self._on_exit)
        self.bg_running = _BGThreadRunning(lambda running, ident, user: 0)

        status = handle.ngSpice_Init(
            self.send_char, self.send_stat, self.controlled_exit, None, None,
            self.bg_running, None,
        )
        if status != 0:
            raise NgspiceError(f"ngSpice_Init returned {status}")

    def _on_output(self, text, ident, user):
        line = text.decode(errors="replace") if text else ""
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        if self.active is not None:
            self.active._record(line)
        return 0

    def _on_exit(self, status, immediate, quit_exit, ident, user):
        self.exit_status = (status, bool(quit_exit))
        return 0


_library = None


def _get_library(path):
    global _library
    if _library is None:
        _library = _Library(path)
    elif os.path.realpath(_library.path) != os.path.realpath(path):
        raise NgspiceError(f"{_library.path} is already loaded in this process, cannot switch to {path}")
    return _library


class Ngspice:
    def __init__(self, run_dir, seed=1, osdi=()):
        osdi_commands = kit_osdi_commands()
        for path in osdi:
            if not pathlib.Path(path).is_file():
                raise NgspiceError(f"OSDI model {path} not found")
        library = _get_library(os.environ.get("NGSPICE_LIBRARY") or DEFAULT_LIBRARY)
        if library.active is not None:
            raise NgspiceError("an ngspice session is already open in this process")
        if library.exit_status is not None:
            raise NgspiceError(f"ngspice has exited in this process (status {library.exit_status[0]})")

        self.seed = int(seed)
        self.run_dir = pathlib.Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.log = []
        self._log_file = open(self.run_dir / "ngspice.log", "w")
        self._library = library
        self._handle = library.handle
        library.active = self

        try:
            self.command("set num_threads=1")
            if not library.osdi_loaded:
                for command in osdi_commands:
                    self.command(command)
                library.osdi_loaded = True
            # ngspice keeps a loaded OSDI library for the life of the process
            for path in osdi:
                resolved = os.path.realpath(path)
                if resolved not in library.own_osdi:
                    self.command(f"osdi {resolved}")
                    library.own_osdi.add(resolved)
        except BaseException:
            self.close()
            raise

    # Session lifetime
    def close(self):
        if self._library.active is self:
            self._library.active = None
        if not self._log_file.closed:
            self._log_file.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False

    def _record(self, line):
        self.log.append(line)
        if not self._log_file.closed:
            self._log_file.write(line + "\n")
            self._log_file.flush()

    # Commands
    def command(self, text):
        if self._library.active is not self:
            raise NgspiceError("this ngspice session is closed")
        if self._library.exit_status is not None:
            raise NgspiceError("ngspice has exited in this process")
        if "\n" in text:
            raise NgspiceError(f"one command a call: {text!r}")
        # After quit the library cannot be used again, and teardown of the process may crash
        if text.split(None, 1)[:1] in (["quit"], ["exit"]):
            raise NgspiceError(f"{text!r} would end ngspice for the whole process, use close()")

        start = len(self.log)
        self._record(f"ngspice> {text}")
        status = self._handle.ngSpice_Command(text.encode())
        lines = self.log[start + 1:]

        if self._library.exit_status is not None:
            code, quit_exit = self._library.exit_status
            reason = "quit" if quit_exit else "an error"
            raise NgspiceError(f"ngspice called exit (status {code}, after {reason}) on {text!r}")
        errors = command_errors(lines)
        if errors:
            raise NgspiceError(f"{text!r}: " + " | ".join(errors[:8]))
        if status != 0:
            raise NgspiceError(f"ngspice returned {status} on {text!r}")
        return lines

    def source(self, deck_path, seed=None):
        path = pathlib.Path(deck_path).resolve()
        if not path.is_file():
            raise NgspiceError(f"deck {path} not found")
        if re.search(r"\s", str(path)):
            raise NgspiceError(f"deck path {path} contains white space, which ngspice cannot source")
        if seed is not None:
            self.seed = int(seed)
        self.command(f"setseed {self.seed}")
        lines = self.command(f"source {path}")
        if not any(line.startswith("Circuit:") for line in lines):
            raise NgspiceError(f"{path}: ngspice loaded no circuit")
        return lines

    def alter(self, **params):
        for name, value in params.items():
            if isinstance(value, (int, float, np.integer, np.floating)):
                value = f"{value:.12g}"
            self.command(f"alterparam {name}={value}")

        # Reset parses the deck again and so evaluates every agauss() anew. Seeding the
        # generator as for the first parse gives back the same mismatch draw.
        self.command(f"setseed {self.seed}")
        self.command("reset")

    def run(self, analysis):
        before = set(self.plots())
        self.command(analysis)
        plot = self.current_plot()
        if plot in before or plot == "const":
            raise NgspiceError(f"{analysis!r} made no new plot")
        return plot

    # Results
    def current_plot(self):
        name = self._handle.ngSpice_CurPlot()
        return name.decode() if name else ""

    def plots(self):
        names = []
        array = self._handle.ngSpice_AllPlots()
        for index in range(100000):
            if not array or not array[index]:
                break
            names.append(array[index].decode())
        return names

    def vector(self, name, plot=None):
        difference = re.fullmatch(r"\s*v\(\s*([^,()\s]+)\s*,\s*([^,()\s]+)\s*\)\s*", name, re.I)
        if difference:
            return self.vector(difference.group(1), plot) - self.vector(difference.group(2), plot)

        if self._library.active is not self:
            raise NgspiceError("this ngspice session is closed")
        full_name = f"{plot}.{name}" if plot else name
        start = len(self.log)
        info = self._handle.ngGet_Vec_Info(full_name.encode())
        if not info:
            printed = " | ".join(self.log[start:])
            raise NgspiceError(f"no such vector {full_name!r} in plot {plot or self.current_plot()!r} {printed}")

        vector = info.contents
        length = vector.v_length
        if vector.v_flags & VF_COMPLEX:
            if length and not vector.v_compdata:
                raise NgspiceError(f"vector {full_name!r} has no complex data")
            pairs = np.ctypeslib.as_array(vector.v_compdata, shape=(length, 2)) if length else np.zeros((0, 2))
            return pairs[:, 0] + 1j * pairs[:, 1]
        if length and not vector.v_realdata:
            raise NgspiceError(f"vector {full_name!r} has no real data")
        return np.ctypeslib.as_array(vector.v_realdata, shape=(length,)).copy() if length else np.zeros(0)

    def scale(self):
        for line in self.command("display"):
            match = re.match(r"\s*([^\s:]+)\s*:.*\[default scale\]", line)
            if match:
                values = self.vector(match.group(1))
                if np.iscomplexobj(values) and not np.any(values.imag):
                    values = values.real.copy()
                return values
        raise NgspiceError(f"plot {self.current_plot()!r} shows no default scale")
