import ast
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

PACKAGE = __name__.partition(".")[0]
DATA_FOLDERS = ("decks", "sta")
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


def _module_file(root, name):
    """The source file of a module of the package by dotted name, or None."""
    parts = name.split(".")
    if parts[0] != PACKAGE:
        return None
    base = root.joinpath(*parts[1:])
    candidates = [base.with_suffix(".py"), base / "__init__.py"] if len(parts) > 1 else [root / "__init__.py"]
    return next((path for path in candidates if path.is_file()), None)


def _bound_names(tree):
    names = set()
    for node in tree.body:
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            names.add(node.name)
        elif isinstance(node, (ast.Import, ast.ImportFrom)):
            names.update((alias.asname or alias.name).split(".")[0] for alias in node.names)
        elif isinstance(node, (ast.Assign, ast.AnnAssign, ast.AugAssign)):
            targets = node.targets if isinstance(node, ast.Assign) else [node.target]
            names.update(child.id for target in targets for child in ast.walk(target) if isinstance(child, ast.Name))
    return names


def _imports(root, name, path):
    """The modules of the package that one module imports, anywhere in its source, by dotted name."""
    tree = ast.parse(path.read_bytes(), filename=str(path))
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names if alias.name.split(".")[0] == PACKAGE)
            continue
        if not isinstance(node, ast.ImportFrom):
            continue
        if node.level:
            parts = package.split(".")
            if node.level > len(parts):
                raise UvdropError(f"{path}: relative import of level {node.level} reaches above the package")
            source = ".".join(parts[: len(parts) - node.level + 1] + ([node.module] if node.module else []))
        elif node.module.split(".")[0] == PACKAGE:
            source = node.module
        else:
            continue
        found.add(source)

        # a name imported from a package is its submodule unless the package's __init__.py binds it
        source_file = _module_file(root, source)
        if source_file is None or source_file.name != "__init__.py":
            continue
        bound = _bound_names(ast.parse(source_file.read_bytes(), filename=str(source_file)))
        found.update(f"{source}.{alias.name}" for alias in node.names if alias.name != "*" and alias.name not in bound)
    return found


@lru_cache(maxsize=None)
def import_closure(module):
    """The sorted source files of a module of the package and of every module of the package that it
    imports, directly or through others.

    The imports are read from the code, those inside functions too, and a module brings the __init__.py of
    each package above it. The decks and sta folders hold data, inside the package only in a non-editable
    install, and are never followed.
    """
    root = Path(__file__).resolve().parent
    files_found = {}
    pending = [(module, None)]
    while pending:
        name, importer = pending.pop()
        parts = name.split(".")
        if name in files_found or (len(parts) > 1 and parts[1] in DATA_FOLDERS):
            continue
        path = _module_file(root, name)
        if path is None:
            where = f"imported by {importer}" if importer else "named as a measuring module"
            raise UvdropError(f"module {name}, {where}, is not in the package at {root}")
        files_found[name] = path
        pending += [(".".join(parts[:count]), name) for count in range(1, len(parts))]
        pending += [(imported, name) for imported in sorted(_imports(root, name, path))]
    return tuple(sorted(set(files_found.values())))


@lru_cache(maxsize=None)
def closure_digest(module):
    """Digest of the import closure of a module, each file taken with its path in the package and its length,
    so that a moved or renamed module changes it too."""
    root = Path(__file__).resolve().parent
    digest = hashlib.sha256()
    for path in import_closure(module):
        data = path.read_bytes()
        digest.update(f"{PACKAGE}/{path.relative_to(root).as_posix()}\0{len(data)}\0".encode())
        digest.update(data)
    return digest.hexdigest()


class Cache:
    """Parsed results keyed by the SHA-256 of a rendered deck, its inputs and the code of the module that
    measures them, named by its dotted name."""

    def __init__(self, root=CACHE_ROOT, *, measurer, log=None):
        self.root = Path(root)
        self.measurer = measurer
        self.log = log or (lambda message: print(message, file=sys.stderr))
        self.hits = 0
        self.misses = 0

        # a measurer whose import closure cannot be read fails here, before any deck runs
        self.code_digest()

    def code_digest(self):
        return closure_digest(self.measurer)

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
