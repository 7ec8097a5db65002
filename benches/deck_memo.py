import fcntl
import hashlib
import json
import os
import shlex
import shutil
from pathlib import Path

import inner_nodes

FOLDER = "deck_memo"
MARKER = "complete.json"
RUN_FOLDER = "$RUN_FOLDER"


def default_folder():
    """The memo folder of the signoff run that holds this bench's folder, or None outside signoff.

    It lies in build/signoff/NAME, which signoff empties at the start of every run, so the
    spec phase and the fault runs of one signoff run share it and no two signoff runs do.
    A fault's patched cell changes the key of every deck that reaches it.
    """
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        return None
    folder = Path(run).resolve()
    for parent in folder.parents:
        if parent.parent.name == "signoff":
            return parent / FOLDER
    return folder.parent.parent / FOLDER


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


def subcircuits(text):
    """The top-level .subckt blocks of a netlist as {name: statements}, and its other statements."""
    blocks, others, current, name, depth = {}, [], [], None, 0
    for words in inner_nodes.statements(text):
        if words[0] == ".subckt" and len(words) > 1:
            if depth == 0:
                name, current = words[1], []
            depth += 1
        (current if depth else others).append(" ".join(words))
        if words[0] == ".ends" and depth:
            depth -= 1
            if depth == 0:
                blocks[name] = "\n".join(current)
    if depth:
        raise inner_nodes.NetlistError("a .subckt without its .ends")
    return blocks, others


def instantiated(text):
    """Names of the subcircuits that a text's x lines call."""
    names = set()
    for words in inner_nodes.statements(text):
        plain = inner_nodes.positional(words)
        if words[0].startswith("x") and len(plain) > 1:
            names.add(plain[-1])
    return names


def reached(netlist, callers):
    """The netlist's lines outside subcircuits, and every subcircuit that the callers reach."""
    blocks, others = subcircuits(netlist)
    todo, kept = sorted(instantiated(callers)), {}
    while todo:
        name = todo.pop()
        if name in kept or name not in blocks:
            continue
        kept[name] = blocks[name]
        todo += sorted(instantiated(blocks[name]))
    return "\n".join(others + [kept[name] for name in sorted(kept)])


def key(deck, netlist=None):
    """Hash of the deck's text and of every file that it includes, at any depth, or None when one is missing.

    Of the netlist ($SIGNOFF_NETLIST unless given) only the subcircuits that the deck
    reaches count, so that a fault in one cell leaves the decks of the others shared.
    signoff writes the bench's name into the netlist's first comment line, so comment
    lines of the included files stay out of the hash.
    """
    deck = Path(deck)
    folder = deck.parent
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    netlist = Path(netlist).resolve() if netlist else None
    text = deck.read_text(errors="replace")
    files, seen, pending = [], set(), [(text, folder)]
    while pending:
        content, base = pending.pop(0)
        for name in named_files(content):
            path = resolve(name, base, folder)
            if path is None:
                return None
            path = path.resolve()
            if path in seen:
                continue
            seen.add(path)
            content = path.read_text(errors="replace")
            files.append((path, content))
            pending.append((content, path.parent))

    callers = "\n".join([text] + [content for path, content in files if path != netlist])
    digest = hashlib.sha256(normalised(text, folder).encode())
    for path, content in files:
        if path == netlist:
            try:
                kept = reached(content, callers)
            except inner_nodes.NetlistError:
                return None
        else:
            kept = "\n".join(line for line in content.splitlines() if not line.startswith("*"))
        digest.update(b"\0" + normalised(kept, folder).encode())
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


def describe(folder, root):
    try:
        return f"{'/'.join(folder.relative_to(root).parts)} ({folder})"
    except ValueError:
        return str(folder)


def fetch(entry, record, deck):
    folder = deck.parent
    for name in record["files"]:
        part = folder / f".{name}.memo"
        shutil.copyfile(entry / name, part)
        os.replace(part, folder / name)
    source = describe(Path(record["folder"]), entry.parent.parent)
    deck.with_suffix(".log").write_text(
        f"{deck.name} did not run here. The same deck, with the same included files, ran in "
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
