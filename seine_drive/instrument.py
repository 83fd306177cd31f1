"""A bench instrument for the production trim: one shared-library ngspice session holding
one sample of the buffer, with the trim pins as voltage sources."""

import ctypes
import ctypes.util
import math
import os
from pathlib import Path


class SpiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# words in ngspice's output that void a simulation
_FAILURES = ("error", "timestep too small", "aborted", "iteration limit reached")


class SpiceSession:
    """ngspice as a shared library. Only one session can live in a process."""

    def __init__(self, log=None):
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.library = ctypes.CDLL(name)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.output = []
        self.log = log
        self.exited = False

        # the callbacks must outlive the session, so they are kept on it
        self._callbacks = (_SEND_CHAR(self._on_text), _SEND_STAT(lambda *_: 0), _EXIT(self._on_exit))
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)

    def _on_text(self, text, *_):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.output.append(line)
        if self.log is not None:
            self.log.write(line + "\n")
        return 0

    def _on_exit(self, *_):
        self.exited = True
        return 0

    def command(self, text):
        start = len(self.output)
        status = self.library.ngSpice_Command(text.encode())
        new = self.output[start:]
        bad = [line for line in new if any(word in line.lower() for word in _FAILURES)]
        if status != 0 or self.exited or bad:
            raise SpiceError(f"'{text}' failed: {' | '.join(bad) or f'status {status}'}")
        return new

    def value(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1 or not info.contents.real:
            raise SpiceError(f"vector {name} is missing")
        value = info.contents.real[info.contents.length - 1]
        if not math.isfinite(value):
            raise SpiceError(f"vector {name} is {value}")
        return value


class BufferTester:
    """The trim procedure's instrument: sets the code on the pins and reads OUT/2 - INP."""

    pins = ("vtrim4", "vtrim3", "vtrim2", "vtrim1", "vtrim0")

    def __init__(self, session, supply):
        self.session = session
        self.supply = supply
        self.code = None

    def write_code(self, code):
        if not 0 <= code < 32:
            raise ValueError(f"trim code {code} is outside 0 to 31")
        for bit, pin in zip(range(4, -1, -1), self.pins):
            level = self.supply if code >> bit & 1 else 0.0
            self.session.command(f"alter {pin} dc = {level}")
        self.code = code

    def measure_offset_mv(self):
        self.session.command("op")
        return (self.session.value("v(out)") / 2 - self.session.value("v(inp)")) * 1000

    def set_temperature(self, celsius):
        """The same sample at another temperature; its mismatch stays drawn."""
        self.session.command(f"option temp={celsius:g}")


def osdi_commands(kit_root):
    folder = Path(kit_root, "ihp-sg13g2/libs.tech/ngspice/osdi")
    files = sorted(folder.glob("*.osdi"))
    if not files:
        raise SpiceError(f"no compiled kit models in {folder}")
    return [f"osdi '{path}'" for path in files]


def spiceinit(folder, source_path=None):
    """The .spiceinit of a batch run in folder: one thread, the kit's compiled models."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + osdi_commands(kit_root())
    if source_path is not None:
        lines.append(f"setcs sourcepath = ( $sourcepath '{source_path}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def kit_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")
