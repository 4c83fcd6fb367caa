"""ngspice engine"""

import ctypes
import ctypes.util
import os
import re
import shutil
import time
from pathlib import Path

from ivshift.kit import KIT, Kit

LIBRARY_NAMES = ("libngspice.so.0", "libngspice.so")
ERROR_PATTERNS = (
    re.compile(r"\berror\b", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"no convergence", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"could not find", re.I),
    re.compile(r"unknown (model|subckt|device)", re.I),
)
MEASURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)")
FAILED_MEASURE = re.compile(r"^\.meas\w*\s+\w+\s+(\w+)\s.*failed!", re.I)


class SpiceError(RuntimeError):
    """A simulation failed; the message names the corner, cell, arc and point."""


class EngineError(RuntimeError):
    """The engine could not be set up."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)

_engine = None


class Engine:
    """One libngspice instance in this process, working in its own run folder."""

    def __init__(self, run_dir, pdk=KIT, kit=None):
        global _engine
        if _engine is not None:
            raise EngineError("libngspice is already loaded in this process")
        self.kit = kit or Kit()
        self.run_dir = Path(run_dir).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(self.kit.spiceinit, self.run_dir / ".spiceinit")

        # set the kit variables before the library reads .spiceinit
        os.environ["PDK"] = pdk
        os.environ["PDK_ROOT"] = str(self.kit.root.parent)
        os.environ["OMP_NUM_THREADS"] = "1"
        os.chdir(self.run_dir)

        self.lines = []
        # CPU seconds inside ngspice by command verb (tran, op, alter, source, ...), with the
        # callbacks that take its output
        self.seconds = {}
        self._callbacks = (
            _SendChar(self._on_char),
            _SendStat(lambda text, ident, user: 0),
            _ControlledExit(self._on_exit),
        )
        self.lib = self._load()
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Init(*self._callbacks, None, None, None, None)
        startup = list(self.lines)
        osdi_failures = [l for l in startup if "osdi" in l.lower() and ("error" in l.lower() or "not" in l.lower())]
        if pdk != KIT or osdi_failures:
            raise EngineError(
                f"ngspice could not load the {KIT} OSDI models with PDK={pdk}: "
                f"{'; '.join(osdi_failures) or 'wrong kit'}. Set PDK={KIT}."
            )
        self.command("set num_threads=1")
        self.runs = 0
        # time points that the transients accepted, a measure of their cost that does not depend on the machine
        self.points = 0
        self.loads = 0
        self.circuit = None
        self.text = None
        self.forget()
        self.reference = {}
        self.context = ""
        _engine = self

    @staticmethod
    def _load():
        for name in LIBRARY_NAMES:
            try:
                return ctypes.CDLL(name)
            except OSError:
                continue
        found = ctypes.util.find_library("ngspice")
        if found:
            return ctypes.CDLL(found)
        raise EngineError("libngspice not found")

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.lines.append(f"stderr ngspice exited with status {status}")
        return 0

    # plain commands

    def command(self, text):
        self.lines.clear()
        start = time.process_time()
        status = self.lib.ngSpice_Command(text.encode())
        verb = text.split(None, 1)[0]
        self.seconds[verb] = self.seconds.get(verb, 0.0) + time.process_time() - start
        errors = [l for l in self.lines if l.startswith("stderr") and any(p.search(l) for p in ERROR_PATTERNS)]
        if status != 0 or errors:
            raise SpiceError(f"{self.context}: ngspice command '{text}' failed: {' | '.join(errors) or status}")
        return list(self.lines)

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"{self.context}: vector {name} missing")
        vector = info.contents
        return [vector.v_realdata[i] for i in range(vector.v_length)]

    def rss_kb(self):
        for line in Path("/proc/self/status").read_text().splitlines():
            if line.startswith("VmRSS:"):
                return int(line.split()[1])
        raise EngineError("VmRSS not found")

    # circuit and operating point

    def load(self, key, text):
        """Make a circuit current, loading it only when the key differs from the current one.

        ngspice can hold several circuits, but alterparam works only on the last one loaded,
        so an earlier circuit is removed and loaded again when it is needed.
        """
        if self.circuit == key and self.text == text:
            return False
        if self.circuit is not None:
            self.command("destroy all")
            self.command("remcirc")
        path = self.run_dir / f"{re.sub(r'[^A-Za-z0-9_.-]', '_', key)}.sp"
        path.write_text(text)
        self.circuit = None
        self.command(f"source {path}")
        self.loads += 1
        self.circuit, self.text = key, text
        self.forget()
        return True

    def forget(self):
        """The circuit holds its netlist values again: nothing altered, no temperature set."""
        self.params = {}
        self.values = {}
        self.temperature = None
        self.offsets = {}
        self.due = True

    def set_point(self, params, temperature):
        """Apply parameters with alterparam and reset, then the temperature again, since reset clears it.

        This serves the decks that carry .param values (capacitance, leakage, stress, paths); the
        arc deck is set with set_arc.
        """
        changed = {k: v for k, v in params.items() if self.params.get(k) != v}
        if changed or self.temperature is None:
            for name, value in changed.items():
                self.command(f"alterparam {name.lower()}={value:.12g}")
            self.command("reset")
            params = {**self.params, **changed}
            self.forget()
            self.params = params
        self.command(f"option temp={temperature:.6g}")
        self.temperature = temperature

    def set_arc(self, values, temperature, offsets):
        """Alter a point's instance values; on a change of temperature or age, every gate offset.

        There is no reset, so the circuit keeps every value altered before: an instance value is
        altered when it differs from the one the circuit holds, and when the temperature or any
        offset differs, the temperature and every offset source in offsets, zeros included, are
        set again and read back before the next run (check_offsets).
        """
        offsets = dict(offsets)
        if temperature != self.temperature or offsets != self.offsets:
            self.command(f"option temp={temperature:.6g}")
            self.temperature = None
            for source in sorted(offsets):
                self.command(f"alter {source} dc={offsets[source]:.12g}")
            self.temperature, self.offsets, self.due = temperature, offsets, True
        for target, value in values.items():
            if self.values.get(target) != value:
                self.values.pop(target, None)
                if isinstance(value, tuple):
                    text = "[ " + " ".join(f"{v:.12g}" for v in value) + " ]"
                else:
                    text = f"{value:.12g}"
                self.command(f"alter {target} = {text}")
                self.values[target] = value

    def check_offsets(self, device):
        """When due, read the vth of one PMOS and every offset source from an operating point.

        Due after a load or a reset, a change of temperature or age, and at the start of each batch. An
        offset that reads other than it was set is an error, and so is a vth that differs from
        the first one read in the same state of the circuit.
        """
        if not self.due:
            return
        self.command("op")
        vth = self._print(f"@{device}[vth]")
        read = {source: self._print(f"@{source}[dc]") for source in sorted(self.offsets)}
        self.command("destroy all")
        for source, value in read.items():
            if abs(value - self.offsets[source]) > 1e-9:
                raise SpiceError(f"{self.context}: offset {source} reads {value} V, set {self.offsets[source]} V")
        key = (self.text, self.temperature, tuple(sorted(self.offsets.items())), tuple(sorted(self.values.items())),
               tuple(sorted(self.params.items())))
        expected = self.reference.setdefault(key, vth)
        if abs(vth - expected) > 1e-9 * max(1.0, abs(expected)):
            raise SpiceError(f"{self.context}: vth of {device} reads {vth}, expected {expected}")
        self.due = False

    def _print(self, expression):
        lines = self.command(f"print {expression}")
        for line in lines:
            body = line.split(" ", 1)[1] if line.startswith("stdout") else line
            match = re.match(r"^\s*\S+\s*=\s*([-+0-9.eE]+)", body)
            if match:
                return float(match.group(1))
        raise SpiceError(f"{self.context}: could not read {expression}")

    # analyses

    def tran(self, step, stop, measures):
        """Run a transient with a fixed largest step and return the named measures."""
        self.runs += 1
        try:
            lines = self.command(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}")
            info = self.lib.ngGet_Vec_Info(b"time")
            if not info:
                raise SpiceError(f"{self.context}: the transient left no time vector")
            self.points += info.contents.v_length
            return self._measures(lines, measures)
        finally:
            self.command("destroy all")

    def op(self, vectors):
        self.runs += 1
        try:
            self.command("op")
            values = {}
            for name in vectors:
                data = self.vector(name)
                if len(data) != 1:
                    raise SpiceError(f"{self.context}: vector {name} has {len(data)} values")
                values[name] = data[0]
            return values
        finally:
            self.command("destroy all")

    def _measures(self, lines, names):
        found, failed = {}, []
        for line in lines:
            stream, _, body = line.partition(" ")
            body = body.strip()
            if stream == "stderr":
                match = FAILED_MEASURE.match(body)
                if match:
                    failed.append(match.group(1))
                continue
            match = MEASURE_LINE.match(body)
            if match and match.group(1).lower() in names:
                found[match.group(1).lower()] = float(match.group(2))
        missing = [n for n in names if n not in found]
        if failed or missing:
            raise SpiceError(f"{self.context}: measure failed: {', '.join(sorted(set(failed + missing)))}")
        return found
