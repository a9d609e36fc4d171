"""Measurements that several benches take alike, simulated once and read by the others.

The tuning sweep and the oscillator's noise are inputs of the model, loop and logic benches as well as
figures of their own benches, and each takes 10 to 20 CPU-minutes a corner. A stored result is found
by a key made of everything that decides it: the measurement's name and arguments, the header (process,
supply, temperature and mismatch seed), the netlist text, the size and time of every file that either
includes, ngspice's version, and the text of the measuring code (krivo/ and benches/). A change to any of
them gives a new key, so a result is never read for another circuit, corner or seed.

Benches that ask for the same key at once take turns under a file lock: the first simulates, the
others wait and read. A result that cannot be read back fails, rather than being simulated again.
"""
import fcntl
import hashlib
import os
import pickle
import re
import subprocess
from pathlib import Path

from krivo import spice

ROOT = Path(__file__).resolve().parent.parent
CODE_FOLDERS = ("krivo", "benches")
_INCLUDED = re.compile(r"^\s*\.(?:lib|include|inc)\s+\"?([^\"\s]+)\"?", re.I | re.M)
_version = None


def folder():
    """KRIVO_STORE, so that a fault run's copy of the project reads the same results, or build/store."""
    return Path(os.environ.get("KRIVO_STORE") or ROOT / "build" / "store")


def ngspice_version():
    global _version
    if _version is None:
        try:
            result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise spice.SimulationError(f"store: ngspice -v did not run ({error})") from None
        _version = result.stdout + result.stderr
    return _version


def included_files(text, root=ROOT):
    """Each file that a .lib or .include line names: the project's own by their text, the kit's by path,
    size and modification time."""
    lines = []
    for name in sorted(set(_INCLUDED.findall(text))):
        path = Path(name).resolve()
        if not path.is_file():
            raise spice.SimulationError(f"store: the included file {name} is not there")
        if path.is_relative_to(root):
            lines.append(f"{path.relative_to(root)}\n{path.read_text()}")
        else:
            status = path.stat()
            lines.append(f"{path} {status.st_size} {status.st_mtime_ns}")
    return "\n".join(lines)


def code_text(root=ROOT):
    parts = []
    for name in CODE_FOLDERS:
        for path in sorted((root / name).glob("*.py")):
            parts.append(f"{path.relative_to(root)}\n{path.read_text()}")
    return "\n".join(parts)


def key(name, arguments, texts, root=ROOT):
    """Hex digest of everything that decides a measurement, wherever the project lies (a fault run
    works in a copy of it)."""
    digest = hashlib.sha256()
    placed = [text.replace(str(root), "$ROOT") for text in texts]
    for part in (name, repr(arguments), ngspice_version(), code_text(root), *placed,
                 *(included_files(text, root) for text in texts)):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def shared(name, arguments, texts, compute, where=None):
    """compute() once for this key; later and simultaneous callers read its stored result.

    texts are the deck texts that the measurement simulates (header and netlist). An exception in
    compute stores nothing and reaches the caller; a waiting caller then simulates it itself.
    """
    place = Path(where or folder())
    place.mkdir(parents=True, exist_ok=True)
    digest = key(name, arguments, texts)
    path = place / f"{name}-{digest[:24]}.pickle"
    with open(place / f"{name}-{digest[:24]}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            try:
                with open(path, "rb") as handle:
                    stored = pickle.load(handle)
            except (OSError, EOFError, pickle.UnpicklingError, AttributeError, ValueError) as error:
                raise spice.SimulationError(f"store: {path} cannot be read back ({error})") from None
            if not isinstance(stored, dict) or stored.get("key") != digest or "result" not in stored:
                raise spice.SimulationError(f"store: {path} does not hold the result of its key")
            return stored["result"]
        result = compute()
        partial = path.with_suffix(".partial")
        with open(partial, "wb") as handle:
            pickle.dump({"key": digest, "name": name, "result": result}, handle)
        os.replace(partial, path)
        return result
