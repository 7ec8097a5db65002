import fcntl
import hashlib
import json
import os
import shlex
import shutil
from pathlib import Path

FOLDER = "deck_memo"
MARKER = "complete.json"
RUN_FOLDER = "$RUN_FOLDER"


def default_folder():
    """The memo folder of the signoff phase that holds this bench's folder, or None outside signoff."""
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        return None
    return Path(run).resolve().parent.parent / FOLDER


def named_files(text):
    """Files that .include and .lib lines name; a .lib with one word opens a section."""
    for line in text.splitlines():
        try:
            words = shlex.split(line, comments=False)
        except ValueError:
            words = line.split()
        if not words:
            continue
        directive = words[0].lower()
        if directive in (".include", ".inc", ".incl") and len(words) >= 2:
            yield words[1]
        elif directive == ".lib" and len(words) >= 3:
            yield words[1]


def resolve(name, base, deck_folder):
    path = Path(os.path.expandvars(name))
    if path.is_absolute():
        return path if path.is_file() else None
    for folder in (base, deck_folder):
        if (folder / path).is_file():
            return (folder / path).resolve()
    return None


def normalised(text, folder):
    for spelling in sorted({str(folder.resolve()), str(folder.absolute())}, key=len, reverse=True):
        text = text.replace(spelling, RUN_FOLDER)
    return text


def key(deck):
    """Hash of the deck's text and of every file that it includes, at any depth, or None when one is missing.

    signoff writes the bench's name into the netlist's first comment line, so comment
    lines of the included files stay out of the hash.
    """
    deck = Path(deck)
    folder = deck.parent
    text = deck.read_text(errors="replace")
    digest = hashlib.sha256(normalised(text, folder).encode())
    seen = set()
    pending = [(text, folder)]
    while pending:
        text, base = pending.pop(0)
        for name in named_files(text):
            path = resolve(name, base, folder)
            if path is None:
                return None
            if path in seen:
                continue
            seen.add(path)
            content = path.read_text(errors="replace")
            kept = "\n".join(line for line in content.splitlines() if not line.startswith("*"))
            digest.update(b"\0" + normalised(kept, folder).encode())
            pending.append((content, path.parent))
    for spiceinit in init_files(folder):
        digest.update(b"\0.spiceinit\0" + spiceinit.read_bytes())
    return digest.hexdigest()


def init_files(folder):
    """The .spiceinit files that ngspice reads for a deck run in folder: the user's, then the folder's."""
    user = os.environ.get("SPICE_USERINIT_DIR") or os.environ.get("HOME")
    found = [Path(user) / ".spiceinit"] if user else []
    return [path for path in [*found, folder / ".spiceinit"] if path.is_file()]


def listing(folder, leave_out):
    return {entry.name: (entry.stat().st_size, entry.stat().st_mtime_ns) for entry in folder.iterdir()
            if entry.is_file() and entry.name not in leave_out}


def complete(entry):
    """The marker of a finished entry whose files are all in place, or None."""
    try:
        record = json.loads((entry / MARKER).read_text())
        files = record["files"]
        for name, size in [*files.items(), (record["log"], None)]:
            path = entry / name
            if not path.is_file() or (size is not None and path.stat().st_size != size):
                return None
        return record
    except (OSError, ValueError, KeyError, TypeError, AttributeError):
        return None


def store(entry, deck, names):
    folder = deck.parent
    log = deck.with_suffix(".log")
    entry.mkdir(parents=True)
    for name in names:
        shutil.copyfile(folder / name, entry / name)
    shutil.copyfile(log, entry / log.name)
    record = {"deck": deck.name, "folder": str(folder.resolve()), "log": log.name,
              "files": {name: (entry / name).stat().st_size for name in sorted(names)}}
    part = entry / f"{MARKER}.part"
    part.write_text(json.dumps(record, indent=1) + "\n")
    os.replace(part, entry / MARKER)


def describe(folder, phase):
    try:
        parts = folder.relative_to(phase).parts
    except ValueError:
        return str(folder)
    if len(parts) < 2:
        return str(folder)
    return f"bench {parts[0]} at {'/'.join(parts[1:])} ({folder})"


def fetch(entry, record, deck):
    folder = deck.parent
    for name in record["files"]:
        part = folder / f".{name}.memo"
        shutil.copyfile(entry / name, part)
        os.replace(part, folder / name)
    source = describe(Path(record["folder"]), entry.parent.parent)
    deck.with_suffix(".log").write_text(
        f"{deck.name} did not run here. The same deck, with the same included files, ran in the folder of "
        f"{source}.\n"
        f"Its output files were copied here from the deck memo {entry}, which keeps its ngspice log "
        f"{record['log']}.\n")


def run(deck, simulate, folder=None):
    """Run a deck through simulate(deck), or copy the outputs of the same deck from the memo.

    simulate runs ngspice in the deck's folder, writes the deck's .log and raises when the
    run failed. Returns the folder where a copied deck ran, or None when it ran here.
    """
    deck = Path(deck)
    memo = Path(folder) if folder is not None else default_folder()
    digest = key(deck) if memo is not None else None
    if digest is None:
        simulate(deck)
        return None

    memo.mkdir(parents=True, exist_ok=True)
    entry = memo / digest
    with open(memo / f"{digest}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        record = complete(entry)
        if record is not None:
            fetch(entry, record, deck)
            return Path(record["folder"])

        shutil.rmtree(entry, ignore_errors=True)
        leave_out = {deck.name, deck.with_suffix(".log").name}
        before = listing(deck.parent, leave_out)
        simulate(deck)
        after = listing(deck.parent, leave_out)
        written = [name for name, state in after.items() if before.get(name) != state]

        # a file that the run changed rather than created may hold what the folder had
        # before, which another bench's folder need not have, so such a run is not kept
        if not any(name in before for name in written):
            store(entry, deck, written)
        return None
