"""ngspice runs shared between the benches of one sign-off run.

The model, lane, duty and line benches characterise the same loops at the same corner with the
same decks. A run is keyed by everything that ngspice reads: the deck, the files it includes (the
cells it reaches, where the include is the run's cell netlist), the start-up files and the
version. The first bench to need a key runs it and keeps its outputs; the others wait on the key's
lock and copy them.
"""

import fcntl
import functools
import hashlib
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
TOKEN = re.compile(r"[A-Za-z0-9_.$]+")
ENTRY = "shared_runs"


class CacheError(RuntimeError):
    """A kept run cannot be read back."""


def cache_root(run_dir=None):
    """Folder of kept runs for this sign-off run, or None outside one.

    signoff gives each bench run RUN/spec/BENCH/CORNER, and the fault runs have RUN of their own.
    """
    run_dir = run_dir or os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        return None
    path = pathlib.Path(run_dir).resolve()
    if len(path.parents) < 3 or path.parents[1].name != "spec":
        return None
    return path.parents[2] / ENTRY


@functools.lru_cache(maxsize=None)
def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    return result.stdout + result.stderr


def subckt_blocks(text):
    """Named subcircuit bodies of a cell netlist, and its other lines that are not comments."""
    blocks, rest, name = {}, [], None
    for line in text.splitlines():
        opened = SUBCKT.match(line)
        if opened:
            name = opened.group(1).lower()
            blocks[name] = [line]
        elif name is not None:
            blocks[name].append(line)
            if ENDS.match(line):
                name = None
        elif line.strip() and not line.lstrip().startswith("*"):
            rest.append(line)
    if name is not None:
        raise CacheError(f"subcircuit {name} has no .ends")
    return {key: "\n".join(lines) for key, lines in blocks.items()}, rest


def instance_tokens(text):
    """Words of the instance lines of text (continuations joined, comments dropped), where the
    names of the subcircuits they instance lie."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].split(";")[0]
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    words = set()
    for line in lines:
        if line.lstrip()[:1] in "xX":
            words |= {word.lower() for word in TOKEN.findall(line)}
    return words


def reached(blocks, text):
    """Names of the subcircuits that text can reach, by any word of an instance line equal to a
    subcircuit's name."""
    found, pending = set(), instance_tokens(text) & set(blocks)
    while pending:
        name = pending.pop()
        found.add(name)
        pending |= (instance_tokens(blocks[name]) & set(blocks)) - found
    return found


def netlist_part(path, texts):
    """The cell netlist as far as the deck can see it: the cells it reaches and any line outside
    a cell.

    Cells that a deck never instances draw nothing, so they leave a mismatch sample unchanged.
    In CI of 8a640ed the line and duty benches, whose cell netlists differ, wrote byte-identical
    delay loop and comparator waves in each of the three samples at tt_025C_1v80.
    """
    blocks, rest = subckt_blocks(pathlib.Path(path).read_text())
    names = sorted(reached(blocks, "\n".join(texts)))
    return "\n".join(rest + [blocks[name] for name in names])


def file_texts(path, kit, netlist, seen):
    """The text of path and of every file it includes, but the kit's and the cell netlist's."""
    path = pathlib.Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        return [f"missing {path}"]
    text = path.read_text()
    texts = [f"file {path.name}\n{text}"]
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            continue
        target = (path.parent / match.group(1).strip("'\"")).resolve()
        if (kit and target.is_relative_to(kit)) or (netlist and target == netlist):
            continue
        texts += file_texts(target, kit, netlist, seen)
    return texts


def key(deck, args, cwd):
    """Hash of everything that the run of deck with args in cwd reads."""
    kit = pathlib.Path(os.environ["PDK_ROOT"]).resolve() if os.environ.get("PDK_ROOT") else None
    netlist = os.environ.get("SIGNOFF_NETLIST")
    netlist = pathlib.Path(netlist).resolve() if netlist else None
    texts = file_texts(deck, kit, netlist, set())
    header = os.environ.get("SIGNOFF_HEADER")

    digest = hashlib.sha256()

    def add(label, value):
        digest.update(f"{label}\0{len(value)}\0{value}\0".encode())

    add("version", ngspice_version())
    add("args", json.dumps([str(arg) for arg in args]))
    for name in sorted(os.environ):
        if name.startswith(("SPICE", "NGSPICE")):
            add("environment", f"{name}={os.environ[name]}")
    for start in (pathlib.Path(os.environ.get("HOME", "/nonexistent")), pathlib.Path(cwd)):
        init = start / ".spiceinit"
        add("spiceinit", init.read_text() if init.is_file() else "")
    # The deck names the run folder's own copies of the header and cells, which differ by path
    # only, so the texts are hashed with the run folders taken out.
    folders = {str(pathlib.Path(p).resolve().parent) for p in (header, netlist) if p}
    for text in texts:
        for folder in sorted(folders, key=len, reverse=True):
            text = text.replace(folder, "RUN")
        add("text", text)
    if netlist and any(str(netlist) in text or netlist.name in text for text in texts):
        add("netlist", netlist_part(netlist, texts))
    return digest.hexdigest()


def snapshot(folder):
    return {path.relative_to(folder): (stat.st_size, stat.st_mtime_ns)
            for path in folder.rglob("*") if path.is_file() for stat in [path.stat()]}


def run(args, cwd, deck, capture_output=False):
    """subprocess.run of ngspice on deck (a file in cwd), shared inside one sign-off run.

    Only runs that exit with 0 are kept. A run that is reused prints where it came from on stderr.
    """
    cwd = pathlib.Path(cwd)
    options = {"capture_output": True, "text": True} if capture_output else {}
    root = cache_root()
    if root is None:
        return subprocess.run(args, cwd=cwd, **options)
    root.mkdir(parents=True, exist_ok=True)
    name = key(cwd / deck, args, cwd)
    entry = root / name
    with open(root / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if entry.is_dir():
            return restore(entry, args, cwd, deck)
        before = snapshot(cwd)
        result = subprocess.run(args, cwd=cwd, **options)
        if result.returncode == 0:
            keep(entry, result, cwd, before)
        return result


def keep(entry, result, cwd, before):
    after = snapshot(cwd)
    outputs = sorted(str(path) for path, stamp in after.items() if before.get(path) != stamp)
    staging = entry.with_name(entry.name + f".{os.getpid()}")
    if staging.exists():
        shutil.rmtree(staging)
    for output in outputs:
        target = staging / "files" / output
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(cwd / output, target)
    staging.mkdir(parents=True, exist_ok=True)
    meta = {"returncode": result.returncode, "stdout": result.stdout, "stderr": result.stderr,
            "outputs": outputs, "origin": os.environ.get("SIGNOFF_DIR", "")}
    (staging / "run.json").write_text(json.dumps(meta))
    staging.rename(entry)


def restore(entry, args, cwd, deck):
    try:
        meta = json.loads((entry / "run.json").read_text())
        for output in meta["outputs"]:
            target = cwd / output
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(entry / "files" / output, target)
    except (OSError, ValueError, KeyError) as error:
        raise CacheError(f"kept run {entry} of {deck} cannot be read back: {error}") from error
    print(f"{deck}: the identical run of {meta['origin'] or 'another bench'} is reused",
          file=sys.stderr, flush=True)
    return subprocess.CompletedProcess(args, meta["returncode"], meta["stdout"], meta["stderr"])
