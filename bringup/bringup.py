"""ermdutysynth bring-up binding."""

import ctypes
import glob
import operator
import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SOURCE = os.path.join(HERE, "ermdutysynth_bringup.cpp")
LIBRARY = os.path.join(ROOT, "build", "bringup", "libermdutysynth_bringup.so")
COMPILE_FLAGS = ("-std=c++17", "-O2", "-Wall", "-Wextra", "-Werror", "-fPIC", "-shared")

# register addresses
REG_CTRL = 0
REG_DIVIDE = 1
REG_DUTY = 2
REG_STATUS = 3
REG_BAND = 4
REG_PUMP = 5
REG_KVCO_LO = 6
REG_KVCO_HI = 7

# CTRL bits
CTRL_ENABLE = 0x01
CTRL_CALIBRATE = 0x02
CTRL_DCC_ENABLE = 0x04
CTRL_MANUAL = 0x08
CTRL_QUAD_ENABLE = 0x10

# STATUS bits
STATUS_LOCKED = 0x01
STATUS_LOCK_LOST = 0x02
STATUS_CAL_DONE = 0x04
STATUS_CAL_ERROR = 0x08
STATUS_BUSY = 0x10
STATUS_BAD_WRITE = 0x20
STATUS_QUAD_READY = 0x40
STATUS_STICKY = STATUS_LOCK_LOST | STATUS_BAD_WRITE

# fields
DIVIDE_MASK = 0x1F
DIVIDE_RESET = 24
N_MIN = 12
N_MAX = 24
DUTY_MIN = -15
DUTY_MAX = 15
BAND_MASK = 0x0F
PUMP_MASK = 0x0F
PUMP_MIN = 1
PUMP_MAX = 15
POLL_CYCLES = 32

# return codes
OK = 0
ERR_BAD_N = -1
ERR_BAD_DUTY = -2
ERR_CAL = -3
ERR_CAL_TIMEOUT = -4
ERR_LOCK_TIMEOUT = -5
ERR_BAD_ARGUMENT = -6
ERR_QUAD_TIMEOUT = -7
ERR_NOT_LOCKED = -8

INT_MIN = -2 ** 31
INT_MAX = 2 ** 31 - 1

READ_CALLBACK = ctypes.CFUNCTYPE(ctypes.c_uint8, ctypes.c_void_p, ctypes.c_uint8)
WRITE_CALLBACK = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint8, ctypes.c_uint8)
WAIT_CALLBACK = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)


class Bus(ctypes.Structure):
    _fields_ = [
        ("read", READ_CALLBACK),
        ("write", WRITE_CALLBACK),
        ("wait", WAIT_CALLBACK),
        ("ctx", ctypes.c_void_p),
    ]


class BringupError(Exception):
    """A negative return code of the bring-up library."""

    def __init__(self, code, text):
        super().__init__(code, text)
        self.code = code
        self.text = text

    def __str__(self):
        return f"{self.text} (code {self.code})"


class BuildError(RuntimeError):
    """The bring-up library could not be compiled."""


def compile_command(output=LIBRARY, source=SOURCE, compiler="g++"):
    return [compiler, *COMPILE_FLAGS, "-o", os.fspath(output), os.fspath(source)]


def sources_of(source=SOURCE):
    source = os.fspath(source)
    return [source] + sorted(glob.glob(os.path.join(os.path.dirname(source), "*.h")))


def build_library(output=LIBRARY, source=SOURCE, compiler="g++"):
    """Compile the library unless it is newer than the source and every header beside it."""
    output = os.fspath(output)
    inputs = sources_of(source)
    missing = [path for path in inputs if not os.path.exists(path)]
    if missing:
        raise BuildError(f"bring-up source missing: {', '.join(missing)}")

    # skip an up-to-date library
    newest = max(os.stat(path).st_mtime_ns for path in inputs)
    if os.path.exists(output) and os.stat(output).st_mtime_ns >= newest:
        return output

    print(f"bringup: building {output}", file=sys.stderr, flush=True)
    folder = os.path.dirname(os.path.abspath(output))
    os.makedirs(folder, exist_ok=True)

    # Compile to a temporary name and rename it into place, because several
    # testbenches can build at once and none may load a half-written file.
    handle, partial = tempfile.mkstemp(prefix=".libermdutysynth_bringup.", suffix=".so",
                                       dir=folder)
    os.close(handle)
    try:
        try:
            result = subprocess.run(compile_command(partial, source, compiler),
                                    capture_output=True, text=True, check=False)
        except FileNotFoundError as error:
            raise BuildError(f"compiler {compiler} not found") from error
        if result.returncode != 0:
            raise BuildError(f"{compiler} failed with exit code {result.returncode}:\n"
                             f"{result.stderr.strip()}")
        os.replace(partial, output)
    finally:
        if os.path.exists(partial):
            os.remove(partial)
    return output


def clamp_int(value):
    """Clamp a Python integer into the C int range so that the library judges its range."""
    return min(max(operator.index(value), INT_MIN), INT_MAX)


class Bringup:
    """Bring-up calls over three Python callables: read(addr), write(addr, data), wait(cycles)."""

    def __init__(self, library_path, read, write, wait):
        # Load with CDLL rather than PyDLL, because the GIL must be released
        # while the library blocks in a bridged thread.
        self._library = ctypes.CDLL(os.fspath(library_path))
        self._declare()

        self._user_read = read
        self._user_write = write
        self._user_wait = wait
        self._failure = None

        # keep the callback objects alive with the bus
        self._callbacks = (READ_CALLBACK(self._read), WRITE_CALLBACK(self._write),
                           WAIT_CALLBACK(self._wait))
        self._bus = Bus(*self._callbacks, None)

    def _declare(self):
        bus = ctypes.POINTER(Bus)
        prototypes = {
            "esy_select_n": [bus, ctypes.c_int],
            "esy_start": [bus, ctypes.c_int, ctypes.c_int],
            "esy_wait_lock": [bus, ctypes.c_int],
            "esy_enable_correction": [bus],
            "esy_set_duty": [bus, ctypes.c_int],
            "esy_relock": [bus, ctypes.c_int, ctypes.c_int],
            "esy_enable_quadrature": [bus, ctypes.c_int],
            "esy_disable_quadrature": [bus],
        }
        for name, arguments in prototypes.items():
            function = getattr(self._library, name)
            function.argtypes = arguments
            function.restype = ctypes.c_int
        self._library.esy_error_text.argtypes = [ctypes.c_int]
        self._library.esy_error_text.restype = ctypes.c_char_p

    # bus trampolines

    # An exception cannot pass back through C, so the first one is kept and
    # every later access is dropped. The library then runs out its polls
    # without touching the bus, and _call raises the exception.
    def _read(self, _context, address):
        if self._failure is not None:
            return 0
        try:
            value = operator.index(self._user_read(address))
            if not 0 <= value <= 0xFF:
                raise ValueError(f"read of register {address} returned {value}, not a byte")
            return value
        except BaseException as error:
            self._failure = error
            return 0

    def _write(self, _context, address, data):
        if self._failure is not None:
            return
        try:
            self._user_write(address, data)
        except BaseException as error:
            self._failure = error

    def _wait(self, _context, cycles):
        if self._failure is not None:
            return
        try:
            self._user_wait(cycles)
        except BaseException as error:
            self._failure = error

    def _call(self, name, *arguments):
        self._failure = None
        function = getattr(self._library, name)
        code = function(ctypes.byref(self._bus), *(clamp_int(value) for value in arguments))

        failure, self._failure = self._failure, None
        if failure is not None:
            raise failure
        if code < 0:
            raise BringupError(code, self.error_text(code))

    # bring-up calls

    def error_text(self, code):
        return self._library.esy_error_text(clamp_int(code)).decode()

    def select_n(self, n):
        self._call("esy_select_n", n)

    def start(self, n, max_polls):
        self._call("esy_start", n, max_polls)

    def wait_lock(self, max_polls):
        self._call("esy_wait_lock", max_polls)

    def enable_correction(self):
        self._call("esy_enable_correction")

    def set_duty(self, code):
        self._call("esy_set_duty", code)

    def relock(self, n, max_polls):
        self._call("esy_relock", n, max_polls)

    def enable_quadrature(self, max_polls):
        self._call("esy_enable_quadrature", max_polls)

    def disable_quadrature(self):
        self._call("esy_disable_quadrature")
