import fcntl
import hashlib
import json
import os
import re
import resource
import shutil
import string
import subprocess
import sys
import tempfile
import time
import weakref
from contextlib import contextmanager
from functools import lru_cache
from importlib import resources
from pathlib import Path

from . import files, kit
from .errors import UvdropError

DECK_PACKAGE = "uvdrop.decks"
CACHE_ROOT = Path("build/cache")
RUN_ROOT = Path("build/run")
LOCK_NAME = ".lock"

# The options are those of signoff's own arc decks, read from its decks after a run, and abstol follows
# the supply. itl1 raises the limit on Newton iterations of an operating point from 100 to 500, which
# changes no converged value: at ff_700mv_0c FAx1 with A, B and CI high reached no operating point
# within 100, and gmin and source stepping failed after it.
OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 itl1=500 abstol={abstol:.3g}"
ABSTOL_PER_VOLT = 1e-9 / 0.6


# Leakage currents are tens of pA, below the arc decks' abstol, so each leakage op tightens it to
# 10 pA. At 1 pA and tighter FAx1's operating point with only CI high fails gmin and source stepping.
LEAKAGE_ABSTOL = 1e-11


def number(value, unit=""):
    return f"{value:.6g}{unit}"


def abstol(vdd):
    return ABSTOL_PER_VOLT * vdd


def options(vdd, klu=True):
    text = OPTIONS.format(abstol=abstol(vdd))
    return text if klu else text.replace(" klu ", " ")

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)
CAUSE_LINE = re.compile(r"^\s*(error|fatal)\b|unable to|could not|cannot|too small|singular", re.IGNORECASE)


@lru_cache(maxsize=None)
def deck_folder():
    """The deck templates installed with the package, which setuptools maps from decks/."""
    try:
        return Path(str(resources.files(DECK_PACKAGE)))
    except ModuleNotFoundError:
        raise UvdropError(f"the deck templates ({DECK_PACKAGE}) are not installed with uvdrop; run 'make venv'") from None


@lru_cache(maxsize=None)
def _template(path, mtime_ns, size):
    text = Path(path).read_text()
    return text, frozenset(name for _, name, _, _ in string.Formatter().parse(text) if name)


def render(template, **fields):
    """Fill a deck template's {name} fields, every one of which must be given."""
    path = deck_folder() / template
    try:
        status = os.stat(path)
    except FileNotFoundError:
        raise UvdropError(f"missing deck template {path}") from None
    text, names = _template(str(path), status.st_mtime_ns, status.st_size)
    missing = sorted(names - fields.keys())
    if missing:
        raise UvdropError(f"deck template {template} needs {', '.join(missing)}")
    return text.format(**fields)


@lru_cache(maxsize=None)
def source_digest():
    """Digest of every module of the package and every deck template, part of every cache key.

    Each file enters with its path and length, so that a moved or renamed file changes the digest too.
    The templates are read where they are installed, which is inside the package only for a
    non-editable install, so they are named apart from the modules. The OpenSTA scripts, installed
    there too, render no deck and are left out, so that both installs give one digest.
    """
    package = Path(__file__).resolve().parent
    templates = deck_folder().resolve()
    scripts = package / "sta"
    modules = sorted(
        path
        for path in package.rglob("*.py")
        if "__pycache__" not in path.parts and not path.is_relative_to(templates) and not path.is_relative_to(scripts)
    )
    decks = sorted(path for path in templates.iterdir() if path.suffix in (".sp", ".py"))
    if not modules or not any(path.suffix == ".sp" for path in decks):
        raise UvdropError(f"cannot digest the sources: no module under {package} or no deck template in {templates}")
    digest = hashlib.sha256()
    sources = [(f"uvdrop/{path.relative_to(package).as_posix()}", path) for path in modules]
    sources += [(f"decks/{path.name}", path) for path in decks]
    for name, path in sources:
        data = path.read_bytes()
        digest.update(f"{name}\0{len(data)}\0".encode())
        digest.update(data)
    return digest.hexdigest()


class Cache:
    """Parsed results keyed by the SHA-256 of a rendered deck and its inputs."""

    def __init__(self, root=CACHE_ROOT, log=None):
        self.root = Path(root)
        self.log = log or (lambda message: print(message, file=sys.stderr))
        self.hits = 0
        self.misses = 0

    def code_digest(self):
        return source_digest()

    def key(self, deck_text, inputs):
        digest = hashlib.sha256()
        digest.update(deck_text.encode())
        for path in inputs:
            digest.update(files.file_digest(path).encode())
        digest.update(kit.ngspice_version().encode())
        digest.update(self.code_digest().encode())
        return digest.hexdigest()

    def _path(self, key):
        return self.root / key[:2] / f"{key}.json"

    def get(self, key, valid=None):
        """The cached value, or None. An entry that does not parse or fails valid() is deleted."""
        path = self._path(key)
        if not path.exists():
            self.misses += 1
            return None
        try:
            value = json.loads(path.read_text())
            usable = valid(value) if valid else value is not None
        except (OSError, json.JSONDecodeError):
            usable = False
        if not usable:
            self.log(f"cache entry {path} does not parse as a result; deleted and simulated again")
            path.unlink(missing_ok=True)
            self.misses += 1
            return None
        self.hits += 1
        return value

    def put(self, key, value):
        files.write_json(self._path(key), value)


class Run:
    """One worker's run folder, new for every Run, with a subfolder for each ngspice process.

    The folder holds an exclusive lock on its .lock file for the life of the Run, which tells
    clean_runs() that it is in use. A failed run keeps its folder for the diagnosis.
    """

    def __init__(self, name, root=RUN_ROOT):
        root = Path(root)
        root.mkdir(parents=True, exist_ok=True)
        with _root_lock(root, fcntl.LOCK_SH):
            self.folder = Path(tempfile.mkdtemp(prefix=f"{name}-", dir=root))
            descriptor = os.open(self.folder / LOCK_NAME, os.O_RDWR | os.O_CREAT, 0o644)
            fcntl.flock(descriptor, fcntl.LOCK_EX)
        self._release = weakref.finalize(self, os.close, descriptor)
        self.current = self.folder
        self.ngspice_seconds = 0.0
        self.processes = 0

    def simulate(self, deck_text, name="deck"):
        self.current = self.folder / f"{self.processes + 1}-{name}"
        self.current.mkdir()
        deck = self.current / f"{name}.sp"
        deck.write_text(deck_text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            result = subprocess.run(
                ["ngspice", "-b", deck.name],
                cwd=self.current,
                capture_output=True,
                text=True,
                env={**os.environ, "OMP_NUM_THREADS": "1"},
            )
        except FileNotFoundError:
            raise UvdropError("ngspice is not on PATH") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.ngspice_seconds += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.processes += 1
        output = result.stdout + result.stderr
        (self.current / f"{name}.out").write_text(output)
        errors = [line.strip() for line in output.splitlines() if ERROR_LINE.match(line)]
        return result.returncode, errors, output

    def path(self, name):
        """A file in the folder of the latest ngspice process."""
        return self.current / name

    def clean(self):
        shutil.rmtree(self.folder, ignore_errors=True)
        self._release()


@contextmanager
def _root_lock(root, mode):
    # a Run holds this shared while it makes and locks its folder, so that clean_runs never sees one half made
    descriptor = os.open(Path(root) / LOCK_NAME, os.O_RDWR | os.O_CREAT, 0o644)
    try:
        fcntl.flock(descriptor, mode)
        yield
    finally:
        os.close(descriptor)


def clean_runs(root=RUN_ROOT):
    """Delete the run folders under root that no live Run holds, and name those removed and kept."""
    root = Path(root)
    removed, kept = [], []
    if not root.is_dir():
        return removed, kept
    with _root_lock(root, fcntl.LOCK_EX):
        for folder in sorted(path for path in root.iterdir() if path.is_dir()):
            try:
                descriptor = os.open(folder / LOCK_NAME, os.O_RDWR)
            except FileNotFoundError:
                shutil.rmtree(folder, ignore_errors=True)
                removed.append(folder)
                continue
            try:
                fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                kept.append(folder)
            else:
                shutil.rmtree(folder, ignore_errors=True)
                removed.append(folder)
            finally:
                os.close(descriptor)
    return removed, kept


def causes(output, count=4):
    """The lines of an ngspice log that say why a run failed."""
    return [line.strip() for line in output.splitlines() if CAUSE_LINE.search(line)][:count]


def process_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime


def wall_clock():
    return time.perf_counter()
