"""Block runs made once in a sign-off run and read by every bench that asks for the same run."""

import fcntl
import hashlib
import os
import pathlib
import pickle

RESULT = "result.pickle"


def run_folder():
    """<run>/blocks for a bench run in <run>/spec/<bench>/<corner>, or None outside such a run.

    signoff empties <run> before every run, so nothing is kept from one sign-off to the next.
    """
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        return None
    path = pathlib.Path(path).resolve()
    if len(path.parents) < 3 or path.parents[1].name != "spec":
        return None
    return path.parents[2] / "blocks"


def normalised(text):
    """A deck file without its comment lines and the range parameter, which no block run reads."""
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return "\n".join(line for line in lines if not line.replace(" ", "").startswith(".paramrange=")) + "\n"


def key(signoff, root, block, *extra):
    """Digest of what a block run reads: the corner's header, the cells, the project's netlists and extra."""
    root = pathlib.Path(root)
    digest = hashlib.sha256()
    for path in (signoff.header, signoff.netlist):
        digest.update(normalised(pathlib.Path(path).read_text()).encode())
    for path in sorted((root / "netlist").glob("*.spice")) + [root / "benches" / "reference.spice"]:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    digest.update(repr((block, float(signoff.vdd), float(signoff.vddd), extra)).encode())
    return digest.hexdigest()[:20]


def once(signoff, root, block, compute, *extra):
    """compute(folder)'s result, run once a sign-off run for equal inputs and read by later callers.

    The first caller runs compute in <run>/blocks/<block>-<key> under a file lock while the others
    wait for it; a failed compute leaves no result, so the next caller runs it again. Outside a
    sign-off run folder, compute runs in the bench's own folder. The caller's folder gets a line
    naming the folder that holds the run.
    """
    folder = run_folder()
    if folder is None:
        return compute(pathlib.Path(signoff.folder))
    entry = folder / f"{block}-{key(signoff, root, block, *extra)}"
    entry.mkdir(parents=True, exist_ok=True)
    own = pathlib.Path(signoff.folder)
    own.mkdir(parents=True, exist_ok=True)
    (own / f"{block}.shared").write_text(f"{entry}\n")
    with open(entry / "lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        stored = entry / RESULT
        if stored.exists():
            return pickle.loads(stored.read_bytes())
        result = compute(entry)
        partial = entry / f"{RESULT}.partial"
        partial.write_bytes(pickle.dumps(result))
        partial.rename(stored)
        return result
