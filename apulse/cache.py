import contextlib
import fcntl
import functools
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(.*)$", re.I)
MANIFEST = "manifest"


class CacheError(RuntimeError):
    pass


def folder(root):
    """The store of finished runs, or None where APULSE_CACHE is off; APULSE_CACHE may also name another folder."""
    setting = os.environ.get("APULSE_CACHE", "")
    if setting.lower() in ("off", "0", "no"):
        return None
    return Path(setting) if setting else Path(root) / "build" / "cache"


@functools.lru_cache(maxsize=1)
def simulator():
    """ngspice's own version lines, so that another build of the simulator misses every entry."""
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0 or "ngspice" not in done.stdout:
        raise CacheError(f"ngspice -v gave no version: {done.stderr.strip() or done.stdout.strip()}")
    return done.stdout


def included(words, here, run):
    """The file an include or library line names, looked up beside the file that holds it, then in the run folder."""
    name = words[0].strip("\"'")
    for base in (here, run):
        path = (base / name) if not os.path.isabs(name) else Path(name)
        if path.is_file():
            return path.resolve()
    return None


def text_digest(path, run, known, open_files=()):
    """Digest of a file as ngspice reads it: full-line comments and blank lines dropped, and each include or
    library line holding the digest of the file it names in place of its path."""
    path = Path(path).resolve()
    stat = path.stat()
    memo = (str(path), stat.st_mtime_ns, stat.st_size)
    if memo in known:
        return known[memo]
    lines = []
    for line in path.read_text(errors="replace").split("\n"):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = INCLUDE.match(line)
        words = match[2].split() if match else []
        # a .lib line of one word opens a section, and one of two names a file and its section
        if match and (match[1].lower() != "lib" or len(words) >= 2):
            target = included(words, path.parent, run)
            if target is None:
                stripped = f".{match[1].lower()} missing {' '.join(words)}"
            elif target in open_files or target == path:
                stripped = f".{match[1].lower()} itself {' '.join(words[1:])}"
            else:
                digest = text_digest(target, run, known, (*open_files, path))
                stripped = f".{match[1].lower()} {digest} {' '.join(words[1:])}"
        lines.append(stripped)
    value = hashlib.sha256("\n".join(lines).encode()).hexdigest()
    known[memo] = value
    return value


_known = {}


def key(composed, environment):
    """Content key of one run: the simulator, its start-up file and the deck with every file it includes."""
    composed = Path(composed).resolve()
    init = Path(environment.get("SPICE_USERINIT_DIR", composed.parent)) / ".spiceinit"
    parts = [simulator(), init.read_text() if init.is_file() else "no start-up file",
             text_digest(composed, composed.parent, _known)]
    return hashlib.sha256("\0".join(parts).encode()).hexdigest()


def file_digest(path):
    with open(path, "rb") as stream:
        return hashlib.file_digest(stream, "sha256").hexdigest()


def snapshot(run):
    return {path.name: (path.stat().st_mtime_ns, path.stat().st_size) for path in Path(run).iterdir() if path.is_file()}


class Slot:
    """One key's entry, held under its lock: a finished run to restore, or a new one to store."""

    def __init__(self, store, name, run):
        self.entry = store / name
        self.run = Path(run)
        self.before = {}

    def restore(self, log_name):
        """Copies a stored run's files into the run folder. False where none is stored; an entry whose manifest,
        log or any file is missing or altered raises, so that a garbled entry never passes as a run."""
        if not self.entry.exists():
            self.before = snapshot(self.run)
            return False
        manifest = self.entry / MANIFEST
        if not manifest.is_file():
            raise CacheError(f"the stored run {self.entry} has no manifest; remove it to run again")
        listed = {}
        for line in manifest.read_text().split("\n"):
            if line.strip():
                digest, _, name = line.partition("  ")
                if not re.fullmatch(r"[0-9a-f]{64}", digest) or not name or "/" in name:
                    raise CacheError(f"the manifest of the stored run {self.entry} holds an unreadable line: {line!r}")
                listed[name] = digest
        if log_name not in listed:
            raise CacheError(f"the stored run {self.entry} holds no {log_name}; remove it to run again")
        for name, digest in listed.items():
            path = self.entry / name
            if not path.is_file() or file_digest(path) != digest:
                raise CacheError(f"the stored run {self.entry} has lost or altered {name}; remove it to run again")
        for name in listed:
            shutil.copyfile(self.entry / name, self.run / name)
        return True

    def store(self):
        """Keeps the files the run wrote, under a temporary name first so that the entry appears whole or not at all."""
        after = snapshot(self.run)
        written = sorted(name for name, stamp in after.items() if self.before.get(name) != stamp)
        partial = self.entry.with_name(f"{self.entry.name}.partial{os.getpid()}")
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir(parents=True)
        lines = []
        for name in written:
            shutil.copyfile(self.run / name, partial / name)
            lines.append(f"{file_digest(partial / name)}  {name}")
        (partial / MANIFEST).write_text("\n".join(lines) + "\n")
        os.rename(partial, self.entry)


@contextlib.contextmanager
def slot(store, name, run):
    """The entry of one key, locked against another bench or thread that asks for the same run meanwhile."""
    store = Path(store)
    store.mkdir(parents=True, exist_ok=True)
    with open(store / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield Slot(store, name, run)
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
