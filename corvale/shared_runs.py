"""Measurements that two benches of one sign-off run make alike, made once and read by both.

signoff runs each bench at each corner and temperature in its own folder, SPEC/BENCH/WHERE, under
one folder SPEC for the whole run. The model and agreement benches fit the same blocks at a corner,
and the settling and ten-cycle runs search the same DCO presets. A measurement here is keyed by
what decides it: its name and arguments, and the text of the header and netlist that its decks
include, less comment lines (each bench's netlist names the bench in a comment). The first bench
to ask makes it while it holds a lock on the key and stores the result in SPEC/.shared_runs; a
bench that asks meanwhile waits for the lock and reads the stored result. Since signoff empties
its run folder first, nothing is kept from one run to the next.

Outside a sign-off run folder the measurement is simply made. A stored result that cannot be read
is an error, never a reason to guess.
"""
import fcntl
import hashlib
import json
import os
from pathlib import Path

FOLDER = ".shared_runs"


class SharedRunError(RuntimeError):
    pass


def store_folder(bench_folder=None):
    """SPEC/.shared_runs for a bench folder SPEC/BENCH/WHERE (default: $SIGNOFF_DIR), or None."""
    bench_folder = bench_folder if bench_folder is not None else os.environ.get("SIGNOFF_DIR")
    if not bench_folder:
        return None
    where = Path(bench_folder).resolve()
    spec = where.parent.parent
    if spec.name != "spec" or where.parent.name in ("", FOLDER):
        return None
    return spec / FOLDER


def text_digest(path):
    """Digest of a deck file's text without its comment lines and blank lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SharedRunError(f"cannot read {path}: {error.strerror}") from None
    lines = [line.rstrip() for line in text.splitlines()]
    kept = [line for line in lines if line.strip() and not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(kept).encode()).hexdigest()


def key_of(name, files, arguments):
    record = {"name": name, "arguments": arguments, "files": [text_digest(path) for path in files]}
    return hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()[:32]


def shared(name, files, arguments, make, folder=None):
    """The JSON value that make() returns, made here or by another bench of this run.

    name and arguments (JSON values) name the measurement, files are the decks' included files.
    Returns (value, made): made is False where another bench made it. The value always comes back
    through JSON, so that the bench that made it and the one that reads it see the same types.
    """
    folder = store_folder() if folder is None else Path(folder)
    if folder is None:
        return json.loads(json.dumps(make())), True
    folder.mkdir(parents=True, exist_ok=True)
    key = key_of(name, files, arguments)
    stored = folder / f"{name}-{key}.json"
    with open(folder / f"{name}-{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            if stored.exists():
                try:
                    return json.loads(stored.read_text())["value"], False
                except (ValueError, KeyError, TypeError):
                    raise SharedRunError(f"stored result {stored} cannot be read") from None
            text = json.dumps({"name": name, "arguments": arguments, "value": make()})
            partial = stored.with_suffix(".partial")
            partial.write_text(text)
            os.replace(partial, stored)
            return json.loads(text)["value"], True
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
