"""ngspice session"""

import ctypes
import ctypes.util
import os
import sys


class SpiceError(RuntimeError):
    pass


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)


def kit_osdi():
    """Return the kit's compiled device models that the MOS and resistors need."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    paths = [os.path.join(folder, name) for name in names]
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise SpiceError(f"kit model missing: {missing[0]}")
    return paths


class Session:
    """One shared-library ngspice instance, so a mismatch draw holds across runs."""

    def __init__(self, log=None):
        name = ctypes.util.find_library("ngspice") or "libngspice.so"
        try:
            self.lib = ctypes.CDLL(name)
        except OSError as error:
            raise SpiceError(f"cannot load libngspice: {error}") from error
        self.log = log
        self.lines = []
        self.exited = False
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat),
                           _EXIT(self._on_exit))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                              None, None, None, None)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.command("set num_threads=1")
        self.command("set ng_nomodcheck")

        # records as record.read expects them
        self.command("set wr_singlescale")
        self.command("set wr_vecnames")
        for path in kit_osdi():
            self.command(f"osdi {path}")

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        """Run one front-end command and fail on any error it reports."""
        start = len(self.lines)
        status = self.lib.ngSpice_Command(text.encode())
        errors = [line for line in self.lines[start:]
                  if line.lower().startswith("error") or "fatal" in line.lower()
                  or "simulation(s) aborted" in line.lower()
                  or "timestep too small" in line.lower()]
        if status != 0 or errors or self.exited:
            detail = errors[0] if errors else f"status {status}"
            raise SpiceError(f"ngspice failed on '{text}': {detail}")
        return self.lines[start:]

    def load(self, path):
        self.command(f"source {path}")


def log_stream(path):
    """Open a log beside the runs, line buffered."""
    return open(path, "w", buffering=1)


def echo(message):
    """Report progress on stderr, which sign-off does not read as figures."""
    print(message, file=sys.stderr, flush=True)
