"""In-process ngspice session on the shared library, for benches that loop over many short runs."""

import ctypes
import os
import threading

import numpy as np

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")
KIT = "ihp-sg13g2"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# ngspice marks a failed command only in its text output, so these are matched
# on every line that a command prints (case-insensitive)
ERROR_MARKS = (
    "error:",
    "error on line",
    "syntax error",
    "due to error",
    "cannot recover",
    "no such command",
    "is not a valid",
    "simulation(s) aborted",
    "timestep too small",
    "can not be reused",
)

# ngspice ends the process on these, which would take every later test with it
FORBIDDEN = ("quit", "exit", "bg_run", "bg_halt", "bg_resume")


class NgSpiceError(RuntimeError):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
ControlledExit = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)


def is_error_line(text):
    lowered = text.lower()
    return text.startswith("Error") or any(mark in lowered for mark in ERROR_MARKS)


def number(value):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"non-finite value {value}")
    return repr(value)


class NgSpice:
    """One ngspice instance per process.

    libngspice keeps global state and can be initialised only once, so every
    NgSpice() returns the same object.
    """

    _instance = None
    _lock = threading.Lock()

    def __new__(cls, library=LIBRARY):
        with cls._lock:
            if cls._instance is None:
                instance = super().__new__(cls)
                instance._start(library)
                cls._instance = instance
            return cls._instance

    def _start(self, library):
        if not os.path.isfile(library):
            raise NgSpiceError(f"ngspice library not found: {library}")
        self.lines = []
        self.exit_status = None
        self.detached = False
        self.osdi_loaded = []

        lib = ctypes.CDLL(library)
        lib.ngSpice_Init.argtypes = [
            SendChar, SendStat, ControlledExit,
            ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p,
        ]
        lib.ngSpice_Init.restype = ctypes.c_int
        lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        lib.ngSpice_Command.restype = ctypes.c_int
        lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        lib.ngSpice_Circ.restype = ctypes.c_int
        lib.ngSpice_CurPlot.argtypes = []
        lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lib = lib

        # callbacks must outlive the library, so they stay on the object
        self._callbacks = (
            SendChar(self._on_output),
            SendStat(self._on_status),
            ControlledExit(self._on_exit),
        )
        status = lib.ngSpice_Init(*self._callbacks, None, None, None, None)
        if status != 0:
            raise NgSpiceError(f"ngSpice_Init returned {status}")
        self.cmd("set num_threads=1")

    # callbacks
    def _on_output(self, text, ident, user):
        line = text.decode("utf-8", errors="replace").rstrip("\r\n")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        # transient progress arrives every second or so on long runs
        if line.lstrip().startswith("Reference value"):
            return 0
        self.lines.append(line)
        return 0

    def _on_status(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_requested, ident, user):
        self.exit_status = status
        if unload or quit_requested:
            self.detached = True
        return 0

    # commands
    def cmd(self, text):
        """Run one ngspice command and return the lines that it printed."""
        text = text.strip()
        if not text or "\n" in text:
            raise ValueError(f"one command per call, got {text!r}")
        if text.split()[0].lower() in FORBIDDEN:
            raise ValueError(f"{text.split()[0]!r} is not allowed in a shared session")
        if self.detached:
            raise NgSpiceError("ngspice has detached and needs a new process")

        first = len(self.lines)
        self.exit_status = None
        status = self.lib.ngSpice_Command(text.encode())
        printed = self.lines[first:]

        errors = [line for line in printed if is_error_line(line)]
        if status != 0 or self.exit_status is not None or errors:
            detail = "\n".join(errors or printed[-5:])
            raise NgSpiceError(f"{text!r} failed (status {status}):\n{detail}")
        return printed

    def log(self):
        return "\n".join(self.lines)

    def clear_log(self):
        self.lines.clear()

    # circuits
    def source(self, path):
        path = os.path.abspath(path)
        if not os.path.isfile(path):
            raise FileNotFoundError(path)
        # ngspice splits the argument on blanks and does not honour quotes
        if any(character.isspace() for character in path):
            raise ValueError(f"deck path contains blanks: {path!r}")
        return self.cmd(f"source {path}")

    def circuit(self, lines):
        """Load a deck from a list of lines (the first is the title)."""
        lines = [str(line) for line in lines]
        if not lines:
            raise ValueError("empty deck")
        if lines[-1].strip().lower() != ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)

        first = len(self.lines)
        self.exit_status = None
        status = self.lib.ngSpice_Circ(array)
        errors = [line for line in self.lines[first:] if is_error_line(line)]
        if status != 0 or self.exit_status is not None or errors:
            raise NgSpiceError(f"deck {lines[0]!r} failed:\n" + "\n".join(errors))

    def reset(self):
        """Drop every plot and every loaded circuit."""
        self.cmd("destroy all")
        for _ in range(256):
            first = len(self.lines)
            self.lib.ngSpice_Command(b"remcirc")
            if any("no circuit loaded" in line for line in self.lines[first:]):
                return
        raise NgSpiceError("circuits still loaded after 256 remcirc commands")

    def load_kit_models(self, pdk_root=None):
        """Load the kit's OSDI devices and put its model folder on the source path.

        After this, a deck reaches the MOS models with `.lib cornerMOSlv.lib mos_tt`.
        """
        pdk_root = pdk_root or os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise NgSpiceError("PDK_ROOT is not set")
        ngspice_folder = os.path.join(pdk_root, KIT, "libs.tech", "ngspice")
        if not os.path.isdir(ngspice_folder):
            raise NgSpiceError(f"no {KIT} ngspice folder under {pdk_root}")

        for name in KIT_OSDI:
            path = os.path.join(ngspice_folder, "osdi", name)
            if path in self.osdi_loaded:
                continue
            if not os.path.isfile(path):
                raise NgSpiceError(f"missing OSDI model {path}")
            self.cmd(f"osdi {path}")
            self.osdi_loaded.append(path)

        models = os.path.join(ngspice_folder, "models")
        sourcepath = self.cmd("echo $sourcepath")
        if not any(models in line.split() for line in sourcepath):
            self.cmd(f"setcs sourcepath = ( $sourcepath {models} )")

    # analyses
    def alter(self, device, parameter, value):
        return self.cmd(f"alter {device} {parameter}={number(value)}")

    def run_tran(self, step, stop, start=0.0, max_step=None, keep_plots=False):
        """Run a transient in the foreground.

        Older plots are destroyed first unless keep_plots is set, so a loop of
        short runs does not pile up memory.
        """
        if not 0 < float(step) < float(stop) or not 0 <= float(start) < float(stop):
            raise ValueError(f"bad transient times step={step} stop={stop} start={start}")
        if not keep_plots:
            self.cmd("destroy all")
        text = f"tran {number(step)} {number(stop)} {number(start)}"
        if max_step is not None:
            text += f" {number(max_step)}"
        printed = self.cmd(text)
        self._check_plot("tran")
        return printed

    def run_op(self, keep_plots=False):
        if not keep_plots:
            self.cmd("destroy all")
        printed = self.cmd("op")
        self._check_plot("op")
        return printed

    def _check_plot(self, kind):
        plot = self.current_plot()
        if not plot.startswith(kind):
            raise NgSpiceError(f"{kind} made no plot (current plot is {plot!r})")

    # results
    def current_plot(self):
        name = self.lib.ngSpice_CurPlot()
        return name.decode() if name else ""

    def vector_names(self, plot=None):
        plot = plot or self.current_plot()
        names = self.lib.ngSpice_AllVecs(plot.encode())
        result = []
        if names:
            for index in range(100000):
                if names[index] is None:
                    break
                result.append(names[index].decode())
        return result

    def vector(self, name):
        """Copy of a real vector of the current plot (`out`, `v(out)`, `i(vdd)` or `tran1.out`)."""
        first = len(self.lines)
        info = self.lib.ngGet_Vec_Info(name.encode())
        # drop the warning that ngspice prints for an absent vector
        del self.lines[first:]
        if not info:
            raise NgSpiceError(f"no vector {name!r} in plot {self.current_plot()!r}")
        contents = info.contents
        if contents.v_length <= 0:
            raise NgSpiceError(f"vector {name!r} is empty")
        if not contents.v_realdata:
            raise NgSpiceError(f"vector {name!r} is complex, take its magnitude with let first")
        values = np.ctypeslib.as_array(contents.v_realdata, shape=(contents.v_length,)).copy()
        return values

    def value(self, name):
        """The single value of an op vector."""
        values = self.vector(name)
        if values.size != 1:
            raise NgSpiceError(f"vector {name!r} has {values.size} points, expected one")
        return float(values[0])
